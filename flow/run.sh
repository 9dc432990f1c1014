#!/bin/bash
# flow/run.sh WORK: rx_ctrl through the kit's stock OpenROAD flow (ORFS, sky130hd) into the
# folder WORK, then the routed result timed by flow/sta.tcl at each Liberty corner. Logs:
# WORK/flow.log (the whole flow), WORK/sta_slow.log and WORK/sta_fast.log. nattap.flow_bench
# reads them. FLOW_CORES (default 2) threads for the flow's own steps.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(realpath -m "${1:?usage: flow/run.sh WORK}")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
command -v openroad >/dev/null || { echo "flow/run.sh: openroad is not on PATH" >&2; exit 1; }
command -v yosys >/dev/null || { echo "flow/run.sh: yosys is not on PATH" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"
export FLOW_DIR="$here" RTL_DIR="$root/rtl"
# the Liberty corners of the specification's range, for the flow's repair (config.mk) and for the
# timing below: the kit's slowest library at or above 1.60 V and 100 C (there is none at 1.71 V)
# and its fastest, 1.95 V and -40 C
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export SLOW_LIB="$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" FAST_LIB="$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; echo "flow/run.sh: the flow failed (see $work/flow.log)" >&2; exit 1; }
for c in slow fast; do
    case $c in
        slow) lib=$SLOW_LIB ;;
        fast) lib=$FAST_LIB ;;
    esac
    STA_CORNER=$c STA_LIB=$lib SDC="$here/rx_ctrl.sdc" \
    RESULTS="$work/results/sky130hd/rx_ctrl/base" \
        openroad -no_init -no_splash -exit "$here/sta.tcl" > "$work/sta_$c.log" 2>&1 \
        || { tail -20 "$work/sta_$c.log" >&2; echo "flow/run.sh: sta at $c failed" >&2; exit 1; }
done
