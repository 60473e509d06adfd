#!/bin/bash
# HVNTM spacing of a placed block, as Magic derives it (sky130A.tech hvntm_generate: MV
# n-diffusion grown 0.185 um, bridged, closed by 0.345 um grow/shrink, hvntm.1/.2 at
# 0.7 um).  The closing fills gaps under 0.69 um only, so two regions of neighbouring cells
# (in one row or across a shared rail) 0.69 to 0.7 um apart break hvntm.2 although each
# cell is clean; which pairs meet depends on the placement.  flow/pnr.tcl calls this after
# decap and fill, and repairs the placement before routing.
# usage: flow/hvntm_check.sh DEF TOP WORKDIR GDS...
# prints one line "x0 y0 x1 y1" (um) per hvntm error box, then "hvntm_check N"
set -u
DEF=$(realpath "$1"); TOP=$2; W=$(realpath -m "$3"); shift 3
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$W"; mkdir -p "$W"
{
  echo "cd $W"
  for g in "$@"; do echo "gds read $(realpath "$g")"; done
  echo "def read $DEF"
  cat <<TCL
load $TOP -silent
select top cell
expand
drc style drc(full)
drc check
drc catchup
set f [open $W/boxes w]
foreach {msg boxes} [drc listall why] {
  if {![string match "*hvntm*" \$msg]} continue
  foreach b \$boxes { puts \$f [lmap v \$b {format %.3f [expr {\$v * 0.005}]}] }
}
close \$f
quit -noprompt
TCL
} > "$W/check.tcl"
magic -dnull -noconsole -rcfile "$RC" "$W/check.tcl" </dev/null > "$W/check.log" 2>&1
[ -f "$W/boxes" ] || { echo "hvntm_check FAIL: Magic did not finish ($W/check.log)"; exit 1; }
cat "$W/boxes"
echo "hvntm_check $(wc -l < "$W/boxes")"
