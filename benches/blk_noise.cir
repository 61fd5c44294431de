sar5 block run: the comparator's input-referred noise, from .noise (an estimate)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate: the comparator alone with its clock held high (tail on) and both inputs at
* vrefn, at its balanced operating point. Output: the first stage's integrating nodes x1 - x2
* (the input pair's drains); input-referred density at inn, integrated from 1 MHz (below it
* the noise moves slowly against a 2.4 MS/s conversion and acts as offset drift) to
* 500 MHz = 1/(2 x 1 ns), taking the first stage's integration window as about 1 ns (the
* outputs part within 1.5..3 ns of the clock edge at small overdrive: blk_comp's tdec_ns).
* At the balanced point the latch devices conduct and add their noise at x1 and x2, where
* during real integration they are still off: the figure is an upper estimate.
* Each input sits on 1.8 pF, as on the array's top plate and its replica.
* The default sparse solver: KLU breaks .noise.
* Prints: noise_rms_mv (input-referred, rms), noise_density_nv (at 10 MHz, nV/sqrt(Hz)).
.param T=52.083333n
vdda vdda 0 {vdd}
vss vss 0 0
vinp inp 0 0.6
vinn inn 0 dc 0.6 ac 1
cinp inp 0 1.8p
cinn inn 0 1.8p
vck clk 0 {vdd}
xcmp inp inn clk out vdda vss sar5_comp
xbcmp out vss vss vdda vdda outb sky130_fd_sc_hd__buf_1
.option noopiter
.control
set num_threads=1
noise v(xcmp.x1, xcmp.x2) vinn dec 20 1meg 500meg
setplot noise1
let k10 = 20
let nd = inoise_spectrum[k10]
let f10 = frequency[k10]
setplot noise2
let noise_rms_mv = inoise_total*1000
let noise_density_nv = noise1.nd*1e9
echo "density read at f = $&noise1.f10 Hz"
echo "noise_rms_mv = $&noise_rms_mv"
echo "noise_density_nv = $&noise_density_nv"
.endc
.end
