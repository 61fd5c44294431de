// sar5_ctrl_cosim -- one-vector wrapper of sar5_ctrl for ngspice's d_cosim
// code model running Icarus Verilog (simulation="ivlng").
//
// How ivlng takes the module (ngspice examples,
// examples/xspice/icarus_verilog/README.txt and adc.cir with
// examples/xspice/verilator/adc.v and adc.shared; ngspice sources,
// src/xspice/verilog/vpi.c and icarus_shim.c):
// - The top-level module of the .vvp file is the device.  Its input ports,
//   in declaration order, fill the d_cosim input array and its output
//   ports fill the output array.  Inside a vector port the MSB comes
//   first: array element k is bit (width-1-k).  For this wrapper:
//     input  array = [din9 .. din0]   = [cmp tcode4..tcode0 tmode sleep rst_n clk]
//     output array = [dout14 .. dout0] = [tcmp eoc d4..d0 cmp_clk s4..s0 trk_in trk_top]
// - Inputs read 0 from the start until SPICE changes them.
// - The shim counts time in steps of the simulation precision (it asks
//   vpi_get(vpiTimeUnit, NULL), which Icarus answers with the finest
//   precision in the design), so the top needs a timescale; without one
//   Icarus runs in 1 s steps.
// - Compile: iverilog -g2012 -o build/ctrl/sar5_ctrl_cosim.vvp
//   rtl/sar5_ctrl_cosim.sv rtl/sar5_ctrl.sv, this file first so that
//   sar5_ctrl inherits its timescale (the example uses plain iverilog -o).
// - Deck: .model ctrl d_cosim(simulation="ivlng" sim_args=["PATH.vvp"]);
//   ivlng.so, ivlng.vpi and libvvp come from ngspice's library directory,
//   and libvvp opens PATH as given: relative to the directory ngspice
//   runs in, or absolute.
// - Feed it from adc_bridge models with in_low = in_high: a bridge with a
//   threshold band passes 'x' while an input crosses, and Verilog counts
//   both 0->x and x->1 as rising edges.

`timescale 1ns/1ps

module sar5_ctrl_cosim (
  input  [9:0]  din,   // 0 clk, 1 rst_n, 2 sleep, 3 tmode, 8:4 tcode[4:0], 9 cmp
  output [14:0] dout   // 0 trk_top, 1 trk_in, 6:2 s[4:0], 7 cmp_clk,
                       // 12:8 d[4:0], 13 eoc, 14 tcmp
);

  sar5_ctrl u_ctrl (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .sleep   (din[2]),
    .tmode   (din[3]),
    .tcode   (din[8:4]),
    .cmp     (din[9]),
    .trk_top (dout[0]),
    .trk_in  (dout[1]),
    .s       (dout[6:2]),
    .cmp_clk (dout[7]),
    .d       (dout[12:8]),
    .eoc     (dout[13]),
    .tcmp    (dout[14])
  );

endmodule
