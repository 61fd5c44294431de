#!/usr/bin/env python3
"""sar5 block run: the comparator's input-referred noise, in the time domain.

A signoff command bench (and a block run of benches/model.py): it runs from the project's
root with SIGNOFF_DIR (its run folder), SIGNOFF_HEADER (models, options, corner, mismatch
seed), SIGNOFF_NETLIST (sar5_comp as extracted alone, or its schematic, with the kit's
buffers) and SIGNOFF_SEED (the mismatch sample; empty for the nominal run) set.

What is simulated: sar5_comp alone (the cell that sar5_core places, drawn and extracted by
itself) in the converter's clock pattern: cmp_clk at 19.2 MHz, high (evaluating) for the first
half of each clock, from a 0.5 ns-edge source through 50 Ohm and a kit buf_2 on vdda as the
controller drives it; its output into one kit gate input (buf_1). Each input sits on 1.8 pF
(the array's 32 Cu and wiring on inn, the replica's on inp) and is held from its DC source
through 50 Ohm (the references' source resistance in the benches): inp at Vrefn = 0.6 V and
inn at 0.6 V + vx. The inputs are held, not floating as the top plate is through a conversion,
so the comparator's kick (common mode at first order) settles within each reset and does not
add up over many decisions. Each decision is read where the controller takes it, 0.02 T before
the rising clock edge that ends the clock. Step control: the header's trtol 1 with chgtol
0.5 fC (the converter decks', see STEP) and a 5 ns step cap; ngspice's default sparse solver.

  1. Noiseless (blk_noise_trip.cir, one transient): the trip point vx0 bisected clock by clock,
     steered by the comparator's own decisions (stop, alter, resume): clock 1 is a warm-up
     (its evaluation starts from the operating point, whose tail has not been charged by an
     evaluation and let down by a 26 ns reset as before every later one), clock 2 at -8 mV
     must come out high and clock 3 at +8 mV low (each end widened twice at most), then each
     clock halves the bracket to 0.016 mV, then two clocks run at its middle, vx0, and one each
     at vx0 + 0.1 mV and vx0 - 0.1 mV (the inner levels). Every node and noise-carrying
     device's gm, gds, vds, vdsat and vth are saved.
     The sampling point: in the first clock at vx0, the first instant after cmp_clk rises at
     which the latch's PMOS (M3, M4: source on the pair's drains x1, x2, gate on the other
     output) reach their threshold, ((x1 - outn) + (x2 - outp))/2 = (|vth3| + |vth4|)/2: the
     input pair's integration ends there and the latch takes over. The bench fails, with no
     figure, when any finger of the input pair has |vds| <= vdsat there (not saturated).
     The reset is complete: for 26 ns M7..M10 hold x1, x2, outp and outn at vss, so what a
     decision leaves at the next rising edge is the residue of x1 - x2 and outp - outn there
     (printed, in uV, against the mV that the input makes at x1 - x2 by the sampling point),
     and the tail is charged towards vdda in every evaluation, whichever way it decides; the
     two clocks at vx0 give the same tail at the edge and the same pair gm at the sampling
     point (both printed).
  2. Noisy (blk_noise_decide.cir, one transient): a copy of sar5_comp (sar5_comp_noise,
     written by this script into the run folder from the netlist's own sar5_comp, its lines
     unchanged; the devices are found by their nets and named in the output) with a noise
     current across the channel of each side of the input pair (gate inp or inn, channel
     between x1 or x2 and tail; the fingers' densities summed) and of each latch device (gate
     outp or outn with the other output on its channel: M3..M6). Source k carries the
     one-sided density S_k(t) = 4 k T max(gamma gm(t), gds(t)) summed over its devices, gm(t)
     and gds(t) read along the noiseless evaluation at vx0: 4 k T gamma gm in saturation,
     4 k T gds (gd0) where a device is in triode; gamma = 2/3 for the pair (L = 1 um, long
     channel) and 1 for the latch devices (L = 0.15 um: short-channel excess noise, a round
     upper figure). The noise is taken where it can act: in the evaluation window, from 0.2 ns
     before cmp_clk's source edge until 0.2 ns after the noiseless outputs part by 0.2 vdd at
     vx0 + 0.1 mV or vx0 - 0.1 mV, the later (before the window the reset holds the nodes;
     after it the latch has amplified an input of the noise's size to a third of a volt or
     more, and the latch devices' noise charge of the rest of the evaluation, some 0.03 fC in
     a ns on about 10 fF, is a few mV against it; at vx0 itself, within 0.01 mV of the trip
     point, the outputs part later, and the window would grow by up to 4 ns at ss_cold for
     decisions that are even odds whatever the noise does after it). In it, triangular gates ("hats", PWL sources repeated
     every clock) of half-width DT are centred DT apart, so that they sum to 1, DT an eighth
     of the integration time (cmp_clk's source edge to the sampling point: 0.21 ns at tt), and
     source k's current is
         i_k(t) = sum_m a_km xi_km g_m(t),   a_km = sqrt(S_k(t_m) / (2 DT)),
     xi_km a seeded ngspice trrandom source (Gaussian, unit sigma, one value a clock, changing in
     the middle of the reset: no time point is forced outside the window). A sequence of
     independent values of sigma a, interpolated linearly between points DT apart, has the
     two-sided density a^2 DT sinc^4(f DT), one-sided 2 a^2 DT = S_k at low frequency: white
     within 3 % up to 1 / (2 x the integration time), where the first stage has rolled off.
     A gate whose a_km is under 2 % of that source's largest is left out (a device that does
     not conduct there). The seed: rndseed = 1000 + the mismatch seed, set before the noisy
     transient (`set rndseed`, `setseed`).
     Decisions: 1 + NDEC clocks (the first a warm-up, not counted), the input levels
     vx0 + LEVELS (mV) taken in turn clock by clock, inn's source stepping in the reset.
  3. tools/probit.py fits the Gaussian (maximum-likelihood probit, mean and sigma free) to the
     fraction of decisions that come out high, vx referred to inn (Vx), as the model takes it.

What is not simulated: the tail device's noise (common mode at first order); the reset and
clock devices (off, or before the evaluation); the SR latch and the output buffer (after the
decision); flicker noise (it moves slowly against a conversion and acts as offset drift); the
sampled kT/C of the array and of the replica (the array's, not the comparator's); the
interconnect's resistance (the extraction is capacitance only).

Prints: noise_rms_mv (the model's key), noise_se_mv (the fit's standard error), offset_mv (the
fitted mean: the trip point at inn, minus inp) and offset_se_mv, decisions, levels, vtrip0_mv
(the noiseless trip point); at the sampling point t_sample_ns (after cmp_clk's source edge),
gm_pair_us (each side's fingers summed, the mean of the two sides), vds_vdsat_min (the pair's
least |vds| / vdsat), residue_uv; the levels' table and the CPU of each ngspice run as
comments; then the cost line (tools/cost.py). It exits non-zero with no figure when a
simulation fails, its output holds an error, the pair is not saturated, the input is not held
at its level, or the record does not fit.

  python3 benches/blk_noise.py                  the comparator's noise, as above
  python3 benches/blk_noise.py --known-mv S     the calibration case: no device noise, and a
                                                trrandom voltage of S mV rms in series with
                                                inn's source, one value a clock (changing in the
                                                reset), so each decision sees one independent
                                                value; the input levels are vx0 + S LEVELS_KNOWN
                                                (tests/test_blk_noise.py: S = 1 reads back)
  --decisions N                                 N counted decisions instead of NDEC
"""
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cost  # noqa: E402  (the run's cost line)
import probit  # noqa: E402  (the fit)

T = 52.083333e-9            # the clock period, 19.2 MHz
T_TEXT = "52.083333n"
VREFN = 0.6
CIN = "1.8p"                # each input's capacitance: the array's 32 Cu with wiring, the replica's
RIN = "50"                  # each input's source resistance
READ = 0.02 * T             # a decision is read this long before the next rising clock edge
EDGE = 0.5e-9               # cmp_clk source's edges
DT_PART = 8                 # the noise gates' spacing: the integration time (cmp_clk's source edge
                            # to the sampling point) over this, to 1 ps
PRE = 0.2e-9                # the window opens this long before cmp_clk's source edge
POST = 0.2e-9               # and closes this long after the noiseless outputs part by PART vdd
PART = 0.2
WIN_MV = 0.1                # at vx0 +/- this (the inner levels), the slower decision closes the window
PRUNE = 0.02                # a gate whose sigma is under this part of the source's largest is left out
KB = 1.380649e-23
GAMMA_LONG, GAMMA_SHORT = 2.0 / 3.0, 1.0
# the input levels about the noiseless trip point, mV: for a noise of 0.2 .. 0.3 mV a decision
# carries 0.34 .. 0.37 / sigma^2 of information on sigma on average over them (0.6 at the best
# single level, 1.57 sigma); the inner pair keeps at least two levels holding both outcomes
# (without which the fit has no maximum) in all but about 1 run in 1000 down to 0.15 mV
LEVELS = (-0.45, -0.25, -0.1, 0.1, 0.25, 0.45)
LEVELS_KNOWN = (-1.8, -1.0, -0.4, 0.4, 1.0, 1.8)   # times S, for the known source
NDEC = 96                   # counted decisions, 16 a level: a standard error of about 17 % of sigma
BRACKET_MV = 8.0
RESOLUTION_MV = 0.016
SEED_OFFSET = 1000
# the converter decks' step control (benches/stimuli.py): chgtol 0.5 fC against the header's
# 0.1 fC; on the same noise sources and seed at tt both read the same 80 decisions of 80, the
# same trip-point bracket and the pair's gm within 0.1 % (runs/noise.txt), for 3/4 of the CPU
STEP = "option chgtol=5e-16"
ERROR = re.compile(r"\berror\b|timestep too small|singular matrix|behind vtime", re.I)


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run it as a signoff bench)")
    return v


def header_value(text, pattern, what):
    m = re.search(pattern, text, re.I | re.M)
    if not m:
        raise BenchError(f"SIGNOFF_HEADER: no {what}")
    return float(m.group(1))


# ---- the comparator's subcircuit and its noise-carrying devices

class Device:
    def __init__(self, name, d, g, s, b, model, params):
        self.name, self.d, self.g, self.s, self.b, self.model, self.params = name, d, g, s, b, model, params

    def vec(self, q):
        """The ngspice vector of quantity q of this device inside instance xcmp."""
        return f"@m.xcmp.{self.name.lower()}.m{self.model.lower()}[{q}]"


def comparator_subckt(netlist_text):
    """The lines of .subckt sar5_comp .. .ends, continuation lines joined."""
    lines, out, inside = netlist_text.splitlines(), [], False
    for raw in lines:
        low = raw.strip().lower()
        if not inside:
            if low.startswith(".subckt sar5_comp ") or low == ".subckt sar5_comp":
                inside = True
                out.append(raw.strip())
            continue
        if low.startswith("+") and out:
            out[-1] += " " + raw.strip()[1:].strip()
            continue
        out.append(raw.strip())
        if low.startswith(".ends"):
            return out
    raise BenchError("SIGNOFF_NETLIST holds no complete .subckt sar5_comp")


def devices(sub):
    """The MOS instances (kit subcircuits sky130_fd_pr__*fet*) of the subcircuit."""
    devs = []
    for line in sub[1:-1]:
        f = line.split()
        if not f or not f[0].lower().startswith("x") or len(f) < 6:
            continue
        if not re.match(r"sky130_fd_pr__[np]fet", f[5], re.I):
            continue
        devs.append(Device(f[0], f[1].lower(), f[2].lower(), f[3].lower(), f[4].lower(), f[5],
                           " ".join(f[6:])))
    return devs


def noise_devices(devs):
    """The input pair's fingers by side and the latch's four devices, found by their nets:
    pair: gate inp (inn), channel between x1 (x2) and tail; latch: gate outp or outn with the
    other output on its channel (M3, M4 to x1, x2; M5, M6 to vss)."""
    pair = {"inp": [], "inn": []}
    latch = []
    for d in devs:
        ch = {d.d, d.s}
        if d.g == "inp" and ch == {"x1", "tail"}:
            pair["inp"].append(d)
        elif d.g == "inn" and ch == {"x2", "tail"}:
            pair["inn"].append(d)
        elif d.g in ("outp", "outn"):
            other = "outn" if d.g == "outp" else "outp"
            if other in ch and (ch - {other}) <= {"x1", "x2", "vss"}:
                latch.append(d)
    if not pair["inp"] or not pair["inn"] or len(pair["inp"]) != len(pair["inn"]):
        raise BenchError(f"sar5_comp: input pair not found by its nets ({len(pair['inp'])} fingers on inp,"
                         f" {len(pair['inn'])} on inn)")
    kinds = sorted(("p" if "pfet" in d.model.lower() else "n") for d in latch)
    if kinds != ["n", "n", "p", "p"]:
        raise BenchError(f"sar5_comp: latch not found by its nets ({[d.name for d in latch]})")
    return pair, latch


def lengths(d):
    m = re.search(r"(?:^|\s)l\s*=\s*([0-9.eE+-]+)", d.params, re.I)
    if not m:
        raise BenchError(f"device {d.name}: no l= parameter")
    return float(m.group(1))


# ---- decks

def deck_head(title, includes, subckt, inn_source, extra=()):
    lines = [title,
             "* written by benches/blk_noise.py (see its doc string: what is simulated and what is not)"]
    lines += [f".include {p}" for p in includes]
    lines += [f".param T={T_TEXT}",
              "vdda vdda 0 {vdd}",
              "vss vss 0 0",
              f"vrp rp0 0 {VREFN}",
              f"rrp rp0 inp {RIN}",
              f"cinp inp 0 {CIN}"]
    lines += inn_source
    lines += [f"rrn rn1 inn {RIN}",
              f"cinn inn 0 {CIN}",
              "* cmp_clk: high for the first half of each clock from T/2 on, through a kit buffer",
              f"vck ck0 0 pulse(0 {{vdd}} {{T/2}} {EDGE:.3g} {EDGE:.3g} {{T/2-{EDGE:.3g}}} {{T}})",
              "rck ck0 ck1 50",
              "xbck ck1 vss vss vdda vdda clk sky130_fd_sc_hd__buf_2",
              f"xcmp inp inn clk out vdda vss {subckt}",
              "* the next stage: one kit gate input",
              "xbcmp out vss vss vdda vdda outb sky130_fd_sc_hd__buf_1"]
    lines += list(extra)
    return lines


def t_edge(k):
    """cmp_clk's source edge that starts evaluation k (k = 0: the warm-up)."""
    return T / 2 + k * T


def t_read(k):
    return t_edge(k + 1) - READ


def trip_deck(includes, nodes, qvecs, vdd):
    """Stage 1: the noiseless trip point, bisected clock by clock in one transient steered by
    the comparator's own decisions (stop, alter, resume), then two clocks at it; every node and
    device quantity that the sampling point needs is saved throughout."""
    half = f"{vdd / 2:.6g}"
    src = ["* inn's source: va and vb crossfaded by xf, which toggles in the middle of every reset, so",
           "* even clocks take va's level and odd ones vb's; the loop sets the level of the next clock",
           "* on the source whose weight is 0 until that edge",
           f"va va 0 dc {VREFN - BRACKET_MV * 1e-3:.9f}",
           f"vb vb 0 dc {VREFN - BRACKET_MV * 1e-3:.9f}",
           f"vxf xf 0 pulse(0 1 {t_edge(1) - T / 4:.6e} 1n 1n {T - 1e-9:.6e} {2 * T:.6e})",
           "brn rn0 0 v = v(va)*(1 - v(xf)) + v(vb)*v(xf)",
           "vkn rn0 rn1 0"]
    L = deck_head("sar5 block run: blk_noise stage 1, the noiseless trip point and operating point",
                  includes, "sar5_comp", src)
    L += [".control",
          "set num_threads=1",
          "save " + " ".join(nodes + qvecs),
          STEP,
          "* clock 0 is a warm-up (from the operating point); clock 1 at lo must come out high, clock",
          "* 2 at hi low (each end widened twice at most), then each clock halves the bracket, then",
          f"* two clocks at its middle, then one at the middle + {WIN_MV} mV and one at the middle - {WIN_MV} mV",
          f"let lo = -{BRACKET_MV}e-3",
          f"let hi = {BRACKET_MV}e-3",
          "let vx = lo",
          "let nvx = lo",
          "let k = 0",
          "let phase = 0",
          "let nfinal = 0",
          "let widen = 0",
          "let ok = 1",
          "let useb = 1",
          "let done = 0",
          "let dec = 0",
          "let vs = 0",
          f"let tr = {t_edge(0) + T / 2 - 1e-9:.9e}",
          "stop when time > $&tr",
          f"tran 0.5n {t_edge(40):.6e} 0 5n",
          "while done = 0",
          "  let n = length(time)",
          f"  let dec = v(out)[n-1] gt {half}",
          "  echo \"clock $&k vx $&vx decision $&dec\"",
          "  if phase = 3",
          "    let nfinal = nfinal + 1",
          "    if nfinal = 2",
          f"      let nvx = vx + {WIN_MV}e-3",
          "    end",
          "    if nfinal = 3",
          f"      let nvx = vx - {2 * WIN_MV}e-3",
          "    end",
          "    if nfinal = 4",
          "      let done = 1",
          "    end",
          "  end",
          "  if phase = 2",
          "    if dec",
          "      let lo = vx",
          "    else",
          "      let hi = vx",
          "    end",
          f"    if hi - lo > {RESOLUTION_MV}e-3",
          "      let nvx = (lo + hi)/2",
          "    else",
          "      let nvx = (lo + hi)/2",
          "      let phase = 3",
          "      echo \"trip_bracket_v $&lo $&hi clock $&k\"",
          "    end",
          "  end",
          "  if phase = 1",
          "    if dec",
          "      let widen = widen + 1",
          "      let hi = 2*hi",
          "      let nvx = hi",
          "    else",
          "      let phase = 2",
          "      let nvx = (lo + hi)/2",
          "    end",
          "  end",
          "  if phase = 0",
          "    if k = 0",
          "      let nvx = lo",
          "    else",
          "      if dec",
          "        let phase = 1",
          "        let nvx = hi",
          "      else",
          "        let widen = widen + 1",
          "        let lo = 2*lo",
          "        let nvx = lo",
          "      end",
          "    end",
          "  end",
          "  if widen > 2",
          "    echo \"ERROR: no trip point within $&lo .. $&hi V\"",
          "    let ok = 0",
          "    let done = 1",
          "  end",
          "  let k = k + 1",
          "  if k > 38",
          "    echo \"ERROR: the trip point search did not end in 38 clocks\"",
          "    let ok = 0",
          "    let done = 1",
          "  end",
          "  if done = 0",
          "    let vx = nvx",
          f"    let vs = {VREFN} + vx",
          "    if useb",
          "      alter vb dc = vs",
          "    else",
          "      alter va dc = vs",
          "    end",
          "    let useb = 1 - useb",
          f"    let tr = {t_edge(0) + T / 2 - 1e-9:.9e} + k*{T:.9e}",
          "    delete all",
          "    stop when time > $&tr",
          "    resume",
          "  end",
          "end",
          "if ok > 0",
          "  let vx = vx + " + f"{WIN_MV}e-3",
          "  echo \"trip_point_v $&vx final_clocks $&k\"",
          "  wrdata blk_noise_wave.dat " + " ".join(nodes + qvecs),
          "end",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


def noise_subckt(sub, sources, n_win, t0, DT):
    """The copy of sar5_comp with the noise currents: sources = [(label, d, s, [a_m])]."""
    out = [f"* sar5_comp_noise: a copy of the netlist's sar5_comp (its {len(sub) - 2} lines unchanged) with",
           "* the bench's noise currents (benches/blk_noise.py writes it into the run folder)",
           re.sub(r"^\.subckt\s+sar5_comp\b", ".subckt sar5_comp_noise", sub[0], flags=re.I)]
    out += sub[1:-1]
    used = sorted({m for *_, amps in sources for m, a in enumerate(amps) if a >= PRUNE * max(amps)})
    out.append(f"* gates: hats of half-width {DT * 1e9:.3g} ns centred {DT * 1e9:.3g} ns apart from"
               f" {t0 * 1e9:.4f} ns, repeated every clock; {len(used)} of {n_win} carry a source")
    for m in used:
        tc = t0 + m * DT
        out.append(f"vwin{m} win{m} 0 pwl(0 0 {tc - DT:.6e} 0 {tc:.6e} 1 {tc + DT:.6e} 0 {T_TEXT} 0) r=0")
    for k, (label, dn, sn, amps) in enumerate(sources):
        out.append(f"* {label}: across {dn} - {sn}; xi: unit Gaussian, one value a clock")
        terms = []
        for m, a in enumerate(amps):
            if a < PRUNE * max(amps):
                continue
            out.append(f"vxi{k}_{m} xi{k}_{m} 0 dc 0 trrandom(2 {T_TEXT} {T / 4:.6e} 1 0)")
            terms.append(f"{a:.6e}*v(xi{k}_{m})*v(win{m})")
        out.append(f"bn{k} {dn} {sn} i = " + " + ".join(terms))
    out.append(".ends sar5_comp_noise")
    return "\n".join(out) + "\n"


def decide_deck(includes, subckt, vx0, levels, ndec, seed, known_v):
    """Stage 2: 1 + ndec clocks, the levels in turn, one decision a clock."""
    # inn's source: the level of clock k from the middle of the reset before it
    pts = [(0.0, VREFN + vx0 + levels[0] * 1e-3)]
    for k in range(1, ndec + 1):
        t = t_edge(k) - T / 4
        v_prev = pts[-1][1]
        v = VREFN + vx0 + levels[(k - 1) % len(levels)] * 1e-3
        pts += [(t, v_prev), (t + 1e-9, v)]
    pwl = " ".join(f"{t:.6e} {v:.9f}" for t, v in pts)
    src = [f"vrn rn0 0 pwl({pwl})"]
    if known_v > 0:
        src.append(f"* the known source: {known_v * 1e3:g} mV rms, one value a clock, changing in the reset")
        src.append(f"vkn rn0 rn1 dc 0 trrandom(2 {T_TEXT} {T / 4:.6e} {known_v:.6e} 0)")
    else:
        src.append("vkn rn0 rn1 0")
    L = deck_head("sar5 block run: blk_noise stage 2, decisions of the comparator with its noise sources",
                  includes, subckt, src)
    tstop = t_read(ndec)
    L += [".control",
          "set num_threads=1",
          "save v(out) v(inn) v(inp) v(vdda)",
          STEP,
          f"set rndseed={seed}",
          "setseed",
          f"tran 0.5n {tstop:.6e} 0 5n",
          "wrdata blk_noise_out.dat v(out) v(inn) v(inp) v(vdda)",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


# ---- running

CPU = {}


def run_ngspice(d, name, text):
    path = os.path.join(d, name + ".cir")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(d, name + ".log")
    with open(log, "w") as f:
        p = subprocess.Popen(["ngspice", "-b", path], cwd=d, stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    CPU[name] = ru.ru_utime + ru.ru_stime
    rc = os.waitstatus_to_exitcode(status)
    text = open(log, errors="replace").read()
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} on {path} (see {log})")
    bad = [l for l in text.splitlines() if ERROR.search(l)]
    if bad:
        raise BenchError(f"{log}: {bad[0].strip()}")
    return text


def read_wrdata(path, ncols):
    """wrdata's table: one row a time point, (time, value) pairs; returns columns (time first)."""
    rows = []
    with open(path) as f:
        for line in f:
            v = line.split()
            if not v:
                continue
            if len(v) != 2 * ncols:
                raise BenchError(f"{path}: a row of {len(v)} fields, not {2 * ncols}")
            rows.append([float(x) for x in v])
    if not rows:
        raise BenchError(f"{path}: empty")
    cols = [[r[0] for r in rows]] + [[r[2 * i + 1] for r in rows] for i in range(ncols)]
    return cols


def interp(ts, ys, t):
    lo, hi = 0, len(ts) - 1
    if t <= ts[0]:
        return ys[0]
    if t >= ts[-1]:
        return ys[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0.0
    return ys[lo] + f * (ys[hi] - ys[lo])


def first_crossing(ts, ys, t_from, t_to):
    """First instant in [t_from, t_to] at which ys rises through 0 (linear between points)."""
    prev = None
    for t, y in zip(ts, ys):
        if t < t_from:
            continue
        if t > t_to:
            break
        if prev is not None and prev[1] < 0 <= y:
            t0, y0 = prev
            return t0 + (t - t0) * (-y0) / (y - y0)
        prev = (t, y)
    return None


def main(argv):
    known_mv, ndec = 0.0, NDEC
    args = list(argv)
    while args:
        a = args.pop(0)
        if a == "--known-mv" and args:
            known_mv = float(args.pop(0))
        elif a == "--decisions" and args:
            ndec = int(args.pop(0))
        else:
            raise BenchError(f"usage: blk_noise.py [--known-mv S] [--decisions N] (not {a!r})")
    d = env("SIGNOFF_DIR")
    hdr_path, net_path = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    hdr = open(hdr_path).read()
    temp_c = header_value(hdr, r"^\s*\.temp\s+([-+0-9.eE]+)", ".temp")
    vdd = float(os.environ.get("SIGNOFF_VDD") or header_value(hdr, r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", "vdd"))
    s = os.environ.get("SIGNOFF_SEED", "").strip()
    seed = SEED_OFFSET + (int(s) if s else 0)
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    sub = comparator_subckt(open(net_path).read())
    devs = devices(sub)
    pair, latch = noise_devices(devs)
    fingers = pair["inp"] + pair["inn"]
    noisy = fingers + latch
    print(f"# sar5_comp from {net_path}: {len(devs)} MOS; input pair found by its nets (gate inp,"
          f" channel x1-tail: {' '.join(x.name for x in pair['inp'])}; gate inn, channel x2-tail:"
          f" {' '.join(x.name for x in pair['inn'])}); latch (gate on one output, the other on its channel):"
          f" {' '.join(x.name for x in latch)}")

    # stage 1
    nodes = ["v(clk)", "v(out)", "v(vdda)", "v(xcmp.x1)", "v(xcmp.x2)", "v(xcmp.tail)", "v(xcmp.outp)",
             "v(xcmp.outn)"]
    qs = ("gm", "gds", "vds", "vdsat", "vth")
    qvecs = [x.vec(q) for x in noisy for q in qs]
    includes = [hdr_path, net_path]
    log1 = run_ngspice(d, "blk_noise_trip", trip_deck(includes, nodes, qvecs, vdd))
    m = re.search(r"^trip_bracket_v (\S+) (\S+) clock (\S+)", log1, re.M)
    m2 = re.search(r"^trip_point_v (\S+) final_clocks (\S+)", log1, re.M)
    if not m or not m2:
        raise BenchError("blk_noise_trip.log: no trip point")
    lo, hi = float(m.group(1)), float(m.group(2))
    vx0, kend = float(m2.group(1)), int(float(m2.group(2)))
    # clocks k1 and k2 ran at vx0: k1 gives the operating point, k2 checks it; k3 and k4 at
    # vx0 +/- WIN_MV, whose slower decision closes the noise window
    k1, k2, k3, k4 = kend - 4, kend - 3, kend - 2, kend - 1
    nclk = kend
    cols = read_wrdata(os.path.join(d, "blk_noise_wave.dat"), len(nodes) + len(qvecs))
    ts = cols[0]
    w = {name: cols[1 + i] for i, name in enumerate(nodes + qvecs)}
    x1, x2, outp, outn = (w[f"v(xcmp.{n})"] for n in ("x1", "x2", "outp", "outn"))
    pm = [x for x in latch if "pfet" in x.model.lower()]
    vth_p = [[abs(v) for v in w[x.vec("vth")]] for x in pm]
    # M3: source x1, gate outn; M4: source x2, gate outp
    ov = [((x1[i] - outn[i]) + (x2[i] - outp[i])) / 2 - (vth_p[0][i] + vth_p[1][i]) / 2 for i in range(len(ts))]

    def sampling(k):
        t = first_crossing(ts, ov, t_edge(k), t_edge(k) + T / 2)
        if t is None:
            raise BenchError(f"clock {k + 1}: the latch's PMOS never reach their threshold")
        return t

    def pair_at(t):
        gm = {side: sum(interp(ts, w[x.vec("gm")], t) for x in pair[side]) for side in pair}
        ratio = min(abs(interp(ts, w[x.vec("vds")], t)) / abs(interp(ts, w[x.vec("vdsat")], t)) for x in fingers)
        return (gm["inp"] + gm["inn"]) / 2, ratio

    ts2, ts3 = sampling(k1), sampling(k2)
    gm2, ratio2 = pair_at(ts2)
    gm3, ratio3 = pair_at(ts3)
    tail = w["v(xcmp.tail)"]
    tail2, tail3 = interp(ts, tail, t_edge(k1)), interp(ts, tail, t_edge(k2))
    residue = max(abs(interp(ts, x1, t_edge(k)) - interp(ts, x2, t_edge(k))) for k in (k1, k2))
    residue = max(residue, max(abs(interp(ts, outp, t_edge(k)) - interp(ts, outn, t_edge(k))) for k in (k1, k2)))
    dx_sample = abs(interp(ts, x1, ts2) - interp(ts, x2, ts2))
    # the noiseless decision in clock 2: the latch outputs part by vdd/2
    part = [abs(outp[i] - outn[i]) - PART * vdd for i in range(len(ts))]
    tdec0 = first_crossing(ts, part, t_edge(k1), t_edge(k1) + T / 2)
    tdw = [first_crossing(ts, part, t_edge(k), t_edge(k) + T / 2) for k in (k3, k4)]
    if tdec0 is None or None in tdw:
        raise BenchError("the latch outputs never part by PART vdd")
    # the window's end, as an instant of clock k1
    tdec = t_edge(k1) + max(t - t_edge(k) for t, k in zip(tdw, (k3, k4)))
    print(f"# stage 1 (noiseless): trip point bracketed in {lo * 1e3:+.4f} .. {hi * 1e3:+.4f} mV in one"
          f" transient of {nclk} clocks, vx0 = {vx0 * 1e3:+.4f} mV; the outputs part by {PART:g} vdd"
          f" {(tdec0 - t_edge(k1)) * 1e9:.3f} ns after cmp_clk's source edge at vx0, at most"
          f" {(tdec - t_edge(k1)) * 1e9:.3f} ns at vx0 +/- {WIN_MV:g} mV")
    print(f"# sampling point: clock 2 {(ts2 - t_edge(k1)) * 1e9:.3f} ns, clock 3 {(ts3 - t_edge(k2)) * 1e9:.3f} ns"
          f" after cmp_clk's source edge; pair gm (a side) {gm2 * 1e6:.2f} / {gm3 * 1e6:.2f} uS, least"
          f" |vds|/vdsat {ratio2:.3f} / {ratio3:.3f}; tail at the edge {tail2:.4f} / {tail3:.4f} V;"
          f" x1 - x2 there {dx_sample * 1e3:.3f} mV; reset residue at the edges (x1 - x2, outp - outn)"
          f" {residue * 1e6:.3f} uV")
    if not ratio2 > 1.0:
        raise BenchError(f"the input pair is not saturated at its sampling point (least |vds|/vdsat"
                         f" {ratio2:.3f}): no figure")

    # stage 2
    kt = KB * (temp_c + 273.15)
    t0 = t_edge(0) - PRE
    DT = round((ts2 - t_edge(k1)) / DT_PART, 12)
    n_win = int(math.ceil(((tdec - t_edge(k1)) + PRE + POST) / DT - 1e-9)) + 1
    sources = []
    if known_mv <= 0:
        # one source a side of the pair (its fingers' densities summed) and one a latch device
        groups = [(f"input pair, gate inp ({' '.join(x.name for x in pair['inp'])})", pair["inp"]),
                  (f"input pair, gate inn ({' '.join(x.name for x in pair['inn'])})", pair["inn"])]
        groups += [(f"latch device {x.name} (gate {x.g})", [x]) for x in latch]
        for label, group in groups:
            amps = []
            for mm in range(n_win):
                tm = t_edge(k1) - PRE + mm * DT
                dens = 0.0
                for x in group:
                    gamma = GAMMA_LONG if lengths(x) >= 0.5 else GAMMA_SHORT
                    gm = abs(interp(ts, w[x.vec("gm")], tm))
                    gds = abs(interp(ts, w[x.vec("gds")], tm))
                    dens += 4 * kt * max(gamma * gm, gds)
                amps.append(math.sqrt(dens / (2 * DT)))
            sources.append((label, group[0].d, group[0].s, amps))
        comp_path = os.path.join(d, "blk_noise_comp.spice")
        with open(comp_path, "w") as f:
            f.write(noise_subckt(sub, sources, n_win, t0, DT))
        inc2, subckt, levels = includes + [comp_path], "sar5_comp_noise", LEVELS
        amax = max(max(a) for *_, a in sources)
        print(f"# stage 2: {len(sources)} noise currents (a side of the pair, {len(fingers)} fingers, gamma 2/3;"
              f" {len(latch)} latch devices, gamma 1) in {n_win} gates {DT * 1e9:.2f} ns apart from"
              f" {PRE * 1e9:.1f} ns before cmp_clk's source edge, at {temp_c:g} C; the largest sigma"
              f" {amax * 1e9:.2f} nA; rndseed {seed}")
    else:
        inc2, subckt = includes, "sar5_comp"
        levels = tuple(known_mv * x for x in LEVELS_KNOWN)
        print(f"# stage 2 (known case): no device noise; {known_mv:g} mV rms in series with inn's source,"
              f" one value a clock; rndseed {seed}")
    run_ngspice(d, "blk_noise_decide", decide_deck(inc2, subckt, vx0, levels, ndec, seed, known_mv * 1e-3))
    oc = read_wrdata(os.path.join(d, "blk_noise_out.dat"), 4)
    tt, vout, vinn, vinp, vdda = oc
    rec = [probit.FIRST_LINE,
           f"# blk_noise at {corner}, mismatch seed {s or 'nominal'}, rndseed {seed}; vx0 {vx0 * 1e3:+.6f} mV",
           f"vdd {vdd:g}", f"decisions {ndec}"]
    worst_dv = 0.0
    for k in range(1, ndec + 1):
        lvl = levels[(k - 1) % len(levels)]
        tr = t_read(k)
        dv = (interp(tt, vinn, t_edge(k)) - interp(tt, vinp, t_edge(k))) - (vx0 + lvl * 1e-3)
        worst_dv = max(worst_dv, abs(dv))
        rec.append(f"{(vx0 * 1e3 + lvl):.6f} {interp(tt, vout, tr):.6f}")
    rec.append("end")
    rpath = os.path.join(d, "blk_noise_record.txt")
    with open(rpath, "w") as f:
        f.write("\n".join(rec) + "\n")
    if known_mv <= 0 and worst_dv > 2e-6:
        raise BenchError(f"the input at a rising edge is {worst_dv * 1e6:.2f} uV off its level: not held")
    figs, table, fit = probit.measure(open(rpath).read())
    print(f"# decisions: {ndec} counted (clocks 2 .. {ndec + 1}; clock 1 a warm-up), levels vx0"
          f" {' '.join(f'{x:+g}' for x in levels)} mV in turn; the input at each rising edge within"
          f" {worst_dv * 1e6:.3f} uV of its level (with the known source: of its level plus that clock's"
          f" value); record {rpath}")
    print(probit.report(figs, table, fit))
    print(f"vtrip0_mv = {vx0 * 1e3:.6f}")
    print(f"t_sample_ns = {(ts2 - t_edge(k1)) * 1e9:.4f}")
    print(f"gm_pair_us = {gm2 * 1e6:.4f}")
    print(f"vds_vdsat_min = {ratio2:.4f}")
    print(f"residue_uv = {residue * 1e6:.4f}")
    me = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# cpu_s ngspice stage 1 {CPU['blk_noise_trip']:.1f}, stage 2 {CPU['blk_noise_decide']:.1f},"
          f" this script {me.ru_utime + me.ru_stime:.1f}")
    print(cost.line(0, 2))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, probit.RecordError, probit.UndefinedError, OSError, ValueError) as exc:
        sys.exit(f"blk_noise.py: {type(exc).__name__}: {exc}")
