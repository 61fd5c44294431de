#!/usr/bin/env python3
"""SNDR, SFDR and ENOB of sar5 from a coherent sine record.

The model's bench converts a sine of `cycles` periods in `samples`
conversions (581.25 kHz at 2.4 MS/s: 992 cycles in 4096 samples, 31/128 of
the sample rate) and writes one code a sample.  This reads that record and
prints the spectral figures.

Record format 1
---------------
Plain text, one item a line:

    # sar5 sine record, format 1          first line, exactly this
    # ...                                 any number of comment lines
    vrefn 0.6                             low reference, V
    vrefp 1.2                             high reference, V, above vrefn
    samples 4096                          N, the number of data lines
    cycles 992                            M, signal periods in the record
    10110                                 the code as 5 bits d4..d0, MSB
    ...                                   first, in sample order
    end                                   last line, exactly this

Comment lines (starting with '#') may stand anywhere between the first
line and `cycles`; the header lines come in the order shown.  Then come
exactly N data lines, each exactly five characters 0 or 1, then `end` and
nothing after it.  Anything else -- a missing, repeated or unknown line, a
blank line, a comment among the data, a count that disagrees, a record cut
short -- raises a RecordError; nothing is guessed or skipped.

Measurement
-----------
The record must be coherent: exactly M whole signal periods in the N
samples, so that the signal falls in bin M and no window is needed.  None
is applied.  Sample n sees the signal at phase n M / N of a period, and
the record holds P = N / gcd(N, M) distinct phases, each gcd(N, M) times:
all N when M and N are coprime, 128 phases 32 times each for 992 cycles in
4096 samples.  Distortion and quantisation error then fall only on bins
that are multiples of gcd(N, M), and the figures are those of the P-phase
set.  The tool states P on a comment line.  It requires 1 <= M < N/2 (the
signal between DC and the Nyquist bin) and P >= 64, at least two phases
for each of the 62 transitions a full-scale sine crosses in one period.

Codes become volts at code centres, vrefn + (code + 0.5) LSB with
LSB = (vrefp - vrefn) / 32, the mean is removed, and the one-sided power
of each bin 1 .. N/2 is taken from the DFT of the N samples.  Then

    SNDR = power in bin M / power in every other bin but DC,
    SFDR = power in bin M / power in the largest other bin but DC,
    ENOB = (SNDR - 1.76) / 6.02,

SNDR and SFDR in dB.  A record with no power in the signal bin, or none
outside it, has undefined figures.

Command line
------------
    python3 tools/fft.py RECORD [--csv FILE]

On success prints a comment line with the phase count, then

    sndr_db = X
    sfdr_db = X
    enob_bits = X

and exits 0; the limits are judged by signoff, not here.  --csv writes the
spectrum, bin and power in dBFS (0 dBFS: a sine spanning vrefn .. vrefp),
bins 1 .. N/2, for plots; a bin below -300 dBFS (rounding in the DFT) is
written as -300.  Exit 2: a missing or malformed record.  Exit 4: figures
undefined.  Neither prints anything on stdout.
"""

import argparse
import math
import os
import sys
from typing import NamedTuple

import numpy as np

FIRST_LINE = "# sar5 sine record, format 1"
BITS = 5
NCODES = 1 << BITS
MIN_PHASES = 2 * NCODES   # two phases for each transition crossed a period
DBFS_FLOOR = -300.0

EXIT_OK = 0
EXIT_RECORD = 2
EXIT_UNDEFINED = 4

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import (CODE as _CODE, CountError, FieldError, HeaderError,  # noqa: E402,F401
                     RecordError, RecordMissingError, TruncatedError, UndefinedError)
import records  # noqa: E402


class Sine(NamedTuple):
    vrefn: float
    vrefp: float
    cycles: int
    codes: list           # ints 0 .. 31, in sample order


# ---------------------------------------------------------- measurement

def lsb(vrefn: float, vrefp: float) -> float:
    return (vrefp - vrefn) / NCODES


def volts(codes, vrefn: float, vrefp: float) -> np.ndarray:
    """Code centres: vrefn + (code + 0.5) LSB."""
    c = np.asarray(codes, dtype=float)
    if c.size and (c.min() < 0 or c.max() > NCODES - 1
                   or np.any(c != np.round(c))):
        raise ValueError(f"codes outside 0 .. {NCODES - 1}")
    return vrefn + (c + 0.5) * lsb(vrefn, vrefp)


def phases(samples: int, cycles: int) -> tuple:
    """(distinct phases in the record, times each occurs), counted from
    the sample indices: sample n is at phase (n * cycles mod samples)."""
    seen = {}
    for n in range(samples):
        p = (n * cycles) % samples
        seen[p] = seen.get(p, 0) + 1
    counts = set(seen.values())
    if len(counts) != 1:
        raise ValueError("phases not equally repeated")
    return len(seen), counts.pop()


def check_coherent(samples: int, cycles: int) -> tuple:
    """Raise UndefinedError unless 1 <= cycles < samples/2 and the record
    holds at least MIN_PHASES distinct phases; return (phases, repeats)."""
    if not 1 <= cycles or not 2 * cycles < samples:
        raise UndefinedError(f"cycles {cycles} is not between 1 and "
                             f"samples/2 ({samples / 2:g}), exclusive")
    p, r = phases(samples, cycles)
    if p != samples // math.gcd(samples, cycles):
        raise UndefinedError(f"{p} distinct phases, not N / gcd(N, M)")
    if p < MIN_PHASES:
        raise UndefinedError(f"{p} distinct phases (gcd({samples}, "
                             f"{cycles}) = {r}); at least {MIN_PHASES} "
                             f"are needed")
    return p, r


def power_spectrum(x) -> np.ndarray:
    """One-sided power of bins 0 .. N/2 of the N samples x after removing
    their mean, in V^2 (a sine of amplitude A puts A^2/2 in its bin)."""
    x = np.asarray(x, dtype=float)
    n = x.size
    X = np.fft.rfft(x - x.mean())
    p = np.abs(X) ** 2 / n ** 2
    p[1:] *= 2
    if n % 2 == 0:
        p[-1] /= 2                       # the Nyquist bin has no mirror
    p[0] = 0.0
    return p


def largest_spur(power, signal_bin: int) -> tuple:
    """(bin, power) of the largest bin but DC and the signal bin."""
    power = list(power)
    best_bin, best = None, None
    for k in range(1, len(power)):
        if k == signal_bin:
            continue
        if best is None or power[k] > best:
            best_bin, best = k, power[k]
    if best is None:
        raise ValueError("no bin but DC and the signal")
    return best_bin, best


def figures_of_volts(x, cycles: int) -> dict:
    """SNDR, SFDR (dB) and ENOB (bits) of samples x holding a coherent
    sine of `cycles` periods."""
    x = np.asarray(x, dtype=float)
    check_coherent(x.size, cycles)
    p = power_spectrum(x)
    sig = p[cycles]
    rest = p[1:].sum() - sig
    _, spur = largest_spur(p, cycles)
    if not sig > 0:
        raise UndefinedError("no power in the signal bin")
    if not rest > 0 or not spur > 0:
        raise UndefinedError("no power outside the signal bin")
    sndr = 10 * math.log10(sig / rest)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(sig / spur),
        "enob_bits": (sndr - 1.76) / 6.02,
    }


def figures(sine: Sine) -> dict:
    return figures_of_volts(volts(sine.codes, sine.vrefn, sine.vrefp),
                            sine.cycles)


def spectrum_dbfs(sine: Sine) -> list:
    """(bin, dBFS) for bins 1 .. N/2; 0 dBFS is a sine of amplitude
    (vrefp - vrefn) / 2."""
    p = power_spectrum(volts(sine.codes, sine.vrefn, sine.vrefp))
    full = ((sine.vrefp - sine.vrefn) / 2) ** 2 / 2
    out = []
    for k in range(1, p.size):
        db = 10 * math.log10(p[k] / full) if p[k] > 0 else DBFS_FLOOR
        out.append((k, max(db, DBFS_FLOOR)))
    return out


# --------------------------------------------------------------- reader

def parse(text: str) -> Sine:
    """Read a format-1 sine record; raise a RecordError on any departure
    from the format."""
    lines = text.splitlines()
    vrefn, vrefp, i = records.references(lines, FIRST_LINE)
    tok, n, i = records.header(lines, i, "samples")
    nsamp = records.integer(tok, "samples", n)
    if nsamp < 1:
        raise HeaderError(f"line {n}: samples must be 1 or more")
    tok, n, i = records.header(lines, i, "cycles")
    cycles = records.integer(tok, "cycles", n)

    def read(ln, lineno):
        if not _CODE.match(ln):
            raise FieldError(f"line {lineno}: {ln!r} is not a code of five characters 0 or 1")
        return int(ln, 2)

    codes = records.body(lines, i, nsamp, read, lambda ln: bool(_CODE.match(ln)))
    return Sine(vrefn, vrefp, cycles, codes)


def load(path) -> Sine:
    return parse(records.read_text(path))


# ------------------------------------------------------------------ CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        description="SNDR, SFDR and ENOB of a sar5 sine record.")
    ap.add_argument("record", help="sine record file (format 1)")
    ap.add_argument("--csv", metavar="FILE",
                    help="write the spectrum: bin, dBFS")
    args = ap.parse_args(argv)

    try:
        sine = load(args.record)
        p, r = check_coherent(len(sine.codes), sine.cycles)
        figs = figures(sine)
    except RecordError as e:
        print(f"fft: {type(e).__name__}: {e}", file=sys.stderr)
        return EXIT_RECORD
    except UndefinedError as e:
        print(f"fft: figures undefined: {e}", file=sys.stderr)
        return EXIT_UNDEFINED

    if args.csv:
        with open(args.csv, "w", encoding="ascii") as fh:
            fh.write("bin,dbfs\n")
            for k, db in spectrum_dbfs(sine):
                fh.write(f"{k},{db:.4f}\n")
    n, m = len(sine.codes), sine.cycles
    print(f"# {p} distinct phases, each {r} times ({n} samples, {m} "
          f"cycles, gcd {math.gcd(n, m)}); coherent record, no window")
    print(f"sndr_db = {figs['sndr_db']:.4f}")
    print(f"sfdr_db = {figs['sfdr_db']:.4f}")
    print(f"enob_bits = {figs['enob_bits']:.4f}")
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
