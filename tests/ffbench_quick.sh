#!/bin/bash
# CI entry for the flip-flop bench (char/ffbench.py --quick: tt, load two
# vtr_hd__inv_x1, every flip-flop plus sky130_fd_sc_hd__dfxtp_1).
# usage: tests/ffbench_quick.sh [extra ffbench options, e.g. --jobs 2]
# Prints PASS/FAIL lines and closes with "N passed, N failed"; exit 1 on a failure.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
C2Q_MAX_PS=${C2Q_MAX_PS:-1000}     # sanity bound on clock-to-Q at tt with two inverters
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
OUT=build/ffbench/quick
rm -f $OUT/flipflops_all.csv $OUT/ffbench.log
t0=$(date +%s)
python3 char/ffbench.py --quick "$@" >build/ffbench_quick.log 2>&1; rc=$?
dt=$(( $(date +%s) - t0 ))
if [ $rc = 0 ] && [ -s $OUT/flipflops_all.csv ]; then
  ok "ffbench --quick ran ($dt s wall, $(grep -o '[0-9]* worker jobs' $OUT/ffbench.log))"
else
  bad "ffbench --quick ran (rc $rc, $dt s): $(grep -m1 ERROR build/ffbench_quick.log)"
fi
# the bench fails (rc 1, ERROR line) on a point that has not settled with 2x settling time
if [ $rc = 0 ] && ! grep -q "^ERROR.*not settled" build/ffbench_quick.log; then
  n=$(grep -c "retry:" build/ffbench_quick.log)
  ok "every point settled (Q at a rail and still over the last ns; $n search(es) needed 2x settling time)"
else
  bad "every point settled: $(grep -m1 'not settled' build/ffbench_quick.log)"
fi
if [ -s $OUT/flipflops_all.csv ]; then
  while IFS=, read -r flop net rise fall; do
    if python3 -c "import sys; r,f=float('$rise'),float('$fall'); sys.exit(0 if 0<r<$C2Q_MAX_PS and 0<f<$C2Q_MAX_PS else 1)"; then
      ok "clock-to-Q $flop ($net): rise $rise ps, fall $fall ps (0 < t < $C2Q_MAX_PS)"
    else
      bad "clock-to-Q $flop ($net): rise $rise ps, fall $fall ps (want 0 < t < $C2Q_MAX_PS)"
    fi
  done < <(python3 -c "
import csv
for r in csv.DictReader(open('$OUT/flipflops_all.csv')):
    print('%s,%s,%.1f,%.1f' % (r['flop'], r['netlist'].replace(',', ''), float(r['c2q_rise_ps']), float(r['c2q_fall_ps'])))")
fi
echo "$P passed, $F failed"
[ $F = 0 ]
