#!/bin/bash
# Damaged copies: every kind of damage is planted in EVERY cell of template T where it applies
# (a fixed list of cell and damage pairs, the same for every seed), each in a COPY in
# build/damage/T/<cell>/<damage>/ (never in the original), and must be caught by the check
# that owns it, with the verdict that names it:
#   1   an li1 shape 0.165 um (li.3 0.17 um less one 5 nm grid step) beside the li1 of a signal
#       pin: Magic drc(full) reports li.3 and the kit deck reports li.3 at the planted gap
#   2   the only contact of a poly node to its gates (a polycont; poly and li1 stay): LVS of
#       that cell ends in netgen's mismatch verdict (not a property error, not a missing file)
#   3   one route of the cell's source removed, the cell rebuilt: netgen's mismatch verdict for
#       that cell, or the retargeter refuses the source with its error
#   3a  saffscan_x1 only: D and SCE swapped in the layout: netgen's mismatch verdict
#   4x/4y  one li1 rectangle of a signal pin moved 5 nm in x (in y) in a copy of the library
#       LEF, the way that takes it off its shape: versatrack/checks/lef_pincheck.py fails on
#       that cell alone, naming that pin and the moved rectangle
#   5   cell_rise and cell_fall of the cell's first arc halved in a copy of the tt Liberty:
#       versatrack/checks/resim.py --cells prints its BAD line for that cell
#   7b  the Verilog model's assigns inverted: the post-extraction simulation prints MISMATCH
#       samples and fails (a bench error is no catch)
#   6   (per template) the compactor fault, each of a fixed list of rules: tests/fault.sh
#   8   (hv) the HVNTM band's top one grid step low: the retargeter refuses; at its value it builds
#   (a device's W or L in the schematic, ports swapped: tests/lvs_plants.sh, every cell at
#   netgen's 1 % tolerance, in the gate beside this stage)
# A damage that does not apply to a cell is a line "n/a  damage N on CELL: why".  Any other
# failure, a missing planted file, an empty cell name or a crash is a FAIL, never a catch; one
# case plants damage 2 on the first cell with it and deletes the planted copy: it must FAIL.
# The seed only chooses WHERE inside a cell (which pin, shape, contact, route); it is printed,
# read as a decimal number whatever its leading zeros, and DAMAGE_SEED=<n> reproduces the run.
# Cells run in parallel, JOBS at a time (default 2).  usage: [T=hd|hv] [JOBS=n] tests/damage.sh
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${T:-hd}; LIB=vtr_$T
SEED=${DAMAGE_SEED:-1}      # fixed default; another value picks other places inside the cells
# a decimal number whatever its leading zeros (008 is 8, not a bad octal number)
[[ "$SEED" =~ ^[0-9]+$ ]] || { echo "FAIL  DAMAGE_SEED must be a decimal number, got '$SEED'"; echo "0 passed, 1 failed"; exit 1; }
SEED=$((10#$SEED))
JOBS=${JOBS:-2}; [[ "$JOBS" =~ ^[1-9][0-9]*$ ]] || { echo "FAIL  JOBS must be a positive number, got '$JOBS'"; echo "0 passed, 1 failed"; exit 1; }
echo "damage seed $SEED, template $T, $JOBS jobs (DAMAGE_SEED=$SEED T=$T tests/damage.sh reproduces this run)"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
PLANT="python3 $ROOT/tests/lib/damage_plant.py"
# one folder per template and seed (runs of other seeds may go side by side)
D=build/damage/$T/seed$SEED; rm -rf "$D"; mkdir -p "$D"; DT=${D#build/}
LEF=views/$T/$LIB.lef
TTLIB=views/$T/${LIB}__$(python3 -m versatrack.io.template $T --section tt 2>/dev/null).lib
P=0; F=0; NA=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
T0=$(date +%s)
# DAMAGE_CELLS: a developer's rerun of some cells (the gate never sets it: every cell)
CELLS=${DAMAGE_CELLS:-$(make -s --no-print-directory T=$T build-cells)}
NLEF=$(make -s --no-print-directory T=$T build-cells | wc -w)     # the library LEF's cells
if [ -z "$CELLS" ]; then bad "$T: no cell list (make T=$T build-cells)"; echo "damage: $P passed, $F failed"; exit 1; fi
for f in "$LEF" "$TTLIB"; do [ -s "$f" ] || bad "$T: no $f"; done
for c in $CELLS; do for f in build/$T/mag/${LIB}__$c.mag build/$T/gds/${LIB}__$c.gds build/$T/pex/${LIB}__$c.spice; do
  [ -s "$f" ] || bad "$c: no $f (make all; make signoff T=$T)"; done; done
# the pin check passes the library's own LEF (else no catch below would mean anything)
if out=$(python3 -m versatrack.checks.lef_pincheck $LEF build/$T/gds 2>&1); then ok "$T: the LEF pin check passes the library LEF ($(echo "$out" | grep -c '^ok') cells)"
else bad "$T: the LEF pin check fails the library LEF itself: $(echo "$out" | grep -v '^ok' | head -2 | tr '\n' ' ')"; fi

# the lines below are each cell's: "PASS  ...", "FAIL  ...", "n/a  ..."
pass() { echo "PASS  $*"; }
fail() { echo "FAIL  $*"; }
na()   { echo "n/a  $*"; }
head_mag() {   # FILE WHAT: the planted .mag copy's header (Magic reads '#' lines after 'magic' as comments)
  awk -v w="$2" 'NR==1{print; print "# deliberate test fault (tests/damage.sh): " w; print "# not the cell'"'"'s layout; the check that owns it must catch it"; next} {print}' "$1" > "$1.tmp" && mv "$1.tmp" "$1"; }
sidecar_gds() {   # FILE WHAT: GDS has no comments: the note is a file beside it
  printf 'deliberate test fault (tests/damage.sh): %s\n%s is not the cell'"'"'s layout; the check that owns it must catch it\n' "$2" "$(basename "$1")" > "$1.FAULT.txt"; }
# netgen's mismatch verdict for NAME, in the line lvs.sh printed (a property error, a missing
# netlist or schematic, or no report is not it)
lvs_mismatch() {   # LINE NAME
  [[ "$1" == "lvs $2 FAIL: Final result: "* ]] && [[ "$1" != *"match uniquely"* ]] && [[ "$1" != *"property errors"* ]]; }
extract_lvs() {   # TAG NAME MAGDIR DIR -> prints the extraction's and the LVS's last lines, "|"-separated
  local e l
  e=$(signoff/extract.sh "$1" "$2" "$3" 2>&1 | tail -1)
  l=$(SCHEMDIR=$ROOT/schematics/$T LVS_OUTDIR=$4/lvs signoff/lvs.sh "$1" "$2" 2>&1 | tail -1)
  echo "$e|$l"; }

# ---- damage 2, its two halves (the self-case deletes the planted copy between them)
d2_plant() {   # c dir -> prints the planted contact, or "none why"
  local c=$1 dd=$2 NAME=${LIB}__$1 where
  where=$($PLANT contact build/$T/mag/$NAME.mag $SEED)
  [[ "$where" == none* ]] && { echo "$where"; return; }
  mkdir -p $dd/mag; cp build/$T/mag/$NAME.mag $dd/mag/
  read x1 y1 x2 y2 net <<<"$where"
  printf 'units internal\nsnap internal\ndrc off\ncd %s\nload %s\nbox values %s %s %s %s\nerase polycont\npaint poly\npaint locali\nsave %s\nexit 0\n' \
    "$ROOT/$dd/mag" $NAME $x1 $y1 $x2 $y2 $NAME > $dd/damage.tcl
  $MAGIC $dd/damage.tcl </dev/null >$dd/damage.log 2>&1
  head_mag $dd/mag/$NAME.mag "damage 2: the polycont at $x1 $y1 $x2 $y2 (internal units) removed, poly and li1 kept"
  echo "$where"; }
d2_check() {   # c dir where -> one verdict line
  local c=$1 dd=$2 where=$3 NAME=${LIB}__$1 r e l
  local what="damage 2 $c (the only contact of a poly node, polycont at $(echo $where | awk '{printf "%.3f %.3f %.3f %.3f um, li1 net %s", $1/200, $2/200, $3/200, $4/200, $5}'), removed)"
  [ -s $dd/mag/$NAME.mag ] || { fail "$what: the planted copy $dd/mag/$NAME.mag is missing"; return; }
  grep -q "deliberate test fault" $dd/mag/$NAME.mag || { fail "$what: the copy has no deliberate-fault header"; return; }
  r=$(extract_lvs $DT/$c/d2 $NAME $ROOT/$dd/mag $ROOT/$dd); e=${r%%|*}; l=${r#*|}
  if [[ "$e" != "extract $NAME OK"* ]]; then fail "$what: the extraction did not run: $e"
  elif lvs_mismatch "$l" $NAME; then pass "$what: caught by LVS of $NAME ($l)"
  else fail "$what: want netgen's mismatch verdict for $NAME, LVS said '$l'"; fi; }

one_cell() {   # c: every damage of one cell, one line each
  local c=$1 NAME=${LIB}__$1 C=$D/$1 where dd m k e l r
  [ -n "$c" ] || { fail "an empty cell name"; return; }
  mkdir -p $C
  # ---- 1. li1 spacing cut 0.165 um beside a signal pin's li1
  where=$($PLANT space $LEF build/$T/mag/$NAME.mag $NAME $SEED)
  if [[ "$where" == "none no signal pin"* ]]; then na "damage 1 on $c: no signal pin (${where#none })"
  elif [[ "$where" == none* ]] || [ -z "$where" ]; then fail "damage 1 $c: no place to plant it (${where#none })"
  else
    dd=$C/d1; mkdir -p $dd/mag $dd/gds; cp build/$T/mag/$NAME.mag $dd/mag/
    read pin sx1 sy1 sx2 sy2 gx1 gy1 gx2 gy2 <<<"$where"
    printf 'units internal\nsnap internal\ndrc off\ncd %s\nload %s\nbox values %s %s %s %s\npaint locali\nsave %s\ngds write %s\nexit 0\n' \
      "$ROOT/$dd/mag" $NAME $sx1 $sy1 $sx2 $sy2 $NAME "$ROOT/$dd/gds/$NAME.gds" > $dd/damage.tcl
    $MAGIC $dd/damage.tcl </dev/null >$dd/damage.log 2>&1
    local gap; gap=$(awk -v a=$gx1 -v b=$gy1 -v c=$gx2 -v d=$gy2 'BEGIN{printf "%.3f %.3f %.3f %.3f", a/200, b/200, c/200, d/200}')
    local what="damage 1 $c (li1 0.165 um beside pin $pin's li1, gap $gap um)"
    head_mag $dd/mag/$NAME.mag "damage 1: li1 $sx1 $sy1 $sx2 $sy2 (internal units) 0.165 um beside pin $pin (li.3 0.17 um)"
    [ -s $dd/gds/$NAME.gds ] && sidecar_gds $dd/gds/$NAME.gds "damage 1: li1 0.165 um beside pin $pin of $NAME (li.3 0.17 um), gap $gap um"
    if [ ! -s $dd/gds/$NAME.gds ]; then fail "$what: no planted GDS ($dd/damage.log)"
    else
      m=$(signoff/drc_magic.sh $DT $NAME $dd/mag $ROOT/$dd/magic.txt 2>&1 | tail -1)
      k=$(signoff/drc_klayout.sh $dd/gds/$NAME.gds $NAME 2>&1 | grep "^klayout_drc" | tail -1)
      # li.3 boxes (Magic report, um) and li.3 items (kit deck lyrdb) that touch the gap
      local hits
      hits=$(python3 - "$dd/magic.txt" "$dd/drc/$NAME.klayout.lyrdb" $gap <<'PY'
import re, sys
import xml.etree.ElementTree as ET
mt, ly = sys.argv[1:3]
g = [float(v) for v in sys.argv[3:7]]
def meets(b):
    return b[0] <= g[2] + 1e-6 and g[0] <= b[2] + 1e-6 and b[1] <= g[3] + 1e-6 and g[1] <= b[3] + 1e-6
nm = 0
try:
    cur = None
    for line in open(mt):
        if line.startswith("#"):
            continue
        if not line.startswith("\t"):
            cur = line.split("\t", 1)[1] if "\t" in line else ""
        elif cur is not None and "(li.3)" in cur:
            b = [float(v) for v in line.split()]
            nm += meets(b)
except OSError:
    nm = -1
nk = 0
try:
    for it in ET.parse(ly).getroot().findall("./items/item"):
        if (it.findtext("category") or "").strip().strip("'") != "li.3":
            continue
        for v in it.iter("value"):
            nums = [float(x) for x in re.findall(r"-?\d+\.?\d*", v.text or "")]
            xs, ys = nums[0::2], nums[1::2]
            if xs and meets((min(xs), min(ys), max(xs), max(ys))):
                nk += 1
                break
except (OSError, ET.ParseError):
    nk = -1
print(nm, nk)
PY
)
      read hm hk <<<"$hits"
      if [ "${hm:-0}" -gt 0 ] 2>/dev/null && [ "${hk:-0}" -gt 0 ] 2>/dev/null; then
        pass "$what: caught by Magic DRC li.3 ($hm box(es) at the gap; $m) and the kit deck li.3 ($hk item(s) at the gap; $k)"
      else fail "$what: want li.3 at the gap from both decks: Magic li.3 boxes there ${hm:-none} ($m), kit deck li.3 items there ${hk:-none} ($k)"; fi
    fi
  fi
  # ---- 2. the only contact of a node removed
  dd=$C/d2; where=$(d2_plant $c $dd)
  if [[ "$where" == "none no poly node"* ]] && ! grep -q "^<< polycont >>" build/$T/mag/$NAME.mag; then na "damage 2 on $c: no poly contact (no gate)"
  elif [[ "$where" == none* ]] || [ -z "$where" ]; then fail "damage 2 $c: no place to plant it (${where#none })"
  else d2_check $c $dd "$where"; fi
  # ---- 3. one route of the source removed
  local n kk gone
  n=$(grep -c "^route" cells/$c.tcl)
  if [ "$n" = 0 ]; then na "damage 3 on $c: its source has no route"
  else
    # the seed picks the first route; a route whose removal leaves the extracted circuit as it
    # was (netgen: the damaged extraction matches the cell's own; a stub for router access, or
    # li1 pads that still touch) plants nothing: the next route is tried, and each such route
    # is printed with the reason
    local i tried=""
    for ((i = 0; i < n; i++)); do
    dd=$C/d3_$i; mkdir -p $dd; kk=$(( (SEED + i) % n + 1 )); gone=$(grep "^route" cells/$c.tcl | sed -n "${kk}p")
    { echo "# deliberate test fault (tests/damage.sh damage 3): cells/$c.tcl with route $kk of $n removed:"
      echo "#   $gone"
      echo "# not the cell's source; the cell built from it must fail LVS or be refused"
      awk -v k=$kk '/^route/{i++; if(i==k){print "# (route removed here)"; next}} {print}' cells/$c.tcl; } > $dd/$c.tcl
    # the fragments the source uses (`use NAME` reads frag/NAME.tcl beside the source)
    [ -d cells/frag ] && cp -r cells/frag $dd/frag
    local what="damage 3 $c (route $kk of $n '$gone' removed from its source$tried)"
    VTR_TEMPLATE=templates/$T.tcl VTR_CELL=$dd/$c.tcl VTR_OUT=$dd/out $MAGIC retarget/vtr.tcl </dev/null >$dd/out.log 2>&1; rc=$?
    if [ $rc != 0 ]; then
      m=$(grep -m1 "vtr: ERROR" $dd/out.log)
      # a file the copy cannot find is an error of the test, not a catch
      if [ -n "$m" ] && [ ! -e $dd/out/gds/$NAME.gds ] && ! [[ "$m" =~ no\ fragment\ file|[Nn]o\ such\ file|couldn.t\ (open|read)|cannot\ (open|read) ]]; then
        pass "$what: refused by the retargeter ($m)"
      else fail "$what: the retargeter stopped (exit $rc) without its error: $(tail -1 $dd/out.log)"; fi
      break
    fi
    r=$(extract_lvs $DT/$c/d3_$i $NAME $ROOT/$dd/out/mag $ROOT/$dd); e=${r%%|*}; l=${r#*|}
    if [[ "$e" != "extract $NAME OK"* ]]; then fail "$what: the extraction did not run: $e"; break
    elif lvs_mismatch "$l" $NAME; then pass "$what: caught by LVS of $NAME ($l)"; break
    fi
    # LVS against the schematic passed: did the removal change the extracted circuit at all?
    mkdir -p $dd/own; cp build/$T/lvs/$NAME.spice $dd/own/$NAME.cdl
    l2=$(SCHEMDIR=$ROOT/$dd/own LVS_OUTDIR=$ROOT/$dd/lvs_own signoff/lvs.sh $DT/$c/d3_$i $NAME 2>&1 | tail -1)
    if [[ "$l2" == "lvs $NAME PASS"* ]]; then
      tried+="; route $kk '$gone' left the extracted circuit unchanged (netgen against the cell's own extraction: $l2), not a fault"
      [ $((i + 1)) = $n ] && fail "damage 3 $c: no route of $n changes the extracted circuit when removed$tried"
      continue
    fi
    fail "$what: the extracted circuit changed (against the cell's own extraction: $l2) and LVS against the schematic still passed: '$l'"
    break
    done
  fi
  # ---- 3a. saffscan_x1: D and SCE swapped in the layout
  if [ $c = saffscan_x1 ]; then
    dd=$C/d3a; mkdir -p $dd/mag
    awk '($1=="rlabel"||$1=="flabel") && $NF=="D" {$NF="SCE"; print; next}
         ($1=="rlabel"||$1=="flabel") && $NF=="SCE" {$NF="D"; print; next} {print}' build/$T/mag/$NAME.mag > $dd/mag/$NAME.mag
    local what="damage 3a $c (pins D and SCE swapped in the layout)"
    if cmp -s build/$T/mag/$NAME.mag $dd/mag/$NAME.mag; then fail "$what: the swap changed nothing"
    else
      head_mag $dd/mag/$NAME.mag "damage 3a: the labels of pins D and SCE exchanged"
      r=$(extract_lvs $DT/$c/d3a $NAME $ROOT/$dd/mag $ROOT/$dd); e=${r%%|*}; l=${r#*|}
      if [[ "$e" != "extract $NAME OK"* ]]; then fail "$what: the extraction did not run: $e"
      elif lvs_mismatch "$l" $NAME; then pass "$what: caught by LVS of $NAME ($l)"
      else fail "$what: want netgen's mismatch verdict for $NAME, LVS said '$l'"; fi
    fi
  fi
  # ---- 4x, 4y. a LEF pin rectangle moved 5 nm off its shape
  local ax
  for ax in x y; do
    dd=$C/d4$ax; mkdir -p $dd
    where=$($PLANT lefpin $LEF build/$T/mag/$NAME.mag $NAME $SEED $ax $dd/$LIB.lef)
    if [[ "$where" == none* ]] && ! grep -A3 "^  PIN" <(sed -n "/^MACRO $NAME\$/,/^END $NAME\$/p" $LEF) | grep -q "USE SIGNAL"; then
      na "damage 4$ax on $c: no signal pin"; continue; fi
    if [[ "$where" == none* ]] || [ -z "$where" ]; then fail "damage 4$ax $c: no place to plant it (${where#none })"; continue; fi
    local pin=${where%% *}
    local what="damage 4$ax $c (LEF pin $pin RECT ${where#* } um, 5 nm in $ax)"
    if [ ! -s $dd/$LIB.lef ]; then fail "$what: the planted copy $dd/$LIB.lef is missing"; continue; fi
    python3 -m versatrack.checks.lef_pincheck $dd/$LIB.lef build/$T/gds > $dd/pincheck.out 2>&1; rc=$?
    local fl nf new=${where##*-> }
    fl=$(grep "^FAIL" $dd/pincheck.out); nf=$(grep -c "^FAIL" $dd/pincheck.out)
    if [ $rc = 1 ] && [ "$nf" = 1 ] && [[ "$fl" == "FAIL $NAME: "*"$pin li1 RECT $new not on its own li1 shape"* ]] \
       && [ "$(grep -c '^ok ' $dd/pincheck.out)" = $(( NLEF - 1 )) ]; then
      pass "$what: caught by the LEF pin check on $NAME alone ($fl)"
    else fail "$what: want the pin check's FAIL on $NAME pin $pin alone, got exit $rc, $nf FAIL line(s): $(echo "$fl" | head -2 | tr '\n' ' ')$(grep -v '^ok\|^FAIL' $dd/pincheck.out | tail -1)"; fi
  done
  # ---- 5. the first arc's delays halved in a Liberty copy
  dd=$C/d5; mkdir -p $dd
  where=$($PLANT halve $TTLIB $NAME $dd/halved.lib 2>&1 | tail -1)
  if [[ "$where" == "none no timing arc"* ]]; then na "damage 5 on $c: no timing arc"
  elif [[ "$where" == none* ]] || [ -z "$where" ] || [ ! -s $dd/halved.lib ]; then fail "damage 5 $c: no Liberty copy planted ($where)"
  else
    read pin rel <<<"$where"
    local what="damage 5 $c (cell_rise and cell_fall of $rel -> $pin halved in a copy of $(basename $TTLIB))"
    python3 -m versatrack.checks.resim --template $T --lib $dd/halved.lib --cells $c --rundir $ROOT/$dd/resim --jobs 1 > $dd/resim.out 2>&1; rc=$?
    l=$(grep "^BAD $NAME " $dd/resim.out | head -1)
    if [ $rc = 1 ] && [ -n "$l" ] && [[ "$l" == *"err="* ]] && [[ "$l" != *"sim=FAILED"* ]] && ! grep -q "^BAD" <(grep -v "^BAD $NAME " $dd/resim.out); then
      pass "$what: caught by the re-simulation ($(echo "$l" | cut -c1-160))"
    else fail "$what: want resim's BAD line for $NAME with simulated values, got exit $rc: $(grep -v '^ok' $dd/resim.out | head -2 | tr '\n' ' ' | cut -c1-200)"; fi
  fi
  # ---- 7b. the Verilog model's assigns inverted: the post-extraction simulation
  if [ ! -f models/$c.v ]; then na "damage 7b on $c: no Verilog model (no function)"
  elif ! grep -qE "assign +[A-Z_]+ *=" models/$c.v; then na "damage 7b on $c: its model has no assign to invert"
  else
    dd=$C/d7b; mkdir -p $dd
    { echo "// deliberate test fault (tests/damage.sh damage 7b): models/$c.v with every assign inverted;"
      echo "// not the cell's model; the post-extraction simulation must disagree with it"
      sed -E 's/assign +([A-Z_]+) *= *(.*);/assign \1 = ~(\2);/' models/$c.v; } > $dd/$c.v
    local what="damage 7b $c (its model's assigns inverted)"
    python3 -m versatrack.signoff.funcsim --template $T --cell $c --netlist build/$T/pex/$NAME.spice --corner tt --model $dd/$c.v --out $dd/sim.log > $dd/funcsim.out 2>&1; rc=$?
    if [ $rc = 1 ] && grep -q "MISMATCH" $dd/sim.log 2>/dev/null && ! grep -q "ERROR" $dd/sim.log && [ "$(tail -1 $dd/sim.log)" = FAIL ]; then
      pass "damage 7b $c (its model's assigns inverted): caught by the post-extraction simulation ($(grep -m1 '^samples' $dd/sim.log || grep -c MISMATCH $dd/sim.log))"
    else fail "$what: want the simulation's MISMATCH samples, got exit $rc: $(grep -E 'ERROR|samples' $dd/sim.log 2>/dev/null | head -1)"; fi
  fi
  echo "DONE $c"
}

# ---- 6. the compactor fault (tests/fault.sh): a fixed list of rules, each must be caught
# (rules that the sweep found load-bearing in these cells: reports/faults_T.txt)
case $T in hd) FRULES="licon.11 li.3 difftap.3/2";; hv) FRULES="licon.11 poly.2 difftap.15b-difftap.15a/2";;
  *) FRULES=""; bad "damage 6: no rule list for template $T";; esac
# (build/fault/T is tests/fault.sh's: one run of it per template at a time)
( exec 8>build/damage/fault_$T.lock; flock 8
  for R in $FRULES; do
    if out=$(JOBS=1 tests/fault.sh $T "$R" inv_x1 inv_x4 buf_x2 xor2_x1 tiehi tielo decap4 2>&1); then echo "PASS  damage 6 $T ($out): caught by Magic DRC"
    else echo "FAIL  damage 6 $T rule $R: $(echo "$out" | tail -1)"; fi
  done > $D/fault.lines 2>&1 ) &
# ---- every cell, JOBS at a time (the fault run above is one of the JOBS)
for c in $CELLS; do
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n; done
  ( one_cell $c > $D/$c.lines 2> $D/$c.err ) &
done
wait
for c in $CELLS; do
  if [ ! -f $D/$c.lines ] || ! grep -q "^DONE $c\$" $D/$c.lines; then bad "damage $c: the cell's run ended early ($(tail -1 $D/$c.err 2>/dev/null))"; fi
  while IFS= read -r line; do
    case "$line" in
      "PASS  "*) ok "${line#PASS  }";; "FAIL  "*) bad "${line#FAIL  }";;
      "n/a  "*) echo "$line"; NA=$((NA+1));; "DONE "*) ;;
      *) bad "damage $c: an unexpected line '$line'";;
    esac
  done < <(cat $D/$c.lines 2>/dev/null)
done
while IFS= read -r line; do case "$line" in "PASS  "*) ok "${line#PASS  }";; *) bad "${line#FAIL  }";; esac; done < $D/fault.lines
[ "$(grep -c . $D/fault.lines)" = $(echo $FRULES | wc -w) ] || bad "damage 6: $(grep -c . $D/fault.lines) lines for $(echo $FRULES | wc -w) rules"

# ---- a damage whose planted copy is missing is a FAIL of the test, never a catch
c0=$(for c in $CELLS; do [ -n "$($PLANT contact build/$T/mag/${LIB}__$c.mag $SEED | grep -v '^none')" ] && { echo $c; break; }; done)
if [ -z "$c0" ]; then bad "missing-copy case: no cell with a contact to plant damage 2 in"
else
  dd=$D/selftest_missing/$c0; where=$(d2_plant $c0 $dd); rm -f $dd/mag/${LIB}__$c0.mag
  l=$(d2_check $c0 $dd "$where")
  if [[ "$l" == "FAIL  "*"is missing"* ]]; then ok "a damage whose planted copy is missing fails the test (damage 2 on $c0, copy deleted: '${l#FAIL  }')"
  else bad "a damage whose planted copy is missing was judged '$l'"; fi
fi

# ---- 8. hv: the HVNTM band's top (templates/hv.tcl hvntm_band y2) one grid step (5 nm) under
# the highest MV n-diffusion plus hvntm.3: the retargeter must refuse to build; at the
# template's value (just inside) the same cell builds.  Fixed cells.
if [ $T = hv ]; then
  mkdir -p $D/d8
  y2=$(sed -n 's/.*hvntm_band {.* y2 \([0-9]*\) .*/\1/p' templates/hv.tcl)
  { echo "# deliberate test fault (tests/damage.sh damage 8): templates/hv.tcl with the hvntm_band top 5 nm low;"
    echo "# not a template to build a library with"
    sed "s/\(hvntm_band {.* y2 \)$y2 /\1$(( y2 - 5 )) /" templates/hv.tcl; } > $D/d8/hv.tcl
  if [ -z "$y2" ] || ! grep -q "y2 $(( y2 - 5 )) " $D/d8/hv.tcl; then bad "damage 8: no hvntm_band y2 in templates/hv.tcl to lower"
  else
    for C9 in inv_x1 buf_x2 tielo xor2_x1; do
      VTR_TEMPLATE=$D/d8/hv.tcl VTR_CELL=cells/$C9.tcl VTR_OUT=$D/d8/low_$C9 $MAGIC retarget/vtr.tcl </dev/null >$D/d8/low_$C9.log 2>&1; rc=$?
      VTR_TEMPLATE=templates/hv.tcl VTR_CELL=cells/$C9.tcl VTR_OUT=$D/d8/ok_$C9 $MAGIC retarget/vtr.tcl </dev/null >$D/d8/ok_$C9.log 2>&1; rc2=$?
      msg=$(grep -m1 "hvntm_band" $D/d8/low_$C9.log)
      if [ $rc != 0 ] && [ -n "$msg" ] && [ ! -e $D/d8/low_$C9/gds/vtr_hv__$C9.gds ] && [ $rc2 = 0 ] && [ -s $D/d8/ok_$C9/gds/vtr_hv__$C9.gds ]; then
        ok "damage 8 $C9 (hv HVNTM band top $y2 -> $(( y2 - 5 )) nm): the retargeter refuses ($(echo "$msg" | sed 's/.*hvntm_band: //' | cut -c1-90)); at $y2 it builds"
      else bad "damage 8 $C9 (hv HVNTM band top $(( y2 - 5 )) nm): exit $rc '$msg', at $y2 exit $rc2"; fi
    done
  fi
fi
times > $D/times.txt
echo "damage $T: $(( $(date +%s) - T0 )) s wall, CPU $(tr 'ms' '  ' < $D/times.txt | awk '{t += $1*60 + $2 + $3*60 + $4} END {printf "%.0f s", t}') (user+sys of the stage and its children), $JOBS jobs; $NA n/a"
echo "damage: $P passed, $F failed"
[ $F = 0 ]
