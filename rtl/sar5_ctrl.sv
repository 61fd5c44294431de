// sar5_ctrl -- sequencer of the 5-bit charge-redistribution SAR ADC.
//
// Drives the sampling switches, the bit drivers of the capacitive DAC and
// the comparator clock, and collects the five comparator decisions.
// One conversion takes eight clocks c0..c7 (19.2 MHz clock, 2.4 MS/s).
// A 3-bit phase counter ph advances at every rising edge; clock cn is the
// period that starts with the rising edge at which ph becomes n.
//
//   clock  trk_in  trk_top          s (normal mode)       cmp_clk (low half)
//   c0     1       1                0                     0  (trk_in rises)
//   c1     1       1, falls at the  0                     0
//                  falling edge     (sampling instant)
//   c2     0       0                10000                 1  compare 0
//   c3     0       0                b4 1000               1  compare 1
//   c4     0       0                b4 b3 100             1  compare 2
//   c5     0       0                b4 b3 b2 10           1  compare 3
//   c6     0       0                b4 b3 b2 b1 1         1  compare 4
//   c7     0       0, rises at the  b4 b3 b2 b1 b0        0  eoc = 1, d valid
//                  falling edge
//
// - tmode and tcode are latched at the rising edge that starts c0.
// - At the rising edges of c3..c7 the held decision cmp of the comparison
//   just made is captured (1 = keep the bit under trial).
// - cmp_clk = en & ~gclk, en a register on the gated clock gclk that is
//   high in c2..c6: en only changes while ~gclk is low, so cmp_clk cannot
//   glitch.  While parked gclk stays low and en low, so neither input of
//   the gate toggles.
// - At the rising edge of c7: d <= the five decisions, eoc <= 1 for c7.
// - Test mode (tmode latched high): s = tcode in c2..c7, d = the five
//   decisions (d[4] = compare 0 in c2, d[0] = compare 4 in c6), and
//   tcmp = decision of compare 4 - ctz(tcode) (tcode = 0 uses compare 4),
//   i.e. tcmp = d[ctz(tcode)].  In normal mode tcmp = 0.
// - Park (reset or sleep): trk_top = 1, trk_in = 0, cmp_clk = 0, s = 0,
//   eoc = 0, ph = 0: the top plate and its replica held at vrefn, the
//   input switches open and every bottom plate driven to vrefn, so the
//   array holds no charge.  trk_in is low while parked because with it
//   high every slice's local inverter (trkb low) and its driver's NOR
//   leave an off PMOS with the whole supply across it: 1.2 uA of vdda at
//   ff_hot in the extracted core, against 0.17 uA with trk_in low (the
//   comparator's latch and the top switch's inverter are the rest).  It
//   also keeps a later bootstrapped input switch's capacitor recharged
//   while parked (design review R17).  Reset clears d and tcmp; sleep
//   holds them.
//   rst_n low acts at once on every flop; its release passes a two-flop
//   synchroniser.  sleep passes a two-flop synchroniser and parks the
//   sequencer at the rising edge at which the synchronised value is seen
//   (a conversion under way is abandoned); trk_top closes half a clock
//   earlier, so the top plate is clamped before the drivers take every
//   bottom plate to vrefn.
//
// Start rule: with sleep low, when rst_n rises between two rising edges,
// c0 begins at the 3rd rising edge after rst_n rises (trk_in rises at the
// 3rd and falls at the 5th, trk_top at the falling edge after the 4th).  The same holds when
// sleep falls with rst_n high: c0 begins at the 3rd rising edge after it.
// When sleep rises between edges, trk_top closes at the falling edge after
// the 2nd rising edge and the rest parks at the 3rd.
// A release inside the recovery/setup window of an edge may add one clock.
//
// Clock gate: all 29 flops run on gclk, the output of one kit integrated
// clock gate (sky130_fd_sc_hd__dlclkp_1: a latch transparent while clk is
// low, then gclk = clk & latched enable), so that while the converter
// sleeps clk goes no further than the gate's clock pin.  Its enable is
// cg_en = go | ~(sleep & slp_s1 & slp_s2 & rst_s2): it is low only when
// the sequencer is parked (go low) and nothing can change at the next edge:
// sleep high at the pin and through both synchroniser flops, and the reset
// synchroniser released.  Then every flop's next value is the one it holds
// (the park's values; d, tcmp, tm and tq hold; each synchroniser flop's D
// is 1 and so is its Q), so the gate changes no state and the sequence and
// the start rules above are those of an ungated design.
//  - Park: the rising edge that parks (slp_s2 high, go high before it)
//    still passes, as does the falling edge after it (trk_top <= 1, which
//    it already is); the latch then closes in that low half, and gclk stays
//    low from the next rising edge on.  gclk's last edge is the falling
//    edge after the park, the 3rd rising edge after sleep rises.
//  - Wake: sleep's fall opens the gate at once (asynchronously, through
//    cg_en), so the 1st rising edge after it reaches the synchroniser; the
//    sequencer's flops take that edge and the 2nd with slp_s2 still high
//    and rewrite the park, and the 3rd starts c0, as without the gate.  A
//    fall of sleep at a rising edge of clk may catch the gate's latch
//    closing: that edge of gclk may then come late within the high half,
//    be cut short or be missed.  Only slp_s1's D moves then (it is the
//    synchroniser's first stage, made for that); every other flop's D equals
//    its Q, so a late, short or missing edge changes no state, and the
//    start rule's "a release inside the setup window may add one clock"
//    covers it.
//  - Reset: rst_n low clears rst_s2 at once and so opens the gate; gclk
//    runs through reset (every flop is held by its asynchronous clear or
//    preset, so it changes nothing) and through the release, which needs
//    its edges.  With sleep high through the release, the gate closes after
//    the 2nd rising edge, when rst_s2 rises: no conversion starts.
//  - A pulse on sleep shorter than a clock while parked: if slp_s1 catches
//    it, slp_s1 low keeps the gate open until the synchroniser has passed
//    it through, as the ungated synchroniser would.
//  - The enable is launched at gclk's rising edge (go, the synchroniser
//    flops) and taken by the latch before the next rising edge: a full
//    period of setup, and hold at the rising edge (the cell's own
//    setup_rising and hold_rising arcs, timed by the flow's SDC).  sleep
//    and rst_n reach it with no clock relation (their bound in the SDC).
//  - rst_n low acts at once on every flop, gated or not (asynchronous
//    clear and preset, with no clock).
//  - gclk lags clk by the cell's CLK -> GCLK delay (0.2 to 0.7 ns over the
//    kit's corners at this load), and so do the edges of every output and
//    of cmp_clk.
//
// Flops: 29 (reset sync 2, sleep sync 2, go 1, ph 3, trk_top 1, trk_in 1,
// en 1, eoc 1, s 5, d 5, tcmp 1, tm 1, tq 5), all on gclk, and one
// integrated clock gate on clk.  trk_top is the only falling-edge flop.
// trk_top and the sleep synchroniser are asynchronously set, all other
// flops are asynchronously cleared.

module sar5_ctrl (
  input  logic       clk,      // 19.2 MHz, T = 52.08 ns
  input  logic       rst_n,    // asynchronous assert, synchronised release
  input  logic       sleep,    // asynchronous, synchronised here
  input  logic       tmode,    // test mode: s = tcode during the compares
  input  logic [4:0] tcode,    // DAC code used in test mode
  input  logic       cmp,      // comparator decision: 1 = keep the bit
  output logic       trk_top,  // top-plate and replica reset switches (1 = closed)
  output logic       trk_in,   // input sampling switches (1 = tracking)
  output logic [4:0] s,        // DAC bits to the bit drivers, s[4] = MSB
  output logic       cmp_clk,  // comparator clock (1 = evaluate)
  output logic [4:0] d,        // result, valid while eoc is high
  output logic       eoc,      // end of conversion, high during c7
  output logic       tcmp      // test mode: decision of the selected compare
);

  // Reset synchroniser.  rst_n clears both flops at once; rstn_i rises
  // after the second rising edge with rst_n high.
  logic gclk;       // the gated clock (Clock gate, in the header)
  logic rst_s1, rst_s2;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
    else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

  logic rstn_i;
  assign rstn_i = rst_s2;

  // Sleep synchroniser.  Preset by rst_n itself, so that it reads "asleep"
  // during reset and its release edges line up with the reset synchroniser:
  // a sleep held high through reset never lets a conversion start.
  logic slp_s1, slp_s2;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {slp_s2, slp_s1} <= 2'b11;
    else        {slp_s2, slp_s1} <= {slp_s1, sleep};

  logic go;   // low while parked; the first running edge starts c0

  // The clock gate of every flop (header: Clock gate).  Simulation takes
  // the kit's own model of the cell; synthesis keeps it as the cell.
  logic cg_en;
  assign cg_en = go | ~(sleep & slp_s1 & slp_s2 & rst_s2);
  sky130_fd_sc_hd__dlclkp_1 u_cg (.GATE(cg_en), .CLK(clk), .GCLK(gclk));

  // Count trailing zeros of a test code; 0 for tcode = 0 (compare 4).
  function automatic logic [2:0] ctz5(input logic [4:0] c);
    if      (c[0]) ctz5 = 3'd0;
    else if (c[1]) ctz5 = 3'd1;
    else if (c[2]) ctz5 = 3'd2;
    else if (c[3]) ctz5 = 3'd3;
    else if (c[4]) ctz5 = 3'd4;
    else           ctz5 = 3'd0;
  endfunction

  logic [2:0] ph;   // phase counter, ph = n during cn
  logic       tm;   // tmode latched at c0
  logic [4:0] tq;   // tcode latched at c0; from c3 on it also shifts in the
                    // decisions (s holds the code from c2 on), so tq[3:0]
                    // holds compares 0..3 at the rising edge of c7
  logic       en;   // compare enable, high in c2..c6

  logic [2:0] ph_nx;  // phase being entered at this rising edge
  assign ph_nx = go ? ph + 3'd1 : 3'd0;

  logic [4:0] dec;    // the five decisions at the rising edge of c7
  assign dec = {tq[3:0], cmp};

  always_ff @(posedge gclk or negedge rstn_i)
    if (!rstn_i) begin
      go     <= 1'b0;
      ph     <= 3'd0;
      trk_in <= 1'b0;                  // parked: inputs open (see Park)
      en     <= 1'b0;
      s      <= 5'd0;
      eoc    <= 1'b0;
      d      <= 5'd0;
      tcmp   <= 1'b0;
      tm     <= 1'b0;
      tq     <= 5'd0;
    end else if (slp_s2) begin
      // Asleep: park; d, tcmp, tm and tq hold.
      go     <= 1'b0;
      ph     <= 3'd0;
      trk_in <= 1'b0;                  // parked: inputs open (see Park)
      en     <= 1'b0;
      s      <= 5'd0;
      eoc    <= 1'b0;
    end else begin
      go     <= 1'b1;
      ph     <= ph_nx;
      trk_in <= (ph_nx <= 3'd1);
      en     <= (ph_nx >= 3'd2) && (ph_nx <= 3'd6);
      eoc    <= (ph_nx == 3'd7);
      case (ph_nx)
        3'd0: begin                    // c0: track, take the test settings
          s  <= 5'd0;
          tm <= tmode;
          tq <= tcode;
        end
        3'd1: s <= 5'd0;               // c1: track, sample at its falling edge
        3'd2: s <= tm ? tq : 5'b10000; // c2: MSB on trial, compare 0
        3'd3: begin                    // c3: b4 decided, b3 on trial
          tq <= dec;
          if (!tm) begin s[4] <= cmp; s[3] <= 1'b1; end
        end
        3'd4: begin                    // c4: b3 decided, b2 on trial
          tq <= dec;
          if (!tm) begin s[3] <= cmp; s[2] <= 1'b1; end
        end
        3'd5: begin                    // c5: b2 decided, b1 on trial
          tq <= dec;
          if (!tm) begin s[2] <= cmp; s[1] <= 1'b1; end
        end
        3'd6: begin                    // c6: b1 decided, b0 on trial
          tq <= dec;
          if (!tm) begin s[1] <= cmp; s[0] <= 1'b1; end
        end
        default: begin                 // c7: b0 decided, result out
          if (!tm) s[0] <= cmp;
          d    <= dec;
          tcmp <= tm ? dec[ctz5(s)] : 1'b0;
        end
      endcase
    end

  // Top-plate switch: falling-edge register.  Closed from the falling edge
  // in c7 to the falling edge in c1; closed half a clock before a park.
  always_ff @(negedge gclk or negedge rstn_i)
    if (!rstn_i) trk_top <= 1'b1;
    else         trk_top <= (ph == 3'd7) || (ph == 3'd0) || slp_s2;

  assign cmp_clk = en & ~gclk;

endmodule
