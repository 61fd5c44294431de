sar5 block run: each slice's input on-resistance over Vin, and the input-lag spread (R2)
* Every weight of sar5_slice alone, tracking (trk = vdd, s low), its bottom plate held 1 mV
* above its input by a bench source: R_k(Vin) = 1 mV / I over Vin = 0.6 .. 1.2 V. From them the
* effective input time constant of the array (architecture section 4, design review R2),
*   tau_eff(Vin) = sum_k C_k^2 R_k(Vin) / C + R_src C,  C_k = n_k Cu, C = 32 Cu, R_src = 1 kOhm,
* with Cu = 53 fF (5 x 5 um drawn, the kit widens each side by 0.15 um); the array block run
* (blk_array) gives the weights as simulated. Budget: tau_eff within 1 ns over 0.6 .. 1.2 V at
* ss_cold. Prints ron_wN_V (ohm, a record; N the weight, V = 0p60 .. 1p20: the model reads none
* of them, it takes each plate's lag whole from blk_lag), ron_w16_max_ohm, tau_min_ns, tau_max_ns,
* tau_spread_ns.
vdda vdda 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
vrn vrefn 0 0.6
vtrk trk 0 {vdd}
vsw vin 0 0.9
* one slice a weight, each bottom plate 1 mV above vin through its own source
xs16 vin trk vss bp16 vrefp vrefn vdda vss sar5_slice wt=16
xs8  vin trk vss bp8  vrefp vrefn vdda vss sar5_slice wt=8
xs4  vin trk vss bp4  vrefp vrefn vdda vss sar5_slice wt=4
xs2  vin trk vss bp2  vrefp vrefn vdda vss sar5_slice wt=2
xs1  vin trk vss bp1  vrefp vrefn vdda vss sar5_slice wt=1
vd16 bp16 vin 1m
vd8  bp8  vin 1m
vd4  bp4  vin 1m
vd2  bp2  vin 1m
vd1  bp1  vin 1m
.control
set num_threads=1
dc vsw 0.6 1.2 0.01
let r16 = 1m/abs(i(vd16))
let r8 = 1m/abs(i(vd8))
let r4 = 1m/abs(i(vd4))
let r2 = 1m/abs(i(vd2))
let r1 = 1m/abs(i(vd1))
let cu = 53f
* bits b4..b0 and the terminating dummy (weight 1, the same slice as b0)
let tau = cu*(256*r16 + 64*r8 + 16*r4 + 4*r2 + 2*r1)/32 + 1k*32*cu
let tau_min_ns = vecmin(tau)*1e9
let tau_max_ns = vecmax(tau)*1e9
let tau_spread_ns = tau_max_ns - tau_min_ns
let ron_w16_max_ohm = vecmax(r16)
foreach v 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  let k = ($v - 0.6)/0.01
  let a16 = r16[k]
  let a8 = r8[k]
  let a4 = r4[k]
  let a2 = r2[k]
  let a1 = r1[k]
  let vn = $v*100
  echo "ron_w16_v$&vn = $&a16"
  echo "ron_w8_v$&vn = $&a8"
  echo "ron_w4_v$&vn = $&a4"
  echo "ron_w2_v$&vn = $&a2"
  echo "ron_w1_v$&vn = $&a1"
end
echo "ron_w16_max_ohm = $&ron_w16_max_ohm"
echo "tau_min_ns = $&tau_min_ns"
echo "tau_max_ns = $&tau_max_ns"
echo "tau_spread_ns = $&tau_spread_ns"
.endc
.end
