#!/bin/bash
# Netlist and place-and-route of the proof block.  usage: flow/block.sh T  (env THREADS, default 2)
set -u
. "$(dirname "$0")/common.sh" "$1"
THREADS=${THREADS:-2}
# a new run starts clean: no result of an earlier run survives a failure
mkdir -p "$FB"; rm -rf "$FB"/blk* "$FB"/cells "$FB"/so "$FB"/lvs "$FB"/mag "$FB"/planted "$FB"/sta* "$FB"/drt.rpt "$FB"/pnr.* "$FB"/grt_*
# snapshot of the cell views this run uses (build/T is rebuilt by other runs; the sign-off
# must stream the same GDS the router saw in the LEF)
SNAP=$FB/cells; rm -rf "$SNAP"; mkdir -p "$SNAP"
for f in $(cell_lefs); do [ -s "$f" ] || { echo "block FAIL: missing $f (run make T=$T)"; exit 1; }; cp "$f" "$SNAP/"; done
for c in $CELLS; do
  g=$B/gds/${LIB}__$c.gds
  [ -s "$g" ] || { echo "block FAIL: missing $g (run make T=$T)"; exit 1; }; cp "$g" "$SNAP/"
done
LEFS=$(for f in $(cell_lefs); do echo "$SNAP/$(basename "$f")"; done | tr '\n' ' ')
echo "$LEFS" > "$SNAP/lefs.txt"
# cells with their own tap column stand in for one of the row's taps (flow/tap_columns.py)
TAPCOLS=$(tap_columns "$SNAP"/*.gds 2>&1) \
  || { echo "block FAIL: $TAPCOLS"; exit 1; }
[ -n "$TAPCOLS" ] && echo "block: cells with a tap column: $(echo $TAPCOLS)"
python3 -m versatrack.writers.gen_block "$T" "$SNAP" "$FB/blk.v" $CELLS \
  || { echo "block FAIL: netlist generator"; exit 1; }
LIBTT=$(need_lib tt) || { echo "block FAIL: no Liberty"; exit 1; }
cp "$LIBTT" "$SNAP/"; LIBTT=$SNAP/$(basename "$LIBTT")
t0=$(date +%s.%N)
VTR_OUT=$FB VTR_LIB=$LIB VTR_TOP=$TOP VTR_THREADS=$THREADS VTR_TECHLEF=$TECHLEF VTR_LEFS="$LEFS" \
VTR_LIBERTY=$LIBTT VTR_VERILOG=$FB/blk.v VTR_SITE=$SITE VTR_UTIL=$UTIL VTR_CORE_MIN=$CORE_MIN VTR_CORE_ASPECT=$CORE_ASPECT VTR_CORE_SPACE=$CORE_SPACE \
VTR_ROOT=$ROOT VTR_T=$T VTR_TAP=$TAP VTR_TAPCOLS="$TAPCOLS" VTR_TAP_ALIGNED="${TAP_ALIGNED:-}" VTR_TAP_DIST=$TAP_DIST VTR_FILL="$FILL" VTR_DECAP=$DECAP VTR_CTS_BUF=$CTS_BUF \
VTR_PIN_HOR=$PIN_HOR VTR_PIN_VER=$PIN_VER VTR_CLOCK_PERIOD=$CLOCK_PERIOD VTR_RAIL_W=$RAIL_W \
VTR_M4_W=$M4_W VTR_M4_PITCH=$M4_PITCH VTR_M4_OFFSET=$M4_OFFSET VTR_M5_W=$M5_W VTR_M5_PITCH=$M5_PITCH \
VTR_M5_OFFSET=$M5_OFFSET VTR_RCX=$RCX VTR_RCTCL=$RCTCL \
  openroad -no_init -no_splash -exit "$ROOT/flow/pnr.tcl" > "$FB/pnr.log" 2>&1
rc=$?
dt=$(echo "$(date +%s.%N) - $t0" | bc)
if [ $rc -ne 0 ] || [ ! -s "$FB/blk.def" ] || [ ! -s "$FB/pnr.sum" ]; then
  echo "block $TOP FAIL: openroad exit $rc (see $FB/pnr.log)"; grep -E "ERROR|Error" "$FB/pnr.log" | head -5; exit 1
fi
v=$(sed -n 's/^drt_violations=//p' "$FB/pnr.sum")
echo "block $TOP $( [ "$v" = 0 ] && echo PASS || echo FAIL) violations=$v logic_cells=$(sed -n 's/^logic_cells=//p' "$FB/pnr.sum") logic_area=$(sed -n 's/^logic_area_um2=//p' "$FB/pnr.sum")um2 instances=$(sed -n 's/^instances=//p' "$FB/pnr.sum") (with taps, fill, decap) core_area=$(sed -n 's/^cell_area_um2=//p' "$FB/pnr.sum")um2 die=$(sed -n 's/^die_um=//p' "$FB/pnr.sum") threads=$THREADS time=$(printf %.1f "$dt")s"
[ "$v" = 0 ]
