"""Known cases for tools/staircase.py, the staircase bench's measurement.

Each case states the figures it must give; the faults are picked so that a
factor of 2, a swapped comparison or a lost sign changes a figure.
"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "staircase.py"
CASES = ROOT / "tests" / "cases"
IDEAL_FILE = CASES / "staircase_ideal.txt"
IDEAL_COMMENT = "ideal staircase: code = floor(j / 2)"

_spec = importlib.util.spec_from_file_location("staircase", TOOL)
sc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sc)

IDEAL = [j // 2 for j in range(64)]


def bits5(code):
    """Pin-order bits d4..d0 of a code, built apart from the tool."""
    return tuple(int(ch) for ch in format(code, "05b"))


def record_of(codes, reverse_bits=False):
    steps = []
    for j, c in enumerate(codes):
        b = bits5(c)
        steps.append(sc.Step(j, 0.6 + (j + 0.5) * 0.009375,
                             b[::-1] if reverse_bits else b))
    return sc.Record(0.6, 1.2, steps)


def text_of(codes, **kw):
    return sc.write(record_of(codes), **kw)


def run_cli(*args, env_extra=None, unset_signoff=True):
    env = dict(os.environ)
    if unset_signoff:
        env.pop("SIGNOFF_DIR", None)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True, env=env,
                          cwd=ROOT, timeout=60)


def figure_lines(stdout):
    return dict((k.strip(), int(v)) for k, v in
                (ln.split("=") for ln in stdout.splitlines()))


def replace_line(text, old, new):
    assert text.count(old + "\n") == 1, old
    return text.replace(old + "\n", new + "\n" if new is not None else "")


# ------------------------------------------------------------ model parts

def test_nominal_inputs_and_ideal_codes():
    assert sc.nominal_vin(0, 0.6, 1.2) == pytest.approx(0.6046875, abs=1e-12)
    assert sc.nominal_vin(1, 0.6, 1.2) == pytest.approx(0.6140625, abs=1e-12)
    assert sc.nominal_vin(63, 0.6, 1.2) == pytest.approx(1.1953125, abs=1e-12)
    assert sc.lsb(0.6, 1.2) == pytest.approx(0.01875, abs=1e-15)
    got = [sc.ideal_code(sc.nominal_vin(j, 0.6, 1.2), 0.6, 1.2)
           for j in range(64)]
    assert got == IDEAL


@pytest.mark.parametrize("vin, code", [
    (0.6 + 10 * 0.01875 + 1e-6, 10),    # just above the 10 edge
    (0.6 + 10 * 0.01875 - 1e-6, 9),     # just below it: floor, not round
    (0.6 + 10.9 * 0.01875, 10),         # floor, not round
    (0.6 + 0.5e-6, 0),
    (0.59, 0),                          # below vrefn clips to 0
    (1.2 - 1e-6, 31),
    (1.2, 31),                          # full scale clips to 31, not 32
    (1.5, 31),
])
def test_ideal_code_edges(vin, code):
    assert sc.ideal_code(vin, 0.6, 1.2) == code


@pytest.mark.parametrize("bits, msb, lsb", [
    ((1, 0, 0, 0, 0), 16, 1),
    ((0, 0, 0, 0, 1), 1, 16),
    ((1, 1, 0, 1, 0), 26, 11),
    ((0, 1, 1, 1, 1), 15, 30),
    ((0, 0, 0, 0, 0), 0, 0),
    ((1, 1, 1, 1, 1), 31, 31),
])
def test_decode_both_orders(bits, msb, lsb):
    assert sc.decode(bits) == msb
    assert sc.decode(bits, msb_first=True) == msb
    assert sc.decode(bits, msb_first=False) == lsb


@pytest.mark.parametrize("bits", [(), (1, 2, 0, 0, 0), (1, 0, 0, 0, -1),
                                  (1.0, 0, 0, 0, 0)])
def test_decode_rejects_non_bits(bits):
    with pytest.raises(ValueError):
        sc.decode(bits)


@pytest.mark.parametrize("values", [
    [1, -3, 2], [2, -3, 1], [-1, 3], [3, -1], [-3, 1, 2], [2, 1, -3],
])
def test_worst_abs_picks_largest_magnitude_any_order(values):
    assert sc.worst_abs(values) == 3


def test_worst_abs_sign_and_empty():
    assert sc.worst_abs([-2]) == 2
    assert sc.worst_abs([0, -2, 1]) == 2
    assert sc.worst_abs([1, -2]) == 2
    assert sc.worst_abs([-1, 2]) == 2
    assert sc.worst_abs([0, 0]) == 0
    with pytest.raises(ValueError):
        sc.worst_abs([])


def test_code_errors_signed():
    assert sc.code_errors([3, 5, 5], [4, 4, 5]) == [-1, 1, 0]
    with pytest.raises(ValueError):
        sc.code_errors([1, 2], [1])


def test_missing_codes_counts():
    assert sc.missing_codes(list(range(32))) == 0
    assert sc.missing_codes([0] * 64) == 31
    assert sc.missing_codes([c for c in range(32) if c not in (3, 30)]) == 2
    with pytest.raises(ValueError):
        sc.missing_codes([0, 32])


def test_nonmonotonic_counts_drops_only():
    assert sc.nonmonotonic([0, 0, 1, 1, 2]) == 0        # flats are fine
    assert sc.nonmonotonic([0, 1, 0, 1]) == 1           # one drop, one rise
    assert sc.nonmonotonic([3, 2, 1]) == 2
    assert sc.nonmonotonic([0, 2, 1, 3, 2]) == 2
    assert sc.nonmonotonic(IDEAL[::-1]) == 31
    assert sc.nonmonotonic([5]) == 0


# ----------------------------------------------------------- known cases

def test_ideal_staircase():
    rec = sc.parse(text_of(IDEAL))
    assert sc.codes_of(rec) == IDEAL
    assert sc.figures(rec) == {"code_error_max": 0, "missing_codes": 0,
                               "nonmonotonic": 0, "steps": 64,
                               "codes_seen": 32}
    assert not sc.bit_order_reversed(rec)


def test_stuck_code_13_for_14():
    codes = list(IDEAL)
    codes[28] = codes[29] = 13               # steps that should give 14
    rec = sc.parse(text_of(codes))
    errs = sc.code_errors(sc.codes_of(rec), sc.ideal_codes(rec))
    assert errs == [0] * 28 + [-1, -1] + [0] * 34
    assert sc.figures(rec) == {"code_error_max": 1, "missing_codes": 1,
                               "nonmonotonic": 0, "steps": 64,
                               "codes_seen": 31}
    assert not sc.bit_order_reversed(rec)


def test_swapped_pair():
    codes = list(IDEAL)
    codes[29], codes[30] = codes[30], codes[29]    # 14, 15 -> 15, 14
    assert codes[28:32] == [14, 15, 14, 15]
    rec = sc.parse(text_of(codes))
    errs = sc.code_errors(sc.codes_of(rec), sc.ideal_codes(rec))
    assert errs == [0] * 29 + [1, -1] + [0] * 33
    assert sc.figures(rec) == {"code_error_max": 1, "missing_codes": 0,
                               "nonmonotonic": 1, "steps": 64,
                               "codes_seen": 32}
    assert not sc.bit_order_reversed(rec)


def test_low_code_reads_as_positive_error():
    codes = list(IDEAL)
    codes[40] = 18                            # ideal 20: error -2
    rec = sc.parse(text_of(codes))
    assert sc.figures(rec) == {"code_error_max": 2, "missing_codes": 0,
                               "nonmonotonic": 1, "steps": 64,
                               "codes_seen": 32}


def test_high_code_error_and_missing_top():
    codes = list(IDEAL)
    codes[60:64] = [29] * 4                   # ideal 30, 30, 31, 31
    codes[10] = 7                             # ideal 5: error +2
    rec = sc.parse(text_of(codes))
    errs = sc.code_errors(sc.codes_of(rec), sc.ideal_codes(rec))
    assert errs[10] == 2 and errs[60:] == [-1, -1, -2, -2]
    assert sc.figures(rec) == {"code_error_max": 2, "missing_codes": 2,
                               "nonmonotonic": 1, "steps": 64,
                               "codes_seen": 30}


def test_reversed_bit_order_flagged():
    rec = sc.parse(sc.write(record_of(IDEAL, reverse_bits=True)))
    assert sc.nonmonotonic(sc.codes_of(rec)) > 0
    assert sc.codes_of(rec, msb_first=False) == IDEAL
    assert sc.bit_order_reversed(rec)


def test_reversed_bit_order_with_a_fault_still_flagged():
    codes = list(IDEAL)
    codes[28] = codes[29] = 13
    rec = sc.parse(sc.write(record_of(codes, reverse_bits=True)))
    assert sc.bit_order_reversed(rec)


def test_ideal_case_file_is_the_writers_output():
    text = IDEAL_FILE.read_text(encoding="ascii")
    assert text.startswith("# generated by tools/staircase.py")
    assert text == sc.write(sc.ideal_record(), comment=IDEAL_COMMENT)
    rec = sc.parse(text)
    assert sc.codes_of(rec) == IDEAL
    assert [s.j for s in rec.steps] == list(range(64))


def test_write_parse_round_trip():
    codes = list(IDEAL)
    codes[5] = 9
    rec = record_of(codes)
    back = sc.parse(sc.write(rec))
    assert back.vrefn == 0.6 and back.vrefp == 1.2 and back.vdd is None
    assert [s.bits for s in back.steps] == [bits5(c) for c in codes]
    assert [s.vin for s in back.steps] == pytest.approx(
        [s.vin for s in rec.steps], abs=1e-12)


def test_hand_written_record_parses():
    lines = ["sar5-staircase 2", "steps 64", "vrefp 1.2", "vrefn 0.6",
             "# j vin_v d4 d3 d2 d1 d0"]
    for j in range(64):
        vin = "%.7f" % (0.6 + (j + 0.5) * 0.009375)
        lines.append("step %d %s %s" % (j, vin,
                                        " ".join(format(j // 2, "05b"))))
        if j == 31:
            lines.append("")                  # blank lines are comments
            lines.append("   # mid-record comment")
    lines.append("end 64")
    rec = sc.parse("\n".join(lines))          # no trailing newline either
    assert sc.codes_of(rec) == IDEAL


# ----------------------------------------------------- voltage-level bits

def test_voltage_levels_decode():
    codes = list(IDEAL)
    codes[28] = codes[29] = 13
    text = text_of(codes, vdd=1.8)
    assert "\nvdd 1.8\n" in text and " 1.8 " in text
    rec = sc.parse(text)
    assert rec.vdd == 1.8
    assert sc.codes_of(rec) == codes
    assert sc.figures(rec)["missing_codes"] == 1


def _one_level(level, vdd_line="vdd 1.8"):
    """Ideal record with d4 of step 40 (a 1) printed as `level`."""
    text = text_of(IDEAL, vdd=1.8)
    old = "step 40 0.9796875 1.8 0 1.8 0 0"
    if vdd_line != "vdd 1.8":
        text = replace_line(text, "vdd 1.8", vdd_line)
    return replace_line(text, old, "step 40 0.9796875 %s 0 1.8 0 0" % level)


@pytest.mark.parametrize("level, bit", [
    ("1.8", 1), ("1.44", 1), ("1.79999", 1), ("2.0", 1),
    ("0", 0), ("0.36", 0), ("-0.01", 0), ("1.2e-07", 0), ("-3.2e-05", 0),
    ("1.800000e+00", 1),
])
def test_voltage_level_thresholds(level, bit):
    rec = sc.parse(_one_level(level))
    assert rec.steps[40].bits[0] == bit


@pytest.mark.parametrize("level", ["0.9", "0.37", "1.43", "1.0", "1"])
def test_undecided_level_fails(level):
    with pytest.raises(sc.UndecidedBitError):
        sc.parse(_one_level(level))


@pytest.mark.parametrize("level", ["2.2", "-0.4"])
def test_level_beyond_rails_fails(level):
    with pytest.raises(sc.FieldError):
        sc.parse(_one_level(level))


def test_volt_levels_without_vdd_fail():
    text = replace_line(text_of(IDEAL, vdd=1.8), "vdd 1.8", None)
    with pytest.raises(sc.UndecidedBitError):
        sc.parse(text)


def test_logic_bits_without_vdd_accept_numeric_forms():
    text = replace_line(text_of(IDEAL), "step 40 0.9796875 1 0 1 0 0",
                        "step 40 0.9796875 1.0 0.0 1e0 0 -0")
    assert sc.codes_of(sc.parse(text)) == IDEAL


def test_bad_vdd_fails():
    with pytest.raises(sc.HeaderError):
        sc.parse(replace_line(text_of(IDEAL, vdd=1.8), "vdd 1.8", "vdd 0"))


def test_cli_undecided_exits_nonzero(tmp_path):
    p = tmp_path / "rec.txt"
    p.write_text(_one_level("0.9"))
    r = run_cli(p)
    assert r.returncode == 2 and r.stdout == ""
    assert "UndecidedBitError" in r.stderr


# ------------------------------------------------------ malformed records

GOOD = text_of(IDEAL)


@pytest.mark.parametrize("old, new, exc", [
    # truncated
    ("end 64", None, sc.TruncatedError),
    ("end 64", "end 63", sc.CountError),
    ("end 64", "end 65", sc.CountError),
    ("step 63 1.1953125 1 1 1 1 1", None, sc.CountError),   # 63 lines, end 64
    ("steps 64", "steps 63", sc.CountError),                # 64th is extra
    ("step 63 1.1953125 1 1 1 1 1", "step 63 1.1953125 1 1 1", sc.FieldError),
    # header
    ("sar5-staircase 2", None, sc.HeaderError),
    ("sar5-staircase 2", "sar5-staircase 1", sc.VersionError),  # ascending-only
    ("sar5-staircase 2", "sar5-staircase 2.0", sc.VersionError),
    ("sar5-staircase 2", "sar4-staircase 2", sc.HeaderError),
    ("steps 64", None, sc.HeaderError),
    ("vrefn 0.6", None, sc.HeaderError),
    ("vrefp 1.2", None, sc.HeaderError),
    ("vrefp 1.2", "vrefp 0.5", sc.HeaderError),
    ("vrefn 0.6", "vrefn 0.6\nvrefn 0.6", sc.HeaderError),
    ("steps 64", "steps 0", sc.HeaderError),
    ("steps 64", "steps 64.0", sc.FieldError),
    ("vrefn 0.6", "vrefn 0.6 V", sc.FieldError),
    # step index
    ("step 17 0.7640625 0 1 0 0 0", None, sc.CountError),      # missing
    ("step 17 0.7640625 0 1 0 0 0",
     "step 17 0.7640625 0 1 0 0 0\nstep 17 0.7640625 0 1 0 0 0",
     sc.StepIndexError),                                        # repeated
    ("step 17 0.7640625 0 1 0 0 0",
     "step 18 0.7734375 0 1 0 0 1",
     sc.StepIndexError),                    # 18 twice, 17 missing: same count
    ("step 17 0.7640625 0 1 0 0 0", "step 64 1.2046875 1 1 1 1 1",
     sc.CountError),                                            # beyond steps
    ("step 17 0.7640625 0 1 0 0 0", "step 17.0 0.7640625 0 1 0 0 0",
     sc.FieldError),
    ("step 17 0.7640625 0 1 0 0 0", "step -17 0.7640625 0 1 0 0 0",
     sc.FieldError),
    # garbled fields
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 x 0 0",
     sc.FieldError),
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.76406z5 0 1 0 0 0",
     sc.FieldError),
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 0 0 0 0",
     sc.FieldError),                                            # extra field
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 0 0",
     sc.FieldError),                                            # short
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 0 0 0 # c",
     sc.FieldError),
    ("step 17 0.7640625 0 1 0 0 0", "step 17 nan 0 1 0 0 0", sc.FieldError),
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 inf 0 0",
     sc.FieldError),
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 0 0 2",
     sc.UndecidedBitError),
    ("step 17 0.7640625 0 1 0 0 0", "stpe 17 0.7640625 0 1 0 0 0",
     sc.FieldError),
    ("end 64", "end 64\nstep 64 1.2046875 1 1 1 1 1", sc.FieldError),
    ("end 64", "end 64 64", sc.FieldError),
    ("step 0 0.6046875 0 0 0 0 0",
     "step 0 0.6046875 0 0 0 0 0\nvdd 1.8", sc.HeaderError),  # header late
    # wrong vin
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7734375 0 1 0 0 0",
     sc.GarbledVinError),                                       # step 18's
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640645 0 1 0 0 0",
     sc.GarbledVinError),                                       # 2 uV off
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640605 0 1 0 0 0",
     sc.GarbledVinError),                                       # -2 uV off
    ("step 63 1.1953125 1 1 1 1 1", "step 63 1.19531 1 1 1 1 1",
     sc.GarbledVinError),                   # ngspice $&vec's 6 digits
])
def test_malformed_record_fails(old, new, exc):
    with pytest.raises(exc):
        sc.parse(replace_line(GOOD, old, new))


@pytest.mark.parametrize("vin", ["0.7640630", "0.7640620", "7.640625e-01",
                                 "0.764063"])
def test_vin_within_1uV_accepted(vin):
    text = replace_line(GOOD, "step 17 0.7640625 0 1 0 0 0",
                        "step 17 %s 0 1 0 0 0" % vin)
    assert sc.codes_of(sc.parse(text)) == IDEAL


@pytest.mark.parametrize("text", ["", "# only a comment\n", "\n\n"])
def test_empty_record_fails(text):
    with pytest.raises(sc.HeaderError):
        sc.parse(text)


def test_every_failure_is_a_record_error():
    for name in ("RecordMissingError", "HeaderError", "VersionError",
                 "CountError", "TruncatedError", "StepIndexError",
                 "FieldError", "GarbledVinError", "UndecidedBitError"):
        assert issubclass(getattr(sc, name), sc.RecordError)
    assert issubclass(sc.RecordError, ValueError)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sc.RecordMissingError):
        sc.load(tmp_path / "nothing.txt")


# -------------------------------------------------------------------- CLI

def test_cli_ideal_prints_exact_figures():
    r = run_cli(IDEAL_FILE)
    assert r.returncode == 0, r.stderr
    assert r.stdout == ("code_error_max = 0\nmissing_codes = 0\n"
                        "nonmonotonic = 0\nsteps = 64\ncodes_seen = 32\n")
    assert r.stderr == ""


def test_cli_stuck_code_figures(tmp_path):
    codes = list(IDEAL)
    codes[28] = codes[29] = 13
    p = tmp_path / "rec.txt"
    p.write_text(text_of(codes))
    r = run_cli(p)
    assert r.returncode == 0, r.stderr
    assert figure_lines(r.stdout) == {"code_error_max": 1,
                                      "missing_codes": 1, "nonmonotonic": 0,
                                      "steps": 64, "codes_seen": 31}


def test_cli_verbose_table_on_stderr(tmp_path):
    codes = list(IDEAL)
    codes[40] = 18
    p = tmp_path / "rec.txt"
    p.write_text(text_of(codes))
    r = run_cli("-v", p)
    assert r.returncode == 0
    assert figure_lines(r.stdout)["code_error_max"] == 2
    rows = r.stderr.splitlines()
    assert len(rows) == 65                        # heading + 64 steps
    assert rows[41].split() == ["40", "0.9796875", "10010", "18", "20", "-2"]


def test_cli_reversed_bit_order_exits_3(tmp_path):
    p = tmp_path / "rec.txt"
    p.write_text(sc.write(record_of(IDEAL, reverse_bits=True)))
    r = run_cli(p)
    assert r.returncode == 3
    assert r.stdout == "bit order reversed\n"     # no figures to misread


def test_cli_missing_file_fails(tmp_path):
    r = run_cli(tmp_path / "nothing.txt")
    assert r.returncode == 2 and r.stdout == ""
    assert "no such record" in r.stderr


@pytest.mark.parametrize("old, new", [
    ("end 64", None),
    ("step 17 0.7640625 0 1 0 0 0", "step 17 0.7640625 0 1 x 0 0"),
    ("sar5-staircase 2", "sar5-staircase 1"),
])
def test_cli_malformed_fails(tmp_path, old, new):
    p = tmp_path / "rec.txt"
    p.write_text(replace_line(GOOD, old, new))
    r = run_cli(p)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.startswith("staircase: ")


def test_cli_short_record_fails(tmp_path):
    """A well-formed record of 32 steps is not the bench's staircase."""
    p = tmp_path / "rec.txt"
    p.write_text(sc.write(sc.ideal_record(steps=32)))
    assert sc.parse(p.read_text()).steps[31].j == 31
    r = run_cli(p)
    assert r.returncode == 2 and r.stdout == ""


def test_cli_finds_record_in_signoff_dir(tmp_path):
    (tmp_path / "staircase.txt").write_text(IDEAL_FILE.read_text())
    r = run_cli(env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert figure_lines(r.stdout)["codes_seen"] == 32


def test_cli_signoff_dir_without_record_fails(tmp_path):
    r = run_cli(env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 2 and r.stdout == ""


def test_cli_no_record_no_signoff_dir_fails():
    r = run_cli()
    assert r.returncode == 2 and r.stdout == ""


# ------------------------------------------------------- conversion order

def test_interleaved_order():
    assert sc.interleaved(64)[:6] == [0, 63, 1, 62, 2, 61]
    assert sc.interleaved(64)[-2:] == [31, 32]
    assert sorted(sc.interleaved(64)) == list(range(64))
    assert sc.interleaved(5) == [0, 4, 1, 3, 2]
    assert sc.interleaved(1) == [0]


def test_ideal_file_is_in_the_bench_order():
    rec = sc.parse(IDEAL_FILE.read_text(encoding="ascii"))
    assert rec.order == sc.interleaved(64)
    f = sc.figures(rec)
    assert (f["code_error_max"], f["missing_codes"], f["nonmonotonic"]) == (0, 0, 0)


def test_out_of_order_lines_read_by_j():
    """Two steps swapped in the file: the same codes by j, the order kept."""
    lines = GOOD.splitlines()
    i17 = lines.index("step 17 0.7640625 0 1 0 0 0")
    assert lines[i17 + 1] == "step 18 0.7734375 0 1 0 0 1"
    lines[i17], lines[i17 + 1] = lines[i17 + 1], lines[i17]
    text = "\n".join(lines) + "\n"
    rec = sc.parse(text)
    assert sc.codes_of(rec) == IDEAL
    assert rec.order[16:19] == [16, 18, 17]


def test_fault_in_interleaved_record_lands_on_its_step():
    """Code 21 read for step 40 in a record written 0, 63, 1, 62, ...:
    the figures see it at j = 40, not at its place in the file."""
    codes = list(IDEAL)
    codes[40] = 21                     # ideal 20; step 41 then falls to 20
    rec = record_of(codes)._replace(order=sc.interleaved(64))
    back = sc.parse(sc.write(rec))
    assert back.order == sc.interleaved(64)
    assert sc.codes_of(back) == codes
    f = sc.figures(back)
    assert f["code_error_max"] == 1 and f["nonmonotonic"] == 1
    assert f["missing_codes"] == 0     # step 41 still reads 20
