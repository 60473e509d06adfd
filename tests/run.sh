#!/bin/bash
# Test suite (the CI gate, .ci/run): build, determinism, source errors, sign-off of every
# cell of every template, the flip-flop bench, the damaged copies (with the planted
# compactor fault), the views of every template regenerated and compared, the OpenROAD block
# of every template with its sign-off, and the sign-off scripts' own self-tests.
# usage: tests/run.sh [--quick]     (closing line: N passed, N failed)
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
# --quick (make ci-quick, a few minutes): build, determinism, source errors, hd sign-off and
# the damaged copies; no hv, flip-flop bench, views regeneration, blocks or self-tests
QUICK=0; [ "${1:-}" = --quick ] && QUICK=1
J=$(nproc); T=hd
TEMPLATES=$(sed -n 's/^TEMPLATES := //p' Makefile)
[ $QUICK = 1 ] && TEMPLATES=hd
P=0; F=0
mkdir -p build; UNMET=$ROOT/build/unmet.txt; rm -f "$UNMET"
. tests/lib/gate.sh          # ok, bad, judge, suite, unmet_list
T_RUN=$(date +%s); T_STAGE=$T_RUN; STAGE=""
stage() {   # prints the time of the stage that ends here, then the new stage's title
  local now; now=$(date +%s)
  [ -n "$STAGE" ] && echo "   stage time: $(( now-T_STAGE )) s ($STAGE)"
  STAGE=$1; T_STAGE=$now
  [ -n "$1" ] && echo "== $1 ($(date +%T))"; }
# every cell of a template (built and signed off; make views-cells: those with views)
cells_of() { make -s --no-print-directory T=$1 build-cells; }
CELLS=$(cells_of $T)
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

stage build
t0=$(date +%s)
if make -s -j"$J" all >build.log 2>&1; then ok "make all ($(( $(date +%s)-t0 )) s)"; else bad "make all"; tail -20 build.log; fi
for t in $TEMPLATES; do
  for c in $(cells_of $t); do [ -f build/$t/gds/vtr_${t}__$c.gds ] && ok "built vtr_${t}__$c" || bad "built vtr_${t}__$c"; done
done

stage determinism
# a second build of every cell of every template must give byte-identical GDS (every cell, not a
# seeded pick: the whole library builds in about 20 s on 2 cores)
for t in $TEMPLATES; do
  rm -rf build/det/$t; mkdir -p build/det/$t
  DCELLS=$(cells_of $t)
  for c in $DCELLS; do cp build/$t/gds/vtr_${t}__$c.gds build/det/$t/; done
  same=1
  make -s -B -j"$J" T=$t $(for c in $DCELLS; do echo build/$t/gds/vtr_${t}__$c.gds; done) >/dev/null 2>&1 || { same=0; echo "  the second build of $t failed"; }
  n=0
  for f in build/det/$t/*.gds; do n=$((n+1)); cmp -s "$f" build/$t/gds/$(basename "$f") || { same=0; echo "  differs: $f"; }; done
  [ $n = $(echo $DCELLS | wc -w) ] || same=0
  [ $same = 1 ] && ok "two builds give identical GDS ($t: all $n cells)" || bad "two builds give identical GDS ($t: $n cells compared)"
done

stage "source errors"
for f in tests/cases/bad_*.tcl; do
  want=$(sed -n 's/^# expect: line \([0-9]*\).*/\1/p' "$f")
  # an error inside a fragment names the fragment's file:line and the line of the source that used it
  inside=$(sed -n 's/^# expect-in: //p' "$f")
  out=build/badcase/$(basename "$f" .tcl); rm -rf "$out"
  VTR_TEMPLATE=templates/$T.tcl VTR_CELL=$f VTR_OUT=$out $MAGIC retarget/vtr.tcl </dev/null >build/badcase.log 2>&1; rc=$?
  msg=$(grep "vtr: ERROR" build/badcase.log)
  n=$(find "$out" -type f 2>/dev/null | wc -l)
  if [ -n "$inside" ]; then need=("$inside" "$f:$want)"); else need=("$f:$want:"); fi
  hit=1; for nd in "${need[@]}"; do [[ "$msg" == *"$nd"* ]] || hit=0; done
  if [ "$rc" != 0 ] && [ $hit = 1 ] && [ "$n" = 0 ]; then ok "$(basename "$f"): ${msg#vtr: ERROR: }"; else bad "$(basename "$f") rc=$rc files=$n msg=$msg"; fi
done

stage "Python package"
# no module puts a folder on Python's search path, the independent checks import versatrack.io and versatrack.sim only
suite "package floor (tests/package_check.sh)" tests/package_check.sh

for T in $TEMPLATES; do
stage "sign-off $T (DRC between taps and in arrays, LVS, extracted simulation tt/ss)"
t0=$(date +%s)
make -s -k -j"$J" T=$T signoff >signoff_$T.log 2>&1; rc=$?
echo "   sign-off of $T took $(( $(date +%s)-t0 )) s on $J cores"
[ $rc = 0 ] && ok "make signoff T=$T: exit 0" || bad "make signoff T=$T: exit $rc (signoff_$T.log)"
zero='_drc [^ ]+ 0 '
CELLS=$(cells_of $T)
for c in $CELLS; do
  for k in lvs sim_tt sim_ss tb_magic tb_klayout arr_magic arr_klayout; do
    r=build/$T/so/$c.$k
    line=$(grep -E "^(lvs|sim_|magic_drc|klayout_drc)" "$r" 2>/dev/null | tail -1)
    [ -z "$line" ] && line=$(tail -1 "$r" 2>/dev/null)
    if [[ "$line" == *" PASS"* ]] || [[ "$line" =~ $zero ]]; then ok "$c $k: $line"
    else bad "$c $k: ${line:-no result}"; fi
  done
done
# the identity cells' offset-injection bench (sim_tt/sim_ss above) meets its planted faults
suite "identity cells' planted faults $T (tests/puf_check.sh)" tests/puf_check.sh $T
# LVS alone at its tolerance on every cell: W and L 1.1 % off fail, 0.9 % pass, two ports swapped fail
suite "LVS plants $T (tests/lvs_plants.sh)" tests/lvs_plants.sh $T
# mixed rows (signoff/plainarr.py mix_<lib>): own cells meet other cells across both rails.
# The kit deck must be clean; Magic's boxes of rules on layers it derives itself
# (templates/<T>.tcl magic_derived: hv HVNTM) are a row of the unmet list, any other fails.
l=$(grep "^klayout_drc" build/$T/so/mix.klayout 2>/dev/null | tail -1)
[[ "$l" =~ $zero ]] && ok "mix_vtr_$T klayout: $l" || bad "mix_vtr_$T klayout: ${l:-no result}"
l=$(grep "^magic_drc" build/$T/so/mix.magic 2>/dev/null | tail -1)
n=$(echo "$l" | awk '{print $3}'); d=$(echo "$l" | sed -n 's/.* derived=\([0-9]*\) .*/\1/p')
if [ "$n" = 0 ]; then ok "mix_vtr_$T magic: $l"
elif [[ "$n" =~ ^[0-9]+$ ]] && [ -n "$d" ] && [ "$d" = "$n" ]; then
  ok "mix_vtr_$T magic: no box but on the layers Magic derives itself ($d boxes: $(grep -v '^#' build/$T/drc/mix_vtr_$T.magic.txt | grep -v '^	' | cut -f2 | tr '\n' ';'))"
  echo "mix_vtr_$T Magic drc(full) | zero boxes where cells meet across a rail in any order | $d boxes of rules on the HVNTM Magic derives from MV n-diffusion (it ignores the drawn HVNTM, which the kit deck passes): build/$T/drc/mix_vtr_$T.magic.txt" >> "$UNMET"
else bad "mix_vtr_$T magic: ${l:-no result}"; fi
# a cell kept apart from a neighbour in the arrangements (Makefile ARR_APART_<T>): the
# arrangement [N][X][N] must fail the kit deck, or the rule would be needless
apart=$(make -s --no-print-directory T=$T arr-apart)
if [ -n "$apart" ]; then
  set -- $apart; X=vtr_${T}__$1; N=vtr_${T}__$2; A=build/$T/apart; rm -rf $A; mkdir -p $A
  klayout -b -r signoff/plainarr.py -rd lef="$PWD/views/$T/vtr_$T.lef" -rd gds="$PWD/build/$T/gds/$X.gds $PWD/build/$T/gds/$N.gds" \
    -rd cells="$X" -rd tap=$N -rd height=$(python3 -m versatrack.io.template $T height 1000) -rd pitch=$(make -s --no-print-directory T=$T arr-pitch) -rd mode=tb -rd out=$PWD/$A > $A/plainarr.log 2>&1
  l=$(signoff/drc_klayout.sh $A/tb_$X.gds tb_$X 2>&1); n=$(echo "$l" | awk '$1=="klayout_drc"{print $3; exit}')
  if [ "${n:-0}" -gt 0 ] 2>/dev/null; then
    ok "$T: [$2][$1][$2] fails the kit deck as the arrangements' apart rule says ($(echo "$l" | sed -n 2,3p | tr -s ' ' | tr '\n' ';'))"
    echo "$T: $1 between two $2 cells | any sequence of cells passes both decks | fails the kit deck ($(echo "$l" | sed -n 2p | tr -s ' ')): the arrangements keep $1 from standing between two $2 (Makefile ARR_APART_$T); docs/$T.md" >> "$UNMET"
  else bad "$T: [$2][$1][$2] passes the kit deck (${l:-no result}): the apart rule ARR_APART_$T is needless"; fi
fi
# a second extraction of every cell, in another folder, gives byte-identical netlists
suite "extraction determinism $T (tests/extract_det.sh)" env EXTDET_JOBS=$J tests/extract_det.sh $T
stage "widths $T"
if python3 -m versatrack.writers.widths $T $CELLS >/dev/null; then ok "$T: no compacted cell wider than its uncompacted placement"; else bad "$T: width check"; fi
git diff --quiet -- views/$T/widths.csv 2>/dev/null && ok "views/$T/widths.csv equals the regenerated one" || bad "views/$T/widths.csv differs from the regenerated one"
done
T=hd; CELLS=$(cells_of $T)

# the planted fault (one compactor rule deleted, the rebuilt cells must fail Magic DRC) is
# damage 6 of tests/damage.sh (a fixed list of rules); tests/fault.sh T all sweeps every rule
# (reports/faults_T.txt)


# sub-suites print "PASS  ...", "FAIL  ..." and "UNMET  ..." lines and a closing line
# "N passed, N failed"; tests/lib/gate.sh judge() counts each line and judges the exit
# the flip-flop bench at one corner and load: needs the extracted flip-flops
[ $QUICK = 0 ] && suite "flip-flop bench, tt, two inv_x1 loads (versatrack/char/ffbench.py --quick)" tests/ffbench_quick.sh
# every damage on every cell of every template where it applies (a fixed list of pairs; the
# seed only picks the place inside a cell), the cells on every core of the run
for t in $TEMPLATES; do suite "damaged copies $t (tests/damage.sh, every cell)" env T=$t JOBS=$J tests/damage.sh; done
T=hd
if [ $QUICK = 0 ]; then
# the views of every template, regenerated from the extracted cells and compared with
# the committed ones: characterization is most of it.  The templates' checks run side by side
# (each with nproc ngspice workers): one template's last long searches then overlap the
# other's work instead of leaving cores idle.
stage "views of every template, the blocks and the self-tests, side by side"
# the views checks (characterization is most of the gate), the blocks and the self-tests run
# side by side, each in folders of its own (build/T/views_check and build/T/char, build/T/flow,
# build/tst and build/kit, build/hd/sim/selftest); the blocks read the committed views.  Much
# of the blocks and self-tests is one thread (Magic, netgen, OpenSTA): beside the views they
# fill the cores the views leave idle.  Judged afterwards in this order.
BG=build/gate_bg; rm -rf $BG; mkdir -p $BG
bg() {   # name command...: a sub-suite in the background; output, exit and seconds in $BG/name.*
  local n=$1; shift
  ( s=$(date +%s); "$@" >$BG/$n.out 2>&1; echo $? >$BG/$n.rc; echo $(( $(date +%s)-s )) >$BG/$n.s ) &
}
for T in $TEMPLATES; do
  ( s=$(date +%s); tests/views_check.sh $T > build/views_check_$T.out 2>&1; echo "$? $(( $(date +%s)-s ))" > build/views_check_$T.rc ) &
done
for T in $TEMPLATES; do bg block_$T tests/flow_check.sh $T; done
T=hd
# each self-test states its count of cases and fails on a missing fixture or a case short
bg signoff_selftest signoff/selftest.sh
bg funcsim_selftest env SELFTEST_JOBS=$J tests/funcsim_selftest.sh
# the sequential bench's own cases: the four flip-flops at tt and ss, wrong models (a wrong
# edge, Q_N = Q, a reset to 1, ...) and broken netlists, each failing for the reason it names
bg seqsim_selftest env SELFTEST_JOBS=2 tests/seqsim_selftest.sh
wait
for T in $TEMPLATES; do echo "   views $T: exit and seconds: $(cat build/views_check_$T.rc 2>/dev/null)"; done
for n in $(cd $BG && ls *.s | sed 's/\.s$//'); do echo "   $n: $(cat $BG/$n.s) s, exit $(cat $BG/$n.rc)"; done
for T in $TEMPLATES; do
  judge "views $T (LEF, Liberty tt/ss, Verilog, CDL, datasheets; regenerated and compared)" build/views_check_$T.out \
    "$(cut -d' ' -f1 build/views_check_$T.rc 2>/dev/null)"
done
for T in $TEMPLATES; do judge "block $T (OpenROAD) and its sign-off" $BG/block_$T.out "$(cat $BG/block_$T.rc 2>/dev/null)"; done
T=hd
judge "sign-off scripts self-test (signoff/selftest.sh)" $BG/signoff_selftest.out "$(cat $BG/signoff_selftest.rc 2>/dev/null)"
judge "funcsim self-test (tests/funcsim_selftest.sh)" $BG/funcsim_selftest.out "$(cat $BG/funcsim_selftest.rc 2>/dev/null)"
judge "seqsim self-test (tests/seqsim_selftest.sh)" $BG/seqsim_selftest.out "$(cat $BG/seqsim_selftest.rc 2>/dev/null)"
# the judge itself must fail a stage that ends early, names what ended, and passes a whole one
# (one of its inputs is the views check's real output of this run)
suite "gate self-test (tests/gate_selftest.sh)" tests/gate_selftest.sh

fi
# the library's scope against what is built: every missing cell, corner and width target is a row
tests/unmet_scope.sh >build/unmet_scope.out 2>&1; rc=$?
while IFS= read -r line; do case "$line" in "UNMET  "*) echo "${line#UNMET  }" >> "$UNMET";; esac; done <build/unmet_scope.out
[ $rc = 0 ] && ok "tests/unmet_scope.sh: exit 0, $(grep -c '^UNMET' build/unmet_scope.out) rows" || bad "tests/unmet_scope.sh: exit $rc ($(tail -1 build/unmet_scope.out))"
stage ""
echo "== done ($(date +%T)), $(( $(date +%s)-T_RUN )) s on $(nproc) cores"
unmet_list
echo "$P passed, $F failed"
[ $F = 0 ]
