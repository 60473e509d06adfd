#!/bin/bash
# Checks of the proof block: one line per check, "PASS  ..." or "FAIL  ...", and
# "UNMET  <what> | <target> | <measured>" for what is not built yet.
# usage: tests/flow_check.sh [T]      (env THREADS, default 2; VIEWS as in flow/common.sh)
# Runs: cell build (make), router pin access per cell, block netlist and place-and-route,
# sign-off of the merged GDS (Magic DRC, KLayout deck, LVS, OpenSTA tt/ss with
# report_check_types), the kit XOR, and planted faults that each of them must catch.  The
# exit status of every stage is a verdict of its own.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${1:-hd}
export THREADS=${THREADS:-2}
P=0; F=0
ok()    { echo "PASS  $*"; P=$((P+1)); }
bad()   { echo "FAIL  $*"; F=$((F+1)); }
unmet() { echo "UNMET  $1 | $2 | $3"; }
count() {   # "PASS  ..." / "FAIL  ..." / "UNMET  ..." lines on stdin, counted
  local l
  while IFS= read -r l; do
    case "$l" in "PASS  "*) ok "${l#PASS  }" ;; "FAIL  "*) bad "${l#FAIL  }" ;; "UNMET  "*) echo "$l" ;;
      *) bad "flow_check: unexpected verdict line: $l" ;; esac
  done
}
# a stage that exits non-zero or is killed part-way fails, whatever it printed
stage_verdict() {   # NAME RC
  if [ "$2" = 0 ]; then echo "PASS  flow: stage $1 exited 0"
  elif [ "$2" -gt 128 ]; then echo "FAIL  flow: stage $1 killed by signal $(( $2 - 128 )) (exit $2)"
  else echo "FAIL  flow: stage $1 exited $2"; fi
}
export CELLS=${CELLS:-$(make -s --no-print-directory T="$T" flow-cells)}
. flow/common.sh "$T"
PHYS=$(python3 -m versatrack.io.template "$T" --kind physical)   # no function, not instantiated by the netlist
LOG=$FB/check; rm -rf "$LOG"; mkdir -p "$LOG"
ALL_CELLS=$CELLS
WHAT_IN="every cell of $LIB placed and routed in the block"

# A cell whose Liberty is not committed yet (views/T) cannot be timed or clocked by the
# flow: it stays out of the block, a row of the unmet list.
libs=""
for c in tt ss; do f=$(need_lib $c 2>/dev/null) && libs+=" $f"; done
if [ "$(echo $libs | wc -w)" = 2 ]; then
  have=""
  for c in $CELLS; do
    miss=""
    for f in $libs; do grep -qE "^ *cell *\( *\"?${LIB}__$c\"? *\)" "$f" || miss+=" $(basename "$f")"; done
    if [ -z "$miss" ]; then have+=" $c"
    else unmet "block $TOP: ${LIB}__$c" "$WHAT_IN" "left out: no Liberty for it in$miss"; fi
  done
  export CELLS=${have# }
fi
# A cell wider than the free row between two tap cells cannot be placed: it stays out, a
# row of the unmet list.  hd (tapcell's checkerboard): 2*TAP_DIST less the tap's width.  hv
# (cfg TAP_ALIGNED): flow/pnr.tcl places the taps aligned, at the same x in every row,
# every 2*TAP_DIST floored to whole sites (the site is the width of the last FILL cell): the
# free run is that pitch less the tap's width.  A cell with its own tap column
# (flow/tap_columns.py) takes the place of one of the aligned taps (flow/pnr.tcl), so it is
# not bound by the free run; that it really sits in a tap's place is checked on the routed
# block below.
lefw() { python3 -m versatrack.io.lef "build/$T/lef/${LIB}__$1.lef" size "${LIB}__$1" 2>/dev/null | cut -d' ' -f1; }
tapw=$(lefw "$TAP"); fit=""
room=$(python3 -c "print(round(2 * $TAP_DIST - $tapw, 3))")
if [ -n "${TAP_ALIGNED:-}" ]; then
  sitew=$(lefw "${FILL##* }")
  room=$(python3 -c "import math; s=$sitew; print(round(math.floor(round(2 * $TAP_DIST / s, 6)) * s - $tapw, 3))")
fi
TAPCOLS=""
if [ -n "${TAP_ALIGNED:-}" ]; then
  if TAPCOLS=$(tap_columns $(for c in $CELLS; do echo "build/$T/gds/${LIB}__$c.gds"; done) 2>"$LOG/tap_columns.err"); then
    ok "flow: tap columns read from the cell GDS (flow/tap_columns.py): $(echo "$TAPCOLS" | awk '{print $1}' | tr '\n' ' ')"
  else bad "flow: flow/tap_columns.py failed: $(tail -1 "$LOG/tap_columns.err")"; TAPCOLS=""; fi
fi
for c in $CELLS; do
  w=$(lefw $c)
  if echo "$TAPCOLS" | grep -q "^${LIB}__$c "; then fit+=" $c"; continue; fi
  if [ -z "$w" ] || [ -z "$tapw" ]; then bad "flow: no LEF SIZE for ${LIB}__$c or ${LIB}__$TAP (build/$T/lef)"; fit+=" $c"
  elif python3 -c "import sys; sys.exit(0 if $w > $room else 1)"; then
    unmet "block $TOP: ${LIB}__$c" "$WHAT_IN" "left out: $w um wide, the free run between tap cells${TAP_ALIGNED:+ (aligned taps)} is $room um"
  else fit+=" $c"; fi
done
export CELLS=${fit# }

# ---- cells and views
if make -s T="$T" cells > "$LOG/make.log" 2>&1; then ok "flow: cells of $LIB built"; else bad "flow: make cells T=$T (see $LOG/make.log)"; fi
for c in tt ss; do
  if f=$(need_lib $c 2>"$LOG/lib.err"); then ok "flow: Liberty $c present ($f)"; else bad "$(cat "$LOG/lib.err")"; fi
done
if [ -s "$VIEWS/$LIB.lef" ]; then ok "flow: library LEF $VIEWS/$LIB.lef used"
else unmet "library LEF of $LIB" "$VIEWS/$LIB.lef used by the block" "not written yet: Magic's per-cell LEF (build/$T/lef) used"; fi

# ---- router pin access of every cell pin (both row orientations)
flow/pinaccess.sh "$T" > "$LOG/pinaccess.out" 2>&1; rc=$?
count < <(stage_verdict "flow/pinaccess.sh $T" $rc)
while read -r line; do
  case "$line" in pinaccess*PASS*) ok "flow: $line" ;; pinaccess*) bad "flow: $line" ;; esac
done < "$LOG/pinaccess.out"
for c in $CELLS; do
  case " $PHYS " in *" $c "*) continue ;; esac
  grep -q "^pinaccess $c " "$LOG/pinaccess.out" || bad "flow: pinaccess printed no result for ${LIB}__$c"
done

# ---- netlist and place and route
t0=$(date +%s.%N)
flow/block.sh "$T" > "$LOG/block.out" 2>&1; rc=$?
tb=$(echo "$(date +%s.%N) - $t0" | bc)
count < <(stage_verdict "flow/block.sh $T" $rc)
line=$(grep "^block " "$LOG/block.out" | tail -1)
blk=0
if [ $rc = 0 ] && [[ "$line" == *" PASS "* ]]; then ok "flow: $line"; blk=1
else
  bad "flow: ${line:-block did not run: $(tail -1 "$LOG/block.out")}"
  grep -q "drt_error" "$FB/pnr.sum" 2>/dev/null && bad "flow: router stopped: $(sed -n 's/^drt_error=//p' "$FB/pnr.sum" | cut -c1-300)"
fi
if [ -s "$FB/blk.v" ]; then
  for c in $CELLS; do
    case " $PHYS " in *" $c "*) continue ;; esac
    grep -q "^  ${LIB}__$c " "$FB/blk.v" && ok "flow: netlist instantiates ${LIB}__$c" || bad "flow: netlist lacks ${LIB}__$c"
  done
fi
if [ $blk = 1 ]; then
  for c in $CELLS; do
    n=$(sed -n "s/^count\.${LIB}__$c=//p" "$FB/pnr.sum")
    [ "${n:-0}" -gt 0 ] && ok "flow: routed block has ${LIB}__$c x$n" || bad "flow: routed block has no ${LIB}__$c"
  done
  k=$(grep -c "sky130_fd_sc\|sky130_ef_sc" "$FB/blk.def")
  [ "$k" = 0 ] && ok "flow: no kit cell in the routed block" || bad "flow: $k kit cells in the routed block"
fi
# the views the block was built from (flow/block.sh's snapshot, which the router, the placer
# and the merge read) are byte for byte the committed LEF and Liberty and the built cell GDS:
# no private copy with repairs.  usage: same_views SNAPDIR -> one verdict line
same_views() {
  local D=$1 f n=0 diff="" want
  want=$(( $(echo $CELLS | wc -w) + 2 ))
  for f in "$D"/*.lef "$D"/*.lib; do [ -e "$f" ] || continue; n=$((n+1)); cmp -s "$f" "$VIEWS/$(basename "$f")" || diff+=" $(basename "$f")"; done
  for f in "$D"/*.gds; do [ -e "$f" ] || continue; n=$((n+1)); cmp -s "$f" "$B/gds/$(basename "$f")" || diff+=" $(basename "$f")"; done
  if [ -z "$diff" ] && [ $n = $want ]; then echo "PASS  flow: the block read $n files, each byte for byte the committed view ($VIEWS) or the built cell GDS"
  else echo "FAIL  flow: the block read $n files (want $want); not the committed view or built GDS:${diff:- none}"; fi
}
if [ $blk = 1 ]; then
  count < <(same_views "$FB/cells")
  # planted: a copy of the snapshot with one byte of the LEF changed, and one with one cell
  # GDS's last byte changed, must each fail and name that file alone
  PV=$FB/planted_views; rm -rf "$PV"; mkdir -p "$PV"
  for what in lef gds; do
    cp -r "$FB/cells" "$PV/$what"
    if [ $what = lef ]; then f=$PV/$what/$LIB.lef; sed -i '0,/SIZE/s/SIZE/SIZE /' "$f"
    else f=$(ls "$PV/$what"/*.gds | head -1); printf '\001' | dd of="$f" bs=1 seek=$(( $(stat -c %s "$f") - 1 )) conv=notrunc 2>/dev/null; fi
    l=$(same_views "$PV/$what")
    if [[ "$l" == "FAIL  "*": $(basename "$f")" ]]; then ok "flow: planted change of $(basename "$f") in a copy of what the block read is caught: ${l#FAIL  flow: }"
    else bad "flow: planted change of $(basename "$f") not caught alone: $l"; fi
  done
fi
# a cell with its own tap column is in the routed block in the place of an aligned tap: its
# tap column (origin less the offset of flow/tap_columns.py) at the x of the taps of other
# rows, with no tap of its own row there
while read -r m off; do
  [ -n "$m" ] || continue
  if [ $blk != 1 ]; then bad "flow: $m (own tap column) not checked: no routed block"; continue; fi
  out=$(python3 - "$FB/blk.def" "$m" "$off" "${LIB}__$TAP" <<'PY'

import re, sys
d, m, off, tap = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
t = open(d).read()
dbu = int(re.search(r'UNITS\s+DISTANCE\s+MICRONS\s+(\d+)', t).group(1))
comp = re.findall(r'^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)', t, re.M)
taps = {(int(x), int(y)) for n, c, x, y in comp if c == tap}
tapx = {x for x, y in taps}
ins = [(n, int(x), int(y)) for n, c, x, y in comp if c == m]
if not ins:
    print(f'FAIL  flow: {m} (own tap column) is not in the routed block'); sys.exit()
bad = [n for n, x, y in ins if (x - round(off * dbu)) not in tapx or (x - round(off * dbu), y) in taps]
xs = sorted({(x - round(off * dbu)) / dbu for n, x, y in ins})
if bad:
    print(f'FAIL  flow: {m} not in the place of an aligned tap: {" ".join(bad)}')
else:
    print(f'PASS  flow: {m} (own tap column) in the routed block x{len(ins)}, each in the place of an aligned '
          f'tap (tap x {" ".join(f"{v:.2f}" for v in xs)} um, no tap of its row there; {len(taps)} taps)')
PY
)
  count <<< "$out"
done <<< "$TAPCOLS"

# ---- sign-off of the merged GDS
# report_check_types of one STA run (sta.sum) as verdict lines; the limit checks per corner
# and kind.  usage: ct_verdicts STA_SUM   (lines "PASS  ...", "FAIL  ...", "UNMET  ...")
ct_verdicts() {
  local S=$1 c k n l s v w u lib
  for c in tt ss; do
    [ $c = tt ] && lib=$LIB_TT || lib=$LIB_SS
    n=$(sed -n "s/^$c\.check_types\.violators=//p" "$S"); l=$(sed -n "s/^$c\.check_types\.lines=//p" "$S")
    local had="" none=""
    for k in max_slew max_capacitance max_fanout min_slew min_capacitance min_fanout max_delay min_delay recovery removal \
             clock_gating_setup clock_gating_hold min_pulse_width min_period max_skew; do
      case "$(sed -n "s/^$c\.check\.$k=//p" "$S")" in none) none+=" $k" ;; "") none+=" $k?" ;; *) had+=" $k" ;; esac
    done
    if [ "${n:-x}" = 0 ] && [ "${l:-x}" = 0 ] && [ -n "$had" ]; then
      echo "PASS  flow: $c report_check_types -violators: none (checked:$had; no limit or arc for:$none)"
    else echo "FAIL  flow: $c report_check_types -violators: ${n:-?} violators, ${l:-?} report lines (checked:${had:- nothing}; $(dirname "$S")/sta_violators_$c.rpt)"; fi
    for k in max_slew max_capacitance max_fanout; do
      s=$(sed -n "s/^$c\.check\.$k=//p" "$S"); v=$(sed -n "s/^$c\.check\.$k\.violators=//p" "$S")
      w=$(sed -n "s/^$c\.check\.$k\.worst=//p" "$S")
      case $k in max_slew) u=ns ;; max_capacitance) u=pF ;; *) u="" ;; esac
      set -- $w   # pin cell port limit value
      if [ "$s" = none ] && [ $k = max_fanout ]; then
        echo "UNMET  block $TOP: $c max_fanout | no driver over the Liberty's max_fanout (report_check_types) | no max_fanout in $lib, nothing checked (largest fanout $(sed -n 's/^fanout.largest=//p' "$S" | cut -d' ' -f1-3))"
      elif [ "$s" = none ] || [ -z "$s" ]; then
        echo "FAIL  flow: $c $k: nothing checked (no limit found in $lib)"
      elif [[ "$s" =~ ^[0-9.]+$ ]] && [ "$v" = 0 ]; then
        echo "PASS  flow: $c $k: no violator, worst slack $s${u:+ $u} ($1 of $2: $5 of limit $4${u:+ $u})"
      else
        echo "FAIL  flow: $c $k: ${v:-?} violators, worst slack $s${u:+ $u} ($1 of $2: $5 of limit $4${u:+ $u})"
      fi
    done
  done
}
ct_word() { grep -E "^[A-Z]+  [^|]*: $2 $3[ :]" "$1" | awk '{print $1}' | tr '\n' ' ' | sed 's/ $//'; }   # FILE c k
ts=0
if [ $blk = 1 ]; then
  t0=$(date +%s.%N)
  flow/signoff.sh "$T" all > "$LOG/signoff.out" 2>&1; rc=$?
  ts=$(echo "$(date +%s.%N) - $t0" | bc)
  count < <(stage_verdict "flow/signoff.sh $T all" $rc)
  for k in merge drc_magic drc_klayout lvs sta; do
    l=$(cat "$FB/so/$k" 2>/dev/null)
    if [[ "$l" == "drc_magic "*" UNMET "* ]]; then
      # Magic's boxes all on a layer it derives itself (flow/signoff.sh): no other box, a row
      ok "flow: drc_magic $TOP: no box but on layers Magic derives itself (${l#* UNMET })"
      n=$(echo "$l" | sed -n 's/.* errors=\([0-9]*\) .*/\1/p')
      unmet "block $TOP: Magic drc(full)" "zero boxes" "$n boxes, all of rules on a layer Magic derives itself ($MAGIC_DERIVED: it derives HVNTM from MV n-diffusion and ignores the drawn HVNTM, which the kit deck passes)"
    elif [[ "$l" == *" PASS"* ]]; then ok "flow: $l"
    else bad "flow: ${l:-$k did not run}"; fi
  done
  if [ -s "$FB/sta.sum" ]; then
    while IFS== read -r key s; do
      set -- ${key//./ }
      if [[ "$s" =~ ^[0-9.]+$ ]]; then ok "flow: $1 $2 slack $s ns, $3 paths (clock $CLOCK_PERIOD ns)"
      else bad "flow: $1 $2 slack ${s:-none} ns, $3 paths (clock $CLOCK_PERIOD ns)"; fi
    done < <(grep -E "^(tt|ss)\.(setup|hold)\.[a-z0-9]+=" "$FB/sta.sum")
    # the Liberty's minimum pulse widths (clock high/low, RESET_B low) at every flip-flop
    while IFS== read -r key s; do
      if [[ "$s" =~ ^[0-9.]+$ ]]; then ok "flow: ${key%%.*} min pulse width slack $s ns (clock $CLOCK_PERIOD ns)"
      else bad "flow: ${key%%.*} min pulse width slack ${s:-none} ns (clock $CLOCK_PERIOD ns)"; fi
    done < <(grep -E "^(tt|ss)\.pulse_width=" "$FB/sta.sum")
    # a block with registers must have had its pulse widths timed at both corners
    if grep -qx "kind=reg" "$FB/sta.sum"; then
      n=$(grep -cE "^(tt|ss)\.pulse_width=" "$FB/sta.sum")
      [ "$n" = 2 ] || bad "flow: min pulse width timed at $n of 2 corners (sta.sum)"
    fi
    # report_check_types (max slew, max capacitance, max fanout, every other kind) per corner
    count < <(ct_verdicts "$FB/sta.sum")
    # the registers' power as OpenSTA reads the committed Liberty in the routed block (flow/sta.tcl:
    # per kind the mean internal power per instance, at the block's activity) against the
    # simulation of one register of that kind (versatrack/checks/stapower.py, its tolerance): a
    # flip-flop at the kind's mean D activity and Q load (ffpower); an identity cell (template
    # kind puf: no ff group, no function, no D pin) at the block's clock with its bit held, the
    # mean of the two bits, at the Q load (pufpower); a copy of each figure 1.11 and 0.89 times
    # the simulated must fail, 1.09 and 0.91 pass (the simulation reused).  Every clocked kind
    # of the Liberty (its ff groups and its identity cells) must have been compared.
    if grep -qx "kind=reg" "$FB/sta.sum"; then
      nk=0; NFF=$(grep -c 'ff ("IQ"' "$VIEWS/$LIB_TT" 2>/dev/null)
      NPUF=0
      for c in $(python3 -m versatrack.io.template "$T" --kind puf); do
        grep -qE "^ *cell *\( *\"?${LIB}__$c\"? *\)" "$VIEWS/$LIB_TT" && NPUF=$((NPUF+1))
      done
      for ref in $(sed -n 's/^power\.tt\.\([^.]*\)\.instances=.*/\1/p' "$FB/sta.sum"); do
        pv() { sed -n "s/^power\.tt\.$ref\.$1=//p" "$FB/sta.sum"; }
        cell=${ref#vtr_${T}__}; PD=$B/flow_power/$cell; rm -rf "$PD"; mkdir -p "$PD"
        if [ "$(python3 -m versatrack.io.template "$T" --field "$cell" kind 2>/dev/null)" = puf ]; then
          sub=pufpower; uw=$(python3 -c "print($(pv internal)*1e6)" 2>/dev/null)
          ffp() { python3 -m versatrack.checks.stapower pufpower --template $T --corner tt --cell $cell --period $CLOCK_PERIOD \
                    --load "$(pv q_load)" --out "$PD" "$@"; }
          act="clock only, bit held; Q density $(pv q_density) /s, Q load $(pv q_load) pF"
        else
          sub=ffpower; read -r dd uw <<< "$(python3 -c "print($(pv d_density)/1e9, $(pv internal)*1e6)" 2>/dev/null)"
          ffp() { python3 -m versatrack.checks.stapower ffpower --template $T --corner tt --cell $cell --period $CLOCK_PERIOD \
                    --d-density "$dd" --d-duty "$(pv d_duty)" --load "$(pv q_load)" --out "$PD" "$@"; }
          act="D $(pv d_density) /s duty $(pv d_duty), Q load $(pv q_load) pF"
        fi
        ffp --sta-internal "${uw:-x}" > "$PD/out.txt" 2>&1; rc=$?
        l=$(grep -E "^(PASS|FAIL|UNMET)  $sub" "$PD/out.txt")
        if [ $rc = 0 ] && [[ "$l" == "PASS  "* ]]; then ok "flow: tt power, ${l#PASS  } ($(pv instances) instances; $act)"
        elif [ $rc = 0 ] && [[ "$l" == "UNMET  "* ]]; then
          # a known miss of the library (versatrack/checks/stapower.py KNOWN_MISS), with its figures: a row
          IFS='|' read -r uw1 uw2 uw3 <<< "${l#UNMET  }"; unmet "block $TOP: $(echo $uw1)" "$(echo $uw2)" "$(echo $uw3) ($(pv instances) instances)"
        else bad "flow: tt power of $ref: exit $rc, ${l:-$(tail -1 "$PD/out.txt")}"; fi
        nk=$((nk+1))
        sim=$(sed -n 's/.*, internal \([-0-9.e]*\) uW;.*/\1/p' "$PD/out.txt" | head -1)
        for f in 1.11:1 0.89:1 1.09:0 0.91:0; do
          x=$(python3 -c "print(${f%%:*} * ${sim:-0})"); ffp --reuse --plant --sta-internal "$x" > "$PD/plant_${f%%:*}.txt" 2>&1; rc=$?
          if [ -n "$sim" ] && [ $rc = ${f#*:} ] && grep -q "^$([ ${f#*:} = 1 ] && echo FAIL || echo PASS)  $sub" "$PD/plant_${f%%:*}.txt"; then
            ok "flow: tt power of $ref at ${f%%:*} x the simulated $([ ${f#*:} = 1 ] && echo fails || echo passes) (exit $rc)"
          else bad "flow: tt power of $ref at ${f%%:*} x the simulated: exit $rc, $(tail -1 "$PD/plant_${f%%:*}.txt")"; fi
        done
      done
      NK=$(( ${NFF:-0} + NPUF ))
      [ -n "$NFF" ] && [ "$nk" = "$NK" ] && [ "$nk" -gt 0 ] && ok "flow: tt power compared for every clocked kind of the Liberty ($nk: ${NFF} with an ff group, $NPUF identity cells)" \
        || bad "flow: tt power compared for $nk clocked kinds, the Liberty has ${NFF:-none} with an ff group and $NPUF identity cells"
    fi
  else bad "flow: no STA summary $FB/sta.sum"; fi
fi
echo "flow: time: block $(printf %.1f $tb) s, sign-off $(printf %.1f $ts) s at $THREADS threads"

# ---- router test: the block's netlist packed on a small core (cfg RT_UTIL, RT_CORE_MIN, RT_ASPECT), so
# the router drops its vias on most pins; with the cells' cuts in the committed LEF no router
# cut may come within mcon.2 of a cell's own cut: both decks clean, and none closer than the
# template's mcon spacing (ct.2; flow/cuts_near.py).  Planted: a router via 0.075 um beside a
# cell's mcon, in a copy of the merged GDS, must fail both decks and flow/cuts_near.py.
RTD=$B/flow_rt; RTC=$(for c in $CELLS; do case " $RT_DROP " in *" $c "*) ;; *) echo -n "$c ";; esac; done)
rt() { CELLS="$RTC" FLOW_DIR=$RTD UTIL_OVERRIDE=$RT_UTIL CORE_MIN_OVERRIDE=$RT_CORE_MIN CORE_ASPECT_OVERRIDE=${RT_ASPECT:-1} "$@"; }
rt flow/block.sh "$T" > "$LOG/rt_block.out" 2>&1; rc=$?
count < <(stage_verdict "router test: flow/block.sh $T" $rc)
l=$(grep "^block " "$LOG/rt_block.out" | tail -1)
if [ $rc = 0 ] && [[ "$l" == *" PASS "* ]]; then
  ok "flow: router test $l"
  for k in merge drc_magic drc_klayout; do rt flow/signoff.sh "$T" $k > "$LOG/rt_$k.out" 2>&1; count < <(stage_verdict "router test: flow/signoff.sh $T $k" $?); done
  for k in merge drc_magic drc_klayout; do
    l=$(cat "$RTD/so/$k" 2>/dev/null)
    [[ "$l" == *" PASS"* ]] && ok "flow: router test $l" || bad "flow: router test ${l:-$k did not run}"
  done
  # mcon spacing from the template's spacing table (ct.2)
  sp=$(sed -n 's/^[[:space:]]*{ct\.2[[:space:]]\+mcon[[:space:]]\+mcon[[:space:]]\+\([0-9]*\).*/\1/p' "templates/$T.tcl")
  sp=$(python3 -c "print(${sp:-0} / 1000)")
  out=$(klayout -b -r flow/cuts_near.py -rd gds="$RTD/blk.gds" -rd top="$TOP" -rd lib="$LIB" -rd space="$sp" 2>&1)
  [[ "$out" == "cuts_near OK "* ]] && ok "flow: router test: ${out#cuts_near OK }" || bad "flow: router test: $out"
  RP=$RTD/planted; rm -rf "$RP"; mkdir -p "$RP/gds"
  out=$(klayout -b -r flow/cuts_near.py -rd gds="$RTD/blk.gds" -rd top="$TOP" -rd lib="$LIB" -rd space="$sp" -rd plant="$RP/gds/$TOP.gds" 2>&1)
  l=$(klayout -b -r flow/cuts_near.py -rd gds="$RP/gds/$TOP.gds" -rd top="$TOP" -rd lib="$LIB" -rd space="$sp" 2>&1)
  [[ "$l" == "cuts_near FAIL"*" closer than"* ]] && [[ "$l" != *" 0 closer than"* ]] && ok "flow: router test: the planted via fails flow/cuts_near.py (${l#cuts_near FAIL: })" \
    || bad "flow: router test: the planted via not caught by flow/cuts_near.py: $l"
  kl=$(THR=$THREADS signoff/drc_klayout.sh "$RP/gds/$TOP.gds" "$TOP" 2>&1)
  n=$(echo "$kl" | awk '$1=="klayout_drc"{print $3; exit}')
  [ "${n:-0}" -gt 0 ] 2>/dev/null && ok "flow: router test: planted mcon beside a cell's mcon (${out#*planted }) fails the kit deck ($(echo "$kl" | sed -n 2,3p | tr -s ' ' | tr '\n' ';'))" \
    || bad "flow: router test: planted mcon beside a cell's mcon not caught by the kit deck (${n:-?}; $out)"
  ml=$(signoff/drc_magic.sh "$T" "$TOP" "$RP/gds/$TOP.gds" "$RP/magic.txt" 2>&1 | tail -1)
  [[ "$ml" == "magic_drc $TOP FAIL"* ]] || [[ "$ml" =~ ^magic_drc\ $TOP\ [1-9] ]] && ok "flow: router test: planted mcon fails Magic drc(full): ${ml%% (*}" \
    || bad "flow: router test: planted mcon not caught by Magic drc(full): $ml"
else bad "flow: router test ${l:-block did not run: $(tail -1 "$LOG/rt_block.out")}"; fi

# ---- planted faults: both DRC decks and LVS must notice them
if [ $blk = 1 ] && [ -s "$FB/blk.gds" ] && [ -s "$FB/lvs/blk.spice" ] && [ -s "$FB/blk_pwr.v" ]; then
  PF=$FB/planted; rm -rf "$PF"; mkdir -p "$PF/gds"
  # two met1 squares 0.07 um apart (m1.2 asks 0.14) near the die corner
  cat > "$PF/plant.py" <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
t = ly.cell(top); li = ly.layer(68, 20); u = int(round(1 / ly.dbu))
t.shapes(li).insert(pya.Box(int(0.3*u), int(0.3*u), int(0.8*u), int(0.8*u)))
t.shapes(li).insert(pya.Box(int(0.87*u), int(0.3*u), int(1.37*u), int(0.8*u)))
ly.write(dst)
PY
  klayout -b -r "$PF/plant.py" -rd src="$FB/blk.gds" -rd dst="$PF/gds/$TOP.gds" -rd top="$TOP" > "$PF/plant.log" 2>&1
  kl=$(THR=$THREADS signoff/drc_klayout.sh "$PF/gds/$TOP.gds" "$TOP" 2>&1)
  n=$(echo "$kl" | awk '$1=="klayout_drc"{print $3; exit}'); m=$(echo "$kl" | awk '$2=="m1.2"{print $1}')
  [ "${m:-0}" -gt 0 ] 2>/dev/null && ok "flow: planted m1.2 sliver found by the KLayout deck ($m m1.2 items of $n)" || bad "flow: planted m1.2 sliver missed by the KLayout deck (${n:-?} items, none m1.2)"
  mkdir -p "$PF/mag"
  printf 'cd %s\ngds read %s\nload %s\nwriteall force\nquit -noprompt\n' "$PF/mag" "$PF/gds/$TOP.gds" "$TOP" > "$PF/g2m.tcl"
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$PF/g2m.tcl" </dev/null > "$PF/g2m.log" 2>&1
  mv "$PF/mag/$TOP.mag" "$PF/mag/${TOP}_planted.mag" 2>/dev/null
  sed -i "s/^use $TOP /&/" "$PF/mag/${TOP}_planted.mag" 2>/dev/null
  ml=$(MAGIC_DERIVED="$MAGIC_DERIVED" signoff/drc_magic.sh "$T" "${TOP}_planted" "$PF/mag" "$PF/magic.txt" 2>&1 | tail -1)
  n=$(echo "$ml" | awk '$1=="magic_drc"{print $3}'); d=$(echo "$ml" | sed -n 's/.* derived=\([0-9]*\) .*/\1/p')
  m=$(grep -v "^	" "$PF/magic.txt" 2>/dev/null | grep "(met1.2)" | cut -f1)
  [ "${m:-0}" -gt 0 ] 2>/dev/null && ok "flow: planted m1.2 sliver found by Magic drc(full) ($m met1.2 boxes of $n)" || bad "flow: planted m1.2 sliver missed by Magic drc(full) (${n:-?} boxes, none met1.2)"
  # the boxes counted apart as Magic's derived layers (MAGIC_DERIVED) do not take it in
  if [ -n "$MAGIC_DERIVED" ]; then
    [ -n "$d" ] && [ "${n:-0}" -gt "$d" ] 2>/dev/null && ok "flow: planted m1.2 sliver is not counted with Magic's derived layers ($d of $n boxes are)" \
      || bad "flow: planted m1.2 sliver counted with Magic's derived layers (derived=${d:-?} of ${n:-?})"
  fi
  # LVS: the routed netlist with two input nets swapped must not match
  python3 - "$FB/blk_pwr.v" "$PF/swapped.v" <<'PY'
import re, sys
v = open(sys.argv[1]).read()
ins = [m for m in re.finditer(r'(\.A\()([^)]+)(\))', v)]
a, b = ins[0], ins[1]
if a.group(2) == b.group(2): sys.exit('same net')
s = v[:a.start(2)] + b.group(2) + v[a.end(2):b.start(2)] + a.group(2) + v[b.end(2):]
open(sys.argv[2], 'w').write(s)
PY
  cat > "$PF/lvs.tcl" <<TCL
set c1 [readnet spice $FB/lvs/blk.spice]
set c2 [readnet spice $FB/lvs/cells.spice]
readnet verilog $PF/swapped.v \$c2
lvs "\$c1 $TOP" "\$c2 $TOP" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $PF/lvs.out
TCL
  ( cd "$PF" && netgen -batch source "$PF/lvs.tcl" > "$PF/netgen.log" 2>&1 )
  if [ -s "$PF/lvs.out" ] && ! grep -q "^Final result: Circuits match uniquely" "$PF/lvs.out"; then ok "flow: planted swap of two input nets fails LVS"
  else bad "flow: planted swap of two input nets not caught by LVS"; fi
fi

# ---- planted report_check_types violations: STA of the same routed block (flow/signoff.sh
# sta, same reader, summary and verdicts) with Liberty copies in which one pin's limit is
# tighter than what the block has: the worst max_transition pin at ss, the worst
# max_capacitance pin at tt, and a max_fanout on the pin of the largest fanout in the tt
# Liberty (OpenSTA takes max_fanout from the library the design is linked with, the first
# read, and checks it at both corners; a max_fanout in the ss Liberty alone is not checked);
# once at half the block's value and once just past it (the last printed digit less 2).  The
# planted (corner, kind) must fail, the other limit checks stay as they were.
if [ $blk = 1 ] && [ -s "$FB/sta.sum" ]; then
  SP=$FB/planted_sta; rm -rf "$SP"; mkdir -p "$SP"
  ct_verdicts "$FB/sta.sum" > "$SP/real.txt"
  cat > "$SP/libplant.py" <<'PY'
import re, sys
# libplant.py SRC DST CELL PIN ATTR VALUE: a copy of a Liberty file with ATTR of one pin of
# one cell set to VALUE (added after the pin's direction when the pin has none)
src, dst, cell, pin, attr, val = sys.argv[1:7]
t = open(src).read()
def group_end(i):
    d = 0
    for j in range(t.index('{', i), len(t)):
        d += {'{': 1, '}': -1}.get(t[j], 0)
        if d == 0: return j
    sys.exit('libplant: unbalanced braces')
m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), t)
if not m: sys.exit(f'libplant: no cell {cell} in {src}')
p = re.compile(r'\bpin\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(pin)).search(t, m.start(), group_end(m.start()))
if not p: sys.exit(f'libplant: no pin {pin} in {cell}')
pe = group_end(p.start()); body = t[p.end():pe]
hit = [a for a in re.finditer(r'^(\s*)%s\s*:\s*[^;]*;' % attr, body, re.M)
       if body[:a.start()].count('{') == body[:a.start()].count('}')]
if hit:
    a = hit[0]; body = body[:a.start()] + f'{a.group(1)}{attr} : {val};' + body[a.end():]
else:
    d = re.search(r'^(\s*)direction\s*:[^;]*;', body, re.M)
    if not d: sys.exit(f'libplant: pin {pin} of {cell} has no direction')
    body = body[:d.end()] + f'\n{d.group(1)}{attr} : {val};' + body[d.end():]
open(dst, 'w').write(t[:p.end()] + body + t[pe:])
print(f'libplant: {cell}/{pin} {attr} {val}')
PY
  # targets from the real run: "pin cell port limit value"
  read -r _ sc sp _ sv <<< "$(sed -n 's/^ss\.check\.max_slew\.worst=//p' "$FB/sta.sum")"
  read -r _ cc cp _ cv <<< "$(sed -n 's/^tt\.check\.max_capacitance\.worst=//p' "$FB/sta.sum")"
  read -r fv _ fc fp <<< "$(sed -n 's/^fanout.largest=//p' "$FB/sta.sum")"
  for how in half just; do
    D=$SP/$how; mkdir -p "$D/views"
    if [ $how = half ]; then
      vs=$(python3 -c "print(round($sv / 2, 5))"); vc=$(python3 -c "print(round($cv / 2, 5))"); vf=$(( fv / 2 ))
    else
      vs=$(python3 -c "print(round($sv - 2e-5, 5))"); vc=$(python3 -c "print(round($cv - 2e-5, 5))"); vf=$(( fv - 1 ))
    fi
    { python3 "$SP/libplant.py" "$VIEWS/$LIB_SS" "$D/views/$LIB_SS" "$sc" "$sp" max_transition "$vs" &&
      python3 "$SP/libplant.py" "$VIEWS/$LIB_TT" "$D/views/$LIB_TT" "$cc" "$cp" max_capacitance "$vc" &&
      python3 "$SP/libplant.py" "$D/views/$LIB_TT" "$D/views/$LIB_TT" "$fc" "$fp" max_fanout "$vf"; } > "$D/plant.log" 2>&1
    VIEWS=$D/views SIGNOFF_OUT=$D flow/signoff.sh "$T" sta > "$D/signoff.out" 2>&1; rc=$?
    if [ ! -s "$D/sta.sum" ]; then bad "flow: planted limits ($how) not timed: $(tail -1 "$D/plant.log") $(tail -1 "$D/signoff.out")"; continue; fi
    ct_verdicts "$D/sta.sum" > "$D/verdicts.txt"
    for ck in "ss max_slew $sc/$sp max_transition $vs" "tt max_capacitance $cc/$cp max_capacitance $vc" "tt max_fanout $fc/$fp max_fanout $vf" "ss max_fanout $fc/$fp max_fanout $vf"; do
      set -- $ck
      l=$(grep -E "^[A-Z]+  [^|]*: $1 $2[ :]" "$D/verdicts.txt")
      if [[ "$l" == "FAIL  "* ]]; then ok "flow: planted $4 $5 on $3 at $1 ($how past) fails: ${l#FAIL  flow: }"
      else bad "flow: planted $4 $5 on $3 at $1 ($how past) not caught: ${l:-no verdict}"; fi
    done
    # the other limit checks: as in the real run (same verdict word)
    for ck in "tt max_slew" "ss max_capacitance"; do
      set -- $ck
      a=$(ct_word "$SP/real.txt" $1 $2); b=$(ct_word "$D/verdicts.txt" $1 $2)
      [ -n "$a" ] && [ "$a" = "$b" ] && ok "flow: planted limits ($how past) leave $1 $2 as it was ($b)" \
        || bad "flow: planted limits ($how past) changed $1 $2: ${a:-none} -> ${b:-none}"
    done
    grep -q "^FAIL  flow: ss report_check_types -violators" "$D/verdicts.txt" && grep -q "^FAIL  flow: tt report_check_types -violators" "$D/verdicts.txt" \
      && ok "flow: planted limits ($how past): report_check_types -violators lists violators at tt and ss" \
      || bad "flow: planted limits ($how past): report_check_types -violators empty at a corner ($(grep -h "report_check_types" "$D/verdicts.txt" | cut -c1-120 | tr '\n' ';'))"
    l=$(stage_verdict "flow/signoff.sh $T sta (planted limits, $how past)" $rc)
    [[ "$l" == "FAIL  "* ]] && ok "${l#FAIL  } as it must" || bad "flow: ${l#PASS  flow: } although its STA found violators"
  done
  # each corner's file carries its own max_capacitance: the limit timed at ss is the ss file's.
  # A copy in which only the ss file's limit of the worst ss max_capacitance pin is just past
  # the block's value (the last printed digit less 2) must fail ss max_capacitance and leave
  # tt as it was (the runs above plant the tt file's limit and leave ss as it was).
  read -r _ mc mp _ mv <<< "$(sed -n 's/^ss\.check\.max_capacitance\.worst=//p' "$FB/sta.sum")"
  D=$SP/sscap; mkdir -p "$D/views"; vm=$(python3 -c "print(round(${mv:-0} - 2e-5, 5))")
  { cp "$VIEWS/$LIB_TT" "$D/views/$LIB_TT" &&
    python3 "$SP/libplant.py" "$VIEWS/$LIB_SS" "$D/views/$LIB_SS" "$mc" "$mp" max_capacitance "$vm"; } > "$D/plant.log" 2>&1
  VIEWS=$D/views SIGNOFF_OUT=$D flow/signoff.sh "$T" sta > "$D/signoff.out" 2>&1; rc=$?
  if [ -z "${mv:-}" ] || [ ! -s "$D/sta.sum" ]; then bad "flow: planted ss max_capacitance not timed: $(tail -1 "$D/plant.log") $(tail -1 "$D/signoff.out")"
  else
    ct_verdicts "$D/sta.sum" > "$D/verdicts.txt"
    l=$(grep -E "^[A-Z]+  [^|]*: ss max_capacitance[ :]" "$D/verdicts.txt")
    if [[ "$l" == "FAIL  "* ]]; then ok "flow: planted max_capacitance $vm on $mc/$mp in the ss file alone (just past) fails at ss: ${l#FAIL  flow: }"
    else bad "flow: planted max_capacitance $vm on $mc/$mp in the ss file alone (just past) not caught at ss: ${l:-no verdict}"; fi
    for ck in "tt max_capacitance" "tt max_slew" "ss max_slew"; do
      set -- $ck
      a=$(ct_word "$SP/real.txt" $1 $2); b=$(ct_word "$D/verdicts.txt" $1 $2)
      [ -n "$a" ] && [ "$a" = "$b" ] && ok "flow: planted ss max_capacitance leaves $1 $2 as it was ($b)" \
        || bad "flow: planted ss max_capacitance changed $1 $2: ${a:-none} -> ${b:-none}"
    done
    l=$(stage_verdict "flow/signoff.sh $T sta (planted ss max_capacitance)" $rc)
    [[ "$l" == "FAIL  "* ]] && ok "${l#FAIL  } as it must" || bad "flow: ${l#PASS  flow: } although its STA found a violator"
  fi
  # a stage killed part-way: flow/signoff.sh sta killed as soon as OpenSTA has written its
  # summary (a PATH shim of sta), so no result line; the stage verdict must fail
  K=$SP/killed; mkdir -p "$K/bin"
  printf '#!/bin/bash\n"%s" "$@"; kill -9 $PPID\n' "$(command -v sta)" > "$K/bin/sta"; chmod +x "$K/bin/sta"
  ( PATH=$K/bin:$PATH SIGNOFF_OUT=$K flow/signoff.sh "$T" sta > "$K/signoff.out" 2>&1; exit $? ) 2>"$K/shell.err"; rc=$?
  l=$(stage_verdict "flow/signoff.sh $T sta (killed after OpenSTA)" $rc)
  if [[ "$l" == "FAIL  "* ]] && [ -s "$K/sta.sum" ] && [ ! -e "$K/so/sta" ]; then ok "${l#FAIL  } (summary written, no result line): fails as it must"
  else bad "flow: a killed stage not judged: ${l#* } (sta.sum $( [ -s "$K/sta.sum" ] && echo written || echo missing))"; fi
fi

# ---- no kit cell copied: XOR against every installed kit standard-cell library
dev_gds() {   # 1 when a GDS has a boundary (or path) on diff 65/20 or poly 66/20
  python3 -m versatrack.io.gds "$1" drawn 65/20 66/20
}
# verdict lines of a kit_xor run.  usage: xor_verdicts XOR_OUTPUT REPORT GDS_DIR
xor_verdicts() {
  local xl=$1 XR=$2 GD=$3 l c kind dev af
  while read -r l; do
    c=$(echo "$l" | awk '{print $1}' | tr -d ':')
    case "$l" in *EQUAL*) kind=equal ;; *) kind=differs ;; esac
    dev=$(dev_gds "$GD/$c.gds")
    # cells with devices (diffusion or poly): none may equal a kit cell on the three layers
    if [ "$kind" = differs ]; then echo "PASS  flow: kit_xor $l"
    elif [ "$dev" = 1 ]; then echo "FAIL  flow: kit_xor $l"
    else
      af=$(grep "^| $c |" "$XR" | awk -F'|' '{print $(NF-1)}' | tr -d ' ')
      if [ -n "$af" ] && [ "$af" != "0.0%" ]; then echo "PASS  flow: kit_xor $c has no diffusion or poly: equal on diff/poly/met1 (rails only) to $(echo "$l" | sed 's/.*EQUAL //; s/;.*//'), differs by $af over all drawn layers"
      else echo "FAIL  flow: kit_xor $l (equal on all drawn layers too)"; fi
    fi
  done < <(echo "$xl" | sed -n 's/^  //p')
}
XR=$FB/kit_xor_$T.md; rm -f "$XR"
xl=$(CELLS="$ALL_CELLS" flow/kit_xor.sh "$T" "$XR" 2>&1); rc=$?
count < <(stage_verdict "flow/kit_xor.sh $T" $rc)
nrows=$(echo "$xl" | grep -c "^  ${LIB}__")
if [ $rc = 0 ] && [ -s "$XR" ] && [[ "$xl" == *"kit_xor $LIB cells="* ]] && [ "$nrows" = "$(echo $ALL_CELLS | wc -w)" ]; then
  ok "flow: kit XOR ran ($(echo "$xl" | head -1 | cut -d' ' -f3-6))"
  if cmp -s "$XR" "reports/kit_xor_$T.md"; then ok "flow: reports/kit_xor_$T.md equals the regenerated one"
  else bad "flow: reports/kit_xor_$T.md differs from the regenerated one ($XR; make kit-xor T=$T)"; fi
  count < <(xor_verdicts "$xl" "$XR" "$B/gds")
  # planted copy: the kit cell closest to our first cell with devices, its GDS copied under
  # that cell's name, must be found EQUAL (same script, reader and verdicts)
  PX=$FB/planted_xor; rm -rf "$PX"; mkdir -p "$PX/gds"
  pc=""; for c in $ALL_CELLS; do [ "$(dev_gds "$B/gds/${LIB}__$c.gds")" = 1 ] && { pc=$c; break; }; done
  kc=$(echo "$xl" | sed -n "s/^  ${LIB}__$pc: .*closest \([^ ]*\) .*/\1/p")
  kl=$(echo "$xl" | sed -n "s/^  ${LIB}__$pc: .*kit \([^ )]*\))$/\1/p")
  cat > "$PX/copy.py" <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
c = ly.cell(kit)
if c is None: raise SystemExit(f'no {kit} in {src}')
c.name = ours
o = pya.SaveLayoutOptions(); o.clear_cells(); o.add_cell(c.cell_index())
ly.write(dst, o)
print(f'copied {kit} as {ours}')
PY
  klayout -b -r "$PX/copy.py" -rd src="$PDK_ROOT/sky130A/libs.ref/$kl/gds/$kl.gds" -rd kit="$kc" -rd ours="${LIB}__$pc" \
    -rd dst="$PX/gds/${LIB}__$pc.gds" > "$PX/copy.log" 2>&1
  pl=$(XOR_GDS=$PX/gds CELLS=$pc flow/kit_xor.sh "$T" "$PX/kit_xor.md" 2>&1); rc=$?
  v=$(xor_verdicts "$pl" "$PX/kit_xor.md" "$PX/gds")
  if [ $rc = 0 ] && [[ "$v" == "FAIL  "*"EQUAL"*"$kc"* ]]; then ok "flow: planted copy of $kc named ${LIB}__$pc is caught: ${v#FAIL  flow: }"
  else bad "flow: planted copy of ${kc:-?} named ${LIB}__${pc:-?} not caught (exit $rc): ${v:-$(echo "$pl" | tail -1)}"; fi
else bad "flow: kit XOR did not run or ended early ($nrows of $(echo $ALL_CELLS | wc -w) cells): $(echo "$xl" | tail -1)"; fi

echo "flow_check $T: $P passed, $F failed"
[ $F = 0 ]
