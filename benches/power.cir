sar5 power: mean supply and reference power at 2.4 MS/s on the 581.25 kHz sine, -0.5 dBFS
* Whole converter on transistors with the controller as its synthesised sky130_fd_sc_hd
* netlist (src/sar5_adc_gates.spice, made by `make gates`). One half of the power bench:
* benches/power.py runs this deck twice at once, with half = 0 and half = 1, and takes the
* mean of the two. Power = the sum of |mean power| of vdda, vddd, vrefp and vrefn over four
* conversions after one warm-up conversion; a reference that sinks current counts as drawn
* power. Half 1's sine leads half 0's by four conversions (32 T, 348.75 degrees of the
* 581.25 kHz sine), so its warm-up converts half 0's fourth sample and its four conversions
* are the next four samples of the same sine: the two halves are the eight conversions one
* after the other, each with the sample before it (the top plate keeps a memory of it).
* Sources: Vin, a sine about 0.9 V of amplitude 0.3 V at -0.5 dBFS, through 1 kOhm; vrefp,
* vrefn through 50 Ohm; clk and the digital inputs as {vdd} pulses, 0.5 ns edges, 50 Ohm.
.include src/sar5_core.spice
.include src/sar5_adc_gates.spice
.param T=52.083333n tconv={8*T} tstart={4*T}
.param half=0
* It checks no codes: its looser step control below read one conversion one code low at
* ff_hot in a copy (design review, lesser items of the drawn-core landing). It runs at tt
* alone and its figure is power; the codes are judged by the staircase, first, tmode and
* sleep benches under the converter decks' tight control.
* This bench measures mean currents, not near-threshold decisions: it returns to ngspice's
* default step control (trtol 7, chgtol 10 fC) over the sign-off's tight one, and takes KLU
* for the controller's 123 cells; with the tight control 0.5 us took 114 s, with these 32 s.
* The tran's 0.5 ns also caps the step: a cap of 1, 2, 5 or 10 ns saved 16 to 44 % of the CPU
* but moved total_uw by +0.5 to +0.9 uW (35.53 uW at tt), so the cap stays.
.option klu trtol=7 chgtol=1e-14

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50
* 581.25 kHz = 31/128 of 2.4 MS/s; 0.3 V * 10^(-0.5/20) = 0.28321 V; half 1 leads by 32 T:
* 360 x 31/128 x 4 = 348.75 degrees
vsrc vsrc 0 sin(0.9 0.28321 581.25k 0 0 {half*348.75})
rsrc vsrc vin 1k

vclk clk0 0 pulse(0 {vdd} 0 0.5n 0.5n {T/2 - 0.5n} {T})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {1.25*T} 0 {1.25*T + 0.5n} {vdd})
rrst rst0 rst_n 50
vslp slp0 0 0
rslp slp0 sleep 50
vtm tm0 0 0
rtm tm0 tmode 50
vtc tc0 0 0
rtc4 tc0 tcode4 50
rtc3 tc0 tcode3 50
rtc2 tc0 tcode2 50
rtc1 tc0 tcode1 50
rtc0 tc0 tcode0 50

xdut vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0
+ d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss sar5_adc
cld4 d4 0 5f
cld3 d3 0 5f
cld2 d2 0 5f
cld1 d1 0 5f
cld0 d0 0 5f
cleoc eoc 0 5f
cltc tcmp 0 5f

.control
set num_threads=1
save i(vdda) i(vddd) i(vrp) i(vrn) v(vdda) v(eoc) v(d4) v(d0)
let tt = 52.083333e-9
let t1 = 4*tt + 8*tt
let t2 = t1 + 4*8*tt
let tstop = t2 + tt
tran 0.5n $&tstop
meas tran vddv find v(vdda) at=1n
meas tran ia avg i(vdda) from=$&t1 to=$&t2
meas tran id avg i(vddd) from=$&t1 to=$&t2
meas tran irp avg i(vrp) from=$&t1 to=$&t2
meas tran irn avg i(vrn) from=$&t1 to=$&t2
let vdda_uw = abs(vddv*ia)*1e6
let vddd_uw = abs(vddv*id)*1e6
let vrefp_uw = abs(1.2*irp)*1e6
let vrefn_uw = abs(0.6*irn)*1e6
let total_uw = vdda_uw + vddd_uw + vrefp_uw + vrefn_uw
echo "# simulated: sar5_adc gate-level variant on transistors, four conversions of the sine (one half)"
echo "vdda_uw = $&vdda_uw"
echo "vddd_uw = $&vddd_uw"
echo "vrefp_uw = $&vrefp_uw"
echo "vrefn_uw = $&vrefn_uw"
echo "total_uw = $&total_uw"
* the run's cost (tools/cost.py's line, read by scripts/ci_budget.py): ngspice 45's own rusage
* keywords print wall time here (totalcputime prints "Total elapsed time", time prints "Total
* analysis time", both of the clock) or nothing (cputime, totcputime), so a child of ngspice's
* shell command reads ngspice's own CPU from /proc; five conversions (the warm-up and four)
shell python3 -c "import os; st = lambda p: open('/proc/%d/stat' % p).read().rsplit(') ', 1); a = st(os.getppid()); n = a if a[0].endswith('(ngspice') else st(int(a[1].split()[1])); assert n[0].endswith('(ngspice'); f = n[1].split(); print('# cost conversions=5 transients=1 cpu_s=%.1f' % ((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
