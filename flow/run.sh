#!/usr/bin/env bash
# cal_sar through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/config.mk
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
cores=${NUM_CORES:-2}

# Keep yosys-abc away from long temporary paths, where it can hang
export TMPDIR=/tmp

orfs() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# Run the flow from RTL to GDS
echo "flow: synthesis to GDS of cal_sar in $work on $cores cores"
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "error: the flow failed, see $work/flow.log"
    exit 1
fi
echo "flow: finished in $((SECONDS - start)) s"

results=$(orfs print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
reports=$(orfs print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
logs=$(orfs print-LOG_DIR | sed -n 's/^LOG_DIR: //p')

# Time each corner in a session of its own
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libs=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libs" ] || { echo "error: the flow names no $variable"; exit 1; }
    echo "flow: timing the $corner corner"
    report=$work/timing_$corner.log
    if ! FLOW_CORNER=$corner FLOW_LIBS="$libs" FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$report" 2>&1; then
        tail -n 20 "$report"
        echo "error: timing at $corner failed, see $report"
        exit 1
    fi
    for figure in setup hold recovery removal; do
        line=$(grep -E "^${figure}_slack_${corner}_ns = -?[0-9]+(\.[0-9]+)?$" "$report" || true)
        [ -n "$line" ] || { echo "error: no $figure slack at $corner in $report"; exit 1; }
        echo "$line"
    done
done

# Count the violations left by detailed routing
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "error: detailed routing wrote no $drc"; exit 1; }
last=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
[ -n "$last" ] || { echo "error: no violation count in $logs/5_2_route.log"; exit 1; }
count=$(grep -c 'violation type' "$drc" || true)
if [ "$count" != "$last" ]; then
    echo "error: $drc lists $count violations and the router's log $last"
    exit 1
fi
echo "route_violations = $count"
echo "flow: done in $((SECONDS - start)) s"
