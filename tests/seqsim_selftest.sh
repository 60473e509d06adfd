#!/bin/bash
# Self-test of the sequential mode of versatrack/signoff/funcsim.py (versatrack/signoff/seqsim.py): the four
# flip-flop schematics must PASS at each corner; wrong models and broken netlists
# must FAIL, for the reason named.  Usage: tests/seqsim_selftest.sh [corner...]   (default: tt ss)
# env SELFTEST_JOBS: parallel funcsim runs (default 2); SEQSIM_SCHEM, SEQSIM_MODELS: the
# schematic and model folders (default schematics/hd, models)
# Prints PASS/FAIL per case, then "cases run K of WANT" (a check) and "N passed, N failed"; exits non-zero
# unless every designed case ran as expected.
set -u
cd "$(dirname "$0")/.."
export PYTHONPATH="$PWD${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
CORNERS=${*:-tt ss}
J=${SELFTEST_JOBS:-2}
[[ "$J" =~ ^[1-9][0-9]*$ ]] || { echo "SELFTEST_JOBS must be a positive integer, got '$J'" >&2; exit 2; }
S=${SEQSIM_SCHEM:-schematics/hd}
MOD=${SEQSIM_MODELS:-models}
OUT=build/hd/sim/seqselftest
FFS="saffnand_x1 saffsym_x1 saffscan_x1 dfftg_x1"
# designed cases: 4 flip-flops at each corner, 6 wrong models and 7 broken netlists at tt
WANT=$((4 * $(echo $CORNERS | wc -w) + 13))
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
. tests/lib/selftest.sh   # P, F, MISS, finish (the working folder is the checkout)
for c in $FFS; do
  for f in $S/vtr_hd__$c.cdl $MOD/$c.v; do
    [ -s $f ] || { echo "FAIL  fixture missing or empty: $f"; MISS=$((MISS+1)); }
  done
done
[ $MISS = 0 ] || { echo "fixtures missing: no case run"; finish "seqsim selftest"; }
mkdir -p $OUT
# each job: expect label reason-regex args...  (run in parallel, results printed in order)
jobs=()
add() { jobs+=("$(printf '%q ' "$@")"); }
for k in $CORNERS; do
  for c in $FFS; do
    add 0 ${c}_$k '^PASS$' --cell $c --netlist $S/vtr_hd__$c.cdl --corner $k --model $MOD/$c.v
  done
done
# a sampled output differs from the model's
OUTMIS=' expect [01]+ got [01X]+ \[.*\] MISMATCH'
# wrong models
printf 'module saffnand_x1(input CLK, input D, output reg Q, output Q_N);\n always @(negedge CLK) Q <= D;\n assign Q_N = ~Q;\nendmodule\n' > $T/nand_negedge.v
printf 'module saffsym_x1(input CLK, input D, output reg Q, output Q_N);\n always @(posedge CLK) Q <= D;\n assign Q_N = Q;\nendmodule\n' > $T/sym_qn.v
printf 'module saffscan_x1(input CLK, input D, input SCD, input SCE, input RESET_B, output reg Q, output Q_N);\n always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1; else Q <= SCE ? SCD : D;\n assign Q_N = ~Q;\nendmodule\n' > $T/scan_resetto1.v
# (a synchronous-reset model would make RESET_B a data input toggled at every phase; on the
#  schematic, which has no diffusion areas, that run stopped once with "timestep too small"
#  while a floating stack node sat at -0.31 V, so the reset-polarity model is used instead)
printf 'module saffscan_x1(input CLK, input D, input SCD, input SCE, input RESET_B, output reg Q, output Q_N);\n always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 0; else Q <= SCE ? D : SCD;\n assign Q_N = ~Q;\nendmodule\n' > $T/scan_muxswap.v
printf 'module dfftg_x1(input CLK, input D, output reg Q);\n always @(posedge CLK) Q <= ~D;\nendmodule\n' > $T/tg_inv.v
printf 'module dfftg_x1(input CLK, input D, output reg Q);\n reg m;\n always @(posedge CLK) begin m <= D; Q <= m; end\nendmodule\n' > $T/tg_twostage.v
add 1 neg_nand_negedge_model '^ERROR: sequential model needs input CLK in a posedge sensitivity list' --cell saffnand_x1 --netlist $S/vtr_hd__saffnand_x1.cdl --corner tt --model $T/nand_negedge.v
add 1 neg_sym_qn_model "$OUTMIS" --cell saffsym_x1  --netlist $S/vtr_hd__saffsym_x1.cdl  --corner tt --model $T/sym_qn.v
add 1 neg_scan_reset_to_1 "$OUTMIS" --cell saffscan_x1 --netlist $S/vtr_hd__saffscan_x1.cdl --corner tt --model $T/scan_resetto1.v
add 1 neg_scan_muxswap "$OUTMIS" --cell saffscan_x1 --netlist $S/vtr_hd__saffscan_x1.cdl --corner tt --model $T/scan_muxswap.v
add 1 neg_tg_inverted_model "$OUTMIS" --cell dfftg_x1    --netlist $S/vtr_hd__dfftg_x1.cdl    --corner tt --model $T/tg_inv.v
add 1 neg_tg_twostage_model "$OUTMIS" --cell dfftg_x1    --netlist $S/vtr_hd__dfftg_x1.cdl    --corner tt --model $T/tg_twostage.v
# broken netlists
sed 's/^XMN3 x D z/XMN3 x db z/; s/^XMN4 y db z/XMN4 y D z/' $S/vtr_hd__saffnand_x1.cdl > $T/nand_pairswap.cdl
sed '/^XMNR1 /d; /^XMPR1 /d' $S/vtr_hd__saffscan_x1.cdl > $T/scan_noreset_out.cdl
sed '/^XMPR0 /d' $S/vtr_hd__saffscan_x1.cdl > $T/scan_no_sn_pullup.cdl
sed 's/^XMN7 s1 cki m2/XMN7 s1 ckb m2/; s/^XMP7 s1 ckb m2/XMP7 s1 cki m2/' $S/vtr_hd__dfftg_x1.cdl > $T/tg_slaveclk.cdl
sed 's/^XMP4 rn CLK VPWR VPB/XMP4 rn VPWR VPWR VPB/' $S/vtr_hd__saffsym_x1.cdl > $T/sym_no_rn_precharge.cdl
sed 's/^\.ends/R1 VPWR qm 1k\nR2 qm VGND 1k\nR3 Q qm 300\n.ends/' $S/vtr_hd__saffsym_x1.cdl > $T/sym_q_midlevel.cdl
sed 's/\bsn\b/snx/g' $S/vtr_hd__saffnand_x1.cdl > $T/nand_sn_unnamed.cdl
# each break must have changed its netlist (a sed that matched nothing leaves a good copy)
for b in saffnand_x1:nand_pairswap saffscan_x1:scan_noreset_out saffscan_x1:scan_no_sn_pullup dfftg_x1:tg_slaveclk \
         saffsym_x1:sym_no_rn_precharge saffsym_x1:sym_q_midlevel saffnand_x1:nand_sn_unnamed; do
  cmp -s $S/vtr_hd__${b%%:*}.cdl $T/${b#*:}.cdl && { echo "FAIL  fixture: the break ${b#*:} left $S/vtr_hd__${b%%:*}.cdl unchanged"; MISS=$((MISS+1)); }
done
[ $MISS = 0 ] || { echo "fixtures unusable: no case run"; finish "seqsim selftest"; }
add 1 neg_nand_pair_swapped "$OUTMIS" --cell saffnand_x1 --netlist $T/nand_pairswap.cdl --corner tt --model $MOD/saffnand_x1.v
add 1 neg_scan_no_out_reset "$OUTMIS" --cell saffscan_x1 --netlist $T/scan_noreset_out.cdl --corner tt --model $MOD/saffscan_x1.v
add 1 neg_scan_no_sn_pullup "$OUTMIS" --cell saffscan_x1 --netlist $T/scan_no_sn_pullup.cdl --corner tt --model $MOD/saffscan_x1.v
add 1 neg_tg_slave_clock "$OUTMIS" --cell dfftg_x1    --netlist $T/tg_slaveclk.cdl --corner tt --model $MOD/dfftg_x1.v
add 1 neg_sym_no_rn_precharge 'MISMATCH sense nodes not precharged' --cell saffsym_x1 --netlist $T/sym_no_rn_precharge.cdl --corner tt --model $MOD/saffsym_x1.v
add 1 neg_sym_q_midlevel ' expect [01]+ got X[01X]* \[Q=.*\] MISMATCH' --cell saffsym_x1  --netlist $T/sym_q_midlevel.cdl --corner tt --model $MOD/saffsym_x1.v
add 1 neg_nand_sn_unnamed '^ERROR: internal nets sn not named in the netlist' --cell saffnand_x1 --netlist $T/nand_sn_unnamed.cdl --corner tt --model $MOD/saffnand_x1.v
run1() {  # n expect label reason-regex args...
  local n=$1 exp=$2 lab=$3 re=$4; shift 4
  # one run folder per job: funcsim's run folder is named by cell and corner only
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
  printf '%s  seqsim selftest %-24s expect rc=%d got rc=%d, last line %s, %6.2fs  %s\n' $verdict "$lab" $exp $rc "${last:-none}" $dt "${why:-no line /$re/ in $log}" > $T/res.$n
}
n=0
for j in "${jobs[@]}"; do
  n=$((n+1))
  while [ "$(jobs -rp | wc -l)" -ge "$J" ]; do wait -n; done
  eval "run1 $n $j" &
done
wait
for n in $(seq 1 ${#jobs[@]}); do
  if [ -s $T/res.$n ]; then cat $T/res.$n; if grep -q "^PASS  " $T/res.$n; then P=$((P+1)); else F=$((F+1)); fi
  else echo "FAIL  seqsim selftest job $n: no result"; F=$((F+1)); fi
done
finish "seqsim selftest"
