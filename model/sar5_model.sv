// sar5_model -- real-number model of sar5_core: the capacitor array with its six bit slices
// and the replica, the top-plate switch and the comparator, behind the core's own pins, so
// that the controller's RTL (rtl/sar5_ctrl.sv) drives it as it drives the transistors.
//
// Every parameter comes from block runs of the transistors at one corner and mismatch seed
// (benches/model.py writes them into a file named by +sar5_params=FILE); the equations are
// those of the plan of record (architecture section 6). Units: V, ns, fF, uA.
//
//  1. Bottom plates. While trk_in is high, plate k follows Vin through a first-order lag
//       dVb_k/dt = (Vin - Vb_k) / tau_k(Vb_k),   tau_k(V) = R_k(V) C_k + R_src C,
//     R_k(V) the slice's on-resistance, C_k = w_k Cu, C = sum of the six C_k (bits and
//     terminating dummy), R_src the 1 kOhm source. tau_k(V) is taken whole from blk_lag, the
//     plates' delay behind a ramping source inside the extracted core, at 0.6 .. 1.2 V in
//     0.1 V steps, linear between. While trk_in is low the driver holds plate k at
//     Vrefn + S_k (Vrefp - Vrefn) (it settles within 0.02 LSB in the clock: blk_settle), the
//     dummy at Vrefn.
//  2. Top plate. Each move of a bottom plate moves the top plate by C_k / (C + Cp) of it
//     (charge conservation; Cp all else on the top plate, from blk_array). While trk_top is
//     high the plate's excess drains to Vrefn through the switch,
//       (C + Cp) dVx/dt = - I_top(Vx),   I_top from blk_itop,
//     so at trk_top's fall the charge is fixed with Vx - Vrefn = e_top, the plate's own
//     tracking error, and at every comparison
//       Vx - Vrefn = e_top + sum_k C_k (V_bk - Vs_k) / (C + Cp),
//     with Vs_k the plates at that instant: each sample keeps a memory of the one before
//     (design review R10, R11).
//  3. Comparison n of a conversion (n = 0 is the first, after the long reset):
//       cmp = 1 (keep the bit under trial)  if  (Vx - Vref) + Vos_n + v_n < 0,
//     Vref the replica node (at Vrefn: the switches' injection and the evaluation kick are
//     common mode, and what is left of them lies in Vos), Vos_0 and Vos_n (n >= 1) the first
//     and the later comparisons' offsets at Vx (blk_comp), v_n Gaussian noise of the estimated
//     rms (blk_noise; seeded, so a run repeats). After comparison n the kick residue stays on
//     the floating top plate: kick1 after the first, (kick4 - kick1)/3 after each later one.
//     The decision is out t_d = t_a + tau_r ln(v_a / |overdrive|) after cmp_clk rises, the
//     law through blk_comp's two decision times (0.05 and 0.5 LSB at Vin); a decision later
//     than the window (half a clock less 1 ns for the SR latch, buffer and flop) is lost, and
//     cmp keeps its last value.

`timescale 1ns/1ps

module sar5_model (
  input  real        vin,      // V, the source ahead of its 1 kOhm (R_src is inside tau_k)
  input  real        vrefp,    // V
  input  real        vrefn,    // V
  input  logic       trk_top,  // top-plate and replica switches, 1 = closed
  input  logic       trk_in,   // input switches, 1 = tracking
  input  logic [4:0] s,        // bit drivers, s[4] = MSB
  input  logic       cmp_clk,  // 1 = evaluate
  output logic       cmp       // 1 = keep the bit
);

  localparam real DT      = 1.0;        // ns, integration step while tracking
  localparam real TCLK    = 52.083333;  // ns, the 19.2 MHz clock
  localparam real WINDOW  = TCLK / 2.0 - 1.0;
  localparam real LSB_IN  = 0.6 / 32.0; // V, for the delay law's reference overdrives

  // ---------------------------------------------------------------- parameters
  real    w [0:5];          // b4 b3 b2 b1 b0 bd, in Cu
  real    cu_ff, cp_frac, vos0_mv, vos1_mv, kick1_mv, kick4_mv, noise_mv;
  real    tdec_a_ns, tdec_b_ns;
  real    taut [0:5][0:6];  // ns, plates b4 b3 b2 b1 b0 bd at 0.6 .. 1.2 V
  real    itop [0:10];      // uA at the table's top-plate voltages
  real    vtab_itop [0:10] = '{0.30, 0.40, 0.50, 0.55, 0.60, 0.65, 0.70, 0.80, 0.90, 1.00, 1.20};
  integer seed;
  integer nset;

  // derived
  real    c_ff [0:5];       // C_k in fF
  real    csum_ff, ctot_ff; // C and C + Cp
  real    tau_r, v_a;       // delay law

  function automatic integer key_index(input string name, input string stem, input integer n);
    // index of "stem<i>" among 0..n-1, else -1
    key_index = -1;
    for (int i = 0; i < n; i++)
      if (name == $sformatf("%s%0d", stem, i)) key_index = i;
  endfunction

  task automatic load(input string fname);
    integer fd, r;
    string  line, name;
    real    val;
    string  pl [0:5] = '{"b4", "b3", "b2", "b1", "b0", "bd"};
    int     vi [0:6] = '{60, 70, 80, 90, 100, 110, 120};
    int     ti [0:10] = '{30, 40, 50, 55, 60, 65, 70, 80, 90, 100, 120};
    bit     found;
    nset = 0;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "sar5_model: cannot open the parameter file '%s'", fname);
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, val) != 2)
        $fatal(1, "sar5_model: unparsable line in %s: %s", fname, line);
      found = 1;
      if      (name == "seed")         seed = integer'(val);
      else if (name == "w4")           w[0] = val;
      else if (name == "w3")           w[1] = val;
      else if (name == "w2")           w[2] = val;
      else if (name == "w1")           w[3] = val;
      else if (name == "w0")           w[4] = val;
      else if (name == "wd")           w[5] = val;
      else if (name == "cu_ff")        cu_ff = val;
      else if (name == "cp_frac")      cp_frac = val;
      else if (name == "vos0_vx_mv")   vos0_mv = val;
      else if (name == "vos1_vx_mv")   vos1_mv = val;
      else if (name == "kick1_mv")     kick1_mv = val;
      else if (name == "kick4_mv")     kick4_mv = val;
      else if (name == "noise_rms_mv") noise_mv = val;
      else if (name == "tdec_ns")      tdec_a_ns = val;
      else if (name == "tdec_big_ns")  tdec_b_ns = val;
      else begin
        found = 0;
        foreach (pl[i]) foreach (vi[j])
          if (name == $sformatf("tau_%s_v%0d", pl[i], vi[j])) begin
            taut[i][j] = val; found = 1;
          end
        foreach (ti[i])
          if (name == $sformatf("itop_ua_v%0d", ti[i])) begin
            itop[i] = val; found = 1;
          end
      end
      if (!found) $fatal(1, "sar5_model: unknown parameter '%s' in %s", name, fname);
      nset++;
    end
    $fclose(fd);
    // 16 scalars, 42 lags, 11 current points
    if (nset != 16 + 42 + 11)
      $fatal(1, "sar5_model: %s holds %0d parameters, not %0d", fname, nset, 16 + 42 + 11);
  endtask

  // The functions and tasks of every integration step are static: none waits, so none runs
  // twice at once, and Icarus runs a static one in less time (no frame to allocate a call).

  // tau_k(V) of plate k, linear between the 0.1 V points, held beyond them
  function real tau_of(input integer k, input real v);
    integer j;
    real    x;
    x = (v - 0.6) / 0.1;
    if (x < 0.0) x = 0.0;
    if (x > 6.0) x = 6.0;
    j = (x >= 6.0) ? 5 : integer'($floor(x));
    tau_of = taut[k][j] + (x - j) * (taut[k][j+1] - taut[k][j]);
  endfunction

  // I_top at the top plate's voltage v (vrefn at the table's 0.6 V), uA, linear between points
  function real i_top(input real v);
    integer j;
    if (v <= vtab_itop[0])  return itop[0];
    if (v >= vtab_itop[10]) return itop[10];
    for (j = 0; j < 10; j++)
      if (v < vtab_itop[j+1])
        return itop[j] + (v - vtab_itop[j]) * (itop[j+1] - itop[j]) / (vtab_itop[j+1] - vtab_itop[j]);
    return itop[10];
  endfunction

  // ------------------------------------------------------------------ state
  real    vb [0:5];         // bottom plates, V
  real    vx;               // top plate, V
  real    e_top;            // top plate's tracking error at the last sampling instant
  real    t_last;           // time up to which the state is integrated, ns
  real    vin_last;         // Vin then
  integer ncmp;             // comparisons since the sampling instant
  logic   tin, ttop;        // the switches over the interval being integrated
  logic   dec;

  initial begin
    string fname;
    if (!$value$plusargs("sar5_params=%s", fname))
      $fatal(1, "sar5_model: no +sar5_params=FILE");
    load(fname);
    for (int k = 0; k < 6; k++) c_ff[k] = w[k] * cu_ff;
    csum_ff = 0.0;
    for (int k = 0; k < 6; k++) csum_ff += c_ff[k];
    ctot_ff = csum_ff * (1.0 + cp_frac);
    // delay law through (v_a, tdec_a) and (10 v_a, tdec_b), overdrives at Vx
    v_a   = 0.05 * LSB_IN * csum_ff / ctot_ff;
    tau_r = (tdec_a_ns - tdec_b_ns) / $ln(10.0);
    if (tau_r < 0.01) tau_r = 0.01;   // a flat law: decisions are never lost
    for (int k = 0; k < 6; k++) vb[k] = vrefn;
    vx = vrefn;
    e_top = 0.0;
    t_last = 0.0;
    vin_last = vin;
    ncmp = 0;
    tin = 1'b0;
    ttop = 1'b0;
    cmp = 1'b0;
  end

  // One step of h ns, Vin moving from u0 at the rate r (V/ns): with tau held over the step,
  // the lag's exact solution for a linear input,
  //   Vb(h) = u1 - r tau + (Vb(0) - u0 + r tau) exp(-h/tau),   u1 = u0 + r h,
  // and the top plate's drain through the secant conductance of I_top (exact for a linear law).
  task step(input real h, input real u0, input real r);
    real dq, nb, tau, dev, g, u1;
    dq = 0.0;
    u1 = u0 + r * h;
    if (tin)
      for (int k = 0; k < 6; k++) begin
        if (r == 0.0 && (vb[k] - u0 < 1e-9) && (u0 - vb[k] < 1e-9))
          nb = u1;                                                        // settled
        else begin
          tau = tau_of(k, vb[k]);
          nb  = u1 - r * tau + (vb[k] - u0 + r * tau) * $exp(-h / tau);
        end
        dq += c_ff[k] * (nb - vb[k]);
        vb[k] = nb;
      end
    vx += dq / ctot_ff;
    if (ttop) begin
      dev = vx - vrefn;
      if (dev > 1e-9 || dev < -1e-9) begin
        if (dev > 1e-6 || dev < -1e-6) g = i_top(0.6 + dev) / dev;
        else                           g = (i_top(0.65) - i_top(0.55)) / 0.1;
        vx = vrefn + dev * $exp(-h * g / ctot_ff);                         // uA/V / fF -> 1/ns
      end
    end
  endtask

  // integrate from t_last to now, Vin taken as linear between its last two readings
  task advance();
    real h, span, r, u, now;
    now = $realtime;
    span = now - t_last;
    if (span <= 1e-9) begin
      vin_last = vin;
      return;
    end
    if (!(tin || ttop)) begin   // both switches open: nothing moves, no step to take
      t_last = now;
      vin_last = vin;
      return;
    end
    r = (vin - vin_last) / span;
    u = vin_last;
    while (t_last < now - 1e-9) begin
      h = now - t_last;
      if (h > DT) h = DT;
      if (tin || ttop) step(h, u, r);
      u += r * h;
      t_last += h;
    end
    t_last = now;
    vin_last = vin;
  endtask

  // the drivers: with trk_in low each plate sits at its DAC level
  task drive();
    real target;
    for (int k = 0; k < 6; k++) begin
      target = (k < 5 && s[4-k]) ? vrefp : vrefn;
      vx += c_ff[k] * (target - vb[k]) / ctot_ff;
      vb[k] = target;
    end
  endtask

  // integrate while either switch is closed
  always @(posedge trk_top or posedge trk_in) begin : tracking
    while (trk_top || trk_in) begin
      #(DT);
      advance();
    end
  end

  // a pin moved: integrate up to now with the switches as they were, then take the new state;
  // trk_top's fall is the sampling instant (the top plate's charge is fixed); with trk_in low
  // the drivers set the plates
  always @(trk_top or trk_in or s) begin : pins
    advance();
    if (ttop && !trk_top) begin
      e_top = vx - vrefn;
      ncmp = 0;
    end
    tin  = trk_in;
    ttop = trk_top;
    if (!tin) drive();
  end

  // a comparison
  always @(posedge cmp_clk) begin : compare
    real od, vn, td;
    integer r;
    advance();
    r  = $dist_normal(seed, 0, 1000000);
    vn = noise_mv * 1e-3 * r / 1.0e6;
    od = (vx - vrefn) + ((ncmp == 0) ? vos0_mv : vos1_mv) * 1e-3 + vn;
    td = tdec_a_ns + tau_r * $ln(v_a / ((od < 0.0 ? -od : od) + 1e-15));
    if (td < 0.0) td = 0.0;
    if (td <= WINDOW) begin
      dec = (od < 0.0);
      cmp <= #(td) dec;
    end
    vx += ((ncmp == 0) ? kick1_mv : (kick4_mv - kick1_mv) / 3.0) * 1e-3;
    ncmp++;
  end

endmodule
