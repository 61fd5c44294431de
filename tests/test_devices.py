"""Known cases for the device-voltage bench's measurement: tools/stress.py, and the
device figures, breaches, readings and netlist reading of benches/devices.py and
benches/coredevs.py.

Each case states the figures it must give; the values are picked so that a factor of 2, a
swapped sign or a swapped comparison changes the answer, and every worst is tried with the
larger value first and last.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]
import stress  # noqa: E402
import coredevs as cd  # noqa: E402
import devices as dv  # noqa: E402

NS = 1e-9
LIM = stress.LIMIT_V + stress.ALLOW_V


# ---- raw files

def write_raw(path, names, rows, flags="real", npoints=None, cut=0):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if npoints is None else npoints}",
            "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data[:len(data) - cut])


def test_raw_reads_back(tmp_path):
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(a)", "v(@m.x1.mn[vth])"], [[0, 1.0, 0.4], [1e-9, 2.5, 0.5], [2e-9, -0.25, 0.6]])
    raw = stress.read_raw(p)
    assert raw.names == ["time", "v(a)", "v(@m.x1.mn[vth])"]
    assert list(stress.column(raw, "v(a)")) == [1.0, 2.5, -0.25]
    assert list(stress.column(raw, "V(@M.X1.MN[VTH])")) == [0.4, 0.5, 0.6]


@pytest.mark.parametrize("case", ["missing", "truncated", "points", "flags", "name", "time", "nan"])
def test_raw_garbled_fails(tmp_path, case):
    p = tmp_path / "a.raw"
    rows = [[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    if case == "missing":
        p = tmp_path / "none.raw"
    elif case == "truncated":
        write_raw(p, ["time", "v(a)"], rows, cut=8)
    elif case == "points":
        write_raw(p, ["time", "v(a)"], rows, npoints=4)
    elif case == "flags":
        write_raw(p, ["time", "v(a)"], rows, flags="complex")
    elif case == "time":
        write_raw(p, ["time", "v(a)"], [[0, 1.0], [2e-9, 2.0], [1e-9, 3.0]])
    else:
        write_raw(p, ["time", "v(a)"], rows if case == "name" else [[0, 1.0], [1e-9, float("nan")], [2e-9, 3.0]])
    with pytest.raises(stress.StressError):
        raw = stress.read_raw(p)
        stress.column(raw, "v(b)" if case == "name" else "v(a)")


# ---- excursions and pair figures

def test_excursion_of_a_triangle():
    # 1.9 V rising to 2.1 V at 2 ns and back by 4 ns: over 1.98 V from 0.8 to 3.2 ns
    t = np.linspace(0, 4 * NS, 41)
    x = 2.1 - 0.1 * np.abs(t - 2 * NS) / NS
    (e,) = stress.excursions(t, x, 1.98)
    assert e[0] == pytest.approx(0.8 * NS, abs=1e-15)
    assert e[1] == pytest.approx(3.2 * NS, abs=1e-15)
    assert e[2] == pytest.approx(2.1)


def test_excursion_between_samples_is_interpolated():
    # two points straddle the limit on each side: 1.9 at 0, 2.0 at 1 ns, 2.0 at 2 ns, 1.9 at 3 ns
    t = np.array([0, 1, 2, 3]) * NS
    (e,) = stress.excursions(t, np.array([1.9, 2.0, 2.0, 1.9]), 1.98)
    assert e[1] - e[0] == pytest.approx(1.4 * NS)


def test_excursions_at_the_record_ends():
    t = np.array([0, 1, 2, 3, 4]) * NS
    ex = stress.excursions(t, np.array([2.5, 1.0, 1.0, 1.0, 2.5]), 2.0)
    assert ex[0][0] == 0 and ex[0][1] == pytest.approx(1 / 3 * NS)
    assert ex[1][1] == 4 * NS and ex[1][0] == pytest.approx((4 - 1 / 3) * NS)


@pytest.mark.parametrize("long_first", [True, False])
def test_longest_excursion_and_its_peak(long_first):
    # a 3 ns plateau at 1.99 V and a 0.05 ns spike to 2.2 V, in both orders
    t = np.arange(0, 40.001, 0.01) * NS
    x = np.full_like(t, 1.8)
    a, b = (5, 25) if long_first else (25, 5)
    x[(t >= a * NS) & (t <= (a + 3) * NS)] = 1.99
    x[np.abs(t - b * NS) < 0.03 * NS] = 2.2
    settled = np.zeros(len(t), dtype=bool)
    settled[:10] = True
    fig = stress.pair_figures(t, x, settled)
    assert fig.any == pytest.approx(2.2)
    assert fig.settled == pytest.approx(1.8)
    assert fig.longest_s == pytest.approx(3.01 * NS, abs=0.02 * NS)
    assert fig.peak == pytest.approx(1.99)


def test_settled_windows():
    half = 26 * NS
    t = np.array([0, 23.9, 24.0, 25.0, 25.49, 25.5, 26.0, 50.0, 51.6]) * NS
    assert list(stress.settled_mask(t, half)) == [False, False, True, True, True, False, False, True, False]


def test_breaches_at_the_allowance_and_the_excursion_length():
    ok = stress.Pair(2.3, LIM - 1e-5, 3 * NS, 1.99, 5 * NS, 0.9 * NS, 2.3, 5 * NS)
    assert stress.breaches("d", "ds", ok) == []
    assert len(stress.breaches("d", "ds", ok._replace(settled=LIM + 1e-5))) == 1
    assert len(stress.breaches("d", "ds", ok._replace(tail_s=1.1 * NS))) == 1
    assert len(stress.breaches("d", "ds", ok._replace(settled=2.0, tail_s=2 * NS))) == 2


@pytest.mark.parametrize("long_first", [True, False])
def test_tail_allowance(long_first):
    # a 3 ns plateau 10 mV past the rating (within the 19.8 mV tail allowance: no breach) and a
    # 2 ns plateau 25 mV past it (a breach), in both orders; a 0.5 ns spike 200 mV past it is
    # an edge and no breach
    t = np.arange(0, 60.001, 0.01) * NS
    x = np.full_like(t, 1.8)
    a, b = (5, 25) if long_first else (25, 5)
    x[(t >= a * NS) & (t <= (a + 3) * NS)] = stress.LIMIT_V + 0.010
    x[(t >= b * NS) & (t <= (b + 2) * NS)] = stress.LIMIT_V + 0.025
    x[(t >= 45 * NS) & (t <= 45.5 * NS)] = stress.LIMIT_V + 0.2
    settled = np.zeros(len(t), dtype=bool)
    settled[:10] = True
    fig = stress.pair_figures(t, x, settled)
    assert fig.longest_s == pytest.approx(3.01 * NS, abs=0.02 * NS)
    assert fig.tail_s == pytest.approx(2.01 * NS, abs=0.02 * NS)
    assert fig.tail_peak == pytest.approx(stress.LIMIT_V + 0.025)
    assert fig.tail_at == pytest.approx(b * NS, abs=0.02 * NS)
    assert len(stress.breaches("d", "ds", fig)) == 1
    # the 25 mV plateau cut to 0.8 ns: an edge, no breach
    x[(t > (b + 0.8) * NS) & (t <= (b + 2) * NS)] = 1.8
    assert stress.breaches("d", "ds", stress.pair_figures(t, x, settled)) == []


# ---- the channel's state

def test_channel_on_nmos_and_pmos():
    one = lambda v: np.array([v])
    # NMOS, gate 3.3 V over drain and source at 1.38 V, vth 0.5: on; drain 3.0 V: off
    assert stress.channel_on("n", one(1.38), one(3.3), one(1.38), one(0.5))[0]
    assert not stress.channel_on("n", one(3.0), one(3.3), one(1.38), one(0.5))[0]
    # the nearer terminal decides: source 3.0 and drain 1.38 is off too
    assert not stress.channel_on("n", one(1.38), one(3.3), one(3.0), one(0.5))[0]
    # PMOS, drain and source at 1.98 V, gate at 1.0 V, vth 0.4 (positive, as BSIM4 gives it): on
    assert stress.channel_on("p", one(1.98), one(1.0), one(1.98), one(0.4))[0]
    assert not stress.channel_on("p", one(1.98), one(1.7), one(1.98), one(0.4))[0]
    # a gate above both terminals never turns a PMOS on
    assert not stress.channel_on("p", one(0.0), one(1.0), one(0.0), one(0.4))[0]
    with pytest.raises(stress.StressError):
        stress.channel_on("x", one(0), one(0), one(0), one(0))


# ---- devices.measure on a synthetic record

HALF = 10 * NS


def record(waves, t_end=40 * NS, step=0.05 * NS):
    """A Raw of piecewise-constant nets: waves maps a vector name to [(t_from, value), ...]."""
    t = np.arange(0, t_end + step / 2, step)
    names, cols = ["time"], [t]
    for name, segs in waves.items():
        x = np.zeros_like(t)
        for t0, val in sorted(segs):
            x[t >= t0 - 1e-15] = val
        names.append(name)
        cols.append(x)
    return stress.Raw(names, np.stack(cols, axis=1))


N1 = ("xb.xms", "sky130_fd_pr__nfet_01v8_lvt", ["vin", "g", "xb.cb", "vss"])
VTH_N1 = "v(@m.xdut.xcore.xb.xms.msky130_fd_pr__nfet_01v8_lvt[vth])"


@pytest.mark.parametrize("on_first", [True, False])
def test_gate_bulk_with_the_channel_on_then_off(on_first):
    # gate at 3.0 V for 20 ns against a bulk at vss; the channel on (drain and source at 1.2 V)
    # in one half and off (at 2.8 V) in the other: only the off half is a breach
    lo, hi = (1.2, 2.8) if on_first else (2.8, 1.2)
    raw = record({"v(vin)": [(0, lo), (20 * NS, hi)], "v(xdut.xcore.g)": [(0, 3.0)],
                  "v(xdut.xcore.xb.cb)": [(0, lo), (20 * NS, hi)], "v(vss)": [(0, 0.0)],
                  VTH_N1: [(0, 0.5)]})
    (dev,), wells = dv.measure(raw, [N1], {"xb.xms"}, half=HALF)
    assert wells == {}
    assert dev.gb.any == pytest.approx(3.0)
    assert dev.gb_off.any == pytest.approx(3.0)
    assert dev.gb_off.longest_s == pytest.approx(20 * NS, abs=0.1 * NS)
    assert dev.pairs["gs"].settled == pytest.approx(1.8)
    assert dev.pairs["ds"].any == 0
    bad = dv.judge([dev], wells)
    assert len(bad) == 2 and all("channel off" in b for b in bad)
    assert dv.over_state(dev).startswith("off while over")


def test_gate_bulk_with_the_channel_on_throughout():
    raw = record({"v(vin)": [(0, 1.2)], "v(xdut.xcore.g)": [(0, 3.0)], "v(xdut.xcore.xb.cb)": [(0, 1.2)],
                  "v(vss)": [(0, 0.0)], VTH_N1: [(0, 0.5)]})
    (dev,), _ = dv.measure(raw, [N1], {"xb.xms"}, half=HALF)
    assert dev.gb.any == pytest.approx(3.0) and dev.gb_off.any == 0
    assert dv.judge([dev], {}) == []
    assert dv.over_state(dev) == "on whenever over"
    # a vth above the overdrive (1.8 V) turns it off: the threshold is read, not assumed
    raw2 = record({"v(vin)": [(0, 1.2)], "v(xdut.xcore.g)": [(0, 3.0)], "v(xdut.xcore.xb.cb)": [(0, 1.2)],
                   "v(vss)": [(0, 0.0)], VTH_N1: [(0, 1.9)]})
    (dev2,), _ = dv.measure(raw2, [N1], {"xb.xms"}, half=HALF)
    assert dv.judge([dev2], {}) != []


def test_gate_bulk_without_vth_counts_as_off():
    raw = record({"v(vin)": [(0, 1.2)], "v(xdut.xcore.g)": [(0, 3.0)], "v(xdut.xcore.xb.cb)": [(0, 1.2)],
                  "v(vss)": [(0, 0.0)]})
    (dev,), _ = dv.measure(raw, [N1], set(), half=HALF)
    assert any("not read" in b for b in dv.judge([dev], {}))
    with pytest.raises(stress.StressError):          # asked for, missing from the record
        dv.measure(raw, [N1], {"xb.xms"}, half=HALF)


@pytest.mark.parametrize("hi_first", [True, False])
def test_edge_overshoot_is_reported_not_judged(hi_first):
    # a 50 ps overshoot to 2.05 V and a 0.5 ns one to 2.0 V between settled windows: the
    # worst at any instant is the higher, the longest excursion the longer; no breach
    raw_w = {"v(vss)": [(0, 0.0)], "v(vdda)": [(0, 1.98)]}
    a, b = (3 * NS, 13 * NS) if hi_first else (13 * NS, 3 * NS)
    raw_w["v(xdut.xcore.n1)"] = [(0, 0.0), (a, -0.07), (a + 0.05 * NS, 0.0), (b, -0.02), (b + 0.5 * NS, 0.0)]
    dev = ("xi.xmp", "sky130_fd_pr__pfet_01v8", ["n1", "vdda", "vdda", "vdda"])
    (d,), _ = dv.measure(record(raw_w, step=0.01 * NS), [dev], set(), half=HALF)
    gd = d.pairs["gd"]
    assert gd.any == pytest.approx(2.05) and gd.settled == pytest.approx(1.98)
    assert gd.longest_s == pytest.approx(0.5 * NS, abs=0.02 * NS) and gd.peak == pytest.approx(2.0)
    assert dv.judge([d], {}) == []
    # 30 mV past the rating (beyond the 19.8 mV tail allowance) held 1.5 ns, it is a breach,
    # of gate-drain and drain-source alike
    raw_w["v(xdut.xcore.n1)"] = [(0, 0.0), (a, -0.03), (a + 1.5 * NS, -0.03), (a + 1.51 * NS, 0.0)]
    (d,), _ = dv.measure(record(raw_w, step=0.01 * NS), [dev], set(), half=HALF)
    bad = dv.judge([d], {})
    assert len(bad) == 2 and " gd: 1.5" in bad[0] and " ds: 1.5" in bad[1]


def test_junctions_and_wells_by_polarity():
    nm = ("xa.mn", "sky130_fd_pr__nfet_01v8", ["hv", "lo", "lo", "vss"])
    pm = ("xa.mp", "sky130_fd_pr__pfet_01v8", ["lo", "lo", "lo", "hv"])
    pf = ("xa.mf", "sky130_fd_pr__pfet_01v8", ["hv", "lo", "lo", "lo"])
    raw = record({"v(vss)": [(0, 0.0)], "v(xdut.xcore.lo)": [(0, 0.0)], "v(xdut.xcore.hv)": [(0, 6.0)]})
    devs, wells = dv.measure(raw, [nm, pm, pf], set(), half=HALF)
    n, p, f = devs
    assert n.jrev == pytest.approx(6.0) and n.jfwd == pytest.approx(0.0)
    assert p.jrev == pytest.approx(6.0)
    assert f.jrev == pytest.approx(0.0) and f.jfwd == pytest.approx(6.0)     # forward, not reverse
    assert wells["hv"] == (pytest.approx(6.0), pytest.approx(-6.0))
    assert wells["lo"] == (pytest.approx(0.0), pytest.approx(0.0))
    bad = dv.judge(devs, wells)
    assert sum("junction" in b for b in bad) == 2 and sum(b.startswith("well hv") for b in bad) == 1


def test_mim_plates():
    cap = ("xb.xcb", cd.MIM, ["xb.ct", "xb.cb"])
    raw = record({"v(vss)": [(0, 0.0)], "v(xdut.xcore.xb.ct)": [(0, 3.2)], "v(xdut.xcore.xb.cb)": [(0, 1.2), (25 * NS, 1.4)]})
    (d,), _ = dv.measure(raw, [cap], set(), half=HALF)
    assert d.pairs["tb"].any == pytest.approx(2.0) and d.pairs["tb"].settled == pytest.approx(2.0)
    assert len(dv.judge([d], {})) == 2


@pytest.mark.parametrize("long_first", [True, False])
def test_kit_outputs_past_either_rail(long_first):
    # a 0.05 ns overshoot 30 mV over vdda and a 2 ns dip 1 mV below vss, in both orders
    a, b = (22 * NS, 3 * NS) if long_first else (3 * NS, 22 * NS)
    w = {"v(vdda)": [(0, 1.98)], "v(vss)": [(0, 0.0)]}
    for port in dv.KIT_DRIVEN:
        w[f"v(xdut.{port})"] = [(0, 1.98), (a, 2.01), (a + 0.05 * NS, 1.98), (10 * NS, 0.0),
                                (b + 10 * NS, -0.001), (b + 12 * NS, 0.0)]
    out = dv.kit_outputs(record(w, step=0.01 * NS), half=HALF)
    assert [p for p, _ in out] == list(dv.KIT_DRIVEN)
    for _, f in out:
        assert f.any == pytest.approx(1.98 + 0.03)
        assert f.longest_s == pytest.approx(2 * NS, abs=0.02 * NS) and f.peak == pytest.approx(1.981)


# ---- readings

def code_record(code, eoc=1.98, mid_bit=None):
    t = np.arange(0, (dv.T0 + dv.CONVERSIONS * dv.TC) / NS + 1, 1.0) * NS
    names, cols = ["time"], [t]
    for k in range(5):
        level = 1.98 * ((code >> k) & 1)
        if mid_bit == k:
            level = 0.99
        names.append(f"v(d{k})")
        cols.append(np.full_like(t, level))
    names.append("v(eoc)")
    cols.append(np.full_like(t, eoc))
    return stress.Raw(names, np.stack(cols, axis=1))


def test_readings():
    assert dv.readings(code_record(0b10110), 1.98) == [22] * (dv.CONVERSIONS - 1)
    assert dv.readings(code_record(0b00001), 1.98) == [1] * (dv.CONVERSIONS - 1)
    with pytest.raises(dv.BenchError):
        dv.readings(code_record(5, eoc=0.0), 1.98)
    with pytest.raises(dv.BenchError):
        dv.readings(code_record(5, mid_bit=2), 1.98)


def test_plan_samples_the_sine_at_both_peaks():
    p = dv.plan()
    assert len(p) == dv.CONVERSIONS - 1 == dv.NSINE + 4
    sines = [v for v, _ in p[:dv.NSINE]]
    assert max(sines) == pytest.approx(1.2) and min(sines) == pytest.approx(0.6)
    assert [v for v, _ in p[dv.NSINE:]] == [0.2, pytest.approx(1.171875), 1.38, pytest.approx(0.609375)]
    assert [c for _, c in p[dv.NSINE:]] == [0, 30, 31, 0]


# ---- the netlist

HIER = """* a core of two levels, parameters quoted with blanks
.subckt leaf a g b vdda vss wt=1
XM1 a g b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W='max(0.5, 0.5*wt)' nf=1
+ m=1
XC1 a n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XM2 n b vdda ct sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends
.subckt sar5_core vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss
xl1 vin gi top vdda vss leaf wt=16
XM3 cmp top vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends sar5_core
"""


def test_core_devices_through_the_hierarchy(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(HIER)
    devs = cd.core_devices(p)
    assert devs == [("xl1.xm1", "sky130_fd_pr__nfet_01v8_lvt", ["vin", "gi", "top", "vss"]),
                    ("xl1.xc1", cd.MIM, ["vin", "xl1.n"]),
                    ("xl1.xm2", "sky130_fd_pr__pfet_01v8", ["xl1.n", "top", "vdda", "xl1.ct"]),
                    ("xm3", "sky130_fd_pr__pfet_01v8", ["cmp", "top", "vdda", "vdda"])]
    assert cd.drawn(devs) == "from its schematic"
    assert cd.node("xl1.n") == "xdut.xcore.xl1.n" and cd.node("cmp") == "xdut.cmp" and cd.node("vin") == "vin"
    assert cd.device_path("xl1.xm1", devs[0][1]) == "m.xdut.xcore.xl1.xm1.msky130_fd_pr__nfet_01v8_lvt"
    # vth for every MOS but those whose gate-bulk is fixed
    assert dv.vth_devices(devs) == {"xl1.xm1", "xl1.xm2", "xm3"}


def test_vth_devices_leave_out_fixed_gate_bulk(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(HIER.replace(".ends sar5_core", "XM4 cmp vdda vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
                              "XM5 cmp top vss top sky130_fd_pr__pfet_01v8 L=0.15 W=1\n"
                              "XM6 top vss cmp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1\n.ends sar5_core"))
    devs = cd.core_devices(p)
    assert dv.vth_devices(devs) == {"xl1.xm1", "xl1.xm2", "xm3"}


@pytest.mark.parametrize("bad", ["ports", "missing", "kit", "terminals"])
def test_core_netlist_faults(tmp_path, bad):
    text = {"ports": HIER.replace("cmp_clk cmp vdda", "cmp_clk vdda"),
            "missing": HIER.replace("leaf wt=16", "leaf2 wt=16"),
            "kit": HIER.replace("XM3 cmp top vdda vdda sky130_fd_pr__pfet_01v8",
                                "XM3 cmp top vdda vdda sky130_fd_pr__pfet_01v8_hvt"),
            "terminals": HIER.replace("XM3 cmp top vdda vdda", "XM3 cmp top vdda")}[bad]
    p = tmp_path / "n.spice"
    p.write_text(text)
    with pytest.raises(cd.BenchError):
        cd.core_devices(p)


def test_core_netlist_missing(tmp_path):
    with pytest.raises(OSError):         # the bench exits non-zero on it
        cd.core_devices(tmp_path / "absent.spice")
