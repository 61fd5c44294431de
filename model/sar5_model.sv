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
//     0.1 V steps, linear between; R_k is not read apart, and a table nearly flat in V (the
//     bootstrapped input switch's) is read as any other. While trk_in is low the driver holds
//     plate k at Vrefn + S_k (Vrefp - Vrefn) (it settles within 0.02 LSB in the clock:
//     blk_settle), the dummy at Vrefn.
//  2. Top plate. Each move of a bottom plate moves the top plate by C_k / (C + Cp) of it
//     (charge conservation; Cp all else on the top plate, from blk_array). While trk_top is
//     high the plate's excess drains to Vrefn through the switch,
//       (C + Cp) dVx/dt = sum_k C_k dVb_k/dt - I_top(Vx),   I_top from blk_itop,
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
//  4. One step of h, from Vx(0) = V0 with Vin = u0 + r t (Vin is read at each step's ends and
//     taken as linear between). Each plate's lag, tau_k held at its value at the step's start,
//     has the exact solution
//       Vb_k(t) = u0 + r t - r tau_k + A_k exp(-t/tau_k),   A_k = Vb_k(0) - u0 + r tau_k,
//     and I_top is linearised about the step's start,
//       I_top(V) ~ I0 + g (V - V0),   I0 = I_top(V0),  g = dI_top/dV at V0,
//     which leaves a linear equation in Vx with the exact solution, lambda = g / (C + Cp):
//       Vx(h) = V0 + [ (C r - I0) E(h, lambda, 0)
//                      - sum_k C_k (A_k / tau_k) E(h, lambda, 1/tau_k) ] / (C + Cp),
//       E(h, p, q) = integral from 0 to h of exp(-p (h - s)) exp(-q s) ds
//                  = (exp(-q h) - exp(-p h)) / (p - q)   (h exp(-p h) at p = q),
//     the C r and A_k terms while trk_in is high, I0 and g while trk_top is high (with both
//     switches open nothing moves). The step is exact for a law linear over the step and
//     stable for any h (E is bounded by h). blk_itop's law is linear between its table's
//     points, so a step that ends on the segment it began on is exact; one that ends past a
//     point bounds its error by the law's distance from its tangent at the end,
//       err = |I_top(Vx(h)) - I0 - g (Vx(h) - V0)| h / (C + Cp),
//     (the current's error grows from 0 to that while Vx moves one way), and is halved until
//     err <= TOL = 10 uV or h = DT/64. Steps are DT = 2 ns long, the last one before a pin's
//     event shorter. Against 0.02 ns steps on tt's law, a 0.55 V jump drained, a plate step
//     through the lags and a ramp read the same Vx within 3.2 uV at 1.5 and 4.5 ns and 1e-14 V
//     on the ramp (tests/model/tb_track.sv). What is held over a step and not solved: tau_k at
//     its start value (a plate's error r h dtau/dV, 3 uV at 1 mV/ns and ss_cold's 1.3 ns/V) and
//     Vin's curvature between readings (the sine's A w^2 h^2 / 8, 1.9 uV).

`timescale 1ns/1ps

module sar5_model #(
  parameter real DT = 2.0             // ns, the integration step while a switch is closed
) (
  input  real        vin,      // V, the source ahead of its 1 kOhm (R_src is inside tau_k)
  input  real        vrefp,    // V
  input  real        vrefn,    // V
  input  logic       trk_top,  // top-plate and replica switches, 1 = closed
  input  logic       trk_in,   // input switches, 1 = tracking
  input  logic [4:0] s,        // bit drivers, s[4] = MSB
  input  logic       cmp_clk,  // 1 = evaluate
  output logic       cmp       // 1 = keep the bit
);

  localparam real TOL     = 1e-5;       // V, a step's largest error from I_top's linearisation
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

  // I_top at the top plate's voltage v (vrefn at the table's 0.6 V), uA, linear between
  // points and held beyond them; and beside it g_top, its slope there in uA/V (the slope above
  // a point that v sits on, 0 beyond the ends), and [v_lo, v_hi), the span on which the two
  // hold
  real g_top, v_lo, v_hi;
  function real i_top(input real v);
    integer j;
    g_top = 0.0;
    if (v < vtab_itop[0]) begin
      v_lo = -1e9;
      v_hi = vtab_itop[0];
      return itop[0];
    end
    for (j = 0; j < 10; j++)
      if (v < vtab_itop[j+1]) begin
        v_lo  = vtab_itop[j];
        v_hi  = vtab_itop[j+1];
        g_top = (itop[j+1] - itop[j]) / (v_hi - v_lo);
        return itop[j] + (v - v_lo) * g_top;
      end
    v_lo = vtab_itop[10];
    v_hi = 1e9;
    return itop[10];
  endfunction

  // E(h, p, q) = integral from 0 to h of exp(-p (h - s)) exp(-q s) ds, given ep = exp(-p h)
  // and eq = exp(-q h): (eq - ep) / (p - q), or near p = q, z = (p - q) h,
  // h ep (exp(z) - 1) / z = h ep (1 + z/2 + z^2/6 + z^3/24), the next term under 1e-14
  function real e_int(input real h, input real p, input real q, input real ep, input real eq);
    real z;
    z = (p - q) * h;
    if (z < 1e-3 && z > -1e-3) return h * ep * (1.0 + z * (0.5 + z * (1.0 / 6.0 + z / 24.0)));
    return (eq - ep) / (p - q);
  endfunction

  // ------------------------------------------------------------------ state
  real    vb [0:5];         // bottom plates, V
  real    vx;               // top plate, V
  real    e_top;            // top plate's tracking error at the last sampling instant
  real    t_last;           // time up to which the state is integrated, ns
  real    vin_last;         // Vin then
  integer ncmp;             // comparisons since the sampling instant
  logic   tin, ttop;        // the switches over the interval being integrated
  real    vb_n [0:5];       // a step's end: the plates, top, the bound on its error (V)
  real    vx_n, err_n;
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

  // One step of h ns from the state now, Vin moving from u0 at the rate r (V/ns): the exact
  // solution of header item 4, the plates' lag and the top plate's law linearised about the
  // step's start (uA/V / fF and uA / fF are 1/ns and V/ns). It leaves the state at the step's
  // end in vb_n and vx_n, and in err_n its bound on the linearisation's error, V:
  //   err_n = |I_top(Vx(h)) - I0 - g (Vx(h) - V0)| h / (C + Cp).
  task step(input real h, input real u0, input real r);
    real i0, g, lam, el, dv, tau, ek, ak, u1, v0;
    u1 = u0 + r * h;
    v0 = 0.6 + vx - vrefn;                                          // on the table's scale
    if (ttop) begin
      i0  = i_top(v0);
      g   = g_top;
      lam = g / ctot_ff;
    end else begin
      i0  = 0.0;
      g   = 0.0;
      lam = 0.0;
    end
    el = $exp(-lam * h);
    dv = ((tin ? r * csum_ff : 0.0) - i0) * e_int(h, lam, 0.0, el, 1.0);
    for (int k = 0; k < 6; k++)
      if (!tin)
        vb_n[k] = vb[k];
      else if (r == 0.0 && (vb[k] - u0 < 1e-9) && (u0 - vb[k] < 1e-9)) begin
        dv += c_ff[k] * (u1 - vb[k]);                    // settled: A_k -> 0, under 1 nV
        vb_n[k] = u1;
      end else begin
        tau = tau_of(k, vb[k]);
        ek  = $exp(-h / tau);
        ak  = vb[k] - u0 + r * tau;
        vb_n[k] = u1 - r * tau + ak * ek;
        dv -= c_ff[k] * ak / tau * e_int(h, lam, 1.0 / tau, el, ek);
      end
    vx_n = vx + dv / ctot_ff;
    // no error while Vx stays on the table's segment of the step's start
    err_n = 0.0;
    if (ttop && (v0 + dv / ctot_ff < v_lo || v0 + dv / ctot_ff >= v_hi)) begin
      err_n = (i_top(v0 + dv / ctot_ff) - i0 - g * dv / ctot_ff) * h / ctot_ff;
      if (err_n < 0.0) err_n = -err_n;
    end
  endtask

  // integrate from t_last to now, Vin taken as linear between its last two readings: steps of
  // DT (the last one shorter), each halved while its error bound exceeds TOL, down to DT/64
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
      step(h, u, r);
      while (err_n > TOL && h > DT / 64.0) begin
        h = h / 2.0;
        step(h, u, r);
      end
      for (int k = 0; k < 6; k++) vb[k] = vb_n[k];
      vx = vx_n;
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
