# Sourced by the self-tests (signoff/selftest.sh, tests/funcsim_selftest.sh,
# tests/seqsim_selftest.sh): counters and the closing verdict.  A self-test states WANT, the
# number of cases designed into it; fewer or more cases run, or a missing fixture (MISS), fail it.
P=0; F=0; MISS=0
finish() {  # NAME: the count of cases run is itself a check; then the closing line
  local k=$((P + F))
  if [ $k = $WANT ]; then echo "PASS  $1: cases run $k of $WANT"; P=$((P+1))
  else echo "FAIL  $1: cases run $k of $WANT"; F=$((F+1)); fi
  echo "$1: $P passed, $((F + MISS)) failed"
  [ $F = 0 ] && [ $MISS = 0 ]; exit $?; }
