#!/usr/bin/env bash
# Sinc3 decimator through OpenROAD-flow-scripts

set -uo pipefail

fail() {
    echo "flow: $*"
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow_decimator}
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# Start from an empty work folder outside the flow
mkdir -p "$work" || fail "cannot create $work"
work=$(cd "$work" && pwd)
rm -rf "$work/orfs"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)
log=$work/flow.log
: > "$log"

# Run each stage
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    "${orfs[@]}" "$stage" >> "$log" 2>&1 || fail "stage $stage failed, see $log"
done
echo "flow: routed in $((SECONDS - start)) s"

# Check the routed GDS with the platform's KLayout deck
echo "flow: drc"
"${orfs[@]}" drc >> "$log" 2>&1 || fail "KLayout DRC failed, see $log"
reports=$work/orfs/reports/sky130hd/sinc3_decimator/base
[ -f "$reports/5_route_drc.rpt" ] || fail "no report of the detailed router's last pass"
[ -f "$reports/6_drc.lyrdb" ] && grep -q '</report-database>' "$reports/6_drc.lyrdb" || fail "no complete KLayout DRC database"
router=$(grep -c '^violation type:' "$reports/5_route_drc.rpt")
deck=$(grep -c '<item>' "$reports/6_drc.lyrdb")
echo "flow: detailed router $router violations, KLayout deck $deck violations"

# Time both corners on the routed result
report=$work/report.log
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" > "$report" 2>&1 || fail "timing report failed, see $report"
figures=$(grep -E '^(corner [a-z]+|(setup|hold)_slack_ns = -?[0-9.]+)$' "$report")
echo "$figures"
[ "$(grep -c '^setup_slack_ns = ' <<< "$figures")" -eq 2 ] || fail "no setup slack for each corner in $report"
[ "$(grep -c '^hold_slack_ns = ' <<< "$figures")" -eq 2 ] || fail "no hold slack for each corner in $report"

# Report the larger count, because each check misses rules that the other has
echo "drc_violations = $(( router > deck ? router : deck ))"
echo "flow: done in $((SECONDS - start)) s"
