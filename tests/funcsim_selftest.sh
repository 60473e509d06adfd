#!/bin/bash
# Self-test of versatrack/signoff/funcsim.py against the schematics written from the circuit (must PASS)
# and against deliberately wrong models/netlists (must FAIL, for the reason named).
# Usage: tests/funcsim_selftest.sh [corner...]   (default: tt ss)
# env SELFTEST_JOBS: parallel funcsim runs (default 2); FUNCSIM_SCHEM, FUNCSIM_MODELS: the
# schematic and model folders (default schematics/hd, models)
# Prints PASS/FAIL per case, then "cases run K of WANT" (a check) and "N passed, N failed"; exits non-zero
# unless every designed case ran as expected.
set -u
cd "$(dirname "$0")/.."
export PYTHONPATH="$PWD${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
CORNERS=${*:-tt ss}
J=${SELFTEST_JOBS:-2}
[[ "$J" =~ ^[1-9][0-9]*$ ]] || { echo "SELFTEST_JOBS must be a positive integer, got '$J'" >&2; exit 2; }
SCH=${FUNCSIM_SCHEM:-schematics/hd}
MOD=${FUNCSIM_MODELS:-models}
OUT=build/hd/sim/selftest
# designed cases: 11 cells at each corner, 10 wrong models/netlists at tt
POS_CELLS="inv_x1 inv_x4 buf_x2 xor2_x1 tiehi tielo decap4 tap fill1 fill2 fill4"
LOGIC="inv_x1 inv_x4 buf_x2 xor2_x1 tiehi tielo"
WANT=$((11 * $(echo $CORNERS | wc -w) + 10))
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
. tests/lib/selftest.sh   # P, F, MISS, finish (the working folder is the checkout)
for c in $POS_CELLS; do
  [ -s $SCH/vtr_hd__$c.cdl ] || { echo "FAIL  fixture missing or empty: $SCH/vtr_hd__$c.cdl"; MISS=$((MISS+1)); }
done
for c in $LOGIC; do
  [ -s $MOD/$c.v ] || { echo "FAIL  fixture missing or empty: $MOD/$c.v"; MISS=$((MISS+1)); }
done
[ $MISS = 0 ] || { echo "fixtures missing: no case run"; finish "funcsim selftest"; }
mkdir -p $OUT
# the checks are queued, run in parallel (J at a time), then reported in the order queued
Q=$T/queue; : > $Q
check() {  # expect(0|1) label reason-regex args...   (the regex must match a line of the log)
  printf '%s\n' "$(printf '%q ' "$@")" >> $Q; }
run1() {   # one queued check -> its report line in $T/res.<n>
  local n=$1; shift; local exp=$1 lab=$2 re=$3; shift 3
  # one run folder per check: funcsim runs in run_<T>_<cell>_<corner> beside its --out
  rm -rf "$OUT/$lab"; mkdir -p "$OUT/$lab"
  local log=$OUT/$lab/$lab.log s=$(date +%s.%N)
  python3 -m versatrack.signoff.funcsim --template hd "$@" --out $log > $OUT/$lab/stdout 2>&1
  local rc=$?
  local dt=$(echo "$(date +%s.%N) - $s" | bc)
  # a verdict needs the log written to its end (a crash leaves none) with the expected last line
  local last=$(tail -1 $log 2>/dev/null) want=PASS; [ $exp = 1 ] && want=FAIL
  local why=$(grep -m1 -E -- "$re" $log 2>/dev/null | cut -c1-110)
  local verdict=PASS
  [ $rc -eq $exp ] && [ "$last" = $want ] && [ -n "$why" ] || verdict=FAIL
  printf '%s  funcsim selftest %-22s expect rc=%d got rc=%d, last line %s, %5.2fs  %s\n' $verdict "$lab" $exp $rc "${last:-none}" $dt "${why:-no line /$re/ in $log}" > $T/res.$n
}
for k in $CORNERS; do
  for c in $POS_CELLS; do
    m=(); [[ " $LOGIC " == *" $c "* ]] && m=(--model $MOD/$c.v)
    [ $c = decap4 ] && m=(--ref-netlist $SCH/vtr_hd__decap4.cdl)
    check 0 ${c}_$k '^PASS$' --cell $c --netlist $SCH/vtr_hd__$c.cdl --corner $k "${m[@]}"
  done
done
echo 'module inv_x1(input A, output Y); assign Y = A; endmodule' > $T/inv_bad.v
echo 'module xor2_x1(input A, input B, output X); assign X = ~(A ^ B); endmodule' > $T/xor_bad.v
echo 'module buf_x2(input A, output X); assign X = ~A; endmodule' > $T/buf_bad.v
echo 'module tielo(output LO); assign LO = 1; endmodule' > $T/tielo_bad.v
echo 'module inv_x4(input B, output Y); assign Y = ~B; endmodule' > $T/inv4_ports.v
printf '.subckt vtr_hd__fill1 VGND VNB VPB VPWR\nR0 VPWR VGND 1e6\n.ends\n' > $T/fill1_r.cdl
printf '.subckt vtr_hd__tap VGND VPWR\nXM0 VPWR VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n' > $T/tap_fet.cdl
sed -E 's/ l=[0-9.]+/ l=0.15/' $SCH/vtr_hd__decap4.cdl > $T/decap_l.cdl   # a 0.15 um gate: a quarter of the capacitance
# inverter fighting a 2 kohm resistor to mid-rail: intermediate level -> X
printf '.subckt vtr_hd__inv_x1 A VGND VNB VPB VPWR Y\nXMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nXMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\nR1 VPWR mid 1k\nR2 mid VGND 1k\nR3 Y mid 500\n.ends\n' > $T/inv_x.cdl
check 1 neg_inv_model     'MISMATCH$' --cell inv_x1  --netlist $SCH/vtr_hd__inv_x1.cdl  --corner tt --model $T/inv_bad.v
check 1 neg_xor_model     'MISMATCH$' --cell xor2_x1 --netlist $SCH/vtr_hd__xor2_x1.cdl --corner tt --model $T/xor_bad.v
check 1 neg_buf_model     'MISMATCH$' --cell buf_x2  --netlist $SCH/vtr_hd__buf_x2.cdl  --corner tt --model $T/buf_bad.v
check 1 neg_tielo_model   '^tielo: model LO=1, .* -> MISMATCH$' --cell tielo   --netlist $SCH/vtr_hd__tielo.cdl   --corner tt --model $T/tielo_bad.v
check 1 neg_port_names    '^ERROR: model ports .* differ from netlist signal ports' --cell inv_x4 --netlist $SCH/vtr_hd__inv_x4.cdl --corner tt --model $T/inv4_ports.v
check 1 neg_fill_resistor 'VPWR-VGND DC path: FOUND$' --cell fill1   --netlist $T/fill1_r.cdl   --corner tt
check 1 neg_tap_fet       'VPWR-VGND DC path: FOUND$' --cell tap     --netlist $T/tap_fet.cdl   --corner tt
check 1 neg_decap_L       '^C\(VPWR-VGND\) .* -> OUT OF RANGE$' --cell decap4  --netlist $T/decap_l.cdl   --corner tt --ref-netlist $SCH/vtr_hd__decap4.cdl
check 1 neg_inv_midlevel  ' expect 1 got X .* MISMATCH$' --cell inv_x1  --netlist $T/inv_x.cdl     --corner tt --model $MOD/inv_x1.v
check 1 neg_wrong_subckt  '^ERROR: no \.subckt vtr_hd__xor2_x1 in' --cell xor2_x1 --netlist $SCH/vtr_hd__inv_x1.cdl --corner tt --model $MOD/xor2_x1.v
n=0; while IFS= read -r line; do
  n=$((n+1))
  while [ "$(jobs -rp | wc -l)" -ge "$J" ]; do wait -n; done
  eval "run1 $n $line" &
done < $Q
wait
for n in $(seq 1 $(wc -l < $Q)); do
  if [ -s $T/res.$n ]; then cat $T/res.$n; if grep -q "^PASS  " $T/res.$n; then P=$((P+1)); else F=$((F+1)); fi
  else echo "FAIL  funcsim selftest check $n: no result"; F=$((F+1)); fi
done
finish "funcsim selftest"
