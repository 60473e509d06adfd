#!/bin/bash
# The library's scope against what is built: one UNMET row per cell of the scope not built on
# a template, one per cell built and signed off but without views (the blocks leave such a cell out
# with a row of their own, tests/flow_check.sh),
# per corner without a Liberty view, per macro not built, and per hd cell wider in
# sites than its kit cell (views/hd/widths.csv).  Fails when it cannot read what it compares.
# usage: tests/unmet_scope.sh          (rows "UNMET  what | target | measured")
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
mk() { make -s --no-print-directory "$@"; }
SCOPE=$(mk scope-cells); CORN=$(mk scope-corners); MAC=$(mk scope-macros)
TEMPLATES=$(sed -n 's/^TEMPLATES := //p' Makefile)
[ -n "$SCOPE" ] && [ -n "$CORN" ] && [ -n "$TEMPLATES" ] || { echo "FAIL  scope or template list empty"; echo "0 passed, 1 failed"; exit 1; }
rows=0; p=0; f=0
row() { echo "UNMET  $1 | $2 | $3"; rows=$((rows+1)); }
for t in $TEMPLATES; do
  built=" $(mk T=$t build-cells) "; have=" $(mk T=$t views-cells) "
  [ -n "${built// /}" ] && [ -n "${have// /}" ] || { echo "FAIL  make T=$t build-cells/views-cells gave no cells"; f=$((f+1)); continue; }
  for c in $SCOPE; do
    if [[ "$built" != *" $c "* ]]; then row "cell $c on $t" "built from its source, signed off, with views" "not built"
    elif [[ "$have" != *" $c "* ]]; then
      # built and signed off (DRC, LVS, its bench on the extracted netlist), no views yet
      row "views of $c on $t" "Liberty at every corner, Verilog, CDL, datasheet, checked by the independent bench" "not written (kind $(python3 -m versatrack.io.template $t --field $c kind 2>/dev/null || echo unknown) has no characterization)"
    fi
  done
  for k in $CORN; do
    ls views/$t/vtr_${t}__${k}_*.lib >/dev/null 2>&1 || row "corner $k of vtr_$t" "Liberty characterized at $k" "no views/$t/vtr_${t}__${k}_*.lib"
  done
done
for m in $MAC; do row "macro $m" "built, placed and routed, signed off" "not built"; done
# widths: a compacted hd cell wider than its kit cell
W=views/hd/widths.csv
if [ -s $W ]; then
  while IFS=, read -r cell unc comp kit ks; do
    [ "$cell" = cell ] && continue
    [ -n "$ks" ] && [ "$comp" -gt "$ks" ] && row "width of $cell" "<= $ks sites ($kit)" "$comp sites"
  done < $W
  echo "PASS  $W read"; p=$((p+1))
else echo "FAIL  $W missing or empty"; f=$((f+1)); fi
echo "unmet_scope: $rows rows"
echo "$p passed, $f failed"
[ $f = 0 ]
