sar5 block run: the comparator on its real floating loads, in the converter's clock pattern
* The comparator inside sar5_core: inn on the array's top plate, inp on the replica, both
* released from vrefn by sar5_topsw on the same edge; five comparisons of one DAC state,
* S = 10000 (the first comparison of a conversion; parameter code = 16, the default) or
* S = 00001 (code = 1: signoff sim ... --at code=1), cmp_clk high 26 ns from 2.5 T.
* Control nets from bench sources through kit buffers on vdda (real edges); Vin through 1 kOhm.
* Each decision is read where the controller takes it: 0.02 T before the rising clock edge
* that ends its evaluation (3 T for the first comparison, 4 T for the second).
* Prints, at the corner and mismatch seed of the run:
*   vtrip_v, offset_lsb   the first comparison's trip point (9 halvings of 3 LSB, 0.006 LSB)
*                         and its distance from Vrefn + code LSB, at Vin
*   vtrip2_v, offset2_lsb the second comparison's trip point (same DAC state; 6 halvings of
*                         0.5 LSB about the first's, 0.008 LSB, or 9 of 3 LSB when it lies
*                         outside that): after a short reset and one kick
*   vos_vx_mv             ref - top just before the first evaluation at the trip point: the
*                         comparator's offset at Vx, with the switches' injection after release
*   kick1_mv, kick4_mv    top - ref where the second (fifth) comparison starts, minus where the
*                         first started: the kick residue of one (four) comparisons at Vx
*   tdec_ns               decision time at 0.05 LSB overdrive at Vin, both signs, the slower:
*                         cmp_clk at vdd/2 to |outp - outn| = vdd/2 inside the latch
*   tdec_big_ns           the same at +0.5 LSB; with tdec_ns, the two points of the delay law
*                         t = t0 + tau ln(v0/|overdrive|) that the model uses
* Run: make blocks CORNER=..., through signoff sim (benches/targets.toml), and inside the model
* bench (benches/model.py).
.include src/sar5_core.spice
.param vinv=0.9 T=52.083333n code=16

vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vinv}
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* c0, c1 track; trk_top falls at 1.5 T; trk_in falls and s4 rises at 2 T; cmp_clk is high for
* the first half of each clock from 2.5 T on, five times, as the controller drives it
vtt tt0 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+0.5n} 0)
vti ti0 0 pwl(0 {vdd} {2*T} {vdd} {2*T+0.5n} 0)
* s4 for code 16, s0 for code 1
vs4 s40 0 pwl(0 0 {2*T} 0 {2*T+0.5n} {vdd*floor(code/16)})
vs0 s00 0 pwl(0 0 {2*T} 0 {2*T+0.5n} {vdd*(code - 16*floor(code/16))})
vck ck0 0 pulse(0 {vdd} {2.5*T} 0.5n 0.5n {T/2-0.5n} {T} 5)
vlo lo0 0 0
rtt tt0 tt1 50
rti ti0 ti1 50
rs4 s40 s41 50
rs0 s00 s01 50
rck ck0 ck1 50
rlo lo0 lo1 50
xbtt tt1 vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
xbti ti1 vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4 s41 vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3 lo1 vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2 lo1 vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1 lo1 vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0 s01 vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck ck1 vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
* the next stage: one kit gate input
xbcmp cmp vss vss vdda vdda cmpo sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(s40) v(s00) v(cmp) v(cmp_clk) v(vdda) v(xc.top) v(xc.ref) v(xc.xcmp.outp) v(xc.xcmp.outn)
let tt = 52.083333e-9
let lsb = 0.6/32
* the two decisions' reading instants and their transients' ends
let tread1 = 2.98*tt
let tstop1 = 3.0*tt
let tread2 = 3.98*tt
let tstop2 = 4.0*tt
let tstop = 7.2*tt
let tb1 = 2.5*tt - 1n
let tb2 = 3.5*tt - 1n
let tb5 = 6.5*tt - 1n
* every vector that outlives one transient is made here, before the first one: a vector made
* after a transient belongs to that transient's plot and is gone after the next
let tck = 2.5*tt
let tdd = 3.0*tt
let tdec = 0
let tdec_big_ns = 0
let td = 0
let vod = 0
let vtrip = 0
let vtrip2 = 0
let offset_lsb = 0
let offset2_lsb = 0
let vos_vx_mv = 0
let kick1_mv = 0
let kick4_mv = 0
let vid = 0.9
let lo = 0
let hi = 0
let mid = 0
let n = 0
* the DAC state as the sources set it: the ideal trip point Vrefn + code LSB
tran 0.5n 110n
meas tran q4 find v(s40) at=109n
meas tran q0 find v(s00) at=109n
meas tran vdd find v(vdda) at=1n
let vid = 0.6 + lsb*(16*(q4 gt vdd/2) + (q0 gt vdd/2))
let lo = vid - 1.5*lsb
let hi = vid + 1.5*lsb
let n = 0
* 9 halvings of 3 LSB reach 0.006 LSB; cmp = 1 keeps the bit: Vin above the trip point
while n < 9
  let mid = (lo + hi)/2
  alterparam vinv = $&mid
  reset
  tran 0.5n $&tstop1
  meas tran vc find v(cmp) at=$&tread1
  meas tran vdd find v(vdda) at=1n
  if vc > vdd/2
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let vtrip = (lo + hi)/2
let offset_lsb = (vtrip - vid)/lsb
* the second comparison, same DAC state: 6 halvings of 0.5 LSB about the first's trip point
let lo = vtrip - 0.25*lsb
let hi = vtrip + 0.25*lsb
let n = 0
while n < 6
  let mid = (lo + hi)/2
  alterparam vinv = $&mid
  reset
  tran 0.5n $&tstop2
  meas tran vc find v(cmp) at=$&tread2
  meas tran vdd find v(vdda) at=1n
  if vc > vdd/2
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let vtrip2 = (lo + hi)/2
* a trip point at the window's edge was not bracketed by it: bisect the second comparison
* again over the first's 3 LSB (9 halvings, 0.006 LSB)
if abs(vtrip2 - vtrip) > 0.24*lsb
  echo "second comparison's trip point outside its window: bisected again over 3 LSB"
  let lo = vid - 1.5*lsb
  let hi = vid + 1.5*lsb
  let n = 0
  while n < 9
    let mid = (lo + hi)/2
    alterparam vinv = $&mid
    reset
    tran 0.5n $&tstop2
    meas tran vc find v(cmp) at=$&tread2
    meas tran vdd find v(vdda) at=1n
    if vc > vdd/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let vtrip2 = (lo + hi)/2
end
let offset2_lsb = (vtrip2 - vid)/lsb
alterparam vinv = $&vtrip
reset
tran 0.5n $&tstop
meas tran top1 find v(xc.top) at=$&tb1
meas tran ref1 find v(xc.ref) at=$&tb1
meas tran top2 find v(xc.top) at=$&tb2
meas tran ref2 find v(xc.ref) at=$&tb2
meas tran top5 find v(xc.top) at=$&tb5
meas tran ref5 find v(xc.ref) at=$&tb5
let vos_vx_mv = (ref1 - top1)*1000
let kick1_mv = ((top2 - ref2) - (top1 - ref1))*1000
let kick4_mv = ((top5 - ref5) - (top1 - ref1))*1000
* decision time at +/- 0.05 LSB (the slower) and at +0.5 LSB: the first evaluation's latch
* outputs part by vdd/2
foreach od 0.05 -0.05 0.5
  let vod = vtrip + $od*lsb
  alterparam vinv = $&vod
  reset
  tran 0.05n $&tdd
  meas tran vdd find v(vdda) at=1n
  let vh = vdd/2
  let dlatch = abs(v(xc.xcmp.outp) - v(xc.xcmp.outn))
  meas tran tclk when v(cmp_clk)=$&vh rise=1
  meas tran tl when dlatch=$&vh rise=1 from=$&tck
  let td = tl - tclk
  if $od > 0.1
    let tdec_big_ns = td*1e9
  else
    if td > tdec
      let tdec = td
    end
  end
end
let tdec_ns = tdec*1e9
echo "trip point sought near $&vid V"
echo "vtrip_v = $&vtrip"
echo "offset_lsb = $&offset_lsb"
echo "vtrip2_v = $&vtrip2"
echo "offset2_lsb = $&offset2_lsb"
echo "vos_vx_mv = $&vos_vx_mv"
echo "kick1_mv = $&kick1_mv"
echo "kick4_mv = $&kick4_mv"
echo "tdec_ns = $&tdec_ns"
echo "tdec_big_ns = $&tdec_big_ns"
.endc
.end
