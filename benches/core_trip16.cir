sar5 core alone: the first comparison's trip point (S = 10000) against Vrefn + 16 LSB
* sar5_core, as drawn and extracted where the configuration has its layout: the array, the
* seven slices, the top switch pair and the comparator. trk_top, trk_in, s4 and cmp_clk come
* from bench sources through kit buffers on vdda (real edges), the other s low through the
* same buffers; Vin through 1 kOhm; vrefp and vrefn through 50 Ohm. The comparator's output
* loads one kit gate. Vin is bisected 9 times over 3 LSB (to 0.006 LSB) on the decision of
* the first comparison, read 0.9 T after it.
* Prints trip16_lsb = (Vtrip - (Vrefn + 16 LSB)) / LSB and vtrip_v.
.param vinv=0.9 T=52.083333n
vdda vdda 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vinv}
rsrc vsrc vin 1k
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* c0, c1 track; trk_top falls at 1.5 T; trk_in falls and s4 rises at 2 T; cmp_clk 2.5 .. 3 T
vtt tt0 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+0.5n} 0)
* trk_in is low until 5 ns: the operating point is then the hold state, in which the
* bootstraps' capacitors charge (sar5_boot), and tracking starts at 5 ns, as after a hold
vti ti0 0 pwl(0 0 5n 0 5.5n {vdd} {2*T} {vdd} {2*T+0.5n} 0)
vs4 s40 0 pwl(0 0 {2*T} 0 {2*T+0.5n} {vdd})
vck ck0 0 pwl(0 0 {2.5*T} 0 {2.5*T+0.5n} {vdd} {3*T} {vdd} {3*T+0.5n} 0)
vlo lo0 0 0
rtt tt0 tt1 50
rti ti0 ti1 50
rs4 s40 s41 50
rck ck0 ck1 50
rlo lo0 lo1 50
xbtt tt1 vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
xbti ti1 vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4 s41 vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3 lo1 vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2 lo1 vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1 lo1 vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0 lo1 vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck ck1 vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xc vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core
xbcmp cmp vss vss vdda vdda cmpo sky130_fd_sc_hd__buf_1
.control
set num_threads=1
save v(cmp) v(vdda)
let tt = 52.083333e-9
let lsb = 0.6/32
let tstop = 3.5*tt
let tread = 3.4*tt
let vtrip = 0
let trip16_lsb = 0
let lo = 0.9 - 1.5*lsb
let hi = 0.9 + 1.5*lsb
let n = 0
* cmp = 1 keeps the bit: Vin above the trip point
while n < 9
  let mid = (lo + hi)/2
  alterparam vinv = $&mid
  reset
  tran 0.5n $&tstop
  meas tran vc find v(cmp) at=$&tread
  meas tran vdd find v(vdda) at=1n
  if vc > vdd/2
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let vtrip = (lo + hi)/2
let trip16_lsb = (vtrip - 0.9)/lsb
echo "vtrip_v = $&vtrip"
echo "trip16_lsb = $&trip16_lsb"
* the run's cost (tools/cost.py's line, read by scripts/ci_budget.py): ngspice's own CPU from
* /proc, taken by a child of ngspice's shell command
shell python3 -c "import os; st = lambda p: open('/proc/%d/stat' % p).read().rsplit(') ', 1); a = st(os.getppid()); n = a if a[0].endswith('(ngspice') else st(int(a[1].split()[1])); assert n[0].endswith('(ngspice'); f = n[1].split(); print('# cost conversions=0 transients=9 cpu_s=%.1f' % ((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
