"""Known cases for tools/lin.py, DNL, INL and missing codes from a ramp.

The ramps are built here from transition counts, apart from the tool: 64
points an LSB from one LSB below vrefn to one LSB above vrefp (2176
points), each half a step off the nearest transition.  Each case states
the figures it must give.
"""

import importlib.util
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "lin.py"

_spec = importlib.util.spec_from_file_location("sar5_lin", TOOL)
lin = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lin)

VREFN, VREFP = 0.6, 1.2
LSB = (VREFP - VREFN) / 32           # 18.75 mV
PPL = 64                             # points an LSB
BELOW = PPL                          # points below vrefn
NPTS = 34 * PPL                      # 2176


def vin_of(i):
    """Point i, half a step off the transitions."""
    return VREFN + (i - BELOW + 0.5) * LSB / PPL


def codes_from_counts(n):
    """Codes of a monotonic ramp whose n[k-1] points read below k."""
    assert len(n) == 31 and list(n) == sorted(n)
    return [sum(1 for nk in n if nk <= i) for i in range(NPTS)]


IDEAL_COUNTS = [BELOW + k * PPL for k in range(1, 32)]     # n_k
IDEAL = codes_from_counts(IDEAL_COUNTS)


def bits5(code):
    return format(code, "05b")


def ramp_text(codes, first="# sar5 ramp record, format 1", vins=None):
    vins = vins or [vin_of(i) for i in range(len(codes))]
    out = [first, "# written by tests/test_lin.py", "vrefn 0.6",
           "vrefp 1.2", f"points {len(codes)}"]
    out += [f"{v:.10f} {bits5(c)}" for v, c in zip(vins, codes)]
    out.append("end")
    return "\n".join(out) + "\n"


def bit_reversed(code):
    return int(bits5(code)[::-1], 2)


def noisy_codes(sigma_lsb, seed):
    """Ideal ramp plus Gaussian noise before quantising."""
    rng = random.Random(seed)
    return [min(max(math.floor((i - BELOW + 0.5) / PPL
                               + rng.gauss(0.0, sigma_lsb)), 0), 31)
            for i in range(NPTS)]


def run_cli(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT,
                          timeout=60, env=dict(os.environ))


def figure_lines(stdout):
    out = {}
    for ln in stdout.splitlines():
        k, v = ln.split(" = ")
        out[k] = float(v)
    return out


def write(tmp_path, text, name="ramp.txt"):
    p = tmp_path / name
    p.write_text(text, encoding="ascii")
    return p


# ------------------------------------------------------------ ideal ramp

def test_ideal_ramp_zero_dnl_inl():
    """An ideal ramp's transitions sit at whole LSBs: DNL = INL = 0."""
    rec = lin.parse(ramp_text(IDEAL))
    codes = lin.codes_of(rec)
    assert codes == IDEAL
    assert lin.below_counts(codes) == IDEAL_COUNTS
    dnl, inl = lin.dnl_inl(codes)
    assert len(dnl) == 30 and len(inl) == 31
    assert max(abs(d) for d in dnl) <= 1e-9
    assert max(abs(x) for x in inl) <= 1e-9
    t = lin.transitions_v(rec, codes)
    assert t == pytest.approx([VREFN + k * LSB for k in range(1, 32)],
                              abs=1e-9)
    assert lin.figures(rec) == {"dnl_max_lsb": 0.0, "inl_max_lsb": 0.0,
                                "missing_codes": 0, "nonmonotonic": 0}


def test_cli_ideal_ramp(tmp_path):
    """The command prints the four figures, exact, and the table."""
    p = write(tmp_path, ramp_text(IDEAL))
    csv = tmp_path / "lin.csv"
    r = run_cli(p, "--csv", csv)
    assert r.returncode == 0, r.stderr
    assert r.stdout == ("dnl_max_lsb = 0.000000\ninl_max_lsb = 0.000000\n"
                        "missing_codes = 0\nnonmonotonic = 0\n")
    assert r.stderr == ""
    rows = csv.read_text().splitlines()
    assert rows[0] == "k,t_v,dnl_lsb,inl_lsb" and len(rows) == 32
    assert rows[1] == "1,0.6187500000,0.000000,0.000000"
    assert rows[31] == "31,1.1812500000,,0.000000"


# ------------------------------------------- doubled code, next missing

@pytest.mark.parametrize("k", [5, 20])
def test_doubled_code_next_missing(k):
    """Code k twice as wide, k+1 missing, T1 and T31 unmoved: DNL_k = +1
    and DNL_k+1 = -1 exactly, INL_k+1 = 1 (design review R8)."""
    codes = [k if c == k + 1 else c for c in IDEAL]
    n = lin.below_counts(codes)
    assert n[0] == IDEAL_COUNTS[0] and n[30] == IDEAL_COUNTS[30]
    assert n[k] == n[k + 1]                       # T_k+1 = T_k+2
    dnl, inl = lin.dnl_inl(codes)
    assert dnl[k - 1] == 1.0 and dnl[k] == -1.0
    assert all(d == 0.0 for j, d in enumerate(dnl) if j not in (k - 1, k))
    assert inl[k] == 1.0
    assert all(x == 0.0 for j, x in enumerate(inl) if j != k)
    rec = lin.parse(ramp_text(codes))
    assert lin.figures(rec) == {"dnl_max_lsb": 1.0, "inl_max_lsb": 1.0,
                                "missing_codes": 1, "nonmonotonic": 0}


def test_cli_doubled_code(tmp_path):
    """The command and its table give the same +1 / -1."""
    codes = [20 if c == 21 else c for c in IDEAL]
    csv = tmp_path / "lin.csv"
    r = run_cli(write(tmp_path, ramp_text(codes)), "--csv", csv)
    assert r.returncode == 0, r.stderr
    assert figure_lines(r.stdout) == {"dnl_max_lsb": 1.0,
                                      "inl_max_lsb": 1.0,
                                      "missing_codes": 1.0,
                                      "nonmonotonic": 0.0}
    rows = [ln.split(",") for ln in csv.read_text().splitlines()[1:]]
    assert rows[19][0] == "20" and float(rows[19][2]) == 1.0
    assert rows[20][0] == "21" and float(rows[20][2]) == -1.0
    assert float(rows[20][3]) == 1.0
    assert float(rows[20][1]) == float(rows[21][1])        # T21 = T22


# ------------------------------------------------------ bit order, falls

def test_reversed_bit_order_caught():
    """Bits read MSB first from a bus wired LSB first: the histogram is
    perfect, so only the monotonicity count catches it."""
    codes = [bit_reversed(c) for c in IDEAL]
    rec = lin.parse(ramp_text(codes))
    f = lin.figures(rec)
    assert f["dnl_max_lsb"] == 0.0 and f["missing_codes"] == 0
    assert f["nonmonotonic"] > 0
    assert lin.bit_order_reversed(rec)
    assert not lin.bit_order_reversed(lin.parse(ramp_text(IDEAL)))


def test_cli_reversed_bit_order_says_so(tmp_path):
    """The command prints nonmonotonic > 0, says why, and exits 3."""
    codes = [bit_reversed(c) for c in IDEAL]
    r = run_cli(write(tmp_path, ramp_text(codes)))
    assert r.returncode == 3
    assert figure_lines(r.stdout)["nonmonotonic"] > 0
    assert "not monotonic" in r.stderr
    assert "bit order is reversed" in r.stderr


def test_reversed_bit_order_with_noise_caught():
    """Noise of 0.3 LSB rms does not hide a reversed bit order."""
    codes = [bit_reversed(c) for c in noisy_codes(0.3, seed=7)]
    rec = lin.parse(ramp_text(codes))
    assert lin.figures(rec)["nonmonotonic"] > 0
    assert lin.bit_order_reversed(rec)


def test_two_code_fall_over_an_lsb_counted():
    """A transfer that reads 15 for an LSB after 17 falls by two: one
    place."""
    codes = list(IDEAL)
    start = IDEAL_COUNTS[17]               # the first point of code 18
    for i in range(start, start + PPL):
        codes[i] = 15
    assert lin.falls(codes) == 1
    assert lin.nonmonotonic(codes) == 1


def test_short_glitch_not_counted():
    """The documented limit: a fall narrower than 17 points (a quarter
    LSB) does not survive the 33-point median."""
    codes = list(IDEAL)
    mid = IDEAL_COUNTS[20] + 30
    for i in range(mid, mid + 16):
        codes[i] = 10
    assert lin.falls(codes) == 1
    assert lin.nonmonotonic(codes) == 0


def test_running_median():
    """Centred, full windows only; odd width."""
    assert lin.running_median([0, 5, 1, 2, 9, 3], 3) == [1, 2, 2, 3]
    assert lin.running_median([4, 1, 3], 3) == [3]
    with pytest.raises(ValueError):
        lin.running_median([1, 2, 3, 4], 2)


# ----------------------------------------------------------- noisy ramps

SIGMA_020 = 0.2


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: at 0.2 LSB rms and 64 points an LSB the code-density "
    "DNL has about 0.059 LSB rms of its own, so the largest of 30 reads "
    "about 0.11 (0.112 DNL, 0.128 INL at seed 1), not well inside 0.1"))
def test_noisy_ramp_within_0p1_lsb():
    """Ideal ramp plus 0.2 LSB rms noise (seed 1): |DNL| and |INL| well
    inside 0.1 LSB."""
    codes = noisy_codes(SIGMA_020, seed=1)
    dnl, inl = lin.dnl_inl(codes)
    assert lin.worst_abs(dnl) < 0.1 and lin.worst_abs(inl) < 0.1


def test_noisy_ramp_within_estimator_spread():
    """Ideal ramp plus 0.2 LSB rms noise (seed 1): each DNL_k varies by
    sqrt(2 s / (p sqrt(pi))) = 0.059 LSB rms; all 30 within 5 of those,
    their rms within a factor 1.5 of it, none missing, monotonic."""
    sd = math.sqrt(2 * SIGMA_020 / (PPL * math.sqrt(math.pi)))
    assert sd == pytest.approx(0.0594, abs=1e-4)
    codes = noisy_codes(SIGMA_020, seed=1)
    rec = lin.parse(ramp_text(codes))
    f = lin.figures(rec)
    assert f["dnl_max_lsb"] < 5 * sd and f["inl_max_lsb"] < 5 * sd
    dnl, _ = lin.dnl_inl(codes)
    rms = math.sqrt(sum(d * d for d in dnl) / len(dnl))
    assert sd / 1.5 < rms < 1.5 * sd
    assert f["missing_codes"] == 0 and f["nonmonotonic"] == 0


def test_noise_0p3_lsb_not_flagged():
    """At 0.3 LSB rms the raw code falls by two now and then (ten ramps
    together show some), the median-smoothed code never."""
    raw = 0
    for seed in range(10):
        codes = noisy_codes(0.3, seed)
        raw += lin.falls(codes)
        assert lin.nonmonotonic(codes) == 0, seed
    assert raw > 0


# ------------------------------------------------------ undefined figures

@pytest.mark.parametrize("gone", [0, 31])
def test_end_code_never_seen_is_undefined(gone, tmp_path):
    """Without code 0 (or 31) T1 (or T31) lies outside the ramp."""
    other = 1 if gone == 0 else 30
    codes = [other if c == gone else c for c in IDEAL]
    with pytest.raises(lin.UndefinedError):
        lin.dnl_inl(codes)
    r = run_cli(write(tmp_path, ramp_text(codes)))
    assert r.returncode == 4 and r.stdout == ""
    assert "undefined" in r.stderr


def test_no_middle_code_is_undefined():
    """Codes 0 and 31 alone: T1 = T31, no LSB'."""
    codes = [0 if c < 16 else 31 for c in IDEAL]
    with pytest.raises(lin.UndefinedError):
        lin.dnl_inl(codes)


def test_missing_inner_codes_measurable():
    """Codes 1 and 30 missing, 0 and 31 present: DNL_1 = DNL_30 = -1."""
    codes = [0 if c == 1 else 31 if c == 30 else c for c in IDEAL]
    dnl, inl = lin.dnl_inl(codes)
    assert dnl[0] == -1.0 and dnl[29] == -1.0
    assert lin.missing_codes(codes) == 2


# ------------------------------------------------------ worst-value picks

@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3],
                                    [0.1, 0.3, -0.7, 0.2],
                                    [0.2, -0.7, 0.3, 0.1]])
def test_worst_abs_either_order(values):
    """Worst |value|, neither the first, the last nor the signed max."""
    assert lin.worst_abs(values) == 0.7


def test_worst_abs_empty_fails():
    with pytest.raises(ValueError):
        lin.worst_abs([])


def _moved(moves):
    """Ideal counts with n_k moved by moves[k] points."""
    n = list(IDEAL_COUNTS)
    for k, d in moves.items():
        n[k - 1] += d
    return codes_from_counts(n)


# worst negative near the end: code 2 +0.25, code 3 -0.25, code 28 -0.5,
# codes 29, 30 +0.25; INL_3 +0.25, INL_29 -0.5, INL_30 -0.25
WORST_LAST = _moved({3: 16, 29: -32, 30: -16})
# the mirror: code 1 -0.5, codes 2, 3 +0.25, code 28 +0.25, code 29 -0.25;
# INL_2 -0.5, INL_3 -0.25, INL_29 +0.25
WORST_FIRST = _moved({2: -32, 3: -16, 29: 16})


@pytest.mark.parametrize("codes, at", [(WORST_LAST, 27),
                                       (WORST_FIRST, 0)])
def test_worst_dnl_either_end(codes, at):
    """A positive DNL of 0.25 and a larger negative -0.5, the worst near
    one end then the other: 0.5 both times."""
    dnl, _ = lin.dnl_inl(codes)
    assert dnl[at] == -0.5
    assert max(dnl) == 0.25
    assert lin.figures(lin.parse(ramp_text(codes)))["dnl_max_lsb"] == 0.5


@pytest.mark.parametrize("codes, at", [(WORST_LAST, 28),
                                       (WORST_FIRST, 1)])
def test_worst_inl_either_end(codes, at):
    """A positive INL of 0.25 and a larger negative -0.5, the worst near
    one end then the other: 0.5 both times."""
    _, inl = lin.dnl_inl(codes)
    assert inl[at] == -0.5
    assert max(inl) == 0.25
    assert lin.figures(lin.parse(ramp_text(codes)))["inl_max_lsb"] == 0.5


# ------------------------------------------------------ malformed records

GOOD = ramp_text(IDEAL)
LINES = GOOD.splitlines()
HEAD = 5                                        # lines before the data


def edited(index, new):
    """GOOD with line `index` replaced by `new` (None drops it)."""
    lines = list(LINES)
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


def test_good_record_parses():
    rec = lin.parse(GOOD)
    assert (rec.vrefn, rec.vrefp, len(rec.vin)) == (0.6, 1.2, NPTS)


@pytest.mark.parametrize("text, exc", [
    # truncated: data lines missing, no end
    ("\n".join(LINES[:HEAD + 1000]) + "\n", lin.TruncatedError),
    ("\n".join(LINES[:-1]) + "\n", lin.TruncatedError),          # no end
    ("\n".join(LINES[:3]) + "\n", lin.TruncatedError),           # header
    # wrong count
    (edited(4, "points 2175"), lin.CountError),
    (edited(4, "points 2177"), lin.CountError),
    (edited(HEAD + 700, None), lin.CountError),                  # one less
    # wrong first line
    (edited(0, "# sar5 ramp record, format 2"), lin.HeaderError),
    (edited(0, "# sar5 sine record, format 1"), lin.HeaderError),
    (edited(0, None), lin.HeaderError),
    (edited(0, "# sar5 ramp record, format 1 "), lin.HeaderError),
    # header
    (edited(2, None), lin.HeaderError),                          # vrefn
    (edited(3, "vrefp 0.5"), lin.HeaderError),
    (edited(2, "vrefn 0.6 V"), lin.FieldError),
    (edited(4, "points 2176.0"), lin.FieldError),
    (edited(4, "points 1"), lin.HeaderError),
    ("\n".join([LINES[0], LINES[1], LINES[3], LINES[2]] + LINES[4:])
     + "\n", lin.HeaderError),                                   # order
    # garbled data lines
    (edited(HEAD + 100, "0.6104x 00000"), lin.FieldError),
    (edited(HEAD + 100, f"{vin_of(100):.10f} 0000x"), lin.FieldError),
    (edited(HEAD + 100, f"{vin_of(100):.10f} 0000"), lin.FieldError),
    (edited(HEAD + 100, f"{vin_of(100):.10f} 000000"), lin.FieldError),
    (edited(HEAD + 100, f"{vin_of(100):.10f} 00002"), lin.FieldError),
    (edited(HEAD + 100, f"{vin_of(100):.10f}"), lin.FieldError),
    (edited(HEAD + 100, f"{vin_of(100):.10f} 0 0 0 0 0"), lin.FieldError),
    (edited(HEAD + 100, "nan 00000"), lin.FieldError),
    (edited(HEAD + 100, ""), lin.FieldError),                    # blank
    (edited(HEAD + 100, "# comment among the data"), lin.FieldError),
    (GOOD + "\n", lin.FieldError),                               # after end
    (GOOD + "# after\n", lin.FieldError),
    (edited(-1, "end 2176"), lin.FieldError),
    # steps
    (edited(HEAD + 100, f"{vin_of(100) + 1e-6:.10f} 00000"),
     lin.StepError),
    (edited(HEAD + 100, f"{vin_of(99):.10f} 00000"), lin.StepError),
])
def test_malformed_record_fails(text, exc):
    with pytest.raises(exc):
        lin.parse(text)


def test_coarse_ramp_fails():
    """32 points an LSB is not the format's 64."""
    codes = [min(max((i - 32) // 32, 0), 31) for i in range(34 * 32)]
    vins = [VREFN + (i - 32 + 0.5) * LSB / 32 for i in range(34 * 32)]
    with pytest.raises(lin.StepError):
        lin.parse(ramp_text(codes, vins=vins))


def test_descending_ramp_fails():
    vins = [vin_of(i) for i in range(NPTS)][::-1]
    with pytest.raises(lin.StepError):
        lin.parse(ramp_text(IDEAL, vins=vins))


def test_every_failure_is_a_record_error():
    for name in ("RecordMissingError", "HeaderError", "CountError",
                 "TruncatedError", "FieldError", "StepError"):
        assert issubclass(getattr(lin, name), lin.RecordError)
    assert not issubclass(lin.UndefinedError, lin.RecordError)


@pytest.mark.parametrize("text", [
    "\n".join(LINES[:HEAD + 1000]) + "\n",       # truncated, no end
    edited(HEAD + 100, f"{vin_of(100):.10f} 0010x"),   # garbled
    edited(4, "points 2175"),                    # wrong count
    edited(0, "# sar5 ramp record, format 0"),   # wrong first line
])
def test_cli_malformed_fails_without_figures(tmp_path, text):
    """Truncated, garbled, miscounted, wrong format: exit 2, no figure."""
    csv = tmp_path / "lin.csv"
    r = run_cli(write(tmp_path, text), "--csv", csv)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.startswith("lin: ")
    assert not csv.exists()


def test_cli_missing_file_fails(tmp_path):
    r = run_cli(tmp_path / "nothing.txt")
    assert r.returncode == 2 and r.stdout == ""
    assert "no such record" in r.stderr
