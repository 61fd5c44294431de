* sar5_adc (cosim variant): the sar5 macro with its controller run by Icarus through d_cosim.
* Hand-written. The analog core is on transistors; each net between the controller and the
* core goes through a sky130_fd_sc_hd cell on transistors, so the core sees real logic edges
* and the comparator output loads a real gate input, as in the gate-level variant
* (src/sar5_adc_gates.spice), which uses the same buffers.
*
* Ports: vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0
*        d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss
* Needs: the kit's sky130_fd_sc_hd SPICE, the leaf netlists, src/sar5_core.spice, the
* parameter vdd, and the controller compiled to build/ctrl/sar5_ctrl_cosim.vvp (`make cosim`),
* named below from $ROOT, the project's root, which signoff substitutes in the netlist.
*
* XSPICE bridges (every delay and edge stated; ngspice's defaults are 1 ns):
*   adc_bridge: one threshold at vdd/2, 10 ps delay: the digital inputs of the macro and
*               the comparator's buffered decision enter the controller. No band: inside a
*               band the bridge passes 'x', and Verilog takes both 0->x and x->1 as rising
*               edges, so a clock edge counted twice and the controller skipped a phase.
*   d_cosim:    100 ps from a controller event to its outputs (the RTL has no delays; the kit
*               flops' own clock-to-output is about 0.3 ns at tt). When an analog step runs
*               past an input event by more than this delay, d_cosim cuts the step back, and
*               if ngspice then lands short of the event the controller has run ahead of the
*               analog time ("XSPICE time is behind vtime", which voids a run): with 10 ps,
*               one first-transition search in a sign-off run did (doc/failures.md F42).
*   dac_bridge: 0 V / vdd levels with 100 ps edges into kit buffer inputs, which then make
*               the real edges.

.subckt sar5_adc vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0
+ d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss
xcore vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss sar5_core

* controller to core: kit buffers on vdda, buf_2 for every switch, driver and clock net
* (trk_in drives twelve slices' TG and gate inputs, about 170 fF)
xbtt  l_trk_top vss vss vdda vdda trk_top sky130_fd_sc_hd__buf_2
xbti  l_trk_in  vss vss vdda vdda trk_in  sky130_fd_sc_hd__buf_2
xbs4  l_s4      vss vss vdda vdda s4      sky130_fd_sc_hd__buf_2
xbs3  l_s3      vss vss vdda vdda s3      sky130_fd_sc_hd__buf_2
xbs2  l_s2      vss vss vdda vdda s2      sky130_fd_sc_hd__buf_2
xbs1  l_s1      vss vss vdda vdda s1      sky130_fd_sc_hd__buf_2
xbs0  l_s0      vss vss vdda vdda s0      sky130_fd_sc_hd__buf_2
xbck  l_cmp_clk vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
* the macro's clock enters through a kit clock buffer on vddd, so its own switching counts in
* vddd's power (about 3 uW estimated before this buffer was added)
xbclk clk       vss vss vddd vddd l_clk   sky130_fd_sc_hd__clkbuf_2
* core to controller: the comparator drives one kit gate input
xbcmp cmp       vss vss vdda vdda l_cmp   sky130_fd_sc_hd__buf_1
* controller to the macro's output pins: kit buffers on vddd
xbd4  l_d4  vss vss vddd vddd d4   sky130_fd_sc_hd__buf_2
xbd3  l_d3  vss vss vddd vddd d3   sky130_fd_sc_hd__buf_2
xbd2  l_d2  vss vss vddd vddd d2   sky130_fd_sc_hd__buf_2
xbd1  l_d1  vss vss vddd vddd d1   sky130_fd_sc_hd__buf_2
xbd0  l_d0  vss vss vddd vddd d0   sky130_fd_sc_hd__buf_2
xbeoc l_eoc vss vss vddd vddd eoc  sky130_fd_sc_hd__buf_2
xbtc  l_tcmp vss vss vddd vddd tcmp sky130_fd_sc_hd__buf_2

* the controller: one input vector and one output vector (rtl/sar5_ctrl_cosim.sv);
* d_cosim's arrays take a vector port MSB first
aadc [l_cmp tcode4 tcode3 tcode2 tcode1 tcode0 tmode sleep rst_n l_clk]
+ [g_cmp g_tc4 g_tc3 g_tc2 g_tc1 g_tc0 g_tmode g_sleep g_rst_n g_clk] sar5_a2d
actl [g_cmp g_tc4 g_tc3 g_tc2 g_tc1 g_tc0 g_tmode g_sleep g_rst_n g_clk]
+ [g_tcmp g_eoc g_d4 g_d3 g_d2 g_d1 g_d0 g_cmp_clk g_s4 g_s3 g_s2 g_s1 g_s0 g_trk_in g_trk_top]
+ null sar5_ctrl_icarus
adac [g_tcmp g_eoc g_d4 g_d3 g_d2 g_d1 g_d0 g_cmp_clk g_s4 g_s3 g_s2 g_s1 g_s0 g_trk_in g_trk_top]
+ [l_tcmp l_eoc l_d4 l_d3 l_d2 l_d1 l_d0 l_cmp_clk l_s4 l_s3 l_s2 l_s1 l_s0 l_trk_in l_trk_top]
+ sar5_d2a
.model sar5_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model sar5_ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/sar5_ctrl_cosim.vvp"] delay=100p
.model sar5_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=100p t_fall=100p
.ends sar5_adc
