sar5 block run: the floating top plate's droop over c1 .. c7 through the off switches
* Inside sar5_core as drawn. Two conversions without the comparator (cmp_clk low): each tracks
* from 5 ns (first; the operating point is the hold state, the bootstraps charged) or from 8 T
* (second) for the converter's 1.5 T, trk_top falls (the sampling instant), trk_in falls 0.5 T
* later and S = 10000 is set, the first comparison's state, and held to the end of c7. Vin is
* 1.2 V in the first conversion and 0.6 V in the second (moved 3 T into the first hold): top
* then floats 0.3 V below and 0.3 V above vrefn, the largest step of a conversion's first
* comparison, and stays there for all of c2 .. c7, longer than any conversion keeps it: an
* upper bound on what the off switches (sar5_topsw's two gates, the input switches on the
* bootstrap's g at vss, the comparator's input gate) take from top and ref over a conversion.
* droop_hi_lsb, droop_lo_lsb: the change of top - ref from 2.5 T (the plates settled, blk_settle)
* to 8 T - 0.2 ns, in LSB (18.75 mV), for the first and the second conversion; droop_max_lsb
* the larger magnitude (limit 0.05 LSB at ff_hot, architecture section 8). top_drift_mv: the
* largest change of top alone in either window.
.include src/sar5_core.spice
.param T=52.083333n
vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 pwl(0 1.2 {11*T} 1.2 {11*T+1n} 0.6)
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* trk_top high 0 .. 1.5 T and 8 .. 9.5 T; trk_in high 5 ns .. 2 T and 8 .. 10 T; s4 high
* 2 .. 8 T and 10 .. 16 T; the other bits and cmp_clk low
vtt tt0 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+0.5n} 0 {8*T} 0 {8*T+0.5n} {vdd} {9.5*T} {vdd}
+ {9.5*T+0.5n} 0)
vti ti0 0 pwl(0 0 5n 0 5.5n {vdd} {2*T} {vdd} {2*T+0.5n} 0 {8*T} 0 {8*T+0.5n} {vdd} {10*T} {vdd}
+ {10*T+0.5n} 0)
vs4 s40 0 pwl(0 0 {2*T} 0 {2*T+0.5n} {vdd} {8*T} {vdd} {8*T+0.5n} 0 {10*T} 0 {10*T+0.5n} {vdd})
vlo lo0 0 0
rtt tt0 tt1 50
rti ti0 ti1 50
rs4 s40 s41 50
rlo lo0 lo1 50
xbtt tt1 vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
xbti ti1 vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4 s41 vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3 lo1 vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2 lo1 vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1 lo1 vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0 lo1 vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck lo1 vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
xbcmp cmp vss vss vdda vdda cmpo sky130_fd_sc_hd__buf_1
.control
set num_threads=1
save v(xc.top) v(xc.ref)
let tt = 52.083333e-9
let tstop = 16*tt
tran 0.2n $&tstop
let lsb = 0.6/32
let dmax = 0
let tmax = 0
foreach c 0 8
  let ta = ($c + 2.5)*tt
  let tb = ($c + 8)*tt - 0.2n
  meas tran ta_top find v(xc.top) at=$&ta
  meas tran ta_ref find v(xc.ref) at=$&ta
  meas tran tb_top find v(xc.top) at=$&tb
  meas tran tb_ref find v(xc.ref) at=$&tb
  let d = ((tb_top - tb_ref) - (ta_top - ta_ref))/lsb
  if abs(d) > dmax
    let dmax = abs(d)
  end
  if abs(tb_top - ta_top) > tmax
    let tmax = abs(tb_top - ta_top)
  end
  if $c < 4
    echo "droop_hi_lsb = $&d"
  else
    echo "droop_lo_lsb = $&d"
  end
end
let tmax = tmax*1000
echo "droop_max_lsb = $&dmax"
echo "top_drift_mv = $&tmax"
.endc
.end
