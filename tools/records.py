"""What the measurement tools share (tools/lin.py, tools/fft.py and tools/staircase.py): the
worst-of pick, the records' errors, number fields, and for the format-1 records of the model's
bench (a first line that names the record, then `vrefn`, `vrefp` and a count, each after any
comment lines, then exactly that many data lines and `end`) the header and body readers.
Nothing is guessed or skipped: any departure raises a RecordError.
"""
import re

INT = re.compile(r"[0-9]+\Z")
NUM = re.compile(r"[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?\Z")
CODE = re.compile(r"[01]{5}\Z")
END_LINE = "end"


class RecordError(ValueError):
    """A record that cannot be read in its format."""


class RecordMissingError(RecordError):
    """No record file where one was expected."""


class HeaderError(RecordError):
    """First line, or a header line, missing, out of order or invalid."""


class CountError(RecordError):
    """The number of data lines differs from the count the record states."""


class TruncatedError(CountError):
    """The record stops before its `end` line."""


class FieldError(RecordError):
    """An unparsable line: a bad number or code, extra or missing fields, a blank line, a
    comment among the data, text after `end`."""


class UndefinedError(ValueError):
    """The record reads, but the figures are undefined on it."""


def number(tok: str, what: str, lineno: int) -> float:
    if not NUM.match(tok):
        raise FieldError(f"line {lineno}: {what} {tok!r} is not a number")
    return float(tok)


def integer(tok: str, what: str, lineno: int) -> int:
    if not INT.match(tok):
        raise FieldError(f"line {lineno}: {what} {tok!r} is not an integer")
    return int(tok)


def header(lines, i, key):
    """Skip comments from line index i; the next line must be `key V`.
    Returns (value token, its line number, next index)."""
    while i < len(lines) and lines[i].startswith("#"):
        i += 1
    if i >= len(lines):
        raise TruncatedError(f"record ends before the {key!r} line")
    f = lines[i].split()
    if not f or f[0] != key:
        raise HeaderError(f"line {i + 1}: expected {key!r}, found {lines[i]!r}")
    if len(f) != 2:
        raise FieldError(f"line {i + 1}: {key!r} needs one value")
    return f[1], i + 1, i + 1


def references(lines, first_line):
    """The first line, then `vrefn` and `vrefp` (vrefp above vrefn).
    Returns (vrefn, vrefp, next index)."""
    if not lines or lines[0] != first_line:
        raise HeaderError(f"line 1: first line must be {first_line!r}")
    tok, n, i = header(lines, 1, "vrefn")
    vrefn = number(tok, "vrefn", n)
    tok, n, i = header(lines, i, "vrefp")
    vrefp = number(tok, "vrefp", n)
    if not vrefp > vrefn:
        raise HeaderError(f"line {n}: vrefp must be above vrefn")
    return vrefn, vrefp, i


def body(lines, i, count, read, looks_like_data):
    """Exactly `count` data lines from index i, each turned into an item by
    read(line, lineno) (which raises FieldError on a bad one), then `end` and nothing
    after it. looks_like_data(line) tells a surplus data line (a CountError) from
    garbage (a FieldError) where `end` should be. Returns the items."""
    items = []
    while len(items) < count:
        if i >= len(lines):
            raise TruncatedError(f"record ends after {len(items)} of {count} data lines, "
                                 f"with no {END_LINE!r} line")
        if lines[i] == END_LINE:
            raise CountError(f"line {i + 1}: {len(items)} data lines, {count} stated")
        items.append(read(lines[i], i + 1))
        i += 1
    if i >= len(lines):
        raise TruncatedError(f"no {END_LINE!r} line after {count} data lines")
    if lines[i] != END_LINE:
        if looks_like_data(lines[i]):
            raise CountError(f"line {i + 1}: more than the {count} data lines stated")
        raise FieldError(f"line {i + 1}: expected {END_LINE!r}, found {lines[i]!r}")
    if i + 1 != len(lines):
        raise FieldError(f"line {i + 2}: text after {END_LINE!r}")
    return items


def read_text(path) -> str:
    """The record file's text, ASCII; a missing or unreadable file raises."""
    try:
        with open(path, encoding="ascii") as fh:
            return fh.read()
    except FileNotFoundError:
        raise RecordMissingError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as e:
        raise RecordError(f"{path}: unreadable: {e}") from None


def worst_abs(values) -> float:
    """Largest |value|; an empty list has no worst and fails."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    worst = abs(values[0])
    for v in values[1:]:
        if abs(v) > worst:
            worst = abs(v)
    return worst
