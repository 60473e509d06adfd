#!/bin/bash
# CI entry for the flip-flop bench (versatrack/char/ffbench.py --quick: tt, load two
# vtr_hd__inv_x1, every flip-flop plus sky130_fd_sc_hd__dfxtp_1).
# usage: tests/ffbench_quick.sh [extra ffbench options, e.g. --jobs 2]
# Prints PASS/FAIL lines and closes with "N passed, N failed"; exit 1 on a failure.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
C2Q_MAX_PS=1000     # sanity bound on clock-to-Q at tt with two inverters (fixed: not read from the environment)
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
if [ -z "${PDK_ROOT:-}" ]; then
  bad "PDK_ROOT is not set (the folder that holds the sky130A kit): the bench cannot run"
  echo "$P passed, $F failed"; exit 1
fi
OUT=build/ffbench/quick
rm -f $OUT/flipflops_all.csv $OUT/ffbench.log
t0=$(date +%s)
python3 -m versatrack.char.ffbench --quick "$@" >build/ffbench_quick.log 2>&1; rc=$?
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
# rise/fall of setup and hold name the constrained D edge (Liberty): the kit netlist of dfxtp_1 must
# order them as the kit's own tt Liberty does (first table entry, smallest slews); hold columns
# named by the value captured instead (swapped) turn the hold order round
KITLIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if [ ! -f "$KITLIB" ]; then bad "the kit's tt Liberty is missing: $KITLIB"
elif [ -s $OUT/flipflops_all.csv ]; then
  if msg=$(python3 - "$OUT/flipflops_all.csv" "$KITLIB" <<'EOF'
import csv, re, sys
r = [x for x in csv.DictReader(open(sys.argv[1]))
     if x["flop"] == "sky130_fd_sc_hd__dfxtp_1" and x["netlist"] == "kit netlist"][0]
t = open(sys.argv[2]).read()
i = t.index('cell ("sky130_fd_sc_hd__dfxtp_1")')
cell = t[i:t.index('cell (', i + 10)]
lib = {}
for m in re.finditer(r'timing_type : "(setup|hold)_rising"', cell):
    blk = cell[cell.rfind("timing ()", 0, m.start()):m.start()]
    for e in ("rise", "fall"):
        v = re.search(e + r'_constraint \([^)]*\) \{[^}]*?values\("\s*([-0-9.eE]+)', blk)
        lib[m.group(1), e] = float(v.group(1)) * 1e3
ok = True
out = []
for k in ("setup", "hold"):
    ours = float(r[k + "_rise_ps"]) - float(r[k + "_fall_ps"])
    kit = lib[k, "rise"] - lib[k, "fall"]
    ok &= (ours > 0) == (kit > 0)
    out.append("%s rise/fall %.1f/%.1f ps (kit Liberty %.1f/%.1f)" % (k, float(r[k + "_rise_ps"]),
               float(r[k + "_fall_ps"]), lib[k, "rise"], lib[k, "fall"]))
print("; ".join(out))
sys.exit(0 if ok else 1)
EOF
  ); then
    ok "dfxtp_1 kit netlist setup/hold rise vs fall ordered as in the kit's tt Liberty: $msg"
  else
    bad "dfxtp_1 kit netlist setup/hold rise vs fall ordered as in the kit's tt Liberty: $msg"
  fi
else bad "dfxtp_1 kit netlist setup/hold order: the bench wrote no $OUT/flipflops_all.csv to read"
fi
echo "$P passed, $F failed"
[ $F = 0 ]
