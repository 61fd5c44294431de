"""Known cases for tools/probit.py: the comparator's noise and offset from its decisions.

Each record is built here from the model the tool fits, apart from the tool: decisions at
fixed levels vx, high with probability Phi((mu - vx) / sigma). A record built from the exact
expected fractions (counts rounded) must read back sigma and mu; a record of random
decisions of a fixed seed must read back within three of its standard errors; sigma doubled
reads doubled; the fraction low in place of the fraction high, a separated record, a garbled
or truncated record each fail.
"""

import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import probit  # noqa: E402
from records import RecordError, UndefinedError  # noqa: E402

VDD = 1.8


def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def record(decisions, first=probit.FIRST_LINE, count=None, end=True):
    """A format-1 record of [(vx_mv, high)]."""
    lines = [first, "# built by tests/test_probit.py", f"vdd {VDD}",
             f"decisions {len(decisions) if count is None else count}"]
    lines += [f"{vx:.6f} {VDD if h else 0.0:.6f}" for vx, h in decisions]
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def exact(mu, sigma, levels, n):
    """n decisions a level, the high ones as many as the expected fraction (rounded)."""
    out = []
    for vx in levels:
        k = round(n * cdf((mu - vx) / sigma))
        out += [(vx, True)] * k + [(vx, False)] * (n - k)
    return out


def drawn(mu, sigma, levels, n, seed):
    rng = random.Random(seed)
    return [(vx, vx + rng.gauss(0.0, sigma) < mu) for vx in levels for _ in range(n)]


LEVELS = (-0.5, -0.25, 0.25, 0.5)


def test_exact_fractions_read_back():
    figs, _, _ = probit.measure(record(exact(0.1, 0.25, [0.1 + x for x in LEVELS], 20000)))
    assert figs["noise_rms_mv"] == pytest.approx(0.25, rel=2e-3)
    assert figs["offset_mv"] == pytest.approx(0.1, abs=1e-3)
    assert figs["decisions"] == 80000 and figs["levels"] == 4


def test_random_record_within_its_standard_error():
    figs, _, _ = probit.measure(record(drawn(-0.3, 0.25, [-0.3 + x for x in LEVELS], 250, 7)))
    assert abs(figs["noise_rms_mv"] - 0.25) < 3 * figs["noise_se_mv"]
    assert abs(figs["offset_mv"] + 0.3) < 3 * figs["offset_se_mv"]
    # the standard error is that of the information at these levels: about 1.5 sigma / sqrt(N)
    assert figs["noise_se_mv"] == pytest.approx(1.5 * 0.25 / math.sqrt(1000), rel=0.25)


BENCH_LEVELS = (-0.45, -0.25, -0.1, 0.1, 0.25, 0.45)   # benches/blk_noise.py's


def separated(table):
    highs = [vx for vx, n, k in table if k > 0]
    lows = [vx for vx, n, k in table if k < n]
    return max(highs) <= min(lows)


def test_standard_error_matches_the_spread():
    """Over 200 records of the bench's 96 decisions (16 at each of its 6 levels) the fitted
    sigmas spread as the stated error says; a record that does not overlap has no figure and
    must be one (at most 2 of 200 expected)."""
    sig, se, refused = [], [], 0
    for seed in range(200):
        table = probit.levels(drawn(0.0, 0.25, BENCH_LEVELS, 16, 1000 + seed))
        try:
            f = probit.fit(table)
        except UndefinedError:
            assert separated(table)
            refused += 1
            continue
        sig.append(f["sigma"])
        se.append(f["sigma_se"])
    assert refused <= 2
    mean = sum(sig) / len(sig)
    spread = math.sqrt(sum((s - mean) ** 2 for s in sig) / (len(sig) - 1))
    assert mean == pytest.approx(0.25, rel=0.05)
    assert spread == pytest.approx(sum(se) / len(se), rel=0.2)


def test_sigma_doubled_reads_doubled():
    a, _, _ = probit.measure(record(exact(0.0, 0.2, [0.4 * x for x in LEVELS], 20000)))
    b, _, _ = probit.measure(record(exact(0.0, 0.4, [0.8 * x for x in LEVELS], 20000)))
    assert b["noise_rms_mv"] / a["noise_rms_mv"] == pytest.approx(2.0, rel=2e-3)


def test_fraction_low_in_place_of_high_fails():
    swapped = [(vx, not h) for vx, h in exact(0.0, 0.25, LEVELS, 200)]
    with pytest.raises(UndefinedError, match="rises with vx"):
        probit.measure(record(swapped))


def test_swapped_and_separated_fails():
    swapped = [(vx, vx > 0) for vx in LEVELS for _ in range(10)]
    with pytest.raises(UndefinedError, match="rises with vx"):
        probit.measure(record(swapped))


def test_separated_record_fails():
    sep = [(vx, vx < 0) for vx in LEVELS for _ in range(10)]
    with pytest.raises(UndefinedError, match="do not overlap"):
        probit.measure(record(sep))


def test_one_mixed_level_fails():
    """Pure levels on both sides of the one mixed level: sigma -> 0 raises the likelihood
    without end."""
    with pytest.raises(UndefinedError, match="do not overlap"):
        probit.measure(record([(-0.5, True)] * 24 + [(0.25, True)] * 3 + [(0.25, False)] * 21
                              + [(0.5, False)] * 24))


def test_one_level_fails():
    with pytest.raises(UndefinedError, match="two input levels"):
        probit.measure(record([(0.0, True), (0.0, False)] * 10))


@pytest.mark.parametrize("bad", [
    "0.25 1.8 x",       # a third field
    "0.25",             # one field
    "zero 1.8",         # not a number
    "0.25 0.9",         # an output between 1/4 and 3/4 vdd: not resolved
    "",                 # a blank line
    "# a comment",      # a comment among the data
])
def test_garbled_line_fails(bad):
    text = record(exact(0.0, 0.25, LEVELS, 10)).split("\n")
    text[7] = bad
    with pytest.raises(RecordError):
        probit.measure("\n".join(text))


def test_truncated_record_fails():
    text = record(exact(0.0, 0.25, LEVELS, 10))
    lines = text.split("\n")
    with pytest.raises(RecordError):
        probit.measure("\n".join(lines[:20]) + "\n")
    with pytest.raises(RecordError):
        probit.measure(record(exact(0.0, 0.25, LEVELS, 10), end=False))


def test_count_disagrees_fails():
    dec = exact(0.0, 0.25, LEVELS, 10)
    with pytest.raises(RecordError):
        probit.measure(record(dec, count=len(dec) + 1))
    with pytest.raises(RecordError):
        probit.measure(record(dec, count=len(dec) - 1))


def test_wrong_first_line_fails():
    with pytest.raises(RecordError):
        probit.measure(record(exact(0.0, 0.25, LEVELS, 10), first="# another record"))


def test_command_line(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(record(exact(0.2, 0.3, [0.2 + x for x in LEVELS], 1000)))
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "probit.py"), str(good)],
                       capture_output=True, text=True)
    assert r.returncode == 0
    figs = dict(l.split(" = ") for l in r.stdout.splitlines() if " = " in l and not l.startswith("#"))
    assert float(figs["noise_rms_mv"]) == pytest.approx(0.3, rel=0.01)
    bad = tmp_path / "bad.txt"
    bad.write_text(record(exact(0.2, 0.3, LEVELS, 10), end=False))
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "probit.py"), str(bad)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "noise_rms_mv" not in r.stdout
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "probit.py"), str(tmp_path / "none.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0
