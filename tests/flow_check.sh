#!/bin/bash
# Checks of the proof block (issue 5): one line per check, "PASS  ..." or "FAIL  ...".
# usage: tests/flow_check.sh [T]      (env THREADS, default 2; VIEWS as in flow/common.sh)
# Runs: cell build (make), router pin access per cell, block netlist and place-and-route,
# sign-off of the merged GDS (Magic DRC, KLayout deck, LVS, OpenSTA tt/ss), planted faults
# that both DRC decks and LVS must catch, and the kit XOR.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
T=${1:-hd}
export THREADS=${THREADS:-2}
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
export CELLS=${CELLS:-$(make -s --no-print-directory T="$T" flow-cells)}
. flow/common.sh "$T"
# A cell whose Liberty is not committed yet (views/T, issue 4) cannot be timed
# or clocked by the flow: it stays out of the block, and the run says so on a
# NOTE line (not counted as a pass).  Every cell that has views is in the block.
ALL_CELLS=$CELLS
if f=$(need_lib tt 2>/dev/null); then
  have=""; for c in $CELLS; do
    if grep -q "cell (\"${LIB}__$c\")" "$f"; then have+=" $c"; else echo "NOTE  flow: ${LIB}__$c is not in the block: no Liberty for it in $f yet"; fi
  done
  export CELLS=${have# }
fi
# A cell wider than the free row between two tap cells cannot be placed: it stays out
# with a NOTE.  hd (tapcell's checkerboard): 2*TAP_DIST less the tap's width.  hv (cfg
# TAP_RAIL_SPACER): flow/pnr.tcl places the taps aligned, at the same x in every row, every
# 2*TAP_DIST floored to whole sites (the site is the width of the last FILL cell), so a tap
# faces a tap across every rail and no rail spacer cuts the row: the free run is that pitch
# less the tap's width (hv 27.84 - 0.96 = 26.88 um).  A cell with its own tap column (hv
# saffscan_x1, 30.72 um) takes the place of one of the aligned taps (flow/tap_columns.py,
# flow/pnr.tcl), so it is not bound by the free run.
lefw() { awk '/^ *SIZE/{print $2; exit}' "build/$T/lef/${LIB}__$1.lef" 2>/dev/null; }
tapw=$(lefw "$TAP"); fit=""
room=$(python3 -c "print(round(2 * $TAP_DIST - $tapw, 3))")
if [ -n "${TAP_RAIL_SPACER:-}" ]; then
  sitew=$(lefw "${FILL##* }")
  room=$(python3 -c "import math; s=$sitew; print(round(math.floor(round(2 * $TAP_DIST / s, 6)) * s - $tapw, 3))")
fi
tapcols=""
if [ -n "${TAP_RAIL_SPACER:-}" ]; then
  tapcols=$(tap_columns $(for c in $CELLS; do echo "build/$T/gds/${LIB}__$c.gds"; done) | awk '{print $1}')
fi
for c in $CELLS; do
  w=$(lefw $c)
  if [[ " $(echo $tapcols) " == *" ${LIB}__$c "* ]]; then
    echo "NOTE  flow: ${LIB}__$c ($w um) has its own tap column: it takes the place of a tap cell"; fit+=" $c"; continue
  fi
  if [ -n "$w" ] && [ -n "$tapw" ] && python3 -c "import sys; sys.exit(0 if $w > $room else 1)"; then
    echo "NOTE  flow: ${LIB}__$c ($w um) is not in the block: wider than the $room um free between tap cells${TAP_RAIL_SPACER:+ (aligned taps)}"
  else fit+=" $c"; fi
done
export CELLS=${fit# }
LOG=$FB/check; mkdir -p "$LOG"

# ---- cells and views
if make -s T="$T" cells > "$LOG/make.log" 2>&1; then ok "flow: cells of $LIB built"; else bad "flow: make cells T=$T (see $LOG/make.log)"; fi
for c in tt ss; do
  if f=$(need_lib $c 2>"$LOG/lib.err"); then ok "flow: Liberty $c present ($f)"; else bad "$(cat "$LOG/lib.err")"; fi
done
if [ -s "$VIEWS/$LIB.lef" ]; then ok "flow: library LEF $VIEWS/$LIB.lef used"; else ok "flow: no library LEF yet, Magic's per-cell LEF used (build/$T/lef)"; fi

# ---- router pin access of every cell pin (both row orientations)
while read -r line; do
  case "$line" in pinaccess*PASS*) ok "flow: $line" ;; pinaccess*) bad "flow: $line" ;; esac
done < <(flow/pinaccess.sh "$T" 2>&1)

# ---- netlist and place and route
t0=$(date +%s.%N)
line=$(flow/block.sh "$T" 2>&1 | tee "$LOG/block.out" | grep "^block " | tail -1)
tb=$(echo "$(date +%s.%N) - $t0" | bc)
blk=0
if [[ "$line" == *" PASS "* ]]; then ok "flow: $line"; blk=1
else
  bad "flow: ${line:-block did not run: $(tail -1 "$LOG/block.out")}"
  grep -q "drt_error" "$FB/pnr.sum" 2>/dev/null && bad "flow: router stopped: $(sed -n 's/^drt_error=//p' "$FB/pnr.sum" | cut -c1-300)"
fi
if [ -s "$FB/blk.v" ]; then
  for c in $CELLS; do
    case $c in tap|fill*|decap*) continue ;; esac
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

# ---- sign-off of the merged GDS
ts=0
if [ $blk = 1 ]; then
  t0=$(date +%s.%N)
  flow/signoff.sh "$T" all > "$LOG/signoff.out" 2>&1
  ts=$(echo "$(date +%s.%N) - $t0" | bc)
  for k in merge drc_magic drc_klayout lvs sta; do
    l=$(cat "$FB/so/$k" 2>/dev/null)
    [[ "$l" == *" PASS"* ]] && ok "flow: $l" || bad "flow: ${l:-$k did not run}"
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
  fi
  tot=$(echo "$tb + $ts" | bc)
  if [ "$(echo "$tot < 300" | bc)" = 1 ]; then ok "flow: block $(printf %.1f $tb) s + sign-off $(printf %.1f $ts) s at $THREADS threads (budget 300 s)"
  else bad "flow: block $(printf %.1f $tb) s + sign-off $(printf %.1f $ts) s at $THREADS threads, over the 300 s budget"; fi
fi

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
  n=$(THR=$THREADS signoff/drc_klayout.sh "$PF/gds/$TOP.gds" "$TOP" 2>&1 | awk '$1=="klayout_drc"{print $3; exit}')
  [ "${n:-0}" -gt 0 ] 2>/dev/null && ok "flow: planted m1.2 sliver found by the KLayout deck ($n items)" || bad "flow: planted m1.2 sliver missed by the KLayout deck (${n:-?})"
  mkdir -p "$PF/mag"
  printf 'cd %s\ngds read %s\nload %s\nwriteall force\nquit -noprompt\n' "$PF/mag" "$PF/gds/$TOP.gds" "$TOP" > "$PF/g2m.tcl"
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$PF/g2m.tcl" </dev/null > "$PF/g2m.log" 2>&1
  mv "$PF/mag/$TOP.mag" "$PF/mag/${TOP}_planted.mag" 2>/dev/null
  sed -i "s/^use $TOP /&/" "$PF/mag/${TOP}_planted.mag" 2>/dev/null
  n=$(signoff/drc_magic.sh "$T" "${TOP}_planted" "$PF/mag" 2>&1 | awk '$1=="magic_drc"{print $3}')
  [ "${n:-0}" -gt 0 ] 2>/dev/null && ok "flow: planted m1.2 sliver found by Magic drc(full) ($n boxes)" || bad "flow: planted m1.2 sliver missed by Magic drc(full) (${n:-?})"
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

# ---- no kit cell copied
XR=$FB/kit_xor_$T.md; rm -f "$XR"
if [ ! -s "$KITGDS" ]; then
  # hv: no 3.3 V kit cell library is installed here, so there is nothing to XOR against;
  # said on a NOTE line (not a pass), as for cells without Liberty
  echo "NOTE  flow: kit XOR not run: no kit cell library of template $T is installed here"
  xl=""
else xl=$(CELLS="$ALL_CELLS" flow/kit_xor.sh "$T" "$XR" 2>&1); fi
if [ ! -s "$KITGDS" ]; then :
elif [ -s "$XR" ] && [[ "$xl" == *"kit_xor $LIB cells="* ]]; then
  ok "flow: kit XOR ran ($(echo "$xl" | head -1 | cut -d' ' -f3-4))"
  if cmp -s "$XR" "reports/kit_xor_$T.md"; then ok "flow: reports/kit_xor_$T.md equals the regenerated one"
  else bad "flow: reports/kit_xor_$T.md differs from the regenerated one ($XR; make kit-xor T=$T)"; fi
  # cells with devices (diffusion or poly): none may equal a kit cell on the three layers
  while read -r l; do
    c=$(echo "$l" | awk '{print $1}' | tr -d ':')
    case "$l" in *EQUAL*) kind=equal ;; *) kind=differs ;; esac
    g=$B/gds/$c.gds
    dev=$(python3 - "$g" <<'PY'
import sys, struct
# any boundary on diff 65/20 or poly 66/20?
d = open(sys.argv[1], 'rb').read(); i = 0; lay = None; found = 0
while i < len(d):
    n, rt = struct.unpack('>HB', d[i:i+3]);
    if n == 0: break
    if rt == 0x0D: lay = struct.unpack('>h', d[i+4:i+6])[0]
    if rt == 0x0E and lay in (65, 66) and struct.unpack('>h', d[i+4:i+6])[0] == 20: found = 1
    i += n
print(found)
PY
)
    if [ "$kind" = differs ]; then ok "flow: kit_xor $l"
    elif [ "$dev" = 1 ]; then bad "flow: kit_xor $l"
    else
      af=$(grep "^| $c |" "$XR" | awk -F'|' '{print $(NF-1)}' | tr -d ' ')
      if [ -n "$af" ] && [ "$af" != "0.0%" ]; then ok "flow: kit_xor $c has no diffusion or poly: equal on diff/poly/met1 (rails only) to $(echo "$l" | sed 's/.*EQUAL //; s/;.*//'), differs by $af over all drawn layers"
      else bad "flow: kit_xor $l (equal on all drawn layers too)"; fi
    fi
  done < <(echo "$xl" | sed -n 's/^  //p')
else bad "flow: kit XOR did not run: $(echo "$xl" | tail -1)"; fi

echo "flow_check $T: $P passed, $F failed"
[ $F = 0 ]
