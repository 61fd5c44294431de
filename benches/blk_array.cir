sar5 block run: the array's bit weights and top-plate parasitic, as the converter sees them
* Inside sar5_core (the array with its slices, top switch, comparator in reset and wiring):
* Vin = 1.2 V is sampled; at 2 T every plate falls to vrefn (S = 00000), which moves the
* floating top plate by alpha_all times the plates' step; then each bit's plate alone goes to
* vrefp and back (s4 at 3 T, s3 at 5 T, ... s0 at 11 T, each for one clock): top moves by
* alpha_k times that plate's step. With C = sum of the six weights' capacitance and Cp all
* else on top,
*   alpha_all = C / (C + Cp),  alpha_k = C_k / (C + Cp),  w_k = 32 alpha_k / alpha_all,
* w_k in units of the mean unit (Cu = C/32), the terminating dummy wd = 32 - sum w_k, and
* cp_frac = Cp / C = 1/alpha_all - 1 (budget: under 0.10). Steps are read on the nodes
* themselves, 45 ns after each edge (settled: see blk_settle). Budget: |w_k - 2^k| within 0.02.
* A run is one mismatch sample (signoff sim --samples N gives N fixed seeds).
* The unit's own capacitance (design review R9: from the kit, never from drawn size): a lone
* 5 x 5 um cap_mim_m3_1, the array's unit device, on a 0.1 V/ns ramp, cu_ff = i / (dV/dt);
* it is its own mismatch sample, so it stands for the mean unit within the units' spread.
* One transient with a 2 ns maximum step: every reading is of a settled level (the edges get
* their small steps from the step control); a 0.2 ns step read every weight within 3e-5 Cu of
* this at tt and ss_cold (record model_cost).
* Prints w4 .. w0, dw4 .. dw0 (w_k - 2^k), wd, cp_frac, dw_max, cu_ff.
.include src/sar5_core.spice
.param T=52.083333n
vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 1.2
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
vtt tt0 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+0.5n} 0)
* trk_in is low until 5 ns: the operating point is then the hold state, in which the
* bootstraps' capacitors charge (sar5_boot), and tracking starts at 5 ns, as after a hold
vti ti0 0 pwl(0 0 5n 0 5.5n {vdd} {2*T} {vdd} {2*T+0.5n} 0)
vs4 s40 0 pwl(0 0 {3*T} 0 {3*T+0.5n} {vdd} {4*T} {vdd} {4*T+0.5n} 0)
vs3 s30 0 pwl(0 0 {5*T} 0 {5*T+0.5n} {vdd} {6*T} {vdd} {6*T+0.5n} 0)
vs2 s20 0 pwl(0 0 {7*T} 0 {7*T+0.5n} {vdd} {8*T} {vdd} {8*T+0.5n} 0)
vs1 s10 0 pwl(0 0 {9*T} 0 {9*T+0.5n} {vdd} {10*T} {vdd} {10*T+0.5n} 0)
vs0 s00 0 pwl(0 0 {11*T} 0 {11*T+0.5n} {vdd} {12*T} {vdd} {12*T+0.5n} 0)
vlo lo0 0 0
rtt tt0 tt1 50
rti ti0 ti1 50
rs4 s40 s41 50
rs3 s30 s31 50
rs2 s20 s21 50
rs1 s10 s11 50
rs0 s00 s01 50
rlo lo0 lo1 50
xbtt tt1 vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
xbti ti1 vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4 s41 vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3 s31 vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2 s21 vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1 s11 vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0 s01 vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck lo1 vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
xbcmp cmp vss vss vdda vdda cmpo sky130_fd_sc_hd__buf_1
* the lone unit
vcu cu1 0 pwl(0 0 10n 1)
xcu cu1 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* KLU: the same readings in less time than the default sparse solver (no .noise here)
.option klu
.control
set num_threads=1
save v(xc.b4) v(xc.b3) v(xc.b2) v(xc.b1) v(xc.b0) v(xc.bd) v(xc.top) i(vcu)
let tt = 52.083333e-9
* to s0's last reading (11 T + 45 ns) and no further: its fall at 12 T is read by nothing
let tstop = 12*tt
tran 2n $&tstop
meas tran icu find i(vcu) at=5n
let cu_ff = abs(icu)/1e8*1e15
* all plates to vrefn at 2 T
let ta = 2*tt - 2n
let tb = 2*tt + 45n
meas tran xa find v(xc.top) at=$&ta
meas tran xb find v(xc.top) at=$&tb
meas tran pa find v(xc.b4) at=$&ta
meas tran pb find v(xc.b4) at=$&tb
let alpha_all = (xb - xa)/(pb - pa)
let cp_frac = 1/alpha_all - 1
let k = 4
let wsum = 0
let dw_max = 0
let tk = 3*tt
foreach b b4 b3 b2 b1 b0
  let ta = tk - 2n
  let tb = tk + 45n
  meas tran xa find v(xc.top) at=$&ta
  meas tran xb find v(xc.top) at=$&tb
  meas tran pa find v(xc.$b) at=$&ta
  meas tran pb find v(xc.$b) at=$&tb
  let w = 32*((xb - xa)/(pb - pa))/alpha_all
  let dw = w - 2^k
  let wsum = wsum + w
  if abs(dw) > dw_max
    let dw_max = abs(dw)
  end
  echo "w$&k = $&w"
  echo "dw$&k = $&dw"
  let k = k - 1
  let tk = tk + 2*tt
end
let wd = 32 - wsum
echo "wd = $&wd"
echo "cp_frac = $&cp_frac"
echo "dw_max = $&dw_max"
echo "cu_ff = $&cu_ff"
.endc
.end
