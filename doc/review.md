# Design review: findings and the tests or runs that close them

The findings are those of the design review of the plan (soarcode design review, one round,
before any circuit). Status: closed (the test or run exists and meets its bound), measured so
far (a first measure exists; the closing run is later), or open (the later part where it
closes is named). Figures name the run that made them; all are from the schematic.

| id | finding | test or run that closes it | where it runs | status |
|---|---|---|---|---|
| R1 | evaluation kickback on the floating top plate against a stiff vrefn | `make comp-offset` (benches/comp_offset.cir): the comparator on its real floating loads, first comparison; then the first_transition row | make target, recorded in runs/comp_offset_tt.txt; first bench in `signoff run` | closed on the schematic: systematic +0.006 LSB at tt, first_transition met (R4); the model's use of it waits for the model |
| R2 | the input switch's Vin-dependent lag is invisible to ENOB | slice lag run at ss_cold; the model's input lag; `make sine` | later, with the model | open: the model and `make sine` are not built |
| R3 | tcmp taken from the wrong comparison for code 16 | tmode rows at codes 1, 16, 31; the controller's Icarus test of the tcmp slot (codes 0, 1, 2, 4, 8, 16, 31) | `make rtl-test` and `make gates-test` in `make test`; tmode bench in `signoff run` | closed on the schematic at tt (below) |
| R4 | first-transition stack near 1 LSB | first_transition row, 10 samples, 3 sigma, three corners; stack table from block runs | first bench in `signoff run` | closed on the schematic: worst 0.69 LSB against 1 (below); to be repeated on the extracted core |
| R5 | DNL arithmetic does not reach the goal | weight run of the array; the model's dnl row | later, with the model | open: the model is not built |
| R6 | CI time far over 30 minutes with 9-step bisections | one conversion timed (below); searches of two ngspice runs each (benches/search.py); CI prints each signoff run's wall time | .ci/run | measured so far: 15 min for the benches built (below); the model, agree, logic and flow benches are still to come |
| R7 | 4096-sample sine holds only 128 distinct phases | known-SNDR test of the SNDR reader on the same phase set | later, with the model's fft measurement | open |
| R8 | doubled-width DNL case reads 0.935 under terminal DNL | test built with code k doubled and k+1 missing | later, with the lin measurement | open |
| R9 | a 4x4 um MIM is 34.4 fF, not 32 fF | the model reads C from the kit or extraction; the array uses 5 x 5 um units whose value comes from the kit's model in every simulation | later, with the model | open for the model; the transistor benches use the kit's MIM model throughout |

## R1
`make comp-offset`, schematic, tt: the comparator inside sar5_core (inn on the top plate with
the array and slices behind it, inp on the replica), first comparison at S = 10000, Vin
bisected to 0.004 LSB. With the replica's bottom plates on vss as first planned the trip
point sat +0.31 LSB high; with them held at vrefn by a slice of weight 32 it was +0.037 LSB
(doc/failures.md F1). The low-Vt input pair that ss_cold needed (F4) kicks about 25 mV, and
rb's wire load then had to equal the bit nets' sum (F5). With the larger pair and slow tail of F7 the
current figures, +0.006 LSB and a differential kick residue of -0.55 mV after one
evaluation, are in runs/comp_offset_tt.txt; the same deck at ss_cold and ff_hot read +0.018
and -0.064 LSB (runs/first_transition.txt).

## R6: one conversion timed
Timed before the searches were written, on this machine (one ngspice thread, schematic, tt):
the staircase bench, 65 conversions of the whole converter with the controller through
d_cosim, took 3 min 43 s in `signoff sim signoff/soarcode.toml staircase --corner tt`, about
3.3 s a conversion (8 clocks, 417 ns). A 9-step bisection of fresh transients would cost
9 x 2 conversions; the searches in benches/search.py instead take two ngspice runs each, a
coarse staircase of 13 levels (0.25 LSB apart) then a fine one of 24 levels (0.01 LSB apart),
39 conversions in all: 2 min 15 s for `first` at tt, one sample. tmode runs its normal-mode
and test-mode searches side by side, 2 min 14 s for three codes. Each signoff run's wall
time is printed by .ci/run. The whole `signoff run signoff/soarcode.toml` took 15 min wall on
8 cores (97 CPU-minutes) on the circuits of commit 34293cb and 14 min 47 s on those of commit
896b472, the ten-sample first bench at three corners the largest part; .ci/run on a clean
clone, build and tests included, took 871 s on the former.

## R3
The controller's Icarus test (tests/rtl/tb_sar5_ctrl.sv, `make rtl-test`, and on the
synthesised netlist `make gates-test`) checks tcmp's comparison slot for codes 0, 1, 2, 4, 8,
16 and 31 with a comparator stand-in that answers differently in each comparison: 82 checks,
0 failed. On transistors, in `signoff run signoff/soarcode.toml` on the circuits of commit 896b472
(schematic, tt): diff_lsb 0.00 at codes 1, 16 and 31, against +-0.25 (with the earlier
comparator of commit 34293cb: 0.00, -0.02, -0.01); the normal-mode transitions sat at
-0.055, +0.005 and +0.105 LSB.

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
