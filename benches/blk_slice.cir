sar5 block run: the input switches on their bootstrap, over Vin (R2, architecture section 8)
* One sar5_boot driving six sar5_slice of the bits' weights (16 8 4 2 1 and the dummy's 1), as
* in the core, in the converter's clock pattern: trk (through a kit buffer, real edges) high for
* 2 T of each 8 T conversion, seven conversions, Vin = 0.6, 0.7 .. 1.2 V, one a conversion
* (moved 3 T into the hold before it). Each bottom plate is held 1 mV above Vin by a bench
* source, and each slice's vrefn port is tied to its plate, so that the driver that holds the
* plate in hold carries no current; s is low, so the PMOS driver stays off. At the end of each
* tracking phase (0.02 T before trk falls):
*   vgs_vNN        the switches' gate-source voltage g - Vin (V), NN = 60 .. 120
*   ron_wN_vNN     each weight's on-resistance, 1 mV / I (ohm)
* and over each conversion the bootstrap's charge (pC) from its vdda (boot_qdd_pc_vNN) and from
* the input (boot_qin_pc_vNN), each through its own bench source. From the resistances, the
* array's effective input time constant (architecture section 4, design review R2),
*   tau_eff(Vin) = sum_k C_k^2 R_k(Vin) / C + R_src C,  C_k = n_k Cu, C = 32 Cu, R_src = 1 kOhm,
* with Cu = 53 fF (5 x 5 um drawn, the kit widens each side by 0.15 um): tau_min_ns,
* tau_max_ns, tau_spread_ns; the array's own (blk_lag, inside the drawn core) is the figure
* that the budget judges, and the model takes each plate's lag whole from blk_lag, none of
* these resistances. Also g's rise after trk rises (to within 5 % of its final g - Vin,
* grise_ns_max over the levels) and its fall after trk falls (to 0.1 V, gfall_ns_max).
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
.param T=52.083333n tc={8*T}
* Vin steps 3 T into each hold: conversion k (k = 0 .. 6) tracks from k tc to k tc + 2 T
vsw vin 0 pwl(0 0.6 {5*T} 0.6 {5*T+1n} 0.7 {13*T} 0.7 {13*T+1n} 0.8 {21*T} 0.8 {21*T+1n} 0.9
+ {29*T} 0.9 {29*T+1n} 1.0 {37*T} 1.0 {37*T+1n} 1.1 {45*T} 1.1 {45*T+1n} 1.2)
* the bootstrap's input on its own source at Vin, for its charge
vinb vinb vin 0
* trk: low until 5 ns (the operating point is then the hold state, the capacitor charged), high
* from 5 ns to 2 T in the first conversion and from k tc to k tc + 2 T in conversion k >= 1
vtk tk0 0 pwl(0 0 5n 0 5.5n {vdd} {2*T} {vdd} {2*T+0.5n} 0
+ {tc} 0 {tc+0.5n} {vdd} {tc+2*T} {vdd} {tc+2*T+0.5n} 0
+ {2*tc} 0 {2*tc+0.5n} {vdd} {2*tc+2*T} {vdd} {2*tc+2*T+0.5n} 0
+ {3*tc} 0 {3*tc+0.5n} {vdd} {3*tc+2*T} {vdd} {3*tc+2*T+0.5n} 0
+ {4*tc} 0 {4*tc+0.5n} {vdd} {4*tc+2*T} {vdd} {4*tc+2*T+0.5n} 0
+ {5*tc} 0 {5*tc+0.5n} {vdd} {5*tc+2*T} {vdd} {5*tc+2*T+0.5n} 0
+ {6*tc} 0 {6*tc+0.5n} {vdd} {6*tc+2*T} {vdd} {6*tc+2*T+0.5n} 0)
rtk tk0 tk1 50
xbtk tk1 vss vss vdda vdda trk sky130_fd_sc_hd__buf_2
xb vinb g trk vddb vss sar5_boot
* one slice a weight, each bottom plate 1 mV above vin through its own source
xs16 vin g trk vss bp16 vrefp bp16 vdda vss sar5_slice wt=16
xs8  vin g trk vss bp8  vrefp bp8  vdda vss sar5_slice wt=8
xs4  vin g trk vss bp4  vrefp bp4  vdda vss sar5_slice wt=4
xs2  vin g trk vss bp2  vrefp bp2  vdda vss sar5_slice wt=2
xs1  vin g trk vss bp1  vrefp bp1  vdda vss sar5_slice wt=1
xsd  vin g trk vss bpd  vrefp bpd  vdda vss sar5_slice wt=1
vd16 bp16 vin 1m
vd8  bp8  vin 1m
vd4  bp4  vin 1m
vd2  bp2  vin 1m
vd1  bp1  vin 1m
vdd1 bpd  vin 1m
.control
set num_threads=1
save v(g) v(vin) v(trk) v(vdda) i(vd16) i(vd8) i(vd4) i(vd2) i(vd1) i(vddb) i(vinb)
let T = 52.083333e-9
let tc = 8*T
let tstop = 7*tc
tran 0.1n $&tstop 0 1n
meas tran vdd find v(vdda) at=1n
let vh = vdd/2
let cu = 53f
let tmin = 1e9
let tmax = 0
let grmax = 0
let gfmax = 0
let k = 0
foreach v 60 70 80 90 100 110 120
  let t0 = k*tc
  let tr = t0 + 1.98*T
  let t2 = t0 + 2*T
  meas tran vg find v(g) at=$&tr
  meas tran vi find v(vin) at=$&tr
  let vgs = vg - vi
  meas tran a16 find i(vd16) at=$&tr
  meas tran a8 find i(vd8) at=$&tr
  meas tran a4 find i(vd4) at=$&tr
  meas tran a2 find i(vd2) at=$&tr
  meas tran a1 find i(vd1) at=$&tr
  let r16 = 1m/abs(a16)
  let r8 = 1m/abs(a8)
  let r4 = 1m/abs(a4)
  let r2 = 1m/abs(a2)
  let r1 = 1m/abs(a1)
  let tau = (cu*(256*r16 + 64*r8 + 16*r4 + 4*r2 + 2*r1)/32 + 1k*32*cu)*1e9
  if tau < tmin
    let tmin = tau
  end
  if tau > tmax
    let tmax = tau
  end
  let t1 = t0 + tc
  meas tran qdd integ i(vddb) from=$&t0 to=$&t1
  meas tran qin integ i(vinb) from=$&t0 to=$&t1
  let qddp = -qdd*1e12
  let qinp = -qin*1e12
  * g's rise: trk crosses vdd/2 rising (from 2 ns before the conversion, 1 ns into the first),
  * then g within 5 % of its final g - Vin
  let tw = t0 - 2n + 3n*(k eq 0)
  meas tran trr when v(trk)=$&vh rise=1 td=$&tw
  let gth = vi + 0.95*vgs
  meas tran tgr when v(g)=$&gth rise=1 td=$&trr
  let gr = (tgr - trr)*1e9
  if gr > grmax
    let grmax = gr
  end
  meas tran tfr when v(trk)=$&vh fall=1 td=$&tw
  meas tran tgf when v(g)=0.1 fall=1 td=$&tfr
  let gf = (tgf - tfr)*1e9
  if gf > gfmax
    let gfmax = gf
  end
  echo "vgs_v$v = $&vgs"
  echo "ron_w16_v$v = $&r16"
  echo "ron_w8_v$v = $&r8"
  echo "ron_w4_v$v = $&r4"
  echo "ron_w2_v$v = $&r2"
  echo "ron_w1_v$v = $&r1"
  echo "boot_qdd_pc_v$v = $&qddp"
  echo "boot_qin_pc_v$v = $&qinp"
  let k = k + 1
end
let tau_spread_ns = tmax - tmin
echo "tau_min_ns = $&tmin"
echo "tau_max_ns = $&tmax"
echo "tau_spread_ns = $&tau_spread_ns"
echo "grise_ns_max = $&grmax"
echo "gfall_ns_max = $&gfmax"
.endc
.end
