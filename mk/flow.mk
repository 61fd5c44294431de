# The stock OpenROAD flow on the SAR controller (flow/: config.mk, sar5_ctrl.sdc, run.sh)
# and its bench. Included by the top Makefile; run from the repository root.
#
#   flow    synthesis to routing on sky130hd in build/flow (ORFS's files under build/flow/orfs),
#           then route_drc_violations, antenna_violations and the setup and hold slacks of the
#           routed design at the slow and fast Liberty corners, one "name = number" a line

FLOW_PYTHON ?= python3

.PHONY: flow
flow:
	@mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(FLOW_PYTHON) flow/bench.py
