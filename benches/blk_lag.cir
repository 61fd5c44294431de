sar5 block run: each bottom plate's input lag over Vin, inside the core (design review R2)
* Inside sar5_core, tracking throughout (trk_top high; trk_in high from 10 ns, after a hold in
* which the bootstraps' capacitors charge; S = 00000, cmp_clk low), Vin through its 1 kOhm
* source ramping from 0.55 to 1.25 V and back at 2 mV/ns from 40 ns (the sine's steepest slope
* is 1.03 mV/ns). The readings start at 30 ns, after the plates have left the drivers' vrefn. Each plate follows the source through a first-order lag,
*   tau_k(V) = R_k(V) C_k + R_src C,
* so at a steady slope plate k crosses V tau_k(V) after the source does: tau_k is read as
* that delay, on the way up and on the way down, at V = 0.6 .. 1.2 V, for the five bits and the
* terminating dummy, on their real loads (slice, wiring, top plate on its switch). The model
* takes the mean of the two (architecture section 6). For the R2 lag-spread budget (1 ns at
* ss_cold) the array's effective lag tau_eff(V) = sum_k C_k tau_k(V) / C, with the nominal
* weights 16 8 4 2 1 1 of 32: tau_spread_ns is its largest less its smallest over 0.6 .. 1.2 V;
* tau_plate_spread_ns the same over every plate and voltage.
* Prints tau_P_vNN (ns; P = b4 b3 b2 b1 b0 bd, NN = 60 .. 120), tau_updown_max_ns (the largest
* difference of a rising and a falling reading), tau_spread_ns, tau_plate_spread_ns.
* One transient with a 2 ns maximum step: on a steady ramp each plate ramps as the source does,
* so its crossings interpolate exactly between points; a 0.1 ns step read every tau within
* 0.0006 ns of this at tt and ss_cold (record model_cost).
* Run: inside the model bench (benches/model.py), and make blocks CORNER=... (benches/targets.toml).
.include src/sar5_core.spice
.param T=52.083333n
vdda vdda 0 {vdd}
vss vss 0 0
* 0.55 V for 40 ns, up to 1.25 V in 350 ns, 30 ns flat, down to 0.55 V in 350 ns
vsrc vsrc 0 pwl(0 0.55 40n 0.55 390n 1.25 420n 1.25 770n 0.55)
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
vhi hi0 0 {vdd}
vlo lo0 0 0
rhi hi0 hi1 50
rlo lo0 lo1 50
xbtt hi1 vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
vti ti0 0 pwl(0 0 10n 0 10.5n {vdd})
rti ti0 ti1 50
xbti ti1 vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4 lo1 vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3 lo1 vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2 lo1 vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1 lo1 vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0 lo1 vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck lo1 vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
xbcmp cmp vss vss vdda vdda cmpo sky130_fd_sc_hd__buf_1
* KLU: the same readings in less time than the default sparse solver (no .noise here)
.option klu
.control
set num_threads=1
save v(vsrc) v(xc.b4) v(xc.b3) v(xc.b2) v(xc.b1) v(xc.b0) v(xc.bd)
tran 2n 770n
let tmin = 1e9
let tmax = 0
let udmax = 0
let teff = vector(7)*0
let wt = 32
foreach p b4 b3 b2 b1 b0 bd
  if wt > 1
    let wt = wt/2
  end
  foreach v 60 70 80 90 100 110 120
    let vv = $v/100
    meas tran su when v(vsrc)=$&vv rise=1 td=30n
    meas tran pu when v(xc.$p)=$&vv rise=1 td=30n
    meas tran sd when v(vsrc)=$&vv fall=1 td=30n
    meas tran pd when v(xc.$p)=$&vv fall=1 td=30n
    let tu = pu - su
    let td = pd - sd
    let tau = (tu + td)/2*1e9
    if abs(tu - td)*1e9 > udmax
      let udmax = abs(tu - td)*1e9
    end
    if tau < tmin
      let tmin = tau
    end
    if tau > tmax
      let tmax = tau
    end
    let k = ($v - 60)/10
    let teff[k] = teff[k] + wt*tau/32
    echo "tau_{$p}_v$v = $&tau"
  end
end
let tau_spread_ns = vecmax(teff) - vecmin(teff)
let tau_plate_spread_ns = tmax - tmin
echo "tau_updown_max_ns = $&udmax"
echo "tau_spread_ns = $&tau_spread_ns"
echo "tau_plate_spread_ns = $&tau_plate_spread_ns"
.endc
.end
