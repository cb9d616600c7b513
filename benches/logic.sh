#!/bin/bash
# Logic in Icarus: reset test and the logic bench on the model's case files
set -u

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"

sources=()
for name in reset_sync sequencer calibration code_assembly llacyra_logic llacyra_cosim; do
  sources+=("rtl/$name.sv")
done

broken=0

# figure LOG NAME: the last "NAME = number" of a log
figure() {
  sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1" | tail -1
}

# reset test
unknown_outputs=
if ! iverilog -g2012 -o "$work/reset_test.vvp" -s reset_test "${sources[@]}" \
    tests/logic/reset_test.sv; then
  echo "reset test: iverilog failed"
  broken=1
elif ! vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1; then
  tail -20 "$work/reset_test.log"
  echo "reset test: vvp failed"
  broken=1
else
  grep '^unknown at' "$work/reset_test.log" | head -20
  unknown_outputs=$(figure "$work/reset_test.log" unknown_outputs)
  if [ -z "$unknown_outputs" ]; then
    tail -20 "$work/reset_test.log"
    echo "reset test: no figure"
    broken=1
  fi
fi

# One build for each number of calibration pairs, with a short start-up
# wait. A case file that is missing, empty or unreadable stops its run
# before any figure.
failures=0
for pairs in 16 1; do
  cases=tests/cases/logic_pairs$pairs.txt
  run=$work/logic_pairs$pairs
  if ! iverilog -g2012 -o "$run.vvp" -s logic_bench -P logic_bench.CAL_PAIRS=$pairs \
      -P logic_bench.WAIT_CLOCKS=4 "${sources[@]}" tests/logic/logic_bench.sv; then
    echo "logic bench at N = $pairs: iverilog failed"
    broken=1
    continue
  fi
  if ! vvp -n "$run.vvp" +cases="$cases" > "$run.log" 2>&1; then
    tail -20 "$run.log"
    echo "logic bench at N = $pairs: no result from $cases"
    broken=1
    continue
  fi
  grep '^FAIL' "$run.log" | head -20
  value=$(figure "$run.log" failures)
  count=$(figure "$run.log" cases)
  if [ -z "$value" ] || [ -z "$count" ]; then
    tail -20 "$run.log"
    echo "logic bench at N = $pairs: no figure"
    broken=1
    continue
  fi
  echo "logic bench at N = $pairs: $count cases from $cases, $value failed checks"
  failures=$((failures + value))
done

[ -n "$unknown_outputs" ] && echo "unknown_outputs = $unknown_outputs"
if [ "$broken" -ne 0 ]; then
  echo "a logic run did not finish"
  exit 1
fi
echo "failures = $failures"
