#!/bin/bash
# Controller place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME names no OpenROAD-flow-scripts tree}"

# Limit the flow to two threads
# Simulations share the machine, so the flow stays at two threads.
flow=(make --no-print-directory -C "$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
reports=$work/reports/ihp-sg13g2/cal_ctrl/base
logs=$work/logs/ihp-sg13g2/cal_ctrl/base

# Start from a clean tree
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# Run the stages
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${flow[@]}" "$stage" >> "$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log"
        echo "flow: $stage failed, see $work/flow.log"
        exit 1
    fi
done
echo "flow: done in $((SECONDS - start)) s"

# Print a figure, or stop when it was not read
figure() {
    if ! [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "flow: $1 not found in the reports"
        exit 1
    fi
    echo "$1 = $2"
}

# Take the worst slack of the slow and fast corners
worst() {
    awk -v check="$1" '$1 == check && ($2 == "slow" || $2 == "fast") {
            found++; if (found == 1 || $3 < worst) worst = $3 }
        END { if (found == 2) print worst }' "$reports/6_corner_slack.rpt"
}
figure setup_slack_ns "$(worst setup)"
figure hold_slack_ns "$(worst hold)"

# Add router DRC and antenna violations
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"]
      + metrics["detailedroute__antenna__violating__nets"])
PYTHON
) || violations=
figure violations "$violations"

# Derive the supply current at 1.2 V typical
# Total power of the typical corner in the final report, divided by the
# typical Liberty's 1.2 V. OpenSTA's default activity applies to the data
# nets, with the clock at its SDC period of 10 us.
power=$(awk '/^Corner: typ/ { typical = 1 }
    typical && $1 == "Total" { print $5; exit }' "$reports/6_finish.rpt") || power=
figure supply_current_ua "$(awk -v watts="$power" 'BEGIN { if (watts != "") printf "%.4f", watts / 1.2 * 1e6 }')"
