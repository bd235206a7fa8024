#!/usr/bin/env bash
# ldo_ctrl through the stock flow on sky130hd, then its slacks and DRC
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/ldo_ctrl/base
logs=$work/logs/sky130hd/ldo_ctrl/base
export TMPDIR=/tmp TERM=dumb

# Every run starts from an empty work folder, so that no stage is taken from an older run
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports" "$work/checks"
mkdir -p "$work/checks"
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=4 finish > "$work/checks/flow.log" 2>&1 || {
    tail -20 "$work/checks/flow.log" >&2
    echo "flow: the stock flow failed, see $work/checks/flow.log" >&2
    exit 1
}

# Slacks at each library
RESULTS_DIR=$results SLOW_LIB_FILES=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v28.lib \
    FAST_LIB_FILES=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -threads 1 -exit "$root/flow/slacks.tcl" > "$work/checks/slacks.log" 2>&1

# KLayout DRC of the routed GDS with the kit's deck, pins drawn as metal
"${PYTHON_EXE:-python3}" "$root/scripts/flow_drc.py" "$results/6_final.gds" "$work/checks/drc.gds"
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$work/checks/drc.gds" -rd report="$work/checks/drc.lyrdb" -rd top_cell=ldo_ctrl \
    -rd topcell=ldo_ctrl -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 \
    > "$work/checks/drc.log" 2>&1

python3 "$root/scripts/flow_figures.py" --slacks "$work/checks/slacks.log" \
    --route-log "$logs/5_2_route.log" --drc "$work/checks/drc.lyrdb" --drc-log "$work/checks/drc.log"
