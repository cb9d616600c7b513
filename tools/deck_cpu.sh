#!/usr/bin/env bash
# Whole-converter deck at tt against an earlier commit's, both run side by side: CPU time and time points
set -euo pipefail
root=$(git rev-parse --show-toplevel)
base=${1:-8d23c3f}
work=$root/build/deck_cpu
rm -rf "$work"
mkdir -p "$work/base"
git -C "$root" archive "$base" | tar -x -C "$work/base"

run() {
  local folder=$1 name=$2
  (cd "$folder" && make -s logic >/dev/null && { [ ! -f mk/layout.mk ] || make -s layout >/dev/null; } \
    && /usr/bin/time -f "$name cpu_s = %U user + %S system" \
       signoff sim signoff/adc.toml adc_dc --corner tt) > "$work/$name.log" 2>&1
}

run "$work/base" base &
run "$root" head &
wait

for name in base head; do
  log=$work/$name.log
  folder=$([ "$name" = base ] && echo "$work/base" || echo "$root")
  rows=$(grep -h "No. of Data Rows" "$folder"/build/signoff/adc.sim.adc_dc/spec/adc_dc/tt/run.log | awk '{print $NF}')
  echo "$name: $(grep -h 'cpu_s' "$log"), $rows time points, $(grep -h '^adc_dc tt' "$log" | cut -c1-200)"
done
