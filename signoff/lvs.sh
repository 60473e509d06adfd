#!/bin/bash
# netgen LVS of the extracted netlist against the schematic written from the circuit.
usage="usage: signoff/lvs.sh T CELL   (CELL = short name -> vtr_T__CELL, or full name; env SCHEMDIR overrides schematics/T, LVS_OUTDIR the folder of the report, build/T/lvs)"
set -u
[ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=$1; CELL=$2
SCHEMDIR=$(realpath -m "${SCHEMDIR:-$ROOT/schematics/$T}")
LVSDIR=$ROOT/build/$T/lvs
if [ -f "$LVSDIR/$CELL.spice" ]; then NAME=$CELL; SHORT=${CELL#vtr_${T}__}; else NAME=vtr_${T}__${CELL}; SHORT=$CELL; fi
LAY=$LVSDIR/$NAME.spice; SCH=$SCHEMDIR/$NAME.cdl
RUNDIR=$(realpath -m "${LVS_OUTDIR:-$LVSDIR}"); mkdir -p "$RUNDIR"
OUT=$RUNDIR/$SHORT.lvs.out; JSON=$RUNDIR/$SHORT.lvs.json
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
[ -s "$LAY" ] || { echo "lvs $NAME FAIL: no layout netlist $LAY (run signoff/extract.sh first)"; exit 1; }
[ -s "$SCH" ] || { echo "lvs $NAME FAIL: no schematic $SCH"; exit 1; }
for f in "$SCH" "$LAY"; do
  python3 -m versatrack.io.spice ports "$f" "$NAME" >/dev/null 2>&1 || { echo "lvs $NAME FAIL: $f has no .subckt $NAME"; exit 1; }
done
rm -f "$OUT" "$JSON" "$RUNDIR/$SHORT.netgen.log"

# subckt port list (one a line) and device count (element lines) of cell NAME in a SPICE/CDL file
sub() { python3 -m versatrack.io.spice "$3" "$1" "$2"; }

# netgen picks the reader from the file extension and rejects .cdl: hand it a .spice copy
SCHS=$RUNDIR/sch/$NAME.spice
mkdir -p "$(dirname "$SCHS")"; cp -f "$SCH" "$SCHS"
t0=$(date +%s.%N)
( cd "$RUNDIR" && netgen -batch lvs "$LAY $NAME" "$SCHS $NAME" "$SETUP" "$OUT" -json ) > "$RUNDIR/$SHORT.netgen.log" 2>&1
rc=$?
t1=$(date +%s.%N); dt=$(echo "$t1 - $t0" | bc)
# netgen writes the json as <OUT minus extension>.json
[ -f "${OUT%.*}.json" ] && [ "${OUT%.*}.json" != "$JSON" ] && mv -f "${OUT%.*}.json" "$JSON"
[ -s "$OUT" ] || { echo "lvs $NAME FAIL: netgen wrote no report (rc=$rc, see $RUNDIR/$SHORT.netgen.log)"; exit 1; }

nd_l=$(sub "$LAY" "$NAME" devices); nd_s=$(sub "$SCH" "$NAME" devices)
pl=$(sub "$LAY" "$NAME" ports | sort | tr '\n' ' '); ps=$(sub "$SCH" "$NAME" ports | sort | tr '\n' ' ')
final=$(grep -E "^Final result" "$OUT" | tail -1)
if grep -q "Property errors were found" "$OUT"; then
  echo "lvs $NAME FAIL: property errors ($OUT) time=${dt}s"; exit 1
fi
if [ "$nd_l" -eq 0 ] && [ "$nd_s" -eq 0 ]; then
  # no devices on either side: netgen has nothing to match; pass iff the port name sets agree
  if [ "$pl" = "$ps" ]; then
    echo "lvs $NAME PASS (no devices on both sides, ports: ${pl% }) time=${dt}s"; exit 0
  fi
  echo "lvs $NAME FAIL: no devices, ports differ: layout [${pl% }] schematic [${ps% }]"; exit 1
fi
if echo "$final" | grep -q "Circuits match uniquely"; then
  echo "lvs $NAME PASS devices=$nd_l time=${dt}s"; exit 0
fi
echo "lvs $NAME FAIL: ${final:-no final result} (layout $nd_l dev, schematic $nd_s dev; $OUT) time=${dt}s"; exit 1
