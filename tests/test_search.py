"""Known cases for benches/search.py, the transition searches by bisection.

The searches run here exactly as on the converter (the same deck, stimuli, ngspice control
loop, record and parser), with sar5_adc replaced by tests/cases/ideal_quantizer.spice: a
bench-side stand-in that quantizes v(vin) at the converter's times with known offsets (qoffn
in normal mode, qofft in test mode). Each search must find its offset within 0.02 LSB in at
most 12 conversions after the reset, fail on a transition outside its bracket, and its parser
must fail on a garbled or truncated record. One ngspice run of about a second a search.
"""

import importlib.util
import shutil
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
QUANTIZER = ROOT / "tests" / "cases" / "ideal_quantizer.spice"

_spec = importlib.util.spec_from_file_location("sar5_search", ROOT / "benches" / "search.py")
search = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(search)

VDD = 1.8
TOL = 0.02           # LSB, architecture section 5
MAX_CONVERSIONS = 12

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def bench(tmp_path, qoffn=0.0, qofft=0.0, vdd=VDD):
    """A run folder with a header that sets the stand-in's offsets, like the sign-off's."""
    header = tmp_path / "header.spice"
    header.write_text("* the tests' header: supply, the stand-in's offsets, the sign-off's step control\n"
                      f".param vdd={vdd} qoffn={qoffn} qofft={qofft}\n"
                      ".options trtol=1 chgtol=1e-16\n")
    return search.Bench(str(tmp_path), [str(header), str(QUANTIZER)], "ideal_quantizer", vdd, cosim=False)


def run_search(tmp_path, k, mode, code, **offsets):
    out = {}
    search.search(k, mode, code, "s", out, bench(tmp_path, **offsets))
    record = (tmp_path / "s.txt").read_text()
    return out["s"], record


def conversions_in(record):
    return sum(1 for line in record.splitlines() if line.startswith("conv "))


@pytest.mark.parametrize("k, mode, code, qoffn, qofft, want", [
    (1, "normal", 0, +0.37, 0.0, +0.37),        # the first row's search
    (1, "normal", 0, -0.42, 0.0, -0.42),
    (16, "normal", 16, +0.61, -0.9, +0.61),     # tmode's normal-mode half, agree's search
    (31, "normal", 31, -1.13, 0.0, -1.13),
    (16, "test", 16, -0.9, +0.37, +0.37),       # tmode's test-mode half
    (1, "test", 1, 0.0, -0.42, -0.42),
    (31, "test", 31, 0.0, +1.21, +1.21),
])
def test_known_offset_found(tmp_path, k, mode, code, qoffn, qofft, want):
    (vt, err, n), record = run_search(tmp_path, k, mode, code, qoffn=qoffn, qofft=qofft)
    assert abs(err - want) <= TOL
    # the reported level and the reported error agree
    assert vt == pytest.approx(0.6 + (k + err) * 0.01875, abs=1e-12)
    assert n <= MAX_CONVERSIONS
    assert conversions_in(record) == n
    # the bisection's resolution: 3 LSB over 2^7, the midpoint of the last bracket
    assert abs(err - want) <= 3 / search.GRID / 2 + 1e-9   # half a grid step


def test_two_searches_at_once(tmp_path):
    """tmode runs its two searches in two threads on one bench; each keeps its own record."""
    b = bench(tmp_path, qoffn=-0.3, qofft=+0.2)
    out, errors = {}, []

    def worker(mode, tag):
        try:
            search.search(16, mode, 16, tag, out, b)
        except Exception as exc:
            errors.append(exc)
    th = [threading.Thread(target=worker, args=a) for a in (("normal", "normal"), ("test", "test"))]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert not errors
    assert abs(out["normal"][1] + 0.3) <= TOL and abs(out["test"][1] - 0.2) <= TOL


@pytest.mark.parametrize("mode, qoffn, qofft, where", [
    ("normal", +1.7, 0.0, "above the bracket"),
    ("normal", -1.7, 0.0, "below the bracket"),
    ("test", 0.0, +1.6, "above the bracket"),
    ("test", 0.0, -1.6, "below the bracket"),
])
def test_outside_bracket_fails(tmp_path, mode, qoffn, qofft, where):
    with pytest.raises(search.SearchError, match=where):
        run_search(tmp_path, 16, mode, 16, qoffn=qoffn, qofft=qofft)
    # the bisection ran to its end against the bracket's end, and its last bracket failed it
    assert conversions_in((tmp_path / "s.txt").read_text()) == search.CONVERSIONS


@pytest.mark.parametrize("qoffn", [-1.45, +1.45])
def test_transition_just_inside_the_bracket_is_found(tmp_path, qoffn):
    # 1.45 LSB from ideal, two grid steps (0.047 LSB) inside either end: found, not failed
    (_, err, n), _ = run_search(tmp_path, 16, "normal", 16, qoffn=qoffn)
    assert abs(err - qoffn) <= TOL
    assert n == search.CONVERSIONS


@pytest.fixture(scope="module")
def good_record(tmp_path_factory):
    d = tmp_path_factory.mktemp("good")
    (_, err, _), record = run_search(d, 16, "normal", 16, qoffn=+0.37)
    assert abs(err - 0.37) <= TOL
    return record


def check(record, k=16, mode="normal", code=16):
    name = "record"
    return search.bisect(search.parse(record, k, mode, code, VDD, name), name)


def test_good_record_reads(good_record):
    lo_i, hi_i = check(good_record)
    assert hi_i - lo_i == 1


def replace_field(record, m, field, value):
    """The record with field `field` of conversion m's line set to value."""
    lines = record.splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if f[:2] == ["conv", str(m)]:
            f[field] = value
            lines[i] = " ".join(f)
    return "\n".join(lines) + "\n"


def relevel(record, m, idx):
    """The record with conversion m at grid level idx, its level and v(vin) consistent."""
    lo, step = search.bracket(16)
    v = f"{lo + idx * step:.6f}"
    return replace_field(replace_field(replace_field(record, m, 2, str(idx)), m, 3, v), m, 4, v)


def drop_line(record, start):
    return "\n".join(l for l in record.splitlines() if not l.startswith(start)) + "\n"


GARBLED = {
    "empty": lambda r: "",
    "no header": lambda r: drop_line(r, "sar5-bisect"),
    "header of another search": lambda r: r.replace("sar5-bisect 1 normal 16 16", "sar5-bisect 1 normal 15 16"),
    "no end line": lambda r: drop_line(r, "end "),
    "truncated mid-line": lambda r: r[:r.index("conv 7") + 12],
    "truncated after a line": lambda r: r[:r.index("conv 7")],
    "end count wrong": lambda r: r.replace("end 8", "end 9"),
    "a conversion missing": lambda r: drop_line(r, "conv 5 "),
    "conversions out of order": lambda r: r.replace("conv 4 ", "conv X ").replace("conv 5 ", "conv 4 ").replace("conv X ", "conv 5 "),
    "a number garbled": lambda r: replace_field(r, 6, 6, "1.8x"),
    "a field missing": lambda r: replace_field(r, 6, 6, ""),
    "an undecided bit": lambda r: replace_field(r, 6, 6, "0.9"),
    "eoc low": lambda r: replace_field(r, 7, 5, "0.01"),
    "a level off the grid's": lambda r: replace_field(r, 4, 3, "0.88"),
    "vin not at the level": lambda r: replace_field(r, 4, 4, "0.8901"),
    "a level the bisection does not give": lambda r: relevel(r, 7, 100),
    # conversion 1 (the ideal point) reads code 15 with the offset +0.37: d4 set makes it 31,
    # which would have moved the bracket the other way
    "a reading that contradicts the next level": lambda r: replace_field(r, 1, 6, "1.8"),
    "the first three conversions only": lambda r: r[:r.index("conv 3")] + "end 3\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails(good_record, case):
    bad = GARBLED[case](good_record)
    assert bad != good_record
    with pytest.raises(search.SearchError):
        check(bad)
