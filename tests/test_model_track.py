"""Known answers for the tracking step of the real-number model (model/sar5_model.sv, header
items 2 and 4), through tests/model/tb_track.sv in Icarus as benches/model.py runs the model.

With a top switch whose law is linear, I_top = G (Vx - Vrefn), and lags flat in V (tau_k the
same at every level, as the bootstrapped input switch nearly gives), the top plate obeys
  (C + Cp) dVx/dt = sum_k C_k dVb_k/dt - G (Vx - Vrefn),   dVb_k/dt = (Vin - Vb_k) / tau_k,
whose solutions are known in closed form; lambda = G / (C + Cp), y = Vx - Vrefn at the
sampling instant, T after the event:
  drain  b4 steps to vrefp, top alone drains
           y = C_4 (Vrefp - Vrefn) / (C + Cp) exp(-lambda T)
  lag    the plates step from vrefn to V1
           y = sum_k C_k (V1 - Vrefn) / tau_k E(T, lambda, 1/tau_k) / (C + Cp)
  ramp   Vin = 0.9 + r t from rest
           y = r [C E(T, lambda, 0) - sum_k C_k E(T, lambda, 1/tau_k)] / (C + Cp)
with E(T, p, q) = (exp(-q T) - exp(-p T)) / (p - q), the integral from 0 to T of
exp(-p (T - s)) exp(-q s) ds (T exp(-p T) at p = q; E(T, lambda, 0) = (1 - exp(-lambda T)) / lambda).
The ramp's y tends to r C / G, the continuous tracking error; the model's earlier integration
(the plates' charge put on top at each 1 ns step's start, then drained over the step) read
0.39 to 0.54 of it here, by where the sampling instant fell in its step. The model's 2 ns
steps must meet each answer within 1e-6 of it (relative), which a factor of 2, a sign or a
lost term in any one plate fails. On tt's own (curved) switch law, the model's 2 ns steps
must meet its 0.02 ns steps within 10 uV. 24 vvp runs, about 10 s in all.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "tests" / "cases" / "model_ideal.params"
SOURCES = [ROOT / "tests" / "model" / "tb_track.sv", ROOT / "model" / "sar5_model.sv"]
PLATES = ("b4", "b3", "b2", "b1", "b0", "bd")
WEIGHTS = (16, 8, 4, 2, 1, 1)
ITOP_V = (30, 40, 50, 55, 60, 65, 70, 80, 90, 100, 120)
VREFN, VREFP = 0.6, 1.2
REL = 1e-6
# the top switch's law at tt (blk_itop on sar5_topsw as drawn, runs/blocks_tt.txt), uA
ITOP_TT = (-948.423, -621.953, -301.553, -147.78, 0.0, 137.544, 261.812, 470.633, 616.499,
           700.407, 812.355)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="needs Icarus (iverilog, vvp)")


def base():
    """model_ideal.params as name -> text value, in its order."""
    p = {}
    for line in BASE.read_text().splitlines():
        if line and not line.startswith("#"):
            k, v = line.split()
            p[k] = v
    return p


def write_params(path, taus, itop):
    """The ideal core's parameters with lags taus (one per plate, flat in V) and the switch law
    itop (uA at ITOP_V)."""
    p = base()
    for plate, tau in zip(PLATES, taus):
        for v in (60, 70, 80, 90, 100, 110, 120):
            p[f"tau_{plate}_v{v}"] = repr(tau)
    for v, i in zip(ITOP_V, itop):
        p[f"itop_ua_v{v}"] = repr(i)
    path.write_text("# tests/test_model_track.py\n" + "".join(f"{k} {v}\n" for k, v in p.items()))
    cu, cp = float(p["cu_ff"]), float(p["cp_frac"])
    return [w * cu for w in WEIGHTS], cp


def linear_law(g_ua_per_v):
    return [g_ua_per_v * (v / 100 - VREFN) for v in ITOP_V]


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    d = tmp_path_factory.mktemp("tb_track")
    out = d / "tb_track.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_track", "-o", str(out)]
                       + [str(s) for s in SOURCES], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def run(vvp, params, case, t_read, **kw):
    """(core, fine): each copy's Vx - Vrefn at the sampling instant."""
    args = ["vvp", "-n", str(vvp), f"+sar5_params={params}", f"+case={case}", f"+t_read={t_read}"]
    args += [f"+{k}={v}" for k, v in kw.items()]
    r = subprocess.run(args, capture_output=True, text=True, cwd=params.parent)
    m = re.search(r"^e_top (\S+) (\S+)$", r.stdout, re.M)
    assert r.returncode == 0 and m and "$finish called" in r.stdout, r.stdout + r.stderr
    return float(m.group(1)), float(m.group(2))


def e(t, p, q):
    """integral from 0 to t of exp(-p (t - s)) exp(-q s) ds."""
    if abs(p - q) * t < 1e-9:
        return t * math.exp(-p * t)
    return (math.exp(-q * t) - math.exp(-p * t)) / (p - q)


def expected(case, t, c, cp, taus, g, v1=1.05, slope=1e-3):
    ct = sum(c) * (1 + cp)
    lam = g / ct
    if case == "drain":
        return c[0] * (VREFP - VREFN) / ct * math.exp(-lam * t)
    if case == "lag":
        return sum(ck * (v1 - VREFN) / ct / tk * e(t, lam, 1 / tk) for ck, tk in zip(c, taus))
    if case == "ramp":
        return slope * (sum(c) * e(t, lam, 0.0) - sum(ck * e(t, lam, 1 / tk) for ck, tk in zip(c, taus))) / ct
    raise ValueError(case)


TAUS = (1.6, 1.9, 2.3, 2.8, 3.4, 3.1)   # ns, a different lag on each plate
G = 2900.0                              # uA/V: lambda about 1/0.6 ns, tt's switch near vrefn


@pytest.mark.parametrize("case,t_read,kw", [
    ("drain", 0.7, {}), ("drain", 1.5, {}), ("drain", 4.5, {}),
    ("lag", 0.7, {}), ("lag", 2.5, {}), ("lag", 9.3, {}),
    ("ramp", 1.5, {}), ("ramp", 4.5, {}), ("ramp", 40.5, {}),
    ("ramp", 40.5, {"slope": -1e-3}),
])
def test_linear_law_known_answer(vvp, tmp_path, case, t_read, kw):
    params = tmp_path / "linear.params"
    c, cp = write_params(params, TAUS, linear_law(G))
    core, _ = run(vvp, params, case, t_read, **kw)
    want = expected(case, t_read, c, cp, TAUS, G, **kw)
    assert core == pytest.approx(want, rel=REL, abs=1e-12), f"{case} at {t_read} ns: {core} against {want}"


def test_ramp_reads_the_continuous_tracking_error(vvp, tmp_path):
    """Long after the ramp starts, y = r C / G (0.58 mV at 1 mV/ns and tt's switch)."""
    params = tmp_path / "linear.params"
    c, _ = write_params(params, TAUS, linear_law(G))
    core, _ = run(vvp, params, "ramp", 60.5)
    assert core == pytest.approx(1e-3 * sum(c) / G, rel=REL)


def test_lag_equal_to_the_switch(vvp, tmp_path):
    """Every tau_k equal to (C + Cp) / G: E's degenerate case, y = sum_k C_k dV / (C + Cp) T/tau exp(-T/tau)."""
    p = base()
    ct = sum(WEIGHTS) * float(p["cu_ff"]) * (1 + float(p["cp_frac"]))
    tau = ct / G
    params = tmp_path / "degenerate.params"
    c, cp = write_params(params, (tau,) * 6, linear_law(G))
    core, _ = run(vvp, params, "lag", 1.3)
    want = sum(c) * (1.05 - VREFN) / ct * 1.3 / tau * math.exp(-1.3 / tau)
    assert core == pytest.approx(want, rel=REL)
    assert core == pytest.approx(expected("lag", 1.3, c, cp, (tau,) * 6, G), rel=REL)


@pytest.mark.parametrize("case", ["drain", "lag", "ramp", "jump"])
def test_curved_law_against_fine_steps(vvp, tmp_path, case):
    """tt's switch law: the 2 ns steps, halved where Vx leaves a segment of the table, against
    0.02 ns steps, during the transients (1.5 and 4.5 ns) and after."""
    params = tmp_path / "tt.params"
    write_params(params, TAUS, ITOP_TT)
    for t in (1.5, 4.5, 40.5):
        core, fine = run(vvp, params, case, t)
        assert abs(core - fine) < 10e-6, f"{case} at {t} ns: {core} against {fine}"
