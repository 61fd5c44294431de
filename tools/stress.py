"""Device stress from a transient: the terminal-pair voltages of each device against the
rating, their excursions past it, the channel's state while gate-bulk is past it, and the
junctions' bias (design review R16; architecture section 4, input range).

Definitions (every voltage is a difference of two node voltages at the same time point):

  pair magnitude    |V(a) - V(b)| for a pair of a device's terminals: gate-source,
                    gate-drain, drain-source (MOS), top-bottom (MIM)
  settled           a time point inside a settled window: from SETTLE_BEFORE_S to
                    SETTLE_AFTER_S before each half-clock edge (the clock's edges lie at every
                    multiple of T/2 from t = 0), where no switching edge's overshoot remains
  over              a magnitude above LIMIT_V + ALLOW_V: a node driven to a rail reads the
                    rail to within rounding, so a pair across the supply at ff_hot
                    (1.98 V) reads up to 0.5 mV over 1.98 V without being over it
  excursion         a run of time points over, its start and end each taken where the
                    magnitude crosses LIMIT_V + ALLOW_V (linear between time points): its
                    duration and its peak
  channel on        NMOS: V(g) - max(V(d), V(s)) > vth; PMOS: min(V(d), V(s)) - V(g) > vth,
                    with vth the device's own threshold from the simulator (ngspice's BSIM4
                    vth is positive for both kinds: the threshold in the device's polarity),
                    so the channel is formed from source to drain and the oxide faces the
                    channel, not the bulk
  gate-bulk off     |V(g) - V(b)| at the time points where the channel is not on; where the
                    simulator's vth was not saved for a device, every time point counts
                    as off (the state was not read)
  junction          reverse bias of drain-bulk and source-bulk: V(d) - V(b) and V(s) - V(b)
                    for NMOS, V(b) - V(d) and V(b) - V(s) for PMOS; an n-well whose net is
                    not vdda: V(well) - V(vss) (the p-substrate is vss); a negative reverse
                    bias is a forward bias

  tail              an excursion over LIMIT_V + TAIL_V, 1 % of the rating, measured as the
                    excursions are

A breach of the rule (design review R16):
  1. a pair magnitude over in a settled window;
  2. a tail of a pair magnitude longer than EXCURSION_S;
  3. the same two for gate-bulk off;
  4. a junction's reverse bias above the junction rating at any time point.
Between the settled windows a pair may pass the rating by up to TAIL_V for any time, and by
more for up to EXCURSION_S. TAIL_V is 1 % of the rating: a net that a kit standard cell drives
to vdda at this corner is pushed past it by the edges of its loads and drains back through the
cell's output device, over nanoseconds where that load is large. On the extracted core at
ff_hot (the device bench on commit f7674ab, doc/failures.md F37) the kit's buffer on trk_in
held its own output 11.1 mV past vdda for 4.2 ns; judged from 0.5 mV, 127 such tails of at
most 18.4 mV and 4.2 ns were breaches there, each in a state that the settled windows read
within 0.5 mV.
EXCURSION_S is 1 ns: a switching edge's overshoot past a rail (Miller coupling of the gate
through its overlap capacitance, as in every CMOS gate at this supply, the kit's standard cells
too) lasts about as long as the edge, tens of picoseconds, and the kit's buffers that drive
the core stay past a rail by more than 0.5 mV for some 0.2 ns after an edge at ff_hot (the
device bench prints them); 1 ns is some twenty edges long and a twenty-sixth of the 26 ns half
clock. A level held past the rating, such as a floating node coupled past a rail, lasts from
its cause to the next edge that restores it, nanoseconds at least. Every device's longest
excursion is printed, so that the margin to EXCURSION_S shows.

  read_raw(path)        an ngspice binary raw file of a real transient: Raw(names, data)
  settled_mask(t, half) the settled time points
  excursions(t, x, lim) the excursions of x over lim: [(start, end, peak)]
  channel_on(kind, vd, vg, vs, vth)   the channel's state at each time point
  pair_figures(t, x, settled)         Pair(any, settled, longest, the longest's peak and start)
"""
import collections
import os

import numpy as np

LIMIT_V = 1.98            # the rule's rating at ff_hot (design review R16)
ALLOW_V = 0.5e-3          # a rail read to within rounding
TAIL_V = 0.01 * LIMIT_V   # 19.8 mV: how far past the rating a pair may stay between settled windows
EXCURSION_S = 1e-9        # the longest excursion past LIMIT_V + TAIL_V, a switching edge's overshoot
SETTLE_BEFORE_S = 2e-9
SETTLE_AFTER_S = 0.5e-9

Raw = collections.namedtuple("Raw", "names data")
Pair = collections.namedtuple("Pair", "any settled longest_s peak at tail_s tail_peak tail_at",
                              defaults=(0.0, 0.0, 0.0))


class StressError(RuntimeError):
    pass


def read_raw(path):
    """An ngspice binary raw file of one real analysis: the vectors' names (lower case, as
    ngspice wrote them) and the data, one row a time point, memory-mapped."""
    if not os.path.isfile(path):
        raise StressError(f"no raw file {path}")
    size = os.path.getsize(path)
    head = {}
    names = []
    with open(path, "rb") as f:
        pos = 0
        nvar = npts = None
        in_vars = False
        while True:
            line = f.readline()
            if not line:
                raise StressError(f"{path}: no 'Binary:' line")
            pos += len(line)
            text = line.decode("ascii", "replace").rstrip("\n")
            if text.strip() == "Binary:":
                break
            if in_vars and text.startswith(("\t", " ")):
                f3 = text.split()
                if len(f3) < 3 or not f3[0].isdigit() or int(f3[0]) != len(names):
                    raise StressError(f"{path}: garbled variable line '{text}'")
                names.append(f3[1].lower())
                continue
            in_vars = False
            key, _, val = text.partition(":")
            head[key.strip()] = val.strip()
            if key.strip() == "Variables":
                in_vars = True
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count")
    if head.get("Flags", "").split() != ["real"]:
        raise StressError(f"{path}: flags '{head.get('Flags')}', not a real analysis")
    if len(names) != nvar or nvar < 2 or names[0] != "time":
        raise StressError(f"{path}: {len(names)} variables read of {nvar}, the first '{names[:1]}'")
    if npts < 2 or size - pos != 8 * nvar * npts:
        raise StressError(f"{path}: {size - pos} bytes of data for {npts} points of {nvar} variables")
    data = np.memmap(path, dtype="<f8", mode="r", offset=pos, shape=(npts, nvar))
    t = data[:, 0]
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise StressError(f"{path}: time does not rise at every point")
    return Raw(names, data)


def column(raw, name):
    """One vector of a raw file, by its name as ngspice wrote it."""
    try:
        k = raw.names.index(name.lower())
    except ValueError:
        raise StressError(f"the raw file has no vector {name}")
    x = np.asarray(raw.data[:, k])
    if not np.all(np.isfinite(x)):
        raise StressError(f"vector {name} is not finite at every point")
    return x


def settled_mask(t, half):
    """True at the time points from SETTLE_BEFORE_S to SETTLE_AFTER_S before an edge at a
    multiple of half."""
    if half <= SETTLE_BEFORE_S:
        raise StressError(f"a half clock of {half} s holds no settled window")
    ph = np.mod(t, half)
    return (ph >= half - SETTLE_BEFORE_S) & (ph < half - SETTLE_AFTER_S)


def excursions(t, x, lim):
    """The runs of x above lim: [(start, end, peak)], the ends interpolated linearly at lim
    (a run that starts or ends the record starts or ends with it)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2:
        raise StressError("time and values differ in shape")
    above = x > lim
    if not above.any():
        return []
    d = np.diff(above.astype(np.int8))
    starts = list(np.nonzero(d == 1)[0] + 1)
    ends = list(np.nonzero(d == -1)[0] + 1)     # first point after the run
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        ends.append(len(x))
    out = []
    for i, j in zip(starts, ends):
        if i == 0:
            t0 = t[0]
        else:
            t0 = t[i - 1] + (lim - x[i - 1]) / (x[i] - x[i - 1]) * (t[i] - t[i - 1])
        if j == len(x):
            t1 = t[-1]
        else:
            t1 = t[j - 1] + (lim - x[j - 1]) / (x[j] - x[j - 1]) * (t[j] - t[j - 1])
        out.append((float(t0), float(t1), float(x[i:j].max())))
    return out


def pair_figures(t, x, settled, lim=LIMIT_V + ALLOW_V, tail=LIMIT_V + TAIL_V):
    """A magnitude's worst at any time point and in the settled windows, its longest excursion
    over lim with that excursion's peak and start, and its longest over tail likewise (0, 0, 0
    where it has none)."""
    x = np.asarray(x, dtype=float)
    if not settled.any():
        raise StressError("no settled time point")
    def longest(level):
        exc = excursions(t, x, level)
        e = max(exc, key=lambda e: e[1] - e[0]) if exc else (0.0, 0.0, 0.0)
        return e[1] - e[0], e[2], e[0]
    lo, hi = longest(lim), longest(tail)
    return Pair(float(x.max()), float(x[settled].max()), lo[0], lo[1], lo[2], hi[0], hi[1], hi[2])


def channel_on(kind, vd, vg, vs, vth):
    """The channel's state at each time point (kind 'n' or 'p')."""
    if kind == "n":
        return vg - np.maximum(vd, vs) > vth
    if kind == "p":
        return np.minimum(vd, vs) - vg > vth
    raise StressError(f"device kind {kind!r}")


def breaches(name, what, fig, lim=LIMIT_V + ALLOW_V, tail=LIMIT_V + TAIL_V, longest=EXCURSION_S):
    """The breaches of one magnitude's figures: settled over, or a tail too long."""
    out = []
    if fig.settled > lim:
        out.append(f"{name} {what}: {fig.settled:.4f} V settled (over {lim:.4f} V)")
    if fig.tail_s > longest:
        out.append(f"{name} {what}: {fig.tail_s * 1e9:.3f} ns over {tail:.4f} V from {fig.tail_at * 1e9:.1f} ns,"
                   f" peak {fig.tail_peak:.4f} V (longer than {longest * 1e9:g} ns)")
    return out
