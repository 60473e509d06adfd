#!/bin/bash
# Extraction determinism: every cell of template T is extracted again (signoff/extract.sh, as
# the Makefile calls it) in four scratch checkouts of different path lengths, from plain shells
# with environments of different sizes, and its LVS and parasitic netlists must be
# byte-identical (cmp) to the first extraction in build/T/lvs and build/T/pex (made under make).
# usage: tests/extract_det.sh T     (env EXTDET_JOBS: parallel extractions, default 2)
# Output: PASS/FAIL per cell and netlist kind, planted cases, closing line "N passed, N failed".
usage="usage: tests/extract_det.sh T   (env EXTDET_JOBS: parallel extractions, default 2)"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
set -u
: "${PDK_ROOT:?PDK_ROOT not set}"
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
T=$1; J=${EXTDET_JOBS:-2}
[[ "$J" =~ ^[1-9][0-9]*$ ]] || { echo "EXTDET_JOBS must be a positive integer, got '$J'" >&2; exit 2; }
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
finish() { echo "extract_det $T: $P passed, $F failed"; [ $F = 0 ] && [ $P -gt 0 ]; exit $?; }

CELLS=$(make -s --no-print-directory T=$T build-cells 2>/dev/null)
NCELL=$(echo $CELLS | wc -w)
[ "$NCELL" -gt 0 ] || { bad "$T: the cell list (make T=$T build-cells) is empty"; finish; }
REF=$ROOT/build/$T
[ -d "$REF/mag" ] || { bad "$T: no $REF/mag (build the cells first)"; finish; }

# extract.sh writes under its own checkout's build/T (ROOT is the folder above the script).
# Scratch roots whose signoff/extract.sh is a link to the real script, and whose build/T/mag
# is a link to the real cells, run the same script on the same input and write every output
# under the scratch root.  Four roots of different path lengths, each run from a plain shell
# with an environment of its own size (PAD of 0, 97, 1000 and 3000 characters, the last with
# env -i and nothing else): the first extraction (build/T, from make signoff) ran under make.
W=$ROOT/build/extdet/$T
rm -rf "$W"; mkdir -p "$W/plant"
ROOTS="r x/r2 xxxxxxxxxxxxx/yyyyyyyyyyyyyyyyy/r3 $(printf 'z%.0s' $(seq 1 61))/r4"
PADS="0 97 1000 3000"
mkroot() {   # scratch root $1
  mkdir -p "$1/signoff" "$1/build/$T" "$1/log"
  ln -s "$ROOT/signoff/extract.sh" "$1/signoff/extract.sh"
  ln -s "$ROOT/versatrack" "$1/versatrack"          # pex_canon (python3 -m versatrack.signoff.pex_canon)
  ln -s "$REF/mag" "$1/build/$T/mag"
}

# the first extraction must come through untouched (else cmp could compare a file with itself)
snap() { (cd "$REF" && sha256sum lvs/vtr_${T}__*.spice pex/vtr_${T}__*.spice 2>/dev/null); }
BEFORE=$(snap)

set -- $PADS
NR=0
for r in $ROOTS; do
  R=$W/$r; mkroot "$R"; pad=$1; shift; NR=$((NR+1))
  echo "extraction in $R (path $(echo -n "$R" | wc -c) characters, environment padded by $pad characters), $J in parallel"
  TIMEFORMAT="extract_det $T: extraction in root $NR wall %R s, CPU %U s user + %S s sys ($J jobs)"
  time {
    for c in $CELLS; do
      while [ "$(jobs -rp | wc -l)" -ge "$J" ]; do wait -n; done
      if [ "$pad" = 3000 ]; then
        ( env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PAD="$(printf 'p%.0s' $(seq 1 $pad))" "$R/signoff/extract.sh" "$T" "$c" > "$R/log/$c.out" 2>&1; echo $? > "$R/log/$c.rc" ) &
      else
        ( PAD="$(printf 'p%.0s' $(seq 1 $pad))" "$R/signoff/extract.sh" "$T" "$c" > "$R/log/$c.out" 2>&1; echo $? > "$R/log/$c.rc" ) &
      fi
    done
    wait
  }
done
[ "$NR" = 4 ] || bad "$T: $NR scratch roots, not 4"

# what kind of difference: the same elements (instance names dropped) in another order, or not
kind() { if cmp -s <(sed 's/^[A-Za-z][^ ]* //' "$1" | sort) <(sed 's/^[A-Za-z][^ ]* //' "$2" | sort)
  then echo "same elements in another order"; else echo "elements differ"; fi; }
# compare REF NEW: prints the reason and returns 1 unless both are non-empty and byte-identical
compare() {
  local a=$1 b=$2 d
  [ -s "$a" ] || { echo "first netlist missing or empty: $a"; return 1; }
  [ -s "$b" ] || { echo "second netlist missing or empty: $b"; return 1; }
  d=$(cmp "$a" "$b" 2>&1) || { echo "differs: ${d#* differ: } ($(kind "$a" "$b"))"; return 1; }
  echo "identical ($(wc -c < "$a") bytes)"; return 0
}

for r in $ROOTS; do
  R=$W/$r; L=$(echo -n "$R" | wc -c)
  for c in $CELLS; do
    n=vtr_${T}__$c
    rc=$(cat "$R/log/$c.rc" 2>/dev/null)
    [ "$rc" = 0 ] || bad "$n (root of $L characters): extraction exit ${rc:-none}: $(tail -1 "$R/log/$c.out" 2>/dev/null)"
    for k in lvs pex; do
      if why=$(compare "$REF/$k/$n.spice" "$R/build/$T/$k/$n.spice"); then ok "$n $k netlist, root of $L characters: $why"
      else bad "$n $k netlist, root of $L characters: $why"; fi
    done
  done
done

AFTER=$(snap)
NREF=$(echo "$BEFORE" | grep -c .)
if [ "$BEFORE" = "$AFTER" ] && [ "$NREF" -gt 0 ]; then ok "$T: the first extraction ($NREF netlists) is unchanged by the second"
else bad "$T: the first extraction changed during the test, or has no netlists ($NREF)"; fi

# planted cases, through the same comparison: a copy of the first cell's parasitic netlist with
# its middle byte changed, an empty copy, and a missing file must each be reported
c=$(echo $CELLS | cut -d' ' -f1); n=vtr_${T}__$c; src=$W/r/build/$T/pex/$n.spice
if [ -s "$src" ]; then
  size=$(wc -c < "$src"); off=$((size / 2))
  orig=$(tail -c +$((off + 1)) "$src" | head -c 1)
  new=0; [ "$orig" = 0 ] && new=1
  { head -c $off "$src"; printf '%s' "$new"; tail -c +$((off + 2)) "$src"; } > "$W/plant/$n.byte.spice"
  : > "$W/plant/$n.empty.spice"
  # one digit of the last capacitor's value changed (the difference Magic made before)
  awk 'BEGIN{IGNORECASE=1} /^C[0-9]+ /{last=NR} {l[NR]=$0} END{for(i=1;i<=NR;i++){s=l[i]; if(i==last){v=$4; d=substr(v,length(v)-1,1); nd=(d=="9")?"8":d+1; $0=s; $4=substr(v,1,length(v)-2) nd substr(v,length(v)); s=$0} print s}}' "$src" > "$W/plant/$n.digit.spice"
  nd=$(diff "$src" "$W/plant/$n.digit.spice" | grep -c '^<')
  [ "$nd" = 1 ] || bad "planted digit ($n pex): the copy differs in $nd lines, not one"
  for p in "digit:$W/plant/$n.digit.spice" "byte:$W/plant/$n.byte.spice" "empty:$W/plant/$n.empty.spice" "missing:$W/plant/$n.missing.spice"; do
    if why=$(compare "$REF/pex/$n.spice" "${p#*:}"); then bad "planted ${p%%:*} ($n pex): not reported ($why)"
    else ok "planted ${p%%:*} ($n pex) reported: $why"; fi
  done
else
  bad "planted cases: no second parasitic netlist of $n to copy"
fi
finish
