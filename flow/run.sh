#!/usr/bin/env bash
# Calibration logic flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=2
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/karvane_cal/base
reports=$work/reports/sky130hd/karvane_cal/base
logs=$work/logs/sky130hd/karvane_cal/base

flow_make() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores "$@"
}

# Start from an empty work folder
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"

# Run the stages
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! flow_make "$stage" > "$work/$stage.log" 2>&1; then
        tail -n 30 "$work/$stage.log"
        echo "flow: $stage failed, see $work/$stage.log"
        exit 1
    fi
done

# Print the size
jq -e -r '"flow: die \(.["finish__design__die__area"]) um2, core \(.["finish__design__core__area"]) um2, "
    + "\(.["finish__design__instance__count__stdcell"]) cells with \(.["finish__design__instance__count__class:tap_cell"]) taps, "
    + "utilization \(.["finish__design__instance__utilization"])"' "$logs/6_report.json"

# Count routing and antenna violations
# The metrics and the reports must agree, to catch a stale or truncated file.
for file in "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
    [[ -f $file ]] || { echo "flow: $file is missing"; exit 1; }
done
drc=$(jq -e '.["detailedroute__route__drc_errors"] | numbers' "$logs/5_2_route.json") ||
    { echo "flow: no DRC count in 5_2_route.json"; exit 1; }
antenna=$(jq -e '.["detailedroute__antenna__violating__nets"] | numbers' "$logs/5_2_route.json") ||
    { echo "flow: no antenna count in 5_2_route.json"; exit 1; }
drc_listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
if (( drc_listed != drc )); then
    echo "flow: 5_route_drc.rpt lists $drc_listed violations, the metrics $drc"
    exit 1
fi
if (( antenna == 0 )) && grep -q '[^[:space:]]' "$reports/drt_antennas.log"; then
    echo "flow: drt_antennas.log is not empty, the metrics count no antenna violation"
    exit 1
fi
echo "flow: $drc routing DRC violations, $antenna antenna violations"

# Time the routed design one corner at a time
declare -A slack
for corner in slow fast; do
    liberty=$(flow_make -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [[ -f $liberty ]] || { echo "flow: no $corner Liberty ($liberty)"; exit 1; }
    echo "flow: timing at $corner with $(basename "$liberty")"
    if ! TIMING_LIBERTY=$liberty TIMING_RESULTS=$results TIMING_SDC=$root/flow/constraint.sdc \
            sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log"
        echo "flow: timing at $corner failed, see $work/timing_$corner.log"
        exit 1
    fi
    grep -E '^(setup|hold)_slack_ns ' "$work/timing_$corner.log" | sed 's/^/flow: /'
    slack[$corner]=$(sed -n 's/^worst_slack_ns \([-0-9.]*\)$/\1/p' "$work/timing_$corner.log")
    [[ -n ${slack[$corner]} ]] || { echo "flow: no slack in timing_$corner.log"; exit 1; }
done

# Print the figures
echo "violations = $((drc + antenna))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
