#!/bin/bash
# Icarus reset test of the logic: outputs unknown after the first release
set -u

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic/reset}
mkdir -p "$work"

sources=()
for name in reset_sync sequencer calibration code_assembly llacyra_logic llacyra_cosim; do
  sources+=("rtl/$name.sv")
done

iverilog -g2012 -o "$work/reset_test.vvp" -s reset_test "${sources[@]}" \
  tests/logic/reset_test.sv || { echo "iverilog failed"; exit 1; }
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1 || {
  cat "$work/reset_test.log"
  echo "vvp failed"
  exit 1
}

grep '^unknown at' "$work/reset_test.log" | head -20
value=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log" | tail -1)
if [ -z "$value" ]; then
  cat "$work/reset_test.log"
  echo "no figure from the reset test"
  exit 1
fi
echo "unknown_outputs = $value"
