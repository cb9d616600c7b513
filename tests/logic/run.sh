#!/bin/bash
# Icarus benches of the logic, run from anywhere in the project
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic/tests
mkdir -p "$work"

sources=("$root"/rtl/*.sv)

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

# The logic bench must stop on a missing, empty, garbled or cut case file,
# and count exactly one failure for one wrong code or one wrong weight. The
# variants are cut from the first case of the N = 1 case file.
cases=$root/tests/cases/logic_pairs1.txt
reader=$work/reader
mkdir -p "$reader"

# expect NAME WANT: run the bench on $reader/NAME.txt; WANT is a failure count or "stop"
expect() {
  local name=$1 want=$2 log=$reader/$1.log value
  if vvp -n "$work/logic_bench.vvp" +cases="$reader/$name.txt" > "$log" 2>&1; then
    value=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
  else
    value=stop
  fi
  echo "reader $name: $value, expected $want"
  [ "$value" = "$want" ] || failures=$((failures + 1))
}

if ! iverilog -g2012 -o "$work/logic_bench.vvp" -s logic_bench -P logic_bench.CAL_PAIRS=1 \
    -P logic_bench.WAIT_CLOCKS=4 "${sources[@]}" "$root/tests/logic/logic_bench.sv" \
    > "$reader/iverilog.log" 2>&1; then
  cat "$reader/iverilog.log"
  echo "reader: iverilog failed"
  broken=1
elif [ ! -s "$cases" ]; then
  echo "reader: no case file $cases"
  broken=1
else
  sed '/^end$/q' "$cases" > "$reader/first.txt"
  echo "# no case" > "$reader/empty.txt"
  sed '0,/^frame /s/^frame \(-*[01]\) /frame \1.5 /' "$reader/first.txt" > "$reader/garbled.txt"
  sed '$d' "$reader/first.txt" > "$reader/cut.txt"
  awk '!done && $1 == "frame" { $NF = ($NF + 1) % 1024; done = 1 } { print }' \
    "$reader/first.txt" > "$reader/wrong_code.txt"
  awk '$1 == "weights" { $5 = $5 + 1 } { print }' "$reader/first.txt" > "$reader/wrong_weight.txt"
  expect first 0
  expect missing stop
  expect empty stop
  expect garbled stop
  expect cut stop
  expect wrong_code 1
  expect wrong_weight 1
fi

if [ "$broken" -ne 0 ]; then
  echo "a logic bench did not run to its end"
  exit 1
fi
echo "unknown_outputs = $unknown_outputs"
echo "failures = $failures"
[ "$failures" -eq 0 ] && [ "$unknown_outputs" -eq 0 ]
