#!/usr/bin/env bash
# Runs the stock OpenROAD flow on the sequencer, times the routed result at each corner with
# and without the SDC's derate (flow/derate_check.tcl), and prints slack and routing figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"

# start clean, so that no report of an earlier run is read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

flow_make() {
    make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        ONDRA_ROOT="$root" \
        WORK_HOME="$work" \
        "$@"
}

flow_make > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
}

# a variable as the flow's make sees it
flow_var() {
    local printed
    printed=$(flow_make -s --no-print-directory "print-$1" 2>/dev/null) || return 0
    sed -n "s/^$1: *//p" <<< "$printed"
}

# Time the routed design again at each of the flow's corners, with its libraries, with the
# derate of the SDC that the flow wrote and with the derate removed.
corners=$(flow_var CORNERS)
if [ -z "$corners" ]; then
    echo "error: the flow's config sets no CORNERS" >&2
    exit 1
fi
export CORNERS="$corners"
for corner in $corners; do
    key="${corner^^}_LIB_FILES"
    libs=$(flow_var "$key")
    if [ -z "$libs" ]; then
        echo "error: the flow's config sets no $key for corner $corner" >&2
        exit 1
    fi
    export "$key=$libs"
done
export ONDRA_RESULTS="$work/results/sky130hd/ondra_seq/base"
check_log="$work/reports/sky130hd/ondra_seq/base/derate_check.log"
openroad -no_init -no_splash -exit "$root/flow/derate_check.tcl" > "$check_log" 2>&1 || {
    tail -n 40 "$check_log" >&2
    echo "error: the corner and derate check failed, see $check_log" >&2
    exit 1
}

python3 "$root/flow/flow_figures.py" "$work"
