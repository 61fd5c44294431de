* sar5_ctrl RTL in ngspice through d_cosim (Icarus, ivlng): smoke test.
* Run from the repository root after `make ctrl-vvp` (the .vvp path below
* is relative to the directory ngspice runs in).
* Checks: reset closes trk_top at once; trk_top falls at the falling clock edge in c1 and rises at the
* one in c7 (c0 = 3rd rising edge after rst_n rises), eoc pulses once
* every 8 clocks for one clock.

* Clock 19.2 MHz, T = 52.08 ns, 100 ps edges; rising edges at k*T.
vclk   clk   0 pulse(0 1.8 0 100p 100p 25.94n 52.08n)
* rst_n rises at 65 ns, between the rising edges k = 1 and k = 2.
vrst   rst_n 0 pwl(0 0 65n 0 65.1n 1.8)
vlo    lo    0 0
* Comparator stand-in: a slow square wave, so that the decisions vary.
vcmp   cmp   0 pulse(0 1.8 30n 100p 100p 78.12n 156.24n)

* Analog to digital at the inputs: one threshold at 0.9 V, 10 ps delays.
* in_low = in_high on purpose: with a band the bridge passes 'x' while an
* input crosses it, and Verilog takes both 0->x and x->1 as rising edges.
.model a2d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
aa2d [cmp lo lo lo lo lo lo lo rst_n clk]
+    [dcmp dtc4 dtc3 dtc2 dtc1 dtc0 dtmode dsleep drst dclk] a2d

* The controller.  d_cosim arrays are MSB first: din[9] .. din[0] and
* dout[14] .. dout[0] (see rtl/sar5_ctrl_cosim.sv).
.model ctrl d_cosim(simulation="ivlng" sim_args=["build/ctrl/sar5_ctrl_cosim.vvp"]
+                   delay=10p)
actrl [dcmp dtc4 dtc3 dtc2 dtc1 dtc0 dtmode dsleep drst dclk]
+     [dtcmp deoc dd4 dd3 dd2 dd1 dd0 dcmpclk ds4 ds3 ds2 ds1 ds0 dtrkin dtrktop] ctrl

* Digital to analog at the outputs: 0 / 1.8 V, 100 ps edges, 10 fF load.
.model d2a dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=10f
+                     t_rise=100p t_fall=100p)
ad2a [dtcmp deoc dd4 dd3 dd2 dd1 dd0 dcmpclk ds4 ds3 ds2 ds1 ds0 dtrkin dtrktop]
+    [tcmp eoc d4 d3 d2 d1 d0 cmp_clk s4 s3 s2 s1 s0 trk_in trk_top] d2a

.control
set num_threads=1
tran 20p 1.5u
let T = 52.08e-9
let npass = 0
* A check whose measurement fails counts as failed.
let ncheck = 4
* c1 is clock k = 5: trk_top falls at 5.5 T; c7 is k = 11: it rises at 11.5 T.
meas tran t_top_fall when v(trk_top)=0.9 fall=1
* d_cosim outputs start at 0; reset sets trk_top within the first ns.
meas tran t_top_rst when v(trk_top)=0.9 rise=1
meas tran t_top_rise when v(trk_top)=0.9 rise=2
meas tran t_eoc_r1 when v(eoc)=0.9 rise=1
meas tran t_eoc_r2 when v(eoc)=0.9 rise=2
meas tran t_eoc_r3 when v(eoc)=0.9 rise=3
meas tran t_eoc_f1 when v(eoc)=0.9 fall=1
let e_fall = abs(t_top_fall - 5.5 * T)
let e_rise = abs(t_top_rise - 11.5 * T)
if t_top_rst < 1n
  echo "PASS  trk_top closed by reset at $&t_top_rst s"
  let npass = npass + 1
else
  echo "FAIL  trk_top first rises at $&t_top_rst s, expected within 1 ns"
end
if e_fall < 1n
  echo "PASS  trk_top falls at the falling edge in c1: $&t_top_fall s"
  let npass = npass + 1
else
  echo "FAIL  trk_top falls at $&t_top_fall s, expected 5.5 T"
end
if e_rise < 1n
  echo "PASS  trk_top rises at the falling edge in c7: $&t_top_rise s"
  let npass = npass + 1
else
  echo "FAIL  trk_top rises at $&t_top_rise s, expected 11.5 T"
end
let e_eoc1 = abs(t_eoc_r1 - 11 * T)
let e_per1 = abs(t_eoc_r2 - t_eoc_r1 - 8 * T)
let e_per2 = abs(t_eoc_r3 - t_eoc_r2 - 8 * T)
let e_wid = abs(t_eoc_f1 - t_eoc_r1 - T)
if e_eoc1 < 1n & e_per1 < 1n & e_per2 < 1n & e_wid < 1n
  echo "PASS  eoc high for one clock from c7 (11 T), then every 8 clocks: $&t_eoc_r1 $&t_eoc_r2 $&t_eoc_r3 s"
  let npass = npass + 1
else
  echo "FAIL  eoc rises at $&t_eoc_r1 $&t_eoc_r2 $&t_eoc_r3 s, falls at $&t_eoc_f1 s"
end
let nfail = ncheck - npass
echo "$&npass passed, $&nfail failed"
quit
.endc

.end
