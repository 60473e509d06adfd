#!/bin/bash
# Sign-off of the routed block (after flow/block.sh T): merged GDS, Magic drc(full),
# KLayout kit deck, LVS (Magic extraction + netgen), OpenSTA at tt and ss.
# usage: flow/signoff.sh T [merge|drc_magic|drc_klayout|lvs|sta|all]   (env THREADS for KLayout)
# Each check leaves one line in build/T/flow/so/<check> and prints it.  SIGNOFF_OUT=dir puts
# the result lines and the STA outputs there instead of build/T/flow (STA of the same routed
# block with other views, e.g. a planted Liberty copy through VIEWS).
set -u
. "$(dirname "$0")/common.sh" "$1"
WHAT=${2:-all}
THREADS=${THREADS:-2}
OUT=${SIGNOFF_OUT:-$FB}
SO=$OUT/so; mkdir -p "$SO"
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
MAP=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map
abs() { realpath -m "$1"; }
res() { echo "$2" > "$SO/$1"; echo "$2"; }
now() { date +%s.%N; }
dt() { printf %.1f "$(echo "$(now) - $1" | bc)"; }
[ -s "$FB/blk.def" ] || { echo "signoff FAIL: no $FB/blk.def (run flow/block.sh $T)"; exit 1; }
fail=0

do_merge() {
  local t0; t0=$(now); rm -f "$FB/blk.gds"
  local lefs gds
  # the cell views the block was routed with (snapshot taken by flow/block.sh)
  lefs="$TECHLEF $(cat "$FB/cells/lefs.txt")"
  gds=$(for c in $CELLS; do echo "$FB/cells/${LIB}__$c.gds"; done | tr '\n' ' ')
  local out
  out=$(klayout -b -r "$ROOT/flow/merge_gds.py" -rd def="$FB/blk.def" -rd lefs="$lefs" -rd gds="$gds" \
        -rd map="$MAP" -rd out="$FB/blk.gds" -rd top="$TOP" 2>&1 | grep -v "^Warning: Macro not found")
  [[ "$out" == *" OK "* ]] && [ -s "$FB/blk.gds" ] || { res merge "merge $TOP FAIL: $out"; return 1; }
  # the merged GDS as Magic cells (read from GDS: what is checked is what is streamed out)
  rm -rf "$FB/mag"; mkdir -p "$FB/mag"
  printf 'cd %s\ngds read %s\nload %s\nwriteall force\nquit -noprompt\n' "$FB/mag" "$FB/blk.gds" "$TOP" > "$FB/gds2mag.tcl"
  magic -dnull -noconsole -rcfile "$RC" "$FB/gds2mag.tcl" </dev/null > "$FB/gds2mag.log" 2>&1
  [ -s "$FB/mag/$TOP.mag" ] || { res merge "merge $TOP FAIL: Magic could not read $FB/blk.gds"; return 1; }
  res merge "merge $TOP PASS time=$(dt "$t0")s"
}

do_drc_magic() {
  local t0 out; t0=$(now)
  out=$(MAGIC_DERIVED="$MAGIC_DERIVED" "$ROOT/signoff/drc_magic.sh" "$T" "$TOP" "$FB/mag" "$FB/drc_magic.txt" 2>&1 | tail -1)
  local n d; n=$(echo "$out" | awk '$1=="magic_drc"{print $3}'); d=$(echo "$out" | sed -n 's/.* derived=\([0-9]*\) .*/\1/p')
  if [ "$n" = 0 ]; then res drc_magic "drc_magic $TOP PASS errors=0 time=$(dt "$t0")s"
  elif [[ "$n" =~ ^[0-9]+$ ]] && [ -n "$d" ] && [ "$d" = "$n" ]; then
    # boxes only of rules on a layer Magic derives itself (MAGIC_DERIVED): not a pass, a row of
    # the unmet list (tests/flow_check.sh); every other box fails
    res drc_magic "drc_magic $TOP UNMET errors=$n all on layers Magic derives ($MAGIC_DERIVED) time=$(dt "$t0")s ($FB/drc_magic.txt)"
  else res drc_magic "drc_magic $TOP FAIL errors=${n:-?} ($out; $FB/drc_magic.txt)"; return 1; fi
}

do_drc_klayout() {
  local t0 out; t0=$(now)
  out=$(THR=$THREADS "$ROOT/signoff/drc_klayout.sh" "$FB/blk.gds" "$TOP" 2>&1)
  local n; n=$(echo "$out" | awk '$1=="klayout_drc"{print $3; exit}')
  if [ "$n" = 0 ]; then res drc_klayout "drc_klayout $TOP PASS errors=0 time=$(dt "$t0")s"
  else res drc_klayout "drc_klayout $TOP FAIL errors=${n:-?} $(echo "$out" | sed -n '2,6p' | tr -s ' ' | tr '\n' ';')"; return 1; fi
}

do_lvs() {
  local t0; t0=$(now)
  local L=$FB/lvs; rm -rf "$L"; mkdir -p "$L"
  printf 'addpath %s\nload %s -silent\ncd %s\nextract do local\nextract all\next2spice lvs\next2spice -o %s\nquit -noprompt\n' \
    "$FB/mag" "$TOP" "$L" "$L/blk.spice" > "$L/ext.tcl"
  magic -dnull -noconsole -rcfile "$RC" "$L/ext.tcl" </dev/null > "$L/ext.log" 2>&1
  [ -s "$L/blk.spice" ] || { res lvs "lvs $TOP FAIL: no extracted netlist ($L/ext.log)"; return 1; }
  cell_spice > "$L/cells.spice"
  cat > "$L/lvs.tcl" <<TCL
set c1 [readnet spice $L/blk.spice]
set c2 [readnet spice $L/cells.spice]
readnet verilog $FB/blk_pwr.v \$c2
lvs "\$c1 $TOP" "\$c2 $TOP" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $L/lvs.out -json
TCL
  ( cd "$L" && netgen -batch source "$L/lvs.tcl" > "$L/netgen.log" 2>&1 )
  local fin prop
  fin=$(grep -c "^Final result: Circuits match uniquely" "$L/lvs.out" 2>/dev/null)
  prop=$(grep -c "Property errors were found" "$L/lvs.out" 2>/dev/null)
  local devs; devs=$(grep -c "^X" "$L/blk.spice")
  if [ "${fin:-0}" -ge 1 ] && [ "${prop:-0}" = 0 ]; then
    res lvs "lvs $TOP PASS Circuits match uniquely, no property errors (layout instances=$devs) time=$(dt "$t0")s"
  else
    res lvs "lvs $TOP FAIL $(grep -m1 -E "^Final result|do not match" "$L/lvs.out" 2>/dev/null) property_errors=${prop:-?} ($L/lvs.out)"; return 1
  fi
}

do_sta() {
  local t0; t0=$(now)
  local tt ss
  tt=$(need_lib tt) && ss=$(need_lib ss) || { res sta "sta $TOP FAIL: Liberty missing in $VIEWS"; return 1; }
  rm -f "$OUT/sta.sum"
  VTR_NETLIST=$FB/blk_route.v VTR_TOP=$TOP VTR_LIB_TT=$tt VTR_LIB_SS=$ss VTR_SPEF=$FB/blk.spef \
  VTR_CLOCK_PERIOD=$CLOCK_PERIOD VTR_POWER_ACTIVITY=$POWER_ACTIVITY VTR_POWER_HELD="$POWER_HELD" VTR_OUT=$OUT sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$OUT/sta.log" 2>&1
  local rc=$?
  [ $rc = 0 ] && [ -s "$OUT/sta.sum" ] && grep -q "^period=" "$OUT/sta.sum" \
    || { res sta "sta $TOP FAIL: OpenSTA exit $rc, did not finish ($OUT/sta.log)"; return 1; }
  local v; v=$(grep -E "^(tt|ss)\.(setup|hold|pulse_width)=" "$OUT/sta.sum" | tr '\n' ' ')
  local un; un=$(sed -n 's/^unannotated=//p' "$OUT/sta.sum")
  # slack is reported whatever its sign; the timing check fails only when STA could not time
  if grep -qE "^(tt|ss)\.(setup|hold|pulse_width)=none$" "$OUT/sta.sum" || [ "${un:-1}" != 0 ]; then
    res sta "sta $TOP FAIL ${v}unannotated_nets=${un:-?} ($OUT/sta_tt.rpt)"; return 1
  fi
  local neg=""; grep -qE "^(tt|ss)\.(setup|hold|pulse_width)=-" "$OUT/sta.sum" && neg=" NEGATIVE SLACK"
  # report_check_types: no violator at either corner, and no limit check with negative slack
  local ct="" bad=0 c n l k s
  for c in tt ss; do
    n=$(sed -n "s/^$c\.check_types\.violators=//p" "$OUT/sta.sum"); l=$(sed -n "s/^$c\.check_types\.lines=//p" "$OUT/sta.sum")
    ct+="$c.check_types_violators=${n:-?} "
    [ "${n:-x}" = 0 ] && [ "${l:-x}" = 0 ] || bad=1
    for k in max_slew max_capacitance max_fanout; do
      s=$(sed -n "s/^$c\.check\.$k=//p" "$OUT/sta.sum")
      ct+="$c.$k=${s:-?} "
      case "$s" in none|[0-9]*) ;; *) bad=1 ;; esac
    done
  done
  if [ $bad = 1 ]; then
    res sta "sta $TOP FAIL report_check_types: ${ct}($OUT/sta_violators_tt.rpt, sta_violators_ss.rpt)"; return 1
  fi
  res sta "sta $TOP PASS ${v}${ct}period=${CLOCK_PERIOD}ns paths=$(sed -n 's/^kind=//p' "$OUT/sta.sum")$neg time=$(dt "$t0")s"
}

case $WHAT in
  all) do_merge || exit 1
       do_drc_magic || fail=1; do_drc_klayout || fail=1; do_lvs || fail=1; do_sta || fail=1 ;;
  merge|drc_magic|drc_klayout|lvs|sta) do_$WHAT || fail=1 ;;
  *) echo "unknown check $WHAT" >&2; exit 2 ;;
esac
exit $fail
