#!/bin/bash
# Self-test of the gate's judge (tests/lib/gate.sh): a stage that dies part-way after PASS
# lines (a set -u abort, a killed worker), one whose closing line is missing or disagrees with
# its lines, one that prints nothing or a NOTE must each come out as a FAIL that names it; a
# whole stage passes and its UNMET rows reach the list.  The views check's real output of this
# run (build/views_check_hd.out) is one input: cut short, it must fail.
# usage: tests/gate_selftest.sh      (after the views stage of tests/run.sh)
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
WANT=12                                  # the cases below
W=build/gate_selftest; rm -rf "$W"; mkdir -p "$W"
n=0; p=0; f=0
verdict() {  # name want(pass|fail) file rc [pattern]: judge in a subshell, compare
  local name=$1 want=$2 file=$3 rc=$4 pat=${5:-}
  n=$((n+1))
  local out; out=$(P=0; F=0; UNMET=$W/unmet_$n.txt; . tests/lib/gate.sh; stage() { :; }
                   judge "$name" "$file" "$rc" >"$W/judge_$n.out"; echo "$P $F")
  local jp=${out% *} jf=${out#* } got=pass
  [ "$jf" -gt 0 ] && got=fail
  local hit=1
  [ -n "$pat" ] && ! grep -qE "$pat" "$W/judge_$n.out" && hit=0
  if [ "$got" = "$want" ] && [ $hit = 1 ]; then
    echo "PASS  $name: judged $got as required ($jp PASS, $jf FAIL)$([ -n "$pat" ] && echo ": $(grep -m1 -E "$pat" "$W/judge_$n.out" | sed -E "s/^(PASS|FAIL)  //" | cut -c1-110)")"; p=$((p+1))
  else
    echo "FAIL  $name: judged $got ($jp PASS, $jf FAIL), wanted $want$([ $hit = 0 ] && echo ", no line matching '$pat'")"; f=$((f+1))
  fi
}
# stages made here: each prints PASS lines, then does what its name says
cat > $W/abort.sh <<'S'
set -u
echo "PASS  one"; echo "PASS  two"
echo "$undefined_in_this_stage"
echo "PASS  three"; echo "3 passed, 0 failed"
S
cat > $W/killed.sh <<'S'
echo "PASS  one"; echo "PASS  two"
kill -9 $$
echo "2 passed, 0 failed"
S
bash $W/abort.sh >$W/abort.out 2>&1; rc_a=$?
bash $W/killed.sh >$W/killed.out 2>&1; rc_k=$?
verdict "a stage aborted by set -u after 2 PASS lines (exit $rc_a)" fail $W/abort.out $rc_a "exit $rc_a: the stage failed or ended early"
verdict "a stage killed after 2 PASS lines (exit $rc_k)" fail $W/killed.out $rc_k "exit $rc_k: the stage failed or ended early"
printf 'PASS  one\nPASS  two\n' > $W/noclose.out
verdict "a stage without its closing line, exit 0" fail $W/noclose.out 0 "no closing line"
printf 'PASS  one\nPASS  two\n3 passed, 0 failed\n' > $W/miscount.out
verdict "a closing line that counts 3 PASS beside 2 printed" fail $W/miscount.out 0 "closing line .* but 2 PASS"
: > $W/empty.out
verdict "a stage that printed nothing" fail $W/empty.out 0 "printed no result"
printf 'PASS  one\nNOTE  something left out\n1 passed, 0 failed\n' > $W/note.out
verdict "a stage with a NOTE line" fail $W/note.out 0 "a NOTE is no verdict"
printf 'PASS  one\nUNMET  a cell | built | not built\n1 passed, 0 failed\n' > $W/unmet.out
verdict "a whole stage with an UNMET row" pass $W/unmet.out 0 "exit 0, closing line"
if [ -s "$W/unmet_$n.txt" ] && grep -q "^a cell | built | not built$" "$W/unmet_$n.txt"; then
  echo "PASS  the UNMET row reached the list"; p=$((p+1))
else echo "FAIL  the UNMET row did not reach the list ($W/unmet_$n.txt)"; f=$((f+1)); fi
n=$((n+1))
# the views check's real output of this run, cut after its first 10 PASS lines (as a killed
# worker or an abort would leave it): a failure; whole, with its exit status, it passes
R=build/views_check_hd.out
if [ -s "$R" ] && [ -s build/views_check_hd.rc ]; then
  awk '/^PASS  /{k++} {print} k==10{exit}' "$R" > $W/views_cut.out
  verdict "the views check's real output cut after 10 PASS lines, exit 1" fail $W/views_cut.out 1 "exit 1: the stage failed or ended early after 10 PASS"
else
  n=$((n+1)); echo "FAIL  the views check's real output $R (or its exit status) is missing: run the views stage first"; f=$((f+1))
fi
# the self-tests without their fixtures (an empty folder in place of each): no case may run,
# and each must fail and say so (nothing is simulated)
mkdir -p $W/nofixture
for st in "signoff/selftest.sh SELFTEST_KIT" "tests/funcsim_selftest.sh FUNCSIM_SCHEM" "tests/seqsim_selftest.sh SEQSIM_SCHEM"; do
  set -- $st; n=$((n+1))
  env $2=$W/nofixture $1 >$W/nofix_$n.out 2>&1; rc=$?
  if [ $rc != 0 ] && grep -q "^FAIL  fixture missing" $W/nofix_$n.out && grep -qE "^FAIL  .*cases run 0 of [1-9]" $W/nofix_$n.out; then
    echo "PASS  $1 with $2 an empty folder fails (exit $rc): $(grep -m1 -E 'cases run 0' $W/nofix_$n.out | cut -c7-)"; p=$((p+1))
  else echo "FAIL  $1 with $2 an empty folder: exit $rc, $(tail -1 $W/nofix_$n.out)"; f=$((f+1)); fi
done
echo "cases run $n of $WANT"
[ $n = $WANT ] || { echo "FAIL  gate self-test ran $n of $WANT cases"; f=$((f+1)); }
echo "gate_selftest: $p passed, $f failed"
[ $f = 0 ]
