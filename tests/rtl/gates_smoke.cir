* sar5_ctrl gate netlist on transistors (sky130_fd_sc_hd, tt, 1.8 V): smoke test.
* Run from the repository root by `make gates-smoke`, which links the kit
* to build/ctrl/pdk and passes -D ngbehavior=hsa (the kit's ngspice setting).
* Checks: after reset release the sequencer starts (trk_top falls at the
* falling edge in c1) and eoc pulses for one clock from c7 on.

.lib build/ctrl/pdk/libs.tech/combined/sky130.lib.spice tt
.include build/ctrl/pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/ctrl/sar5_ctrl_gates.spice

vdd    vddd  0 1.8
vss    vss   0 0
* Clock 19.2 MHz, T = 52.08 ns, 100 ps edges; rising edges at k*T.
vclk   clk   0 pulse(0 1.8 0 100p 100p 25.94n 52.08n)
* rst_n rises at 65 ns, between the rising edges k = 1 and k = 2, so c0 is
* clock k = 4, c1 is k = 5 and c7 is k = 11.
vrst   rst_n 0 pwl(0 0 65n 0 65.1n 1.8)
* Comparator stand-in: a slow square wave, changing away from clock edges.
vcmp   cmp   0 pulse(0 1.8 30n 100p 100p 78.12n 156.24n)

xctrl clk rst_n vss vss vss vss vss vss vss cmp
+     trk_top trk_in s4 s3 s2 s1 s0 cmp_clk d4 d3 d2 d1 d0 eoc tcmp
+     vddd vss sar5_ctrl

* KLU: about five times faster than Sparse on this netlist.
.option klu

* 5 fF on each output: wiring to the analog core.
ctt trk_top 0 5f
cti trk_in  0 5f
ccc cmp_clk 0 5f
ceo eoc     0 5f

.control
set num_threads=1
tran 200p 680n
let T = 52.08e-9
let npass = 0
* A check whose measurement fails counts as failed.
let ncheck = 2
meas tran t_top_fall when v(trk_top)=0.9 fall=1
meas tran t_eoc_rise when v(eoc)=0.9 rise=1
meas tran t_eoc_fall when v(eoc)=0.9 fall=1
meas tran v_eoc_c6 find v(eoc) at=550n
let e_top = t_top_fall - 5.5 * T
let e_rise = t_eoc_rise - 11 * T
let e_fall = t_eoc_fall - 12 * T
if e_top > 0 & e_top < 2n
  echo "PASS  trk_top falls $&e_top s after the falling edge in c1"
  let npass = npass + 1
else
  echo "FAIL  trk_top falls at $&t_top_fall s, expected just after 5.5 T"
end
if v_eoc_c6 < 0.2 & e_rise > 0 & e_rise < 2n & e_fall > 0 & e_fall < 2n
  echo "PASS  eoc pulses for c7: rises $&e_rise s after 11 T, falls $&e_fall s after 12 T"
  let npass = npass + 1
else
  echo "FAIL  eoc rises at $&t_eoc_rise s and falls at $&t_eoc_fall s, expected 11 T and 12 T"
end
let nfail = ncheck - npass
echo "$&npass passed, $&nfail failed"
quit
.endc

.end
