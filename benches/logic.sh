#!/bin/bash
# Logic in Icarus: reset test and the logic bench on the model's case files
set -u

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"
sources=(rtl/*.sv)
broken=0

# simulate NAME TOP PLUSARG [options]: compile and run one bench, its output in NAME.log
simulate() {
  local name=$1 top=$2 plusarg=$3
  shift 3
  if ! iverilog -g2012 -o "$work/$name.vvp" -s "$top" "$@" "${sources[@]}" "tests/logic/$top.sv"; then
    echo "$name: iverilog failed"
    return 1
  fi
  if ! vvp -n "$work/$name.vvp" $plusarg > "$work/$name.log" 2>&1; then
    tail -20 "$work/$name.log"
    echo "$name: vvp failed"
    return 1
  fi
}

# figure NAME FIGURE: the last "FIGURE = number" of a run's log
figure() {
  sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$work/$1.log" | tail -1
}

# reset test
unknown_outputs=
if simulate reset_test reset_test ""; then
  grep '^unknown at' "$work/reset_test.log" | head -20
  unknown_outputs=$(figure reset_test unknown_outputs)
  [ -n "$unknown_outputs" ] || { tail -20 "$work/reset_test.log"; echo "reset test: no figure"; broken=1; }
else
  broken=1
fi

# One build for each number of calibration pairs, with a short start-up
# wait. A case file that is missing, empty or unreadable stops its run
# before any figure.
failures=0
for pairs in 16 1; do
  cases=tests/cases/logic_pairs$pairs.txt
  run=logic_pairs$pairs
  simulate "$run" logic_bench "+cases=$cases" -P logic_bench.CAL_PAIRS=$pairs \
    -P logic_bench.WAIT_CLOCKS=4 || { broken=1; continue; }
  grep '^FAIL' "$work/$run.log" | head -20
  value=$(figure "$run" failures)
  count=$(figure "$run" cases)
  if [ -z "$value" ] || [ -z "$count" ]; then
    tail -20 "$work/$run.log"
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
