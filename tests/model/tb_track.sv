// tb_track -- the tracking step of the real-number model (model/sar5_model.sv, header item 4)
// on cases with a known answer; tests/test_model_track.py compiles and runs it and holds the
// answers. Two copies of the model see the same pins: core with the bench's 1 ns step and
// fine with a 0.02 ns step.
//
//   +sar5_params=FILE  the model's parameters (the test writes them)
//   +case=C            drain  trk_in low, the plates at vrefn and top settled at vrefn; at
//                             t0 = 201.3 ns s goes 00000 -> 10000 (b4 to vrefp), and top drains
//                             through the switch alone
//                      lag    the same state; Vin set to +v1=V, and at t0 = 201.4 ns trk_in
//                             rises: the plates follow Vin through their lags while top drains
//                      ramp   both switches closed since 1 ns, Vin held at 0.9 V; from t0 = 101 ns
//                             Vin = 0.9 + r (t - t0), r = +slope=V_PER_NS
//                      jump   both switches closed since 1 ns, Vin held at 0.62 V, s = 11111;
//                             at t0 = 101.3 ns trk_in falls: the drivers take b4 .. b0 to
//                             vrefp, top jumps by some 0.55 V and drains through the switch
//   +t_read=T          trk_top falls at t0 + T (ns): the sampling instant
//
// On the ramp Vin moves 1 ps ahead of the instants at which the models read it (every 0.02 ns,
// the steps of their tracking loops, and the sampling instant), to the ramp's value there:
// the models take Vin as linear between their readings, so both then see the ramp exactly.
// Prints "e_top CORE FINE" (V): each copy's Vx - Vrefn at the sampling instant.

`timescale 1ns/1ps

module tb_track;

  real        vin = 0.9, vrefp = 1.2, vrefn = 0.6;
  logic       trk_top = 1'b0, trk_in = 1'b0, cmp_clk = 1'b0;
  logic [4:0] s = 5'b00000;
  wire        cmp_core, cmp_fine;

  sar5_model                  core (.vin(vin), .vrefp(vrefp), .vrefn(vrefn), .trk_top(trk_top),
                                    .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk), .cmp(cmp_core));
  sar5_model #(.DT(0.02))     fine (.vin(vin), .vrefp(vrefp), .vrefn(vrefn), .trk_top(trk_top),
                                    .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk), .cmp(cmp_fine));

  string kase;
  real   t_read, v1, slope, t0;

  initial begin
    if (!$value$plusargs("case=%s", kase))     $fatal(1, "tb_track: no +case=drain|lag|ramp|jump");
    if (!$value$plusargs("t_read=%f", t_read)) $fatal(1, "tb_track: no +t_read=T");
    if (!$value$plusargs("v1=%f", v1))         v1 = 1.05;
    if (!$value$plusargs("slope=%f", slope))   slope = 1e-3;
    #1;                                    // after the models' own initial blocks
    trk_top = 1'b1;
    trk_in  = 1'b1;
    if (kase == "ramp") begin
      t0 = 101.0;
      #(t0 - $realtime);
      // each reading's value 1 ps ahead of it: every 0.02 ns up to the sampling instant, then it
      for (int n = 1; n * 0.02 < t_read - 1e-6; n++) begin
        #(t0 + n * 0.02 - 0.001 - $realtime);
        vin = 0.9 + slope * n * 0.02;
      end
      #(t0 + t_read - 0.001 - $realtime);
      vin = 0.9 + slope * t_read;
    end else if (kase == "jump") begin
      vin = 0.62;
      #(100.0 - $realtime);
      s = 5'b11111;
      t0 = 101.3;
      #(t0 - $realtime);
      trk_in = 1'b0;
    end else if (kase == "drain" || kase == "lag") begin
      #(101.0 - $realtime);
      trk_in = 1'b0;                       // the drivers take every plate to vrefn
      #(200.0 - $realtime);
      if (kase == "lag") vin = v1;
      t0 = (kase == "drain") ? 201.3 : 201.4;
      #(t0 - $realtime);
      if (kase == "drain") s = 5'b10000;
      else                 trk_in = 1'b1;
    end else
      $fatal(1, "tb_track: unknown case %s", kase);
    #(t0 + t_read - $realtime);
    trk_top = 1'b0;
    #0.01;
    $display("e_top %.15e %.15e", core.e_top, fine.e_top);
    $finish;
  end

endmodule
