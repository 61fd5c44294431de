#!/usr/bin/env python3
"""The device-voltage bench: every core device's terminal voltages over a full-scale sine and
at both ends of the absolute-maximum input, judged by the rule of design review R16
(architecture section 4, input range).

A signoff command bench (benches/targets.toml, `make devices CORNER=C`, outside CI; records in
runs/devices.txt). It runs from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set; sar5_core is the one SIGNOFF_NETLIST holds, drawn and extracted where the
configuration gives its layout, else its schematic over the leaf cells (either is read
through its hierarchy, benches/coredevs.py).

What is simulated: the whole converter on transistors, sar5_adc with the controller through
d_cosim (benches/search.py's signoff_bench), the sources and loads of benches/stimuli.py and
its transient command (KLU, chgtol 0.5 fC, 5 ns cap). Vin is an ideal source through 1 kOhm:
  conversions 0 .. NSINE    a full-scale sine, 0.6 .. 1.2 V, at FSIN = 5/12 of the sample
                            rate (1 MHz, inside the band), phased so that conversion m >= 1
                            samples it (trk_top's fall, 1.5 T into the conversion) at
                            90 + 150 (m - 1) degrees: twelve phases 30 degrees apart, both
                            peaks among them; conversion 0 is the warm-up
  then ENDS, one a conversion   the absolute-maximum input's low end (0.2 V), an in-range level
                            at the far end of the range, its high end (1.38 V), an in-range
                            level at the low end: each end followed by an in-range conversion
                            after a step of more than full scale. Vin moves to each at 3.25 T
                            into the conversion before, while the input switches are open, with
                            1 ns edges (the sine is faded out over the same nanosecond)
ngspice saves every core net and every MOS device's own threshold vth (but where gate-bulk is
fixed: the gate on the bulk's net or both on rails), and writes them to a binary raw file in
the run folder (64 MB on the schematic core), which tools/stress.py measures. The codes
are read from d[4:0] at 7.5 T into each conversion.

It prints, a line each:
  conversion m: the sample (the source's value at the sampling instant), code, ideal code
  device NAME MODEL: for each MOS, the magnitudes of gate-source, gate-drain and drain-source
    (settled / any instant, in V), its longest excursion over the rating (pair, length, peak,
    start), gate-bulk's worst (any instant / settled) and the channel's state whenever
    gate-bulk was over the rating ("never over", "on whenever over", "off while over" with
    the peak and the longest such time, or "over, channel not read" where vth was not saved),
    and its junctions' worst reverse and forward bias; for each MIM capacitor its top-bottom
    magnitude likewise
  kit output PORT: for reference, how far and how long the kit's buffers in sar5_adc that
    drive the core's logic ports take them past a rail (the same 0.5 mV allowance): the
    switching edges' overshoot of the kit's own cells at this corner
  well NET: each n-well not on vdda (a PMOS's bulk on an inner net), its worst reverse and
    forward bias to the substrate
  closest: the devices nearest the rule, settled, at any instant, by excursion length, by tail
    length (the judged one) and by
    gate-bulk with the channel off
and, with no breach, the figures
  code_error_max            over every conversion, against the clipped ideal code (the run is
                            void, no figure, where a code is more than 1 off)
  settled_max_v             the worst gate-source, gate-drain, drain-source or MIM magnitude in
                            a settled window
  any_max_v                 the same at any instant (the switching edges' overshoot)
  longest_excursion_ns      the longest excursion of those over the rating
  longest_tail_ns           the longest of those more than 19.8 mV over it (the judged one)
  gate_bulk_max_v           the worst gate-bulk magnitude, channel on or off
  gate_bulk_off_max_v       the worst gate-bulk magnitude with the channel off (settled)
  junction_reverse_max_v    the worst drain-bulk or source-bulk reverse bias
  well_reverse_max_v        the worst reverse bias of an n-well off vdda to the substrate
  breaches                  0

A breach (tools/stress.py states each measure):
  - gate-source, gate-drain, drain-source or a MIM capacitor's plates over 1.98 V (+ 0.5 mV
    for rounding at a rail) in a settled window, or more than 19.8 mV (1 % of the rating)
    over it for longer than 1 ns at once (tools/stress.py, TAIL_V: a net that a kit cell drives
    to a rail is pushed past it by about that much for nanoseconds by its loads' edges);
  - gate-bulk over the same with the channel off, settled or by more than 19.8 mV for longer
    than 1 ns at once (where vth was not saved, the channel counts as off);
  - a junction's or a well's reverse bias above JUNCTION_RATING_V at any instant.
On any breach the bench prints every device line and the breach list, no figure, and exits
non-zero; it also exits non-zero with no figure when the run fails, eoc is low or a bit is no
clear level at a reading, a code is more than 1 off, or a vector is missing.

Junction rating: 5.5 V, for the diffusions and the wells alike. The kit names the junctions
of its 1.8 V devices' diffusions sky130_fd_pr__diode_pw2nd_05v5 (n+ in p-well) and
sky130_fd_pr__diode_pd2nw_05v5 (p+ in n-well), the 05v5 of each name being the kit's voltage
class, 5.5 V; their models break down at 11.7 and 12.69 V (bv in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_*_05v5.model.spice, as the
MOS models' own bvs: 11.7 V nfet_01v8, 11.9 V nfet_01v8_lvt, 12.69 V pfet_01v8 and _lvt), and
the n-well to p-substrate diode (sky130_fd_pr__model__parasitic__diode_ps2nw,
libs.tech/ngspice/parasitics) at 16.848 V. The class, not the breakdown, is the rating.
"""
import math
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import stimuli as stim  # noqa: E402
import search  # noqa: E402  (the converter as signoff gives it, with the controller linked)
import cost  # noqa: E402
import coredevs as cd  # noqa: E402
import stress  # noqa: E402

VREFN, VREFP, LSB, T = stim.VREFN, stim.VREFP, stim.LSB, stim.T
T0 = 4 * T              # c0 of conversion 0
TC = 8 * T
T_SAMPLE = 1.5 * T      # trk_top falls, into each conversion
T_STEP = 3.25 * T       # Vin's step to the next conversion's level, the input switches open
T_READ = 7.5 * T        # d valid and eoc high from 7 T
NSINE = 12
FSIN = 5 / (12 * TC)    # 5 periods in 12 conversions: 1 MHz
MID, AMP = (VREFP + VREFN) / 2, (VREFP - VREFN) / 2
# the sine's phase at t = 0, so that conversion 1 samples its peak
PHI0 = math.pi / 2 - 2 * math.pi * FSIN * (T0 + TC + T_SAMPLE)
VIN_MIN, VIN_MAX = 0.2, 1.38
ENDS = [VIN_MIN, VREFN + 30.5 * LSB, VIN_MAX, VREFN + 0.5 * LSB]
CONVERSIONS = 1 + NSINE + len(ENDS)
JUNCTION_RATING_V = 5.5
RAW = "devices.raw"
# the core's ports that kit buffers of sar5_adc drive (src/sar5_adc_cosim.spice)
KIT_DRIVEN = ("trk_top", "trk_in", "s4", "s3", "s2", "s1", "s0", "cmp_clk")


class BenchError(cd.BenchError):
    pass


def ideal(v):
    return min(31, max(0, int((v - VREFN) // LSB)))


def sine(t):
    return MID + AMP * math.sin(2 * math.pi * FSIN * t + PHI0)


def plan():
    """Each converted conversion (1 .. CONVERSIONS - 1): (sample, ideal code)."""
    out = []
    for m in range(1, CONVERSIONS):
        v = sine(T0 + m * TC + T_SAMPLE) if m <= NSINE else ENDS[m - NSINE - 1]
        out.append((v, ideal(v)))
    return out


def vth_devices(devs):
    """The MOS devices whose gate-bulk voltage can pass the rating: every one but those with
    the gate on the bulk's net or both on rails. A logic net passes a rail by millivolts at
    its edges, so no other gate can be ruled out from the netlist."""
    return {name for name, m, (d, g, s, b) in ((n, m, ns) for n, m, ns in devs if m != cd.MIM)
            if g != b and not (g in cd.RAILS and b in cd.RAILS)}


def vth_vector(name, model):
    return f"@{cd.device_path(name, model)}[vth]"


def deck(bench, devs, with_vth):
    t_end = T0 + NSINE * TC + T_STEP            # the sine fades out, Vin steps to ENDS[0]
    pts = [f"0 {MID:.9f}"]
    seq = [MID] + ENDS
    for k in range(len(ENDS)):
        t = t_end + k * TC
        pts.append(f"{t:.6e} {seq[k]:.9f} {t + 1e-9:.6e} {seq[k + 1]:.9f}")
    nets = sorted({n for _, _, ns in devs for n in ns} | {"vss", "vdda"} | set(KIT_DRIVEN))
    saves = [f"v({cd.node(n)})" for n in nets]
    vths = [vth_vector(name, m) for name, m, _ in devs if name in with_vth]
    chunk = lambda xs: ["save " + " ".join(xs[i:i + 20]) for i in range(0, len(xs), 20)]
    lines = [f"sar5 devices: every core device's terminal voltages over a full-scale sine and at {VIN_MIN} and {VIN_MAX} V",
             "* Generated by benches/devices.py at run time.",
             "".join(f".include {p}\n" for p in bench.includes).rstrip("\n"),
             stim.PARAM_T, "", stim.supplies(),
             f"* Vin: the sine ({FSIN / 1e6:.4f} MHz, {VREFN} .. {VREFP} V) to {t_end * 1e9:.3f} ns, faded out over 1 ns",
             "* while lev steps to the first end; then one level a conversion, 1 ns edges",
             "vlev lev 0 pwl(", "\n".join("+ " + p for p in pts), "+ )",
             f"vwin win 0 pwl(0 1 {t_end:.6e} 1 {t_end + 1e-9:.6e} 0)",
             f"bsrc vsrc 0 v = v(lev) + v(win) * {AMP:.9f} * sin({2 * math.pi * FSIN:.9e} * time + {PHI0:.9f})",
             stim.VIN_R, "", stim.digital(), stim.macro(bench.subckt),
             ".control", "set num_threads=1", "set filetype=binary",
             "save v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(vin) v(vsrc)"]
    lines += chunk(saves) + chunk(vths)
    lines += [stim.TRAN.format(tstop=f"{T0 + CONVERSIONS * TC:.6e}"), f"write {RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(raw, vdd):
    """The code of each converted conversion, from d[4:0] at its reading."""
    t = stress.column(raw, "time")
    cols = {k: stress.column(raw, f"v(d{k})") for k in range(5)}
    eoc = stress.column(raw, "v(eoc)")
    codes = []
    for m in range(1, CONVERSIONS):
        tr = T0 + m * TC + T_READ
        if not t[0] <= tr <= t[-1]:
            raise BenchError(f"conversion {m}'s reading at {tr:.4e} s lies outside the record")
        if np.interp(tr, t, eoc) < vdd / 2:
            raise BenchError(f"eoc low at conversion {m}'s reading")
        code = 0
        for k in range(5):
            b = float(np.interp(tr, t, cols[k]))
            if 0.2 * vdd < b < 0.8 * vdd:
                raise BenchError(f"d{k} at {b:.3f} V at conversion {m}'s reading")
            code += (b > vdd / 2) << k
        codes.append(code)
    return codes


class Device:
    def __init__(self, name, model):
        self.name, self.model = name, model
        self.pairs = {}             # name -> stress.Pair
        self.gb = self.gb_off = None
        self.vth_read = False
        self.jrev = self.jfwd = 0.0


def measure(raw, devs, with_vth, half=T / 2):
    """Every device's figures from a raw record: [Device], {well net: (reverse, forward)}."""
    t = stress.column(raw, "time")
    settled = stress.settled_mask(t, half)
    nets = sorted({n for _, _, ns in devs for n in ns} | {"vss"})
    v = {n: stress.column(raw, f"v({cd.node(n)})") for n in nets}
    out = []
    for name, model, ns in devs:
        dev = Device(name, model)
        out.append(dev)
        if model == cd.MIM:
            a, b = (v[n] for n in ns)
            dev.pairs["tb"] = stress.pair_figures(t, np.abs(a - b), settled)
            continue
        d, g, s, b = (v[n] for n in ns)
        for what, x, y in (("gs", g, s), ("gd", g, d), ("ds", d, s)):
            dev.pairs[what] = stress.pair_figures(t, np.abs(x - y), settled)
        gb = np.abs(g - b)
        kind = "n" if "nfet" in model else "p"
        if name in with_vth:
            vth = stress.column(raw, f"v({vth_vector(name, model)})")
            on = stress.channel_on(kind, d, g, s, vth)
            dev.vth_read = True
        else:
            on = np.zeros(len(t), dtype=bool)
        dev.gb = stress.pair_figures(t, gb, settled)
        dev.gb_off = stress.pair_figures(t, np.where(on, 0.0, gb), settled)
        rev = (d - b, s - b) if kind == "n" else (b - d, b - s)
        dev.jrev = max(float(x.max()) for x in rev)
        dev.jfwd = max(float((-x).max()) for x in rev)
    wells = {}
    for name, model, ns in devs:
        if model != cd.MIM and "pfet" in model and ns[3] != "vdda" and ns[3] not in wells:
            x = v[ns[3]] - v["vss"]
            wells[ns[3]] = (float(x.max()), float((-x).max()))
    return out, wells


def kit_outputs(raw, half=T / 2):
    """The kit's own edges for reference: the buffers of sar5_adc that drive the core's logic
    ports, each port's longest excursion past vdda or below vss (the same 0.5 mV allowance):
    [(port, Pair)]."""
    t = stress.column(raw, "time")
    settled = stress.settled_mask(t, half)
    vdd, vss = stress.column(raw, f"v({cd.node('vdda')})"), stress.column(raw, f"v({cd.node('vss')})")
    out = []
    for port in KIT_DRIVEN:
        x = stress.column(raw, f"v({cd.node(port)})")
        past = np.maximum(x - vdd, vss - x) + stress.LIMIT_V       # the pair that a rail-to-rail device sees
        out.append((port, stress.pair_figures(t, past, settled)))
    return out


def judge(devices, wells):
    """The breaches, a line each."""
    out = []
    for dev in devices:
        for what, fig in dev.pairs.items():
            out += stress.breaches(dev.name, what, fig)
        if dev.gb_off is not None:
            state = "channel off" if dev.vth_read else "channel state not read"
            out += stress.breaches(dev.name, f"gb ({state})", dev.gb_off)
        if dev.jrev > JUNCTION_RATING_V:
            out.append(f"{dev.name} junction: {dev.jrev:.4f} V reverse (rating {JUNCTION_RATING_V} V)")
    for net, (rev, _) in wells.items():
        if rev > JUNCTION_RATING_V:
            out.append(f"well {net}: {rev:.4f} V reverse to the substrate (rating {JUNCTION_RATING_V} V)")
    return out


def over_state(dev, lim=stress.LIMIT_V + stress.ALLOW_V):
    if dev.gb.any <= lim:
        return "never over"
    if not dev.vth_read:
        return "over, channel not read"
    if dev.gb_off.any <= lim:
        return "on whenever over"
    return f"off while over: peak {dev.gb_off.any:.4f} V, longest {dev.gb_off.longest_s * 1e9:.3f} ns"


def device_line(dev):
    short = dev.model.replace("sky130_fd_pr__", "")
    pr = " ".join(f"{w} {f.settled:.4f}/{f.any:.4f}" for w, f in dev.pairs.items())
    w, f = max(dev.pairs.items(), key=lambda kv: kv[1].longest_s)
    exc = (f"longest over {w} {f.longest_s * 1e9:.3f} ns peak {f.peak:.4f} from {f.at * 1e9:.1f} ns"
           if f.longest_s > 0 else "never over")
    if dev.gb is None:
        return f"device {dev.name} {short}: {pr} V; {exc}"
    return (f"device {dev.name} {short}: {pr} V; {exc}; gb {dev.gb.any:.4f}/{dev.gb.settled:.4f} V"
            f" ({over_state(dev)}); junction reverse {dev.jrev:.4f} forward {dev.jfwd:.4f} V")


def closest(devices, key, n=8):
    return sorted(devices, key=key, reverse=True)[:n]


def main():
    try:
        bench, devs = cd.converter("devices.py")
        with_vth = vth_devices(devs)
        cd.run_deck(bench, "devices", deck(bench, devs, with_vth))
        raw = stress.read_raw(os.path.join(bench.run_dir, RAW))
        codes = readings(raw, bench.vdd)
        devices, wells = measure(raw, devs, with_vth)
        nmos = sum(1 for d in devs if d[1] != cd.MIM)
        print(f"# simulated: sar5_adc (cosim) on transistors at {os.environ.get('SIGNOFF_CORNER', '?')},"
              f" sar5_core {cd.drawn(devs)} ({nmos} MOS, {len(devs) - nmos} MIM; vth saved for {len(with_vth)}),"
              f" {CONVERSIONS - 1} conversions after a warm-up: {NSINE} of a {FSIN / 1e6:.4f} MHz sine"
              f" ({VREFN} .. {VREFP} V), then {', '.join(f'{v:g}' for v in ENDS)} V;"
              f" {len(raw.data)} time points")
        print(f"# rule: {stress.LIMIT_V} V (+ {stress.ALLOW_V * 1e3:g} mV at a rail) settled, and"
              f" + {stress.TAIL_V * 1e3:.1f} mV for excursions over {stress.EXCURSION_S * 1e9:g} ns;"
              f" junctions {JUNCTION_RATING_V} V;"
              " pairs settled/any instant")
        cerr = 0
        for m, ((v, idl), code) in enumerate(zip(plan(), codes), start=1):
            cerr = max(cerr, abs(code - idl))
            print(f"conversion {m}: vin {v:.6f} V, code {code}, ideal {idl}")
        if cerr > 1:
            raise BenchError(f"a code {cerr} off its ideal: the converter did not convert")
        for dev in devices:
            print(device_line(dev))
        for port, f in kit_outputs(raw):
            print(f"kit output {port} (a kit buffer of sar5_adc, for reference): past a rail by up to"
                  f" {(f.any - stress.LIMIT_V) * 1e3:.2f} mV, longest {f.longest_s * 1e9:.3f} ns"
                  + (f" from {f.at * 1e9:.1f} ns, peak {(f.peak - stress.LIMIT_V) * 1e3:.2f} mV" if f.longest_s else ""))
        for net, (rev, fwd) in sorted(wells.items()):
            users = " ".join(n for n, m, ns in devs if m != cd.MIM and ns[3] == net)
            print(f"well {net} ({users}): reverse {rev:.4f} forward {fwd:.4f} V to the substrate")
        pairs = [(dev, w, f) for dev in devices for w, f in dev.pairs.items()]
        mos = [d for d in devices if d.gb is not None]
        for what, rows in (
                ("settled", [f"{d.name} {w} {f.settled:.4f} V" for d, w, f in
                             sorted(pairs, key=lambda p: -p[2].settled)[:8]]),
                ("any instant", [f"{d.name} {w} {f.any:.4f} V" for d, w, f in
                                 sorted(pairs, key=lambda p: -p[2].any)[:8]]),
                ("excursion", [f"{d.name} {w} {f.longest_s * 1e9:.3f} ns peak {f.peak:.4f} V from {f.at * 1e9:.1f} ns"
                               for d, w, f in
                               sorted(pairs, key=lambda p: -p[2].longest_s)[:8] if f.longest_s > 0]),
                ("tail", [f"{d.name} {w} {f.tail_s * 1e9:.3f} ns peak {f.tail_peak:.4f} V from {f.tail_at * 1e9:.1f} ns"
                          for d, w, f in
                          sorted(pairs + [(d, "gb (channel off)", d.gb_off) for d in mos],
                                 key=lambda p: -p[2].tail_s)[:8] if f.tail_s > 0]),
                ("gate-bulk", [f"{d.name} {d.gb.any:.4f} V ({over_state(d)})" for d in
                               closest(mos, lambda d: d.gb.any)]),
                ("gate-bulk, channel off", [f"{d.name} {d.gb_off.settled:.4f} V settled, {d.gb_off.any:.4f} V any"
                                            for d in closest(mos, lambda d: d.gb_off.settled)]),
                ("junction", [f"{d.name} {d.jrev:.4f} V" for d in closest(mos, lambda d: d.jrev, 4)])):
            for r in rows:
                print(f"closest, {what}: {r}")
        bad = judge(devices, wells)
        if bad:
            for b in bad:
                print(f"breach: {b}")
            print(cost.line(CONVERSIONS, 0))
            sys.exit(f"devices.py: {len(bad)} breaches of the rule of design review R16")
        print(f"code_error_max = {cerr}")
        print(f"settled_max_v = {max(f.settled for _, _, f in pairs):.4f}")
        print(f"any_max_v = {max(f.any for _, _, f in pairs):.4f}")
        print(f"longest_excursion_ns = {max(f.longest_s for _, _, f in pairs) * 1e9:.3f}")
        print(f"longest_tail_ns = {max(f.tail_s for _, _, f in pairs) * 1e9:.3f}")
        print(f"gate_bulk_max_v = {max(d.gb.any for d in mos):.4f}")
        print(f"gate_bulk_off_max_v = {max(d.gb_off.settled for d in mos):.4f}")
        print(f"junction_reverse_max_v = {max(d.jrev for d in mos):.4f}")
        if wells:
            print(f"well_reverse_max_v = {max(r for r, _ in wells.values()):.4f}")
        else:
            print("# no n-well off vdda: no well figure")
        print("breaches = 0")
        print(cost.line(CONVERSIONS, 0))
    except (cd.BenchError, stress.StressError, search.SearchError, OSError) as exc:
        sys.exit(f"devices.py: {type(exc).__name__}: {exc}")


if __name__ == "__main__":
    main()
