# Digital sequencer of the SAR ADC: RTL tests, synthesis onto
# sky130_fd_sc_hd, gate-level tests and the transistor-level netlist.
# Included by the top Makefile; run from the repository root.
# PDK_ROOT and PDK (sky130A) come from the environment.
#
#   ctrl-vvp       build/ctrl/sar5_ctrl_cosim.vvp, the d_cosim model (Icarus)
#   rtl-test       self-checking bench on the RTL
#   synth          Yosys: build/ctrl/sar5_ctrl_syn.v and .json
#   gates-test     the same bench on the gate netlist with the kit's cell models
#   gates-netlist  build/ctrl/sar5_ctrl_gates.spice, a subcircuit of kit cells
#   cosim-smoke    ngspice + d_cosim + Icarus running the RTL
#   gates-smoke    ngspice running the gate netlist on transistors (about a minute)

CTRL_BUILD := build/ctrl
CTRL_RTL   := rtl/sar5_ctrl.sv
CTRL_TB    := tests/rtl/tb_sar5_ctrl.sv
HD_DIR      = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
HD_LIB      = $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE    = $(HD_DIR)/spice/sky130_fd_sc_hd.spice
HD_VLOG     = $(HD_DIR)/verilog/primitives.v $(HD_DIR)/verilog/sky130_fd_sc_hd.v
# The RTL instantiates one kit cell, the clock gate sky130_fd_sc_hd__dlclkp_1; every
# simulation of the RTL compiles the kit's own Verilog models in, functional and with no
# delay (UNIT_DELAY empty), as the RTL's zero-delay flops.
CTRL_CELLS  = -DFUNCTIONAL -DUNIT_DELAY= $(HD_VLOG)

IVERILOG   ?= iverilog
VVP        ?= vvp
YOSYS      ?= yosys
NGSPICE    ?= ngspice
PYTHON     ?= python3

# A test log passes only with a closing line "N passed, 0 failed", N > 0.
ctrl_check = grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(1) || \
             { echo "$(1): no passing summary line" >&2; exit 1; }
# The kit must be there before anything reads from it.
ctrl_need_pdk = test -n "$(PDK_ROOT)" -a -n "$(PDK)" -a -d "$(HD_DIR)" || \
                { echo "PDK_ROOT/PDK do not point to a kit with sky130_fd_sc_hd" >&2; exit 1; }

.PHONY: ctrl-vvp rtl-test synth gates-test gates-netlist cosim-smoke gates-smoke

$(CTRL_BUILD):
	mkdir -p $@

# ---------------------------------------------------------------- RTL
ctrl-vvp: $(CTRL_BUILD)/sar5_ctrl_cosim.vvp

# The wrapper goes first so that sar5_ctrl inherits its timescale.
$(CTRL_BUILD)/sar5_ctrl_cosim.vvp: rtl/sar5_ctrl_cosim.sv $(CTRL_RTL) | $(CTRL_BUILD)
	@$(ctrl_need_pdk)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sar5_ctrl_cosim -o $@ rtl/sar5_ctrl_cosim.sv $(CTRL_RTL) $(CTRL_CELLS)

$(CTRL_BUILD)/tb_rtl.vvp: $(CTRL_TB) $(CTRL_RTL) | $(CTRL_BUILD)
	@$(ctrl_need_pdk)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_sar5_ctrl -o $@ $(CTRL_TB) $(CTRL_RTL) $(CTRL_CELLS)

rtl-test: $(CTRL_BUILD)/tb_rtl.vvp
	$(VVP) -n $< > $(CTRL_BUILD)/rtl_test.log 2>&1 || { cat $(CTRL_BUILD)/rtl_test.log; exit 1; }
	cat $(CTRL_BUILD)/rtl_test.log
	$(call ctrl_check,$(CTRL_BUILD)/rtl_test.log)

# ---------------------------------------------------------- synthesis
synth: $(CTRL_BUILD)/sar5_ctrl_syn.v

$(CTRL_BUILD)/sar5_ctrl_syn.v $(CTRL_BUILD)/sar5_ctrl_syn.json &: scripts/synth_ctrl.ys $(CTRL_RTL) | $(CTRL_BUILD)
	@$(ctrl_need_pdk)
	ln -sfn $(HD_LIB) $(CTRL_BUILD)/hd_tt.lib
	TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_BUILD)/synth.log -s scripts/synth_ctrl.ys
	sed -n '/Printing statistics/,/Chip area/p' $(CTRL_BUILD)/synth.log | tail -n 45

# ---------------------------------------------------------- gate level
$(CTRL_BUILD)/tb_gates.vvp: $(CTRL_TB) $(CTRL_BUILD)/sar5_ctrl_syn.v
	@$(ctrl_need_pdk)
	$(IVERILOG) -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sar5_ctrl -o $@ \
	    $(CTRL_TB) $(CTRL_BUILD)/sar5_ctrl_syn.v $(HD_VLOG)

gates-test: $(CTRL_BUILD)/tb_gates.vvp
	$(VVP) -n $< > $(CTRL_BUILD)/gates_test.log 2>&1 || { cat $(CTRL_BUILD)/gates_test.log; exit 1; }
	cat $(CTRL_BUILD)/gates_test.log
	$(call ctrl_check,$(CTRL_BUILD)/gates_test.log)

gates-netlist: $(CTRL_BUILD)/sar5_ctrl_gates.spice

$(CTRL_BUILD)/sar5_ctrl_gates.spice: scripts/gates_netlist.py $(CTRL_BUILD)/sar5_ctrl_syn.json
	@$(ctrl_need_pdk)
	$(PYTHON) scripts/gates_netlist.py $(CTRL_BUILD)/sar5_ctrl_syn.json $(HD_SPICE) $@

# ------------------------------------------------------------- ngspice
# ngspice prints its progress to the log; the checks are the last lines.
cosim-smoke: tests/rtl/cosim_smoke.cir $(CTRL_BUILD)/sar5_ctrl_cosim.vvp
	timeout 300 $(NGSPICE) -b $< > $(CTRL_BUILD)/cosim_smoke.log 2>&1 || \
	    { tail -n 30 $(CTRL_BUILD)/cosim_smoke.log; exit 1; }
	grep -E '^(PASS|FAIL) |passed, .* failed$$' $(CTRL_BUILD)/cosim_smoke.log
	! grep -q 'mismatched XSPICE/co-simulator' $(CTRL_BUILD)/cosim_smoke.log
	$(call ctrl_check,$(CTRL_BUILD)/cosim_smoke.log)

# The deck reads the kit through the link build/ctrl/pdk; -D sets the
# kit's ngspice options (its libs.tech/combined/spinit) before parsing.
gates-smoke: tests/rtl/gates_smoke.cir $(CTRL_BUILD)/sar5_ctrl_gates.spice
	@$(ctrl_need_pdk)
	ln -sfn $(PDK_ROOT)/$(PDK) $(CTRL_BUILD)/pdk
	timeout 1800 $(NGSPICE) -b -D ngbehavior=hsa -D ng_nomodcheck $< > $(CTRL_BUILD)/gates_smoke.log 2>&1 || \
	    { tail -n 30 $(CTRL_BUILD)/gates_smoke.log; exit 1; }
	grep -E '^(PASS|FAIL) |passed, .* failed$$' $(CTRL_BUILD)/gates_smoke.log
	$(call ctrl_check,$(CTRL_BUILD)/gates_smoke.log)
