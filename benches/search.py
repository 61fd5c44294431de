#!/usr/bin/env python3
"""Transition searches on the whole sar5 converter (transistors, controller through d_cosim).

A signoff command bench: it runs once for each corner and sample, from the project's root,
with SIGNOFF_DIR, SIGNOFF_HEADER (models, options, corner) and SIGNOFF_NETLIST (the leaf cells
and kit cells) set. Each search is one ngspice transient that bisects its transition, steered
by the converter's own codes (architecture section 5: at most 12 conversions after the reset):

  conversion 0        a warm-up at the bracket's low end, 1.5 LSB below the ideal point
  conversions 1..7    seven bisection steps over the bracket, -1.5 .. +1.5 LSB about the ideal
                      point, each converting the middle of the bracket and keeping the half
                      that holds the transition: 3 LSB / 2^7 = 0.0234 LSB

The figure is the midpoint of the last bracket, one grid step wide: the transition lies
within 0.0117 LSB of it where the converter decides monotonically near it. A last bracket at
either end of the grid fails the search: the transition may lie outside the bracket, and a
transition outside it is never clipped. (The bracket's two ends were converted and checked
before the bisection until the sign-off's CPU passed its budget, doc/failures.md F39: each
search then took 11 conversions for 0.0117 LSB; the ends' check is now the last bracket's.)
The levels lie on a grid of 128 steps over the bracket, so that every level is an exact number the record can
name. A level a few thousandths of an LSB from the transition can read either way from one
netlist to another (a different time-step sequence), and the figure then moves by a step.

ngspice's control loop does the steering: the transient stops 7.5 T into each conversion
(d valid from 7 T, eoc checked high), reads d[4:0], eoc and tcmp at that instant, decides,
alters the level of the next conversion, and resumes. Vin is an ideal source through 1 kOhm
with 1 ns edges: a B source crossfades two DC sources, va and vb, by a 0/1 PULSE x with 1 ns
edges and a period of 16 T, vsrc = v(va)(1 - v(x)) + v(vb) v(x), so each conversion's edge is a
real linear edge with breakpoints at its corners, and the level that is altered is always the
one whose weight is 0 until the next edge. The edge lies at 7.6 T into each conversion, after
the reading (the next level depends on it) and 0.4 T before the next conversion starts
tracking at 8 T; the input switches are open from c2 to the end of c7.

The control loop writes a record, which Python parses strictly and checks: the levels that the
loop applied must be those that the bisection of the readings gives, v(vin) must read the
level applied, and every reading must be a clear logic level with eoc high.

  python3 benches/search.py first    normal-mode 0 -> 1: prints error_lsb, vt_v
  python3 benches/search.py tmode    CODE from SIGNOFF_CODE (the row's `at`): test-mode trip
                                     point of tcmp at tcode = CODE and the normal-mode
                                     CODE-1 -> CODE transition, searched at once in two
                                     processes: prints test_lsb, normal_lsb, diff_lsb
                                     (with SAR5_NORMAL_ONLY=1, as `make tmode NORMAL=1` sets it,
                                     only the normal-mode search: prints normal_lsb)
Figures are in LSB of the ideal transfer: (V - (Vrefn + k LSB)) / LSB. Normal mode steers on
code >= k, test mode on tcmp = 1. Each run also prints its cost line (tools/cost.py), a comment:
its conversions, its ngspice transients and its CPU seconds (its own and its children's: the
ngspice processes, with the controller in them through d_cosim).

search(k, mode, code, tag, out) puts (vt_v, error_lsb, conversions) in out[tag]; benches/model.py
(agree) calls it too. tests/test_search.py runs the same code on an ideal bench-side quantizer.
"""
import os
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stimuli as stim  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import cost  # noqa: E402  (the run's cost line)

VREFN, VREFP, LSB, T = stim.VREFN, stim.VREFP, stim.LSB, stim.T
TCONV = 8 * T
T0 = 4 * T              # c0 of conversion 0 (rst_n rises at 1.25 T)
T_READ = 7.5 * T        # the reading, into each conversion: d valid and eoc high from 7 T
T_EDGE = 7.6 * T        # Vin's edge to the next conversion's level, into each conversion
BRACKET = (-1.5, 1.5)   # in LSB about the ideal point
STEPS = 7               # bisection steps: 3 LSB / 2^7 = 0.0234 LSB
GRID = 2 ** STEPS       # grid steps over the bracket
CONVERSIONS = 1 + STEPS     # the warm-up, the bisection (after the reset)
VIN_TOL = 0.1e-3        # v(vin) at the reading against the level applied (under a quarter of a grid step, 0.44 mV)
RECORD = "sar5-bisect 1"
VVP = "build/ctrl/sar5_ctrl_cosim.vvp"
# ngspice's words when d_cosim could not load the controller: the run is void, not a reading
COSIM_FAILED = ("Unable to open input file", "mismatched XSPICE/co-simulator")


class SearchError(RuntimeError):
    pass


class Bench:
    """Where a search runs and on what: the run folder, the files its deck includes, the
    instance's subcircuit (sar5_adc, or a stand-in with the same pins in the tests), vdd."""

    def __init__(self, run_dir, includes, subckt, vdd, cosim=True):
        self.run_dir, self.includes, self.subckt, self.vdd, self.cosim = run_dir, includes, subckt, vdd, cosim


_prepared = threading.Lock()


def signoff_bench():
    """The converter as signoff gives it: its header and cells, the extracted core (or the
    hand-written one), and the macro with the controller through d_cosim."""
    root = os.getcwd()
    run_dir = os.environ["SIGNOFF_DIR"]
    vvp = os.path.join(root, VVP)
    if not os.path.isfile(vvp):
        raise SearchError(f"{vvp} is missing: run `make cosim` first")
    # ngspice lower-cases the netlist, the d_cosim path too, so the compiled controller is
    # linked into the run folder (where ngspice runs) under a lower-case name and named
    # relatively; a project root with capitals in its path would otherwise not be found
    cosim_copy = os.path.join(run_dir, "sar5_adc_cosim.spice")
    with _prepared:             # two searches of one run share the link and the copy
        link = os.path.join(run_dir, "sar5_ctrl_cosim.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(vvp, link)
        src = open(os.path.join(root, "src/sar5_adc_cosim.spice")).read()
        if "$ROOT/" + VVP not in src:
            raise SearchError(f"src/sar5_adc_cosim.spice does not name $ROOT/{VVP}")
        with open(cosim_copy, "w") as f:
            f.write("* run-time copy of src/sar5_adc_cosim.spice, the controller named in the run folder\n"
                    + src.replace("$ROOT/" + VVP, "sar5_ctrl_cosim.vvp"))
    # sar5_core: the extracted core where the configuration lists it with its layout (signoff
    # then puts it in SIGNOFF_NETLIST), else the hand-written core over the leaf cells
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        has_core = any(l.lower().startswith(".subckt sar5_core ") for l in f)
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if not has_core:
        includes.append(os.path.join(root, "src/sar5_core.spice"))
    includes.append(cosim_copy)
    return Bench(run_dir, includes, "sar5_adc", float(os.environ.get("SIGNOFF_VDD", "1.8")))


def bracket(k):
    """The bracket's low end and its grid step, in volts."""
    ideal = VREFN + k * LSB
    lo = ideal + BRACKET[0] * LSB
    return lo, (BRACKET[1] - BRACKET[0]) * LSB / GRID


def t_read(m):
    return T0 + m * TCONV + T_READ


def deck(k, mode, code, tag, bench):
    """The ngspice deck of one search: the converter, Vin's two levels and the control loop."""
    lo, step = bracket(k)
    tm = 1 if mode == "test" else 0
    tstop = T0 + CONVERSIONS * TCONV
    # the reading that steers: normal mode, code >= k; test mode, tcmp high
    if mode == "normal":
        steer = f"let above = code ge {k}"
    else:
        steer = "let above = rtc gt vth"
    includes = "".join(f".include {p}\n" for p in bench.includes)
    header = f"{RECORD} {mode} {k} {code} {lo:.9f} {step:.9e} {GRID}"
    return f"""sar5 {mode}-mode bisection ({tag}): transition {k}, tcode {code}, {CONVERSIONS} conversions after the reset
* Generated by benches/search.py at run time. Conversion 0 is a warm-up at the bracket's low
* end, 1..{CONVERSIONS - 1} bisect it; the level of conversion m is
* lo + idx*step, idx on a grid of {GRID} steps over the bracket ({BRACKET[0]} .. {BRACKET[1]} LSB).
{includes}{stim.PARAM_T}

{stim.supplies()}
* Vin: an ideal source through 1 kOhm with 1 ns edges. x toggles 0 -> 1 -> 0 at 7.6 T into
* every conversion, so even conversions take va's level and odd ones vb's; the control loop
* sets the level of conversion m + 1 after reading conversion m, on the source whose weight
* is 0 until that edge. The staircase decks move Vin at 3.25 T, during the conversion before;
* here the next level is known only once d is valid at 7 T, so the edge comes at 7.6 T, after
* the reading at 7.5 T and 0.4 T before tracking starts at 8 T (input switches still open).
va va 0 dc {lo:.9f}
vb vb 0 dc {lo:.9f}
vx x 0 pulse(0 1 {T0 + T_EDGE:.6e} 1n 1n {TCONV - 1e-9:.6e} {2 * TCONV:.6e})
bvin vsrc 0 v = v(va)*(1 - v(x)) + v(vb)*v(x)
{stim.VIN_R}

{stim.digital(tmode=tm, tcode=code)}
{stim.macro(bench.subckt)}
.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(tcmp) v(vin) v(vdda)
* the bracket: level(idx) = lo + idx*step; lo_i and hi_i hold the bracket's ends as indices
let lo = {lo:.12e}
let step = {step:.12e}
let lo_i = 0
let hi_i = {GRID}
let idx = 0
let level = lo
let nidx = 0
let useb = 1
let m = 0
let done = 0
let tr = {t_read(0):.9e}
echo "{header}" > {tag}.txt
stop when time > $&tr
{stim.TRAN_STEERED.format(tstop=f"{tstop:.6e}")}
while done = 0
* paused just after 7.5 T into conversion m: its readings are the last point's
  let n = length(time)
  let vth = v(vdda)[n-1]/2
  let reoc = v(eoc)[n-1]
  let r4 = v(d4)[n-1]
  let r3 = v(d3)[n-1]
  let r2 = v(d2)[n-1]
  let r1 = v(d1)[n-1]
  let r0 = v(d0)[n-1]
  let rtc = v(tcmp)[n-1]
  let rvin = v(vin)[n-1]
  let code = 16*(r4 gt vth) + 8*(r3 gt vth) + 4*(r2 gt vth) + 2*(r1 gt vth) + (r0 gt vth)
  {steer}
  echo "conv $&m $&idx $&level $&rvin $&reoc $&r4 $&r3 $&r2 $&r1 $&r0 $&rtc" >> {tag}.txt
* the next level: after the warm-up the bracket's middle, then the middle of the half that
* holds the transition; a misaligned reading ends the search here
  if reoc < vth
    let done = 1
  end
  if m > 0
    if above
      let hi_i = idx
    else
      let lo_i = idx
    end
  end
  let nidx = (lo_i + hi_i)/2
  let m = m + 1
  if m = {CONVERSIONS}
    let done = 1
  end
  if done = 0
    let idx = nidx
    let level = lo + idx*step
    if useb
      alter vb dc = level
    else
      alter va dc = level
    end
    let useb = 1 - useb
    let tr = {T0 + T_READ:.9e} + m*{TCONV:.9e}
    delete all
    stop when time > $&tr
    resume
  end
end
echo "end $&m" >> {tag}.txt
.endc
.end
"""


def run(k, mode, code, tag, bench):
    """Runs one search's deck; returns the text of its record."""
    d = bench.run_dir
    path = os.path.join(d, tag + ".cir")
    with open(path, "w") as f:
        f.write(deck(k, mode, code, tag, bench))
    out = os.path.join(d, tag + ".txt")
    if os.path.exists(out):
        os.remove(out)
    log_path = os.path.join(d, tag + ".log")
    with open(log_path, "w") as log:
        rc = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=log, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise SearchError(f"ngspice exited {rc} on {path}")
    log_text = open(log_path, errors="replace").read()
    bad = stim.log_failure(log_text)
    if bad:
        raise SearchError(f"{tag}.log: {bad}")
    if bench.cosim:
        for words in COSIM_FAILED:
            if words in log_text:
                raise SearchError(f"{tag}.log: the controller did not load ({words})")
    if not os.path.exists(out):
        raise SearchError(f"{path} wrote no record {out}")
    return open(out).read()


def parse(text, k, mode, code, vdd, name):
    """Reads a search's record: a list of (idx, vin, eoc, d bits, tcmp) a conversion, in order.
    Fails on anything it cannot read."""
    lines = [l.split() for l in text.splitlines() if l.strip()]
    lo, step = bracket(k)
    if not lines or len(lines[0]) != 8 or " ".join(lines[0][:5]) != f"{RECORD} {mode} {k} {code}":
        raise SearchError(f"{name}: no header for a {mode}-mode search of {k} at tcode {code}")
    try:
        rlo, rstep, rgrid = float(lines[0][5]), float(lines[0][6]), int(lines[0][7])
    except ValueError:
        raise SearchError(f"{name}: bad header {' '.join(lines[0])}") from None
    if abs(rlo - lo) > 1e-9 or abs(rstep - step) > 1e-9 * step or rgrid != GRID:
        raise SearchError(f"{name}: header's bracket {' '.join(lines[0][5:])} is not {lo:.9f} {step:.9e} {GRID}")
    if len(lines) < 2 or len(lines[-1]) != 2 or lines[-1][0] != "end":
        raise SearchError(f"{name}: no end line")
    body = lines[1:-1]
    if lines[-1][1] != str(len(body)):
        raise SearchError(f"{name}: end line says {lines[-1][1]} conversions, {len(body)} read")
    if not 1 <= len(body) <= CONVERSIONS:
        raise SearchError(f"{name}: {len(body)} conversions, at most {CONVERSIONS} expected")
    convs = []
    for m, f in enumerate(body):
        if len(f) != 12 or f[0] != "conv" or f[1] != str(m):
            raise SearchError(f"{name}: bad line {' '.join(f)}")
        try:
            idx = int(f[2])
            vals = [float(x) for x in f[3:]]
        except ValueError:
            raise SearchError(f"{name}: bad line {' '.join(f)}") from None
        if not 0 <= idx <= GRID:
            raise SearchError(f"{name}: level index {idx} outside 0..{GRID} in {' '.join(f)}")
        rlevel, vin, logic = vals[0], vals[1], vals[2:]
        for x in logic:
            if 0.2 * vdd < x < 0.8 * vdd:
                raise SearchError(f"{name}: undecided level {x} in {' '.join(f)}")
        if not logic[0] > vdd / 2:
            raise SearchError(f"{name}: eoc low at conversion {m}: readings misaligned")
        level = lo + idx * step
        if abs(rlevel - level) > 1e-5:      # the loop prints 6 digits
            raise SearchError(f"{name}: level {rlevel} at conversion {m} is not lo + {idx} steps = {level:.6f} V")
        if abs(vin - level) > VIN_TOL:
            raise SearchError(f"{name}: v(vin) {vin} at conversion {m}, not its level {level:.6f} V")
        bits = [x > vdd / 2 for x in logic[1:6]]
        dcode = sum(int(b) << (4 - i) for i, b in enumerate(bits))
        above = dcode >= k if mode == "normal" else logic[6] > vdd / 2
        convs.append((idx, level, dcode, int(logic[6] > vdd / 2), above))
    return convs


def bisect(convs, name):
    """Checks the record's levels against the bisection of its readings and returns the last
    bracket (its two levels in volts): fails on a transition outside the bracket."""
    lo_i, hi_i = 0, GRID
    for m, (idx, level, dcode, tcmp, above) in enumerate(convs):
        want = 0 if m == 0 else (lo_i + hi_i) // 2
        if idx != want:
            raise SearchError(f"{name}: conversion {m} converted level {idx}, the bisection gives {want}")
        if m > 0:
            if above:
                hi_i = idx
            else:
                lo_i = idx
    if len(convs) != CONVERSIONS:
        raise SearchError(f"{name}: {len(convs)} conversions, {CONVERSIONS} expected")
    if hi_i - lo_i != 1:
        raise SearchError(f"{name}: the last bracket spans {hi_i - lo_i} grid steps, not 1")
    if lo_i == 0:
        raise SearchError(f"{name}: the transition lies below the bracket or in its lowest grid step: "
                          f"every level read at or above it, down to {BRACKET[0]} LSB of ideal + one step")
    if hi_i == GRID:
        raise SearchError(f"{name}: the transition lies above the bracket or in its highest grid step: "
                          f"every level read below it, up to +{BRACKET[1]} LSB of ideal - one step")
    return lo_i, hi_i


def search(k, mode, code, tag, out, bench=None):
    """Locates transition k (normal: code reaches k; test: tcmp turns 1) in one run of
    CONVERSIONS conversions; puts (vt_v, error_lsb, conversions) in out[tag]."""
    if bench is None:
        bench = signoff_bench()
    text = run(k, mode, code, tag, bench)
    name = os.path.join(bench.run_dir, tag + ".txt")
    lo_i, hi_i = bisect(parse(text, k, mode, code, bench.vdd, name), name)
    lo, step = bracket(k)
    vt = lo + (lo_i + hi_i) / 2 * step
    ideal = VREFN + k * LSB
    out[tag] = (vt, (vt - ideal) / LSB, CONVERSIONS)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("first", "tmode"):
        sys.exit("usage: search.py first|tmode")
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if v not in os.environ:
            sys.exit(f"search.py: {v} is not set (run it as a signoff bench)")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    res = {}
    try:
        if sys.argv[1] == "first":
            search(1, "normal", 0, "first", res)
            vt, err, n = res["first"]
            print(f"# simulated: sar5_adc (cosim) on transistors at {corner}, seed '{seed}': "
                  f"{n} conversions after the reset, bisected, in one ngspice run")
            print(f"vt_v = {vt:.6f}")
            print(f"error_lsb = {err:.4f}")
            print(cost.line(n, 1))
        else:
            # the row's `at` gives "16"; `signoff sim --at code=17` gives "17.0"
            code_f = float(os.environ["SIGNOFF_CODE"])
            code = int(code_f)
            if code != code_f or not 1 <= code <= 31:
                raise SearchError(f"SIGNOFF_CODE {os.environ['SIGNOFF_CODE']} is not a code of 1..31")
            errors = []
            modes = [("normal", "normal")]
            if os.environ.get("SAR5_NORMAL_ONLY", "0") != "1":
                modes.append(("test", "test"))
            bench = signoff_bench()

            def worker(mode, tag):
                try:
                    search(code, mode, code, tag, res, bench)
                except Exception as exc:   # reported below; the bench then fails
                    errors.append(exc)
            th = [threading.Thread(target=worker, args=a) for a in modes]
            for t in th:
                t.start()
            for t in th:
                t.join()
            if errors:
                raise errors[0]
            vn, en, nn = res["normal"]
            if "test" not in res:
                print(f"# simulated: sar5_adc (cosim) on transistors at {corner}, seed '{seed}', code {code}: "
                      f"{nn} normal-mode conversions after the reset, bisected, in one ngspice run")
                print(f"# normal-mode transition {vn:.6f} V")
                print(f"normal_lsb = {en:.4f}")
                print(cost.line(nn, 1))
                return
            vtst, et, nt = res["test"]
            print(f"# simulated: sar5_adc (cosim) on transistors at {corner}, seed '{seed}', code {code}: "
                  f"{nn} normal-mode and {nt} test-mode conversions after the reset, bisected, "
                  f"in two ngspice runs at once")
            print(f"# normal-mode transition {vn:.6f} V, test-mode trip point {vtst:.6f} V")
            print(f"normal_lsb = {en:.4f}")
            print(f"test_lsb = {et:.4f}")
            print(f"diff_lsb = {et - en:.4f}")
            print(cost.line(nn + nt, 2))
    except (SearchError, OSError, ValueError, KeyError) as exc:
        sys.exit(f"search.py: {exc}")


if __name__ == "__main__":
    main()
