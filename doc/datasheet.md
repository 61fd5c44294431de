# sar5 datasheet: 5-bit 2.4 MS/s SAR ADC hard macro on SKY130

The rows' figures come from run T, `.ci/run` on a clean clone of commit be80bb6 (2026-12-27),
which runs the sign-off whole: both configurations end `SIGNOFF PASS`, every row met and every
planted fault caught. Every figure below names the run that made it and its source:
**extracted** (the drawn core's C-only extraction; in run T, in the sleep and wake runs of
commit 84e0ec5 and in the park runs of runs/sleep_clocked.txt every kit cell is its layout in
the kit extracted by Magic, C only, with its junction areas and inner wiring; the block,
device and extremes runs of earlier commits named beside their figures took the kit cells
from the kit's SPICE netlists, which have neither), **model** (model/sar5_model.sv on block
runs of the extracted core at the same corner and seed, driven by the controller's RTL) or
**RTL / flow**. Only `signoff run` ending `SIGNOFF PASS` signs a configuration off; the rows'
sign-off is `signoff run signoff/soarcode.toml` as CI runs it. Figures of runs before the
bootstrap (J, L, M, H, G) are named as such.

## What it is

sar5 converts one baseband channel (I or Q) of an 868/915 MHz IEEE 802.15.4 BPSK receiver:
5 bits, 2.4 MS/s from a 19.2 MHz clock (eight clocks a conversion), 0.6 .. 1.2 V input range
(Vrefn .. Vrefp, 18.75 mV an LSB), on 1.8 V devices of sky130A. A receiver carries two.

- Charge redistribution on one binary-weighted array of cap_mim_m3_1 units (16, 8, 4, 2, 1 and
  a terminating dummy, 53.0 fF a unit at tt), common centroid with a ring of dummies;
  top-plate sampling: the top plate is held at Vrefn by a transmission gate and released at
  the sampling instant, then the bottom plates leave Vin.
- Each bit's slice: an input NMOS switch on a bootstrapped gate and a split-gate driver from
  Vrefp / Vrefn, widths scaled with the bit's weight. One bootstrap (cells/sar5_boot.sch)
  holds the bits' switch gates at Vin + 0.91 vdda while tracking, so their gate-source voltage
  does not follow Vin; an identical one on Vrefn drives the replica's switches.
- StrongARM comparator, clocked PMOS tail, low-Vt PMOS input pair (12 um2 a side), SR latch.
  Its reference input sits on a replica node of the top plate's capacitance, released by a
  matched switch on the same edge, so the kick and the switches' injection are common mode.
- SAR controller: synthesisable SystemVerilog (rtl/sar5_ctrl.sv) on sky130_fd_sc_hd, with
  asynchronous reset (synchronised release), sleep and a test mode that holds the DAC at
  tcode and brings the chosen comparison out on tcmp. One kit clock gate
  (sky130_fd_sc_hd__dlclkp_1) holds the clock of all 29 flops while the converter is parked
  and asleep, and opens at once when sleep or rst_n falls.
- No feedback amplifier and no self-biased block: there is no stability or start-up case.

## Pins

| pin | dir | what |
|---|---|---|
| vin | in, analog | input, 0.6 .. 1.2 V, from a source of up to 1 kOhm (the benches' source); absolute maximum 0.2 .. 1.38 V (below); it reaches only n+ diffusions in the p-substrate (the input switches and the bootstrap's sampling device are NMOS), so it may rise before vdda |
| vrefp, vrefn | in, analog | references, 1.2 V and 0.6 V (the benches drive each through 50 Ohm); each reaches p+ diffusions in n-wells on vdda (vrefp the drivers' PMOS, vrefn the top switches' PMOS): power them up with or after vdda (Absolute maximum ratings) |
| clk | in | 19.2 MHz, 50 % duty; enters through a sky130_fd_sc_hd__clkbuf_2 on vddd |
| rst_n | in | asynchronous reset, active low; its release is synchronised (two flops) |
| sleep | in | asynchronous, synchronised (two flops); parks the converter (Sleep, below): d and tcmp hold, the controller's clock stops behind its clock gate |
| tmode | in | test mode, latched at the start of c0; setup and hold at the pin in Timing |
| tcode[4:0] | in | the DAC code in test mode, latched at the start of c0; setup and hold at the pin in Timing |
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
| c0 | 1 (tracking; rises at c0's start) | 1 | 00000 | reset | tmode, tcode latched |
| c1 | 1 | 1, falls at c1's falling edge: the sampling instant | 00000 | reset | |
| c2 | 0 | 0 | 10000 | compares in the low half | |
| c3 | 0 | 0 | b4 1000 | compares | |
| c4 | 0 | 0 | b4 b3 100 | compares | |
| c5 | 0 | 0 | b4 b3 b2 10 | compares | |
| c6 | 0 | 0 | b4 b3 b2 b1 1 | compares | |
| c7 | 0 | 0, closes at c7's falling edge | b4 .. b0 | reset | d valid, eoc = 1 |

Each decision is taken at the rising edge that ends its comparison (26 ns of evaluation).
After reset (or sleep) is released, c0 begins at the third rising edge. While parked (reset
or sleep) trk_top is high, trk_in low, the DAC at 00000 and the comparator in reset: the top
plate is clamped to Vrefn, the input switches open and every bottom plate at Vrefn. The
comparator's clock comes from the gated clock, so its edges follow clk's by the clock gate's
delay.

The input is sampled 1.5 T after c0 starts, with the input lag of the plates (2.08 .. 2.11 ns
at tt with the bootstrapped switch, blk_lag on the extracted core in runs/blocks_tt.txt of commit d66aab7) and the top plate's own tracking error behind it: on a 1 mV/ns input the
model's sample is Vin about 3.7 ns earlier (tests/cases/model_ideal.params: the 2 ns lag and
(C + Cp) / G = 1.74 ns behind its 1 mA/V top switch: the ramp of tests/model/tb_track.sv
read e_top = 1.6960 mV = r C / G, 60.5 ns in; the model's step before F36 read 1.307 mV there).

What the inputs need at their pins against clk's rising edge at the clk pin, from the routed
controller (`make flow`, flow/sta.tcl: the SDC's drivers, loads, 5 % derate and uncertainty;
runs/flow.txt, commit 84e0ec5). Setup is before the edge (negative: the input may come that
long after it), hold after it. sleep and rst_n pass two-flop synchronisers and reach the clock
gate's enable, so their figures say only at which edge they are first seen: a change inside
the window costs at most one clock (rtl/sar5_ctrl.sv, its header).

| pin | setup / hold, slow Liberty (ss 1.60 V 100 C) | setup / hold, fast Liberty (ff 1.95 V -40 C) |
|---|---|---|
| tmode | 0.19 / 0.79 ns | 0.14 / 0.34 ns |
| tcode[4:0] | 0.71 / 0.65 ns | 0.30 / 0.31 ns |
| sleep | 1.52 / 1.04 ns | 0.62 / 0.40 ns |
| rst_n (release: recovery / removal) | -0.75 / 1.69 ns | -0.09 / 0.59 ns |

## Input switch and bootstrap

Each bit's input switch is one low-Vt NMOS, 0.5 um wide a unit capacitor (8 um for the MSB),
between vin and the bit's bottom plate. Its gate g comes from a bootstrap (cells/sar5_boot.sch):
a 16 x 16 um cap_mim_m3_1 (about 0.53 pF) is charged to vdda in hold and, while trk_in is high,
put between the input and g, so that g - vin is about 0.91 vdda whatever vin is; at trk_in's
fall a split pull-down (a cascode device over the switch device) takes g to vss, so that no
single device sees the boosted voltage. The replica's six slices have an identical bootstrap on
vrefn, so that ref keeps top's impedance behind its plates. Parked (sleep or reset), trk_in is
low: the bootstraps stay in hold, their capacitors recharged and g at vss (design review R17).

The slices on their bootstrap alone (blk_slice, the leaf schematics, in the converter's clock
pattern; make blocks, runs/blocks_*.txt of commit d66aab7), at the end of each tracking phase:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g - vin over vin = 0.6 .. 1.2 V | 1.664 .. 1.679 V | 1.516 .. 1.529 V | 1.793 .. 1.815 V |
| on-resistance, MSB switch (8 um) / weight-1 switch (0.5 um), over 0.6 .. 1.2 V | 118 .. 123 / 2163 .. 2341 Ohm | 112 .. 117 / 2522 .. 2593 Ohm | 119 .. 124 / 2054 .. 2122 Ohm |
| g's rise to within 5 % after trk_in rises / fall to 0.1 V after it falls, worst over vin | 0.48 / 0.34 ns | 0.70 / 0.41 ns | 0.39 / 0.28 ns |
| the bootstrap's charge a conversion from vdda / from vin, over 0.6 .. 1.2 V | 0.126 .. 0.131 / 0.093 .. 0.119 pC | 0.104 .. 0.109 / 0.081 .. 0.103 pC | 0.180 .. 0.183 / 0.105 .. 0.136 pC |

Inside the extracted core (make blocks, runs/blocks_*.txt of commit d66aab7; source: extracted):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| each plate's input lag tau_k, b4 .. bd over vin = 0.6 .. 1.2 V (blk_lag; the 1 kOhm source included) | 2.076 .. 2.109 ns | 2.361 .. 2.424 ns | 1.814 .. 1.831 ns |
| the array's effective lag tau_eff = sum C_k tau_k / C: its spread over 0.6 .. 1.2 V (0.3 ns at ss_cold is the switch's goal; 0.32 / 0.87 / 0.13 ns with the transmission gate before) | 0.0019 ns | 0.0064 ns | 0.0008 ns |
| the floating top plate's droop over c2 .. c7 through the off switches, top 0.3 V off vrefn (blk_droop; limit 0.05 LSB at ff_hot) | 0.0004 LSB | 0.0003 LSB | 0.0005 LSB |

The first conversion out of a park that began with every node discharged (benches/wake.cir:
the supplies ramped from 0 V with sleep high, so each bootstrap's capacitor and g start at
0 V; parked; then a conversion at code 28's centre, where an unboosted switch conducts
least): code error 0 at tt, ss_cold and ff_hot (make wake, runs/wake.txt, commit 84e0ec5).
The planted fault tests/faults/boot_cb_on_vss.patch (the bootstrap's sampling device drawn
with its drain on vss, so g rises only to about vdda) reads 7 codes off on the staircase at
tt (function_typ).

## Rows of the specification

Limits are the specification's (the locked limits file); corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| function_typ: staircase, 64 levels converted 0, 63, 1, 62, ..., worst code error | at most 1 code | 0 | | | extracted | T |
| function_corners: the same | at most 1 code | 0 | 0 | 0 | extracted | T |
| missing_codes: codes never produced on the staircase | 0 | 0 | 0 | 0 | extracted | T |
| first_transition: 0 -> 1 minus Vrefn + 1 LSB, mean -/+ 3 sigma of 10 samples | -1 .. +1 LSB | -0.63 .. +0.40 | -0.53 .. +0.36 | -0.74 .. +0.47 | extracted | T |
| dnl: worst \|DNL\| on the fine ramp, worst of the row's 10 seeds | at most 0.5 LSB | 0.062 | 0.032 | 0.063 | model | T |
| inl: worst \|INL\|, terminal-based, worst of the same 10 seeds | at most 0.5 LSB | 0.062 | 0.039 | 0.047 | model | T |
| dnl / inl at the nominal seed (printed, no row) | | 0.047 / 0.043 | 0.016 / 0.028 | 0.047 / 0.041 | model | T |
| enob: 581.25 kHz, -0.5 dBFS, 2.4 MS/s, 4096 samples, nominal | at least 4.5 bits | 4.844 | 4.838 | 4.844 | model | T |
| enob_stretch (gates nothing) | at least 4.8 bits | met | met | met | model | T |
| SNDR / SFDR at 581.25 kHz, nominal (printed, no row) | | 30.92 / 41.62 dB | 30.88 / 39.27 dB | 30.92 / 42.89 dB | model | T |
| model_agreement: the model's 15 -> 16 transition minus the transistors' | -0.2 .. +0.2 LSB | +0.004 | +0.020 | +0.004 | model and extracted | T |
| power: vdda + vddd + vrefp + vrefn | at most 150 uW | 61.1 uW | | | extracted, gate-level controller | T |
| power_stretch (gates nothing) | at most 100 uW | 61.1 uW, met | | | the same | T |
| sleep_current: sleep high, 19.2 MHz clock running, the four supplies' mean currents over 16 clocks after the park | at most 3 uA | 0.720 uA | 0.630 uA | 1.366 uA | extracted, gate-level controller | T |
| the wake conversion after sleep (printed by the sleep bench, no row): code error | | 0 | 0 | 0 | the same | T |
| tmode_code1 / _code16 / _code31: test-mode trip minus normal-mode transition | -0.25 .. +0.25 LSB | 0.00 / 0.00 / 0.00 | | | extracted | T |
| logic_bench: failed checks (of 54289) | 0 | 0 | | | RTL and model | T |
| logic_reset: output bits unknown after reset, Icarus | 0 | 0 | | | RTL | T |
| flow_route: detailed-routing DRC violations | 0 | 0 | | | stock ORFS | T |
| flow_antenna: antenna violations after routing | 0 | 0 | | | stock ORFS | T |
| flow_setup_slow / flow_hold_slow: worst slack, slow Liberty (ss 1.60 V 100 C), 5 % derate, routed | at least 0 ns | 3.668 / 0.440 ns | | | stock ORFS, routed extraction | T |
| flow_setup_fast / flow_hold_fast: the same, fast Liberty (ff 1.95 V -40 C) | at least 0 ns | 4.601 / 0.109 ns | | | the same | T |
| trip16 (signoff/sar5_core.toml): first comparison, S = 10000, minus Vrefn + 16 LSB | -0.5 .. +0.5 LSB | -0.038 | -0.032 | -0.044 | extracted core alone | T |

The fine ramp's DNL and INL come in steps of 1/64 LSB (64 points an LSB); with the
comparator's noise at 0.18 .. 0.40 mV rms (0.010 .. 0.021 LSB) most codes read within one
step of ideal (tools/lin.py, its header, on the method's own spread).

Runs:
- T: `.ci/run` on a clean clone of commit be80bb6 (every kit cell extracted, all the
  controller's flops behind its clock gate, d_cosim's delay 100 ps: doc/failures.md F41, F42),
  2026-12-27, nothing else of this work running: both verdicts SIGNOFF PASS, 21 of 21 rows
  met, the two stretch rows met, every planted fault caught (tcmp's slot 1792 failed checks,
  the s1 and s0 swap tmode_code1 +1.008 LSB, the b3 unit enob 4.152 .. 4.161 bits, the
  bootstrap's sampling device function_typ 7 codes, the sequencer's flops on the free-running
  clock sleep_current 11.66 .. 16.09 uA, the sar5_core layout fault); 2366 s, 181.3
  CPU-minutes of sign-off (runs/ci_budget.txt).
- S: `.ci/run` on a clean clone of commit 52fc223, the same but d_cosim's delay at 10 ps:
  soarcode SIGNOFF FAIL, first_transition unmeasured at ss_cold sample 5 (F42); every other
  row met and every planted fault caught.
- N: `signoff run` of both configurations on commit c0b6912, 2026-12-26, and Q, `.ci/run` on a
  clean clone of commit a63f144: both SIGNOFF PASS, with the kit cells as their SPICE netlists
  and the synchronisers on the free-running clock; their rows are in this file as it stood at
  commit 7abc1b6.
Before the bootstrapped switch (the input transmission gate; the figures of those runs are in
this file as it stood at commit 901e2de):
- J: `.ci/run` on a clean clone of commit f2abca8, 2026-12-26, 8 cores, empty HOME, CI=true,
  nothing else running: `signoff run signoff/soarcode.toml` (SIGNOFF PASS: 21 of 21 rows
  met, the two stretch rows met; its four planted faults caught: the s1 and s0 buffers
  swapped at tmode_code1 +0.996 LSB, a b3 unit on the dummy at enob 4.146 .. 4.163 bits,
  tcmp's slot counted from the wrong end at 1792 failed logic checks, the sequencer's flops on
  the free-running clock at sleep_current 6.631 / 5.583 / 8.994 uA) and `signoff run
  signoff/sar5_core.toml` (SIGNOFF PASS: DRC with the KLayout deck and Magic's full rules, 0
  errors; netgen LVS matched; its planted fault caught). 1405 s in all, 136.8 CPU-minutes of
  sign-off.
- L: `.ci/run` on a clean clone of commit 60fa34c (the model bench's printing made one path),
  2026-12-26, nothing else running: every figure of run J again, both verdicts SIGNOFF PASS;
  1571 s, 146.2 CPU-minutes.
- M: `.ci/run` on a clean clone of commit 1582fd0 (one check of an ngspice log that voids a
  run, in every command bench; the flow's slack procedure), 2026-12-26, CI unset, nothing else
  running: every figure of run J again, both verdicts SIGNOFF PASS; 1759 s, 165.9
  CPU-minutes (runs/ci_budget.txt as it stood at commit 901e2de), the machine slower than in
  run J.
- H: `.ci/run` on a clean clone of commit f349502, 2026-12-26 (other runs sharing the machine):
  the same figures but power (37.8319 uW, the eight conversions in one run) and sleep_current
  (1.335 / 1.126 / 1.841 uA, the sleep bench's earlier timing; runs/sleep.txt).
- G: `.ci/run` on a clean clone of commit 2249ac6, 2026-12-26, the landing before (no clock
  gate, noise from .noise): the figures it made are in runs/readme_figures.txt.

CI (.ci/run) repeats run T on every landing.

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
| blk_noise | sar5_comp, drawn and extracted alone | input-referred noise in the time domain (benches/blk_noise.py): seeded noise sources across the input pair's and latch devices' channels, each sized from 4kT gamma gm along the noiseless evaluation, 96 decisions at six fixed inputs, a Gaussian fitted to the fraction high; no figure unless the pair is saturated at its sampling point |

The parameters at the nominal seed of each corner (run T's model runs, their command logs):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| weights w4, w3, w2, w1, w0, wd (Cu) | 15.990 8.002 4.000 2.004 1.000 1.005 | 15.992 8.003 4.001 2.004 1.000 1.001 | 15.987 8.001 4.000 2.004 1.000 1.008 |
| Cp / C | 0.0257 | 0.0231 | 0.0290 |
| Cu (lone kit MIM, 5 x 5 um drawn) | 53.05 fF | 61.35 fF | 45.48 fF |
| offset at Vx, first / later comparisons (blk_comp) | -0.515 / -0.515 mV | -0.367 / -0.368 mV | -0.635 / -0.779 mV |
| kick residue after one / four comparisons | -0.000 / 0.006 mV | 0.001 / 0.006 mV | 0.000 / -0.003 mV |
| noise, input-referred, time domain (blk_noise; +/- the fit's standard error) | 0.315 +/- 0.057 mV rms | 0.184 +/- 0.031 mV rms | 0.398 +/- 0.081 mV rms |
| decision time at 0.05 / 0.5 LSB | 2.92 / 2.29 ns | 5.65 / 4.42 ns | 1.99 / 1.67 ns |
| input lag tau_k, b4 at 0.6 .. 1.2 V (blk_lag, the bootstrapped switch) | 2.076 .. 2.078 ns | 2.361 .. 2.367 ns | 1.814 .. 1.814 ns |

The noise bench's own figures at each corner's nominal run (blk_noise in run T's model runs): sampling point 1.69 / 3.24 / 1.22 ns after cmp_clk's source edge, the pair's
gm 152 / 96 / 184 uS a side there, its least vds 2.78 / 3.91 / 2.39 times vdsat (saturated),
offset 0.94 / 0.57 / 1.11 mV (the comparator alone, inputs held). Two mismatch seeds a corner
move the noise within 1.6 of the fit's standard errors (runs/noise.txt). Its known case, a
1 mV rms source added at the input of the schematic with no device noise, reads back within
10 % (tests/test_blk_noise.py in `make test`). Left out, as its header says: the tail's and
the clock devices' noise, flicker noise, the array's kT/C. Before, the .noise estimate at the
balanced point read 1.96 / 3.46 / 1.58 mV rms and the model's enob 4.742 / 4.604 / 4.780
bits (runs/model_noise.txt).

## Power

From run T's power bench (benches/power.py running benches/power.cir's two halves at once;
its log gives the split): the extracted core with the bootstraps, the controller as its
synthesised sky130_fd_sc_hd netlist on transistors with its clock gate, the interface and
clock buffers, every kit cell as its layout extracted (C only); tt, 1.8 V, 27 C, 2.4 MS/s on
the 581.25 kHz sine, mean over eight conversions (two halves of four, 60.85 and 61.31 uW;
limit 150 uW; stretch 100 uW). The bench checks no codes.

| supply | uW |
|---|---|
| vdda (core with its two bootstraps, interface buffers) | 12.96 |
| vddd (controller, clock buffer, output buffers) | 44.92 |
| vrefp | 2.33 |
| vrefn | 0.87 |
| total | 61.08 |

The bootstraps' share, from blk_slice at tt (the bits' bootstrap alone on its six slices,
the leaf schematics, runs/blocks_tt.txt of commit d66aab7): 0.126 .. 0.131 pC a conversion
from vdda, about 0.56 uW at 2.4 MS/s and 1.8 V for each of the two, and 0.093 .. 0.119 pC a
conversion from its input (Vin for the bits', vrefn for the replica's: the capacitor's bottom
plate is charged to the input while tracking and discharged to vss in hold). vddd is most of
the total: the controller's cells, as drawn, switch about twice the capacitance that the
kit's SPICE netlists of them carry (doc/failures.md F41). The controller as routed by the flow
(with its clock tree and wiring) is not in this figure: the power bench runs the synthesised
netlist before placement.

## Sleep

sleep passes a two-flop synchroniser. When sleep rises between two rising edges of clk,
trk_top closes at the falling edge after the second rising edge and the rest parks at the
third; a conversion under way is abandoned, and d and tcmp keep the last complete conversion's
values. Parked, the top plate is clamped to Vrefn, the input switches are open, every bottom
plate is at Vrefn, the comparator is in reset, and the kit clock gate holds the clock of all 29
of the controller's flops, the four synchroniser flops too: clk reaches only the clock buffer
at the clk pin and the gate's clock pin. (The plan of record, soarcode architecture section 1,
kept the synchronisers on clk; behind the gate they save 2.03 uA at ff_hot: park_clocked,
extracted, runs/sleep_clocked.txt.) sleep's fall opens
the gate at once, so the synchronisers take the first and second rising edges after it, and
c0 begins at the third; the first conversion tracks for the usual 1.5 clocks and is right
after a 0.47 V input step taken at its c0 (the sleep bench's wake conversion, every corner).
clk must run when sleep falls. While the converter runs, and through a reset, the gate is open.

Sleep current with clk running at 19.2 MHz (the sleep_current row; run T; the extracted core
with the bootstraps, the controller and the interface and clock buffers as kit cells on
transistors, each cell's layout extracted), the mean of each supply over 16 clocks from one
clock after the park (the bench raises sleep in c1 of a conversion, 4.25 clocks after reset
is released at 0.25 T, and parks at 7 T):

| corner | total | vdda | vddd |
|---|---|---|---|
| tt | 0.720 uA | 0.006 uA | 0.714 uA |
| ss_cold | 0.630 uA | 0.003 uA | 0.627 uA |
| ff_hot | 1.366 uA | 0.449 uA | 0.917 uA |

vrefp and vrefn draw under 0.001 uA each. vddd's part is the clock's reach: at ff_hot the clk
pin's clkbuf_2 draws 0.58 uA and the clock gate 0.32 uA, the controller's other cells 0.02 uA
(park_clocked, runs/sleep_clocked.txt, commit 84e0ec5). vdda's part at ff_hot is the two
bootstraps parked in hold and the core's leakage; it also depends on the comparator's last
decision, which its output latch holds while parked (before the bootstrap about 0.27 uA with
it low and 0.17 uA with it high, runs/sleep.txt); the bench parks with it low. With clk
stopped once parked, the parked macro's current at ff_hot read 0.177 uA before the bootstrap
(park_leak, runs/sleep_leakage.txt); it was not run again with the bootstraps. The controller
as routed by the flow, with its clock tree and wiring, is not in these figures (design review
R18): the sleep bench runs the synthesised netlist before placement.

While parked, trk_in is low: each bootstrap stays in hold, its capacitor recharged and its
switches' gate at vss (design review R17). The first conversion out of a park that began with
every node discharged is right at every corner (Input switch and bootstrap, above).

## References

vrefp and vrefn each deliver a charge at every bit decision, and vrefn also charges the
replica's bootstrap capacitor while tracking. From benches/extremes.py (`make extremes`,
runs/extremes.txt, commit d66aab7, the extracted core with the bootstraps through the benches'
50 Ohm a reference), worst over seven conversions at 0.2 .. 1.38 V, in range and at the ends:

| corner | vrefp peak | vrefp charge a conversion | vrefn peak | vrefn charge a conversion |
|---|---|---|---|---|
| tt | 0.369 mA | 1.045 pC | 1.011 mA | 1.308 pC |
| ss_cold | 0.183 mA | 1.170 pC | 0.796 mA | 1.521 pC |
| ff_hot | 0.587 mA | 0.922 pC | 1.125 mA | 1.122 pC |

Charge is drawn from vrefp and, at most codes, returned into vrefn (a reference that sinks
current counts as drawn in the power figures): a reference buffer must source and sink. At
2.4 MS/s, 1.52 pC a conversion is 3.7 uA of mean current. vrefn's peak rose with the
bootstrap (0.601 / 0.411 / 1.108 mA before, commit 2416912): the replica's bootstrap takes its
capacitor's charge from vrefn at the start of each tracking phase.

## Absolute maximum ratings

| item | rating | basis |
|---|---|---|
| vdda, vddd | 1.62 .. 1.98 V in operation | the specification's corners; 1.8 V devices of sky130A |
| vin | 0.2 .. 1.38 V, converted to code 0 and code 31 | benches/extremes.py on the extracted core at tt, ss_cold and ff_hot (runs/extremes.txt, commit d66aab7): the codes at the ends and the next in-range conversions right; benches/devices.py at ff_hot (runs/devices.txt, make devices CORNER=ff_hot on commit d66aab7, runs/devices.txt): no device past the rule of design review R16 over a full-scale sine and at both ends |
| vrefp, vrefn | 1.2 V and 0.6 V | the only levels simulated |
| power-up order | vdda with or before vrefp and vrefn; vin at any time within its range | vrefp reaches the drivers' PMOS sources and vrefn the top switches' PMOS, p+ diffusions in n-wells on vdda, which a reference above vdda would forward-bias; vin reaches only n+ diffusions in the p-substrate (the input switches and the bootstrap's sampling device are NMOS). Read from the schematics; the wake bench ramps all four supplies together from 0 V (runs/wake.txt), and no other order was simulated |

The device-voltage rule (design review R16; benches/devices.py, tools/stress.py) at ff_hot,
1.98 V: each device's gate-source, gate-drain and drain-source voltage within 1.98 V (+ 0.5 mV
at a rail) in every settled state, between them past it by no more than 19.8 mV (1 % of the
rating; the kit's own buffer on trk_in holds its output 11 mV past vdda for 4 ns there: doc/
failures.md F37) except for at most 1 ns; gate-bulk past 1.98 V only while the channel is on;
junction and n-well reverse bias within 5.5 V (the kit's class for the 1.8 V devices'
junctions, sky130_fd_pr__diode_pw2nd_05v5 and __diode_pd2nw_05v5). On the extracted core
(make devices CORNER=ff_hot on commit d66aab7, runs/devices.txt): no breach; worst settled 1.9800 V; edges up to 2.162 V at an instant; the
longest tail beyond 19.8 mV 0.885 ns (the margin to 1 ns is small); gate-bulk up to 3.001 V
on the bootstrapped switches, their channels on whenever it is past 1.98 V; junctions and the
bootstrap's ct well up to 3.001 V.

Wider inputs were tried before the bootstrap: at 1.45 V the top plate dipped to -0.045 V, and
at 0.0 or 0.1 V more than 1.98 V stood between plates and the drivers' gates at the edges
(runs/extremes.txt of commit 2416912, its header).

## Area

| part | um2 | source |
|---|---|---|
| sar5_core (array, twelve slices, two bootstraps, top switch, comparator) | 14019 (106.7 x 131.4 um) | drawn (layout/sar5_core.tcl), signoff's sar5_core.area_um2 in runs N, Q and T; the plan's budget is 10000 um2 and the array alone is 8055 um2; the slices' row lost the input PMOS (14315 um2, 106.7 x 134.2 um before) and each bootstrap (30 x 17 um) sits beside the comparator |
| sar5_ctrl, as placed and routed by the stock flow | 4406 (die); 212 cells, 1938 um2 of cells (runs/flow.txt, commit 84e0ec5) | flow bench (ORFS finish report) |

The macro's top level (core, controller and the kit buffers between them, placed together) is
not drawn in this release.

## Plots

Made by scripts/datasheet_plots.py from the records of run T at tt: the model's nominal run
(the fine ramp, its lin.csv, and the sine's spectrum by tools/fft.py --csv) and, on the
transfer plot, the staircase on the extracted core; the layout by scripts/layout_png.py
(commit 3972bdc's drawing, the core with the bootstraps). Each plot names its run at its foot.

![DNL and INL](sar5_dnl_inl.png)

![spectrum](sar5_spectrum.png)

![transfer](sar5_transfer.png)

![sar5_core](sar5_core.png)

## Not in this release

- The macro's top level is not drawn: the core is drawn and extracted, the controller is
  placed and routed apart by the stock flow.
- Supplies powered up in another order than the one stated were not simulated.
