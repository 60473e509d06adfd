#!/bin/bash
# XOR of our cells against the installed kit standard-cell libraries -> reports/kit_xor_T.md
# usage: flow/kit_xor.sh T [OUT]   (default reports/kit_xor_T.md; env XOR_GDS: folder of our
# cell GDS, default build/T/gds)
# The kit libraries are those found under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_* at run
# time (GDS gds/<lib>.gds, LEF every lef/*.lef): a copy could come from any of them.
set -u
. "$(dirname "$0")/common.sh" "$1"
GD=${XOR_GDS:-$B/gds}
kits=""; names=""
for d in "$PDK_ROOT"/sky130A/libs.ref/sky130_fd_sc_*; do
  [ -d "$d" ] || continue
  k=$(basename "$d"); g=$d/gds/$k.gds
  lefs=$(ls "$d"/lef/*.lef 2>/dev/null | tr '\n' ',' | sed 's/,$//')
  { [ -s "$g" ] && [ -n "$lefs" ]; } || { echo "kit_xor $LIB FAIL: kit library $d has no gds/$k.gds or lef/*.lef"; exit 1; }
  kits="$kits $k=$g=$lefs"; names="$names $k"
done
[ -n "$kits" ] || { echo "kit_xor $LIB FAIL: no kit standard-cell library under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_*"; exit 1; }
ours=""; lefs=""; n=0
for c in $CELLS; do
  [ -s "$GD/${LIB}__$c.gds" ] || { echo "kit_xor $LIB FAIL: no $GD/${LIB}__$c.gds"; exit 1; }
  [ -s "$B/lef/${LIB}__$c.lef" ] || { echo "kit_xor $LIB FAIL: no $B/lef/${LIB}__$c.lef"; exit 1; }
  ours="$ours $GD/${LIB}__$c.gds"; lefs="$lefs $B/lef/${LIB}__$c.lef"; n=$((n+1))
done
mkdir -p "$ROOT/reports" "$FB"
OUT=${2:-$ROOT/reports/kit_xor_$T.md}; mkdir -p "$(dirname "$OUT")"
LOG=$FB/kit_xor_$(basename "$OUT" .md).log
rm -f "$OUT.tmp"
klayout -b -r "$ROOT/flow/kit_xor.py" -rd ours="$ours" -rd ourlef="$lefs" -rd kits="$kits" \
  -rd layers="$XOR_LAYERS" -rd out="$OUT.tmp" -rd lib="$LIB" > "$LOG" 2>&1
rc=$?
# one row per cell given, or the run ended early
rows=$(grep -c "^  ${LIB}__" "$LOG")
if [ $rc -ne 0 ] || [ ! -s "$OUT.tmp" ] || [ "$rows" != "$n" ]; then
  echo "kit_xor $LIB FAIL: klayout exit $rc, $rows of $n cells compared against$names ($LOG)"; exit 1
fi
mv "$OUT.tmp" "$OUT"
sed "s#$OUT.tmp#$OUT#" "$LOG"
