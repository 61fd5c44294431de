# sar5 datasheet: 5-bit 2.4 MS/s SAR ADC hard macro on SKY130

The rows' figures come from run J, `.ci/run` on a clean clone of commit f2abca8 (2026-12-26),
which runs the sign-off whole: both configurations end `SIGNOFF PASS`, every row met and
every planted fault caught. The circuits are those of commit 7b591c7 (the drawn core,
unchanged since), with the controller of commit 61331cc (its kit clock gate and the park with
trk_in low) and the time-domain noise bench of commit e54aca7. Every figure below names the
run that made it and its source: **extracted** (the drawn core's C-only extraction, kit cells
as their SPICE netlists), **model** (model/sar5_model.sv on block runs of the extracted core
at the same corner and seed, driven by the controller's RTL) or **RTL / flow**. Only `signoff
run` ending `SIGNOFF PASS` signs a configuration off; the rows' sign-off is `signoff run
signoff/soarcode.toml` as CI runs it. signoff prints "met on the schematic" for rows whose
benches include kit cells, which have no layout of their own here; sar5_core in them is the
extraction.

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
  (sky130_fd_sc_hd__dlclkp_1) stops the clock of every flop but the four synchroniser flops
  while the converter is parked.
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

The input is sampled 1.5 T after c0 starts, with the input lag of the plates (2.2 .. 2.5 ns
at tt, blk_lag) and the top plate's own tracking error behind it: on a 1 mV/ns input the
model's sample is Vin about 3.7 ns earlier (tests/cases/model_ideal.params: the 2 ns lag and
(C + Cp) / G = 1.74 ns behind its 1 mA/V top switch: the ramp of tests/model/tb_track.sv
read e_top = 1.6960 mV = r C / G, 60.5 ns in; the model's step before F36 read 1.307 mV there).

What the inputs need at their pins against clk's rising edge at the clk pin, from the routed
controller (`make flow`, flow/sta.tcl: the SDC's drivers, loads, 5 % derate and uncertainty;
runs/flow.txt, the run after the park's change on commit 61331cc). Setup is before the edge
(negative: the input may come that long after it), hold after it. sleep and rst_n pass
two-flop synchronisers, so their figures say only at which edge they are first seen.

| pin | setup / hold, slow Liberty (ss 1.60 V 100 C) | setup / hold, fast Liberty (ff 1.95 V -40 C) |
|---|---|---|
| tmode | 0.98 / 0.23 ns | 0.37 / 0.14 ns |
| tcode[4:0] | 0.38 / 0.99 ns | 0.14 / 0.43 ns |
| sleep | -0.86 / 1.51 ns | -0.17 / 0.58 ns |
| rst_n (release: recovery / removal) | -1.11 / 2.11 ns | -0.23 / 0.75 ns |

## Rows of the specification

Limits are the specification's (the locked limits file); corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| function_typ: staircase, 64 levels converted 0, 63, 1, 62, ..., worst code error | at most 1 code | 0 | | | extracted | J |
| function_corners: the same | at most 1 code | 0 | 0 | 0 | extracted | J |
| missing_codes: codes never produced on the staircase | 0 | 0 | 0 | 0 | extracted | J |
| first_transition: 0 -> 1 minus Vrefn + 1 LSB, mean -/+ 3 sigma of 10 samples | -1 .. +1 LSB | -0.84 .. +0.57 | -0.83 .. +0.60 | -0.87 .. +0.56 | extracted | J |
| dnl: worst \|DNL\| on the fine ramp, worst of the row's 10 seeds | at most 0.5 LSB | 0.063 | 0.032 | 0.076 | model | J |
| inl: worst \|INL\|, terminal-based, worst of the same 10 seeds | at most 0.5 LSB | 0.047 | 0.031 | 0.063 | model | J |
| dnl / inl at the nominal seed (printed, no row) | | 0.047 / 0.043 | 0.016 / 0.016 | 0.032 / 0.045 | model | J |
| missing codes on the fine ramp (printed, no row) | | 0 | 0 | 0 | model | J |
| enob: 581.25 kHz, -0.5 dBFS, 2.4 MS/s, 4096 samples, nominal | at least 4.5 bits | 4.844 | 4.837 | 4.846 | model | J |
| enob_stretch (gates nothing) | at least 4.8 bits | met | met | met | model | J |
| SNDR / SFDR, nominal (printed, no row) | | 30.92 / 41.37 dB | 30.88 / 39.12 dB | 30.93 / 42.96 dB | model | J |
| model_agreement: the model's 15 -> 16 transition minus the transistors' | -0.2 .. +0.2 LSB | -0.006 | -0.002 | +0.006 | model and extracted | J |
| power: vdda + vddd + vrefp + vrefn | at most 150 uW | 37.8 uW | | | extracted, gate-level controller | J |
| power_stretch (gates nothing) | at most 100 uW | 37.8 uW, met | | | the same | J |
| sleep_current: sleep high, 19.2 MHz clock running, the four supplies' mean currents over 16 clocks after the park | at most 3 uA | 1.331 uA | 1.124 uA | 1.928 uA | extracted, gate-level controller | J |
| the wake conversion after sleep (printed by the sleep bench, no row): code error | | 0 | 0 | 0 | the same | J |
| tmode_code1 / _code16 / _code31: test-mode trip minus normal-mode transition | -0.25 .. +0.25 LSB | 0.00 / 0.00 / 0.00 | | | extracted | J |
| logic_bench: failed checks (of 54304) | 0 | 0 | | | RTL and model | J |
| logic_reset: output bits unknown after reset, Icarus | 0 | 0 | | | RTL | J |
| flow_route: detailed-routing DRC violations | 0 | 0 | | | stock ORFS | J |
| flow_antenna: antenna violations after routing | 0 | 0 | | | stock ORFS | J |
| flow_setup_slow / flow_hold_slow: worst slack, slow Liberty (ss 1.60 V 100 C), 5 % derate, routed | at least 0 ns | 4.280 / 0.209 ns | | | stock ORFS, routed extraction | J |
| flow_setup_fast / flow_hold_fast: the same, fast Liberty (ff 1.95 V -40 C) | at least 0 ns | 4.827 / 0.105 ns | | | the same | J |
| trip16 (signoff/sar5_core.toml): first comparison, S = 10000, minus Vrefn + 16 LSB | -0.5 .. +0.5 LSB | -0.038 | -0.032 | -0.050 | extracted core alone | J |

The fine ramp's DNL and INL come in steps of 1/64 LSB (64 points an LSB); with the
comparator's noise at 0.13 .. 0.33 mV rms (0.007 .. 0.017 LSB) most codes read within one
step of ideal (tools/lin.py, its header, on the method's own spread).

Runs:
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
  CPU-minutes (runs/ci_budget.txt), the machine slower than in run J.
- H: `.ci/run` on a clean clone of commit f349502, 2026-12-26 (other runs sharing the machine):
  the same figures but power (37.8319 uW, the eight conversions in one run) and sleep_current
  (1.335 / 1.126 / 1.841 uA, the sleep bench's earlier timing; runs/sleep.txt); the plots and
  the model's parameter table below, which run J repeats digit for digit.
- G: `.ci/run` on a clean clone of commit 2249ac6, 2026-12-26, the landing before (no clock
  gate, noise from .noise): the figures it made are in runs/readme_figures.txt.

CI (.ci/run) repeats run J on every landing.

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

The parameters at the nominal seed of each corner (run H's model runs, their model.params):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| weights w4, w3, w2, w1, w0, wd (Cu) | 15.990 8.002 4.000 2.004 1.000 1.004 | 15.992 8.003 4.001 2.004 1.000 1.001 | 15.987 8.002 4.000 2.004 1.000 1.007 |
| Cp / C | 0.0258 | 0.0232 | 0.0292 |
| Cu (lone kit MIM, 5 x 5 um drawn) | 53.05 fF | 61.35 fF | 45.48 fF |
| offset at Vx, first / later comparisons | -0.592 / -0.451 mV | -0.339 / -0.339 mV | -0.699 / -0.700 mV |
| kick residue after one / four comparisons | 0.001 / 0.001 mV | 0.000 / -0.003 mV | 0.001 / 0.007 mV |
| noise, input-referred, time domain (blk_noise; +/- the fit's standard error) | 0.284 +/- 0.049 mV rms | 0.125 +/- 0.024 mV rms | 0.327 +/- 0.059 mV rms |
| decision time at 0.05 / 0.5 LSB | 2.94 / 2.29 ns | 5.66 / 4.41 ns | 1.99 / 1.67 ns |
| input lag tau_k, b4 at 0.6 .. 1.2 V (blk_lag) | 2.17 .. 2.49 ns | 2.45 .. 3.32 ns | 1.99 .. 2.11 ns |

The noise bench's own figures at each corner's nominal run (blk_noise in run H, the same as
runs/noise.txt): sampling point 1.66 / 3.21 / 1.20 ns after cmp_clk's source edge, the pair's
gm 152 / 96 / 184 uS a side there, its least vds 2.78 / 3.91 / 2.41 times vdsat (saturated),
offset 0.89 / 0.60 / 1.15 mV (the comparator alone, inputs held). Two mismatch seeds a corner
move the noise within 1.6 of the fit's standard errors (runs/noise.txt). Its known case, a
1 mV rms source added at the input of the schematic with no device noise, reads back within
10 % (tests/test_blk_noise.py in `make test`). Left out, as its header says: the tail's and
the clock devices' noise, flicker noise, the array's kT/C. Before, the .noise estimate at the
balanced point read 1.96 / 3.46 / 1.58 mV rms and the model's enob 4.742 / 4.604 / 4.780
bits (runs/model_noise.txt).

## Power

From run J's power bench (benches/power.py running benches/power.cir's two halves at once;
its log gives the split): the extracted core, the controller as its synthesised
sky130_fd_sc_hd netlist on transistors with its clock gate, the interface and clock buffers;
tt, 1.8 V, 27 C, 2.4 MS/s on the 581.25 kHz sine, mean over eight conversions (two halves of
four, 37.585 and 38.102 uW; limit 150 uW; stretch 100 uW). The bench checks no codes.

| supply | uW |
|---|---|
| vdda (core, interface buffers) | 10.72 |
| vddd (controller, clock buffer, output buffers) | 23.60 |
| vrefp | 2.31 |
| vrefn | 1.22 |
| total | 37.84 |

Run G read 35.53 uW before the clock gate (vddd 21.37 uW); with the gate and the controller
synthesised anew, vddd reads 2.2 uW more while converting. Run H, the eight conversions in one
run, read 37.832 uW. The controller as routed by the flow
(with its clock tree) is not in this figure: the power bench runs the synthesised netlist
before placement.

## Sleep

sleep passes a two-flop synchroniser. When sleep rises between two rising edges of clk,
trk_top closes at the falling edge after the second rising edge and the rest parks at the
third; a conversion under way is abandoned, and d and tcmp keep the last complete conversion's
values. Parked, the top plate is clamped to Vrefn, the input switches are open, every bottom
plate is at Vrefn, the comparator is in reset, and the kit clock gate holds the clock of 25 of
the controller's 29 flops; clk still reaches the clock buffer, the gate's clock pin and the
four synchroniser flops. When sleep falls, c0 begins at the third rising edge; the first
conversion tracks for the usual 1.5 clocks and is right after a 0.47 V input step taken at
its c0 (the sleep bench's wake conversion, every corner).

Sleep current with clk running at 19.2 MHz (the sleep_current row; run J, runs/sleep.txt;
extracted core, the controller as its kit cells on transistors), the
mean of each supply over 16 clocks from one clock after the park (the bench raises sleep in
c1 of a conversion, 4.25 clocks after reset is released at 0.25 T, and parks at 7 T):

| corner | total | vdda | vddd | vrefp | vrefn |
|---|---|---|---|---|---|
| tt | 1.331 uA | 0.003 uA | 1.328 uA | 0.00001 uA | 0.0003 uA |
| ss_cold | 1.124 uA | 0.002 uA | 1.122 uA | 0.00001 uA | 0.0002 uA |
| ff_hot | 1.928 uA | 0.256 uA | 1.672 uA | 0.00003 uA | 0.0004 uA |

Nearly all of it is the clock's reach into vddd. vdda's part at ff_hot depends on the
comparator's last decision, which its output latch holds while parked: about 0.27 uA with it
low and 0.17 uA with it high in the same deck, extracted core (runs made by hand, recorded in
runs/sleep.txt); the bench parks with it low. With clk stopped once parked, the parked
macro's current at ff_hot is 0.177 uA (vdda 0.160, the comparator's latch and the top
switch's inverter; vddd 0.017; park_leak on the extracted core and the gate-level controller,
runs/sleep_leakage.txt). Stopping clk while parked was
simulated for the leakage only, not for the wake: clk must run for the synchronisers to see
sleep fall.

## References

vrefp and vrefn each deliver a charge at every bit decision. From benches/extremes.py
(`make extremes`, runs/extremes.txt, commit 2416912, the extracted core through the benches'
50 Ohm a reference), worst over seven conversions at 0.2 .. 1.38 V, in range and at the ends:

| corner | vrefp peak | vrefp charge a conversion | vrefn peak | vrefn charge a conversion |
|---|---|---|---|---|
| tt | 0.350 mA | 1.048 pC | 0.601 mA | 1.544 pC |
| ss_cold | 0.181 mA | 1.182 pC | 0.411 mA | 1.734 pC |
| ff_hot | 0.570 mA | 0.920 pC | 1.108 mA | 1.374 pC |

Charge is drawn from vrefp and, at most codes, returned into vrefn (a reference that sinks
current counts as drawn in the power figures): a reference buffer must source and sink. At
2.4 MS/s, 1.73 pC a conversion is 4.2 uA of mean current.

## Absolute maximum ratings

| item | rating | basis |
|---|---|---|
| vdda, vddd | 1.62 .. 1.98 V in operation | the specification's corners; 1.8 V devices of sky130A |
| vin | 0.2 .. 1.38 V, converted to code 0 and code 31 | benches/extremes.py on the extracted core at tt, ss_cold and ff_hot (runs/extremes.txt, @EXTRUN@): the codes at the ends and the next in-range conversions right; benches/devices.py at ff_hot (runs/devices.txt, @DEVRUN@): no device past the rule of design review R16 over a full-scale sine and at both ends |
| vrefp, vrefn | 1.2 V and 0.6 V | the only levels simulated |
| power-up order | vdda with or before vrefp and vrefn; vin at any time within its range | vrefp reaches the drivers' PMOS sources and vrefn the top switches' PMOS, p+ diffusions in n-wells on vdda, which a reference above vdda would forward-bias; vin reaches only n+ diffusions in the p-substrate (the input switches and the bootstrap's sampling device are NMOS). Read from the schematics; the wake bench ramps all four supplies together from 0 V (runs/wake.txt), and no other order was simulated |

The device-voltage rule (design review R16; benches/devices.py, tools/stress.py) at ff_hot,
1.98 V: each device's gate-source, gate-drain and drain-source voltage within 1.98 V (+ 0.5 mV
at a rail) in every settled state, between them past it by no more than 19.8 mV (1 % of the
rating; the kit's own buffer on trk_in holds its output 11 mV past vdda for 4 ns there: doc/
failures.md F37) except for at most 1 ns; gate-bulk past 1.98 V only while the channel is on;
junction and n-well reverse bias within 5.5 V (the kit's class for the 1.8 V devices'
junctions, sky130_fd_pr__diode_pw2nd_05v5 and __diode_pd2nw_05v5). On the extracted core
(@DEVRUN@): no breach; worst settled @DSET@ V; edges up to @DANY@ V at an instant; the
longest tail beyond 19.8 mV @DTAIL@ ns (the margin to 1 ns is small); gate-bulk up to @DGB@ V
on the bootstrapped switches, their channels on whenever it is past 1.98 V; junctions and the
bootstrap's ct well up to @DJ@ V.

Wider inputs were tried before the bootstrap: at 1.45 V the top plate dipped to -0.045 V, and
at 0.0 or 0.1 V more than 1.98 V stood between plates and the drivers' gates at the edges
(runs/extremes.txt of commit 2416912, its header).

## Area

| part | um2 | source |
|---|---|---|
| sar5_core (array, twelve slices, top switch, comparator) | 14315 (106.7 x 134.2 um) | drawn (layout/sar5_core.tcl), signoff's sar5_core.area_um2; the plan's budget is 10000 um2 and the array alone is 8055 um2 |
| sar5_ctrl, as placed and routed by the stock flow | 4326 (die); 217 cells, 2052 um2 of cells (runs/flow.txt, the run after the park's change) | flow bench (ORFS finish report) |

The macro's top level (core, controller and the kit buffers between them, placed together) is
not drawn in this release.

## Plots

Made by scripts/datasheet_plots.py from the records of run H at tt: the model's nominal run
(the fine ramp, its lin.csv, and the sine's spectrum by tools/fft.py --csv) and, on the
transfer plot, the staircase on the extracted core; the layout by scripts/layout_png.py. Each
plot names its run at its foot.

![DNL and INL](sar5_dnl_inl.png)

![spectrum](sar5_spectrum.png)

![transfer](sar5_transfer.png)

![sar5_core](sar5_core.png)

## Not in this release

- The bootstrapped input switch of the specification comes later (signoff/pending). With it
  come the device-voltage bench at ff_hot (F28), the input lag's spread and the power-up
  order.
- The macro's top level is not drawn: the core is drawn and extracted, the controller is
  placed and routed apart by the stock flow.
