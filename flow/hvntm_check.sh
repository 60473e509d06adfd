#!/bin/bash
# HVNTM spacing of a placed block, as Magic derives it (sky130A.tech hvntm_generate: MV
# n-diffusion grown 0.185 um, bridged, closed by 0.345 um grow/shrink, hvntm.1/.2 at
# 0.7 um).  The closing fills gaps under 0.69 um only, so two regions of neighbouring cells
# (in one row or across a shared rail) 0.69 to 0.7 um apart break hvntm.2 although each
# cell is clean; which pairs meet depends on the placement.  flow/pnr.tcl calls this after
# decap and fill, and repairs the placement before routing.
# Magic reads the cells' GDS and the placed DEF; the check is signoff/drc_magic.sh's.
# usage: flow/hvntm_check.sh T DEF TOP WORKDIR GDS...
# prints one line "x0 y0 x1 y1" (um) per hvntm error box, then "hvntm_check N"
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
T=$1; DEF=$(realpath "$2"); TOP=$3; W=$(realpath -m "$4"); shift 4
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$W"; mkdir -p "$W"
{
  echo "cd $W"
  for g in "$@"; do echo "gds read $(realpath "$g")"; done
  echo "def read $DEF"
  echo "writeall force"
  echo "quit -noprompt"
} > "$W/read.tcl"
magic -dnull -noconsole -rcfile "$RC" "$W/read.tcl" </dev/null > "$W/read.log" 2>&1
[ -s "$W/$TOP.mag" ] || { echo "hvntm_check FAIL: Magic did not write $W/$TOP.mag ($W/read.log)"; exit 1; }
"$ROOT/signoff/drc_magic.sh" "$T" "$TOP" "$W" "$W/drc.txt" > "$W/drc.out" 2>&1
[ -s "$W/drc.txt" ] || { echo "hvntm_check FAIL: no DRC result ($W/drc.out)"; exit 1; }
# drc.txt: "count<TAB>message" lines, each followed by its boxes "<TAB>x0 y0 x1 y1"
awk -F'\t' '$1 != "" { keep = ($2 ~ /hvntm/) } $1 == "" && keep { print $2 }' "$W/drc.txt" > "$W/boxes"
cat "$W/boxes"
echo "hvntm_check $(wc -l < "$W/boxes")"
