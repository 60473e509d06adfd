#!/bin/bash
# Magic extraction of one cell: LVS netlist and R+C parasitic netlist.
usage="usage: signoff/extract.sh T CELL [MAGDIR]   (CELL = short name -> vtr_T__CELL, or a full cell name in MAGDIR)"
set -u
[ $# -ge 2 ] && [ $# -le 3 ] || { echo "$usage" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=$1; CELL=$2
MAGDIR=$(realpath -m "${3:-$ROOT/build/$T/mag}")
DEFMAG=$ROOT/build/$T/mag
# resolve the cell name: full name if such a .mag exists, else vtr_T__CELL
if [ -f "$MAGDIR/$CELL.mag" ]; then NAME=$CELL; else NAME=vtr_${T}__${CELL}; fi
[ -f "$MAGDIR/$NAME.mag" ] || { echo "extract $NAME FAIL: no $MAGDIR/$NAME.mag"; exit 1; }

LVSDIR=$ROOT/build/$T/lvs; PEXDIR=$ROOT/build/$T/pex
LOGDIR=$ROOT/build/$T/ext/$NAME
LVSOUT=$LVSDIR/$NAME.spice; PEXOUT=$PEXDIR/$NAME.spice
mkdir -p "$LVSDIR" "$PEXDIR"
rm -rf "$LOGDIR"; mkdir -p "$LOGDIR"
rm -f "$LVSOUT" "$PEXOUT"

# Magic sums a node's capacitances in an order that follows the addresses of its hash
# entries, and with address randomization off those addresses follow everything the process
# has allocated before: the environment (Tcl copies it into env()), the paths of the script,
# the rcfile, the cells and the output, the working folder.  One environment variable of 90
# characters moved the last digit of one hv saffscan_x1 capacitor, and so the Liberty in its
# 5th digit.  So Magic sees the same bytes wherever the checkout is and whoever calls it: it
# runs in one fixed folder per cell, SLOT (/tmp/vtr-magic/<cell>, held with flock against a
# concurrent run of the same cell from any checkout), with the cells copied in, the kit
# reached through a link inside SLOT, a fixed environment (env -i) and outputs written inside
# SLOT, then moved out.  tests/extract_det.sh extracts every cell from checkouts at four path
# lengths and from two environments and requires byte-identical netlists.
SLOTS=/tmp/vtr-magic
mkdir -p "$SLOTS" || { echo "extract $NAME FAIL: cannot make $SLOTS"; exit 1; }
SLOT=$SLOTS/$NAME
exec 9>"$SLOTS/$NAME.lock"
flock 9 || { echo "extract $NAME FAIL: cannot lock $SLOTS/$NAME.lock"; exit 1; }
rm -rf "$SLOT"; mkdir -p "$SLOT/mag" "$SLOT/lvs" "$SLOT/pex" "$SLOT/home"
# the default cells first, then MAGDIR's over them (the order addpath gave them before)
for d in "$DEFMAG" "$MAGDIR"; do
  [ -d "$d" ] && { cp "$d"/*.mag "$SLOT/mag/" 2>/dev/null || true; }
done
ln -s "$PDK_ROOT" "$SLOT/pdk"
RC=$SLOT/pdk/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$RC" ] || { echo "extract $NAME FAIL: no $RC"; exit 1; }
MAGICBIN=$(command -v magic) || { echo "extract $NAME FAIL: magic not found"; exit 1; }

cat > "$SLOT/lvs.tcl" <<TCL
addpath $SLOT/mag
load $NAME -silent
cd $SLOT/lvs
extract do local
extract all
ext2spice lvs
ext2spice short resistor
ext2spice -o $SLOT/lvs.spice
quit -noprompt
TCL
cat > "$SLOT/pex.tcl" <<TCL
addpath $SLOT/mag
load $NAME -silent
cd $SLOT/pex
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
ext2spice -o $SLOT/pex.spice
quit -noprompt
TCL
# Magic also runs with address randomization off: its extraction walks hash tables keyed by
# pointers, so with ASLR the element order and, now and then, the last printed digit of a
# capacitance change from run to run (saffscan_x1 hd: RESET_B.n3 0.20255f / 0.20256f in 1 of
# 6 runs).  The capacitors' order still differs between cells copied at other addresses;
# versatrack/signoff/pex_canon.py puts them in one order.
NORAND="setarch $(uname -m) -R"
$NORAND true 2>/dev/null || { echo "extract $NAME FAIL: cannot run without address randomization ($NORAND)"; exit 1; }
runmagic() {   # script log: Magic in SLOT with the fixed environment
  (cd "$SLOT" && env -i HOME=$SLOT/home PATH=/usr/local/bin:/usr/bin:/bin LC_ALL=C PDK_ROOT=$SLOT/pdk \
     $NORAND "$MAGICBIN" -dnull -noconsole -rcfile "$RC" "$1" </dev/null >"$2" 2>&1)
}
t0=$(date +%s.%N)
runmagic "$SLOT/lvs.tcl" "$LOGDIR/lvs.log"
[ -s "$SLOT/lvs.spice" ] && cp "$SLOT/lvs.spice" "$LVSOUT"
# Resistance extraction segfaults (Magic 8.3.629) on cells whose ports are shorted to each other
# (a tap with VPB=VPWR, VNB=VGND). A cell without devices has no device terminals to reach
# through resistance, so it gets a C-only parasitic netlist.
NODEV=0
if [ -s "$LVSOUT" ] && ! grep -q '^X' "$LVSOUT"; then NODEV=1; fi
if [ $NODEV = 1 ]; then sed -i '/^@RES@/d' "$SLOT/pex.tcl"; else sed -i 's/^@RES@//' "$SLOT/pex.tcl"; fi
runmagic "$SLOT/pex.tcl" "$LOGDIR/pex.log"
prc=$?
t1=$(date +%s.%N)
[ -s "$SLOT/pex.spice" ] && cp "$SLOT/pex.spice" "$PEXOUT"
cp "$SLOT/lvs.tcl" "$SLOT/pex.tcl" "$LOGDIR/"
rm -rf "$SLOT"
[ $prc -eq 0 ] || echo "warning: magic pex run exit $prc (see $LOGDIR/pex.log)" >&2

fail=""
for f in "$LVSOUT" "$PEXOUT"; do
  [ -s "$f" ] || { fail="$fail missing:$(basename "$(dirname "$f")")"; continue; }
done
# top subckt must keep the cell name; the parasitic netlist must keep the same ports
# (versatrack.io.spice: exit 1 where the file has no such subcircuit)
ports() { python3 -m versatrack.io.spice ports "$1" "$2" 2>/dev/null; }
if [ -z "$fail" ]; then
  pl=$(ports "$LVSOUT" "$NAME") || fail="$fail lvs:no_subckt_$NAME"
  pp=$(ports "$PEXOUT" "$NAME") || fail="$fail pex:no_subckt_$NAME"
  pl=$(echo "$pl" | sort); pp=$(echo "$pp" | sort)
  [ "$pl" = "$pp" ] || fail="$fail pex_ports_differ"
  # a cell with port labels must come out with ports (test arrays have none of their own)
  if [ -z "$pl" ] && grep -q '^port ' "$MAGDIR/$NAME.mag"; then fail="$fail no_ports"; fi
fi
# one order of the capacitors, whatever the folder (the same elements; see above)
if [ -z "$fail" ]; then python3 -m versatrack.signoff.pex_canon "$PEXOUT" || fail="$fail pex_canon"; fi
dt=$(echo "$t1 - $t0" | bc)
if [ -n "$fail" ]; then
  echo "extract $NAME FAIL:$fail (logs in $LOGDIR)"; exit 1
fi
ndev=$(grep -c '^X' "$LVSOUT"); nr=$(grep -ci '^R' "$PEXOUT"); nc=$(grep -ci '^C' "$PEXOUT")
[ $NODEV = 1 ] && nr="none(no devices)"
echo "extract $NAME OK ports=$(echo $pl | tr ' ' ',') X=$ndev pexR=$nr pexC=$nc time=${dt}s"
