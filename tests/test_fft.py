"""Known cases for tools/fft.py, SNDR, SFDR and ENOB from a sine record.

Every sine is sampled on the record's own phase set: 4096 samples of 992
cycles (31/128 of the sample rate) hold 128 distinct phases, each 32 times
(design review R7).  Each case states the figures it must give.
"""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "fft.py"

_spec = importlib.util.spec_from_file_location("sar5_fft", TOOL)
fft = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fft)

VREFN, VREFP = 0.6, 1.2
LSB = (VREFP - VREFN) / 32
MID = (VREFN + VREFP) / 2
FS_AMP = (VREFP - VREFN) / 2                 # 0 dBFS amplitude, 0.3 V
N, M = 4096, 992
PHASE0 = 0.3                                 # rad, off any symmetry
n = np.arange(N)
ARG = 2 * np.pi * M * n / N + PHASE0


def harmonic(h, amp):
    return amp * np.sin(h * ARG)


def quantise(v):
    """Ideal 5-bit converter: floor((v - vrefn) / LSB), clipped."""
    return np.clip(np.floor((v - VREFN) / LSB), 0, 31).astype(int)


def sine_text(codes, first="# sar5 sine record, format 1", cycles=M):
    out = [first, "# written by tests/test_fft.py", "vrefn 0.6",
           "vrefp 1.2", f"samples {len(codes)}", f"cycles {cycles}"]
    out += [format(int(c), "05b") for c in codes]
    out.append("end")
    return "\n".join(out) + "\n"


def time_domain_sndr(y, cycles=M):
    """SNDR from a least-squares fit of offset + sine at the signal
    frequency on the same samples: fitted sine power over the mean square
    of what is left."""
    k = np.arange(y.size)
    w = 2 * np.pi * cycles * k / y.size
    a = np.column_stack([np.ones(y.size), np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    err = y - a @ coef
    return 10 * np.log10((coef[1] ** 2 + coef[2] ** 2) / 2
                         / np.mean(err ** 2))


def run_cli(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT,
                          timeout=60, env=dict(os.environ))


def figure_lines(stdout):
    out = {}
    for ln in stdout.splitlines():
        if not ln.startswith("#"):
            k, v = ln.split(" = ")
            out[k] = float(v)
    return out


def write(tmp_path, text, name="sine.txt"):
    p = tmp_path / name
    p.write_text(text, encoding="ascii")
    return p


A_05 = FS_AMP * 10 ** (-0.5 / 20)            # -0.5 dBFS
IDEAL_CODES = quantise(MID + harmonic(1, A_05))


# ----------------------------------------------------------- phase set

def test_record_phase_set():
    """4096 samples of 992 cycles: 128 phases, 32 times each (R7)."""
    assert fft.phases(N, M) == (128, 32)
    assert fft.check_coherent(N, M) == (128, 32)
    assert fft.phases(N, 993) == (4096, 1)          # coprime: all phases


@pytest.mark.parametrize("cycles", [1024, 0, 2048, 3000])
def test_too_few_phases_or_signal_out_of_band_undefined(cycles):
    """4 phases, DC, Nyquist or above: figures undefined."""
    with pytest.raises(fft.UndefinedError):
        fft.check_coherent(N, cycles)


# ------------------------------------------------------ synthetic sines

def test_unquantised_sine_with_third_harmonic():
    """A sine plus its third harmonic 30 dB down: SNDR = SFDR = 30 dB."""
    x = MID + harmonic(1, A_05) + harmonic(3, A_05 * 10 ** (-30 / 20))
    f = fft.figures_of_volts(x, M)
    assert f["sndr_db"] == pytest.approx(30.0, abs=0.01)
    assert f["sfdr_db"] == pytest.approx(30.0, abs=0.01)
    assert f["enob_bits"] == pytest.approx((30.0 - 1.76) / 6.02, abs=0.002)


def test_nyquist_tone_counts_once():
    """A tone at half the sample rate, (-1)^n a, has power a^2 (not
    a^2 / 2): set 30 dB under the sine, SNDR = SFDR = 30 dB."""
    a = math.sqrt(A_05 ** 2 / 2 * 10 ** (-30 / 10))
    x = MID + harmonic(1, A_05) + a * (-1.0) ** n
    f = fft.figures_of_volts(x, M)
    assert f["sndr_db"] == pytest.approx(30.0, abs=0.01)
    assert f["sfdr_db"] == pytest.approx(30.0, abs=0.01)


def test_quantised_sine_matches_time_domain():
    """An ideal 5-bit -0.5 dBFS sine on the record's 128 phases: the
    spectral SNDR equals the time-domain one on the same samples."""
    y = VREFN + (IDEAL_CODES + 0.5) * LSB            # code centres
    td = time_domain_sndr(y)
    f = fft.figures_of_volts(y, M)
    assert f["sndr_db"] == pytest.approx(td, abs=0.05)
    assert f["enob_bits"] == pytest.approx((f["sndr_db"] - 1.76) / 6.02,
                                           abs=1e-12)
    assert 4.5 < f["enob_bits"] < 5.5             # a 5-bit converter


def test_cli_quantised_sine(tmp_path):
    """The command on the record reads the time-domain SNDR, states the
    phase set, and writes the spectrum."""
    y = VREFN + (IDEAL_CODES + 0.5) * LSB
    td = time_domain_sndr(y)
    csv = tmp_path / "spec.csv"
    r = run_cli(write(tmp_path, sine_text(IDEAL_CODES)), "--csv", csv)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert lines[0].startswith("# 128 distinct phases, each 32 times")
    f = figure_lines(r.stdout)
    assert list(f) == ["sndr_db", "sfdr_db", "enob_bits"]
    assert f["sndr_db"] == pytest.approx(td, abs=0.05)
    assert f["enob_bits"] == pytest.approx((f["sndr_db"] - 1.76) / 6.02,
                                           abs=2e-4)
    rows = csv.read_text().splitlines()
    assert rows[0] == "bin,dbfs" and len(rows) == 1 + N // 2
    sig = rows[M].split(",")
    assert sig[0] == str(M)
    assert float(sig[1]) == pytest.approx(-0.5, abs=0.1)


def test_code_centres():
    """Code k reads vrefn + (k + 0.5) LSB."""
    assert fft.volts([0, 31], VREFN, VREFP) == pytest.approx(
        [0.609375, 1.190625], abs=1e-12)
    with pytest.raises(ValueError):
        fft.volts([32], VREFN, VREFP)


def test_offset_does_not_move_figures():
    """DC is removed: the same sine one LSB higher reads the same."""
    x = MID + harmonic(1, A_05) + harmonic(3, A_05 * 10 ** (-30 / 20))
    a = fft.figures_of_volts(x, M)
    b = fft.figures_of_volts(x + LSB, M)
    assert a == pytest.approx(b, abs=1e-9)


# ------------------------------------------------------ worst-value picks

@pytest.mark.parametrize("power, spur_bin", [
    ([0.0, 3e-3, 0.0, 1.0, 1e-4, 0.0, 2e-4], 1),      # largest first
    ([0.0, 2e-4, 0.0, 1.0, 1e-4, 0.0, 3e-3], 6),      # largest last
    ([0.0, 2e-4, 3e-3, 1.0, 1e-4, 5e-4, 0.0], 2),     # in the middle
])
def test_largest_spur_either_order(power, spur_bin):
    """The largest bin but DC and the signal (bin 3), wherever it is."""
    assert fft.largest_spur(power, 3) == (spur_bin, 3e-3)


def test_largest_spur_skips_dc_and_signal():
    assert fft.largest_spur([9.0, 1e-3, 5.0, 2e-3], 2) == (3, 2e-3)


@pytest.mark.parametrize("h3_db, h5_db", [(-30, -40), (-40, -30)])
def test_sfdr_either_harmonic(h3_db, h5_db):
    """A positive harmonic and a larger negative one, the larger at the
    third then at the fifth: SFDR 30 dB both times, SNDR both together."""
    a3, a5 = A_05 * 10 ** (h3_db / 20), A_05 * 10 ** (h5_db / 20)
    if h3_db > h5_db:
        a3 = -a3
    else:
        a5 = -a5
    x = MID + harmonic(1, A_05) + harmonic(3, a3) + harmonic(5, a5)
    f = fft.figures_of_volts(x, M)
    assert f["sfdr_db"] == pytest.approx(30.0, abs=0.01)
    assert f["sndr_db"] == pytest.approx(
        -10 * math.log10(10 ** -3 + 10 ** -4), abs=0.01)


def test_constant_input_is_undefined(tmp_path):
    """A stuck code has no power in the signal bin: no figure."""
    with pytest.raises(fft.UndefinedError):
        fft.figures_of_volts(np.full(N, MID), M)
    r = run_cli(write(tmp_path, sine_text([16] * N)))
    assert r.returncode == 4 and r.stdout == ""


# ------------------------------------------------------ malformed records

GOOD = sine_text(IDEAL_CODES)
LINES = GOOD.splitlines()
HEAD = 6                                        # lines before the data


def edited(index, new):
    lines = list(LINES)
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


def test_good_record_parses():
    rec = fft.parse(GOOD)
    assert (rec.vrefn, rec.vrefp, rec.cycles) == (0.6, 1.2, M)
    assert rec.codes == [int(c) for c in IDEAL_CODES]


@pytest.mark.parametrize("text, exc", [
    # truncated
    ("\n".join(LINES[:HEAD + 2000]) + "\n", fft.TruncatedError),
    ("\n".join(LINES[:-1]) + "\n", fft.TruncatedError),          # no end
    ("\n".join(LINES[:5]) + "\n", fft.TruncatedError),           # header
    # wrong count
    (edited(4, "samples 4095"), fft.CountError),
    (edited(4, "samples 4097"), fft.CountError),
    (edited(HEAD + 10, None), fft.CountError),
    # wrong first line
    (edited(0, "# sar5 sine record, format 2"), fft.HeaderError),
    (edited(0, "# sar5 ramp record, format 1"), fft.HeaderError),
    (edited(0, None), fft.HeaderError),
    # header
    (edited(5, None), fft.HeaderError),                          # cycles
    (edited(5, "cycles 992.0"), fft.FieldError),
    (edited(5, "cycles -992"), fft.FieldError),
    (edited(3, "vrefp 0.6"), fft.HeaderError),
    (edited(2, "vrefn x"), fft.FieldError),
    (edited(4, "samples 0"), fft.HeaderError),
    # garbled data lines
    (edited(HEAD + 10, "0101"), fft.FieldError),
    (edited(HEAD + 10, "010101"), fft.FieldError),
    (edited(HEAD + 10, "01021"), fft.FieldError),
    (edited(HEAD + 10, "0101x"), fft.FieldError),
    (edited(HEAD + 10, " 01010"), fft.FieldError),
    (edited(HEAD + 10, "01010 "), fft.FieldError),
    (edited(HEAD + 10, "0 1 0 1 0"), fft.FieldError),
    (edited(HEAD + 10, ""), fft.FieldError),
    (edited(HEAD + 10, "# comment among the data"), fft.FieldError),
    (GOOD + "\n", fft.FieldError),
    (edited(-1, "end 4096"), fft.FieldError),
])
def test_malformed_record_fails(text, exc):
    with pytest.raises(exc):
        fft.parse(text)


def test_every_failure_is_a_record_error():
    for name in ("RecordMissingError", "HeaderError", "CountError",
                 "TruncatedError", "FieldError"):
        assert issubclass(getattr(fft, name), fft.RecordError)
    assert not issubclass(fft.UndefinedError, fft.RecordError)


@pytest.mark.parametrize("text", [
    "\n".join(LINES[:HEAD + 2000]) + "\n",       # truncated, no end
    edited(HEAD + 10, "0101x"),                  # garbled
    edited(4, "samples 4095"),                   # wrong count
    edited(0, "# sar5 sine record, format 0"),   # wrong first line
])
def test_cli_malformed_fails_without_figures(tmp_path, text):
    """Truncated, garbled, miscounted, wrong format: exit 2, no figure."""
    csv = tmp_path / "spec.csv"
    r = run_cli(write(tmp_path, text), "--csv", csv)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.startswith("fft: ")
    assert not csv.exists()


def test_cli_too_few_phases_fails(tmp_path):
    """1024 cycles in 4096 samples: 4 phases, exit 4, no figure."""
    codes = quantise(MID + A_05 * np.sin(2 * np.pi * 1024 * n / N + 0.3))
    r = run_cli(write(tmp_path, sine_text(codes, cycles=1024)))
    assert r.returncode == 4 and r.stdout == ""
    assert "phases" in r.stderr


def test_cli_missing_file_fails(tmp_path):
    r = run_cli(tmp_path / "nothing.txt")
    assert r.returncode == 2 and r.stdout == ""
    assert "no such record" in r.stderr
