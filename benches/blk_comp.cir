sar5 block run: the comparator on its real floating loads, in the converter's clock pattern
* The comparator inside sar5_core: inn on the array's top plate, inp on the replica, both
* released from vrefn by sar5_topsw on the same edge; up to five comparisons of one DAC state,
* S = 10000 (the first comparison of a conversion; parameter code = 16, the default) or
* S = 00001 (code = 1: signoff sim ... --at code=1), cmp_clk high 26 ns from t1 + T.
* Control nets from bench sources through kit buffers on vdda (real edges); Vin through 1 kOhm.
* Timing: the converter's pattern from trk_top's fall on (t1; trk_in falls and the DAC state is
* set 0.5 T later, cmp_clk rises T later), with t1 = 0.5 T: the operating point is the hold
* state (trk_in low, the bootstraps' capacitors charged), tracking starts at 1 ns and Vin is
* DC, so the plates track for 25 ns, ten of their lags (blk_lag: 2.42 ns at most, at ss_cold),
* and top has settled by t1 (0.75 T, commit c0b6912, gave the same parameters within their
* resolution: doc/failures.md F39). (Before the bootstrap, with tracking as the operating
* point, t1 = 0.25 T and 1.5 T gave the same decisions at tt and ss_cold, vos_vx_mv within
* 0.001 mV.)
* Each decision is read where the controller takes it: 0.02 T before the rising clock edge
* that ends its evaluation (t1 + 1.48 T for the first comparison, t1 + 2.48 T for the second).
* Vin is set by alter (no new parse of the netlist).
* The two trip points, first (a) and second comparison (b), each kept as a bracket: the highest
* Vin decided 0 and the lowest decided 1 so far.
*   1. The first transient runs at Vrefn + code LSB (Vin's default for code 16; for another
*      code it only reads the DAC state), the second at 0.25 LSB from it on the side of a's
*      trip point; where that decides the same, 0.5 LSB further, then 1 LSB, ... (a trip point
*      more than 3 LSB away is no figure).
*   2. a's bracket, decided at both ends, is halved 5 times: 0.0078 LSB.
*   3. Every transient but those of step 1 runs the second comparison too: its decision narrows
*      b's bracket wherever its Vin lies inside it. When a is done, b's open end (if any) is
*      probed from 0.016 LSB on, doubling, and b is halved to the same 0.0078 LSB. So the
*      second trip point is sought wherever it lies, near the first's or not (Design failures
*      met, F17: 0.07 LSB apart once), within the same 3 LSB.
*   Both brackets must end decided at both ends: a trip point outside them is no figure (the
*   figures are not printed, and an ERROR line is), never a bracket's end.
* Prints, at the corner and mismatch seed of the run:
*   vtrip_v, offset_lsb   the first comparison's trip point (a's middle) and its distance from
*                         Vrefn + code LSB, at Vin
*   vtrip2_v, offset2_lsb the second comparison's trip point (b's middle; same DAC state, after
*                         a short reset and one kick)
*   vos_vx_mv             ref - top just before the first evaluation at the trip point: the
*                         comparator's offset at Vx, with the switches' injection after release;
*                         the mean of its readings at a's two final ends (it is linear in Vin:
*                         the charge on the floating plates)
*   kick1_mv              top - ref where the second comparison starts, minus where the first
*                         started: the kick residue of one comparison at Vx, the mean of the
*                         same two ends (one decision each way) where both ran the second
*   kick4_mv              the same where the fifth starts: a's last halving runs five
*                         comparisons (its Vin within 0.004 LSB of the trip point)
*   tdec_ns               decision time at 0.05 LSB overdrive at Vin, both signs, the slower:
*                         cmp_clk at vdd/2 to |outp - outn| = vdd/2 inside the latch
*   tdec_big_ns           the same at +0.5 LSB; with tdec_ns, the two points of the delay law
*                         t = t0 + tau ln(v0/|overdrive|) that the model uses
* Transients: 7 or 8 for the trip points (more where one lies farther out) and 3 for the
* decision times, each with a 1 ns maximum step; trtol and chgtol are the sign-off's (Design
* failures met, F2). A 0.5 ns maximum step read the same decisions at tt and ss_cold; the
* decision times differ by up to 0.035 ns from those of a 0.05 ns step (record model_cost).
* Run: make blocks CORNER=..., through signoff sim (benches/targets.toml), and inside the model
* bench (benches/model.py).
.include src/sar5_core.spice
.param vinv=0.9 T=52.083333n code=16 t1={0.5*T}

vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vinv}
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* c0, c1 track (from 5 ns); trk_top falls at t1; trk_in falls and s4 rises at
* t1 + 0.5 T; cmp_clk is high for the first half of each clock from t1 + T on, five times, as
* the controller drives it
vtt tt0 0 pwl(0 {vdd} {t1} {vdd} {t1+0.5n} 0)
* trk_in is low until 1 ns: the operating point is then the hold state, in which the
* bootstraps' capacitors charge (sar5_boot), and tracking starts at 1 ns, as after a hold
vti ti0 0 pwl(0 0 1n 0 1.5n {vdd} {t1+0.5*T} {vdd} {t1+0.5*T+0.5n} 0)
* s4 for code 16, s0 for code 1
vs4 s40 0 pwl(0 0 {t1+0.5*T} 0 {t1+0.5*T+0.5n} {vdd*floor(code/16)})
vs0 s00 0 pwl(0 0 {t1+0.5*T} 0 {t1+0.5*T+0.5n} {vdd*(code - 16*floor(code/16))})
vck ck0 0 pulse(0 {vdd} {t1+T} 0.5n 0.5n {T/2-0.5n} {T} 5)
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
* KLU solves this deck's matrix in less time than the default sparse solver, to the same
* decisions; there is no .noise here (KLU breaks .noise)
.option klu

.control
set num_threads=1
save v(vsrc) v(s40) v(s00) v(cmp) v(cmp_clk) v(vdda) v(xc.top) v(xc.ref) v(xc.xcmp.outp) v(xc.xcmp.outn)
let tt = 52.083333e-9
let lsb = 0.6/32
* t1 as in .param (trk_top's fall); the instants below follow from it
let t1 = 0.5*tt
* the two decisions' reading instants; a transient ends after the last decision it reads (the
* first bracket's last halving where the fifth evaluation starts)
let tread1 = t1 + 1.48*tt
let tread2 = t1 + 2.48*tt
let tstop1 = t1 + 1.5*tt
let tstop2 = t1 + 2.5*tt
let tstop5 = t1 + 5*tt
* just before the first, second and fifth evaluations; the DAC state, set by then
let tb1 = t1 + tt - 1n
let tb2 = t1 + 2*tt - 1n
let tb5 = t1 + 5*tt - 1n
* the first evaluation and the end of its window
let tck = t1 + tt
let tdd = t1 + 1.5*tt
* the first bracket: its open end first probed 0.25 LSB from the first decision, then 5
* halvings; the second bracket's open end is probed from 2 halvings' width on
let w0 = 0.25*lsb
let res = w0/2^5
let wmax = 3*lsb
* every vector that outlives one transient is made here, before the first one: a vector made
* after a transient belongs to that transient's plot and is gone after the next
let tdec = 0
let tdec_big_ns = 0
let td = 0
let vod = 0
let vid = 0.9
let vtrip = 0
let vtrip2 = 0
let offset_lsb = 0
let offset2_lsb = 0
let vos_vx_mv = 0
let kick1_mv = 0
let kick4_mv = 0
* the brackets of the first (a) and the second (b) comparison's trip point: the highest Vin
* decided 0 and the lowest decided 1, each with a flag (0: no such transient yet)
let al = 0
let ah = 0
let bl = 0
let bh = 0
let fal = 0
let fah = 0
let fbl = 0
let fbh = 0
* how far an open end is probed from the decided one (doubled at each probe)
let sa = w0
let sb = 2*res
* top - ref before the first evaluation, and the kick of one comparison, at al and at ah (with
* a flag: 0 where that transient ran the first comparison alone)
let e1al = 0
let e1ah = 0
let k1al = 0
let k1ah = 0
let gal = 0
let gah = 0
let e1 = 0
let k1 = 0
let k4set = 0
let mid = 0
let uin = 0
let d1 = 0
let d2 = 0
let ina = 0
let inb = 0
let joint = 0
let last = 0
let n = 0
let ok = 1
let busy = 1
* the search: the first transient runs at Vin's default (Vrefn + 16 LSB, the middle for
* code 16), every later one at the Vin chosen below. The first bracket's first two transients
* (the middle and its open end, far from the trip point for its halvings to come) run the
* first comparison alone; every later one runs the second as well (joint)
while busy > 0
  if n > 0
    alter vsrc dc = $&mid
  end
  if last > 0
    tran 1n $&tstop5
  else
    if joint > 0
      tran 1n $&tstop2
    else
      tran 1n $&tstop1
    end
  end
  meas tran uin find v(vsrc) at=1n
  meas tran vdd find v(vdda) at=1n
  meas tran vc1 find v(cmp) at=$&tread1
  meas tran top1 find v(xc.top) at=$&tb1
  meas tran ref1 find v(xc.ref) at=$&tb1
  if n eq 0
    * the DAC state as the sources set it: the ideal trip point Vrefn + code LSB
    meas tran q4 find v(s40) at=$&tb1
    meas tran q0 find v(s00) at=$&tb1
    let vid = 0.6 + lsb*(16*(q4 gt vdd/2) + (q0 gt vdd/2))
  end
  * cmp = 1 keeps the bit: Vin above the trip point
  let d1 = vc1 gt vdd/2
  let e1 = top1 - ref1
  * a decision counts where its Vin lies inside the bracket (an open end is no limit) and within
  * 3 LSB of the ideal trip point
  let ina = (abs(uin - vid) le wmax) and ((fal eq 0) or (uin gt al)) and ((fah eq 0) or (uin lt ah))
  let inb = joint and (abs(uin - vid) le wmax) and ((fbl eq 0) or (uin gt bl)) and ((fbh eq 0) or (uin lt bh))
  if joint > 0
    meas tran vc2 find v(cmp) at=$&tread2
    meas tran top2 find v(xc.top) at=$&tb2
    meas tran ref2 find v(xc.ref) at=$&tb2
    let d2 = vc2 gt vdd/2
    let k1 = (top2 - ref2) - (top1 - ref1)
  end
  if ina > 0
    if d1 > 0
      let ah = uin
      let fah = 1
      let e1ah = e1
      let k1ah = k1
      let gah = joint
    else
      let al = uin
      let fal = 1
      let e1al = e1
      let k1al = k1
      let gal = joint
    end
  end
  if inb > 0
    if d2 > 0
      let bh = uin
      let fbh = 1
    else
      let bl = uin
      let fbl = 1
    end
  end
  if last > 0
    meas tran top5 find v(xc.top) at=$&tb5
    meas tran ref5 find v(xc.ref) at=$&tb5
    let kick4_mv = ((top5 - ref5) - (top1 - ref1))*1000
    let k4set = 1
  end
  let n = n + 1
  let last = 0
  let joint = 1
  * the next Vin: the first bracket's open end, then its middle until it is narrow enough, then
  * the same for the second bracket
  if fal + fah eq 0
    let mid = vid
    let joint = 0
  else
    if fal*fah eq 0
      if fah eq 0
        let mid = al + sa
      else
        let mid = ah - sa
      end
      let sa = 2*sa
      let joint = 0
    else
      if ah - al > 1.5*res
        let mid = (al + ah)/2
        * the first bracket's last halving: five comparisons, for kick4
        if ah - al < 3*res
          let last = 1
        end
      else
        if fbl + fbh eq 0
          let mid = (al + ah)/2
        else
          if fbl*fbh eq 0
            if fbh eq 0
              let mid = bl + sb
            else
              let mid = bh - sb
            end
            let sb = 2*sb
          else
            if bh - bl > 1.5*res
              let mid = (bl + bh)/2
            else
              let busy = 0
            end
          end
        end
      end
    end
  end
  if busy > 0
    if abs(mid - vid) > wmax
      echo "ERROR: a trip point more than 3 LSB from $&vid V (decided: first $&fal $&fah, second $&fbl $&fbh)"
      let ok = 0
      let busy = 0
    end
    if n ge 40
      echo "ERROR: the trip point search did not end in $&n transients"
      let ok = 0
      let busy = 0
    end
  end
end
if k4set eq 0
  echo "ERROR: no transient of five comparisons: no kick4"
  let ok = 0
end
let vtrip = (al + ah)/2
let vtrip2 = (bl + bh)/2
let offset_lsb = (vtrip - vid)/lsb
let offset2_lsb = (vtrip2 - vid)/lsb
* both ends hold a reading of the first comparison; the kick where the second was run too (at
* least the last halving, five comparisons)
let vos_vx_mv = -(e1al + e1ah)/2*1000
if gal + gah > 0
  let kick1_mv = (gal*k1al + gah*k1ah)/(gal + gah)*1000
else
  echo "ERROR: no second comparison at either end of the first bracket: no kick1"
  let ok = 0
end
echo "trip points sought near $&vid V in $&n transients: first in $&al .. $&ah V, second in $&bl .. $&bh V"
* decision time at +/- 0.05 LSB (the slower) and at +0.5 LSB: the first evaluation's latch
* outputs part by vdd/2
foreach od 0.05 -0.05 0.5
  let vod = vtrip + $od*lsb
  alter vsrc dc = $&vod
  tran 1n $&tdd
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
if ok > 0
  echo "vtrip_v = $&vtrip"
  echo "offset_lsb = $&offset_lsb"
  echo "vtrip2_v = $&vtrip2"
  echo "offset2_lsb = $&offset2_lsb"
  echo "vos_vx_mv = $&vos_vx_mv"
  echo "kick1_mv = $&kick1_mv"
  echo "kick4_mv = $&kick4_mv"
  echo "tdec_ns = $&tdec_ns"
  echo "tdec_big_ns = $&tdec_big_ns"
end
.endc
.end
