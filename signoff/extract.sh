#!/bin/bash
# Magic extraction of one cell: LVS netlist and R+C parasitic netlist.
usage="usage: signoff/extract.sh T CELL [MAGDIR]   (CELL = short name -> vtr_T__CELL, or a full cell name in MAGDIR)"
set -u
[ $# -ge 2 ] && [ $# -le 3 ] || { echo "$usage" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
T=$1; CELL=$2
MAGDIR=$(realpath -m "${3:-$ROOT/build/$T/mag}")
DEFMAG=$ROOT/build/$T/mag
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# resolve the cell name: full name if such a .mag exists, else vtr_T__CELL
if [ -f "$MAGDIR/$CELL.mag" ]; then NAME=$CELL; else NAME=vtr_${T}__${CELL}; fi
[ -f "$MAGDIR/$NAME.mag" ] || { echo "extract $NAME FAIL: no $MAGDIR/$NAME.mag"; exit 1; }

LVSDIR=$ROOT/build/$T/lvs; PEXDIR=$ROOT/build/$T/pex
SCR=$ROOT/build/$T/ext/$NAME
LVSOUT=$LVSDIR/$NAME.spice; PEXOUT=$PEXDIR/$NAME.spice
mkdir -p "$LVSDIR" "$PEXDIR"
rm -rf "$SCR"; mkdir -p "$SCR/lvs" "$SCR/pex"
rm -f "$LVSOUT" "$PEXOUT"

cat > "$SCR/lvs.tcl" <<TCL
addpath $MAGDIR
addpath $DEFMAG
load $NAME -silent
cd $SCR/lvs
extract do local
extract all
ext2spice lvs
ext2spice short resistor
ext2spice -o $LVSOUT
quit -noprompt
TCL
cat > "$SCR/pex.tcl" <<TCL
addpath $MAGDIR
addpath $DEFMAG
load $NAME -silent
cd $SCR/pex
extract do local
extract do capacitance
extract do coupling
@RES@extract do resistance
extract do adjust
extract all
@RES@ext2sim labels on
@RES@ext2sim
@RES@extresist tolerance 10
@RES@extresist all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice short resistor
@RES@ext2spice extresist on
ext2spice cthresh 0
@RES@ext2spice rthresh 0
ext2spice -o $PEXOUT
quit -noprompt
TCL
# Magic runs with address randomization off: its extraction walks hash tables keyed by
# pointers, so with ASLR the element order AND, now and then, the last printed digit of a
# capacitance change from run to run (saffscan_x1 hd: RESET_B.n3 0.20255f / 0.20256f in 1 of 6
# runs), which moved a Liberty clock power in its 4th digit and a setup value by 0.4 ps and
# failed the views comparison.  Without randomization 10 runs in one folder gave byte-identical
# netlists; in a folder whose path has another length the parasitic netlist held the same
# capacitors in another order, which signoff/pex_canon.py puts right (tests/extract_det.sh).
NORAND="setarch $(uname -m) -R"
$NORAND true 2>/dev/null || { echo "extract $NAME FAIL: cannot run without address randomization ($NORAND)"; exit 1; }
t0=$(date +%s.%N)
$NORAND magic -dnull -noconsole -rcfile "$RC" "$SCR/lvs.tcl" </dev/null >"$SCR/lvs.log" 2>&1
# Resistance extraction segfaults (Magic 8.3.629) on cells whose ports are shorted to each other
# (a tap with VPB=VPWR, VNB=VGND). A cell without devices has no device terminals to reach
# through resistance, so it gets a C-only parasitic netlist.
NODEV=0
if [ -s "$LVSOUT" ] && ! grep -q '^X' "$LVSOUT"; then NODEV=1; fi
if [ $NODEV = 1 ]; then sed -i '/^@RES@/d' "$SCR/pex.tcl"; else sed -i 's/^@RES@//' "$SCR/pex.tcl"; fi
$NORAND magic -dnull -noconsole -rcfile "$RC" "$SCR/pex.tcl" </dev/null >"$SCR/pex.log" 2>&1
prc=$?
t1=$(date +%s.%N)
[ $prc -eq 0 ] || echo "warning: magic pex run exit $prc (see $SCR/pex.log)" >&2

fail=""
for f in "$LVSOUT" "$PEXOUT"; do
  [ -s "$f" ] || { fail="$fail missing:$(basename "$(dirname "$f")")"; continue; }
done
# top subckt must keep the cell name; the parasitic netlist must keep the same ports
ports() { awk -v n="$2" 'BEGIN{IGNORECASE=1} tolower($1)==".subckt" && $2==n {p=1; for(i=3;i<=NF;i++) print $i; next}
                          p && $1=="+" {for(i=2;i<=NF;i++) print $i; next} p {exit}' "$1" | sort; }
if [ -z "$fail" ]; then
  pl=$(ports "$LVSOUT" "$NAME"); pp=$(ports "$PEXOUT" "$NAME")
  grep -qi "^\.subckt $NAME\b" "$LVSOUT" || fail="$fail lvs:no_subckt_$NAME"
  grep -qi "^\.subckt $NAME\b" "$PEXOUT" || fail="$fail pex:no_subckt_$NAME"
  [ "$pl" = "$pp" ] || fail="$fail pex_ports_differ"
  # a cell with port labels must come out with ports (test arrays have none of their own)
  if [ -z "$pl" ] && grep -q '^port ' "$MAGDIR/$NAME.mag"; then fail="$fail no_ports"; fi
fi
# one order of the capacitors, whatever the folder (the same elements; see above)
if [ -z "$fail" ]; then python3 "$ROOT/signoff/pex_canon.py" "$PEXOUT" || fail="$fail pex_canon"; fi
dt=$(echo "$t1 - $t0" | bc)
if [ -n "$fail" ]; then
  echo "extract $NAME FAIL:$fail (logs in $SCR)"; exit 1
fi
ndev=$(grep -c '^X' "$LVSOUT"); nr=$(grep -ci '^R' "$PEXOUT"); nc=$(grep -ci '^C' "$PEXOUT")
[ $NODEV = 1 ] && nr="none(no devices)"
echo "extract $NAME OK ports=$(echo $pl | tr ' ' ',') X=$ndev pexR=$nr pexC=$nc time=${dt}s"
