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
      vrefn --[slice wt=32]--> rb                                                     |
 vrefn --[topsw: two matched TGs, trk_top]--> top, ref                                |
                          [comp: StrongARM, PMOS pair, inn = top, inp = ref, SR latch]-- cmp
 clk --> [sar5_ctrl: phase, SAR, tmode, sleep, reset] --> trk_top, trk_in, s[4:0], cmp_clk
                                                     --> d[4:0], eoc, tcmp
```

## Results

From `signoff run signoff/soarcode.toml` on the circuits of commit 896b472 (leaf cells, core,
tops and benches), 2026-12-25, 14 min 47 s wall on 8 cores. Every figure is from the
schematic: the leaf cells' xschem netlists with junction areas and estimated wire loads, the
kit's models, no layout extracted yet. CI repeats the run on every landing and prints it.

| row | limit | figure | where | status |
|---|---|---|---|---|
| function_typ: staircase, worst code error | at most 1 code | 0 | tt | met, schematic |
| function_corners: staircase, worst code error | at most 1 code | 0, 0, 0 | tt, ss_cold, ff_hot | met, schematic |
| missing_codes: codes never produced on the staircase | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | met on the schematic; the row asks for the extracted core, not drawn yet |
| first_transition: 0 -> 1 minus Vrefn + 1 LSB, mean -/+ 3 sigma, 10 samples | -1 .. +1 LSB | -0.56 .. +0.50, -0.56 .. +0.69, -0.62 .. +0.39 | tt, ss_cold, ff_hot | met, schematic |
| tmode_code1 / _code16 / _code31: test-mode trip minus normal-mode transition | -0.25 .. +0.25 LSB | 0.00 / 0.00 / 0.00 | tt | met, schematic |
| power: vdda + vddd + vrefp + vrefn at 2.4 MS/s on the 581.25 kHz sine | at most 150 uW | 29.3 (7.1 + 19.1 + 2.0 + 1.0) | tt | met, schematic, gate-level controller |
| power_stretch | at most 100 uW | 29.3 | tt | met (stretch) |
| dnl, inl, enob, enob_stretch, model_agreement | | not measured | | the model is not built (signoff/pending) |
| logic_bench, logic_reset, flow_* | | not measured | | the logic and flow benches are not built (signoff/pending) |

The normal-mode transitions that the tmode rows compare against sat at -0.055 LSB (code 1),
+0.005 LSB (code 16) and +0.105 LSB (code 31) from ideal, same run.

Only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending, `signoff run` ends
`SIGNOFF OPEN`: the converter is not signed off.

## Use

    make typ     # the whole converter on transistors at tt, 1.8 V, 27 C, controller through d_cosim,
                 # on a staircase of half-LSB steps: prints code_error_max, missing_codes, nonmonotonic
    make test    # the measurement code's tests, the controller's Icarus tests, then signoff run
                 # on each configuration in signoff/

Other targets: `make corners` (the staircase at tt, ss_cold and ff_hot), `make tmode CODE=N`
(test-mode trip point of code N against the normal-mode transition; with NORMAL=1 the
normal-mode transition alone), `make first` (CORNER=tt, ss_cold or ff_hot, ten samples),
`make power`, `make comp-offset` (the comparator on its real floating loads, recorded in
runs/), and the build steps `make netlists` (xschem netlists of the leaf cells), `make cosim`
(the controller compiled for d_cosim), `make gates` (Yosys synthesis onto sky130_fd_sc_hd and
the gate-level top).

Needs, as installed on the build machine: ngspice 45 with d_cosim and Icarus's libvvp,
xschem, Icarus Verilog, Yosys, Python 3, the sky130A kit under `PDK_ROOT`, and `signoff`,
the sign-off command this project is judged by (`signoff help`). `signoff run` prints the
verdict on its last line; only `SIGNOFF PASS` is signed off.

## Layout of the sources

| path | what |
|---|---|
| cells/sar5_array.sch | 32 unit cap_mim_m3_1 (16, 8, 4, 2, 1, terminating dummy), 32-unit replica, 36 edge dummies; typed out by scripts/gen_array_sch.py |
| cells/sar5_slice.sch | one bit's input TG and split-gate driver; parameter wt, the bit's weight |
| cells/sar5_topsw.sch | two matched TGs holding top and ref at vrefn |
| cells/sar5_comp.sch | StrongARM, clocked PMOS tail, PMOS input pair, NOR SR latch, output buffer |
| src/sar5_core.spice | array, seven slices, topsw, comparator, estimated wire loads (hand-written) |
| src/sar5_adc_cosim.spice | the macro: core, kit buffers, controller through d_cosim on Icarus |
| src/sar5_adc_gates.spice | the macro with the controller as its synthesised netlist (generated by `make gates`) |
| rtl/sar5_ctrl.sv | the SAR controller, synthesisable SystemVerilog |
| benches/ | staircase, search (first, tmode), power, comp_offset |
| tools/staircase.py | the staircase measurement (code error, missing codes, monotonicity) |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| doc/ | failures.md (design failures met, cause and fix), review.md (design review findings) |
