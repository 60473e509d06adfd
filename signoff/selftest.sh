#!/bin/bash
# Self-test of the sign-off scripts on stand-ins (template "tst", everything under build/tst, build/kit).
# Stand-ins are made at run time from the kit's mag/cdl (read only): vtr_tst__inv_1, __buf_2, __tap
# (kit tapvpwrvgnd_1), __tap4 (same + VPB/VNB ports), __fill_1, plus hand-painted dummies:
# __dumbad (two li1 strips 0.10 um apart), __dumok (0.20 um apart), __inv_1nc (inv_1, source contact removed).
# Each case expects an exit status and a line of output (the reason), and prints PASS/FAIL.
# env SELFTEST_KIT: the kit folder the stand-ins are made from (mag/, cdl/; default the installed hd kit)
usage="usage: signoff/selftest.sh   (no arguments; exits 1 unless every one of its cases ran as expected)"
[ $# -eq 0 ] || { echo "$usage" >&2; exit 2; }
set -u
: "${PDK_ROOT:?PDK_ROOT not set}"
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
# the cases designed into this script (a design count: any case not run is a failure)
WANT=47
S=signoff; B=build/tst; RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
K=${SELFTEST_KIT:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd}; C=$K/cdl/sky130_fd_sc_hd.cdl
MAGIC="magic -dnull -noconsole -rcfile $RC"
. tests/lib/selftest.sh   # P, F, MISS, finish (the working folder is the checkout)
# fixtures: the kit files the stand-ins are made from, the rcfile, the hd block's tap distance
for f in $RC $K/mag/sky130_fd_sc_hd__{inv_1,buf_2,tapvpwrvgnd_1,fill_1}.mag $C flow/cfg/hd.cfg; do
  [ -s "$f" ] || { echo "FAIL  fixture missing or empty: $f"; MISS=$((MISS+1)); }
done
TAPDIST=$(sed -n 's/^TAP_DIST=//p' flow/cfg/hd.cfg 2>/dev/null)
[[ "$TAPDIST" =~ ^[1-9][0-9]*$ ]] || { echo "FAIL  fixture: no TAP_DIST in flow/cfg/hd.cfg"; MISS=$((MISS+1)); }
[ $MISS = 0 ] || { echo "fixtures missing: no case run"; finish "signoff selftest"; }
# abutment arrays need the block's tap pitch (twice TAP_DIST of the hd block, as the Makefile does)
TAPPITCH=$((2 * TAPDIST))
# mkarray through magic prints a lot: keep its result line
mkarr() { env "$@" $MAGIC $S/mkarray.tcl </dev/null 2>&1 | grep -E '^(mkarray|warning)'; return ${PIPESTATUS[0]}; }
rm -rf build/tst build/kit; mkdir -p $B/mag $B/sch $B/gds
expect() { # expect RC REGEX CMD... : one case; PASS when CMD exits RC and prints a line matching REGEX
  local want=$1 re=$2; shift 2; local out; out=$("$@" 2>&1); local got=$?
  echo "$out" | sed 's/^/  /'
  if [ "$got" = "$want" ] && grep -qE -- "$re" <<<"$out"; then echo "PASS  signoff selftest: $*: exit $got, /$re/"; P=$((P+1))
  else echo "FAIL  signoff selftest: $*: exit $got (wanted $want and a line /$re/)"; F=$((F+1)); fi; }

# stand-in layouts (GDS_* properties dropped so Magic writes its own GDS, as for generated cells)
for p in inv_1:inv_1 buf_2:buf_2 tapvpwrvgnd_1:tap fill_1:fill_1; do
  grep -v -E '^string (GDS_|path)' $K/mag/sky130_fd_sc_hd__${p%%:*}.mag > $B/mag/vtr_tst__${p##*:}.mag
done
# stand-in schematics: kit CDL with sky130_fd_pr__ subcircuit devices, w/l/m only
kitsch() { awk -v c="sky130_fd_sc_hd__$1" '$1==".SUBCKT" && $2==c {p=1} p{print} p && $1==".ENDS"{p=0}' $C |
  sed "s/sky130_fd_sc_hd__$1/vtr_tst__$2/" |
  awk '/^\+/{next} /^M/{printf "X%s %s %s %s %s sky130_fd_pr__%s", substr($1,2),$2,$3,$4,$5,$6;
       for(i=7;i<=NF;i++) if($i~/^(w|l|m)=/) printf " %s",$i; print ""; next} {print}'; }
kitsch inv_1 inv_1 > $B/sch/vtr_tst__inv_1.cdl
kitsch buf_2 buf_2 > $B/sch/vtr_tst__buf_2.cdl
kitsch inv_1 inv_1nc > $B/sch/vtr_tst__inv_1nc.cdl
kitsch fill_1 fill_1 > $B/sch/vtr_tst__fill_1.cdl
printf '.SUBCKT vtr_tst__tap VGND VPWR\n.ENDS\n' > $B/sch/vtr_tst__tap.cdl
printf '.SUBCKT vtr_tst__tap4 VGND VNB VPB VPWR\nR0 VPB VPWR 0\nR1 VNB VGND 0\n.ENDS\n' > $B/sch/vtr_tst__tap4.cdl
mkdir -p $B/sch_wrong
sed 's/w=0.65/w=0.60/' $B/sch/vtr_tst__inv_1.cdl > $B/sch_wrong/vtr_tst__inv_1.cdl
printf '.SUBCKT vtr_tst__tap4 VGND VNB VPB VPWR\n.ENDS\n' > $B/sch_wrong/vtr_tst__tap4.cdl

cat > $B/mk.tcl <<TCL
units internal
snap internal
cd $ROOT/$B/mag
load vtr_tst__tap -silent
box 20 300 40 320
label VPB c nwell
port make
box 20 20 40 40
label VNB c pwell
port make
save vtr_tst__tap4
foreach {name gap} {vtr_tst__dumbad 20 vtr_tst__dumok 40} {
  load \$name -silent
  box 40 100 74 300
  paint locali
  set x [expr {74 + \$gap}]
  box \$x 100 [expr {\$x + 34}] 300
  paint locali
  property FIXED_BBOX "0 0 [expr {\$x + 74}] 544"
  save \$name
}
load vtr_tst__inv_1 -silent
box 76 63 110 165
erase ndiffc
paint ndiff
paint locali
save vtr_tst__inv_1nc
foreach c {vtr_tst__inv_1 vtr_tst__buf_2 vtr_tst__tap vtr_tst__tap4 vtr_tst__fill_1 vtr_tst__dumbad vtr_tst__dumok vtr_tst__inv_1nc} {
  load \$c -silent
  feedback clear
  gds write $ROOT/$B/gds/\$c.gds
  if {[feedback count] != 0} { puts "GDSFEEDBACK \$c" }
}
quit -noprompt
TCL
echo "== stand-ins"
# the schematics must hold their subcircuit (an empty extract of the kit CDL would fail LVS for another reason)
standin_sch() { local c; for c in inv_1 buf_2 inv_1nc fill_1 tap tap4; do
    grep -q "^\.SUBCKT vtr_tst__$c " $B/sch/vtr_tst__$c.cdl && echo "schematic vtr_tst__$c ok" || { echo "schematic vtr_tst__$c: no subcircuit"; return 1; }
  done; echo "stand-in schematics: 6 written"; }
standin_lay() { $MAGIC $B/mk.tcl </dev/null > $B/mk.log 2>&1 || { echo "magic exit $? (see $B/mk.log)"; return 1; }
  ! grep GDSFEEDBACK $B/mk.log || return 1
  local c; for c in inv_1 buf_2 tap tap4 fill_1 dumbad dumok inv_1nc; do
    [ -s $B/gds/vtr_tst__$c.gds ] || { echo "no $B/gds/vtr_tst__$c.gds"; return 1; }; done
  echo "stand-in layouts: 8 written to GDS without feedback"; }
expect 0 '^stand-in schematics: 6 written$' standin_sch
expect 0 '^stand-in layouts: 8 written' standin_lay

echo "== extraction"
for c in inv_1 buf_2 tap tap4 fill_1 inv_1nc; do expect 0 "^extract vtr_tst__$c OK " $S/extract.sh tst $c; done
echo "== LVS (expected pass)"
for c in inv_1 buf_2 tap tap4 fill_1; do expect 0 "^lvs vtr_tst__$c PASS" env SCHEMDIR=$B/sch $S/lvs.sh tst $c; done
echo "== LVS (expected fail: removed contact, wrong W, tap schematic without the ties)"
expect 1 '^lvs vtr_tst__inv_1nc FAIL: Final result: Top level cell failed pin matching' env SCHEMDIR=$B/sch $S/lvs.sh tst inv_1nc
expect 1 '^lvs vtr_tst__inv_1 FAIL: property errors' env SCHEMDIR=$B/sch_wrong $S/lvs.sh tst inv_1
expect 1 '^lvs vtr_tst__tap4 FAIL: .*layout 2 dev, schematic 0 dev' env SCHEMDIR=$B/sch_wrong $S/lvs.sh tst tap4
echo "== single-cell DRC"
expect 1 '^magic_drc vtr_tst__dumbad [1-9][0-9]* ' $S/drc_magic.sh tst vtr_tst__dumbad $B/mag
expect 1 '^ +[0-9]+ +li\.3$' $S/drc_klayout.sh $B/gds/vtr_tst__dumbad.gds vtr_tst__dumbad
expect 0 '^magic_drc vtr_tst__dumok 0 ' $S/drc_magic.sh tst vtr_tst__dumok $B/mag
expect 0 '^klayout_drc vtr_tst__dumok 0 ' $S/drc_klayout.sh $B/gds/vtr_tst__dumok.gds vtr_tst__dumok
expect 0 '^klayout_drc vtr_tst__inv_1nc 0 ' $S/drc_klayout.sh $B/gds/vtr_tst__inv_1nc.gds vtr_tst__inv_1nc
# lone cell: nwell.4 + LU.2/LU.3 by design
expect 1 '^magic_drc vtr_tst__inv_1 [1-9][0-9]* ' $S/drc_magic.sh tst vtr_tst__inv_1 $B/mag

# the kit and stand-in cells have no templates/<T>.tcl: mkarray takes their row height
# (the kit's hd row, 2.72 um, in 5 nm units) from ARR_H, and refuses to guess without it
KIT_H=544
echo "== arrays of kit cells (kit GDS): all clean expected"
expect 1 '^mkarray FAIL: no template .* and no ARR_H' mkarr ARR_TAPPITCH=$TAPPITCH ARR_T=kit ARR_CELLS="sky130_fd_sc_hd__inv_1" ARR_TAP=sky130_fd_sc_hd__tapvpwrvgnd_1 ARR_OUT=build/kit/arr
expect 0 '^mkarray OK ' mkarr ARR_H=$KIT_H ARR_TAPPITCH=$TAPPITCH ARR_T=kit ARR_CELLS="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2" ARR_TAP=sky130_fd_sc_hd__tapvpwrvgnd_1 ARR_OUT=build/kit/arr
# tb_ of both cells, arr_ of both cells and of mkarray's default kit neighbours dfxtp_1 and the tap
for c in tb_sky130_fd_sc_hd__inv_1 tb_sky130_fd_sc_hd__buf_2 arr_sky130_fd_sc_hd__inv_1 arr_sky130_fd_sc_hd__buf_2 \
         arr_sky130_fd_sc_hd__dfxtp_1 arr_sky130_fd_sc_hd__tapvpwrvgnd_1; do
  expect 0 "^magic_drc $c 0 " $S/drc_magic.sh kit $c build/kit/arr
  expect 0 "^klayout_drc $c 0 " $S/drc_klayout.sh build/kit/gds/$c.gds $c
done
echo "== between taps: Magic-written stand-ins clean, dummy without wells/taps not"
expect 0 '^mkarray OK ' mkarr ARR_H=$KIT_H ARR_T=tst ARR_MODE=tb ARR_CELLS="vtr_tst__inv_1 vtr_tst__buf_2 vtr_tst__dumbad" ARR_OUT=$B/arr
for c in tb_vtr_tst__inv_1 tb_vtr_tst__buf_2; do
  expect 0 "^magic_drc $c 0 " $S/drc_magic.sh tst $c $B/arr
  expect 0 "^klayout_drc $c 0 " $S/drc_klayout.sh $B/gds/$c.gds $c
done
expect 1 '^magic_drc tb_vtr_tst__dumbad [1-9][0-9]* ' $S/drc_magic.sh tst tb_vtr_tst__dumbad $B/arr
expect 1 '^ +[0-9]+ +li\.3$' $S/drc_klayout.sh $B/gds/tb_vtr_tst__dumbad.gds tb_vtr_tst__dumbad
echo "== abutment array of a Magic-written stand-in next to kit cells (KLayout finds implant slivers)"
expect 0 '^mkarray OK ' mkarr ARR_H=$KIT_H ARR_TAPPITCH=$TAPPITCH ARR_T=tst ARR_MODE=arr ARR_LEFT=vtr_tst__inv_1 ARR_CELLS="vtr_tst__inv_1 vtr_tst__buf_2" ARR_OUT=$B/arr
expect 0 '^magic_drc arr_vtr_tst__inv_1 0 ' $S/drc_magic.sh tst arr_vtr_tst__inv_1 $B/arr
expect 1 '^ +[0-9]+ +[np]sdm\.1$' $S/drc_klayout.sh $B/gds/arr_vtr_tst__inv_1.gds arr_vtr_tst__inv_1
echo "== extraction of an array (no ports of its own)"
expect 0 '^extract tb_vtr_tst__inv_1 OK ' $S/extract.sh tst tb_vtr_tst__inv_1 $B/arr
finish "signoff selftest"
