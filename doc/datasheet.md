# sar5 datasheet: 5-bit 2.4 MS/s SAR ADC hard macro on SKY130

The rows' figures come from run G, `.ci/run` on a clean clone of commit 2249ac6 (2026-12-26),
which runs the sign-off whole on the circuits and core drawing of commit 7b591c7 (unchanged
since) with the benches of that commit: searches by bisection, the converter decks' cheaper
step control and the cheaper model bench, each shown to move no figure beyond its resolution
(runs/search_control.txt, runs/conversion_cpu.txt, runs/model_cost.txt; before and after:
runs/readme_figures.txt). The model's parameter table and the plots are from the earlier runs
B and C (commit c730cf7), named where they stand. Every figure below names the run that made it and its source: **extracted** (the drawn core's C-only extraction,
kit cells as their SPICE netlists), **model** (model/sar5_model.sv on block runs of the
extracted core at the same corner and seed, driven by the controller's RTL) or **RTL / flow**.
Only `signoff run` ending `SIGNOFF PASS` signs a configuration off; the rows' sign-off is
`signoff run signoff/soarcode.toml` as CI runs it.

## What it is

sar5 converts one baseband channel (I or Q) of an 868/915 MHz IEEE 802.15.4 BPSK receiver:
5 bits, 2.4 MS/s from a 19.2 MHz clock (eight clocks a conversion), 0.6 .. 1.2 V input range
(Vrefn .. Vrefp, 18.75 mV an LSB), on 1.8 V devices of sky130A. A receiver carries two.

- Charge redistribution on one binary-weighted array of cap_mim_m3_1 units (16, 8, 4, 2, 1 and
  a terminating dummy, 53.0 fF a unit at tt), common centroid with a ring of dummies;
  top-plate sampling: the top plate is held at Vrefn by a transmission gate and released at
  the sampling instant, then the bottom plates leave Vin.
- Each bit's slice: an input transmission gate and a split-gate driver from Vrefp / Vrefn,
  widths scaled with the bit's weight.
- StrongARM comparator, clocked PMOS tail, low-Vt PMOS input pair (12 um2 a side), SR latch.
  Its reference input sits on a replica node of the top plate's capacitance, released by a
  matched switch on the same edge, so the kick and the switches' injection are common mode.
- SAR controller: synthesisable SystemVerilog (rtl/sar5_ctrl.sv) on sky130_fd_sc_hd, with
  asynchronous reset (synchronised release), sleep and a test mode that holds the DAC at
  tcode and brings the chosen comparison out on tcmp.
- No feedback amplifier and no self-biased block: there is no stability or start-up case.

## Pins

| pin | dir | what |
|---|---|---|
| vin | in, analog | input, 0.6 .. 1.2 V, from a source of up to 1 kOhm (the benches' source) |
| vrefp, vrefn | in, analog | references, 1.2 V and 0.6 V (the benches drive each through 50 Ohm) |
| clk | in | 19.2 MHz, 50 % duty; enters through a sky130_fd_sc_hd__clkbuf_2 on vddd |
| rst_n | in | asynchronous reset, active low; its release is synchronised (two flops) |
| sleep | in | asynchronous, synchronised (two flops); parks the converter, d and tcmp hold |
| tmode | in | test mode, latched at the start of c0 |
| tcode[4:0] | in | the DAC code in test mode, latched at the start of c0 |
| d[4:0] | out | the code, d[4] the MSB; valid while eoc is high |
| eoc | out | end of conversion: high during c7, one clock in eight |
| tcmp | out | test mode: the decision of comparison 4 - ctz(tcode) (tcode = 0: comparison 4); 0 in normal mode |
| vdda | supply | 1.8 V (1.62 .. 1.98 V): core and the core's interface buffers |
| vddd | supply | 1.8 V: controller, clock buffer and output buffers |
| vss | ground | |

## Timing: eight clocks a conversion

T = 52.08 ns (19.2 MHz). Clock cn starts with the rising edge at which the phase counter
becomes n (rtl/sar5_ctrl.sv, its header).

| clock | trk_in | trk_top | DAC (normal mode) | comparator | out |
|---|---|---|---|---|---|
| c0 | 1 (tracking) | 1 | 00000 | reset | tmode, tcode latched |
| c1 | 1 | 1, falls at c1's falling edge: the sampling instant | 00000 | reset | |
| c2 | 0 | 0 | 10000 | compares in the low half | |
| c3 | 0 | 0 | b4 1000 | compares | |
| c4 | 0 | 0 | b4 b3 100 | compares | |
| c5 | 0 | 0 | b4 b3 b2 10 | compares | |
| c6 | 0 | 0 | b4 b3 b2 b1 1 | compares | |
| c7 | 0 | 0, closes at c7's falling edge | b4 .. b0 | reset | d valid, eoc = 1 |

Each decision is taken at the rising edge that ends its comparison (26 ns of evaluation).
After reset (or sleep) is released, c0 begins at the third rising edge.
The input is sampled 1.5 T after c0 starts, with the input lag of the plates (2.2 .. 2.5 ns
at tt, blk_lag) and the top plate's own tracking error behind it: on a 1 mV/ns input the
model's sample is Vin about 3.4 ns earlier (tests/cases/model_ideal.params, a 2 ns lag).

## Rows of the specification

Limits are the specification's (the locked limits file); corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| function_typ: staircase, 64 levels converted 0, 63, 1, 62, ..., worst code error | at most 1 code | 0 | | | extracted | G |
| function_corners: the same | at most 1 code | 0 | 0 | 0 | extracted | G |
| missing_codes: codes never produced on the staircase | 0 | 0 | 0 | 0 | extracted | G |
| first_transition: 0 -> 1 minus Vrefn + 1 LSB, mean -/+ 3 sigma of 10 samples | -1 .. +1 LSB | -0.85 .. +0.58 | -0.83 .. +0.60 | -0.87 .. +0.56 | extracted | G |
| dnl: worst \|DNL\| on the fine ramp, worst of the row's 10 seeds | at most 0.5 LSB | 0.141 | 0.160 | 0.126 | model | G |
| inl: worst \|INL\|, terminal-based, worst of the same 10 seeds | at most 0.5 LSB | 0.130 | 0.129 | 0.145 | model | G |
| dnl / inl at the nominal seed (printed, no row) | | 0.094 / 0.070 | 0.157 / 0.157 | 0.080 / 0.078 | model | G |
| missing codes on the fine ramp (printed, no row) | | 0 | 0 | 0 | model | G |
| enob: 581.25 kHz, -0.5 dBFS, 2.4 MS/s, 4096 samples, nominal | at least 4.5 bits | 4.743 | 4.603 | 4.781 | model | G |
| enob_stretch (gates nothing) | at least 4.8 bits | missed | missed | missed | model | G |
| SNDR / SFDR, nominal (printed, no row) | | 30.31 / 44.63 dB | 29.47 / 49.20 dB | 30.54 / 44.39 dB | model | G |
| model_agreement: the model's 15 -> 16 transition minus the transistors' | -0.2 .. +0.2 LSB | -0.006 | -0.033 | -0.010 | model and extracted | G |
| power: vdda + vddd + vrefp + vrefn | at most 150 uW | 35.5 uW | | | extracted, gate-level controller | G |
| power_stretch (gates nothing) | at most 100 uW | 35.5 uW, met | | | the same | G |
| tmode_code1 / _code16 / _code31: test-mode trip minus normal-mode transition | -0.25 .. +0.25 LSB | 0.00 / 0.00 / 0.00 | | | extracted | G |
| logic_bench: failed checks (of 54229) | 0 | 0 | | | RTL and model | G |
| logic_reset: output bits unknown after reset, Icarus | 0 | 0 | | | RTL | G |
| flow_route: detailed-routing DRC violations | 0 | 0 | | | stock ORFS | G |
| flow_antenna: antenna violations after routing | 0 | 0 | | | stock ORFS | G |
| flow_setup_slow / flow_hold_slow: worst slack, slow Liberty (ss 1.60 V 100 C), 5 % derate, routed | at least 0 ns | 4.238 / 0.402 ns | | | stock ORFS, routed extraction | G |
| flow_setup_fast / flow_hold_fast: the same, fast Liberty (ff 1.95 V -40 C) | at least 0 ns | 4.835 / 0.133 ns | | | the same | G |
| trip16 (signoff/sar5_core.toml): first comparison, S = 10000, minus Vrefn + 16 LSB | -0.5 .. +0.5 LSB | -0.038 | -0.032 | -0.050 | extracted core alone | G |

Spread of the model's figures over the 10 seeds (run G): dnl 0.077 .. 0.141 / 0.109 .. 0.160 /
0.063 .. 0.126 LSB at tt / ss_cold / ff_hot. Part of the DNL is the code-density method's own
spread under the comparator's noise: at 64 points an LSB and 0.2 LSB rms of noise about 0.06
LSB rms a code (tools/lin.py, its header).

Runs:
- G: `.ci/run` on a clean clone of commit 2249ac6, 2026-12-26, 8 cores, empty HOME, CI=true:
  `signoff run signoff/soarcode.toml` (SIGNOFF OPEN: 20 of 21 rows met, sleep_current pending
  until its bench is built; its three planted faults caught) and `signoff run
  signoff/sar5_core.toml` (SIGNOFF PASS: DRC with the KLayout deck and Magic's full rules, 0
  errors; netgen LVS matched; its planted fault caught at -1.06 LSB). 1322 s in all, 138
  CPU-minutes of sign-off (runs/ci_budget.txt).
- B: `signoff sim signoff/soarcode.toml model --corner C`, nominal and 10 seeds, on commit
  c730cf7 in a clean clone (runs/model.txt), 2026-12-25: the plots and their records.
- C: `signoff sim signoff/soarcode.toml agree --corner C` on commit c730cf7, one clean clone a
  corner (runs/agree.txt), 2026-12-25: the parameter table below.
- Earlier runs of the same circuits (runs A, D, E, F of the landing before, commits 7b591c7
  and c730cf7) read the same figures within their resolution (runs/readme_figures.txt).

CI (.ci/run) repeats run G on every landing.

## The model and its parameters

The model (model/sar5_model.sv) reads like the equations of the architecture, section 6:
charge on the top plate conserved from the sampling instant; each bottom plate's first-order
lag tau_k(Vin) while tracking; the top plate's drain through the switch's current law, so that
each sample keeps a memory of the one before; the comparator's offset (the first comparison
after the long reset apart from the later ones), Gaussian noise of fixed seed, kick residue
left on the floating top plate, and a decision delay law that loses a decision later than the
window. Its parameters come from block runs of the transistors at the same corner and seed,
made afresh in every run by benches/model.py:

| block run | on | gives |
|---|---|---|
| blk_array | extracted core | bit weights w4..w0, wd (in Cu), top-plate parasitic Cp, the unit Cu (a lone kit MIM of the array's size: R9) |
| blk_comp | extracted core | trip points of the first and second comparisons, offset at Vx, kick residue after one and four comparisons, decision times at 0.05 and 0.5 LSB |
| blk_lag | extracted core | each plate's delay behind a ramping source, tau_k(V) at 0.6 .. 1.2 V (R2) |
| blk_itop | sar5_topsw, drawn and extracted alone | the top switch's current law I(Vtop) (R10, R11) |
| blk_noise | sar5_comp, drawn and extracted alone | input-referred noise from .noise at the balanced point: an upper estimate (the latch devices conduct there and add their noise) |

The parameters at the nominal seed of each corner (run C's block runs, runs/agree.txt):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| weights w4, w3, w2, w1, w0, wd (Cu) | 15.990 8.002 4.000 2.004 1.000 1.004 | 15.992 8.003 4.001 2.004 1.000 1.001 | 15.987 8.002 4.000 2.004 1.000 1.007 |
| Cp / C | 0.0258 | 0.0232 | 0.0292 |
| Cu (lone kit MIM, 5 x 5 um drawn) | 53.05 fF | 61.35 fF | 45.48 fF |
| offset at Vx, first / later comparisons | -0.505 / -0.431 mV | -0.321 / -0.393 mV | -0.683 / -0.755 mV |
| kick residue after one / four comparisons | -0.003 / 0.001 mV | -0.001 / -0.003 mV | 0.001 / -0.001 mV |
| noise, .noise upper estimate | 1.96 mV rms | 3.46 mV rms | 1.58 mV rms |
| decision time at 0.05 / 0.5 LSB | 2.93 / 2.29 ns | 5.69 / 4.42 ns | 1.99 / 1.67 ns |
| input lag tau_k, b4 at 0.6 .. 1.2 V (blk_lag) | 2.17 .. 2.49 ns | see the run | see the run |

## Power

The total from run G (35.529 uW); the split from `signoff sim signoff/soarcode.toml power
--corner tt --samples 0` on commit 526c7bd, 2026-12-26 (vdda 10.611, vddd 21.369, vrefp 2.313,
vrefn 1.236 uW, the same total), extracted core (the power bench's netlist: the extracted core, the controller as its synthesised sky130_fd_sc_hd
netlist on transistors, interface and clock buffers), tt, 1.8 V, 27 C, 2.4 MS/s on the
581.25 kHz sine, mean over eight conversions (limit 150 uW; stretch 100 uW):

| supply | uW |
|---|---|
| vdda (core, interface buffers) | 10.6 |
| vddd (controller, clock buffer, output buffers) | 21.4 |
| vrefp | 2.3 |
| vrefn | 1.2 |
| total | 35.5 |

The controller as routed by the flow (with its clock tree) is not in this figure: the power
bench runs the synthesised netlist before placement.

## Area

| part | um2 | source |
|---|---|---|
| sar5_core (array, twelve slices, top switch, comparator) | 14315 (106.7 x 134.2 um) | drawn (layout/sar5_core.tcl), signoff's sar5_core.area_um2; the plan's budget is 10000 um2 and the array alone is 8055 um2 |
| sar5_ctrl, as placed and routed by the stock flow | 4093 (die, 64 x 64 um); 203 cells, 1810 um2 of cells (runs/flow.txt) | flow bench (ORFS finish report) |

The macro's top level (core, controller and the kit buffers between them, placed together) is
not drawn in this release.

## Plots

Made by scripts/datasheet_plots.py from the records of run B at tt, nominal (the fine ramp,
its lin.csv, and the sine's spectrum by tools/fft.py --csv); the layout by
scripts/layout_png.py. Each plot names its run at its foot. The transfer plot shows the
model's fine ramp; the script also takes a transistor staircase record (--staircase), which
was not given for this release's plot.

![DNL and INL](sar5_dnl_inl.png)

![spectrum](sar5_spectrum.png)

![transfer](sar5_transfer.png)

![sar5_core](sar5_core.png)

## Not in this release

- The sleep-current row and the bootstrapped input switch of the specification come later
  (signoff/pending).
- The comparator's noise enters the model as the .noise upper estimate, 2.0 .. 3.5 mV rms by
  corner against the 0.5 mV budget of the plan; a first-stage-only estimate was not made.
  ENOB's stretch row (4.8 bits) is missed with it.
