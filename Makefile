# soarcode: sar5, a 5-bit 2.4 MS/s charge-redistribution SAR ADC hard macro on SKY130.
#   make typ            the whole converter on transistors at tt, staircase figures
#   make corners        the staircase at every corner, nominal and three fixed mismatch seeds (runs/corners.txt)
#   make blocks CORNER=C  the block benches at a corner (runs/blocks_C.txt)
#   make crossings      each block bench once at the six crossings (runs/crossings.txt)
#   make steps CORNER=C the step sequence of design review R10 (runs/steps_C.txt)
#   make extremes      conversions at the ends of the absolute-maximum input, every corner (runs/extremes.txt)
#   make devices CORNER=C  every core device's terminal voltages against design review R16 (runs/devices.txt;
#                       SCHEMATIC=1: sar5_core from its schematic)
#   make wake          the first conversion out of a park begun discharged (R17), every corner (runs/wake.txt)
#   make sine CORNER=C  one period of the sine on transistors, 128 codes, against the model's (runs/sine_C.txt)
#   make model CORNER=C the model bench at a corner (SAMPLES=N: with N mismatch seeds)
#   make lin / fft      DNL and INL a code / the spectrum, from the last model run at CORNER
#   make flow           the stock OpenROAD flow on the controller (mk/flow.mk)
#   make logic          the controller's bench around the model and its reset test
#   make sleep CORNER=C parked with the clock running: total_ua and each supply, the wake conversion
#   make park CORNER=C  each device's and kit cell's share of the parked current (clock stopped, running)
#   make tmode CODE=N   test-mode trip point of code N against the normal-mode transition (NORMAL=1: normal only)
#   make test           the measurement code's tests, then signoff run on each configuration
#   make layout         draw the core, DRC, LVS, extraction, staircase on it at tt, layout PNG
#   make netlists cosim gates layout-gds    the build steps, from source
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := sar5_array sar5_slice sar5_boot sar5_topsw sar5_comp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim gates build typ corners tmode first power sleep park test pytest signoff clean
.PHONY: blocks crossings steps sine decks layout layout-gds model lin fft extremes devices wake
all: build

include mk/logic.mk
include mk/logicbench.mk
include mk/flow.mk

# ---- leaf netlists from the xschem schematics, one xschem at a time (xschem runs started
#      together contend for its TCP port and can exit with no netlist)
netlists: $(NETLISTS)
.NOTPARALLEL: netlists
cells/sar5_array.sch: scripts/gen_array_sch.py
	$(PYTHON) $< > $@
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ---- the two top levels
cosim: netlists ctrl-vvp
gates: netlists src/sar5_adc_gates.spice
# generated, committed with its generator; remade from the synthesised controller
src/sar5_adc_gates.spice: scripts/gen_adc_gates.py src/sar5_adc_cosim.spice build/ctrl/sar5_ctrl_gates.spice
	$(PYTHON) scripts/gen_adc_gates.py src/sar5_adc_cosim.spice build/ctrl/sar5_ctrl_gates.spice > $@.tmp
	mv $@.tmp $@

# ---- the drawn core: Magic draws it (layout/sar5_core.tcl with the block procs beside it);
#      its schematic for LVS is the hand-written core over the leaf netlists, in one file
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout-gds: build/layout/sar5_core.gds build/netlist/sar5_core.spice
build/layout/sar5_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sar5_core.tcl > magic.log 2>&1 < /dev/null; \
	  if grep -E '^Error|Error parsing' magic.log; then tail -20 magic.log; exit 1; fi
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
build/netlist/sar5_core.spice: $(NETLISTS) src/sar5_core.spice
	{ echo "* sar5_core with its leaf cells, for LVS: made by make from build/netlist/*.spice and src/sar5_core.spice"; \
	  cat $(NETLISTS) src/sar5_core.spice; } > $@

build: cosim gates layout-gds

# ---- benches (signoff sim prints every figure a bench prints; kit models loaded fast)
CORNER ?= tt
typ: build
	signoff sim signoff/soarcode.toml staircase --corner tt
# nominal and three fixed mismatch seeds at each corner; the table keeps misses too
corners: build
	@mkdir -p runs
	{ echo "# make corners: staircase (benches/staircase.cir, converted 0, 63, 1, 62, ...), sar5_core extracted"; \
	  echo "# commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)$$(git diff --quiet -- . ':!runs' 2>/dev/null || echo '+changes'), $$(date -u +%Y-%m-%d)"; \
	  echo "# corner run code_error_max missing_codes nonmonotonic"; } > build/corners.txt
	rc=0; for c in tt ss_cold ff_hot; do for n in 0 3; do \
	  signoff sim signoff/soarcode.toml staircase --corner $$c --samples $$n > build/corners_$$c_$$n.log 2>&1 || rc=1; \
	  for d in build/signoff/soarcode.sim.staircase/spec/staircase/$$c*; do \
	    f=$$(grep -E '^(code_error_max|missing_codes|nonmonotonic) = ' $$d/run.log | awk '{printf "%s ", $$3}'); \
	    echo "$$c $$(basename $$d) $${f:-FAILED: see the run log}" >> build/corners.txt; done; done; done; \
	cp build/corners.txt runs/corners.txt; cat runs/corners.txt; exit $$rc
CODE ?= 16
ifdef NORMAL
# the normal-mode CODE-1 -> CODE transition alone: the tmode rows then have no diff_lsb and
# signoff sim reports them unmeasured, so the target passes on the printed normal_lsb
tmode: build
	-SAR5_NORMAL_ONLY=1 signoff sim signoff/soarcode.toml tmode --corner tt --at code=$(CODE) > build/tmode_$(CODE).log 2>&1
	@cat build/tmode_$(CODE).log
	@grep -E 'normal_lsb=' build/tmode_$(CODE).log > /dev/null || { echo "tmode: no normal_lsb figure"; exit 1; }
else
tmode: build
	signoff sim signoff/soarcode.toml tmode --corner tt --at code=$(CODE)
endif
first: build
	signoff sim signoff/soarcode.toml first --corner $(CORNER)
power: build
	signoff sim signoff/soarcode.toml power --corner tt
# parked with the clock running: the supplies' mean currents, then the wake conversion
sleep: build
	signoff sim signoff/soarcode.toml sleep --corner $(CORNER)
# where the parked current goes, device by device and cell by cell (benches/park_leak.py),
# the clock stopped after the park (park_leak) or running (park_clocked)
park: build
	signoff sim benches/targets.toml park_leak --corner $(CORNER)
	signoff sim benches/targets.toml park_clocked --corner $(CORNER)

# ---- block benches and converter runs outside CI (benches/targets.toml; records in runs/)
RUNHDR = echo "\# commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)$$(git diff --quiet -- . ':!runs' 2>/dev/null || echo '+changes'), $$(date -u +%Y-%m-%d); sar5_core as drawn and extracted (C only), blk_slice on the leaf schematic, blk_itop and blk_noise on the top switch and comparator as drawn alone"
BLOCKS  := blk_slice blk_lag blk_settle blk_topsw blk_droop blk_itop blk_noise
MBLOCKS := blk_comp blk_array
CROSSINGS := x_ss_1v62_m40,x_ff_1v62_85,x_ss_1v62_85,x_ff_1v98_m40,x_ss_rc_low,x_ff_rc_high
blocks: build
	@mkdir -p runs
	{ echo "# make blocks CORNER=$(CORNER): block benches (benches/blk_*.cir) through signoff sim"; $(RUNHDR); \
	  echo "# bench corner run figure value; blk_comp and blk_array with three fixed mismatch seeds"; } > build/blocks.txt
	rc=0; $(PYTHON) scripts/blocks.py $(CORNER) $(BLOCKS) >> build/blocks.txt || rc=1; \
	$(PYTHON) scripts/blocks.py $(CORNER) --samples 3 $(MBLOCKS) >> build/blocks.txt || rc=1; \
	cp build/blocks.txt runs/blocks_$(CORNER).txt; grep -E 'OVER|^#' runs/blocks_$(CORNER).txt; exit $$rc
crossings: build
	@mkdir -p runs
	{ echo "# make crossings: each block bench once at the crossings of benches/targets.toml"; $(RUNHDR); \
	  echo "# bench corner run figure value"; } > build/crossings.txt
	rc=0; $(PYTHON) scripts/blocks.py $(CROSSINGS) $(BLOCKS) $(MBLOCKS) >> build/crossings.txt || rc=1; \
	cp build/crossings.txt runs/crossings.txt; grep -E 'OVER|^#' runs/crossings.txt; exit $$rc
steps: build
	@mkdir -p runs
	rc=0; signoff sim benches/targets.toml steps --corner $(CORNER) > build/steps.log 2>&1 || rc=1; \
	{ echo "# make steps CORNER=$(CORNER): benches/steps.cir, the step sequence of design review R10"; $(RUNHDR); \
	  grep -hE '^(conversion|code_error_max|eoc_misaligned)' build/signoff/targets.sim.steps/spec/steps/$(CORNER)/run.log \
	  || echo "FAILED: no figures; see build/steps.log"; } > runs/steps_$(CORNER).txt; cat runs/steps_$(CORNER).txt; exit $$rc
# conversions at the ends of the absolute-maximum input at each corner (benches/extremes.py):
# every core device's terminal voltages, the next in-range conversion, the references' peak
# current and charge a conversion (runs/extremes.txt)
EXTDIR = build/signoff/targets.sim.extremes/spec/extremes
extremes: build
	@mkdir -p runs
	{ echo "# make extremes: benches/extremes.py through signoff sim benches/targets.toml, sar5_adc (cosim) with sar5_core extracted (C only)"; \
	  echo "# commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)$$(git diff --quiet -- . ':!runs' 2>/dev/null || echo '+changes'), $$(date -u +%Y-%m-%d)"; } > build/extremes.txt
	rc=0; for c in tt ss_cold ff_hot; do \
	  signoff sim benches/targets.toml extremes --corner $$c > build/extremes_$$c.log 2>&1 || rc=1; \
	  echo "## $$c" >> build/extremes.txt; \
	  grep -hE '^(# simulated|# cost|conversion |terminal |over |[a-z_]+ = )' $(EXTDIR)/$$c/command.log >> build/extremes.txt \
	  || echo "FAILED: no figures; see build/extremes_$$c.log" >> build/extremes.txt; done; \
	cp build/extremes.txt runs/extremes.txt; grep -E '^(##|code_error|settled_over|edge_over|vref)' runs/extremes.txt; exit $$rc
# every core device's terminal voltages over a full-scale sine and at both ends of the
# absolute-maximum input, judged by design review R16 (benches/devices.py; runs/devices.txt):
# sar5_core as drawn and extracted, or with SCHEMATIC=1 its schematic (signoff sim --schematic)
DEVDIR = build/signoff/targets.sim.devices/spec/devices/$(CORNER)
ifdef SCHEMATIC
DEVFLAG = --schematic
DEVCORE = sar5_core from its schematic (signoff sim --schematic)
else
DEVCORE = sar5_core as drawn and extracted (C only)
endif
devices: build
	@mkdir -p runs
	rc=0; signoff sim benches/targets.toml devices --corner $(CORNER) $(DEVFLAG) > build/devices.log 2>&1 || rc=1; \
	{ echo "# make devices CORNER=$(CORNER)$(if $(SCHEMATIC), SCHEMATIC=1): benches/devices.py through signoff sim benches/targets.toml, $(DEVCORE)"; \
	  echo "# commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)$$(git diff --quiet -- . ':!runs' 2>/dev/null || echo '+changes'), $$(date -u +%Y-%m-%d); bench exit $$rc"; \
	  grep -hE '^(# simulated|# rule|# cost|# no |conversion |device |kit output |well |closest|breach|[a-z_]+ = )' $(DEVDIR)/command.log \
	  || echo "FAILED: no figures; see build/devices.log"; } > build/devices.txt; \
	cp build/devices.txt runs/devices.txt; grep -vE '^(device|conversion) ' runs/devices.txt; exit $$rc
# the first conversion out of a park that began with every node discharged (design review R17;
# benches/wake.cir), every corner (runs/wake.txt)
WAKEDIR = build/signoff/targets.sim.wake/spec/wake
wake: build
	@mkdir -p runs
	{ echo "# make wake: benches/wake.cir through signoff sim benches/targets.toml, sar5_adc gate-level with sar5_core extracted (C only)"; \
	  echo "# commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)$$(git diff --quiet -- . ':!runs' 2>/dev/null || echo '+changes'), $$(date -u +%Y-%m-%d)"; } > build/wake.txt
	rc=0; for c in tt ss_cold ff_hot; do \
	  signoff sim benches/targets.toml wake --corner $$c > build/wake_$$c.log 2>&1 || rc=1; \
	  echo "## $$c" >> build/wake.txt; \
	  grep -hE '^(# simulated|# park|# wake|# cost|[a-z_]+ = )' $(WAKEDIR)/$$c/run.log >> build/wake.txt \
	  || echo "FAILED: no figures; see build/wake_$$c.log" >> build/wake.txt; \
	  grep -q '^wake_code_error = 0' $(WAKEDIR)/$$c/run.log || rc=1; done; \
	cp build/wake.txt runs/wake.txt; grep -E '^(##|wake_code_error|start_ok|park_ok)' runs/wake.txt; exit $$rc
# one period on transistors (benches/sine.cir) and the model's codes for the same samples
SINEDIR = build/signoff/targets.sim
sine: build
	@mkdir -p runs
	rc=0; signoff sim benches/targets.toml sine --corner $(CORNER) > build/sine.log 2>&1 || rc=1; \
	signoff sim benches/targets.toml model_sine --corner $(CORNER) > build/model_sine.log 2>&1 || rc=1; \
	{ echo "# make sine CORNER=$(CORNER): benches/sine.cir, 128 conversions of the 581.25 kHz -0.5 dBFS sine on transistors,"; \
	  echo "# and the model (benches/model.py sine128: block runs at $(CORNER), then model/sar5_model.sv) on the same samples"; $(RUNHDR); \
	  grep -h '^#' $(SINEDIR).model_sine/spec/model_sine/$(CORNER)/command.log 2>/dev/null; \
	  $(PYTHON) scripts/sine_compare.py $(SINEDIR).sine/spec/sine/$(CORNER)/run.log \
	    $(SINEDIR).model_sine/spec/model_sine/$(CORNER)/command.log \
	  || echo "FAILED: no comparison; see build/sine.log and build/model_sine.log"; } > runs/sine_$(CORNER).txt; \
	tail -4 runs/sine_$(CORNER).txt; exit $$rc
# the model at a corner, nominal (SAMPLES=N: N mismatch seeds too, each on the fine ramp alone): the fine ramp and the sine
SAMPLES ?= 0
MODELDIR = build/signoff/soarcode.sim.model/spec/model/$(CORNER)
model: build
	signoff sim signoff/soarcode.toml model --corner $(CORNER) --samples $(SAMPLES)
# the nominal model run's records at CORNER, measured again: DNL and INL a code, the spectrum
lin:
	$(PYTHON) tools/lin.py $(MODELDIR)/ramp.txt --csv build/lin_$(CORNER).csv && cat build/lin_$(CORNER).csv
fft:
	$(PYTHON) tools/fft.py $(MODELDIR)/sine.txt --csv build/fft_$(CORNER).csv
# the generated converter decks, from their generator
decks: benches/staircase.cir benches/steps.cir benches/sine.cir benches/sleep.cir benches/wake.cir
benches/staircase.cir benches/steps.cir benches/sine.cir benches/sleep.cir benches/wake.cir: scripts/gen_conv_decks.py benches/stimuli.py tools/staircase.py tools/cost.py
	$(PYTHON) $< $(basename $(notdir $@)) > $@

# ---- layout: DRC (Magic full rules, KLayout deck), LVS, C-only extraction through signoff;
#      the staircase on the extracted core at tt; the layout's PNG for the datasheet
layout: build
	signoff run signoff/sar5_core.toml --only drawn
	signoff extract signoff/sar5_core.toml sar5_core
	signoff sim signoff/soarcode.toml staircase --corner tt
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/sar5_core.gds doc/sar5_core.png 700

# ---- tests: measurement code and the controller's Icarus tests, and beside them the sign-off on
#      each configuration; each signoff run's CPU (all its children) goes to
#      build/signoff/NAME.cpu, which scripts/ci_budget.py tabulates. The tests (about 1.5 min
#      of one core) run in the background while the sign-off runs, their log printed after it;
#      make test fails when either fails.
pytest:
	$(PYTHON) -m pytest -q tests
test: build
	@$(MAKE) --no-print-directory pytest rtl-test gates-test PYTHON="$(PYTHON)" > build/tests.log 2>&1 & tp=$$!; \
	rs=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; s=$$(date +%s); \
	  $(PYTHON) scripts/ci_budget.py timed build/signoff/$$(basename $$c .toml).cpu signoff run $$c; rc=$$?; \
	  echo "== signoff run $$c: wall time $$(( $$(date +%s) - s )) s, CPU $$(cat build/signoff/$$(basename $$c .toml).cpu), exit $$rc"; \
	  [ $$rc -eq 0 ] || { rs=$$rc; break; }; done; \
	wait $$tp; rt=$$?; \
	echo "== make pytest rtl-test gates-test (run beside the sign-off): exit $$rt"; cat build/tests.log; \
	[ $$rt -eq 0 ] || exit $$rt; exit $$rs

clean:
	rm -rf build
