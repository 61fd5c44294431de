# Design review: findings and the tests or runs that close them

The findings are those of the design review of the plan (soarcode design review, one round,
before any circuit: R1 .. R9), of its review of the first landing (R10 .. R12 and the
lesser findings L1 .. L5) and of its review of the landing with the drawn core, the model and
the flow (R13, R14 and the lesser findings L6 .. L9). Status: closed (the test or run exists and meets its bound),
measured so far (a first measure exists; the closing run is later), or open (the later part
where it closes is named). Figures name the run that made them and say whether they come
from the schematic or from the drawn core's C-only extraction.

| id | finding | test or run that closes it | where it runs | status |
|---|---|---|---|---|
| R1 | evaluation kickback on the floating top plate against a stiff vrefn | blk_comp (benches/blk_comp.cir): the comparator inside the core on its real floating loads, five comparisons of one DAC state; the first_transition row; trip16 on the core alone; the model takes its offset and kick residue from blk_comp at each corner and seed | `make blocks` (runs/blocks_*.txt); first bench in `signoff run signoff/soarcode.toml`; `signoff run signoff/sar5_core.toml`; the model bench | closed on the extracted core (below), and in the model: model_agreement within 0.04 LSB at every corner (runs/agree.txt) |
| R2 | the input switch's Vin-dependent lag is invisible to ENOB | blk_slice (each slice's on-resistance and the tau_eff spread); blk_lag (each plate's delay behind a ramping source inside the extracted core, tau_k(V)), which the model's input lag takes whole; `make sine` at ss_cold, transistors against the model | `make blocks` (runs/blocks_*.txt); the model bench; runs/sine_ss_cold.txt | closed: tau_eff spread 0.76 ns at ss_cold against 1 ns from the slices alone (blk_slice, after F11), 0.87 ns in place inside the extracted core (blk_lag, below); the model's enob at ss_cold 4.604 bits with that lag (runs/model.txt); the sine comparison below (R11) |
| R3 | tcmp taken from the wrong comparison for code 16 | tmode rows at codes 1, 16, 31; the controller's Icarus test of the tcmp slot (codes 0, 1, 2, 4, 8, 16, 31) | `make rtl-test` and `make gates-test` in `make test`; tmode bench in `signoff run` | closed on the extracted core at tt: diff_lsb 0.00 at codes 1, 16 and 31 (below); the logic bench's slot probes at every code (runs/logic.txt) |
| R4 | first-transition stack near 1 LSB | first_transition row, 10 samples, 3 sigma, three corners; stack table from block runs | first bench in `signoff run` | closed on the extracted core: mean -/+ 3 sigma within -0.87 .. +0.60 LSB at the three corners against 1 (below; the .ci/run of commit a91bc23 read -0.869 .. +0.597) |
| R5 | DNL arithmetic does not reach the goal | blk_array: each bit's weight and Cp inside the extracted core at each seed; the model's dnl row, 10 seeds at every corner | `make blocks` (runs/blocks_*.txt); the model bench in `signoff run` | closed: worst weight error 0.015 Cu (budget 0.02), Cp 2.3 to 2.9 % of the array; dnl 0.157 / 0.160 / 0.126 LSB, worst of the row's 10 seeds at tt / ss_cold / ff_hot, against 0.5 (runs/model.txt) |
| R6 | CI time far over 30 minutes with 9-step bisections | runs/ci_budget.txt (scripts/ci_budget.py from the sign-off's own run folders: each bench's runs, conversions, transients and CPU, before and after); each search bisected in one ngspice run steered by the converter's own codes, 11 conversions after the reset (benches/search.py; its known cases on an ideal bench-side quantizer in tests/test_search.py); the converter decks' step control cut by a profile (runs/conversion_cpu.txt, runs/search_control.txt); the model run at 41 % of its CPU (runs/model_cost.txt); faults on rows of one corner or no samples; CI prints each signoff run's wall time and CPU and the cost table | .ci/run | closed: .ci/run on a clean clone of commit 2249ac6 took 1322 s on 8 cores (4928 s before), the sign-off's CPU 138 CPU-minutes in all against 200 (about 461 before); a search 11 conversions and about 100 s of CPU (39 and 410 s before), a staircase about 430 s (770), a model run about 67 s in the sign-off (122); every figure of the results table within its resolution (runs/readme_figures.txt) |
| R7 | 4096-sample sine holds only 128 distinct phases | tools/fft.py states the phases it holds (128, each 32 times, on the model's record) and requires at least 64; tests/test_fft.py reads a sine of known SNDR (a 3rd harmonic 30 dB down: 30.00 dB) and an ideal 5-bit sine against a direct time-domain computation, both on that same phase set | pytest in `make test` | closed |
| R8 | doubled-width DNL case reads 0.935 under terminal DNL | tests/test_lin.py: code k twice as wide with k+1 missing (k = 5 and 20), T1 and T31 unmoved: DNL_k = +1 and DNL_k+1 = -1 exactly | pytest in `make test` | closed |
| R9 | a 4x4 um MIM is 34.4 fF, not 32 fF | the model takes Cu from a lone kit MIM of the array's size in blk_array (53.05 fF at tt, 61.35 at ss_cold, 45.48 at ff_hot) and the weights and Cp from the extracted array by simulation; never from drawn size | the model bench | closed |
| R10 | an upward full-scale input step does not settle on the top plate at ss_cold | blk_topsw (a full-scale step up and down on the array's load, the switch's current law); benches/steps.cir (the review's failing sequence); the staircase converted 0, 63, 1, 62, ... | `make blocks`, `make steps CORNER=ss_cold` (runs/blocks_*.txt, runs/steps_*.txt); staircase in `signoff run` | closed on the extracted core (below) |
| R11 | no bench could fail on R10 | the staircase's order 0, 63, 1, 62, ... (every conversion after a step of up to full scale, both ways); `make sine` on transistors at ss_cold against the model; the model's tracking law from blk_itop (the top switch's current law) | staircase bench in `signoff run`; `make sine` (runs/sine_ss_cold.txt) | closed: at ss_cold on the extracted core the transistors read 17 of 128 codes one off, with the sign of a lag; the model with its noise set to 0 reads the same code on 125 of 128 (3 differ, each within 0.2 LSB of a transition), with its noise 109 of 128 (runs/sine_ss_cold.txt) |
| R12 | the kick cancels only by exact top/ref matching | top and ref drawn as mirror images; their extracted capacitance; blk_comp on the extracted core at ff_hot for S = 10000 and S = 00001; trip16 in signoff/sar5_core.toml | runs/r12_extraction.txt, runs/r12_comp_ff_hot.txt; `signoff run signoff/sar5_core.toml` | closed on the extracted core (below) |
| L1 | the comparator bench read its kick residue 3.5 ns into the reset | blk_comp reads top - ref where each next comparison starts (kick1_mv after one, kick4_mv after four) | `make blocks` | closed: under 0.03 mV after four comparisons at every corner (runs/blocks_*.txt), against 0.94 mV |
| L2 | tmode_code16 compares the same comparison in both modes | codes 1 and 31 carry the history (as the specification's rows stand); the code-16 row stays a check of the slot | tmode bench in `signoff run` | noted: no change; the row is locked |
| L3 | the clock's own power was not counted | a kit clock buffer (sky130_fd_sc_hd__clkbuf_2) on vddd takes clk in both tops; power rerun | power bench in `signoff run` | closed (README) |
| L4 | the top switch's PMOS is off at ss_cold, so its note on injection holds at tt only | sar5_topsw's note rewritten with the low-Vt switches (F10): the PMOS conducts while top is well above vrefn, is off near it at ss_cold | cells/sar5_topsw.sch | closed |
| L5 | max(0.42, ...) made b0's and bd's input NMOS 1.7 times the per-unit width | the input TG is now 1 um NMOS and 2 um PMOS a unit for every bit, no floor (F11) | cells/sar5_slice.sch; blk_slice | closed |
| R13 | asleep, the 19.2 MHz clock still toggles every controller flop (11.9 uW at tt, the review's run); 1.31 uA on vdda at ff_hot with the clock stopped, not located | the sleep bench and the locked sleep_current row (at most 3 uA at every corner, clock running, extracted core), with the first conversion after wake; a kit clock gate on every flop but the synchronisers | the sleep bench in `signoff run signoff/soarcode.toml` (not built yet) | open: closes in the sleep part (architecture, order of work, item 5); soarcode:spec:sleep_current stands in signoff/pending |
| R14 | the comparator's noise figure comes from .noise at a non-physical operating point (1.96 / 3.46 / 1.58 mV rms, an upper estimate) | a time-domain noise bench: seeded sources sized from each device's 4kT gamma gm, many decisions at small fixed inputs, a Gaussian fit, a check that the input pair is saturated; the model takes its figure | blk_noise inside the model bench | open: closes in the sleep part (item 5); until then the model takes the .noise upper estimate, and the ENOB stretch goal is missed with it (signoff/pending) |
| L6 | the references' peak current and charge per conversion are unstated | a transient at each corner through the benches' 50 Ohm; the datasheet states them | the datasheet | open: the sleep part (item 5) |
| L7 | no absolute-maximum input is stated (at Vin 1.8 V the top plate goes to -0.30 V) | the stated range tested at both ends, every device within 1.98 V, the next in-range conversion right | a bench of the sleep part, and the bootstrapped switch's (item 6) | open |
| L8 | tmode and tcode enter flops at c0 without a synchroniser or a stated setup and hold | the timing stated in the datasheet, or a synchroniser | the flow's SDC and the datasheet | open: the sleep part (item 5) |
| L9 | the power bench's looser step control read one ff_hot conversion one code low in a copy; it checks no codes | the power bench says that it checks no codes; it runs at tt only and its figure is power, not codes | benches/power.cir | open: its header states the looser control and its measurement (runs/conversion_cpu.txt); the statement that it checks no codes comes with the sleep part (item 5) |
## R1
The comparator inside sar5_core (inn on the top plate with the array and slices behind it,
inp on the replica with its own six slices behind it), first comparison at S = 10000, Vin
bisected to 0.006 LSB. With the replica's bottom plates on vss as first planned the trip
point sat +0.31 LSB high; with them held at vrefn by slices it was +0.037 LSB (doc/failures.md
F1). The low-Vt input pair that ss_cold needed (F4) kicks about 25 mV, and rb's wiring then had
to equal the bit nets' sum (F5); the drawn core keeps it so by drawing the replica's slices
and wiring as the mirror image of the bits' (R12). On the extracted core, trip16 in
`signoff run signoff/sar5_core.toml` reads -0.038 / -0.032 / -0.050 LSB at tt / ss_cold /
ff_hot after F14 (the comparator's clkb coupling balanced); kick residue after four
comparisons under 0.03 mV at every corner (runs/blocks_*.txt).

## R6: the sign-off's cost
The landed sign-off (commit 70cc98f) spent about 461 CPU-minutes of benches in one `signoff run
signoff/soarcode.toml`, each bench run once and timed (runs/ci_budget_before.txt): the
ten-sample first bench at three corners 205 of them (39 conversions a search, coarse 13 and
fine 24, about 410 s a sample), the model bench 67 (33 runs of about 2 min, blk_comp's 20
transients half of each), the staircase 38, tmode 44, agree 27, and the array fault's rerun of
the dnl row 61 (30 model runs). Its .ci/run on a clean clone of commit a91bc23 took 4928 s.

What changed, each with its record:
- Searches by count (benches/search.py): a warm-up, the bracket's two ends (-1.5 and +1.5 LSB,
  each checked: a transition outside fails the search, never clips), eight bisection steps:
  3/256 = 0.0117 LSB in 11 conversions after the reset, one ngspice run, steered by the
  converter's own codes in ngspice's control loop (stop, read, alter, resume); Vin keeps its
  1 ns edges through 1 kOhm. Known cases on an ideal bench-side quantizer: planted offsets
  found within 0.02 LSB in at most 12 conversions, both modes; a transition outside the bracket
  fails on either side; a garbled record fails (tests/test_search.py). Old against new search
  at the three corners: within 0.0117 LSB (runs/search_bisect.txt).
- A conversion's CPU (runs/conversion_cpu.txt): device evaluation 64 % of a conversion, matrix
  factor and solve 25 %; 68 % of the time points are sub-0.1 ns steps after each clock edge,
  set by chgtol alone. The converter decks take chgtol 0.5 fC, a 5 ns step cap and KLU
  (benches/stimuli.py): 10.1 -> 5.2 s a conversion at tt in the profile deck; the staircase's
  64 codes unchanged at three corners; every transition within 0.001 LSB. The searches take
  the same control on the sparse solver (KLU's pause read the operating point: design failures
  F20): within one step of the old control's figures at three corners (runs/search_control.txt).
- The model run (runs/model_cost.txt): blk_comp finds both trip points in one search of about
  7 transients instead of 15 halvings, blk_lag and blk_array on 2 ns steps: 118 -> 49 s at tt,
  120 -> 49 s at ss_cold, every parameter within its resolution.
- Faults on short rows: the interface fault is now the s1 and s0 buffers swapped, caught by
  tmode_code1 (+0.996 LSB; two searches at tt). The s3 and s2 swap it replaces moves no row but
  the staircase's (codes 1, 16 and 31 drive s3 and s2 alike), and a fault whose bench only
  crashes is not counted as caught (a probe fault that made the logic bench exit 1 was
  reported "no item went from pass to fail"). The array fault fails enob (4.13 / 4.08 / 4.14
  bits), three model runs, instead of dnl's thirty.

After: .ci/run on a clean clone of commit 2249ac6 took 1322 s on 8 cores; the sign-off's CPU
in all 138 CPU-minutes (runs/ci_budget.txt): first 46, model 37, staircase 22, tmode 10, agree
7.5, power 4.6, flow 2.4, faults 5.7, sar5_core 3.0. The staircase run (65 conversions, about
7 min) and the power run (about 4.5 min) stay over the plan's 3 minutes a bench run.

## R3
The controller's Icarus test (tests/rtl/tb_sar5_ctrl.sv, `make rtl-test`, and on the
synthesised netlist `make gates-test`) checks tcmp's comparison slot for codes 0, 1, 2, 4, 8,
16 and 31 with a comparator stand-in that answers differently in each comparison: 82 checks,
0 failed. On transistors, in `signoff run signoff/soarcode.toml` on commit 7b591c7 (extracted
core, tt): diff_lsb 0.00 at codes 1, 16 and 31, against +-0.25; the normal-mode transitions
sat at -0.045, -0.035 and +0.005 LSB. With the searches by bisection (run G of the README,
commit 2249ac6): diff_lsb 0.00 at all three codes, the normal-mode transitions at -0.041,
-0.041 and +0.006 LSB. The planted interface fault (s1 and s0 swapped) reads +0.996 at code 1.

## R4
First measured by `signoff sim signoff/soarcode.toml first` with the first comparator
(runs/first_transition.txt): sigma 0.35 to 0.38 LSB over ten samples at each corner, mean
less 3 sigma -1.32 LSB at ff_hot: missed. The stack's largest term was the comparator's
mismatch, 7.2 mV sigma at Vx from a low-Vt input pair of 3 um2 a side (comparator alone, 12
seeds), against the 2 mV budget. The pair of 12 um2 a side with a slow tail switch
(doc/failures.md F7) reads 2.9 mV alone, and in `signoff run signoff/soarcode.toml` on the
circuits of commit 896b472: sigma 0.18 / 0.21 / 0.17 LSB, mean -/+ 3 sigma within -0.56 ..
+0.50, -0.56 .. +0.69 and -0.62 .. +0.39 LSB at tt / ss_cold / ff_hot: met on the schematic.
Still above the 2 mV budget; the row has 0.31 LSB of margin at its worst corner.
On the drawn core (`signoff run signoff/soarcode.toml`, commit 7b591c7, extracted): sigma
0.236 / 0.237 / 0.238 LSB, mean -0.134 / -0.115 / -0.154 LSB, mean -/+ 3 sigma within -0.84 ..
+0.58, -0.83 .. +0.60 and -0.87 .. +0.56 LSB at tt / ss_cold / ff_hot: met, with 0.13 LSB of
margin at ff_hot; with the searches by bisection (run G of the README, commit 2249ac6):
-0.85 .. +0.58, -0.83 .. +0.60 and -0.87 .. +0.56 LSB. The first comparison alone sits at
-0.04 LSB (trip16); the 0 -> 1 transition,
decided in the fifth comparison, about 0.1 LSB lower: not pinned down. The comparator's noise,
estimated from .noise at its balanced point (an upper estimate, benches/blk_noise.cir), reads
1.6 to 3.5 mV rms against the 0.5 mV budget (runs/blocks_*.txt); it does not enter the
transistor benches and will enter the model.

## R10
Repeated first with benches/steps.cir on the switches of the first landing, ss_cold: codes
31, 0, 15, 0, 27 for 1.19, 0.616875, 0.901875, 0.6046875, 1.183125 V, and blk_topsw read the
top plate 61.2 mV above vrefn at the sampling instant after a full-scale step up (F10). With
low-Vt switches (NMOS W 4 um, PMOS W 2 um L 0.35 um, top and ref alike) blk_topsw reads
within 0.0001 mV both ways at tt, ss_cold and ff_hot (runs/blocks_*.txt), the switch
carrying 87 to 300 uA for top 0.05 to 0.4 V above vrefn at ss_cold, and `make steps` reads
31, 0, 16, 0, 31 at ss_cold and at tt on the extracted core (runs/steps_ss_cold.txt,
runs/steps_tt.txt). The crossings (runs/crossings.txt) repeat blk_topsw at six more
conditions.

## R11
The staircase bench (benches/staircase.cir, typed out by scripts/gen_conv_decks.py) converts
its 64 levels in the order 0, 63, 1, 62, ...; its record keeps each level's j, and
tools/staircase.py reads the figures by j (record format 2, tests in tests/test_staircase.py).
function_typ, function_corners and missing_codes hold with it on the extracted core (README).
`make sine CORNER=ss_cold` (runs/sine_ss_cold.txt, commit c730cf7) converts one period of the
581.25 kHz sine on the extracted core, 128 conversions, and runs the model on the same samples
after its own block runs at ss_cold. The transistors read 111 of 128 codes equal to the ideal
code of the sine's value at the sampling instant and 17 one off, low where the sine rises and
high where it falls: a lag of up to 0.23 LSB (4.3 mV), about 4 ns at the peak slope. The model
carries the plates' lag (2.5 .. 3.5 ns at ss_cold, blk_lag) and the top plate's own tracking
error behind its switch (blk_itop's current law); with its noise set to 0 (appended by hand to
the record: the run's parameters with noise_rms_mv 0) it reads the transistors' code on 125 of
128 samples, and 18 off the ideal against their 17: the lag that the first landing could not
account for is reproduced by the two together. With its noise (the .noise upper estimate, 3.5 mV rms at
ss_cold) 19 differ, none by more than one.

## R2, R5, R9: the model's parameters from the extracted core
benches/model.py runs, at each corner and seed, blk_array (weights, Cp, and Cu from a lone
kit MIM of the array's unit: R9), blk_comp (offsets of the first and the later comparisons,
kick residue, two decision times), blk_lag (each plate's input lag tau_k(V) inside the
extracted core: R2), blk_itop (the top switch's current law) and blk_noise (the comparator's
.noise upper estimate), writes them for model/sar5_model.sv and runs it on the fine ramp and
the 4096-sample sine with the controller's RTL. Figures (runs/model.txt, commit c730cf7):
dnl 0.157 / 0.160 / 0.126 LSB and inl 0.130 / 0.130 / 0.133 LSB, worst of the rows' ten
seeds at tt / ss_cold / ff_hot (limit 0.5; the nominal runs read 0.078 / 0.157 / 0.076 and
0.063 / 0.157 / 0.064); enob 4.742 / 4.604 / 4.780 bits nominal (limit
4.5; the stretch 4.8 is missed: the noise estimate of 2.0 / 3.5 / 1.6 mV rms costs 0.1 to 0.3
bit); the model's 15 -> 16 transition within -0.012 / -0.038 / -0.018 LSB of the whole
converter's on transistors (runs/agree.txt, limit 0.2). In place, the array's effective lag
spreads 0.32 / 0.87 / 0.13 ns over 0.6 .. 1.2 V (blk_lag, against 1 ns at ss_cold); the plates
alone 2.45 .. 3.53 ns at ss_cold.

## R12
layout/sar5_array.tcl draws the replica half as the array half's mirror image about the
array's centre line; layout/sar5_core.tcl draws the replica's six slices, their rb wiring,
top's and ref's met4 runs and the top switch pair as mirror images, and places the
comparator flipped so that inn sits under top. From the C-only extraction (runs/
r12_extraction.txt): wiring 120.588 fF on top and 120.581 fF on ref (0.006 %; the MIM units
are the same 32 on each), rb's wiring 201.55 fF against 202.36 fF for the six bit nets'
wiring less their couplings to each other (-0.4 %), and top's coupling to the bit nets
93.40 fF against ref's to rb 93.49 fF. blk_comp on the extracted core at ff_hot, nominal:
-0.050 LSB at S = 10000 and -0.062 LSB at S = 00001 (runs/r12_comp_ff_hot.txt). Before F14
the extracted core read -0.19 and -0.20 LSB there: not top/ref, but clkb's unequal coupling
to the comparator's two output nodes.

## L1 .. L5
L1: blk_comp reads the residue as top - ref at the start of the second and fifth
comparisons against the first's. L3: the clock buffer's power is in vddd's figure (README).
L2 is left as the rows stand: the code-16 row compares the first comparison in both modes.
