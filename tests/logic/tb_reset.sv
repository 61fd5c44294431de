// tb_reset -- the controller's reset test in Icarus: power-up with every flop unknown (Icarus
// starts every reg at X, and nothing here initialises the controller), rst_n low for four
// clocks with the clock running, then 32 clocks after its release (at least three
// conversions). The logic bench (benches/logic.py) compiles and runs it:
//
//   iverilog -g2012 -s tb_reset tests/logic/tb_reset.sv rtl/sar5_ctrl.sv -DFUNCTIONAL -DUNIT_DELAY= \
//       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/{primitives.v,sky130_fd_sc_hd.v}
//   vvp tb_reset.vvp
//
// Five controllers run side by side, each from its own power-up:
//   1  rst_n 1 at power-up, sleep low, inputs known throughout
//   2  rst_n X at power-up, sleep high through reset and for 6 clocks after the release
//   3  rst_n X at power-up, sleep low; cmp, tmode and tcode X while rst_n is low
//   4  rst_n X at power-up, sleep high through reset; cmp, tmode and tcode X while rst_n is
//      low; test mode (tcode 21) once they are known
//   5  rst_n 1 at power-up and two clock edges before it falls; sleep, cmp, tmode and
//      tcode X until rst_n's release
// X inputs become known at rst_n's release, three rising edges before the first c0 latches
// tmode and tcode. cmp comes from the bench: each rise of cmp_clk sets it 5 ns later to the
// next bit of a fixed pattern.
//
// The rule: an output bit counts as unknown when it is X or Z at any check from rst_n's first
// fall to the end of the run. The checks are 1 ns after that fall (the header has rst_n act
// at once on every flop) and then a quarter clock after every clock edge (the middle of each
// half clock), through rst_n low and the 32 clocks after its release. The 15 output bits are
// trk_top, trk_in, s[4:0], cmp_clk, d[4:0], eoc and tcmp.
//   reset_unknown_outputs = the number of those 15 bits unknown at a check in any of the five
//                           runs (a bit unknown in two runs counts once)
// Each run prints a line with its number of checks and its unknown bits. A run that made no
// check, or a watchdog in simulated time, ends the bench through $fatal without the figure.

`timescale 1ns/1ps

module reset_run #(
  parameter NAME  = "",
  parameter RSTX  = 0,      // rst_n X (1) or 1 (0) from power-up to its fall
  parameter SLEEP = 0,      // sleep through reset: 0 low, 1 high, 2 X
  parameter XIN   = 0,      // cmp, tmode, tcode X while rst_n is low
  parameter TM    = 0,      // tmode once the inputs are known
  parameter real FALL = 15.625   // ns, rst_n's fall
) (
  input logic clk,
  output logic [14:0] unk,  // the bits ever unknown at a check
  output int          nchk,
  output bit          done
);

  localparam real T = 52.083333;

  logic       rst_n, sleep, tmode, cmp;
  logic [4:0] tcode;
  wire        trk_top, trk_in, cmp_clk, eoc, tcmp;
  wire  [4:0] s, d;

  sar5_ctrl dut (.clk(clk), .rst_n(rst_n), .sleep(sleep), .tmode(tmode), .tcode(tcode),
                 .cmp(cmp), .trk_top(trk_top), .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk),
                 .d(d), .eoc(eoc), .tcmp(tcmp));

  wire [14:0] outs = {trk_top, trk_in, s, cmp_clk, d, eoc, tcmp};

  string   first = "";
  bit      armed = 1'b0;

  task automatic sample();
    nchk++;
    for (int i = 0; i < 15; i++)
      if ($isunknown(outs[i])) begin
        if (!unk[i] && first == "")
          first = $sformatf("first at %0.3f ns: outputs %b", $realtime, outs);
        unk[i] = 1'b1;
      end
  endtask

  always @(clk)
    if (armed) begin
      #(T / 4.0);
      if (armed) sample();
    end

  // the comparator: a fixed decision pattern, one bit a compare
  logic [7:0] pat = 8'b10110010;
  int         npat = 0;
  always @(posedge cmp_clk)
    if (rst_n === 1'b1) begin
      cmp <= #5 pat[npat % 8];
      npat++;
    end

  initial begin
    unk  = 15'd0;
    nchk = 0;
    done = 1'b0;
    rst_n = RSTX ? 1'bx : 1'b1;
    sleep = (SLEEP == 1) ? 1'b1 : (SLEEP == 2) ? 1'bx : 1'b0;
    if (XIN) begin
      cmp = 1'bx; tmode = 1'bx; tcode = 5'bx;
    end else begin
      cmp = 1'b0; tmode = TM; tcode = 5'd21;
    end
    #(FALL);
    rst_n = 1'b0;
    #1;
    sample();
    armed = 1'b1;
    #(4.0 * T - 1.0);
    // release, with the inputs known from here on
    rst_n = 1'b1;
    if (XIN) begin
      cmp = 1'b0; tmode = TM; tcode = 5'd21;
    end
    if (SLEEP == 2) sleep = 1'b0;
    if (SLEEP == 1) begin
      #(6.0 * T);
      sleep = 1'b0;
      #(26.0 * T);
    end else
      #(32.0 * T);
    armed = 1'b0;
    done = 1'b1;
  end

  // the bit names, trk_top first
  function automatic string bit_names();
    string n [0:14] = '{"tcmp", "eoc", "d[0]", "d[1]", "d[2]", "d[3]", "d[4]", "cmp_clk",
                        "s[0]", "s[1]", "s[2]", "s[3]", "s[4]", "trk_in", "trk_top"};
    string r = "";
    for (int i = 14; i >= 0; i--)
      if (unk[i]) begin
        if (r != "") r = {r, " "};
        r = {r, n[i]};
      end
    if (r == "") r = "none";
    return r;
  endfunction

  task automatic report();
    if (first == "")
      $display("reset run %s: %0d checks, unknown bits: %s", NAME, nchk, bit_names());
    else
      $display("reset run %s: %0d checks, unknown bits: %s (%s)", NAME, nchk, bit_names(), first);
  endtask

endmodule

module tb_reset;

  localparam real T = 52.083333;
  localparam real WATCHDOG = 20000.0;   // ns; the runs take about 2 us

  // rising edges at (n + 1/2) T, each edge at its own n T/2
  logic clk = 1'b0;
  initial
    for (longint n = 1; ; n++) begin
      #(n * T / 2.0 - $realtime);
      clk = ~clk;
    end

  logic [14:0] unk [1:5];
  int          nchk [1:5];
  bit    [5:1] done;

  // rst_n falls at 0.3 T (before the first rising edge) or at 2.3 T (after two)
  reset_run #(.NAME("1, rst_n 1 at power-up, sleep low, inputs known"),
              .RSTX(0), .SLEEP(0), .XIN(0), .TM(0), .FALL(0.3 * T))
    r1 (.clk(clk), .unk(unk[1]), .nchk(nchk[1]), .done(done[1]));
  reset_run #(.NAME("2, rst_n X at power-up, sleep high through reset"),
              .RSTX(1), .SLEEP(1), .XIN(0), .TM(0), .FALL(0.3 * T))
    r2 (.clk(clk), .unk(unk[2]), .nchk(nchk[2]), .done(done[2]));
  reset_run #(.NAME("3, rst_n X at power-up, sleep low, cmp tmode tcode X in reset"),
              .RSTX(1), .SLEEP(0), .XIN(1), .TM(0), .FALL(0.3 * T))
    r3 (.clk(clk), .unk(unk[3]), .nchk(nchk[3]), .done(done[3]));
  reset_run #(.NAME("4, rst_n X at power-up, sleep high, cmp tmode tcode X in reset, test mode"),
              .RSTX(1), .SLEEP(1), .XIN(1), .TM(1), .FALL(0.3 * T))
    r4 (.clk(clk), .unk(unk[4]), .nchk(nchk[4]), .done(done[4]));
  reset_run #(.NAME("5, two clock edges before rst_n falls, sleep X in reset"),
              .RSTX(0), .SLEEP(2), .XIN(1), .TM(0), .FALL(2.3 * T))
    r5 (.clk(clk), .unk(unk[5]), .nchk(nchk[5]), .done(done[5]));

  initial begin
    logic [14:0] all;
    int          n;
    wait (&done);
    r1.report(); r2.report(); r3.report(); r4.report(); r5.report();
    all = unk[1] | unk[2] | unk[3] | unk[4] | unk[5];
    for (int i = 1; i <= 5; i++)
      if (nchk[i] == 0) $fatal(1, "tb_reset: run %0d made no check", i);
    n = 0;
    for (int i = 0; i < 15; i++) n += all[i];
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("TIMEOUT: tb_reset did not finish in %0.0f ns of simulated time", WATCHDOG);
    $fatal(1, "tb_reset: watchdog");
  end

endmodule
