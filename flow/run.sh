#!/bin/bash
# Llacyra logic through the stock OpenROAD flow on sky130hd, then timed per corner
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
design=llacyra_logic
results=$work/results/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
threads=2

fail() {
  echo "flow: $*"
  exit 1
}

# Under make test the job server's MAKEFLAGS reach this script, and the
# stock flow's own make then lost the floorplan SDC rule. It runs clean of them.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# stock flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=$threads > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  fail "the stock flow stopped, see build/flow/flow.log"
}
echo "stock flow took $(( $(date +%s) - start )) s"

errors=$(grep -l -E '^\[ERROR|^ERROR:' "$logs"/*.log || true)
[ -z "$errors" ] || fail "errors in $errors"
for file in 6_final.gds 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $file"
done

# flow metrics
metric() {
  python3 - "$1" "$2" <<'PY'
import json, sys
path, key = sys.argv[1], sys.argv[2]
value = json.load(open(path)).get(key)
if not isinstance(value, (int, float)):
    sys.exit(f"no {key} in {path}")
print(value)
PY
}
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || fail "no violation count"
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || fail "no antenna count"
area=$(metric "$logs/6_report.json" finish__design__instance__area) || fail "no design area"
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell) || fail "no cell count"
flow_setup=$(metric "$logs/6_report.json" finish__timing__setup__ws) || fail "no setup slack from the flow"
flow_hold=$(metric "$logs/6_report.json" finish__timing__hold__ws) || fail "no hold slack from the flow"
echo "flow's own report: setup slack $flow_setup ns, hold slack $flow_hold ns, no derate;" \
  "$antenna nets with antenna violations"

# sign-off timing, one corner per session
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  report=$work/timing_$corner.log
  TIMING_CORNER=$corner TIMING_LIBERTY=$lib TIMING_ODB=$results/6_final.odb \
    TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/llacyra_logic.sdc \
    openroad -no_init -no_splash -threads $threads -exit flow/timing.tcl \
    > "$report" 2>&1 || { tail -20 "$report"; fail "timing at $corner stopped"; }
  # An SDC name that matches nothing is only a warning in OpenSTA.
  grep -q -E '^\[(ERROR|WARNING) STA|^Warning' "$report" && fail "errors or warnings in $report"

  corner_setup=$(sed -n 's/^worst setup slack \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$report")
  corner_hold=$(sed -n 's/^worst hold slack \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$report")
  corner_clocked=$(sed -n 's/^clocked setup slack \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$report")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] && [ -n "$corner_clocked" ] \
    || fail "no slack in $report"
  echo "$corner corner: setup slack $corner_setup ns ($corner_clocked ns on clocked paths)," \
    "hold slack $corner_hold ns"

  setup=$(python3 -c "print(min(x for x in map(float, '$setup $corner_setup'.split())))")
  hold=$(python3 -c "print(min(x for x in map(float, '$hold $corner_hold'.split())))")
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "area_um2 = $area"
echo "cells = $cells"
