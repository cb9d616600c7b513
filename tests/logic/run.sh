#!/bin/bash
# Icarus benches of the logic, run from anywhere in the project
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic/tests
mkdir -p "$work"

sources=()
for name in reset_sync sequencer calibration code_assembly llacyra_logic llacyra_cosim; do
  sources+=("$root/rtl/$name.sv")
done

failures=0
unknown_outputs=0
broken=0

# run NAME FIGURE TOP [iverilog options]: compile, simulate, add up the figure
run() {
  local name=$1 figure=$2 top=$3
  shift 3
  local log=$work/$name.log value
  if ! iverilog -g2012 -o "$work/$name.vvp" -s "$top" "$@" "${sources[@]}" \
      "$root/tests/logic/$top.sv" > "$log" 2>&1; then
    cat "$log"
    echo "$name: iverilog failed"
    broken=1
    return
  fi
  if ! vvp -n "$work/$name.vvp" >> "$log" 2>&1; then
    tail -20 "$log"
    echo "$name: vvp failed"
    broken=1
    return
  fi
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -1)
  if [ -z "$value" ]; then
    tail -20 "$log"
    echo "$name: no $figure in the output"
    broken=1
    return
  fi
  grep '^FAIL\|^unknown at' "$log" | head -20
  echo "$name: $figure $value"
  if [ "$figure" = failures ]; then
    failures=$((failures + value))
  else
    unknown_outputs=$((unknown_outputs + value))
  fi
}

run reset unknown_outputs reset_test
run sequence_bench failures sequence_test -P sequence_test.WAIT_CLOCKS=4 -P sequence_test.CAL_PAIRS=1
run sequence_product failures sequence_test
run sequence_cosim failures sequence_test -DCOSIM_WRAPPER \
  -P sequence_test.WAIT_CLOCKS=4 -P sequence_test.CAL_PAIRS=1

if [ "$broken" -ne 0 ]; then
  echo "a logic bench did not run to its end"
  exit 1
fi
echo "unknown_outputs = $unknown_outputs"
echo "failures = $failures"
[ "$failures" -eq 0 ] && [ "$unknown_outputs" -eq 0 ]
