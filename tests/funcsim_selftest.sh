#!/bin/bash
# Self-test of char/funcsim.py against the hand-written schematics (must PASS)
# and against deliberately wrong models/netlists (must FAIL).
# Usage: tests/funcsim_selftest.sh [corner...]   (default: tt ss)
set -u
cd "$(dirname "$0")/.."
CORNERS=${*:-tt ss}
OUT=build/hd/sim/selftest
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
mkdir -p $OUT
bad=0
# the checks are queued and run in parallel (nproc), then reported in the order queued
Q=$T/queue; : > $Q
check() {  # expect(0|1) label args...
  printf '%s\n' "$(printf '%q ' "$@")" >> $Q; }
run1() {   # one queued check -> its report line in $T/res.<n>
  local n=$1; shift; local exp=$1 lab=$2; shift 2
  local s=$(date +%s.%N)
  python3 char/funcsim.py --template hd "$@" --out $OUT/$lab.log > /dev/null
  local rc=$?
  local dt=$(echo "$(date +%s.%N) - $s" | bc)
  local verdict=ok; [ $rc -eq $exp ] || verdict=UNEXPECTED
  printf '%-28s expect rc=%d got rc=%d %5.2fs %s\n' "$lab" $exp $rc $dt $verdict > $T/res.$n
}
for k in $CORNERS; do
  for c in inv_x1 inv_x4 buf_x2 xor2_x1 tiehi tielo decap4 tap fill1 fill2 fill4; do
    check 0 ${c}_$k --cell $c --netlist schematics/hd/vtr_hd__$c.cdl --corner $k
  done
done
echo 'module inv_x1(input A, output Y); assign Y = A; endmodule' > $T/inv_bad.v
echo 'module xor2_x1(input A, input B, output X); assign X = ~(A ^ B); endmodule' > $T/xor_bad.v
echo 'module buf_x2(input A, output X); assign X = ~A; endmodule' > $T/buf_bad.v
echo 'module tielo(output LO); assign LO = 1; endmodule' > $T/tielo_bad.v
echo 'module inv_x4(input B, output Y); assign Y = ~B; endmodule' > $T/inv4_ports.v
printf '.subckt vtr_hd__fill1 VGND VNB VPB VPWR\nR0 VPWR VGND 1e6\n.ends\n' > $T/fill1_r.cdl
printf '.subckt vtr_hd__tap VGND VPWR\nXM0 VPWR VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n' > $T/tap_fet.cdl
sed -E 's/ l=[0-9.]+/ l=0.15/' schematics/hd/vtr_hd__decap4.cdl > $T/decap_l.cdl   # a 0.15 um gate: a quarter of the capacitance
# inverter fighting a 2 kohm resistor to mid-rail: intermediate level -> X
printf '.subckt vtr_hd__inv_x1 A VGND VNB VPB VPWR Y\nXMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nXMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\nR1 VPWR mid 1k\nR2 mid VGND 1k\nR3 Y mid 500\n.ends\n' > $T/inv_x.cdl
check 1 neg_inv_model     --cell inv_x1  --netlist schematics/hd/vtr_hd__inv_x1.cdl  --corner tt --model $T/inv_bad.v
check 1 neg_xor_model     --cell xor2_x1 --netlist schematics/hd/vtr_hd__xor2_x1.cdl --corner tt --model $T/xor_bad.v
check 1 neg_buf_model     --cell buf_x2  --netlist schematics/hd/vtr_hd__buf_x2.cdl  --corner tt --model $T/buf_bad.v
check 1 neg_tielo_model   --cell tielo   --netlist schematics/hd/vtr_hd__tielo.cdl   --corner tt --model $T/tielo_bad.v
check 1 neg_port_names    --cell inv_x4  --netlist schematics/hd/vtr_hd__inv_x4.cdl  --corner tt --model $T/inv4_ports.v
check 1 neg_fill_resistor --cell fill1   --netlist $T/fill1_r.cdl   --corner tt
check 1 neg_tap_fet       --cell tap     --netlist $T/tap_fet.cdl   --corner tt
check 1 neg_decap_L       --cell decap4  --netlist $T/decap_l.cdl   --corner tt
check 1 neg_inv_midlevel  --cell inv_x1  --netlist $T/inv_x.cdl     --corner tt
check 1 neg_wrong_subckt  --cell xor2_x1 --netlist schematics/hd/vtr_hd__inv_x1.cdl --corner tt
n=0; while IFS= read -r line; do
  n=$((n+1))
  while [ "$(jobs -rp | wc -l)" -ge "$(nproc)" ]; do wait -n; done
  eval "run1 $n $line" &
done < $Q
wait
for n in $(seq 1 $(wc -l < $Q)); do
  if [ -f $T/res.$n ]; then cat $T/res.$n; grep -q "UNEXPECTED" $T/res.$n && bad=1; else echo "check $n: no result"; bad=1; fi
done
[ $bad -eq 0 ] && echo "SELFTEST PASS" || echo "SELFTEST FAIL"
exit $bad
