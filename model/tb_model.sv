// tb_model -- the converter as the model sees it: the controller's RTL (rtl/sar5_ctrl.sv)
// driving sar5_model through the core's pins, and the records the measurement code reads.
//
//   +sar5_params=FILE   the model's parameters (benches/model.py writes them)
//   +mode=ramp          the fine ramp: 64 points an LSB from Vrefn - 1 LSB to Vrefp + 1 LSB,
//                       each point offset by half a step (none lies on an ideal transition),
//                       one conversion a point (architecture section 5)
//   +mode=sine          the 581.25 kHz (31/128 of 2.4 MS/s) sine at -0.5 dBFS about 0.9 V,
//                       +samples=N conversions (4096: 128 distinct phases, 32 times each)
//   +out=FILE           the record (tools/lin.py reads a ramp's, tools/fft.py a sine's)
//
// Timing as on the transistor benches: clock rising edges at n T, rst_n rising at 1.25 T, so
// that conversion 0 (a warm-up, not recorded) starts at 4 T and conversion m samples the input
// at 4 T + 8 T m + 1.5 T (trk_top's fall). Vin: a ramp point is set at the start of c7 of the
// conversion before; the sine is recomputed every 0.5 ns while either switch is closed (the
// model reads Vin only then, at its 2 ns steps, and takes it as linear between its readings:
// 1.9 uV at most from the sine's curvature). The code is read in c7, while eoc is high.

`timescale 1ns/1ps

module tb_model;

  localparam real T     = 52.083333;        // ns
  localparam real VREFN = 0.6;
  localparam real VREFP = 1.2;
  localparam real LSB   = (VREFP - VREFN) / 32.0;
  localparam real PI    = 3.14159265358979;
  localparam real FSIG  = 31.0 / 128.0 / (8.0 * T);     // 1/ns
  localparam real AMP   = 0.3 * 0.94406087628592;       // -0.5 dBFS of 0.3 V

  logic       clk = 1'b1, rst_n = 1'b0;
  logic       trk_top, trk_in, cmp_clk, eoc, tcmp, cmp;
  logic [4:0] s, d;
  real        vin, vrefp = VREFP, vrefn = VREFN;

  sar5_ctrl ctrl (.clk(clk), .rst_n(rst_n), .sleep(1'b0), .tmode(1'b0), .tcode(5'd0),
                  .cmp(cmp), .trk_top(trk_top), .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk),
                  .d(d), .eoc(eoc), .tcmp(tcmp));
  sar5_model core (.vin(vin), .vrefp(vrefp), .vrefn(vrefn), .trk_top(trk_top),
                   .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk), .cmp(cmp));

  // each edge at its own n T/2, rounded to the 1 ps step: no drift, so the 4096 samples stay
  // coherent (a free-running #(T/2) would round every half period the same way)
  initial
    for (longint n = 1; ; n++) begin
      #(n * T / 2.0 - $realtime);
      clk = ~clk;
    end
  initial #(1.25 * T) rst_n = 1'b1;

  string  mode, out;
  integer n, fd;
  real    step;
  bit     sine;

  function automatic real sine_at(input real t);
    return 0.9 + AMP * $sin(2.0 * PI * FSIG * t);
  endfunction

  // the sine, only while the model reads it, every 0.5 ns on a grid 0.25 ns off the model's
  // 2 ns steps (which start at the same switch edge), so that no reading races an update
  always @(posedge trk_top or posedge trk_in)
    if (sine) begin
      vin = sine_at($realtime);
      #0.25;
      while (trk_top || trk_in) begin
        vin = sine_at($realtime);
        #0.5;
      end
    end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode=ramp|sine");
    if (!$value$plusargs("out=%s", out))   $fatal(1, "tb_model: no +out=FILE");
    sine = (mode == "sine");
    if (mode == "ramp") begin
      n = 34 * 64;
      step = LSB / 64.0;
    end else if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", n)) n = 4096;
    end else
      $fatal(1, "tb_model: unknown mode %s", mode);
    vin = sine ? sine_at(0.0) : VREFN - LSB + 0.5 * step;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", out);
    if (sine) begin
      $fdisplay(fd, "# sar5 sine record, format 1");
      $fdisplay(fd, "# tb_model: controller RTL and sar5_model; 581.25 kHz, -0.5 dBFS, 2.4 MS/s");
      $fdisplay(fd, "vrefn %.4f", VREFN);
      $fdisplay(fd, "vrefp %.4f", VREFP);
      $fdisplay(fd, "samples %0d", n);
      $fdisplay(fd, "cycles %0d", n * 31 / 128);
    end else begin
      $fdisplay(fd, "# sar5 ramp record, format 1");
      $fdisplay(fd, "# tb_model: controller RTL and sar5_model; 64 points an LSB");
      $fdisplay(fd, "vrefn %.4f", VREFN);
      $fdisplay(fd, "vrefp %.4f", VREFP);
      $fdisplay(fd, "points %0d", n);
    end
    // conversion 0 is the warm-up; conversions 1 .. n are recorded
    for (int m = 0; m <= n; m++) begin
      @(posedge eoc);
      #(T / 2.0);
      if ($isunknown(d)) $fatal(1, "tb_model: unknown code at conversion %0d", m);
      if (m >= 1) begin
        if (sine) $fdisplay(fd, "%b", d);
        else      $fdisplay(fd, "%.10f %b", vin, d);
      end
      // the next ramp point, ahead of the next tracking phase
      if (!sine && m < n) vin = VREFN - LSB + (m + 0.5) * step;
    end
    $fdisplay(fd, "end");
    $fclose(fd);
    $finish;
  end

endmodule
