#!/usr/bin/env bash
# ---------------------------------------------------------------
# run_flow.sh  test sequencer through ORFS, then derated slack
# ---------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-${SIGNOFF_DIR:-$root/build/flow}/orfs}
platform=ihp-sg13g2

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp
export PROJECT_ROOT=$root

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# ---------------------------------------------------------------
# Flow
# ---------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs finish > flow.log 2>&1 || { tail -n 40 flow.log; echo "run_flow: ORFS failed, see $work/flow.log"; exit 1; }

results=$work/results/$platform/test_sequencer/base
logs=$work/logs/$platform/test_sequencer/base

# ---------------------------------------------------------------
# Slack, one corner at a time
# ---------------------------------------------------------------
mkdir -p "$work/timing"
for corner in slow fast; do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libs=$(orfs "print-$key" | sed -n "s/^$key: //p")
    [ -n "$libs" ] || { echo "run_flow: no $key from the flow"; exit 1; }

    TIMING_CORNER=$corner TIMING_LIBS="$libs" FLOW_RESULTS="$results" \
    TIMING_OUT="$work/timing" TIMING_SDC="$root/flow/constraint.sdc" \
        openroad -no_splash -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing/$corner.log"; echo "run_flow: timing at $corner failed"; exit 1; }
done

# ---------------------------------------------------------------
# Design rules of the final layout
# ---------------------------------------------------------------
FLOW_RESULTS="$results" DRC_REPORT="$work/timing/drc.rpt" \
    openroad -no_splash -exit "$root/flow/drc.tcl" > "$work/timing/drc.log" 2>&1 \
    || { tail -n 20 "$work/timing/drc.log"; echo "run_flow: check_drc failed"; exit 1; }

# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
python3 "$root/flow/figures.py" --route-log "$logs/5_2_route.log" \
    --drc-report "$work/timing/drc.rpt" --drc-log "$work/timing/drc.log" --timing "$work/timing"
