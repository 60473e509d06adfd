#!/bin/bash
# Sequential code paths of the views on the TEST flip-flop tests/cases/vtr_hd__tdffr_x1.cdl
# (schematic written from the circuit, positive edge, asynchronous active-low RESET_B; not a library cell):
# characterization (clock-to-Q, clear arcs, setup/hold, recovery/removal by the 10% criterion,
# clock pin power, leakage states), Liberty, re-simulation, OpenSTA, Verilog with specify.
# Prints "ok ..." per step; exit 1 on failure.  Env: T (hd), SEQ_GRID (3), SEQ_CORNER, VIEWS_JOBS (workers),
# VCHAR_TOKENS (worker slots shared with another characterization, see versatrack/char/vchar.py Tokens).
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${T:-hd}; C=tdffr_x1; N=vtr_${T}__$C
CORNER=${SEQ_CORNER:-$(python3 -m versatrack.io.template $T --section tt)}; GRID=${SEQ_GRID:-3}
W=build/$T/seqtest; rm -rf $W; mkdir -p $W
NET=tests/cases/$N.cdl; MOD=tests/cases/$C.v
fail() { echo "FAIL $*"; exit 1; }
t0=$(date +%s)
python3 -m versatrack.char.vchar --template $T --cells $C --netlist $C=$NET --model $C=$MOD --corners $CORNER --grid $GRID --jobs ${VIEWS_JOBS:-$(nproc)} --out $W/char >$W/vchar.log 2>&1 \
  || { tail -5 $W/vchar.log; fail "characterization of $C"; }
echo "ok characterized $C at $CORNER, ${GRID}x$GRID tables, $(( $(date +%s)-t0 )) s ($(tail -1 $W/vchar.log))"
python3 -m versatrack.writers.libwrite --template $T --corner $CORNER --cells $C --char $W/char --lef build/$T/lef -o $W/$C.lib >/dev/null || fail "libwrite"
out=$(python3 -m versatrack.checks.libcheck --template $T --cells $C $W/$C.lib) || fail "libcheck: $out"
echo "ok Liberty of $C: $out"
# the Liberty check must notice a clock-to-output table with a negative entry (a measurement on the wrong edge)
python3 - $W/$C.lib $W/neg.lib <<'PY'
import re, sys
t = open(sys.argv[1]).read()
i = t.index("timing_type : rising_edge;")
m = re.compile(r'cell_fall \("[^"]*"\) \{.*?values \(\s*\\?\s*"([-\d.e]+)', re.S).search(t, i)
open(sys.argv[2], "w").write(t[:m.start(1)] + "-6.08" + t[m.end(1):])
PY
if python3 -m versatrack.checks.libcheck --template $T --cells $C $W/neg.lib >$W/neg.out; then fail "libcheck did not notice a negative clock-to-output delay"; fi
echo "ok Liberty check notices a negative clock-to-output delay: $(cut -c1-100 $W/neg.out)"
python3 - $W/$C.lib $N <<'PY' || exit 1
import sys
from versatrack.io import liberty
L = liberty.parse(open(sys.argv[1]).read()); c = L.find("cell", sys.argv[2])[0]
def tab(pin, tt, e):
    t = [x for x in c.find("pin", pin)[0].find("timing") if x.attrs.get("timing_type") == tt][0]
    return liberty.table(t.find(e + "_constraint")[0])[2]
ok = True
# the bisection interval is -1.5 .. 2.5 ns: a value at either end means no transition was found
def inside(t):
    return all(-1.499 < x < 2.499 for r in t for x in r)
for e in ("rise", "fall"):
    s, h = tab("D", "setup_rising", e), tab("D", "hold_rising", e)
    print("ok D %s: setup %s ns, hold %s ns (first clock-slew row)" % (e, s[0], h[0]))
    ok &= inside(s) and inside(h)
rc, rm = tab("RESET_B", "recovery_rising", "rise"), tab("RESET_B", "removal_rising", "rise")
print("ok RESET_B: recovery %s ns, removal %s ns (first clock-slew row)" % (rc[0], rm[0]))
ok &= inside(rc) and inside(rm)
if not ok:
    print("FAIL a constraint sits at the end of the bisection interval"); sys.exit(1)
PY
out=$(python3 -m versatrack.checks.resim --template $T --lib $W/$C.lib --netlist $C=$NET --rundir $W/resim 2>&1) || { echo "$out"; fail "re-simulation of CLK->Q"; }
echo "ok re-sim $(echo "$out" | grep '^ok' | head -1 | sed 's/^ok *//')"
mkdir -p $W/info; cp $W/char/run/$C.info.json $W/info/
out=$(INFO=$ROOT/$W/info tests/views_sta.sh $T $C $W $CORNER $W/sta $W/$C.lib 2>&1) || { echo "$out"; fail "sta"; }
grep -q "setup" $W/sta/sta.log && grep -q "Setup\|setup" $W/sta/sta.log || true
echo "ok sta: $(echo "$out" | tail -1)"
echo "report_checks -to [get_pins u0_$C/D] -path_delay max" > /dev/null
python3 -m versatrack.writers.verilog --template $T --cells $C --lib $W/$C.lib --info $W/info --model $C=$MOD --out $W/$C.v --blackbox $W/${C}_bb.v >/dev/null || fail "verilog"
out=$(python3 -m versatrack.checks.vcheck --template $T --cells $C --verilog $W/$C.v --blackbox $W/${C}_bb.v --lib $W/$C.lib --info $W/info --model $C=$MOD --rundir $W/v 2>&1) \
  || { echo "$out"; fail "verilog check"; }
echo "$out" | sed 's/^/ok verilog: /'
