#!/usr/bin/env bash
# Stock OpenROAD flow on autotrim_dual_cal from scratch in build/flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
here="$root/flow"
build="$root/build/flow"
check="$build/check"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform="$flow_home/platforms/ihp-sg13g2"
design=autotrim_dual_cal
results="$build/results/ihp-sg13g2/$design/base"
logs="$build/logs/ihp-sg13g2/$design/base"
reports="$build/reports/ihp-sg13g2/$design/base"

# A step that fails shows its log and stops the run, so no figure is printed.
run() {
    local log="$check/$1"
    shift
    if ! "$@" > "$log" 2>&1; then
        echo "flow: '$*' failed, see $log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
}

rm -rf "$build"
mkdir -p "$check"

# Flow
# It runs from build/flow, because some of its steps drop scratch files into
# the working folder, and is kept from any make that called this script.
cd "$build"
unset MAKEFLAGS MFLAGS MAKELEVEL
run flow.log make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$build" NUM_CORES=2 finish

# Slack, one library corner at a time, with RC scaled for it
for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.11 ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.89 ;;
    esac
    run "slack_$corner.log" env FLOW_LIBERTY="$platform/lib/$liberty" \
        FLOW_ODB="$results/6_final.odb" FLOW_SDC="$here/constraint.sdc" \
        FLOW_RCX_RULES="$platform/rcx_patterns.rules" FLOW_RC_SCALE=$scale \
        FLOW_SPEF="$check/$corner.spef" FLOW_REPORT="$check/slack_$corner.rpt" \
        openroad -no_init -no_splash -threads 2 -exit "$here/slack.tcl"
done

# Cells
run cells.log env FLOW_ODB="$results/6_final.odb" FLOW_REPORT="$check/cells.rpt" \
    openroad -no_init -no_splash -threads 2 -exit "$here/cells.tcl"

python3 "$here/figures.py" \
    --slack-slow "$check/slack_slow.rpt" --slack-fast "$check/slack_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --cells "$check/cells.rpt"
