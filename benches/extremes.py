#!/usr/bin/env python3
"""Conversions at the ends of sar5's absolute-maximum input: every core device's terminal
voltages, the next in-range conversion, and the references' peak current and charge.

A signoff command bench (benches/targets.toml, `make extremes CORNER=C`, outside CI; records
in runs/extremes.txt). It runs from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set; SIGNOFF_NETLIST holds sar5_core as drawn and extracted (C only), or its
schematic where the configuration gives no layout (benches/coredevs.py reads either).

What is simulated: the whole converter on transistors, sar5_adc with the controller through
d_cosim (benches/search.py's signoff_bench), the sources and loads of benches/stimuli.py and
its transient command (KLU, chgtol 0.5 fC, 5 ns cap). Vin is an ideal piecewise-linear source
through 1 kOhm with 1 ns edges; conversion 0 is a warm-up at mid-scale, conversion m >= 1
converts LEVELS[m - 1], and Vin moves to the next level at 3.25 T into each conversion, while
the input switches are open (the timing of scripts/gen_conv_decks.py's decks). The levels go
from one end of the absolute-maximum input to an in-range level at the far end of the range,
then to the other end and back, so each end is followed by the next in-range conversion after
a step of more than full scale.

It prints, a line each:
  conversion m: vin, code, ideal code (clipped to 0 .. 31), and the references' peak current
    (mA) and net charge drawn from each (pC, positive when the reference sources it) over that
    conversion's eight clocks, through the benches' 50 Ohm;
  terminal: the devices of the extracted sar5_core (MOS and MIM) with the largest voltage
    across a pair of the architecture's rule (section 4, input range; design review R16:
    gate-source, gate-drain, drain-source, and gate-bulk), its largest magnitude over the
    conversions that see Vin only in range (IN_RANGE) and over those that see an end of the
    absolute maximum;
  over at the extremes: each device that the extremes take past RATING_V and past its own
    in-range worst by more than 5 mV;
and the figures
  code_error_max            over every conversion, against the clipped ideal code
  terminal_max_v            the worst device's worst pair of the rule, anywhere
  terminal_in_range_max_v   the same over the in-range conversions alone
  terminal_over_in_range    devices past RATING_V (1.98 V) in range: the switching edges'
                            own overshoot, which no input range changes
  terminal_over_added       devices that the extremes take past RATING_V beyond their in-range
                            worst: the absolute-maximum input holds where this is 0
  junction_max_v            the largest drain-bulk or source-bulk voltage (reverse or forward)
  vrefp_peak_ma, vrefn_peak_ma, vrefp_pc_max, vrefn_pc_max   the worst conversion's figures
Gate-bulk is counted whether or not the channel is on: a stricter reading than the rule's.
It exits non-zero with no figure when the run fails, eoc is low at a reading, or a
measurement is missing.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import stimuli as stim  # noqa: E402
import cost  # noqa: E402
import coredevs as cd  # noqa: E402  (the core's devices, nets and the ngspice run)
from coredevs import BenchError, MIM, node  # noqa: E402

VREFN, LSB, T = stim.VREFN, stim.LSB, stim.T
T0 = 4 * T
TC = 8 * T
RATING_V = 1.98
# the absolute-maximum input's two ends, each followed by an in-range level at the far end of
# the range (code centres); before them the ends of the range itself, after them two more in
# range. Conversion m converts LEVELS[m - 1]; Vin moves on at 3.25 T into conversion m.
VIN_MIN, VIN_MAX = 0.2, 1.38
LEVELS = [VREFN + 0.5 * LSB, VREFN + 31.5 * LSB, VIN_MIN, VREFN + 30.5 * LSB, VIN_MAX,
          VREFN + 0.5 * LSB, VREFN + 16.5 * LSB]
# the conversions (0 is the warm-up) whose eight clocks see Vin only in range: the others see
# an end of the absolute maximum, on the input or in the array
IN_RANGE = (0, 1, 6, 7)
WARMUP = VREFN + 16.5 * LSB
RECORD = "extremes.txt"


def ideal(v):
    return min(31, max(0, int((v - VREFN) // LSB)))


def pairs_of(devs):
    """Every terminal pair of every device, each unordered pair of nets once."""
    pairs = {}
    for name, model, nets in devs:
        names = ("d", "g", "s", "b") if model != MIM else ("top", "bot")
        for a in range(len(nets)):
            for b in range(a + 1, len(nets)):
                if nets[a] == nets[b]:
                    continue
                key = tuple(sorted((nets[a], nets[b])))
                pairs.setdefault(key, []).append((name, names[a] + names[b]))
    return pairs


def deck(bench, pairs):
    nconv = len(LEVELS)
    pts = [f"0 {WARMUP:.9f}"]
    seq = [WARMUP] + LEVELS
    for m in range(1, len(seq)):
        t = T0 + (m - 1) * TC + 3.25 * T
        pts.append(f"{t:.6e} {seq[m - 1]:.9f} {t + 1e-9:.6e} {seq[m]:.9f}")
    nets = sorted({n for k in pairs for n in k})
    saves = " ".join(f"v({node(n)})" for n in nets)
    lines = [f"sar5 extremes: conversions at the ends of the absolute-maximum input ({VIN_MIN} and {VIN_MAX} V)",
             "* Generated by benches/extremes.py at run time.",
             "".join(f".include {p}\n" for p in bench.includes).rstrip("\n"),
             stim.PARAM_T, "", stim.supplies(),
             "* Vin: a warm-up at mid-scale, then one level a conversion, 1 ns edges",
             "vsrc vsrc 0 pwl(", "\n".join("+ " + p for p in pts), "+ )", stim.VIN_R, "",
             stim.digital(), stim.macro(bench.subckt),
             ".control", "set num_threads=1",
             "save v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(vin) v(vdda) i(vrp) i(vrn)",
             f"save {saves}",
             f"let tstop = {T0 + (nconv + 1) * TC:.6e}",
             stim.TRAN.format(tstop="$&tstop"),
             "meas tran vdd find v(vdda) at=1n",
             f'echo "sar5-extremes 1" > {RECORD}']
    for m in range(nconv):
        t1, t2 = T0 + (m + 1) * TC, T0 + (m + 2) * TC
        tr = t1 + 7.5 * T
        lines += [f"meas tran veoc find v(eoc) at={tr:.6e}"]
        lines += [f"meas tran b{k} find v(d{k}) at={tr:.6e}" for k in range(5)]
        lines += [f"meas tran qp integ i(vrp) from={t1:.6e} to={t2:.6e}",
                  f"meas tran qn integ i(vrn) from={t1:.6e} to={t2:.6e}",
                  f"meas tran pmx max i(vrp) from={t1:.6e} to={t2:.6e}",
                  f"meas tran pmn min i(vrp) from={t1:.6e} to={t2:.6e}",
                  f"meas tran nmx max i(vrn) from={t1:.6e} to={t2:.6e}",
                  f"meas tran nmn min i(vrn) from={t1:.6e} to={t2:.6e}",
                  "let code = 16*(b4 gt vdd/2) + 8*(b3 gt vdd/2) + 4*(b2 gt vdd/2) + 2*(b1 gt vdd/2) + (b0 gt vdd/2)",
                  f'echo "reading {m} $&veoc $&code $&qp $&qn $&pmx $&pmn $&nmx $&nmn" >> {RECORD}']
    # a 0/1 mask for each conversion's eight clocks (the warm-up's from t = 0), then for every
    # terminal pair its largest and smallest difference in each
    for w in range(nconv + 1):
        t1, t2 = (0.0 if w == 0 else T0 + w * TC), T0 + (w + 1) * TC
        lines.append(f"let w{w} = (time ge {t1:.6e}) * (time lt {t2:.6e})")
    # and a mask of the settled states: from 2 ns to 0.5 ns before every clock edge, at least
    # 24 ns after the last one, where no switching edge's overshoot remains
    for w in range(nconv + 1):
        t0w = T0 + w * TC
        terms = [f"(time ge {t0w + (h + 1) * T / 2 - 2e-9:.6e}) * (time lt {t0w + (h + 1) * T / 2 - 0.5e-9:.6e})"
                 for h in range(16)]
        lines.append(f"let s{w} = " + " + ".join(terms))
    for i, (a, b) in enumerate(sorted(pairs)):
        lines.append(f"let dv = v({node(a)}) - v({node(b)})")
        outs = []
        for w in range(nconv + 1):
            lines += [f"let x{w} = vecmax(dv*w{w} - 1e3*(1 - w{w}))", f"let y{w} = vecmin(dv*w{w} + 1e3*(1 - w{w}))",
                      f"let p{w} = vecmax(dv*s{w} - 1e3*(1 - s{w}))", f"let q{w} = vecmin(dv*s{w} + 1e3*(1 - s{w}))"]
            outs.append(f"$&x{w} $&y{w} $&p{w} $&q{w}")
        lines.append(f'echo "pair {i} {" ".join(outs)}" >> {RECORD}')
    lines += [cost.DECK_SHELL % (nconv + 1, 1), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, pairs):
    """The record: the readings (a line a conversion) and, for each device and each of its
    terminal pairs, the largest magnitude over the in-range conversions and over the others."""
    readings, worst = {}, {}
    order = sorted(pairs)
    nwin = len(LEVELS) + 1
    lines = text.splitlines()
    if not lines or lines[0] != "sar5-extremes 1":
        raise BenchError("the record has no header")
    seen = set()
    for line in lines[1:]:
        f = line.split()
        if f[:1] == ["reading"] and len(f) == 10:
            readings[int(f[1])] = [float(x) for x in f[2:]]
        elif f[:1] == ["pair"] and len(f) == 2 + 4 * nwin:
            i = int(f[1])
            vals = [float(x) for x in f[2:]]
            mag = [max(abs(vals[4 * w]), abs(vals[4 * w + 1])) for w in range(nwin)]
            settled = [max(abs(vals[4 * w + 2]), abs(vals[4 * w + 3])) for w in range(nwin)]
            if max(mag + settled) > 100:
                raise BenchError(f"pair {i}: a window held no time point")
            seen.add(i)
            ext_w = [w for w in range(nwin) if w not in IN_RANGE]
            fig = (max(mag[w] for w in IN_RANGE), max(mag[w] for w in ext_w),
                   max(settled[w] for w in IN_RANGE), max(settled[w] for w in ext_w))
            for dev, what in pairs[order[i]]:
                worst.setdefault(dev, {})[what] = (fig, order[i])
        else:
            raise BenchError(f"unparsed line: {line}")
    if seen != set(range(len(order))):
        raise BenchError(f"{len(seen)} terminal pairs read of {len(order)}")
    if sorted(readings) != list(range(len(LEVELS))):
        raise BenchError(f"readings of conversions {sorted(readings)}, not {len(LEVELS)}")
    if len({d for k in pairs for d, _ in pairs[k]}) != len(worst):
        raise BenchError("a device's terminal pairs were not all read")
    return readings, worst


# the architecture's rule (section 4, input range; design review R16): gate-source,
# gate-drain and drain-source within the rating, gate-bulk within it where the channel is
# off; the junctions (drain-bulk, source-bulk) against the kit's junction rating
RULE = ("dg", "ds", "gs")
GATE_BULK = ("gb",)


def rule_pairs(pairs_of_dev, kinds):
    return {k: v for k, v in pairs_of_dev.items() if k in kinds}


def main():
    try:
        bench, devs = cd.converter("extremes.py")
        pairs = pairs_of(devs)
        cd.run_deck(bench, "extremes", deck(bench, pairs))
        rec = os.path.join(bench.run_dir, RECORD)
        if not os.path.exists(rec):
            raise BenchError(f"no record {rec}")
        readings, worst = parse(open(rec).read(), pairs)
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"# simulated: sar5_adc (cosim) on transistors at {corner}, sar5_core {cd.drawn(devs)} "
              f"({sum(1 for d in devs if d[1] != MIM)} MOS, {sum(1 for d in devs if d[1] == MIM)} MIM),"
              f" {len(LEVELS)} conversions after a warm-up; vrefp and vrefn through 50 Ohm")
        cerr, pkp, pkn, qpm, qnm = 0, 0.0, 0.0, 0.0, 0.0
        for m, v in enumerate(LEVELS):
            veoc, code, qp, qn, pmx, pmn, nmx, nmn = readings[m]
            if veoc < bench.vdd / 2:
                raise BenchError(f"eoc low at conversion {m + 1}'s reading")
            code = int(round(code))
            err = abs(code - ideal(v))
            cerr = max(cerr, err)
            # ngspice's source current flows into its + terminal: a reference that sources
            # charge reads negative
            ip, inn = max(abs(pmx), abs(pmn)) * 1e3, max(abs(nmx), abs(nmn)) * 1e3
            pkp, pkn = max(pkp, ip), max(pkn, inn)
            qpm, qnm = max(qpm, abs(qp) * 1e12), max(qnm, abs(qn) * 1e12)
            print(f"conversion {m + 1}: vin {v:.6f} V, code {code}, ideal {ideal(v)}; vrefp peak {ip:.3f} mA,"
                  f" charge {-qp * 1e12:+.4f} pC; vrefn peak {inn:.3f} mA, charge {-qn * 1e12:+.4f} pC")
        # each device's worst terminal pair of the rule: (in range, extremes) at any instant,
        # and in the settled states
        rows = []
        for dev, prs in worst.items():
            r = rule_pairs(prs, RULE + GATE_BULK) or prs       # a MIM: its one pair
            for kind, (fig, (a, b)) in r.items():
                rows.append((fig, dev, kind, a, b))
        def worst_of(k):
            best = {}
            for fig, dev, kind, a, b in rows:
                if dev not in best or fig[k] > best[dev][0][k]:
                    best[dev] = (fig, dev, kind, a, b)
            return sorted(best.values(), key=lambda r: -r[0][k])
        for k, what in ((3, "settled, at the extremes"), (1, "any instant, at the extremes")):
            for fig, dev, kind, a, b in worst_of(k)[:6]:
                print(f"terminal {dev} ({what}): {kind} {a} - {b}: settled {fig[2]:.4f} V in range,"
                      f" {fig[3]:.4f} V at the extremes; any instant {fig[0]:.4f} / {fig[1]:.4f} V")
        junction = max(max(v[0]) for prs in worst.values() for k, v in prs.items() if k in ("db", "sb"))
        # a device that the extremes take past the rating where the in-range conversions do not
        # (0.5 mV above it: a node at a rail reads the rail to within rounding)
        lim = RATING_V + 0.5e-3
        settled_added = [r for r in rows if r[0][3] > lim and r[0][2] <= lim]
        edge_added = [r for r in rows if r[0][1] > lim and r[0][0] <= lim]
        for what, sel, k in (("settled", settled_added, 3), ("at any instant", edge_added, 1)):
            for fig, dev, kind, a, b in sorted(sel, key=lambda r: -r[0][k])[:12]:
                print(f"over at the extremes alone, {what}: {dev} {kind} {a} - {b}: {fig[k]:.4f} V"
                      f" (in range {fig[k - 1]:.4f} V)")
        print(f"code_error_max = {cerr}")
        print(f"settled_max_v = {max(r[0][3] for r in rows):.4f}")
        print(f"settled_in_range_max_v = {max(r[0][2] for r in rows):.4f}")
        print(f"settled_over_in_range = {len({r[1] for r in rows if r[0][2] > lim})}")
        print(f"settled_over_added = {len({r[1] for r in settled_added})}")
        print(f"edge_max_v = {max(r[0][1] for r in rows):.4f}")
        print(f"edge_in_range_max_v = {max(r[0][0] for r in rows):.4f}")
        print(f"edge_over_in_range = {len({r[1] for r in rows if r[0][0] > lim})}")
        print(f"edge_over_added = {len({r[1] for r in edge_added})}")
        print(f"junction_max_v = {junction:.4f}")
        print(f"vrefp_peak_ma = {pkp:.4f}")
        print(f"vrefn_peak_ma = {pkn:.4f}")
        print(f"vrefp_pc_max = {qpm:.4f}")
        print(f"vrefn_pc_max = {qnm:.4f}")
        print(cost.line(len(LEVELS) + 1, 0))
    except Exception as exc:   # any failure voids the run: no figure, exit non-zero
        sys.exit(f"extremes.py: {type(exc).__name__}: {exc}")


if __name__ == "__main__":
    main()
