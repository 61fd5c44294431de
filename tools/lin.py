#!/usr/bin/env python3
"""DNL, INL and missing codes of sar5 from a fine-ramp record.

The model's bench converts a fine ramp, 64 equally spaced points an LSB,
and writes one code a point.  This reads that record, locates the 31
transitions by code density and prints the terminal-based (IEEE 1241)
figures.

Record format 1
---------------
Plain text, one item a line:

    # sar5 ramp record, format 1          first line, exactly this
    # ...                                 any number of comment lines
    vrefn 0.6                             low reference, V
    vrefp 1.2                             high reference, V, above vrefn
    points 2176                           N, the number of data lines
    0.5870458984 00000                    vin in V, then the code as
    ...                                   5 bits d4..d0, MSB first
    end                                   last line, exactly this

Comment lines (starting with '#') may stand anywhere between the first
line and `points`; the header lines come in the order shown.  Then come
exactly N data lines, vin strictly ascending in equal steps of one 64th of
an LSB, LSB = (vrefp - vrefn) / 32, then `end` and nothing after it.  A
data line is vin and the code separated by blanks; vin is a decimal number
(print it with at least 8 decimals: the steps must agree to 1e-4 of a
step), the code exactly five characters 0 or 1.  Anything else -- a
missing, repeated or unknown line, a blank line, a comment among the data,
a count that disagrees, a record cut short, an unequal step -- raises a
RecordError; nothing is guessed or skipped.

Measurement
-----------
With n_k the number of points whose code is below k, transition k lies at

    T_k = v_0 + (n_k - 0.5) * step,        k = 1 .. 31,

exact for a noiseless monotonic transfer whose points lie off the
transitions, and the standard code-density (histogram) estimate under
noise.  Terminal-based, LSB' = (T31 - T1) / 30 and

    DNL_k = (T_k+1 - T_k) / LSB' - 1,      k = 1 .. 30,
    INL_k = (T_k - T1) / LSB' - (k - 1),   k = 1 .. 31.

They are computed from the counts n_k, in which they are exact ratios, and
printed as the worst |DNL| and worst |INL|.  A code k in 1 .. 30 never
produced is measurable (T_k = T_k+1, DNL_k = -1).  If code 0 or 31 never
appears a terminal transition lies outside the ramp and the figures are
undefined: nothing is printed.

Under noise the histogram estimate has its own spread: at Gaussian noise
of s LSB rms on each conversion and p points an LSB, each count n_k varies
by sqrt(p s / sqrt(pi)) points rms, so each DNL_k by about
sqrt(2 s / (p sqrt(pi))) LSB rms: 0.059 LSB at s = 0.2 and p = 64, whose
largest of 30 is typically 0.1 .. 0.2 LSB.  It reads as DNL: fewer points
an LSB widen it as 1/sqrt(p).

Monotonicity.  Code density sorts the codes, so it reads the same DNL from
a transfer whatever its order: a bus read with d4..d0 reversed gives a
perfect histogram.  `nonmonotonic` counts the places where the code falls
by more than one from one point to the next after a running median over
33 points (half an LSB) has removed comparator noise.  The raw code is not
used: at 0.3 LSB rms two neighbouring points differ by 0.42 LSB rms of
noise, and the raw code falls by two codes about once in a thousand
points, a few times a ramp.  The median moves by one code at a time near a
transition and needs 17 of its 33 points two codes lower to fall by two,
which noise of 0.3 LSB rms does not do in the known cases (ten ramps);
a reversed bit order falls by many codes at about half its 31 steps.  A
fall by one code only, or a fall narrower than 17 points (a quarter LSB),
is not counted.  When nonmonotonic > 0 the figures are printed, a message
on stderr says what was seen (and whether the bits read d0 first give a
monotonic transfer), and the exit status is 3: a non-monotonic ramp never
passes on its DNL.

Command line
------------
    python3 tools/lin.py RECORD [--csv FILE]

On success prints

    dnl_max_lsb = X        worst |DNL_k|, k = 1 .. 30
    inl_max_lsb = X        worst |INL_k|, k = 1 .. 31
    missing_codes = N      codes 0 .. 31 never produced
    nonmonotonic = N       falls by more than one code, as above

and exits 0; the limits are judged by signoff, not here.  --csv writes
the per-code table k, T_k in V, DNL_k and INL_k (DNL blank for k = 31),
for plots.  Exit 2: a missing or malformed record (no figures).  Exit 4:
figures undefined (no figures).  Exit 3: non-monotonic (figures printed).
"""

import argparse
import os
import sys
from typing import NamedTuple

FIRST_LINE = "# sar5 ramp record, format 1"
BITS = 5
NCODES = 1 << BITS
POINTS_PER_LSB = 64
STEP_TOL = 1e-4           # of a step: 8 printed decimals keep within it
MEDIAN_POINTS = POINTS_PER_LSB // 2 + 1   # 33: half an LSB, odd

EXIT_OK = 0
EXIT_RECORD = 2
EXIT_NONMONOTONIC = 3
EXIT_UNDEFINED = 4

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import (CODE as _CODE, CountError, FieldError, HeaderError,  # noqa: E402,F401
                     NUM as _NUM, RecordError, RecordMissingError, TruncatedError,
                     UndefinedError, worst_abs)
import records  # noqa: E402


class StepError(RecordError):
    """vin not strictly ascending, steps unequal, or not 64 an LSB."""


class Ramp(NamedTuple):
    vrefn: float
    vrefp: float
    vin: list             # volts, ascending in equal steps
    bits: list            # 5-character strings d4..d0 as printed


# ---------------------------------------------------------- measurement

def lsb(vrefn: float, vrefp: float) -> float:
    return (vrefp - vrefn) / NCODES


def decode(bits: str, msb_first: bool = True) -> int:
    """Code of a printed bit string d4..d0; msb_first=False reads the first
    character as the LSB (a reversed bus)."""
    if not _CODE.match(bits):
        raise ValueError(f"{bits!r} is not five characters 0 or 1")
    return int(bits if msb_first else bits[::-1], 2)


def codes_of(ramp: Ramp, msb_first: bool = True) -> list:
    return [decode(b, msb_first) for b in ramp.bits]


def _check_codes(codes) -> None:
    for c in codes:
        if not (isinstance(c, int) and 0 <= c < NCODES):
            raise ValueError(f"code {c!r} outside 0 .. {NCODES - 1}")


def below_counts(codes) -> list:
    """n_k, the number of points whose code is below k, for k = 1 .. 31
    (index 0 holds n_1)."""
    _check_codes(codes)
    hist = [0] * NCODES
    for c in codes:
        hist[c] += 1
    out, run = [], 0
    for k in range(1, NCODES):
        run += hist[k - 1]
        out.append(run)
    return out


def missing_codes(codes) -> int:
    """Number of codes 0 .. 31 never produced."""
    _check_codes(codes)
    return NCODES - len(set(codes))


def check_defined(codes) -> None:
    """Raise UndefinedError unless every transition 1 .. 31 lies inside
    the ramp (codes 0 and 31 both produced) and T31 > T1."""
    n = below_counts(codes)
    if n[0] == 0:
        raise UndefinedError("code 0 never appears: T1 lies below the ramp")
    if n[-1] == len(codes):
        raise UndefinedError("code 31 never appears: T31 lies above the "
                             "ramp")
    if n[-1] == n[0]:
        raise UndefinedError("no code 1 .. 30 appears: T31 = T1, no LSB'")


def dnl_inl(codes):
    """Terminal-based DNL_k (k = 1 .. 30) and INL_k (k = 1 .. 31) in LSB
    from the code density, as two lists."""
    check_defined(codes)
    n = below_counts(codes)
    span = n[-1] - n[0]                  # 30 LSB' in steps
    dnl = [(NCODES - 2) * (n[k + 1] - n[k]) / span - 1
           for k in range(NCODES - 2)]
    inl = [(NCODES - 2) * (n[k] - n[0]) / span - k
           for k in range(NCODES - 1)]
    return dnl, inl


def transitions_v(ramp: Ramp, codes) -> list:
    """T_k in volts, k = 1 .. 31: v_0 + (n_k - 0.5) * step."""
    step = (ramp.vin[-1] - ramp.vin[0]) / (len(ramp.vin) - 1)
    return [ramp.vin[0] + (nk - 0.5) * step for nk in below_counts(codes)]


def running_median(codes, width: int = MEDIAN_POINTS) -> list:
    """Median of each full window of `width` (odd) points, centred: the
    points width // 2 .. N - 1 - width // 2."""
    if width < 1 or width % 2 == 0:
        raise ValueError("the median window must be odd")
    half = width // 2
    return [sorted(codes[i - half:i + half + 1])[half]
            for i in range(half, len(codes) - half)]


def falls(codes, by_more_than: int = 1) -> int:
    """Places where the code falls by more than `by_more_than` from one
    point to the next."""
    return sum(1 for a, b in zip(codes, codes[1:]) if a - b > by_more_than)


def nonmonotonic(codes) -> int:
    """Falls by more than one code of the 33-point running median."""
    _check_codes(codes)
    return falls(running_median(codes))


def bit_order_reversed(ramp: Ramp) -> bool:
    """True when the ramp read MSB first is non-monotonic while read with
    the first bit as the LSB it is monotonic."""
    return (nonmonotonic(codes_of(ramp)) > 0
            and nonmonotonic(codes_of(ramp, msb_first=False)) == 0)


def figures(ramp: Ramp) -> dict:
    """The printed figures; raises UndefinedError when DNL is undefined."""
    codes = codes_of(ramp)
    dnl, inl = dnl_inl(codes)
    return {
        "dnl_max_lsb": worst_abs(dnl),
        "inl_max_lsb": worst_abs(inl),
        "missing_codes": missing_codes(codes),
        "nonmonotonic": nonmonotonic(codes),
    }


def table(ramp: Ramp) -> list:
    """Rows (k, T_k V, DNL_k or None, INL_k), k = 1 .. 31."""
    codes = codes_of(ramp)
    dnl, inl = dnl_inl(codes)
    t = transitions_v(ramp, codes)
    return [(k, t[k - 1], dnl[k - 1] if k < NCODES - 1 else None,
             inl[k - 1]) for k in range(1, NCODES)]


# --------------------------------------------------------------- reader

def parse(text: str) -> Ramp:
    """Read a format-1 ramp record; raise a RecordError on any departure
    from the format."""
    lines = text.splitlines()
    vrefn, vrefp, i = records.references(lines, FIRST_LINE)
    tok, n, i = records.header(lines, i, "points")
    npts = records.integer(tok, "points", n)
    if npts < 2:
        raise HeaderError(f"line {n}: points must be 2 or more")

    def read(ln, lineno):
        f = ln.split()
        if len(f) != 2:
            raise FieldError(f"line {lineno}: a data line is vin and a code, found {ln!r}")
        v = records.number(f[0], "vin", lineno)
        if not _CODE.match(f[1]):
            raise FieldError(f"line {lineno}: code {f[1]!r} is not five characters 0 or 1")
        return v, f[1]

    def looks_like_data(ln):
        f = ln.split()
        return len(f) == 2 and bool(_NUM.match(f[0])) and bool(_CODE.match(f[1]))

    data = records.body(lines, i, npts, read, looks_like_data)
    vin = [v for v, _ in data]
    bits = [c for _, c in data]

    step = (vin[-1] - vin[0]) / (npts - 1)
    for j, (a, b) in enumerate(zip(vin, vin[1:])):
        if not b > a:
            raise StepError(f"data line {j + 2}: vin {b!r} not above "
                            f"{a!r}")
        if abs((b - a) - step) > STEP_TOL * step:
            raise StepError(f"data line {j + 2}: step {b - a:.6g} V, "
                            f"mean step {step:.6g} V")
    nominal = lsb(vrefn, vrefp) / POINTS_PER_LSB
    if abs(step - nominal) > STEP_TOL * nominal:
        raise StepError(f"step {step:.6g} V is not one {POINTS_PER_LSB}th "
                        f"of an LSB ({nominal:.6g} V)")
    return Ramp(vrefn, vrefp, vin, bits)


def load(path) -> Ramp:
    return parse(records.read_text(path))


# ------------------------------------------------------------------ CLI

def write_csv(path, rows) -> None:
    with open(path, "w", encoding="ascii") as fh:
        fh.write("k,t_v,dnl_lsb,inl_lsb\n")
        for k, t, d, i in rows:
            fh.write(f"{k},{t:.10f},{'' if d is None else f'{d:.6f}'},"
                     f"{i:.6f}\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        description="DNL, INL and missing codes of a sar5 ramp record.")
    ap.add_argument("record", help="ramp record file (format 1)")
    ap.add_argument("--csv", metavar="FILE",
                    help="write the per-code table k, T_k, DNL_k, INL_k")
    args = ap.parse_args(argv)

    try:
        ramp = load(args.record)
        figs = figures(ramp)
        rows = table(ramp)
    except RecordError as e:
        print(f"lin: {type(e).__name__}: {e}", file=sys.stderr)
        return EXIT_RECORD
    except UndefinedError as e:
        print(f"lin: DNL and INL undefined: {e}", file=sys.stderr)
        return EXIT_UNDEFINED

    if args.csv:
        write_csv(args.csv, rows)
    print(f"dnl_max_lsb = {figs['dnl_max_lsb']:.6f}")
    print(f"inl_max_lsb = {figs['inl_max_lsb']:.6f}")
    print(f"missing_codes = {figs['missing_codes']}")
    print(f"nonmonotonic = {figs['nonmonotonic']}")
    if figs["nonmonotonic"]:
        msg = (f"lin: the transfer is not monotonic: its code, after a "
               f"{MEDIAN_POINTS}-point running median, falls by two or "
               f"more at {figs['nonmonotonic']} places; code-density DNL "
               f"and INL do not describe it")
        if bit_order_reversed(ramp):
            msg += ("; read d0 first it is monotonic: the bit order is "
                    "reversed")
        print(msg, file=sys.stderr)
        return EXIT_NONMONOTONIC
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
