#!/usr/bin/env python3
"""The comparator's input-referred noise and offset from a record of its decisions.

The noise bench (benches/blk_noise.py) makes many decisions of the comparator at a few small
fixed inputs vx = v(inn) - v(inp) around its trip point and writes one line a decision. This
reads that record and fits, by maximum likelihood, the Gaussian whose tail is the fraction of
decisions that come out high (probit, mean and sigma both free).

Record format 1
---------------
Plain text, one item a line:

    # sar5 comparator decisions, format 1   first line, exactly this
    # ...                                   any number of comment lines
    vdd 1.8                                 the supply, V, above 0: the logic levels' scale
    decisions 240                           N, the number of data lines
    -0.1234 1.7999                          vx in mV, then the output in V where the
    ...                                     controller reads it
    end                                     last line, exactly this

Comment lines (starting with '#') may stand anywhere between the first line and `decisions`;
the header lines come in the order shown. Then come exactly N data lines, then `end` and
nothing after it. A data line is two decimal numbers separated by blanks. An output above
3/4 vdd is a high decision (cmp = 1: inn below inp by more than the offset, Vin above the
trip point), one below 1/4 vdd a low one; one in between was not resolved where it is read
and fails the record. Anything else -- a missing, repeated or unknown line, a blank line, a
comment among the data, a count that disagrees, a record cut short -- raises a RecordError;
nothing is guessed or skipped.

Measurement
-----------
A decision comes out high when vx + v_n < mu, v_n Gaussian of rms sigma: the offset mu and
the noise sigma both referred to inn (Vx), as the model takes them. So

    P(high | vx) = Phi((mu - vx) / sigma) = Phi(a + b vx),   a = mu / sigma, b = -1 / sigma,

and (a, b) maximise the log-likelihood sum_i [h_i ln P_i + (n_i - h_i) ln(1 - P_i)] over the
levels i (n_i decisions, h_i high), by Newton's method on the expected information (Fisher
scoring, each step halved until the likelihood does not fall), from the least-squares line through the levels' clipped probits. The standard
errors come from the inverse of that information at the optimum, carried to sigma = -1/b and
mu = -a/b by their derivatives. Undefined, with nothing printed (UndefinedError):
  - b >= 0, or every high decision at or above every low one: the fraction high does not
    fall as vx rises (a record of the fraction low, or of inputs swapped): no sigma;
  - fewer than two levels, or a record whose levels do not overlap (every high decision at or
    below every low one, so that at most one level holds both outcomes): the likelihood has no
    maximum (sigma -> 0), the inputs did not reach the noise;
  - no convergence in 100 steps.

The precision: at levels near +/- 1.5 sigma each decision carries an information of about
0.6 / sigma^2 on sigma, so the standard error of sigma is about 1.3 sigma / sqrt(N).

Prints: noise_rms_mv, noise_se_mv, offset_mv, offset_se_mv, decisions, levels; the table of
the levels as comments.

    python3 tools/probit.py RECORD
"""
import math
import sys

try:
    from records import (FieldError, HeaderError, RecordError, UndefinedError, body, header,
                         integer, number, read_text)
except ImportError:   # imported from outside tools/
    from tools.records import (FieldError, HeaderError, RecordError, UndefinedError, body,  # noqa: F401
                               header, integer, number, read_text)

FIRST_LINE = "# sar5 comparator decisions, format 1"


def parse(text):
    """The record's text -> (vdd, [(vx_mv, high)]), high True or False."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines = lines[:-1]
    if not lines or lines[0] != FIRST_LINE:
        raise HeaderError(f"line 1: first line must be {FIRST_LINE!r}")
    tok, n, i = header(lines, 1, "vdd")
    vdd = number(tok, "vdd", n)
    if not vdd > 0:
        raise HeaderError(f"line {n}: vdd must be above 0")
    tok, n, i = header(lines, i, "decisions")
    count = integer(tok, "decisions", n)
    if count < 1:
        raise HeaderError(f"line {n}: no decisions")

    def read(line, lineno):
        f = line.split()
        if len(f) != 2 or line != line.strip():
            raise FieldError(f"line {lineno}: expected 'vx_mv out_v', found {line!r}")
        vx = number(f[0], "vx", lineno)
        out = number(f[1], "out", lineno)
        if out > 0.75 * vdd:
            return vx, True
        if out < 0.25 * vdd:
            return vx, False
        raise FieldError(f"line {lineno}: output {out} V not resolved (between 1/4 and 3/4 of vdd)")

    def looks_like_data(line):
        f = line.split()
        return len(f) == 2 and all(any(c.isdigit() for c in t) for t in f)

    return vdd, body(lines, i, count, read, looks_like_data)


def levels(decisions):
    """[(vx_mv, n, high)] ascending in vx."""
    t = {}
    for vx, h in decisions:
        n, k = t.get(vx, (0, 0))
        t[vx] = (n + 1, k + (1 if h else 0))
    return [(vx, n, k) for vx, (n, k) in sorted(t.items())]


def _phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def _cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def _sf(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def _probit(p):
    """Inverse of the normal CDF, by bisection (the start only)."""
    lo, hi = -10.0, 10.0
    for _ in range(80):
        mid = (lo + hi) / 2
        if _cdf(mid) < p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def fit(table):
    """ML probit on [(vx, n, high)]: returns dict sigma, sigma_se, mu, mu_se, a, b."""
    if len(table) < 2:
        raise UndefinedError("fewer than two input levels: no sigma")
    highs = [vx for vx, n, k in table if k > 0]
    lows = [vx for vx, n, k in table if k < n]
    if not highs:
        raise UndefinedError("no decision came out high: the inputs did not reach the trip point")
    if not lows:
        raise UndefinedError("no decision came out low: the inputs did not reach the trip point")
    if min(highs) >= max(lows):
        raise UndefinedError("every high decision lies at or above every low one: the fraction high"
                             " rises with vx (a record of the fraction low, or of swapped inputs)")
    if max(highs) <= min(lows):
        raise UndefinedError("the levels do not overlap (every high decision at or below every low"
                             " one, at most one level holding both): the likelihood has no maximum,"
                             " the noise is not resolved")
    # the levels centred on their mean, xm (keeps the information matrix well conditioned);
    # below, a is the intercept at xm
    xm = sum(vx for vx, _, _ in table) / len(table)
    table = [(vx - xm, n, k) for vx, n, k in table]
    # start: least squares through the clipped probits of the levels' fractions
    xs, zs, ws = [], [], []
    for vx, n, k in table:
        p = min(max(k / n, 0.5 / n), 1 - 0.5 / n)
        xs.append(vx)
        zs.append(_probit(p))
        ws.append(n)
    sw = sum(ws)
    mx = sum(w * x for w, x in zip(ws, xs)) / sw
    mz = sum(w * z for w, z in zip(ws, zs)) / sw
    sxx = sum(w * (x - mx) ** 2 for w, x in zip(ws, xs))
    sxz = sum(w * (x - mx) * (z - mz) for w, x, z in zip(ws, xs, zs))
    b = sxz / sxx if sxx > 0 else -1.0
    a = mz - b * mx
    def loglik(a, b):
        ll = 0.0
        for vx, n, k in table:
            z = a + b * vx
            ll += k * math.log(max(_cdf(z), 1e-300)) + (n - k) * math.log(max(_sf(z), 1e-300))
        return ll

    info = None
    ll = loglik(a, b)
    for _ in range(100):
        g0 = g1 = i00 = i01 = i11 = 0.0
        for vx, n, k in table:
            z = max(min(a + b * vx, 30.0), -30.0)
            p, q, d = _cdf(z), _sf(z), _phi(z)
            p, q = max(p, 1e-300), max(q, 1e-300)
            # score of the binomial log-likelihood in z, and its expected information
            s = d * (k / p - (n - k) / q)
            w = n * d * d / (p * q)
            g0 += s
            g1 += s * vx
            i00 += w
            i01 += w * vx
            i11 += w * vx * vx
        det = i00 * i11 - i01 * i01
        if not det > 0:
            raise UndefinedError("singular information: the levels do not resolve sigma")
        info = (i00, i01, i11, det)
        da = (i11 * g0 - i01 * g1) / det
        db = (-i01 * g0 + i00 * g1) / det
        # the step halved until the likelihood does not fall
        step = 1.0
        while True:
            a1, b1 = a + step * da, b + step * db
            ll1 = loglik(a1, b1)
            if ll1 >= ll - 1e-12 * abs(ll) or step < 1e-9:
                break
            step /= 2
        a, b, ll = a1, b1, ll1
        if abs(step * db) <= 1e-10 * (abs(b) + 1e-30) and abs(step * da) <= 1e-10 * (1 + abs(a)):
            break
    else:
        raise UndefinedError("the fit did not converge in 100 steps")
    if not b < 0:
        raise UndefinedError("the fraction high rises with vx (a record of the fraction low, or"
                             " of swapped inputs): no sigma")
    i00, i01, i11, det = info
    vaa, vab, vbb = i11 / det, -i01 / det, i00 / det
    sigma, mu = -1.0 / b, xm - a / b
    sigma_se = math.sqrt(vbb) / (b * b)
    # mu = xm - a/b: d mu/da = -1/b, d mu/db = a/b^2
    ga, gb = -1.0 / b, a / (b * b)
    mu_se = math.sqrt(max(ga * ga * vaa + 2 * ga * gb * vab + gb * gb * vbb, 0.0))
    return {"sigma": sigma, "sigma_se": sigma_se, "mu": mu, "mu_se": mu_se, "a": a - b * xm, "b": b}


def measure(text):
    """The record's text -> (figures, table, fit)."""
    vdd, dec = parse(text)
    table = levels(dec)
    f = fit(table)
    figs = {"noise_rms_mv": f["sigma"], "noise_se_mv": f["sigma_se"], "offset_mv": f["mu"],
            "offset_se_mv": f["mu_se"], "decisions": len(dec), "levels": len(table)}
    return figs, table, f


def report(figs, table, f):
    out = ["# level vx_mv decisions high fraction_high fitted"]
    for vx, n, k in table:
        out.append(f"# {vx:+.6f} {n} {k} {k / n:.4f} {_cdf(f['a'] + f['b'] * vx):.4f}")
    for key in ("noise_rms_mv", "noise_se_mv", "offset_mv", "offset_se_mv"):
        out.append(f"{key} = {figs[key]:.6f}")
    out.append(f"decisions = {figs['decisions']}")
    out.append(f"levels = {figs['levels']}")
    return "\n".join(out)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: probit.py RECORD")
    try:
        figs, table, f = measure(read_text(argv[0]))
    except (RecordError, UndefinedError) as e:
        sys.exit(f"probit.py: {argv[0]}: {type(e).__name__}: {e}")
    print(report(figs, table, f))


if __name__ == "__main__":
    main(sys.argv[1:])
