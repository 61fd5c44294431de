// tb_logic -- self-checking bench of the controller's RTL (rtl/sar5_ctrl.sv) driving the
// real-number model of the core (model/sar5_model.sv) through the core's pins, with an ideal
// core: tests/cases/model_ideal.params (exact weights, no offset, kick or noise). The logic
// bench (benches/logic.py) compiles and runs it:
//
//   iverilog -g2012 -s tb_logic tests/logic/tb_logic.sv model/sar5_model.sv rtl/sar5_ctrl.sv \
//       -DFUNCTIONAL -DUNIT_DELAY= $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/{primitives.v,sky130_fd_sc_hd.v}
//   vvp tb_logic.vvp +sar5_params=tests/cases/model_ideal.params
//
// What it expects, from the controller's header comment and the ideal core:
//   normal mode  d = floor((Vin - Vrefn)/LSB) clipped to 0..31, for a Vin held over the
//                conversion and 0.1 LSB or more from every whole LSB above Vrefn
//   test mode    every compare of a conversion sees S = tcode, so each decides
//                Vin > Vrefn + tcode LSB; d = the five decisions (d[4] = compare 0) and
//                tcmp = the decision of compare 4 - ctz(tcode) (compare 4 for tcode = 0)
//   slot probe   on the ideal core the five decisions of a held Vin are equal, which would
//                hide tcmp's slot and d's order; so Vin is put 0.25 LSB to one side of the
//                trip point and vrefn steps by 0.5 LSB during one compare only (from 1 ns
//                after the rising edge of its clock to 1 ns after the next). With both
//                switches open and s held (test mode), the model reads vrefn only in the
//                comparison of Vx with it, so that compare alone trips the other way (its
//                trip point at Vin moves by 0.5 LSB (C + Cp)/C)
//   sequence     per clock, the table of the header: trk_in, trk_top (falling-edge), s,
//                cmp_clk (low half of c2..c6), eoc (c7 only); tmode and tcode latched at c0
//   park         trk_top = 1, trk_in = 0, cmp_clk = 0, s = 0, eoc = 0; sleep holds d and tcmp,
//                reset clears them at once; sleep rising between edges: two more edges of
//                the conversion, trk_top closed at the falling edge after the 2nd, park at
//                the 3rd; c0 at the 3rd rising edge after rst_n rises or sleep falls
//   clock gate   all the controller's flops, its synchronisers too, run on ctrl.gclk, the
//                output of the kit clock gate (its own model, compiled in): in every sleep
//                case (sleep rising in each clock c0..c7, in either half) and in the sleep
//                with a reset while asleep, gclk must not move from the low half of the
//                clock that parks (its last edge is that clock's falling edge) until sleep
//                falls or rst_n falls, nor, after a reset released with sleep high, from the
//                low half of the clock that the 2nd rising edge after the release starts
//                until sleep falls; no flop (synchronisers included) may change there; each
//                window must hold the clk edges that the case expects. In reset the gate is
//                open (the release needs its edges): the reset cases have no window. The
//                first conversion after the wake is checked as every other (start rule), and
//                it needs the edges that sleep's fall lets through
//
// Timing as tb_model: rising clock edges at n T (absolute times, rounded to the 1 ps step),
// rst_n released at 1.25 T, so the first conversion starts at 4 T. Every output is sampled a
// quarter clock after each clock edge (both halves of every clock) and compared with the
// clock it should be in; Vin, tmode and tcode for a conversion are set 1 ns after the rising
// edge of the clock before its c0 (c7, or a parked clock), while both switches are open or
// long before the sampling instant. From 1 ns after the rising edge of c0 to c7 the tmode and
// tcode pins carry decoys (tmode inverted, tcode complemented): the conversion must go on
// with what the controller latched at c0. Sleep and rst_n change at a quarter point, away
// from the edges. Besides the samples: every output change is checked to come at the clock
// edge that owns it (trk_top and the rise of cmp_clk at a falling edge, the rest at a rising
// edge; d and tcmp only at the edge that starts c7), or while rst_n is low; and from the
// first reset on, every output is checked for X or Z a quarter clock after every clock edge.
//
// Every check is counted; each failed check prints a line "FAIL t=<ns>: <what>". The bench
// ends with $finish and the two lines "checks = N" and "failures = M". A watchdog in
// simulated time ends a hung run through $fatal without those lines.

`timescale 1ns/1ps

module tb_logic;

  localparam real T      = 52.083333;   // ns, the 19.2 MHz clock
  localparam real TQ     = T / 4.0;     // sampling offset after each clock edge
  localparam real VREFN  = 0.6;
  localparam real VREFP  = 1.2;
  localparam real LSB    = (VREFP - VREFN) / 32.0;
  localparam real DV     = 0.5 * LSB;   // vrefn step of the slot probe
  localparam real WATCHDOG = 1.0e6;     // ns; the run takes about 0.35 ms of simulated time
  localparam int  PARK   = -1;          // phase argument of a parked clock

  // stimulus actions, taken right after a half clock's sample
  localparam int ACT_NONE = 0, ACT_SLEEP_ON = 1, ACT_SLEEP_OFF = 2, ACT_RST_ON = 3,
                 ACT_RST_OFF = 4;

  logic       clk = 1'b1, rst_n = 1'b1, sleep = 1'b0, tmode = 1'b0;
  logic [4:0] tcode = 5'd0;
  wire        trk_top, trk_in, cmp_clk, eoc, tcmp, cmp;
  wire  [4:0] s, d;
  real        vin = 0.9, vrefp = VREFP, vrefn = VREFN;

  sar5_ctrl ctrl (.clk(clk), .rst_n(rst_n), .sleep(sleep), .tmode(tmode), .tcode(tcode),
                  .cmp(cmp), .trk_top(trk_top), .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk),
                  .d(d), .eoc(eoc), .tcmp(tcmp));
  sar5_model core (.vin(vin), .vrefp(vrefp), .vrefn(vrefn), .trk_top(trk_top),
                   .trk_in(trk_in), .s(s), .cmp_clk(cmp_clk), .cmp(cmp));

  wire [14:0] outs = {trk_top, trk_in, s, cmp_clk, d, eoc, tcmp};

  // ------------------------------------------------------------------ clock
  // each edge at its own n T/2; rising edges at n T
  realtime t_rise = -1.0, t_fall = -1.0;
  initial
    for (longint n = 1; ; n++) begin
      #(n * T / 2.0 - $realtime);
      if (clk) t_fall = $realtime;
      else     t_rise = $realtime;
      clk = ~clk;
    end

  // ------------------------------------------------------------------ tally
  localparam int NSEC = 7;
  string sec_name [0:NSEC-1] = '{"power-up reset", "ramp", "random", "test mode",
                                 "sleep", "reset", "sleep, reset while asleep"};
  int    sec = 0;
  int    sec_checks [0:NSEC-1];
  int    sec_fails  [0:NSEC-1];
  int    checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    sec_checks[sec]++;
    if (!ok) begin
      failures++;
      sec_fails[sec]++;
      $display("FAIL t=%0.3f ns: %s", $realtime, what);
    end
  endtask

  // ------------------------------------------------------------ expectations
  function automatic int code_of(input real v);
    real x;
    x = (v - VREFN) / LSB;
    if (x < 0.0)  return 0;
    if (x >= 32.0) return 31;
    return int'($floor(x));
  endfunction

  function automatic int ctz(input logic [4:0] c);
    for (int i = 0; i < 5; i++) if (c[i]) return i;
    return 0;                                   // tcode = 0: compare 4, as for odd codes
  endfunction

  // the five decisions in d's order (d[4] = compare 0) of a conversion of v
  function automatic logic [4:0] decisions(input real v, input bit tm, input logic [4:0] tc,
                                           input int slot);
    logic [4:0] dec;
    bit         base;
    if (!tm) return 5'(code_of(v));
    base = (v > VREFN + tc * LSB);
    dec  = {5{base}};
    if (slot >= 0) dec[4 - slot] = ~base;       // the probed compare trips the other way
    return dec;
  endfunction

  // s in clock ph of a normal conversion whose decisions are dec (header table)
  function automatic logic [4:0] s_normal(input int ph, input logic [4:0] dec);
    logic [4:0] decided;
    if (ph <= 1) return 5'd0;
    if (ph == 7) return dec;
    decided = 5'b11111 << (7 - ph);             // bits decided before clock ph
    return (dec & decided) | (5'b10000 >> (ph - 2));
  endfunction

  // settings of a conversion: on the pins (nx), latched at c0 (cv), waiting (pend)
  real        nx_vin,  cv_vin,  pend_vin;
  bit         nx_tm,   cv_tm,   pend_tm;
  logic [4:0] nx_tc,   cv_tc,   pend_tc;
  int         nx_slot, cv_slot, pend_slot;
  real        nx_dv,   cv_dv,   pend_dv;
  int         nx_sec,  cv_sec,  pend_sec;
  string      nx_name, cv_name, pend_name;
  logic [4:0] cv_dec;
  bit         pend_valid = 1'b0;

  logic [4:0] d_exp = 5'd0;                     // d and tcmp as the registers should hold them
  logic       tcmp_exp = 1'b0;
  int         cur_ph = PARK;                    // the clock being checked
  bit         parked = 1'b1;
  bit         top_early = 1'b0;                 // trk_top closed early in this low half

  // a conversion's settings, to be put on the pins at the next c7 or parked clock
  task automatic pend(input int section, input string name, input real v, input bit tm,
                      input logic [4:0] tc, input int slot);
    pend_sec  = section;
    pend_name = name;
    pend_vin  = v;
    pend_tm   = tm;
    pend_tc   = tc;
    pend_slot = slot;
    pend_dv   = (slot < 0) ? 0.0 : ((v > VREFN + tc * LSB) ? -DV : DV);
    pend_valid = 1'b1;
  endtask

  task automatic apply_pending();
    if (!pend_valid) return;
    vin   = pend_vin;
    tmode = pend_tm;
    tcode = pend_tc;
    nx_vin = pend_vin; nx_tm = pend_tm; nx_tc = pend_tc; nx_slot = pend_slot;
    nx_dv = pend_dv; nx_sec = pend_sec; nx_name = pend_name;
    pend_valid = 1'b0;
  endtask

  // c0: the controller takes tmode and tcode; the bench takes what it expects of the conversion
  task automatic latch();
    cv_vin = nx_vin; cv_tm = nx_tm; cv_tc = nx_tc; cv_slot = nx_slot; cv_dv = nx_dv;
    cv_sec = nx_sec; cv_name = nx_name;
    cv_dec = decisions(nx_vin, nx_tm, nx_tc, nx_slot);
    sec = cv_sec;
  endtask

  function automatic string half_(input bit low);
    if (low) return "low half";
    return "high half";
  endfunction

  function automatic string where_(input bit low);
    if (parked) return $sformatf("%s, parked clock, %s", cv_name, half_(low));
    return $sformatf("%s, c%0d %s", cv_name, cur_ph, half_(low));
  endfunction

  // the sample of one half clock
  task automatic check_half(input bit low);
    logic e_top, e_in, e_ck, e_eoc;
    logic [4:0] e_s;
    if (parked) begin
      e_top = 1'b1; e_in = 1'b0; e_s = 5'd0; e_ck = 1'b0; e_eoc = 1'b0;
    end else begin
      e_in  = (cur_ph <= 1);
      e_top = low ? (cur_ph == 0 || cur_ph == 7 || top_early) : (cur_ph <= 1);
      e_ck  = low && cur_ph >= 2 && cur_ph <= 6;
      e_eoc = (cur_ph == 7);
      e_s   = cv_tm ? ((cur_ph <= 1) ? 5'd0 : cv_tc) : s_normal(cur_ph, cv_dec);
    end
    check(trk_top === e_top && trk_in === e_in && s === e_s && cmp_clk === e_ck && eoc === e_eoc,
          $sformatf("%s: trk_top=%b trk_in=%b s=%b cmp_clk=%b eoc=%b, expected %b %b %b %b %b",
                    where_(low), trk_top, trk_in, s, cmp_clk, eoc, e_top, e_in, e_s, e_ck, e_eoc));
    if (!parked && cur_ph == 7)
      check(d === d_exp && tcmp === tcmp_exp,
            $sformatf("%s: result d=%b tcmp=%b, expected d=%b tcmp=%b (Vin=%0.6f V)",
                      where_(low), d, tcmp, d_exp, tcmp_exp, cv_vin));
    else
      check(d === d_exp && tcmp === tcmp_exp,
            $sformatf("%s: d=%b tcmp=%b, expected held d=%b tcmp=%b",
                      where_(low), d, tcmp, d_exp, tcmp_exp));
  endtask

  // ------------------------------------------------------------ the clock gate
  // While the sequencer is parked the gated clock ctrl.gclk must stand still (the RTL's
  // header: its last edge is the falling edge after the park). A window opens at the low-half
  // sample of the clock that parked and closes at the low-half sample of the last parked
  // clock before the wake, so that it holds every rising edge in between (the rising edge
  // after the park first). In it, every edge of gclk and every change of a gated flop (go,
  // ph, en, tm, tq and the outputs trk_top, trk_in, s, eoc, d, tcmp) while rst_n is high is a
  // failed check; at its close the bench checks that it saw no such edge or change and that
  // it held the number of clk edges that the case expects.
  bit gate_begin = 1'b0;                      // open the window at the next low-half sample
  bit gate_off   = 1'b0;
  int gate_expect = 0;                        // clk edges that the window should hold
  int gate_clk_edges = 0, gate_gclk_edges = 0, gate_changes = 0;
  string gate_case = "";

  always @(ctrl.gclk)
    if (gate_off) begin
      gate_gclk_edges++;
      check(1'b0, $sformatf("%s: the gated clock moved to %b while parked", gate_case, ctrl.gclk));
    end
  always @(clk) if (gate_off) gate_clk_edges++;
  always @(ctrl.go or ctrl.ph or ctrl.en or ctrl.tm or ctrl.tq or trk_top or trk_in or s or eoc or d or tcmp
           or ctrl.rst_s1 or ctrl.rst_s2 or ctrl.slp_s1 or ctrl.slp_s2)
    if (gate_off && rst_n === 1'b1) begin
      gate_changes++;
      check(1'b0, $sformatf("%s: a gated flop changed while parked (go ph en tm tq %b %b %b %b %b, synchronisers %b%b %b%b)",
                            gate_case, ctrl.go, ctrl.ph, ctrl.en, ctrl.tm, ctrl.tq,
                            ctrl.rst_s1, ctrl.rst_s2, ctrl.slp_s1, ctrl.slp_s2));
    end

  task automatic gate_window_open();
    gate_clk_edges = 0; gate_gclk_edges = 0; gate_changes = 0;
    gate_off = 1'b1;
  endtask

  task automatic gate_window_close();
    gate_off = 1'b0;
    check(gate_gclk_edges == 0 && gate_changes == 0 && gate_clk_edges == gate_expect,
          $sformatf("%s: %0d clk edges with the gate closed (expected %0d), %0d edges of the gated clock and %0d gated flop changes (expected 0)",
                    gate_case, gate_clk_edges, gate_expect, gate_gclk_edges, gate_changes));
  endtask

  task automatic act(input int a);
    // sleep's fall and rst_n's fall open the gate: an open window closes just before either
    if (gate_off && (a == ACT_SLEEP_OFF || a == ACT_RST_ON)) gate_window_close();
    case (a)
      ACT_SLEEP_ON:  sleep = 1'b1;
      ACT_SLEEP_OFF: sleep = 1'b0;
      ACT_RST_OFF:   rst_n = 1'b1;
      ACT_RST_ON: begin
        rst_n    = 1'b0;
        parked   = 1'b1;
        d_exp    = 5'd0;
        tcmp_exp = 1'b0;
        vrefn    = VREFN;
        #1;
        check(trk_top === 1'b1 && trk_in === 1'b0 && s === 5'd0 && cmp_clk === 1'b0 &&
              eoc === 1'b0 && d === 5'd0 && tcmp === 1'b0,
              $sformatf("%s: 1 ns after rst_n falls, outputs %b, expected 100000000000000",
                        where_(1'b0), outs));
      end
      default: ;
    endcase
  endtask

  // One clock, entered at its rising edge and left at the next: ph = 0..7 for a clock of a
  // running conversion, PARK for a parked clock. early: trk_top closes at its falling edge
  // (the 2nd edge after sleep rises). a: an action after the sample of the high (low = 0) or
  // low half.
  task automatic one_clock(input int ph, input bit early, input int a, input bit a_low);
    cur_ph    = ph;
    parked    = (ph == PARK);
    top_early = early;
    if (ph == 0) latch();
    if (ph == 7) begin
      d_exp    = cv_dec;
      tcmp_exp = cv_tm ? cv_dec[ctz(cv_tc)] : 1'b0;
    end
    #1;
    vrefn = (!parked && cv_tm && cv_slot >= 0 && ph == 2 + cv_slot) ? VREFN + cv_dv : VREFN;
    if (ph == 0) begin                          // decoys: c0 has latched the real ones
      tmode = ~cv_tm;
      tcode = ~cv_tc;
    end
    if (ph == 7 || parked) begin
      if (pend_valid) apply_pending();
      else begin
        tmode = nx_tm;
        tcode = nx_tc;
      end
    end
    #(TQ - 1.0);
    check_half(1'b0);
    if (a != ACT_NONE && !a_low) act(a);
    @(negedge clk);
    #(TQ);
    check_half(1'b1);
    if (a != ACT_NONE && a_low) act(a);
    if (gate_begin) begin gate_begin = 1'b0; gate_window_open();  end
    @(posedge clk);
  endtask

  task automatic conv8();
    for (int ph = 0; ph < 8; ph++) one_clock(ph, 1'b0, ACT_NONE, 1'b0);
  endtask

  // ------------------------------------------------------------ output monitors
  bit mon_on = 1'b0;                            // from the first reset on

  // every half clock, a quarter clock after the edge: no X or Z on any output
  always @(clk)
    if (mon_on) begin
      #(TQ);
      check(!$isunknown(outs),
            $sformatf("an output is X or Z: trk_top trk_in s cmp_clk d eoc tcmp %b %b %b %b %b %b %b",
                      trk_top, trk_in, s, cmp_clk, d, eoc, tcmp));
    end

  // each output change at the clock edge that owns it, or while rst_n is low
  always @(trk_top)
    if (mon_on)
      check(rst_n === 1'b0 || $realtime == t_fall,
            $sformatf("trk_top changed to %b away from a falling clock edge", trk_top));
  always @(trk_in or s or eoc)
    if (mon_on)
      check(rst_n === 1'b0 || $realtime == t_rise,
            $sformatf("trk_in s eoc changed to %b %b %b away from a rising clock edge",
                      trk_in, s, eoc));
  always @(posedge cmp_clk)
    if (mon_on)
      check($realtime == t_fall, "cmp_clk rose away from a falling clock edge");
  always @(negedge cmp_clk)
    if (mon_on)
      check(rst_n === 1'b0 || $realtime == t_rise, "cmp_clk fell away from a rising clock edge");
  // d and tcmp: only at the rising edge that starts c7 (eoc high after it), or by reset
  always @(d or tcmp)
    if (mon_on) begin : d_change
      realtime t;
      bit      by_reset, at_rise;
      t        = $realtime;
      by_reset = (rst_n === 1'b0);
      at_rise  = (t == t_rise);
      #0.001;                                   // eoc as the edge left it
      check(by_reset || (at_rise && eoc === 1'b1),
            $sformatf("d tcmp changed to %b %b at %0.3f ns, not at the rising edge that starts c7",
                      d, tcmp, t));
    end

  // ------------------------------------------------------------ the cases
  real    rnd_vin [0:299];
  integer seed = 17;

  function automatic real centre(input int code);
    return VREFN + (code + 0.5) * LSB;
  endfunction

  // the ramp, the random set and the test-mode set as one list, converted back to back
  localparam int NRAMP = 36, NRND = 300, NTM = 32 * 12;
  localparam int NLIST = NRAMP + NRND + NTM;

  task automatic pend_item(input int j);
    int  i, tc, k, slot;
    real v;
    if (j < NRAMP) begin
      if      (j == 0)          v = 0.55;
      else if (j == 1)          v = VREFN - 0.5 * LSB;
      else if (j < 34)          v = centre(j - 2);
      else if (j == 34)         v = VREFP + 0.5 * LSB;
      else                      v = 1.25;
      pend(1, $sformatf("ramp %0d, Vin=%0.6f V, code %0d", j, v, code_of(v)), v, 1'b0, 5'd0, -1);
    end else if (j < NRAMP + NRND) begin
      i = j - NRAMP;
      pend(2, $sformatf("random %0d, Vin=%0.6f V, code %0d", i, rnd_vin[i], code_of(rnd_vin[i])),
           rnd_vin[i], 1'b0, 5'd0, -1);
    end else begin
      i  = j - NRAMP - NRND;
      tc = i / 12;
      k  = i % 12;                              // 0, 1: below, above; 2..11: slot probes
      slot = (k < 2) ? -1 : (k - 2) / 2;
      v  = VREFN + tc * LSB + ((k % 2 == 0) ? -0.25 : 0.25) * LSB;
      if (slot < 0)
        pend(3, $sformatf("test mode tcode=%0d, Vin=%0.6f V (trip %s 0.25 LSB)", tc, v,
                          (k % 2 == 0) ? "-" : "+"), v, 1'b1, 5'(tc), -1);
      else
        pend(3, $sformatf("test mode tcode=%0d, Vin=%0.6f V (trip %s 0.25 LSB), %s",
                          tc, v, (k % 2 == 0) ? "-" : "+",
                          $sformatf("vrefn %s 0.5 LSB in compare %0d", (k % 2 == 0) ? "+" : "-", slot)),
             v, 1'b1, 5'(tc), slot);
    end
  endtask

  // P: a test-mode conversion that leaves d = 11111, tcmp = 1 (tcode odd: compare 4)
  task automatic pend_p(input int section, input string tag, input int k);
    pend(section, $sformatf("%s: the conversion before, test mode tcode=%0d", tag, 2 * k + 1),
         centre(2 * k + 1), 1'b1, 5'(2 * k + 1), -1);
  endtask

  // I: the conversion that is interrupted, normal for even k, test mode for odd k
  task automatic pend_i(input int section, input string tag, input int k);
    if (k % 2 == 0)
      pend(section, $sformatf("%s: the interrupted conversion, normal", tag),
           centre((3 * k + 5) % 32), 1'b0, 5'd0, -1);
    else
      pend(section, $sformatf("%s: the interrupted conversion, test mode tcode=%0d", tag, k + 9),
           centre(k + 9) - LSB, 1'b1, 5'(k + 9), -1);
  endtask

  // A: the first conversion after the park ends, normal
  task automatic pend_a(input int section, input string tag, input int code);
    pend(section, $sformatf("%s: the first conversion after, code %0d (start rule)", tag, code),
         centre(code), 1'b0, 5'd0, -1);
  endtask

  // Sleep rises in clock k (high or low half) of conversion I, after P. Entered at the rising
  // edge of P's c0 with P on the pins; left at the rising edge that should start A's c0.
  task automatic sleep_case(input int k, input bit low);
    string tag;
    tag = $sformatf("sleep rises in c%0d %s", k, half_(low));
    pend_i(4, tag, k);
    conv8();                                    // P
    for (int ph = 0; ph < k; ph++) one_clock(ph, 1'b0, ACT_NONE, 1'b0);
    one_clock(k, 1'b0, ACT_SLEEP_ON, low);
    pend_a(4, $sformatf("sleep rose in c%0d %s", k, half_(low)), (7 * k + 3 + 11 * low) % 32);
    one_clock((k + 1) % 8, 1'b0, ACT_NONE, 1'b0);   // 1st edge: the conversion goes on
    one_clock((k + 2) % 8, 1'b1, ACT_NONE, 1'b0);   // 2nd: goes on, trk_top closes at its fall
    gate_case   = tag;
    gate_expect = low ? 3 : 4;                      // edges until sleep falls in the 3rd parked clock
    gate_begin  = 1'b1;
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);          // 3rd: parked, d and tcmp held; gate closes
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);
    one_clock(PARK, 1'b0, ACT_SLEEP_OFF, ~low);     // the gate opens as sleep falls
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);          // 1st and 2nd edges after sleep falls
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);          // the 3rd: c0
  endtask

  // rst_n falls in clock k (high or low half) of conversion I, after P.
  task automatic reset_case(input int k, input bit low);
    string tag;
    tag = $sformatf("rst_n falls in c%0d %s", k, half_(low));
    pend_i(5, tag, k);
    conv8();                                    // P
    for (int ph = 0; ph < k; ph++) one_clock(ph, 1'b0, ACT_NONE, 1'b0);
    one_clock(k, 1'b0, ACT_RST_ON, low);        // everything parks at once, d and tcmp cleared
    pend_a(5, $sformatf("rst_n fell in c%0d %s", k, half_(low)), (5 * k + 2 + 13 * low) % 32);
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);      // in reset, the gate open
    one_clock(PARK, 1'b0, ACT_RST_OFF, ~low);
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);          // 1st and 2nd edges after rst_n rises
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);      // the 3rd: c0
  endtask

  initial begin
    real x;
    for (int i = 0; i < NSEC; i++) begin sec_checks[i] = 0; sec_fails[i] = 0; end
    // the random set: uniform over Vrefn - 2 LSB .. Vrefp + 2 LSB, none within 0.1 LSB of a
    // whole LSB above Vrefn (the transitions lie on them)
    for (int i = 0; i < NRND; ) begin
      x = -2.0 + 36.0 * ($random(seed) & 32'h7fffffff) / 2147483648.0;
      if (x - $floor(x) >= 0.1 && x - $floor(x) <= 0.9) begin
        rnd_vin[i] = VREFN + x * LSB;
        i++;
      end
    end

    // power-up: rst_n falls at 1 ns, rises at 1.25 T; c0 at the 3rd rising edge after (4 T)
    sec = 0;
    cv_name = "power-up reset";
    #1;
    rst_n = 1'b0;
    #1;
    mon_on = 1'b1;
    check(trk_top === 1'b1 && trk_in === 1'b0 && s === 5'd0 && cmp_clk === 1'b0 &&
          eoc === 1'b0 && d === 5'd0 && tcmp === 1'b0,
          $sformatf("power-up: 1 ns after rst_n falls, outputs %b, expected 100000000000000",
                    outs));
    pend_item(0);
    @(posedge clk);
    one_clock(PARK, 1'b0, ACT_RST_OFF, 1'b0);
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);

    // ramp, random set, test mode at every code: back to back
    for (int j = 0; j < NLIST; j++) begin
      if (j + 1 < NLIST) pend_item(j + 1);
      else               pend_p(4, "sleep rises in c0 high half", 0);
      conv8();
    end

    // sleep in each clock c0..c7, rising in either half; each time the first conversion
    // after it
    for (int k = 0; k < 8; k++)
      for (int low = 0; low < 2; low++) begin
        sleep_case(k, low[0]);
        if (low == 0) pend_p(4, $sformatf("sleep rises in c%0d low half", k), k);
        else if (k < 7) pend_p(4, $sformatf("sleep rises in c%0d high half", k + 1), k + 1);
        else pend_p(5, "rst_n falls in c0 high half", 0);
        conv8();                                // A
      end

    // rst_n in each clock c0..c7, falling in either half
    for (int k = 0; k < 8; k++)
      for (int low = 0; low < 2; low++) begin
        reset_case(k, low[0]);
        if (low == 0) pend_p(5, $sformatf("rst_n falls in c%0d low half", k), k);
        else if (k < 7) pend_p(5, $sformatf("rst_n falls in c%0d high half", k + 1), k + 1);
        else pend_p(6, "sleep, then rst_n while asleep", 9);
        conv8();                                // A
      end

    // sleep in c3 after a test-mode result (d = 11111, tcmp = 1), rst_n falls while asleep
    // (d and tcmp cleared at once) and rises with sleep still high (no start), then sleep falls
    pend(6, "sleep, then rst_n while asleep: the interrupted conversion, normal",
         centre(12), 1'b0, 5'd0, -1);
    conv8();                                    // P
    for (int ph = 0; ph < 3; ph++) one_clock(ph, 1'b0, ACT_NONE, 1'b0);
    one_clock(3, 1'b0, ACT_SLEEP_ON, 1'b0);
    pend_a(6, "sleep, rst_n while asleep, rst_n released with sleep high, sleep falls", 27);
    one_clock(4, 1'b0, ACT_NONE, 1'b0);
    one_clock(5, 1'b1, ACT_NONE, 1'b0);
    gate_case   = "sleep, then rst_n while asleep";
    gate_expect = 1;                            // the rising edge of the next clock, then rst_n falls
    gate_begin  = 1'b1;
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);      // parked, 11111 and 1 held; the gate closes
    one_clock(PARK, 1'b0, ACT_RST_ON, 1'b0);    // cleared at once; the gate opens
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);
    one_clock(PARK, 1'b0, ACT_RST_OFF, 1'b1);   // released with sleep high
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);      // 1st edge after the release
    gate_case   = "sleep, then rst_n while asleep, released with sleep high";
    gate_expect = 9;                            // edges until sleep falls in the 6th clock after
    gate_begin  = 1'b1;
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);      // 2nd: rst_s2 rises, the gate closes in its low half
    for (int n = 0; n < 4; n++) one_clock(PARK, 1'b0, ACT_NONE, 1'b0);
    one_clock(PARK, 1'b0, ACT_SLEEP_OFF, 1'b0); // the gate opens as sleep falls
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);
    one_clock(PARK, 1'b0, ACT_NONE, 1'b0);      // the 3rd edge after sleep falls: c0
    conv8();                                    // A
    one_clock(0, 1'b0, ACT_NONE, 1'b0);         // and the next c0 starts on time

    mon_on = 1'b0;
    for (int i = 0; i < NSEC; i++)
      $display("section %s: %0d checks, %0d failed", sec_name[i], sec_checks[i], sec_fails[i]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("TIMEOUT: tb_logic did not finish in %0.0f ns of simulated time", WATCHDOG);
    $fatal(1, "tb_logic: watchdog");
  end

endmodule
