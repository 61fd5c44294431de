sar5 block run: the top-plate switch, a full-scale input step both ways
* Inside sar5_core, the top plate on its real load: a conversion ends with S = 00000 (every
*  plate at vrefn) and Vin at 1.2 V, so that the next tracking phase (both switches on from
*  8 T, trk_top falling at 9.5 T: the sampling instant) pushes the whole C x 0.6 V through
*  sar5_topsw, top above vrefn; then S = 11111 and Vin at 0.6 V for the step down (tracking
*  from 16 T, sampling at 17.5 T). top_err_up_mv, top_err_dn_mv: top - vrefn 0.2 ns before
*  each sampling instant, its error from the settled value (0.1 LSB = 1.9 mV is the limit),
*  and ref_err_mv, the replica's (no step reaches it).
* Its current law, for the model, is blk_itop.cir.
.include src/sar5_core.spice
.param T=52.083333n
vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 pwl(0 0.6 {3*T} 0.6 {3*T+1n} 1.2 {11*T} 1.2 {11*T+1n} 0.6)
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* trk_top high 0 .. 1.5 T, 8 .. 9.5 T, 16 .. 17.5 T; trk_in high 0 .. 2 T, 8 .. 10 T, 16 .. 18 T
vtt tt0 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+0.5n} 0 {8*T} 0 {8*T+0.5n} {vdd} {9.5*T} {vdd}
+ {9.5*T+0.5n} 0 {16*T} 0 {16*T+0.5n} {vdd} {17.5*T} {vdd} {17.5*T+0.5n} 0)
* trk_in is low until 5 ns: the operating point is then the hold state, in which the
* bootstraps' capacitors charge (sar5_boot), and tracking starts at 5 ns, as after a hold
vti ti0 0 pwl(0 0 5n 0 5.5n {vdd} {2*T} {vdd} {2*T+0.5n} 0 {8*T} 0 {8*T+0.5n} {vdd} {10*T} {vdd}
+ {10*T+0.5n} 0 {16*T} 0 {16*T+0.5n} {vdd} {18*T} {vdd} {18*T+0.5n} 0)
* S = 00000 in the first conversion, 11111 in the second (set at 10 T with trk_in's fall)
vsx sx0 0 pwl(0 0 {10*T} 0 {10*T+0.5n} {vdd} {16*T} {vdd} {16*T+0.5n} 0)
vlo lo0 0 0
rtt tt0 tt1 50
rti ti0 ti1 50
rsx sx0 sx1 50
rlo lo0 lo1 50
xbtt tt1 vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
xbti ti1 vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4 sx1 vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3 sx1 vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2 sx1 vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1 sx1 vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0 sx1 vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck lo1 vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
xbcmp cmp vss vss vdda vdda cmpo sky130_fd_sc_hd__buf_1
.control
set num_threads=1
save v(xc.top) v(xc.ref) v(vrefn)
let tt = 52.083333e-9
let tstop = 18*tt
tran 0.2n $&tstop
let tu = 9.5*tt - 0.2n
let td = 17.5*tt - 0.2n
meas tran tup find v(xc.top) at=$&tu
meas tran rup find v(vrefn) at=$&tu
meas tran fup find v(xc.ref) at=$&tu
meas tran tdn find v(xc.top) at=$&td
meas tran rdn find v(vrefn) at=$&td
meas tran fdn find v(xc.ref) at=$&td
let t8 = 8*tt
meas tran top_peak_v max v(xc.top) from=$&t8 to=$&tu
let top_err_up_mv = (tup - rup)*1000
let top_err_dn_mv = (tdn - rdn)*1000
let ref_err_mv = (fup - rup)*1000
echo "top_err_up_mv = $&top_err_up_mv"
echo "top_err_dn_mv = $&top_err_dn_mv"
echo "ref_err_mv = $&ref_err_mv"
.endc
.end
