// Self-checking bench of the SAR sequencer sar5_ctrl.
//
// Runs on the RTL (rtl/sar5_ctrl.sv, with the kit's functional model of
// its clock gate) or on the synthesised gate netlist with the kit's
// functional cell models; it only looks at the ports.
// Outputs are sampled a quarter clock after each edge (high half and low
// half of every clock), and every output edge is checked to follow the
// right clock edge within TOL_PS (flop delays of the gate models).
// A behavioural comparator inside the bench answers each compare: in
// normal mode it keeps the bit when the input code is >= the DAC code s,
// in test mode it plays back a chosen decision pattern.
// Prints one line per check and ends with "N passed, M failed"; exits
// through $fatal when M > 0.

`timescale 1ns/1ps

module tb_sar5_ctrl;

  localparam realtime TH     = 26.04ns;  // half of the 19.2 MHz clock
  localparam longint  T_PS   = 52080;    // clock period in ps
  localparam longint  TH_PS  = 26040;
  localparam longint  TOL_PS = 2000;     // output edge after its clock edge
  localparam realtime TQ     = 13.02ns;  // quarter clock: sampling offset

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;  // falls at 1 ns: an edge for the reset to act on
  logic       sleep = 1'b0;
  logic       tmode = 1'b0;
  logic [4:0] tcode = 5'd0;
  logic       cmp = 1'b0;
  wire        trk_top, trk_in, cmp_clk, eoc, tcmp;
  wire  [4:0] s, d;

  sar5_ctrl dut (
    .clk(clk), .rst_n(rst_n), .sleep(sleep), .tmode(tmode), .tcode(tcode),
    .cmp(cmp), .trk_top(trk_top), .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk),
    .d(d), .eoc(eoc), .tcmp(tcmp));

  // Rising edges at TH + m*T, falling edges at m*T.
  always #(TH) clk = ~clk;

  // ---------------------------------------------------------------- tally
  int npass = 0, nfail = 0;

  task automatic report(input bit ok, input string what);
    if (ok) begin npass++; $display("PASS  %s", what); end
    else    begin nfail++; $display("FAIL  %s", what); end
  endtask

  function automatic longint now_ps();
    return longint'($realtime * 1000.0 + 0.5);   // timescale unit is 1 ns
  endfunction

  function automatic longint since_rise_ps();
    return (now_ps() - TH_PS) % T_PS;
  endfunction

  function automatic longint since_fall_ps();
    return now_ps() % T_PS;
  endfunction

  // ---------------------------------------------------- comparator model
  bit         cmp_use_pat = 1'b0;  // 0: compare cmp_code with s; 1: pattern
  logic [4:0] cmp_code = 5'd0;     // input code seen by the comparator
  logic [4:0] cmp_pat = 5'd0;      // decision of compare n is cmp_pat[4-n]
  int         cmp_n = 0;           // compares made in this conversion

  always @(posedge cmp_clk) begin
    if (cmp_use_pat) cmp <= (cmp_n <= 4) ? cmp_pat[4 - cmp_n] : 1'b0;
    else             cmp <= (cmp_code >= s);
    cmp_n++;
  end

  // ------------------------------------------------------- event checks
  bit     ev_on = 1'b0;            // on after the first reset release
  int     ev_n = 0, ev_bad = 0;
  string  ev_first = "";

  function automatic bit ev_ok();
    return ev_on && (rst_n === 1'b1);
  endfunction

  task automatic ev_check(input bit ok, input string what);
    ev_n++;
    if (!ok) begin
      ev_bad++;
      if (ev_first == "")
        ev_first = $sformatf("%s at %0t", what, $realtime);
    end
  endtask

  // trk_top is a falling-edge register.
  always @(trk_top)
    if (ev_ok()) ev_check(since_fall_ps() <= TOL_PS, "trk_top edge not after a falling clk edge");
  // All other registered outputs change only after rising edges.
  always @(trk_in or s or eoc or d or tcmp)
    if (ev_ok()) ev_check(since_rise_ps() <= TOL_PS, "registered output edge not after a rising clk edge");
  // cmp_clk = en & ~clk: rises with the falling clk edge, falls with the rising.
  always @(posedge cmp_clk)
    if (ev_ok()) ev_check(since_fall_ps() <= TOL_PS, "cmp_clk rise not at a falling clk edge");
  always @(negedge cmp_clk)
    if (ev_ok()) ev_check(since_rise_ps() <= TOL_PS, "cmp_clk fall not at a rising clk edge");

  int n_cmpclk = 0;                // cmp_clk pulses (glitches count too)
  always @(posedge cmp_clk) n_cmpclk++;

  // eoc spacing while conversions run back to back
  bit     eoc_mon = 1'b0;
  longint eoc_last = -1;
  int     eoc_n = 0, eoc_bad = 0;
  always @(posedge eoc)
    if (eoc_mon) begin
      if (eoc_last >= 0 && now_ps() - eoc_last != 8 * T_PS) eoc_bad++;
      eoc_last = now_ps();
      eoc_n++;
    end

  // Unknown outputs: watched on every change from 10 ns after the first
  // reset assertion on.
  bit    xz_on = 1'b0;
  int    xz_n = 0;
  string xz_first = "";
  wire [14:0] outs = {trk_top, trk_in, s, cmp_clk, d, eoc, tcmp};
  always @(outs or xz_on)
    if (xz_on && $isunknown(outs)) begin
      xz_n++;
      if (xz_first == "") xz_first = $sformatf("%b at %0t", outs, $realtime);
    end

  // Last trk_in fall, for the start latency.
  longint t_trk_in_fall = -1;
  always @(negedge trk_in) t_trk_in_fall = now_ps();

  // ------------------------------------------------------------ helpers
  function automatic string note(input string pre, input string msg);
    if (msg == "") return "";
    return {pre, msg};
  endfunction

  function automatic int ctz5(input logic [4:0] c);
    for (int i = 0; i < 5; i++) if (c[i]) return i;
    return 0;
  endfunction

  // Expected DAC code in clock n of a normal conversion of code.
  function automatic logic [4:0] exp_s(input int ph, input logic [4:0] code);
    logic [4:0] hi;
    if (ph <= 1) return 5'd0;
    if (ph == 7) return code;
    hi = 5'b11111 << (7 - ph);     // bits decided before clock ph
    return (code & hi) | (5'b10000 >> (ph - 2));
  endfunction

  // Park values (reset or sleep), with d and tcmp as given.
  function automatic bit parked(input logic [4:0] d_exp, input logic tcmp_exp);
    return trk_top === 1'b1 && trk_in === 1'b0 && s === 5'd0 &&
           cmp_clk === 1'b0 && eoc === 1'b0 && d === d_exp && tcmp === tcmp_exp;
  endfunction

  // Index of the rising edge (1 = first after t) at which trk_in fell.
  function automatic int edge_after(input longint t_ps, input longint edge_ps);
    longint first = ((t_ps - TH_PS) / T_PS + 1) * T_PS + TH_PS;
    return int'((edge_ps - first + T_PS / 2) / T_PS) + 1;
  endfunction

  // One conversion, entered at the rising edge that starts c0 and left at
  // the rising edge that starts the next c0.  tm/tc are the settings that
  // were applied before this c0; val is the input code (normal) or the
  // decision pattern (test).  At clock chg_ph the inputs tmode/tcode are
  // changed to nx_tm/nx_tc (they must only act at the next c0).
  task automatic conv(input string name, input bit tm, input logic [4:0] tc,
                      input logic [4:0] val, input int chg_ph,
                      input bit nx_tm, input logic [4:0] nx_tc);
    int         errs = 0;
    string      first = "";
    string      what;
    logic [4:0] s_exp, d_exp;
    logic       tcmp_exp;
    cmp_use_pat = tm;
    cmp_code    = val;
    cmp_pat     = val;
    cmp_n       = 0;
    n_cmpclk    = 0;
    d_exp       = val;
    tcmp_exp    = tm ? val[ctz5(tc)] : 1'b0;
    for (int ph = 0; ph < 8; ph++) begin
      s_exp = tm ? ((ph <= 1) ? 5'd0 : tc) : exp_s(ph, val);
      #(TQ);                                   // high half of clock ph
      if ($isunknown(outs) || trk_in !== (ph <= 1) || trk_top !== (ph <= 1) ||
          cmp_clk !== 1'b0 || eoc !== (ph == 7) || s !== s_exp ||
          (ph == 7 && (d !== d_exp || tcmp !== tcmp_exp))) begin
        errs++;
        if (first == "") first = $sformatf("c%0d high half: trk_top=%b trk_in=%b s=%b cmp_clk=%b eoc=%b d=%b tcmp=%b (s exp %b)",
                                           ph, trk_top, trk_in, s, cmp_clk, eoc, d, tcmp, s_exp);
      end
      if (ph == chg_ph) begin tmode = nx_tm; tcode = nx_tc; end
      @(negedge clk);
      #(TQ);                                   // low half of clock ph
      if ($isunknown(outs) || trk_in !== (ph <= 1) || trk_top !== (ph == 0 || ph == 7) ||
          cmp_clk !== (ph >= 2 && ph <= 6) || eoc !== (ph == 7) || s !== s_exp ||
          (ph == 7 && (d !== d_exp || tcmp !== tcmp_exp))) begin
        errs++;
        if (first == "") first = $sformatf("c%0d low half: trk_top=%b trk_in=%b s=%b cmp_clk=%b eoc=%b d=%b tcmp=%b (s exp %b)",
                                           ph, trk_top, trk_in, s, cmp_clk, eoc, d, tcmp, s_exp);
      end
      @(posedge clk);
    end
    if (n_cmpclk != 5) begin
      errs++;
      if (first == "") first = $sformatf("%0d cmp_clk pulses", n_cmpclk);
    end
    if (tm) what = $sformatf("test mode, s=tcode=%b, d=%b, tcmp=%b", tc, d_exp, tcmp_exp);
    else    what = $sformatf("normal mode, s sequence and d=%0d", val);
    report(errs == 0, $sformatf("%s: timing, %s%s", name, what,
                                note(" -- first error: ", first)));
  endtask

  // Wait n clocks, checking the park values at both halves of each.
  task automatic check_parked(input string name, input int n,
                              input logic [4:0] d_exp, input logic tcmp_exp);
    int errs = 0;
    repeat (n) begin
      #(TQ);              if (!parked(d_exp, tcmp_exp)) errs++;
      @(negedge clk); #(TQ); if (!parked(d_exp, tcmp_exp)) errs++;
      @(posedge clk);
    end
    report(errs == 0, $sformatf("%s: parked for %0d clocks (trk_top=1, trk_in=0, s=0, cmp_clk=0, eoc=0, d=%0d tcmp=%b held), %0d bad samples",
                                name, n, d_exp, tcmp_exp, errs));
  endtask

  // ---------------------------------------------------------- the tests
  longint t_rel;
  int     n_edge;
  logic [4:0] pat;
  logic [4:0] tcs [7] = '{5'd1, 5'd16, 5'd31, 5'd2, 5'd4, 5'd8, 5'd0};
  int     chg [7]     = '{7, 0, 3, 7, 6, 1, 2};

  initial begin
    // Reset asserted at 1 ns; everything must be known 9 ns later.
    #1ns;
    rst_n = 1'b0;
    #9ns;
    xz_on = 1'b1;
    report(!$isunknown(outs) && parked(5'd0, 1'b0),
           $sformatf("reset: all outputs known and parked, d=0 tcmp=0 (outs=%b)", outs));
    repeat (3) @(posedge clk);

    // Release in the high half of a clock: c0 at the 3rd rising edge.
    #(TQ);
    rst_n = 1'b1;
    t_rel = now_ps();
    ev_on = 1'b1;
    repeat (3) @(posedge clk);
    eoc_mon = 1'b1;
    conv("first conversion after reset", 1'b0, 5'd0, 5'd0, 8, 1'b0, 5'd0);
    n_edge = edge_after(t_rel, t_trk_in_fall);
    report(n_edge - 2 == 3, $sformatf("reset release in high half: c0 at rising edge %0d after rst_n rises (expected 3)", n_edge - 2));

    // Normal mode: every code, back to back.
    for (int c = 1; c < 32; c++)
      conv($sformatf("code %0d", c), 1'b0, 5'd0, 5'(c), 8, 1'b0, 5'd0);
    eoc_mon = 1'b0;
    report(eoc_n == 32 && eoc_bad == 0,
           $sformatf("eoc: %0d pulses over 32 back-to-back conversions, %0d not 8 clocks apart", eoc_n, eoc_bad));

    // Test mode.  tmode/tcode are changed inside the conversion before
    // (at clock chg[i]); each conversion must still use the old settings.
    // For each code: one-hot pattern at the selected compare (tcmp = 1)
    // and its complement (tcmp = 0), so the slot is identified.
    conv("normal, test mode set in c0", 1'b0, 5'd0, 5'd17, 0, 1'b1, tcs[0]);
    for (int i = 0; i < 7; i++) begin
      pat = 5'b00001 << ctz5(tcs[i]);
      conv($sformatf("test code %0d slot", tcs[i]), 1'b1, tcs[i], pat, chg[i], 1'b1, tcs[i]);
      conv($sformatf("test code %0d slot complement", tcs[i]), 1'b1, tcs[i], ~pat, chg[i],
           1'b1, (i < 6) ? tcs[i + 1] : 5'd21);
    end
    conv("test code 21, pattern 10110", 1'b1, 5'd21, 5'b10110, 7, 1'b1, 5'd12);
    conv("test code 12, pattern 01101, normal set in c5", 1'b1, 5'd12, 5'b01101, 5, 1'b0, 5'd3);
    conv("normal after test mode", 1'b0, 5'd3, 5'd26, 8, 1'b0, 5'd0);

    // Sleep in the high half of c4 of a conversion of 9, after a result of 26.
    cmp_use_pat = 1'b0; cmp_code = 5'd9; cmp_n = 0;
    repeat (4) @(posedge clk);                 // c4 begins
    #(TQ);
    sleep = 1'b1;
    @(posedge clk); #(TQ);                     // c5: still converting
    report(trk_top === 1'b0 && trk_in === 1'b0 && s === exp_s(5, 5'd9),
           $sformatf("sleep: conversion goes on for two edges (c5 s=%b)", s));
    @(posedge clk); #(TQ);                     // c6: still converting
    report(trk_top === 1'b0 && s === exp_s(6, 5'd9), "sleep: c6 reached, trk_top still open in its high half");
    @(negedge clk); #(TQ);
    report(trk_top === 1'b1 && trk_in === 1'b0,
           "sleep: trk_top closes at the falling edge after the 2nd rising edge; trk_in stays low");
    @(posedge clk); #(TQ);                     // 3rd edge: parked, no eoc
    report(parked(5'd26, 1'b0), $sformatf("sleep: parked at the 3rd rising edge after sleep rises, d=26 held (d=%0d eoc=%b)", d, eoc));
    @(posedge clk);
    check_parked("sleep", 12, 5'd26, 1'b0);
    #(TQ);
    sleep = 1'b0;
    t_rel = now_ps();
    repeat (3) @(posedge clk);
    conv("first conversion after sleep", 1'b0, 5'd0, 5'd5, 8, 1'b0, 5'd0);
    n_edge = edge_after(t_rel, t_trk_in_fall);
    report(n_edge - 2 == 3, $sformatf("sleep release: c0 at rising edge %0d after sleep falls (expected 3)", n_edge - 2));

    // Sleep during test mode in c7: the result of that conversion is lost,
    // d and tcmp of the one before are held.
    conv("normal before test-mode sleep", 1'b0, 5'd0, 5'd30, 3, 1'b1, 5'd8);
    conv("test code 8 before sleep", 1'b1, 5'd8, 5'b01000, 8, 1'b1, 5'd8);
    cmp_use_pat = 1'b1; cmp_pat = 5'b10111; cmp_n = 0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    #(TQ);                                     // low half of c4
    sleep = 1'b1;
    repeat (3) @(posedge clk);                 // 3rd edge: c7 would begin
    #(TQ);
    report(parked(5'b01000, 1'b1), $sformatf("sleep in test mode: parked instead of c7, d=01000 tcmp=1 held (d=%b tcmp=%b)", d, tcmp));
    @(posedge clk);
    check_parked("sleep in test mode", 5, 5'b01000, 1'b1);
    // Reset while asleep clears d and tcmp at once.
    #(TQ);
    rst_n = 1'b0;
    #5ns;
    report(parked(5'd0, 1'b0), "reset while asleep: d and tcmp cleared asynchronously");
    @(posedge clk);
    check_parked("reset", 2, 5'd0, 1'b0);
    // Release reset with sleep still high: no conversion may start.
    @(negedge clk); #(TQ);                     // low half
    rst_n = 1'b1;
    @(posedge clk);
    check_parked("reset released while asleep", 10, 5'd0, 1'b0);
    // Release sleep in the low half: c0 at the 3rd rising edge.
    @(negedge clk); #(TQ);
    sleep = 1'b0;
    t_rel = now_ps();
    repeat (3) @(posedge clk);
    conv("first conversion after sleep, test code 8", 1'b1, 5'd8, 5'b11011, 4, 1'b0, 5'd0);
    n_edge = edge_after(t_rel, t_trk_in_fall);
    report(n_edge - 2 == 3, $sformatf("sleep release in low half: c0 at rising edge %0d (expected 3)", n_edge - 2));
    conv("normal, mode taken at c0", 1'b0, 5'd0, 5'd12, 8, 1'b0, 5'd0);

    // Reset in the low half of c7 (eoc high): everything parks at once.
    cmp_use_pat = 1'b0; cmp_code = 5'd22; cmp_n = 0;
    repeat (7) @(posedge clk);
    #(TQ);
    report(eoc === 1'b1 && d === 5'd22, "c7 of a conversion of 22 reached");
    @(negedge clk); #(TQ);
    rst_n = 1'b0;
    #5ns;
    report(parked(5'd0, 1'b0), $sformatf("reset in c7: parked and d cleared before the next edge (eoc=%b d=%b)", eoc, d));
    @(posedge clk);
    check_parked("reset", 3, 5'd0, 1'b0);
    // Release in the low half: c0 at the 3rd rising edge.
    @(negedge clk); #(TQ);
    rst_n = 1'b1;
    t_rel = now_ps();
    repeat (3) @(posedge clk);
    conv("first conversion after reset in c7", 1'b0, 5'd0, 5'd31, 8, 1'b0, 5'd0);
    n_edge = edge_after(t_rel, t_trk_in_fall);
    report(n_edge - 2 == 3, $sformatf("reset release in low half: c0 at rising edge %0d (expected 3)", n_edge - 2));

    // Reset in the low half of c3 (comparator clock running).
    cmp_code = 5'd7; cmp_n = 0;
    repeat (3) @(posedge clk);
    @(negedge clk); #(TQ);
    report(cmp_clk === 1'b1, "c3 compare running");
    rst_n = 1'b0;
    #5ns;
    report(parked(5'd0, 1'b0), "reset in c3: cmp_clk stops and d clears asynchronously");
    @(posedge clk);
    check_parked("reset", 2, 5'd0, 1'b0);
    #(TQ);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    conv("conversion after reset in c3", 1'b0, 5'd0, 5'd7, 8, 1'b0, 5'd0);
    conv("next conversion", 1'b0, 5'd0, 5'd24, 8, 1'b0, 5'd0);

    ev_on = 1'b0;
    report(ev_bad == 0 && ev_n > 0,
           $sformatf("output edges: %0d checked against the clock edge that owns them, %0d wrong%s",
                     ev_n, ev_bad, note(" -- first: ", ev_first)));
    report(xz_n == 0, $sformatf("no unknown output after reset%s",
                                note(" -- first: ", xz_first)));

    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail > 0) $fatal(1, "sar5_ctrl bench failed");
    $finish;
  end

  // Watchdog: a hung bench fails.
  initial begin
    #200us;
    $display("FAIL  watchdog: bench did not finish");
    $display("%0d passed, %0d failed", npass, nfail + 1);
    $fatal(1, "timeout");
  end

endmodule
