#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${1:-build/flow}")
target=${2:-finish}     # an ORFS target; only finish is timed and reported
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts}"

# INPUTS
rm -rf "$work"
mkdir -p "$work/inputs"
cp rtl/tick_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/report.tcl "$work/inputs/"

# FLOW
# make runs in the work folder, so nothing is written under FLOW_HOME. One thread keeps the
# CPU time of CI low.
export NUM_CORES=1
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/inputs/config.mk" WORK_HOME="$work" "$target" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: make $target failed, see $work/flow.log" >&2
    exit 1
fi
[ "$target" = finish ] || exit 0

# REPORT
results=$work/results/ihp-sg13g2/tick_ctrl/base
if ! RESULTS_DIR=$results SDC=$work/inputs/constraint.sdc \
        SLOW_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        FAST_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -exit -no_init -threads 1 inputs/report.tcl > report.log 2>&1; then
    tail -n 20 report.log >&2
    echo "flow: timing report failed, see $work/report.log" >&2
    exit 1
fi
python3 "$root/tools/flow_report.py" report.log "$work/logs/ihp-sg13g2/tick_ctrl/base/5_2_route.json"
