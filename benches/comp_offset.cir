sar5 comparator offset on its real floating loads (first comparison, S = 10000)
* The comparator inside sar5_core: inn on the array's top plate, inp on the replica, both
* released from vrefn by sar5_topsw on the same edge. Bisects Vin for the first comparison's
* trip point (ideally Vrefn + 16 LSB = 0.9 V) and prints the systematic input-referred offset
* and the differential kick left on top - ref by one evaluation. Stimuli are kit-free sources
* through 50 Ohm with 0.5 ns edges, as the controller's buffers drive them; Vin through 1 kOhm.
* Run: make comp-offset, at tt; the kit's models come from build/kit.spice, which make writes.
.include build/kit.spice
.include build/netlist/sar5_array.spice
.include build/netlist/sar5_slice.spice
.include build/netlist/sar5_topsw.spice
.include build/netlist/sar5_comp.spice
.include src/sar5_core.spice
.param vdd=1.8 vinv=0.9 T=52.083n
vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vinv}
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* c0, c1 track; trk_top falls at 1.5 T; trk_in falls and s4 rises at 2 T; cmp_clk high 2.5 T .. 3 T
vtt tt0 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+0.5n} 0)
rtt tt0 trk_top 50
vti ti0 0 pwl(0 {vdd} {2*T} {vdd} {2*T+0.5n} 0)
rti ti0 trk_in 50
vs4 s40 0 pwl(0 0 {2*T} 0 {2*T+0.5n} {vdd})
rs4 s40 s4 50
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
vck ck0 0 pwl(0 0 {2.5*T} 0 {2.5*T+0.5n} {vdd} {3*T} {vdd} {3*T+0.5n} 0)
rck ck0 cmp_clk 50
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
* the next stage: one kit gate input, about 2 fF, and its wire
ccmpload cmp 0 5f
* Time-step control: at the default trtol and chgtol the regenerating latch was integrated with
* steps too coarse for its few-fC kick and decided wrongly near threshold; trtol=1 and
* chgtol=1e-16 give the same trip point as 0.02 ns steps (to 0.004 LSB).
.option trtol=1 chgtol=1e-16
.control
set num_threads=1
let lsb = 0.6/32
let lo = 0.9 - 1*lsb
let hi = 0.9 + 1*lsb
let n = 0
* 9 halvings of 2 LSB reach 0.004 LSB
while n < 9
  let mid = (lo + hi)/2
  alterparam vinv = $&mid
  reset
  tran 0.5n 170n
  meas tran vc find v(cmp) at=165n
  if vc > 0.9
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let vtrip = (lo + hi)/2
let offset_lsb = (vtrip - 0.9)/lsb
* kick: top - ref just before the evaluation and after it, with Vin at the trip point
meas tran top_before find v(xc.top) at=129n
meas tran ref_before find v(xc.ref) at=129n
meas tran top_after find v(xc.top) at=160n
meas tran ref_after find v(xc.ref) at=160n
let kick_diff_mv = ((top_after - ref_after) - (top_before - ref_before))*1000
let kick_cm_mv = ((top_after + ref_after) - (top_before + ref_before))*500
echo "vtrip_v = $&vtrip"
echo "offset_lsb = $&offset_lsb"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
