sar5 block run: the bit drivers' settling in the 26 ns before each comparison
* The slices inside sar5_core, each bottom plate on its real load (its units in series with
* the rest of the array through the floating top plate, the other bits' drivers, the top
* switch and the comparator in reset). Vin = 1.2 V is sampled; then, as in a conversion that
* keeps every bit, S = 10000 at 2 T (b4 stays at the top, every other plate falls 0.6 V),
* and s3, s2, s1, s0 rise at 3, 4, 5 and 6 T (each plate rises 0.6 V while the others hold).
* cmp_clk stays low (comparator in reset) so that no kick mixes in. Each step's error is
* read 20 ns after its edge against the value 51 ns after it (the next edge comes at 52 ns):
* the driver-settling budget is 0.02 LSB (0.375 mV) on the plate in 20 ns, and the top
* plate's error is what the comparison would see.
* Prints settle_mv_b4 .. settle_mv_b0 (each plate at its own step), settle_top_mv (the worst
* top-plate error over the five steps), settle_max_lsb (the worst plate error in LSB).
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
vs4 s40 0 pwl(0 0 {2*T} 0 {2*T+0.5n} {vdd})
vs3 s30 0 pwl(0 0 {3*T} 0 {3*T+0.5n} {vdd})
vs2 s20 0 pwl(0 0 {4*T} 0 {4*T+0.5n} {vdd})
vs1 s10 0 pwl(0 0 {5*T} 0 {5*T+0.5n} {vdd})
vs0 s00 0 pwl(0 0 {6*T} 0 {6*T+0.5n} {vdd})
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
.control
set num_threads=1
save v(xc.b4) v(xc.b3) v(xc.b2) v(xc.b1) v(xc.b0) v(xc.top)
let tt = 52.083333e-9
let tstop = 7*tt
tran 0.1n $&tstop
let worst_top = 0
let worst_b = 0
let k = 2
foreach b b4 b3 b2 b1 b0
  let t20 = k*tt + 20n
  let t51 = k*tt + 51n
  meas tran p20 find v(xc.$b) at=$&t20
  meas tran p51 find v(xc.$b) at=$&t51
  meas tran x20 find v(xc.top) at=$&t20
  meas tran x51 find v(xc.top) at=$&t51
  let eb = abs(p20 - p51)*1000
  let et = abs(x20 - x51)*1000
  echo "settle_mv_$b = $&eb"
  if eb > worst_b
    let worst_b = eb
  end
  if et > worst_top
    let worst_top = et
  end
  let k = k + 1
end
let settle_max_lsb = worst_b/18.75
echo "settle_top_mv = $&worst_top"
echo "settle_max_lsb = $&settle_max_lsb"
.endc
.end
