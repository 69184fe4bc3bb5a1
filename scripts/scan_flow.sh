#!/usr/bin/env bash
# Scan chain through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$root/scripts/scan_flow
run=${SIGNOFF_DIR:-$root/build/scan_flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/scan_chain/base
reports=$run/reports/ihp-sg13g2/scan_chain/base
export TMPDIR=/tmp

# Start from a clean run folder
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Synthesise, place, build the clock tree and route
echo "running the flow in $run"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    finish > "$run/flow.log" 2>&1 || {
    tail -n 40 "$run/flow.log" >&2
    echo "error: the flow failed, see $run/flow.log" >&2
    exit 1
}
# The flow stops at finish. Its make lvs fails as installed, so it is not run.
echo "flow done"

# Time the routed design at each corner
for corner in slow fast; do
    echo "timing the routed design at the $corner corner"
    case $corner in
        slow) liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SCAN_CORNER=$corner SCAN_LIBERTY=$liberty SCAN_SDC=$flow_dir/constraint.sdc \
        RESULTS_DIR=$results \
        openroad -no_init -no_splash -exit -threads 2 "$flow_dir/sta.tcl" \
        > "$run/sta_$corner.log" 2>&1 || {
        tail -n 20 "$run/sta_$corner.log" >&2
        echo "error: timing failed at the $corner corner" >&2
        exit 1
    }
done

# Take the worst slack over both corners
number='-?[0-9]+(\.[0-9]+)?'
slack() {
    sed -nE "s/^$1_$2_slack_ns = ($number)\$/\1/p" "$run/sta_$1.log" | tail -n 1
}
setup_slow=$(slack slow setup)
setup_fast=$(slack fast setup)
hold_slow=$(slack slow hold)
hold_fast=$(slack fast hold)
for value in "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"; do
    if [[ -z $value ]]; then
        echo "error: a corner printed no slack" >&2
        exit 1
    fi
done
echo "slow: setup $setup_slow ns, hold $hold_slow ns"
echo "fast: setup $setup_fast ns, hold $hold_fast ns"
setup=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b) ? a : b }')
hold=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b) ? a : b }')

# Count the detailed router's violations
drc_report=$reports/5_route_drc.rpt
route_log=$run/logs/ihp-sg13g2/scan_chain/base/5_2_route.log
if [[ ! -f $drc_report ]]; then
    echo "error: the detailed router wrote no report" >&2
    exit 1
fi
violations=$(grep -c 'violation type:' "$drc_report" || true)
last_count=$(sed -nE 's/.*Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
if [[ -z $last_count || $last_count != "$violations" ]]; then
    echo "error: the router's log ends with '${last_count:-no count}' violations, its report lists $violations" >&2
    exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
