#!/bin/bash
# The planted fault of the retargeter: a copy of the template with one rule deleted from its
# compactor spacing and edge tables (build/fault/T/<rule>/template.tcl, its first line saying it
# is a deliberate test fault), every cell rebuilt from that copy, and Magic full DRC of the
# cells between taps required to fail in at least one cell.
# usage: tests/fault.sh T RULE|all CELL...
#   RULE: that rule only (exit 1 if no cell notices); all: every rule in turn,
#   a table of which rules are load-bearing (rules no cell notices are listed).
set -u
T=$1; R=$2; shift 2; CELLS_ASKED="$*"
# the between-taps arrays need the template's tap cell, built with the same table
CELLS="$CELLS_ASKED"; [[ " $CELLS " == *" tap "* ]] || CELLS="$CELLS tap"
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
J=${JOBS:-$(nproc)}

one_rule() {   # prints "RULE caught|missed cells..."
  local rule=$1 tag=${1//[^A-Za-z0-9]/_}
  local out=build/fault/$T/$tag
  rm -rf "$out"; mkdir -p "$out"
  local buildfail=""
  # the broken copy of the template (the retargeter reads it as it reads any template)
  VTR_T=$T RULE=$rule OUT=$out/template.tcl tclsh <<'TCL' || { echo "$rule ERROR: no template copy"; return; }
source retarget/template.tcl
set d [vtr::load_template templates/$::env(VTR_T).tcl]
set hit 0
foreach key {spacing edge} {
    set keep {}
    foreach r [dict get $d $key] { if {[lindex $r 0] eq $::env(RULE)} { incr hit } else { lappend keep $r } }
    dict set d $key $keep
}
if {!$hit} { puts stderr "no rule $::env(RULE) in templates/$::env(VTR_T).tcl"; exit 1 }
set f [open $::env(OUT) w]
puts $f "# deliberate test fault (tests/fault.sh): templates/$::env(VTR_T).tcl with rule $::env(RULE) removed"
puts $f "# from its spacing and edge tables; not a template to build a library with"
puts $f "namespace eval ::vtr::tpl {}"
puts $f "set ::vtr::tpl::T [list $d]"
close $f
TCL
  # the cells build in parallel (FJOBS; 1 inside the sweep, which runs rules in parallel)
  printf '%s\n' $CELLS | xargs -P "${FJOBS:-1}" -I{} bash -c \
    'VTR_TEMPLATE="$3/template.tcl" VTR_CELL=cells/$2.tcl VTR_OUT="$3" \
       $MAGIC retarget/vtr.tcl </dev/null >"$3/$2.log" 2>&1 || touch "$3/$2.buildfail"' _ "$rule" {} "$out"
  for c in $CELLS; do [ -f "$out/$c.buildfail" ] && buildfail+=" $c"; done
  local names=""; for c in $CELLS; do [ -f "$out/mag/vtr_${T}__$c.mag" ] && names+=" vtr_${T}__$c"; done
  # tb arrangements only: no kit neighbours (they are for the abutment arrays)
  ARR_T=$T ARR_MODE=tb ARR_KIT=none ARR_CELLS="$names" ARR_OUT=$out/arr ARR_GDS=$out/arrgds ARR_MAGPATH=$out/mag \
    $MAGIC signoff/mkarray.tcl </dev/null >"$out/mkarray.log" 2>&1
  local caught="" broken=""
  for n in $names; do
    [ "$n" = "vtr_${T}__tap" ] && [[ " $CELLS_ASKED " != *" tap "* ]] && continue
    signoff/drc_magic.sh fault/$T/$tag tb_$n "$out/arr" >"$out/$n.drc" 2>&1
    # only a DRC count > 0 is a catch: a missing array or a failed run is an error
    if grep -qE "^magic_drc tb_$n [1-9][0-9]* " "$out/$n.drc"; then caught+=" ${n#vtr_${T}__}"
    elif ! grep -qE "^magic_drc tb_$n 0 " "$out/$n.drc"; then broken+=" ${n#vtr_${T}__}"; fi
  done
  if [ -n "$broken" ]; then echo "$rule ERROR: no DRC result for$broken (see $out)"
  elif [ -n "$caught" ]; then echo "$rule caught:$caught"; else echo "$rule missed${buildfail:+ (build stopped in:$buildfail)}"; fi
}
export -f one_rule; export T CELLS CELLS_ASKED MAGIC

if [ "$R" != all ]; then
  r=$(FJOBS=$J one_rule "$R"); echo "fault $r"
  case "$r" in *" caught:"*) exit 0;; *) exit 1;; esac
fi
rules=$(VTR_T=$T tclsh <(echo 'source retarget/template.tcl; set d [vtr::load_template templates/$::env(VTR_T).tcl]; foreach r [dict get $d spacing] {puts [lindex $r 0]}; foreach r [dict get $d edge] {puts [lindex $r 0]}') | sort -u)
mkdir -p reports build/fault
printf '%s\n' $rules | xargs -P "$J" -I{} bash -c 'one_rule "$@"' _ {} | sort > build/fault/$T.txt
# every rule must have its line, and none an ERROR: else the report is not rewritten
nr=$(printf '%s\n' $rules | wc -l); nl=$(grep -cE " (caught:|missed)" build/fault/$T.txt)
if [ "$nl" != "$nr" ]; then
  echo "fault sweep $T: $nl results for $nr rules (see build/fault/$T.txt); reports/faults_$T.txt kept" >&2
  grep " ERROR" build/fault/$T.txt >&2; exit 1
fi
{ echo "# Planted-fault sweep, template $T: each rule deleted in turn, Magic full DRC of every cell between taps"
  echo "# load-bearing rules (a deletion some cell's DRC catches):"; grep " caught:" build/fault/$T.txt
  echo "# rules whose deletion no cell notices:"; grep " missed" build/fault/$T.txt || echo "(none)"; } | tee reports/faults_$T.txt
