# sar5_ctrl on sky130_fd_sc_hd through the stock OpenROAD-flow-scripts.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (flow/run.sh passes it); DESIGN_DIR is
# then this folder, and every path below counts from it, so a copy of the project runs as is.

export DESIGN_NAME = sar5_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar5_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/sar5_ctrl.sdc
# The RTL is SystemVerilog (always_ff, logic, an automatic function): Yosys's built-in
# read_slang reads it, not read_verilog.
export SYNTH_HDL_FRONTEND = slang
# ORFS reads ABC's delay target (ps) from the SDC's text; there the period is a Tcl
# variable in ns, so the target is given here: 52.083 ns.
export ABC_CLOCK_PERIOD_IN_PS = 52083

# Floorplan: 29 flops and about 100 gates, 1,440 um2 of cells after synthesis. At 40% the
# core is about 60 um square: room for the 25 pins on its edges and for two met4 and two
# met5 straps of the platform's grid (27 um pitch).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Timing corners: the stock flow repairs one corner unless it is given both. Slow is
# ss 1.60 V 100 C, beyond the specification's 1.62 V and 85 C; fast is ff 1.95 V -40 C,
# the kit's ff Liberty at its highest supply (it has none at 1.98 V). They are the two
# that signoff times sky130hd at. LIB_FILES (the platform's tt) stays for synthesis.
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.1 ns above zero: the flow times with the global route's estimate,
# the bench with the routed extraction at each corner alone.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# The SDC's port budgets count from the clock's mean arrival at the registers, known
# only once the tree is built: CTS skips its own repair, and post_cts.tcl reads the SDC
# again (SDC_FILE is unset in that step, so its path goes under a name of its own) and
# then repairs setup and hold.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SAR5_CTRL_SDC = $(DESIGN_DIR)/sar5_ctrl.sdc

# The run time is bounded by the steps' own counts, not by a clock: global-route
# congestion iterations, detailed-route iterations and antenna-repair rounds.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -verbose
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# The tie cell conb_1 gets a free site on each side at every legalisation.
export PRE_DETAIL_PLACE_TCL  = $(DESIGN_DIR)/conb_padding.tcl
export PRE_CTS_TCL           = $(DESIGN_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(DESIGN_DIR)/conb_padding.tcl
