#!/bin/bash
# Views checks: one line per check, "PASS  ..." or "FAIL  ...".
# usage: tests/views_check.sh [T]      (after `make all`; regenerates the views into build/T/views)
# Env: VIEWS_JOBS (ngspice workers in all, default nproc), VIEWS_SEQTEST=1 also runs the sequential
# test flop (tests/views_seqtest.sh; off by default since the library has its own flip-flops, with
# reset and scan, whose tables the checks below cover).
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${1:-hd}; LIB=vtr_$T; B=build/$T; VB=$B/views; V=views/$T
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
CELLS=$(make -s --no-print-directory T=$T views-cells)
CORNERS=$(make -s --no-print-directory T=$T views-corners)
[ -n "$CELLS" ] && [ -n "$CORNERS" ] || { bad "make views-cells/views-corners (is mk/views.mk included by the Makefile?)"; echo "views_check: $P passed, $F failed"; exit 1; }
TMP=$B/views_check; rm -rf "$TMP"; mkdir -p "$TMP"
TT=$(echo $CORNERS | tr ' ' '\n' | grep ^tt | head -1); SS=$(echo $CORNERS | tr ' ' '\n' | grep ^ss | head -1)
planted() {   # original copy what: a planted copy must exist and differ from its original, or
              # the check run on it proves nothing (a missing copy would pass as a catch)
  if [ -s "$2" ] && ! cmp -s "$1" "$2"; then return 0; fi
  bad "$3: the planted copy $2 was not made"; return 1; }

# ---- worker slots: the library characterization (make views-build), the test flip-flop
# (tests/views_seqtest.sh, started first, in the background: it is the longest part) and the
# re-simulations share VIEWS_JOBS ngspice workers through a FIFO of tokens (versatrack/char/vchar.py Tokens)
J=${VIEWS_JOBS:-$(nproc)}; export VIEWS_JOBS=$J
mkfifo $TMP/tokens; exec 9<>$TMP/tokens; head -c $J /dev/zero | tr '\0' + >&9
export VCHAR_TOKENS=$ROOT/$TMP/tokens
T_START=$(date +%s)
if [ "${VIEWS_SEQTEST:-0}" != 0 ]; then
  ( T=$T tests/views_seqtest.sh >$TMP/seqtest.out 2>&1; echo $? >$TMP/seqtest.rc; echo $(( $(date +%s)-T_START )) >$TMP/seqtest.time ) &
  SEQ_PID=$!
fi

# ---- regenerate
t0=$(date +%s)
if make -s T=$T views-build >"$TMP/make.log" 2>&1; then ok "make views-build T=$T ($(( $(date +%s)-t0 )) s; $(tail -1 $B/char/vchar.log 2>/dev/null))"
else bad "make views-build T=$T ($TMP/make.log)"; tail -15 "$TMP/make.log"; wait; echo "views_check: $P passed, $F failed"; exit 1; fi

# ---- committed = regenerated (numbers to the precision written in the committed file)
for f in $LIB.lef $(for c in $CORNERS; do echo ${LIB}__$c.lib; done) $LIB.v ${LIB}_blackbox.v $LIB.cdl $LIB.spice; do
  if [ ! -f $V/$f ]; then bad "$V/$f is not committed"; continue; fi
  if out=$(python3 -m versatrack.checks.cmpnum $V/$f $VB/$f); then ok "$V/$f equals the regenerated one"; else bad "$V/$f differs from the regenerated one: $(echo "$out" | head -3 | tr '\n' ' ')"; fi
done
# the comparison must notice a change of one unit in the last written digit of one Liberty number
python3 - $V/${LIB}__$(echo $CORNERS | cut -d' ' -f1).lib $TMP/digit.lib <<'EOF2'
import re, sys
t = open(sys.argv[1]).read()
m = re.search(r'cell_rise \("[^"]*"\) \{.*?values \(.*?\b(\d+\.\d+)\b', t, re.S)
x = m.group(1); d = len(x.split(".")[1])
y = ("%." + str(d) + "f") % (float(x) + 2 * 10 ** -d)
open(sys.argv[2], "w").write(t[:m.start(1)] + y + t[m.end(1):])
EOF2
if ! planted $V/${LIB}__$(echo $CORNERS | cut -d' ' -f1).lib $TMP/digit.lib "last-digit plant"; then :
elif python3 -m versatrack.checks.cmpnum $V/${LIB}__$(echo $CORNERS | cut -d' ' -f1).lib $TMP/digit.lib >/dev/null; then bad "comparison did not notice a Liberty number changed by 2 units of its last digit"
else ok "comparison notices a Liberty number changed by 2 units of its last digit"; fi
for c in $CELLS; do
  if [ -f $V/datasheets/$c.md ] && cmp -s $V/datasheets/$c.md $VB/datasheets/$c.md; then ok "datasheet $c.md equals the regenerated one"
  else bad "datasheet $c.md missing or differs from the regenerated one"; fi
  [ -s $B/pic/$c.png ] && ok "layout picture $B/pic/$c.png" || bad "layout picture $B/pic/$c.png"
done

# ---- LEF: content and pin rectangles on their own layout shapes (from the GDS / .mag)
# the LEF library holds every cell (make build-cells), the other views those with views
LCELLS=$(make -s --no-print-directory T=$T build-cells)
macs=$(python3 -m versatrack.io.lef $V/$LIB.lef macros)      # one line per macro: name and CLASS
n=$(echo "$macs" | grep -c .); want=$(echo $LCELLS | wc -w)
[ "$n" = "$want" ] && ok "LEF has $n macros" || bad "LEF has $n macros, want $want"
for c in $LCELLS; do
  cls=$(echo "$macs" | awk -v m="${LIB}__$c" '$1==m{$1=""; print "CLASS" $0 " ;"}')
  # the class its source declares (cells/<c>.tcl -class, through templates/<T>.tcl's export)
  case $(python3 -m versatrack.io.template $T --field $c class) in welltap) want="CLASS CORE WELLTAP ;";;
    spacer) want="CLASS CORE SPACER ;";; core) want="CLASS CORE ;";; *) want="(no class declared)";; esac
  [ "$(echo $cls)" = "$want" ] && ok "LEF $c: $want" || bad "LEF $c: '$cls', want '$want'"
done
if out=$(python3 -m versatrack.checks.lef_pincheck $V/$LIB.lef $B/gds); then ok "every LEF pin rectangle lies on its own pin's layout shape ($(echo "$out" | wc -l) cells)"
else bad "LEF pin rectangles: $(echo "$out" | grep FAIL | head -3 | tr '\n' ' ')"; fi
# every cut of every cell GDS is an OBS rectangle of the committed LEF, and no other (a router
# reads the cells' cuts from the LEF alone); planted: a copy without one cut RECT of the cell
# picked with the printed seed must fail naming that cell alone
out=$(klayout -b -r vgen/lef_cutcheck.py -rd lef=$PWD/$V/$LIB.lef -rd gds=$PWD/$B/gds 2>&1)
[[ "$out" == *"lef_cutcheck OK"* ]] && ok "LEF: every cell's cuts are its cut OBS (${out##*lef_cutcheck OK })" || bad "LEF cut OBS: $(echo "$out" | tail -3 | tr '\n' ' ')"
SEED=${DAMAGE_SEED:-1}
python3 - "$V/$LIB.lef" "$TMP/nocut.lef" "$SEED" >$TMP/nocut.which <<'PY'
import re, sys
t = open(sys.argv[1]).read()
macros = [m for m in re.finditer(r"MACRO (\S+)\n(.*?)END \1\n", t, re.S) if "LAYER mcon" in m.group(2)]
mac = macros[int(sys.argv[3]) % len(macros)]
m = re.compile(r"LAYER mcon ;\n(\s+RECT [^\n]*\n)").search(t, mac.start(2))
open(sys.argv[2], "w").write(t[:m.start(1)] + t[m.end(1):])
print(mac.group(1))
PY
which=$(cat $TMP/nocut.which)
out=$(klayout -b -r vgen/lef_cutcheck.py -rd lef=$PWD/$TMP/nocut.lef -rd gds=$PWD/$B/gds 2>&1)
if ! planted $V/$LIB.lef $TMP/nocut.lef "cut plant"; then :
elif [[ "$out" == *"lef_cutcheck FAIL: 1 of "* ]] && [[ "$out" == *"  $which: 1 cuts of the GDS not in the LEF"* ]]; then ok "a LEF copy without one mcon of $which (seed $SEED) fails the cut check on $which alone"
else bad "a LEF copy without one mcon of $which (seed $SEED) not caught alone: $(echo "$out" | tail -2 | tr '\n' ' ')"; fi
# damage 4: a pin rectangle moved off its shape by 0.5 um, in the first output pin of a
# cell picked with the printed seed (DAMAGE_SEED, as tests/damage.sh); the pin check must fail
SEED=${DAMAGE_SEED:-1}      # fixed default, as tests/damage.sh
python3 - "$V/$LIB.lef" "$TMP/moved.lef" "$SEED" >$TMP/moved.which <<'EOF'
import re, sys
t = open(sys.argv[1]).read()
macros = [m for m in re.finditer(r"MACRO (\S+)\n(.*?)END \1\n", t, re.S) if "DIRECTION OUTPUT" in m.group(2)]
mac = macros[int(sys.argv[3]) % len(macros)]
m = re.compile(r"(PIN (\w+)\n\s+DIRECTION OUTPUT.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", re.S).search(t, mac.start(2))
x1, y1, x2, y2 = (float(v) for v in m.group(3, 4, 5, 6))
new = "%.3f %.3f %.3f %.3f" % (x1 + 0.5, y1, x2 + 0.5, y2)
open(sys.argv[2], "w").write(t[:m.start(3)] + new + t[m.end(6):])
print(mac.group(1), m.group(2))
EOF
which=$(cat $TMP/moved.which)
if ! planted $V/$LIB.lef $TMP/moved.lef "damage 4"; then :
elif python3 -m versatrack.checks.lef_pincheck $TMP/moved.lef $B/gds >$TMP/moved.out; then bad "damage 4 (pin $which moved by 0.5 um in a LEF copy, seed $SEED): the pin check did not notice"
else ok "damage 4 (pin $which moved by 0.5 um in a LEF copy, seed $SEED): caught by the LEF pin check: $(grep FAIL $TMP/moved.out | head -1 | cut -c1-100)"; fi

# ---- Liberty content
for c in $CORNERS; do
  L=$V/${LIB}__$c.lib
  if out=$(python3 -m versatrack.checks.libcheck --template $T --cells "$CELLS" $L); then ok "$L: $out"; else bad "$L: $out"; fi
done
sed '0,/max_capacitance : [^;]*;/s///' $V/${LIB}__$(echo $CORNERS | cut -d' ' -f1).lib > $TMP/nomaxcap.lib
if ! planted $V/${LIB}__$(echo $CORNERS | cut -d' ' -f1).lib $TMP/nomaxcap.lib "missing max_capacitance plant"; then :
elif python3 -m versatrack.checks.libcheck --template $T --cells "$CELLS" $TMP/nomaxcap.lib >/dev/null; then bad "Liberty check did not notice a missing max_capacitance"
else ok "Liberty check notices a missing max_capacitance"; fi
# the check must notice a clock-to-output table with a negative entry (a measurement on the wrong
# edge) and a constraint at the end of the search interval (a search that found no transition)
L1=$V/${LIB}__$(echo $CORNERS | cut -d' ' -f1).lib
if grep -q "timing_type : rising_edge;" $L1; then
  for dmg in neg end mpw; do
    python3 - $L1 $TMP/$dmg.lib $dmg <<'EOF'
import re, sys
t = open(sys.argv[1]).read()
if sys.argv[3] == "neg":
    i = t.index("timing_type : rising_edge;")
    m = re.compile(r'cell_fall \("[^"]*"\) \{.*?values \(\s*\\?\s*"([-\d.e]+)', re.S).search(t, i)
    new = "-0.08"
elif sys.argv[3] == "end":
    i = t.index("timing_type : setup_rising;")
    m = re.compile(r'_constraint \("[^"]*"\) \{.*?values \(\s*\\?\s*"([-\d.e]+)', re.S).search(t, i)
    new = "-1.5"
else:
    # the last (slowest-slew) value of a minimum pulse width: below its ramp
    i = t.index("timing_type : min_pulse_width;")
    m = re.compile(r'_constraint \("[^"]*"\) \{.*?values \("[^"]*, ([-\d.e]+)"', re.S).search(t, i)
    new = "1.2"
open(sys.argv[2], "w").write(t[:m.start(1)] + new + t[m.end(1):])
EOF
    if ! planted $L1 $TMP/$dmg.lib "damage '$dmg'"; then :
    elif out=$(python3 -m versatrack.checks.libcheck --template $T --cells "$CELLS" $TMP/$dmg.lib); then bad "Liberty check did not notice damage '$dmg'"
    else
      case $dmg in neg) what='a negative clock-to-output delay' ;; end) what='a setup value at the end of the search interval' ;;
                   mpw) what='a minimum pulse width below the ramp of its slew' ;; esac
      ok "Liberty check notices $what: $(echo "$out" | cut -c1-110)"
    fi
  done
else bad "$L1 has no rising_edge arc: the damage cases neg, end and mpw have nothing to plant into"; fi
# ---- Liberty definitions by readers of their own (versatrack/checks/libaudit.py, versatrack/checks/conscheck.py);
# each must also fail on the copy of the 743c6c8 views (tests/cases/views_743c6c8), whose
# max_capacitance was 200 fF, clock power and clear arcs unconditioned and hold tables swapped;
# maxcap and when also on the copy of the 1455f9d views (tests/cases/views_1455f9d), whose tt
# file carried the ss limit and whose clock and clear pins carried an unconditioned power group
# beside their per-state ones
OLD=tests/cases/views_743c6c8/$T
OLD2=tests/cases/views_1455f9d/$T      # no data pin power; clock and clear pin power counted twice
bench_lines() {   # title output exit: each "ok"/"BAD" line of an independent bench; its exit judged too
  local n=0 line
  while read -r line; do
    case "$line" in "ok "*) ok "$1: $line"; n=$((n+1));;
                    "BAD "*) bad "$1: $line"; n=$((n+1));;
                    "UNMET  "*) echo "$line";; esac     # a row of the list of unmet figures
  done <"$2"
  if [ $n = 0 ]; then bad "$1: no result line (exit $3): $(tail -1 "$2")"
  elif [ "$3" = 0 ]; then ok "$1: exit 0, $n result lines ($(tail -1 "$2"))"
  else bad "$1: exit $3 ($(tail -1 "$2"))"; fi
}
pf_lines() {      # title exit file: the PASS/FAIL lines of a check's own plants, its exit judged
  local n=0 line
  while read -r line; do
    case "$line" in "PASS  "*) ok "$1 ${line#PASS  }"; n=$((n+1));; "FAIL  "*) bad "$1 ${line#FAIL  }"; n=$((n+1));; esac
  done <"$3"
  [ $n -gt 0 ] && [ "$2" = 0 ] || bad "$1: exit $2, $n lines ($(tail -1 "$3"))"
}
LIBS=$(for c in $CORNERS; do echo $V/${LIB}__$c.lib; done)
OLDS=$(for c in $CORNERS; do echo $OLD/${LIB}__$c.lib; done)
OLDS2=$(for c in $CORNERS; do echo $OLD2/${LIB}__$c.lib; done)
# max_capacitance from both sides, each corner file alone against its own tables (each corner's
# file carries its own limit); every pin's internal power one group without `when` or groups
# covering every state once, clock power per value of next_state, clear arcs per state of the
# clock, in each file
out=$(python3 -m versatrack.checks.libaudit maxcap $LIBS); rc=$?
if [ $rc = 0 ]; then while read -r l; do ok "maxcap: $l"; done <<<"$(echo "$out" | grep '^maxcap')"
else bad "maxcap (exit $rc): $(echo "$out" | head -4 | tr '\n' ' ')"; fi
for L in $LIBS; do
  if out=$(python3 -m versatrack.checks.libaudit when $L); then ok "when: $(echo "$out" | tail -1)"; else bad "when $L: $(echo "$out" | head -4 | tr '\n' ' ')"; fi
done
# the 743c6c8 copy: each audit must name that copy's defects (limits above today's fail the
# upper side; the flip-flops' clock power lacks when, beside its unconditioned clear arcs and
# setup/hold), and nothing else; an error of the check (exit 2: a missing file) is a failure,
# never a catch
for k in maxcap when; do
  out=$(python3 -m versatrack.checks.libaudit catch $k $OLDS --ref $LIBS 2>&1); rc=$?
  if [ $rc = 0 ]; then while read -r l; do ok "$k names the defect of the 743c6c8 copy: $l"; done <<<"$out"
  else bad "$k on the 743c6c8 copy (exit $rc): $(echo "$out" | head -3 | tr '\n' ' ')"; fi
done
# the 1455f9d copy: its tt file carried the ss limit; each pin more than 10 % below today's tt
# limit must fail the lower side at tt, and nothing else may fail (its ss limits are today's)
out=$(python3 -m versatrack.checks.libaudit catch maxcap $OLDS2 --ref $LIBS 2>&1); rc=$?
if [ $rc = 0 ]; then while read -r l; do ok "maxcap names the defect of the 1455f9d copy: $l"; done <<<"$out"
else bad "maxcap on the 1455f9d copy (exit $rc): $(echo "$out" | head -3 | tr '\n' ' ')"; fi
# the 1455f9d copy (tests/cases/views_1455f9d): every input pin with an unconditioned power group
# beside its per-state ones (the flip-flops' clocks, saffscan_x1's clear) named, and beside them
# only the copy's other known defects (the clear power of Q and Q_N likewise, setup/hold without
# a group per state)
out=$(python3 -m versatrack.checks.libaudit catch when $OLDS2 --ref $LIBS 2>&1); rc=$?
if [ $rc = 0 ]; then while read -r l; do ok "when names the defect of the 1455f9d copy: $l"; done <<<"$out"
else bad "when on the 1455f9d copy (exit $rc): $(echo "$out" | head -3 | tr '\n' ' ')"; fi
# plants in copies of the real files, read back through the same reader and check: one pin
# just past each side of the max_capacitance rule (and just inside), every pin at 0.001 pF;
# one input pin's power with its unconditioned group put back, a state dropped, a condition
# doubled, a rise table removed, an output's one group of a related pin with when copies beside
# it, a clock's groups split by the stored state, the state output's power related to the clock
# removed; one timing set's unconditioned entry one unit of its last digit off the max of its
# when groups
SEED=${DAMAGE_SEED:-1}      # fixed default, printed with each plant (tests/damage.sh)
for L in $LIBS; do
  python3 -m versatrack.checks.libaudit plants maxcap $L $TMP/plants/$(basename $L .lib) $SEED >$TMP/plants_maxcap.out 2>&1
  pf_lines "libaudit (seed $SEED)" $? $TMP/plants_maxcap.out
  python3 -m versatrack.checks.libaudit plants when $L $TMP/plants $SEED >$TMP/plants_when.out 2>&1
  pf_lines "libaudit (seed $SEED)" $? $TMP/plants_when.out
done
# which `when` group of a setup/hold or clear arc OpenSTA applies, measured on two saffscan_x1
# in a row in every corner file and in copies with one group made unique (tests/sta_when.sh);
# without its Liberty it must fail
for L in $LIBS; do
  tests/sta_when.sh $T $L $TMP/sta_when_$(basename $L .lib) >$TMP/sta_when.out 2>&1
  pf_lines "sta_when $(basename $L .lib):" $? $TMP/sta_when.out
done
tests/sta_when.sh $T $TMP/no_such.lib $TMP/sta_when_missing >$TMP/sta_when_missing.out 2>&1; rc=$?
if [ $rc != 0 ] && grep -q "^FAIL  no Liberty file" $TMP/sta_when_missing.out; then ok "sta_when without its Liberty fails (exit $rc)"
else bad "sta_when without its Liberty: exit $rc, $(tail -1 $TMP/sta_when_missing.out)"; fi
# the figures read from the Liberty files are a command's output (make liberty-tables)
if out=$(make -s --no-print-directory T=$T liberty-tables 2>&1); then
  ok "make liberty-tables T=$T: $(echo "$out" | grep -c '^| [a-z]') table rows (constraints beside the 743c6c8 copy, each corner's own max_capacitance)"
else bad "make liberty-tables T=$T: $(echo "$out" | tail -2 | tr '\n' ' ')"; fi
if [ "$T" = hd ]; then
  # the kit's own hd Liberty at tt meets the max_capacitance rule from both sides: the rule is
  # the kit's convention (its limits are set per corner, so its tt file stands alone)
  K=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
  if out=$(python3 -m versatrack.checks.libaudit maxcap $K); then ok "maxcap, the kit's tt Liberty: $(echo "$out" | tail -1 | cut -c1-160)"
  else bad "maxcap rejects the kit's tt Liberty: $(echo "$out" | tail -1)"; fi
  # the audits' cases written for them, just past and just inside each limit (tests/cases/libaudit);
  # the self-test states its count of cases and fails on a missing fixture
  python3 -m versatrack.checks.libaudit --selftest >$TMP/libaudit_selftest.out 2>&1
  pf_lines "libaudit selftest:" $? $TMP/libaudit_selftest.out
  # ... and a missing fixture fails it (a copy of the cases folder without tiny.lib)
  mkdir -p $TMP/nocases
  python3 -m versatrack.checks.libaudit --selftest $TMP/nocases >$TMP/nocases.out 2>&1; rc=$?
  if [ $rc != 0 ] && grep -q "^FAIL  libaudit selftest stopped: FileNotFoundError" $TMP/nocases.out; then
    ok "libaudit selftest without its fixture tiny.lib fails (exit $rc): $(grep -m1 '^FAIL' $TMP/nocases.out | cut -c7-120)"
  else bad "libaudit selftest without its fixture tiny.lib: exit $rc, $(tail -1 $TMP/nocases.out)"; fi
fi
# setup and hold simulated with a deck of its own: per corner every flip-flop, constrained pin,
# state of the other data pins, check, edge and table corner (16 points a pin and state; two
# runs a point at the ends of its pass window); its plants (one entry searched and planted
# x1.11/x0.89/-sim must fail alone, x1.09/x0.91 pass, a group's rise and fall exchanged fail);
# the 743c6c8 copy (hold rise/fall exchanged) and the 1455f9d copy (saffscan_x1 SCE tables
# made with D=0, SCD=1 only) must be caught, the latter at SCE in the state D&!SCD
CS_SEED=${CONS_SEED:-1}
python3 -m versatrack.checks.conscheck --template $T --seed $CS_SEED --jobs 2 $(for c in $CORNERS; do echo --lib $V/${LIB}__$c.lib --old $OLD/${LIB}__$c.lib --old $OLD2/${LIB}__$c.lib; done) \
  --rundir $TMP/conscheck >$TMP/conscheck.out 2>&1; rc=$?
bench_lines "constraints (seed $CS_SEED)" $TMP/conscheck.out $rc
for c in $CORNERS; do
  l=$(grep -F "old $OLD/${LIB}__$c.lib $c: caught" $TMP/conscheck.out | tail -1)
  if [[ "$l" == "ok old "* ]] && [[ "$l" == *"] hold: "* ]]; then ok "constraints: the copy of the 743c6c8 views at $c is caught at hold points"
  else bad "constraints: the 743c6c8 copy at $c not caught at a hold point: $(echo "${l:-no line}" | cut -c1-300)"; fi
  # its hv ss saffsym_x1 setup (precharge not finished in 1.5 ns phases) was 155 ps optimistic
  if [ $T = hv ] && [ $c = $SS ]; then
    if echo "$l" | grep -o "saffsym_x1 D \[-\] setup: [^;]*" | grep -q "rise 0,2 old"; then ok "constraints: the 743c6c8 copy at $c is caught at saffsym_x1 D setup rise, CLK 0.01 ns, D 1.5 ns"
    else bad "constraints: the 743c6c8 copy at $c not caught at saffsym_x1 D setup rise 0,2: $(echo "${l:-no line}" | cut -c1-300)"; fi
  fi
  l=$(grep -F "old $OLD2/${LIB}__$c.lib $c: caught" $TMP/conscheck.out | tail -1)
  if [[ "$l" == "ok old "* ]] && [[ "$l" == *"saffscan_x1 SCE [D&!SCD&RESET_B]"* ]]; then
    ok "constraints: the copy of the 1455f9d views at $c is caught at saffscan_x1 SCE in the state D&!SCD"
  else bad "constraints: the 1455f9d copy at $c not caught at saffscan_x1 SCE [D&!SCD&RESET_B]: $(echo "${l:-no line}" | cut -c1-300)"; fi
done
# recovery and removal are characterized (versatrack/char/vchar.py) but no deck of their own simulates them
# yet: one row of the list of unmet figures per flip-flop with them
for c in $(python3 -c "
from versatrack.io import liberty
lg = liberty.parse(open('$V/${LIB}__$TT.lib').read())
print(' '.join(c.args[0].split('__', 1)[1] for c in lg.find('cell')
               if any(t.attrs.get('timing_type') in ('recovery_rising', 'removal_rising') for p in c.find('pin') for t in p.find('timing'))))"); do
  echo "UNMET  recovery and removal of $c | every Liberty entry type re-simulated by an independent bench | recovery_rising/removal_rising tables not re-simulated (versatrack/checks/conscheck.py covers setup and hold)"
done
# a missing copy is an error of the check (exit 2), never a catch (no simulation is run)
python3 -m versatrack.checks.conscheck --template $T --lib $V/${LIB}__$TT.lib --old $TMP/no_such_copy.lib \
  --rundir $TMP/conscheck_x >$TMP/cons_x.out 2>&1; rc=$?
[ $rc = 2 ] && grep -q "^BAD input" $TMP/cons_x.out && ok "constraints: a missing --old copy is an error of the check (exit 2)" \
  || bad "constraints: a missing --old copy gave exit $rc: $(tail -1 $TMP/cons_x.out)"
# every supply event of every flip-flop (clock edges, data pin changes, clear pin edges, each in
# each state): simulated supply energy = the sum a power tool forms from the Liberty (the pin's
# group of the state + switching outputs' tables + C V^2/2; a toggling clock rise together with
# the clock fall after it); the 743c6c8 copy (Q and Q_N both holding the event) must disagree at
# every toggle, and the 1455f9d copy
# (tests/cases/views_1455f9d: no internal_power on the data pins) must hold no data pin's energy
python3 -m versatrack.checks.energycheck --template $T --seed $SEED $(for c in $CORNERS; do echo --lib $V/${LIB}__$c.lib --old $OLD/${LIB}__$c.lib \
  --old-nodatapower $OLD2/${LIB}__$c.lib; done) --rundir $TMP/energycheck --jobs 2 >$TMP/energycheck.out 2>&1; rc=$?
bench_lines "energy (seed $SEED)" $TMP/energycheck.out $rc
# its input missing or holding nothing to check is an error, never a pass or a catch (no simulation)
python3 -m versatrack.checks.energycheck --template $T --lib $V/${LIB}__$TT.lib --old $TMP/no_such_copy.lib \
  --rundir $TMP/energycheck_x >$TMP/energy_x.out 2>&1; rc=$?
[ $rc = 2 ] && grep -q "^BAD input: cannot read" $TMP/energy_x.out && ok "energy: a missing --old copy is an error of the check (exit 2)" \
  || bad "energy: a missing --old copy gave exit $rc: $(tail -1 $TMP/energy_x.out)"
python3 -m versatrack.checks.energycheck --template $T --lib $V/${LIB}__$TT.lib --cells no_such_cell \
  --rundir $TMP/energycheck_x >$TMP/energy_x.out 2>&1; rc=$?
[ $rc = 1 ] && grep -q "no flip-flop to check" $TMP/energy_x.out && ok "energy: nothing to check fails (exit 1)" \
  || bad "energy: nothing to check gave exit $rc: $(tail -1 $TMP/energy_x.out)"
# ---- re-simulation: one arc per cell at an off-grid point, fresh ngspice deck, within 10% of the table
# (with its plants: one seeded arc per corner x1.11/x0.89 of the simulated value must fail,
# x1.09/x0.91 pass, rise and fall exchanged fail; copies through the same reader and comparison)
python3 -m versatrack.checks.resim --template $T --lib $V/${LIB}__$TT.lib --lib $V/${LIB}__$SS.lib --rundir $TMP/resim \
  --plants $SEED >$TMP/resim.out 2>&1
rc=$?
while read -r line; do
  case "$line" in ok*) ok "re-sim ${line#ok }";; BAD*) bad "re-sim ${line#BAD }";; skip*) ;;
    resim*) echo "   $line";; *) bad "re-sim: $line";; esac
done <$TMP/resim.out
# a cell without a timing arc has no entry re-simulated yet: one row of the unmet list per cell
for c in $(awk '$1=="skip"{print $2}' $TMP/resim.out | sort -u); do
  echo "UNMET  re-simulation of $c | every Liberty entry type re-simulated by an independent bench | none ($(awk -v c=$c '$1=="skip" && $2==c {$1=$2=$3=""; print; exit}' $TMP/resim.out | sed 's/^ *//'): leakage and pin capacitance not re-simulated)"
done
grep -q "^ok " $TMP/resim.out || bad "re-sim ran no arc"
[ $rc = 0 ] && ok "re-sim exit 0 ($(tail -1 $TMP/resim.out))" || bad "re-sim exit $rc ($(tail -1 $TMP/resim.out))"
# damage 5: one delay table halved (the first cell_rise table of a cell picked with the
# seed, the arc that versatrack/checks/resim.py re-simulates); the re-simulation must fail
python3 - "$V/${LIB}__$TT.lib" "$TMP/halved.lib" "$SEED" >$TMP/halved.which <<'EOF'
import re, sys
t = open(sys.argv[1]).read()
cells = [m for m in re.finditer(r'cell \("([^"]*)"\)', t)]
spans = [(c.group(1), c.start(), cells[i + 1].start() if i + 1 < len(cells) else len(t)) for i, c in enumerate(cells)]
spans = [x for x in spans if "cell_rise (" in t[x[1]:x[2]]]
name, a, b = spans[int(sys.argv[3]) % len(spans)]
m = re.compile(r'cell_rise \("[^"]*"\) \{.*?values \((.*?)\);', re.S).search(t, a)
half = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: "%.6g" % (float(n.group(0)) / 2), m.group(1))
open(sys.argv[2], "w").write("/* deliberate test fault (tests/views_check.sh damage 5): cell_rise of %s halved */\n" % name
                            + t[:m.start(1)] + half + t[m.end(1):])
print(name)
EOF
first=$(cat $TMP/halved.which)
if ! planted $V/${LIB}__$TT.lib $TMP/halved.lib "damage 5"; then :
elif python3 -m versatrack.checks.resim --template $T --lib $TMP/halved.lib --cells "${first#${LIB}__}" --rundir $TMP/resim_h >$TMP/halved.out 2>&1; then
  bad "damage 5 (cell_rise of $first halved in a Liberty copy, seed $SEED): the re-simulation did not notice"
else ok "damage 5 (cell_rise of $first halved in a Liberty copy, seed $SEED): caught by the re-simulation: $(grep ^BAD $TMP/halved.out | head -1 | sed 's/.*: //')"; fi

# ---- OpenSTA reads every Liberty and reports a path through every logic cell
if out=$(tests/views_sta.sh $T "$CELLS" $V "$CORNERS" $TMP/sta 2>&1); then
  while read -r line; do ok "sta: $line"; done <<<"$(echo "$out" | grep '^through')"
  ok "sta: $(echo "$out" | tail -1)"
else bad "sta: $(echo "$out" | grep -v '^through' | tail -3 | tr '\n' ' ')"; fi
# must fail on a Liberty with a syntax error
sed '0,/cell_rise (/s//cell_rise ((/' $V/${LIB}__$TT.lib > $TMP/broken.lib
if ! planted $V/${LIB}__$TT.lib $TMP/broken.lib "broken Liberty plant"; then :
elif tests/views_sta.sh $T "$CELLS" $TMP "$TT" $TMP/sta_broken $TMP/broken.lib >$TMP/sta_broken.out 2>&1; then
  bad "sta check did not notice a broken Liberty"; else ok "sta check notices a broken Liberty"; fi
# ---- yosys reads every Liberty (read_liberty -lib), links the same structural netlist (every cell
# with a function or a bit; hierarchy -check) and its `stat -liberty` counts the netlist's
# instances and the sum of their Liberty areas; the broken copy must stop it
ys_check() {   # ys_check LIBFILE WORK -> one line; exit 1 on a failure
  mkdir -p "$2"
  yosys -p "read_liberty -lib $1; read_verilog $TMP/sta/top.v; hierarchy -check -top top; tee -q -o $2/stat.txt stat -liberty $1" \
    >"$2/yosys.log" 2>&1 || { echo "yosys stopped: $(grep -m1 ERROR "$2/yosys.log")"; return 1; }
  python3 - "$1" "$TMP/sta/top.v" "$2/stat.txt" <<'PY'
import re, sys
from versatrack.io import liberty
lg = liberty.parse(open(sys.argv[1]).read())
area = {c.args[0]: float(c.attrs["area"]) for c in lg.find("cell")}
insts = re.findall(r"^\s*(vtr_\w+)\s+\w+\s*\(", open(sys.argv[2]).read(), re.M)
want_n, want_a = len(insts), sum(area[c] for c in insts)
st = open(sys.argv[3]).read()
m = re.search(r"(\d+)\s+([\d.]+)\s+cells", st)
a = re.search(r"Chip area for module '\\top': ([\d.]+)", st)
if not m or not a:
    print("no cell count or chip area in yosys's stat"); sys.exit(1)
n, got = int(m.group(1)), float(a.group(1))
ok = n == want_n and abs(got - want_a) <= 1e-4 * want_a
print("%d instances of %d cells, area %.4f um^2 (Liberty sum %.4f)" % (n, len(set(insts)), got, want_a))
sys.exit(0 if ok else 1)
PY
}
for c in $CORNERS; do
  if out=$(ys_check $V/${LIB}__$c.lib $TMP/yosys_$c); then ok "yosys reads $V/${LIB}__$c.lib and links every cell: $out"
  else bad "yosys on $V/${LIB}__$c.lib: $out"; fi
done
if ! planted $V/${LIB}__$TT.lib $TMP/broken.lib "broken Liberty plant (yosys)"; then :
elif out=$(ys_check $TMP/broken.lib $TMP/yosys_broken); then bad "yosys read the broken Liberty: $out"
else ok "yosys stops on the broken Liberty: $out"; fi

# ---- Verilog: iverilog runs the models, specify arcs = Liberty arcs, black boxes compile
if out=$(python3 -m versatrack.checks.vcheck --template $T --cells "$CELLS" --verilog $V/$LIB.v --blackbox $V/${LIB}_blackbox.v \
      --lib $V/${LIB}__$TT.lib --rundir $TMP/v 2>&1); then
  while read -r line; do ok "verilog: $line"; done <<<"$out"
else echo "$out" | while read -r line; do echo "   $line"; done; bad "verilog: $(echo "$out" | grep -i 'fail\|error\|differ' | head -2 | tr '\n' ' ')"; fi
grep -v '^    (A' $V/$LIB.v > $TMP/cut.v
if ! planted $V/$LIB.v $TMP/cut.v "removed specify paths plant"; then :
elif python3 -m versatrack.checks.vcheck --template $T --cells "$CELLS" --verilog $TMP/cut.v --blackbox $V/${LIB}_blackbox.v \
      --lib $V/${LIB}__$TT.lib --rundir $TMP/v2 >$TMP/cut.out 2>&1; then bad "specify check did not notice removed paths"
else ok "specify check notices removed specify paths"; fi
if grep -q '\$width' $V/$LIB.v; then
  grep -v '\$width' $V/$LIB.v > $TMP/nowidth.v
  if ! planted $V/$LIB.v $TMP/nowidth.v "removed \$width plant"; then :
  elif python3 -m versatrack.checks.vcheck --template $T --cells "$CELLS" --verilog $TMP/nowidth.v --blackbox $V/${LIB}_blackbox.v \
        --lib $V/${LIB}__$TT.lib --rundir $TMP/v3 >$TMP/nowidth.out 2>&1; then bad "specify check did not notice removed \$width checks"
  else ok "specify check notices removed \$width checks (min_pulse_width)"; fi
else bad "$V/$LIB.v has no \$width check: the removed-\$width case has nothing to remove"; fi

# ---- CDL/SPICE: ngspice reads the SPICE view; netgen matches every extracted cell against it
if out=$(tests/views_spice.sh $T "$CELLS" $V $TMP/spice 2>&1); then
  while read -r line; do ok "spice: $line"; done <<<"$out"
else echo "$out" | sed 's/^/   /'; bad "spice view: $(echo "$out" | grep -i fail | head -3 | tr '\n' ' ')"; fi

# must fail on a SPICE view with one transistor width changed
mkdir -p $TMP/wview
python3 -c "import re,sys; t=open(sys.argv[1]).read(); m=re.search(r'\bw=([0-9.]+)', t); open(sys.argv[2],'w').write(t[:m.start(1)] + '%g' % (1.3 * float(m.group(1))) + t[m.end(1):])" $V/$LIB.spice $TMP/wview/$LIB.spice
if ! planted $V/$LIB.spice $TMP/wview/$LIB.spice "changed-width plant"; then :
elif tests/views_spice.sh $T "$CELLS" $TMP/wview $TMP/spice_w >$TMP/spice_w.out 2>&1; then bad "SPICE view check did not notice a changed width"
else ok "SPICE view check notices a changed width: $(grep FAIL $TMP/spice_w.out | head -1 | cut -c1-100)"; fi

# ---- sequential code paths on the test flip-flop (schematic netlist; started at the top)
if [ "${VIEWS_SEQTEST:-0}" != 0 ]; then
  wait $SEQ_PID
  out=$(cat $TMP/seqtest.out)
  if [ "$(cat $TMP/seqtest.rc)" = 0 ]; then
    while read -r line; do ok "seq: $line"; done <<<"$(echo "$out" | grep '^ok' | sed 's/^ok *//')"
    echo "   seq: test flip-flop done $(cat $TMP/seqtest.time) s after the start"
  else echo "$out" | tail -20 | sed 's/^/   /'; bad "seq: $(echo "$out" | grep -i 'fail\|error\|BAD' | head -3 | tr '\n' ' ')"; fi
fi
# ---- power as OpenSTA reads it (versatrack/checks/stapower.py): every cell in scenarios of stated activity,
# OpenSTA's report_power against an ngspice simulation of the extracted cell, on the regenerated
# Liberty of every corner with its planted copies; each of its PASS/FAIL lines is one line here,
# its closing counts must equal its lines and its exit status must be 0; a run on a missing and
# on a garbled Liberty (reusing the simulations) must exit 1 (a FAIL, not a usage error or a pass)
for c in $CORNERS; do
  python3 -m versatrack.checks.stapower --template $T --corner $c --lib $VB/${LIB}__$c.lib --out $TMP/stapower --jobs $J --plants \
    >$TMP/stapower_$c.out 2>&1
  rc=$?; np=0; nf=0
  while IFS= read -r line; do
    case "$line" in
      "PASS  "*) ok "${line#PASS  }"; np=$((np+1));;
      "FAIL  "*) bad "${line#FAIL  }"; nf=$((nf+1));;
      "UNMET  "*) echo "$line";;      # a row of the list of unmet figures (a known miss, with its figures)
    esac
  done <$TMP/stapower_$c.out
  last=$(tail -1 $TMP/stapower_$c.out)
  if [ $rc = 0 ] && [ $np -gt 0 ] && [[ "$last" == "stapower $T $c: $np passed, $nf failed;"* ]]; then ok "stapower $T $c: exit 0, $np lines ($last)"
  else bad "stapower $T $c: exit $rc, $np PASS and $nf FAIL lines (${last:0:200})"; tail -3 $TMP/stapower_$c.out | sed 's/^/   /'; fi
done
sed '0,/cell_rise (/s//cell_rise ((/' $VB/${LIB}__$TT.lib >$TMP/stapower_garbled.lib
rm -f $TMP/stapower_missing.lib
for what in missing garbled; do
  if [ $what = garbled ] && ! planted $VB/${LIB}__$TT.lib $TMP/stapower_garbled.lib "stapower garbled Liberty"; then continue; fi
  python3 -m versatrack.checks.stapower --template $T --corner $TT --lib $TMP/stapower_$what.lib --out $TMP/stapower --reuse >$TMP/stapower_$what.out 2>&1
  rc=$?
  [ $rc = 1 ] && grep -q "^FAIL  " $TMP/stapower_$what.out && ok "stapower on a $what Liberty exits 1: $(grep -m1 '^FAIL  ' $TMP/stapower_$what.out | cut -c7-160)" \
    || bad "stapower on a $what Liberty: exit $rc ($(tail -1 $TMP/stapower_$what.out | cut -c1-160))"
done
exec 9>&-
echo "   views_check: $(( $(date +%s)-T_START )) s wall, $J ngspice workers"
echo "views_check: $P passed, $F failed"
[ $F = 0 ]
