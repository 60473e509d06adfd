#!/bin/bash
# Characterization time of a whole template on all cores and on 2 (taskset -c 0,1).
# Env: T CELLS CORNERS GRID (from mk/views.mk).  Writes reports/char_times_$T.txt.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
R=reports/char_times_$T.txt; mkdir -p reports
{
  echo "# characterization time, template $T, cells: $CELLS"
  echo "# corners: $CORNERS, ${GRID}x$GRID tables; $(nproc) CPUs, $(date -u +%F)"
  echo "# load average before each run (other jobs on the machine slow it down): see each line"
} > $R
CS=$(echo $CORNERS | tr ' ' ',')
# all cores: VIEWS_JOBS workers (default nproc; 6 leaves room on a shared machine)
for spec in "all:${VIEWS_JOBS:-$(nproc)}" "2:2"; do
  n=${spec#*:}; out=build/$T/char_times_$n
  la=$(cut -d' ' -f1 /proc/loadavg)
  t0=$(date +%s.%N)
  if [ "$n" = 2 ]; then taskset -c 0,1 python3 -m versatrack.char.vchar --template $T --cells "$CELLS" --corners $CS --grid $GRID --jobs 2 --out $out > $out.log 2>&1
  else python3 -m versatrack.char.vchar --template $T --cells "$CELLS" --corners $CS --grid $GRID --jobs $n --out $out > $out.log 2>&1; fi
  rc=$?
  t=$(echo "$(date +%s.%N) - $t0" | bc)
  la2=$(cut -d' ' -f1 /proc/loadavg)
  printf "%s cores: %.0f s wall (exit %d); %s; load average before %s, after %s\n" "$n" "$t" "$rc" "$(tail -1 $out.log)" "$la" "$la2" | tee -a $R
done
