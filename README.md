# soarcode: sar5, a 5-bit 2.4 MS/s SAR ADC hard macro on SKY130

sar5 is a 5-bit, 2.4 MS/s charge-redistribution successive-approximation ADC for the I or Q
baseband of an 868/915 MHz IEEE 802.15.4 BPSK receiver; a receiver chip carries two. It
converts 0.6 .. 1.2 V (Vrefn .. Vrefp, 18.75 mV a code) from a 19.2 MHz clock, eight clocks a
conversion, on 1.8 V devices of sky130A. The comparator's inputs are the array's top plate
and a replica node of equal capacitance, released from Vrefn by matched switches on the same
edge, so the comparator's evaluation kick and the switches' charge injection are common mode.

```
 vin --1k--[slice x6: input NMOS | split-gate driver from vrefp/vrefn]--b4..b0,bd
   [boot: g = vin + 0.91 vdda while tracking]--> the six input NMOS gates
                                                                     |
                              [array 16,8,4,2,1,1 x Cu]--------------+--> top (Vx) --+
                              [replica 32 Cu, plates on rb]----------+--> ref -------+
      vrefn --[slice x6, the bits' weights; their own boot on vrefn]--> rb              |
 vrefn --[topsw: two matched TGs, trk_top]--> top, ref                                |
                          [comp: StrongARM, PMOS pair, inn = top, inp = ref, SR latch]-- cmp
 clk --> [sar5_ctrl: phase, SAR, tmode, sleep, reset] --> trk_top, trk_in, s[4:0], cmp_clk
                                                     --> d[4:0], eoc, tcmp
```

## Results

The datasheet, doc/datasheet.md, has every row with its figure, source and run, the pins,
the timing, the input switch and its bootstrap, the power split, the area and the plots. In
short:

| row | limit | figure (tt / ss_cold / ff_hot) | source | run |
|---|---|---|---|---|
| function_typ: staircase (64 levels converted 0, 63, 1, 62, ...), worst code error | at most 1 code | 0 (tt) | extracted | T |
| function_corners | at most 1 code | 0 / 0 / 0 | extracted | T |
| missing_codes on the staircase | 0 | 0 / 0 / 0 | extracted | T |
| first_transition: 0 -> 1 minus Vrefn + 1 LSB, mean -/+ 3 sigma, 10 samples | -1 .. +1 LSB | -0.63 .. +0.40 / -0.53 .. +0.36 / -0.74 .. +0.47 | extracted | T |
| dnl: worst \|DNL\|, fine ramp, worst of 10 seeds | at most 0.5 LSB | 0.062 / 0.032 / 0.063 | model | T |
| inl: worst \|INL\|, terminal-based | at most 0.5 LSB | 0.062 / 0.039 / 0.047 | model | T |
| enob at 581.25 kHz, -0.5 dBFS, nominal | at least 4.5 bits | 4.844 / 4.838 / 4.844 | model | T |
| enob_stretch | at least 4.8 bits | the same: met at every corner (stretch, gates nothing) | model | T |
| model_agreement: the model's 15 -> 16 transition minus the transistors' | -0.2 .. +0.2 LSB | +0.004 / +0.020 / +0.004 | model, extracted | T |
| power: vdda + vddd + vrefp + vrefn, 2.4 MS/s, the sine | at most 150 uW (stretch 100) | 61.1 (tt) | extracted, gate-level controller | T |
| sleep_current: sleep high, clock running, the four supplies over 16 clocks after the park | at most 3 uA | 0.720 / 0.630 / 1.366 uA; the wake conversion right at each | extracted, gate-level controller | T |
| tmode_code1 / _code16 / _code31 | -0.25 .. +0.25 LSB | 0.00 / 0.00 / 0.00 (tt) | extracted | T |
| logic_bench: failed checks of 54289 | 0 | 0 | RTL and model | T |
| logic_reset: outputs unknown after reset, Icarus | 0 | 0 | RTL | T |
| flow_route / flow_antenna | 0 / 0 | 0 / 0 | stock ORFS, sky130hd | T |
| flow setup / hold slack, slow Liberty, 5 % derate | at least 0 ns | 3.668 / 0.440 | stock ORFS, routed | T |
| flow setup / hold slack, fast Liberty, 5 % derate | at least 0 ns | 4.601 / 0.109 | stock ORFS, routed | T |

Run T (2026-12-27): `.ci/run` on a clean clone of commit be80bb6, whose `make test` runs
`signoff run signoff/sar5_core.toml` and `signoff run signoff/soarcode.toml` whole on the
converter with its bootstrapped input switch drawn in the core: the drawn core's C-only
extraction, every kit sky130_fd_sc_hd cell (the controller's and the interface and clock
buffers) as its layout in the kit extracted by Magic (C only, with its junction areas and
inner wiring), the model on block runs of it, the controller's RTL with its kit clock gate,
and its flow. Both verdicts are `SIGNOFF PASS`: 21 of 21 rows met, the two stretch rows met,
every planted fault caught. The commits after be80bb6 change documents and records only.

The bootstrapped input switch, outside the rows (doc/datasheet.md, Input switch and
bootstrap; make blocks, make devices, make wake, make sine):

| figure | tt / ss_cold / ff_hot | source | record |
|---|---|---|---|
| the switches' gate-source voltage while tracking, vin 0.6 .. 1.2 V | 1.664 .. 1.679 / 1.516 .. 1.529 / 1.793 .. 1.815 V | schematic (the leaf cells) | runs/blocks_*.txt (blk_slice), commit d66aab7 |
| the array's effective input lag spread over 0.6 .. 1.2 V inside the extracted core (0.3 ns at ss_cold the goal; 0.87 ns at ss_cold with the transmission gate) | 0.0019 / 0.0064 / 0.0008 ns | extracted | runs/blocks_*.txt (blk_lag), commit d66aab7 |
| the floating top plate's droop over c2 .. c7 (0.05 LSB the goal at ff_hot) | 0.0004 / 0.0003 / 0.0005 LSB | extracted | runs/blocks_*.txt (blk_droop), commit d66aab7 |
| device voltages against design review R16 at ff_hot: breaches | 0 (settled 1.980 V at worst; gate-bulk 3.00 V only with the channel on) | extracted, controller through d_cosim | runs/devices.txt, commit d66aab7 |
| the first conversion out of a park begun with every node discharged (R17): code error | 0 / 0 / 0 | extracted, gate-level controller | runs/wake.txt, commit 84e0ec5 |
| a period of the sine on transistors at ss_cold: codes one off the ideal / the model differing | 14 / 5 of 128 | extracted and model | runs/sine_ss_cold.txt, commit 19bbf52 |

The block, device and sine runs in this table (commits d66aab7 and 19bbf52) took the kit
cells that they hold (the core's interface and clock buffers) from the kit's SPICE netlists,
which carry no junction areas or wiring; the wake run (commit 84e0ec5) and every bench of the
sign-off take every kit cell as its extracted layout.

CI repeats all of it on every landing and prints it, with the five planted faults of this
configuration (tests/faults/), each aimed at a short row (run T's figures): the s1 and s0
interface buffers swapped (tmode_code1 reads +1.008 LSB: two searches at tt), one b3 unit
drawn on the dummy (enob 4.152 .. 4.161 bits: three model runs), tcmp's slot counted from the
wrong end (logic_bench, 1792 failed checks), the sequencer's flops left on the free-running
clock (sleep_current 11.66 .. 16.09 uA: three sleep runs) and the bootstrap's sampling device
drawn with its drain on vss (function_typ, 7 codes off: one staircase at tt). The sixth, in
signoff/sar5_core.toml, moves an MSB unit to b3.

What it costs (runs/ci_budget.txt, made by scripts/ci_budget.py from run T's own run folders):
`.ci/run` took 2366 s (39 min) on this machine's 8 cores, `make test` nearly all of it; the
sign-off's CPU in all was 181.3 CPU-minutes (limit 200, so that a 2-core machine finishes
within CI's 120 minutes). The sleep row and its planted fault are the part that grew: 17.8
and 16.9 CPU-minutes, each run about 356 s of CPU with every kit cell extracted. The
machine's speed varies by 10 to 42 % a bench from run to run (doc/failures.md F39), so the
margin to 200 is thin. Every bench prints a cost line (conversions, transients, CPU) that the
table reads.

The drawn core alone, `signoff run signoff/sar5_core.toml` in run T: `SIGNOFF PASS` (DRC,
LVS, extraction, the trip16 row at three corners, and its planted layout fault caught).

| sar5_core | figure |
|---|---|
| DRC: KLayout deck and Magic's full rules | 0 errors |
| LVS: Magic extraction against src/sar5_core.spice over the leaf netlists, netgen | matched |
| trip16: first comparison (S = 10000) minus Vrefn + 16 LSB, extracted core alone | -0.038 / -0.032 / -0.044 LSB at tt / ss_cold / ff_hot (limit -0.5 .. +0.5) |
| area (signoff's sar5_core.area_um2, run T) | 14019 um2, 106.7 x 131.4 um (the plan's budget is 10000 um2; the array alone is 8055 um2) |
| top and ref wiring (C only; the 32 MIM units each come on top) | 120.296 fF and 120.281 fF (runs/r12_extraction.txt) |

![sar5_core](doc/sar5_core.png)

Only `SIGNOFF PASS` is signed off: the verdict is the last line of `signoff run`, and CI prints
it for each configuration. signoff/pending is empty: every row, cell and fault of the
specification is built. Open findings outside the rows are in doc/design_review.rst (R15,
R18, R19: the macro drawn whole, a later part).

## Use

    make typ     # the whole converter on transistors at tt, 1.8 V, 27 C, controller through d_cosim,
                 # on a staircase of half-LSB steps: prints code_error_max, missing_codes, nonmonotonic
    make test    # signoff run on each configuration in signoff/, with the measurement code's
                 # tests and the controller's Icarus tests beside it (their log printed after):
                 # 39 min on this machine's 8 cores in run T (181 CPU-minutes; about 91 min on 2
                 # cores by that count, not run there); each signoff run's CPU goes to
                 # build/signoff/NAME.cpu

Other targets: `make tmode CODE=N` (test-mode trip point of code N against the normal-mode
transition; with NORMAL=1 the normal-mode transition alone), `make first` (CORNER=tt,
ss_cold or ff_hot, ten samples), `make power` (benches/power.py: the two halves of
benches/power.cir at once), `make sleep CORNER=C` (the sleep row's bench:
the four supplies parked with the clock running, then the wake conversion), and, outside CI,
with their records in runs/: `make park CORNER=C` (each device's and kit cell's parked
current, the clock stopped and running: runs/sleep_leakage.txt, runs/sleep_clocked.txt), `make extremes CORNER=C`
(conversions at the absolute-maximum input's ends, every core device's terminal voltages,
the references' peak current and charge: runs/extremes.txt), `make devices CORNER=C`
(every core device's gate-source, gate-drain, drain-source, gate-bulk and junction voltages
over a full-scale sine and at the absolute maximum input's ends, judged by design review R16;
SCHEMATIC=1 runs the core's schematic: runs/devices.txt), `make wake` (the first conversion
out of a park that began with every node discharged, every corner: runs/wake.txt),
`make corners` (the staircase at tt, ss_cold and ff_hot, nominal and three fixed mismatch
seeds each), `make blocks CORNER=C` (the block benches: comparator, noise in the time domain,
the slices on their bootstrap, the input lag in the core, settling, top switch, the top plate's
droop, array), `make crossings` (each block bench at the six crossings of
benches/targets.toml), `make steps CORNER=C` (the step sequence of design review R10),
`make sine CORNER=C` (one period of 128 conversions of the 581.25 kHz sine on transistors,
against the model's codes for the same samples), `make model CORNER=C` (the model bench at a
corner; SAMPLES=N adds N mismatch seeds, each on the fine ramp alone), `make lin` and `make fft` (DNL and INL a code, and the
spectrum, from the last model run at CORNER), `make logic` (the controller's bench around the
model and its reset test), `make flow` (the stock OpenROAD flow on the controller, six figures)
and `make layout` (draw, DRC, LVS and extraction through signoff, the staircase on the
extracted core at tt, the layout's PNG). The datasheet's plots: scripts/datasheet_plots.py
(matplotlib) on a model run's records. The build steps: `make netlists` (xschem netlists of the leaf
cells), `make cosim` (the controller compiled for d_cosim), `make gates` (Yosys synthesis onto
sky130_fd_sc_hd and the gate-level top), `make layout-gds` (Magic draws the core).

Needs, as installed on the build machine: ngspice 45 with d_cosim and Icarus's libvvp,
xschem, Magic, Icarus Verilog 13 (the model and its benches need it; version 12 rejects them),
Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy (the
spectrum), KLayout's Python module and matplotlib for the datasheet's pictures only, the
sky130A kit under `PDK_ROOT`, and `signoff`,
the sign-off command this project is judged by (`signoff help`). `signoff run` prints the
verdict on its last line; only `SIGNOFF PASS` is signed off.

## Layout of the sources

| path | what |
|---|---|
| cells/sar5_array.sch | 32 unit cap_mim_m3_1 (16, 8, 4, 2, 1, terminating dummy), 32-unit replica, 36 edge dummies; typed out by scripts/gen_array_sch.py |
| cells/sar5_slice.sch | one bit's input NMOS switch (its gate on a bootstrap) and split-gate driver; parameter wt, the bit's weight |
| cells/sar5_boot.sch | the input switches' bootstrap: a 0.53 pF MIM charged to vdda in hold, put between the input and the switches' gate while tracking; split pull-down of the boosted gate |
| cells/sar5_topsw.sch | two matched low-Vt TGs holding top and ref at vrefn |
| cells/sar5_comp.sch | StrongARM, clocked PMOS tail, PMOS input pair, NOR SR latch, output buffer |
| src/sar5_core.spice | array, six bit slices, the replica's six slices, two bootstraps (the bits' on vin, the replica's on vrefn), topsw, comparator (hand-written); its wiring comes from the drawn core's extraction |
| layout/sar5_core.tcl | Magic script that draws sar5_core from the block procs beside it (sar5_array.tcl, sar5_slice.tcl, sar5_boot.tcl, sar5_topsw.tcl, sar5_comp.tcl) with the kit's device generators; doc/sar5_core.png (scripts/layout_png.py) |
| src/sar5_adc_cosim.spice | the macro: core, kit buffers, clock buffer, controller through d_cosim on Icarus |
| src/sar5_adc_gates.spice | the macro with the controller as its synthesised netlist (generated by `make gates`) |
| rtl/sar5_ctrl.sv | the SAR controller, synthesisable SystemVerilog, with one kit clock gate (sky130_fd_sc_hd__dlclkp_1) that stops its flops while parked |
| model/ | sar5_model.sv, the real-number model of sar5_core (architecture section 6), and tb_model.sv, the controller's RTL driving it on the fine ramp and the sine |
| flow/ | the stock OpenROAD-flow-scripts on the controller (run.sh, config.mk, the SDC, the post-CTS repair) and the flow bench (bench.py, sta.tcl) |
| benches/ | staircase, steps, sine, sleep and wake (typed out by scripts/gen_conv_decks.py), search.py (first, tmode: bisection steered by the converter's own codes, 8 conversions after the reset, in ngspice's control loop), stimuli.py (the sources, the macro instance, its pin loads and the step control that every converter deck shares), power.py with power.cir (its two halves at once), core_trip16, blk_* block benches (blk_noise.py: the comparator's noise in the time domain), model.py (model and agree), logic.py, park_leak.py (the parked current device by device), extremes.py (the absolute-maximum input), devices.py (every core device's terminal voltages against design review R16) with coredevs.py (the core's devices read through its hierarchy, and the run they share); targets.toml for the runs outside CI |
| tools/ | staircase.py (code error, missing codes, monotonicity), lin.py (DNL, INL, missing codes on a fine ramp), fft.py (SNDR, SFDR, ENOB), probit.py (the noise bench's Gaussian fit to its decisions), records.py (what they share), netcap.py (a net's extracted wiring capacitance), cost.py (the cost line every bench prints), stress.py (terminal-pair voltages, their excursions, the channel's state, junction bias, from an ngspice raw file) |
| tests/ | pytest cases of the tools, the flow bench's readers, the searches (on an ideal bench-side quantizer, tests/cases/ideal_quantizer.spice) and the cost table, the controller's Icarus benches (tests/rtl/, tests/logic/), the model's ideal parameters (tests/cases/), planted faults (tests/faults/) |
| signoff/ | the two sign-off configurations (soarcode: the converter; sar5_core: the drawn core alone), the locked limits, the pending list |
| runs/ | records of the targets outside CI, each naming its commit and source |
| doc/ | datasheet.md with its plots, failures.md (design failures met, cause and fix), design_review.rst (the design review's findings, each with the test or run that closes it) |
