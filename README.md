# soarcode: sar5, a 5-bit 2.4 MS/s SAR ADC hard macro on SKY130

sar5 is a 5-bit, 2.4 MS/s charge-redistribution successive-approximation ADC for the I or Q
baseband of an 868/915 MHz IEEE 802.15.4 BPSK receiver; a receiver chip carries two. It
converts 0.6 .. 1.2 V (Vrefn .. Vrefp, 18.75 mV a code) from a 19.2 MHz clock, eight clocks a
conversion, on 1.8 V devices of sky130A. The comparator's inputs are the array's top plate
and a replica node of equal capacitance, released from Vrefn by matched switches on the same
edge, so the comparator's evaluation kick and the switches' charge injection are common mode.

```
 vin --1k--[slice x6: input TG | split-gate driver from vrefp/vrefn]--b4..b0,bd
                                                                     |
                              [array 16,8,4,2,1,1 x Cu]--------------+--> top (Vx) --+
                              [replica 32 Cu, plates on rb]----------+--> ref -------+
      vrefn --[slice x6, the bits' weights]--> rb                                     |
 vrefn --[topsw: two matched TGs, trk_top]--> top, ref                                |
                          [comp: StrongARM, PMOS pair, inn = top, inp = ref, SR latch]-- cmp
 clk --> [sar5_ctrl: phase, SAR, tmode, sleep, reset] --> trk_top, trk_in, s[4:0], cmp_clk
                                                     --> d[4:0], eoc, tcmp
```

## Results

From `signoff run signoff/soarcode.toml` on the circuits, layout and benches of commit
7b591c7 (those of the landing; later commits change documents, records and time-outs only),
2026-12-25: its spec checks took 70 min on 8 cores while the runs of runs/ shared the machine.
Every transistor figure is from the drawn core's C-only extraction (Magic, through signoff)
with the kit's sky130_fd_sc_hd cells (interface buffers, the gate-level controller) as their
SPICE netlists and the controller through d_cosim where the bench says so. CI repeats the run on
every landing and prints it.

| row | limit | figure | where | status |
|---|---|---|---|---|
| function_typ: staircase (64 levels converted 0, 63, 1, 62, ...), worst code error | at most 1 code | 0 | tt | met, extracted core |
| function_corners: the same at every corner | at most 1 code | 0, 0, 0 | tt, ss_cold, ff_hot | met, extracted core |
| missing_codes: codes never produced on the staircase | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | met, extracted core |
| first_transition: 0 -> 1 minus Vrefn + 1 LSB, mean -/+ 3 sigma, 10 samples | -1 .. +1 LSB | -0.84 .. +0.58, -0.83 .. +0.60, -0.87 .. +0.56 | tt, ss_cold, ff_hot | met, extracted core |
| tmode_code1 / _code16 / _code31: test-mode trip minus normal-mode transition | -0.25 .. +0.25 LSB | 0.00 / 0.00 / 0.00 | tt | met, extracted core |
| power: vdda + vddd + vrefp + vrefn at 2.4 MS/s on the 581.25 kHz sine | at most 150 uW | 35.5 (10.6 + 21.4 + 2.3 + 1.2) | tt | met, extracted core, gate-level controller, clock buffer on vddd |
| power_stretch | at most 100 uW | 35.5 | tt | met (stretch) |
| dnl, inl, enob, enob_stretch, model_agreement | | not measured | | the model is not built (signoff/pending) |
| logic_bench, logic_reset, flow_* | | not measured | | the logic and flow benches are not built (signoff/pending) |

first_transition by corner, same run: mean -0.134 / -0.115 / -0.154 LSB, sigma 0.236 / 0.237 /
0.238 LSB at tt / ss_cold / ff_hot. The normal-mode transitions that the tmode rows compare
against sat at -0.045 LSB (code 1), -0.035 LSB (code 16) and +0.005 LSB (code 31) from ideal.
The same run plants the circuit fault tests/faults/cosim_s3_s2_swapped.patch (the s3 and s2
interface buffers swapped) in a copy: caught, function_typ read 4 codes at tt. The faults
took 27 min of that run.

The drawn core alone, `signoff run signoff/sar5_core.toml` on the same commit: `SIGNOFF PASS` (DRC, LVS, extraction, the trip16 row at three corners, and its planted layout fault caught at -1.06 LSB).

| sar5_core | figure |
|---|---|
| DRC: KLayout deck and Magic's full rules | 0 errors |
| LVS: Magic extraction against src/sar5_core.spice over the leaf netlists, netgen | matched |
| trip16: first comparison (S = 10000) minus Vrefn + 16 LSB, extracted core alone | -0.038 / -0.032 / -0.050 LSB at tt / ss_cold / ff_hot (limit -0.5 .. +0.5) |
| area (signoff's sar5_core.area_um2) | 14315 um2, 106.7 x 134.2 um (the plan's budget is 10000 um2; the array alone is 8055 um2) |
| wiring capacitance in all (signoff's sar5_core.wiring_fF) | 893 fF |
| top and ref wiring (C only; the 32 MIM units each come on top) | 120.588 fF and 120.581 fF (runs/r12_extraction.txt) |

![sar5_core](doc/sar5_core.png)

Only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending, `signoff run
signoff/soarcode.toml` ends `SIGNOFF OPEN`: the converter is not signed off.

## Use

    make typ     # the whole converter on transistors at tt, 1.8 V, 27 C, controller through d_cosim,
                 # on a staircase of half-LSB steps: prints code_error_max, missing_codes, nonmonotonic
    make test    # the measurement code's tests, the controller's Icarus tests, then signoff run
                 # on each configuration in signoff/

Other targets: `make tmode CODE=N` (test-mode trip point of code N against the normal-mode
transition; with NORMAL=1 the normal-mode transition alone), `make first` (CORNER=tt,
ss_cold or ff_hot, ten samples), `make power`, and, outside CI, with their records in runs/:
`make corners` (the staircase at tt, ss_cold and ff_hot, nominal and three fixed mismatch
seeds each), `make blocks CORNER=C` (the block benches: comparator, noise, slices, settling,
top switch, array), `make crossings` (each block bench at the six crossings of
benches/targets.toml), `make steps CORNER=C` (the step sequence of design review R10),
`make sine CORNER=C` (one period of 128 conversions of the 581.25 kHz sine on transistors) and
`make layout` (draw, DRC, LVS and extraction through signoff, the staircase on the extracted
core at tt, the layout's PNG). The build steps: `make netlists` (xschem netlists of the leaf
cells), `make cosim` (the controller compiled for d_cosim), `make gates` (Yosys synthesis onto
sky130_fd_sc_hd and the gate-level top), `make layout-gds` (Magic draws the core).

Needs, as installed on the build machine: ngspice 45 with d_cosim and Icarus's libvvp,
xschem, Magic, Icarus Verilog, Yosys, Python 3 (KLayout's Python module for the layout's PNG
only), the sky130A kit under `PDK_ROOT`, and `signoff`,
the sign-off command this project is judged by (`signoff help`). `signoff run` prints the
verdict on its last line; only `SIGNOFF PASS` is signed off.

## Layout of the sources

| path | what |
|---|---|
| cells/sar5_array.sch | 32 unit cap_mim_m3_1 (16, 8, 4, 2, 1, terminating dummy), 32-unit replica, 36 edge dummies; typed out by scripts/gen_array_sch.py |
| cells/sar5_slice.sch | one bit's input TG and split-gate driver; parameter wt, the bit's weight |
| cells/sar5_topsw.sch | two matched low-Vt TGs holding top and ref at vrefn |
| cells/sar5_comp.sch | StrongARM, clocked PMOS tail, PMOS input pair, NOR SR latch, output buffer |
| src/sar5_core.spice | array, six bit slices, the replica's six slices, topsw, comparator (hand-written); its wiring comes from the drawn core's extraction |
| layout/sar5_core.tcl | Magic script that draws sar5_core from the block procs beside it (sar5_array.tcl, sar5_slice.tcl, sar5_topsw.tcl, sar5_comp.tcl) with the kit's device generators; doc/sar5_core.png (scripts/layout_png.py) |
| src/sar5_adc_cosim.spice | the macro: core, kit buffers, clock buffer, controller through d_cosim on Icarus |
| src/sar5_adc_gates.spice | the macro with the controller as its synthesised netlist (generated by `make gates`) |
| rtl/sar5_ctrl.sv | the SAR controller, synthesisable SystemVerilog |
| benches/ | staircase, steps and sine (typed out by scripts/gen_conv_decks.py), search (first, tmode), power, core_trip16, blk_* block benches; targets.toml for the runs outside CI |
| tools/ | staircase.py (code error, missing codes, monotonicity), netcap.py (a net's extracted wiring capacitance) |
| tests/ | pytest cases of the tools, the controller's Icarus bench, planted faults (tests/faults/) |
| signoff/ | the two sign-off configurations (soarcode: the converter; sar5_core: the drawn core alone), the locked limits, the pending list |
| runs/ | records of the targets outside CI, each naming its commit and source |
| doc/ | failures.md (design failures met, cause and fix), review.md (design review findings) |
