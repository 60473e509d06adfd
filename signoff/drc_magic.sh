#!/bin/bash
# Magic full DRC of TOPCELL (with its subcells) read from MAGDIR, or from a GDS file (read
# into a scratch folder first: what is checked is what is streamed).
# MAGIC_DERIVED="rule ...": boxes of those rules are also counted apart (derived=N on the
# result line; the exit status stays that of all boxes): templates/<T>.tcl magic_derived.
usage="usage: signoff/drc_magic.sh T TOPCELL MAGDIR|FILE.gds [REPORT]"   # REPORT: default build/T/drc/TOPCELL.magic.txt
set -u
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "$usage" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
T=$1; TOP=$2; MAGDIR=$(realpath -m "$3")
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
DRCDIR=$ROOT/build/$T/drc; OUT=${4:-$DRCDIR/$TOP.magic.txt}
SCR=$(dirname "$OUT")/tmp_magic_$TOP
mkdir -p "$(dirname "$OUT")"; rm -rf "$SCR" "$OUT"; mkdir -p "$SCR"
if [[ "$MAGDIR" == *.gds ]]; then
  G=$MAGDIR; MAGDIR=$SCR/gds_mag; mkdir -p "$MAGDIR"
  [ -s "$G" ] || { echo "magic_drc $TOP FAIL: no $G"; exit 1; }
  printf 'cd %s\ngds read %s\nload %s\nwriteall force\nquit -noprompt\n' "$MAGDIR" "$G" "$TOP" > "$SCR/gds_read.tcl"
  magic -dnull -noconsole -rcfile "$RC" "$SCR/gds_read.tcl" </dev/null > "$SCR/gds_read.log" 2>&1
fi
[ -f "$MAGDIR/$TOP.mag" ] || { echo "magic_drc $TOP FAIL: no $MAGDIR/$TOP.mag"; exit 1; }
cat > "$SCR/drc.tcl" <<TCL
addpath $MAGDIR
addpath $ROOT/build/$T/mag
load $TOP -silent
select top cell
expand
drc style drc(full)
drc check
drc catchup
set res [drc listall why]
set n 0
set f [open $OUT.tmp w]
foreach {msg boxes} \$res {
  set k [llength \$boxes]
  incr n \$k
  puts \$f "\$k\t\$msg"
  foreach b \$boxes {
    set um {}
    foreach v \$b { lappend um [format %.3f [expr {\$v * 0.005}]] }
    puts \$f "\t\$um"
  }
}
close \$f
set g [open $SCR/count w]; puts \$g \$n; close \$g
quit -noprompt
TCL
t0=$(date +%s.%N)
( cd "$SCR" && magic -dnull -noconsole -rcfile "$RC" drc.tcl </dev/null >"$SCR/magic.log" 2>&1 )
t1=$(date +%s.%N); dt=$(echo "$t1 - $t0" | bc)
if [ ! -s "$SCR/count" ] || [ ! -f "$OUT.tmp" ]; then
  echo "magic_drc $TOP FAIL: magic did not finish (see $SCR/magic.log)"; exit 1
fi
if grep -qiE "couldn't be read|is unavailable|Failure to read|not found" "$SCR/magic.log"; then
  echo "magic_drc $TOP FAIL: missing cells (see $SCR/magic.log)"; exit 1
fi
N=$(cat "$SCR/count")
D=0
for r in ${MAGIC_DERIVED:-}; do
  D=$(( D + $(awk -F'\t' -v r="($r)" 'index($2, r) {n += $1} END {print n + 0}' "$OUT.tmp") ))
done
{ echo "# magic drc(full) $TOP from $MAGDIR: $N error boxes; each message with its count, then boxes llx lly urx ury in um"; cat "$OUT.tmp"; } > "$OUT"
rm -f "$OUT.tmp"
echo "magic_drc $TOP $N${MAGIC_DERIVED:+ derived=$D} (time=${dt}s, $OUT)"
[ "$N" -eq 0 ] || exit 1
exit 0
