#!/usr/bin/env python3
"""Staircase measurement for the 5-bit SAR ADC.

The staircase bench drives 64 input steps, two per code,

    Vin_j = Vrefn + (j + 0.5) * LSB / 2,    j = 0 .. 63,
    LSB   = (Vrefp - Vrefn) / 32            (18.75 mV at 0.6 V .. 1.2 V),

runs one conversion at each, in the order j = 0, 63, 1, 62, 2, 61, ... (so
that every conversion follows a step of up to full scale, up or down), and
writes a record file.  The ideal code of step j is
floor((Vin_j - Vrefn) / LSB) = floor(j / 2).

Record format, version 2
------------------------
Plain text, one item a line, fields separated by blanks.  Lines that are
empty or start with '#' are comments and may appear anywhere.  The first
other line names the format and its version; header lines follow in any
order, each at most once (steps, vrefn and vrefp required); then one line
per step, in the order the steps were converted; then the end line:

    sar5-staircase 2
    steps 64
    vrefn 0.6
    vrefp 1.2
    vdd 1.8                     (optional: bits are logic levels in volts)
    # j vin_v d4 d3 d2 d1 d0
    step 0 0.6046875 0 0 0 0 0
    step 63 1.1953125 1 1 1 1 1
    step 1 0.6140625 0 0 0 0 0
    ...
    end 64

steps N   number of step lines, N >= 1 (the bench writes 64).
vrefn V   low reference in volts.
vrefp V   high reference in volts, above vrefn.
vdd V     optional, above 0.  Without it each bit field must be exactly
          0 or 1 (as a number: 0, 1, 0.0, 1e0 ...).  With it each bit
          field is a voltage: at or below 20 % of vdd reads 0, at or above
          80 % reads 1 (threshold vdd / 2), strictly between is undecided
          and fails; below -20 % or above 120 % of vdd is not a logic
          level and fails.
step      j (decimal integer, each of 0 .. N-1 exactly once, in any
          order: the conversion order), vin in volts, then
          the five bits in pin order d4 (MSB) first.  Version 1 had the
          steps in ascending j; it is no longer read.  vin must equal the
          nominal Vin_j from the stated references within 1 uV, so the
          deck must print it with at least 7 significant digits (ngspice's
          `$&vec` gives 6, up to 5 uV off above 1 V: echo the step
          voltages as literal strings, e.g. from a `foreach` list).
end N     closes the record and repeats N.  Nothing but comments may
          follow it.

Numbers are decimal, optionally signed, with an optional exponent; nan,
inf and anything else unparsable fail.  Every departure from the format
raises a RecordError subclass; nothing is guessed or skipped.

Command line
------------
    python3 tools/staircase.py [-v] [RECORD]

RECORD defaults to $SIGNOFF_DIR/staircase.txt.  On success prints

    code_error_max = N      worst |code - ideal code| over all steps
    missing_codes = N       codes 0..31 never produced
    nonmonotonic = N        steps whose code is below that of step j - 1
    steps = N               step count, for information
    codes_seen = N          distinct codes produced, for information

and exits 0; the limits are judged by signoff, not here.  -v adds a
per-step table on stderr.  A missing or malformed record, or a record
that is not 64 steps long, exits 2 with a message on stderr.  A record
whose bits read as a staircase only when decoded LSB-first prints
`bit order reversed`, no figures, and exits 3.
"""

import argparse
import math
import os
import sys
from typing import NamedTuple, Optional, Sequence

FORMAT_NAME = "sar5-staircase"
FORMAT_VERSION = 2
BITS = 5
NCODES = 1 << BITS
STEPS = 64                # two steps per code
STEPS_PER_CODE = STEPS // NCODES
VIN_TOL = 1e-6            # volts; a vin further off is a garbled line
UNDECIDED_LO = 0.2        # fractions of vdd bounding the undecided band
UNDECIDED_HI = 0.8
RAIL_MARGIN = 0.2         # levels beyond -20 % .. 120 % of vdd are garbage

EXIT_OK = 0
EXIT_RECORD = 2
EXIT_BIT_ORDER = 3

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import (CountError, FieldError, HeaderError, INT as _INT,  # noqa: E402,F401
                     NUM as _NUM, RecordError, RecordMissingError, TruncatedError,
                     integer as _integer, number as _number, worst_abs)


class VersionError(HeaderError):
    """Format line present but of another version."""


class CountError(RecordError):
    """Step count disagrees between `steps`, the step lines and `end`."""


class StepIndexError(RecordError):
    """A step index repeated."""


class GarbledVinError(RecordError):
    """A step's vin is not the nominal input of that step."""


class UndecidedBitError(RecordError):
    """A bit level that reads as neither 0 nor 1."""


class Step(NamedTuple):
    j: int
    vin: float
    bits: tuple           # 0/1 ints in pin order, d4 first


class Record(NamedTuple):
    vrefn: float
    vrefp: float
    steps: list           # of Step, in ascending j
    vdd: Optional[float] = None   # logic level the bits were printed at
    order: Optional[list] = None  # j in conversion order (None: ascending)


# ---------------------------------------------------------------- model

def interleaved(n: int) -> list:
    """The bench's conversion order 0, n-1, 1, n-2, ...: each step after a
    jump of up to full scale, up or down."""
    out, lo, hi = [], 0, n - 1
    while lo <= hi:
        out.append(lo)
        if hi != lo:
            out.append(hi)
        lo, hi = lo + 1, hi - 1
    return out


def lsb(vrefn: float, vrefp: float) -> float:
    return (vrefp - vrefn) / NCODES


def nominal_vin(j: int, vrefn: float, vrefp: float) -> float:
    """Input of step j: the middle of the j-th half-LSB interval."""
    return vrefn + (j + 0.5) * lsb(vrefn, vrefp) / STEPS_PER_CODE


def ideal_code(vin: float, vrefn: float, vrefp: float) -> int:
    """floor((vin - vrefn) / LSB), clipped to 0 .. 31."""
    code = math.floor((vin - vrefn) / lsb(vrefn, vrefp))
    return min(max(code, 0), NCODES - 1)


def decode(bits: Sequence[int], msb_first: bool = True) -> int:
    """Code of a bit list in pin order (d4 first); msb_first=False reads
    the first pin as the LSB, i.e. a reversed bus."""
    if not bits:
        raise ValueError("no bits to decode")
    code = 0
    for b in (bits if msb_first else reversed(bits)):
        if type(b) is not int or b not in (0, 1):
            raise ValueError(f"bit {b!r} is not 0 or 1")
        code = (code << 1) | b
    return code


def code_errors(codes: Sequence[int], ideal: Sequence[int]) -> list:
    """Signed error code - ideal code at each step."""
    if len(codes) != len(ideal):
        raise ValueError(f"{len(codes)} codes against {len(ideal)} ideal")
    return [c - i for c, i in zip(codes, ideal)]


def _check_codes(codes: Sequence[int]) -> None:
    for c in codes:
        if not (isinstance(c, int) and 0 <= c < NCODES):
            raise ValueError(f"code {c!r} outside 0 .. {NCODES - 1}")


def missing_codes(codes: Sequence[int]) -> int:
    """Number of codes 0 .. 31 that no step produced."""
    _check_codes(codes)
    return NCODES - len(set(codes))


def nonmonotonic(codes: Sequence[int]) -> int:
    """Number of steps whose code is below that of the step before in j
    (Vin rises with j, so the code must never fall); codes in ascending j."""
    _check_codes(codes)
    return sum(1 for a, b in zip(codes, codes[1:]) if b < a)


def codes_of(record: Record, msb_first: bool = True) -> list:
    return [decode(s.bits, msb_first) for s in record.steps]


def ideal_codes(record: Record) -> list:
    return [ideal_code(s.vin, record.vrefn, record.vrefp)
            for s in record.steps]


def bit_order_reversed(record: Record) -> bool:
    """True when the MSB-first reading is non-monotonic while the
    LSB-first reading is monotonic and strictly closer to ideal (smaller
    worst |error|): the bus is wired or printed d0 first."""
    ideal = ideal_codes(record)
    msb = codes_of(record, msb_first=True)
    lsb_ = codes_of(record, msb_first=False)
    return (nonmonotonic(msb) > 0 and nonmonotonic(lsb_) == 0
            and worst_abs(code_errors(lsb_, ideal))
            < worst_abs(code_errors(msb, ideal)))


def figures(record: Record) -> dict:
    """Signoff figures of a record, bits read MSB-first."""
    codes = codes_of(record)
    return {
        "code_error_max": worst_abs(code_errors(codes, ideal_codes(record))),
        "missing_codes": missing_codes(codes),
        "nonmonotonic": nonmonotonic(codes),
        "steps": len(codes),
        "codes_seen": len(set(codes)),
    }


# --------------------------------------------------------------- reader

def _bit(tok: str, vdd: Optional[float], lineno: int) -> int:
    v = _number(tok, "bit", lineno)
    if vdd is None:
        if v == 0.0:
            return 0
        if v == 1.0:
            return 1
        raise UndecidedBitError(
            f"line {lineno}: bit {tok!r} is not 0 or 1 and no vdd line "
            f"states a logic level")
    if v < -RAIL_MARGIN * vdd or v > (1 + RAIL_MARGIN) * vdd:
        raise FieldError(
            f"line {lineno}: bit level {tok!r} V is outside the rails "
            f"of vdd {vdd:g} V")
    edge = 1e-9 * vdd     # 80 % of 1.8 is 1.4400000000000002 in floats
    if UNDECIDED_LO * vdd + edge < v < UNDECIDED_HI * vdd - edge:
        raise UndecidedBitError(
            f"line {lineno}: bit level {tok!r} V is undecided "
            f"(between {UNDECIDED_LO * vdd:g} and {UNDECIDED_HI * vdd:g} V)")
    return 1 if v > vdd / 2 else 0


def parse(text: str) -> Record:
    """Read a version-2 staircase record; raise a RecordError on any
    departure from the format.  The steps come back sorted by j, with
    their conversion order in Record.order."""
    lines = [(n, ln.split()) for n, ln in enumerate(text.splitlines(), 1)
             if ln.strip() and not ln.lstrip().startswith("#")]
    if not lines:
        raise HeaderError("empty record: no format line")
    it = iter(lines)

    n, f = next(it)
    if f[0] != FORMAT_NAME:
        raise HeaderError(f"line {n}: format line '{FORMAT_NAME} "
                          f"{FORMAT_VERSION}' missing")
    if len(f) != 2:
        raise FieldError(f"line {n}: format line needs exactly a version")
    if f[1] != str(FORMAT_VERSION):
        raise VersionError(f"line {n}: version {f[1]!r}, this reader "
                           f"reads {FORMAT_VERSION}")

    header = {}
    steps = []
    seen = set()
    end = None
    for n, f in it:
        key = f[0]
        if end is not None:
            raise FieldError(f"line {n}: {key!r} after the end line")
        if key in ("steps", "vrefn", "vrefp", "vdd"):
            if steps:
                raise HeaderError(f"line {n}: header {key!r} after steps")
            if key in header:
                raise HeaderError(f"line {n}: header {key!r} repeated")
            if len(f) != 2:
                raise FieldError(f"line {n}: {key!r} needs one value")
            if key == "steps":
                header[key] = _integer(f[1], key, n)
                if header[key] < 1:
                    raise HeaderError(f"line {n}: steps must be 1 or more")
            else:
                header[key] = _number(f[1], key, n)
        elif key == "step":
            if not steps:
                for need in ("steps", "vrefn", "vrefp"):
                    if need not in header:
                        raise HeaderError(f"header {need!r} missing "
                                          f"before the first step")
                vrefn, vrefp = header["vrefn"], header["vrefp"]
                vdd = header.get("vdd")
                if not vrefp > vrefn:
                    raise HeaderError("vrefp must be above vrefn")
                if vdd is not None and not vdd > 0:
                    raise HeaderError("vdd must be above 0")
            if len(f) != 3 + BITS:
                raise FieldError(f"line {n}: a step has {2 + BITS} fields "
                                 f"(j vin d4..d0), found {len(f) - 1}")
            j = _integer(f[1], "step index", n)
            if j in seen:
                raise StepIndexError(f"line {n}: step {j} repeated")
            seen.add(j)
            if j >= header["steps"]:
                raise CountError(f"line {n}: step {j} beyond the "
                                 f"{header['steps']} stated")
            vin = _number(f[2], "vin", n)
            nom = nominal_vin(j, vrefn, vrefp)
            if not abs(vin - nom) <= VIN_TOL * (1 + 1e-9):
                raise GarbledVinError(f"line {n}: step {j} vin {f[2]} V, "
                                      f"nominal {nom:.9g} V")
            bits = tuple(_bit(t, vdd, n) for t in f[3:])
            steps.append(Step(j, vin, bits))
        elif key == "end":
            if len(f) != 2:
                raise FieldError(f"line {n}: 'end' needs one count")
            end = _integer(f[1], "end count", n)
            if "steps" not in header:
                raise HeaderError("header 'steps' missing")
            if end != header["steps"]:
                raise CountError(f"line {n}: end {end} but steps "
                                 f"{header['steps']}")
            if len(steps) != header["steps"]:
                raise CountError(f"line {n}: {len(steps)} step lines, "
                                 f"{header['steps']} stated")
        else:
            raise FieldError(f"line {n}: unknown line {key!r}")

    if end is None:
        raise TruncatedError(f"no end line ({len(steps)} step lines read)")
    # N distinct indices, each below N: every step 0 .. N-1 is there once
    order = [s.j for s in steps]
    return Record(vrefn, vrefp, sorted(steps, key=lambda s: s.j), vdd, order)


def load(path: str) -> Record:
    try:
        with open(path, encoding="ascii") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise RecordMissingError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as e:
        raise RecordError(f"{path}: unreadable: {e}") from None
    try:
        return parse(text)
    except RecordError as e:
        raise type(e)(f"{path}: {e}") from None


# --------------------------------------------------------------- writer

def ideal_record(vrefn: float = 0.6, vrefp: float = 1.2,
                 steps: int = STEPS) -> Record:
    """The record an ideal converter gives on the staircase bench, in the
    bench's conversion order."""
    out = []
    for j in range(steps):
        vin = nominal_vin(j, vrefn, vrefp)
        c = ideal_code(vin, vrefn, vrefp)
        out.append(Step(j, vin, tuple((c >> k) & 1
                                      for k in range(BITS - 1, -1, -1))))
    return Record(vrefn, vrefp, out, None, interleaved(steps))


def write(record: Record, comment: str = "",
          vdd: Optional[float] = None) -> str:
    """Text of a version-2 record, steps in the record's conversion order
    (ascending j when it has none).  Bits are written 0/1, or as 0 V / vdd
    levels with a vdd line when vdd is given."""
    out = ["# generated by tools/staircase.py write()"]
    out += [f"# {c}" for c in comment.splitlines()]
    out += [f"{FORMAT_NAME} {FORMAT_VERSION}",
            f"steps {len(record.steps)}",
            f"vrefn {record.vrefn:.10g}",
            f"vrefp {record.vrefp:.10g}"]
    if vdd is not None:
        out.append(f"vdd {vdd:.10g}")
    out.append("# j vin_v d4 d3 d2 d1 d0")
    by_j = {s.j: s for s in record.steps}
    order = record.order if record.order is not None else sorted(by_j)
    for s in (by_j[j] for j in order):
        if vdd is None:
            levels = [str(b) for b in s.bits]
        else:
            levels = [f"{b * vdd:.10g}" for b in s.bits]
        out.append(f"step {s.j} {s.vin:.10g} " + " ".join(levels))
    out.append(f"end {len(record.steps)}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ CLI

def _table(record: Record) -> str:
    rows = ["   j      vin_v  d4..d0 code ideal err"]
    for s, c, i in zip(record.steps, codes_of(record), ideal_codes(record)):
        rows.append(f"{s.j:4d} {s.vin:10.7f}  {''.join(map(str, s.bits))}"
                    f"  {c:4d} {i:5d} {c - i:+3d}")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        description="Figures of a sar5 staircase record.")
    ap.add_argument("record", nargs="?",
                    help="record file (default $SIGNOFF_DIR/staircase.txt)")
    ap.add_argument("-v", "--verbose", action="store_true",
                    help="per-step table on stderr")
    args = ap.parse_args(argv)

    path = args.record
    if path is None:
        sd = os.environ.get("SIGNOFF_DIR")
        if not sd:
            print("staircase: no RECORD given and SIGNOFF_DIR not set",
                  file=sys.stderr)
            return EXIT_RECORD
        path = os.path.join(sd, "staircase.txt")
    try:
        record = load(path)
        if len(record.steps) != STEPS:
            raise CountError(f"{path}: {len(record.steps)} steps; the "
                             f"staircase bench writes {STEPS}")
    except RecordError as e:
        print(f"staircase: {type(e).__name__}: {e}", file=sys.stderr)
        return EXIT_RECORD

    if args.verbose:
        print(_table(record), file=sys.stderr)
    if bit_order_reversed(record):
        print("bit order reversed")
        print("staircase: bits read LSB-first give the staircase; the "
              "deck or the pins have d4..d0 reversed", file=sys.stderr)
        return EXIT_BIT_ORDER
    for name, value in figures(record).items():
        print(f"{name} = {value}")
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
