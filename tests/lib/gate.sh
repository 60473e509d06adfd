# The gate's verdicts (sourced by tests/run.sh and tests/gate_selftest.sh).
# ok/bad count one PASS/FAIL line each; judge() turns one stage's output and exit status into
# verdicts: every PASS/FAIL line counts, UNMET rows go to the list of unmet figures ($UNMET),
# and the stage itself is a verdict of its own: it must exit 0 and end with its closing line
# "N passed, N failed" whose counts are the lines it printed, or it ended early.
P=${P:-0}; F=${F:-0}
UNMET=${UNMET:-build/unmet.txt}
ok()   { echo "PASS  $*"; P=$((P+1)); }
bad()  { echo "FAIL  $*"; F=$((F+1)); }
judge() {   # title file rc
  local title=$1 file=$2 rc=$3 np=0 nf=0 line close=""
  if [ ! -f "$file" ]; then bad "$title: no output ($file missing), exit ${rc:-none}"; return; fi
  grep -E "^NOTE  " "$file" | sed 's/^/   /'
  # a case that does not apply, with its reason (tests/damage.sh): shown, neither PASS nor FAIL
  grep -E "^n/a  " "$file" | sed 's/^/   /'
  grep -vE "^(PASS|FAIL|NOTE|UNMET|n/a)  " "$file" | sed 's/^/   /' | tail -5
  while IFS= read -r line; do
    case "$line" in
      "PASS  "*) ok "${line#PASS  }"; np=$((np+1));;
      "FAIL  "*) bad "${line#FAIL  }"; nf=$((nf+1));;
      "UNMET  "*) echo "${line#UNMET  }" >> "$UNMET"; echo "   $line";;
      "NOTE  "*) bad "$title: a NOTE is no verdict (${line#NOTE  })"; nf=$((nf+1));;
    esac
  done <"$file"
  close=$(grep -E "^([A-Za-z_ ]+: )?[0-9]+ passed, [0-9]+ failed" "$file" | tail -1)
  if [ $((np+nf)) = 0 ]; then bad "$title: printed no result (exit ${rc:-none})"
  elif [ "$rc" != 0 ]; then bad "$title: exit ${rc:-none}: the stage failed or ended early after $np PASS and $nf FAIL lines"
  elif [ -z "$close" ]; then bad "$title: no closing line 'N passed, N failed': the stage ended early"
  else
    local cp cf
    cp=$(echo "$close" | sed -E 's/^([A-Za-z_ ]+: )?([0-9]+) passed, ([0-9]+) failed.*/\2/')
    cf=$(echo "$close" | sed -E 's/^([A-Za-z_ ]+: )?([0-9]+) passed, ([0-9]+) failed.*/\3/')
    if [ "$cp" = $np ] && [ "$cf" = $nf ]; then ok "$title: exit 0, closing line '$close'"
    else bad "$title: closing line '$close' but $np PASS and $nf FAIL lines were printed"; fi
  fi
}
suite() {   # title command...: run a sub-suite and judge it
  local title=$1; shift
  stage "$title"
  local out; out=$(mktemp)
  "$@" >"$out" 2>&1; local rc=$?
  judge "$title" "$out" $rc
  rm -f "$out"
}
unmet_list() {   # the list of unmet figures, one row each
  local n=0
  [ -f "$UNMET" ] && n=$(grep -c . "$UNMET")
  echo "UNMET ($n)"
  [ "$n" -gt 0 ] && sed 's/^/  /' "$UNMET"
  return 0
}
