#!/usr/bin/env bash
# Runs the stock OpenROAD-flow-scripts on rtl/sar5_ctrl.sv (flow/config.mk, sky130hd):
#   flow/run.sh WORKDIR [TARGET]
# from anywhere. ORFS's logs, reports and results go to WORKDIR/orfs (WORK_HOME), which is
# emptied first; the make output goes to WORKDIR/flow.log. TARGET defaults to finish
# (synthesis to the final report and GDS). Two cores: NUM_CORES = 2.
set -euo pipefail
[ $# -ge 1 ] || { echo "usage: flow/run.sh WORKDIR [TARGET]" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "no sky130_fd_sc_hd in $PDK_ROOT/sky130A" >&2; exit 1; }

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
target=${2:-finish}
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

# make runs in WORKDIR, so WORK_HOME stays relative; Yosys's abc wants a TMPDIR it can use.
cd "$work"
TMPDIR=/tmp make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME=orfs NUM_CORES=2 "$target" \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow/run.sh: the flow failed; see $work/flow.log" >&2; exit 1; }
