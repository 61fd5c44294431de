#!/usr/bin/env python3
"""Transition searches on the whole sar5 converter (transistors, controller through d_cosim).

A signoff command bench: it runs once for each corner and sample, from the project's root,
with SIGNOFF_DIR, SIGNOFF_HEADER (models, options, corner) and SIGNOFF_NETLIST (the leaf cells
and kit cells) set. Each search is a coarse then a fine multi-conversion staircase, one
ngspice transient each, so a transition is located to 0.01 LSB in two ngspice processes:

  coarse: 13 levels, 0.25 LSB apart, from 1.5 LSB below to 1.5 LSB above the ideal point;
  fine:   24 levels, 0.01 LSB apart, inside the coarse bracket.

The transition is the midpoint between the highest level below it and the lowest level at or
above it. Vin for each conversion is set during c3 of the one before, through 1 kOhm with
1 ns edges; every reading is taken 7.5 T into the conversion and is checked against eoc.

  python3 benches/search.py first    normal-mode 0 -> 1: prints error_lsb, vt_v
  python3 benches/search.py tmode    CODE from SIGNOFF_CODE (the row's `at`): test-mode trip
                                     point of tcmp at tcode = CODE and the normal-mode
                                     CODE-1 -> CODE transition, searched at once in two
                                     processes: prints test_lsb, normal_lsb, diff_lsb
                                     (with SAR5_NORMAL_ONLY=1, as `make tmode NORMAL=1` sets it,
                                     only the normal-mode search: prints normal_lsb)
Figures are in LSB of the ideal transfer: (V - (Vrefn + k LSB)) / LSB.
"""
import os
import subprocess
import sys
import threading

VREFN, VREFP = 0.6, 1.2
LSB = (VREFP - VREFN) / 32
T = 1 / 19.2e6          # clock period
TCONV = 8 * T
T0 = 4 * T              # c0 of conversion 0 (rst_n rises at 1.25 T)
COARSE = [-1.5 + 0.25 * i for i in range(13)]          # in LSB from the ideal point
FINE_STEP = 0.01
VVP = "build/ctrl/sar5_ctrl_cosim.vvp"
# ngspice's words when d_cosim could not load the controller: the run is void, not a reading
COSIM_FAILED = ("Unable to open input file", "mismatched XSPICE/co-simulator")


class SearchError(RuntimeError):
    pass


def deck(levels, mode, code, tag):
    """An ngspice deck converting each Vin level once (mode 'normal') or in test mode."""
    root = os.getcwd()
    tm = 1 if mode == "test" else 0
    # conversion 0 is a warm-up at the first level; conversion m >= 1 converts levels[m-1]
    vins = [levels[0]] + list(levels)
    pwl = [f"0 {vins[0]:.9f}"]
    for m in range(1, len(vins)):
        tc = T0 + (m - 1) * TCONV + 3.25 * T
        pwl.append(f"{tc:.6e} {vins[m - 1]:.9f} {tc + 1e-9:.6e} {vins[m]:.9f}")
    tstop = T0 + len(vins) * TCONV
    bits = [(code >> k) & 1 for k in range(5)]
    # ngspice lower-cases the netlist, the d_cosim path too, so the compiled controller is
    # linked into the run folder (where ngspice runs) under a lower-case name and named
    # relatively; a project root with capitals in its path would otherwise not be found
    run_dir = os.environ["SIGNOFF_DIR"]
    vvp = os.path.join(root, VVP)
    if not os.path.isfile(vvp):
        raise SearchError(f"{vvp} is missing: run `make cosim` first")
    link = os.path.join(run_dir, "sar5_ctrl_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    src = open(os.path.join(root, "src/sar5_adc_cosim.spice")).read()
    if "$ROOT/" + VVP not in src:
        raise SearchError(f"src/sar5_adc_cosim.spice does not name $ROOT/{VVP}")
    cosim = src.replace("$ROOT/" + VVP, "sar5_ctrl_cosim.vvp")
    cosim_copy = os.path.join(run_dir, "sar5_adc_cosim.spice")
    with open(cosim_copy, "w") as f:
        f.write("* run-time copy of src/sar5_adc_cosim.spice, the controller named in the run folder\n" + cosim)
    reads = "\n".join(
        f"meas tran e{m} find v(eoc) at={T0 + m * TCONV + 7.5 * T:.6e}\n"
        + "\n".join(f"meas tran b{m}_{k} find v(d{k}) at={T0 + m * TCONV + 7.5 * T:.6e}" for k in range(5))
        + f"\nmeas tran t{m} find v(tcmp) at={T0 + m * TCONV + 7.5 * T:.6e}\n"
        + f'echo "conv {m} $&e{m} $&b{m}_4 $&b{m}_3 $&b{m}_2 $&b{m}_1 $&b{m}_0 $&t{m}" >> {tag}.txt'
        for m in range(1, len(vins)))
    # sar5_core: the extracted core where the configuration lists it with its layout (signoff
    # then puts it in SIGNOFF_NETLIST), else the hand-written core over the leaf cells
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        has_core = any(l.lower().startswith(".subckt sar5_core ") for l in f)
    core = "" if has_core else f".include {root}/src/sar5_core.spice\n"
    return f"""sar5 {mode}-mode search ({tag}), {len(levels)} levels, code {code}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{core}.include {cosim_copy}
.param T={T:.9e}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0
vrp vrp0 0 {VREFP}
rrp vrp0 vrefp 50
vrn vrn0 0 {VREFN}
rrn vrn0 vrefn 50
vsrc vsrc 0 pwl({' '.join(pwl)})
rsrc vsrc vin 1k
vclk clk0 0 pulse(0 {{vdd}} 0 0.5n 0.5n {{T/2 - 0.5n}} {{T}})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {{1.25*T}} 0 {{1.25*T + 0.5n}} {{vdd}})
rrst rst0 rst_n 50
vslp slp0 0 0
rslp slp0 sleep 50
vtm tm0 0 {{{tm}*vdd}}
rtm tm0 tmode 50
""" + "".join(f"vtc{k} tc{k}0 0 {{{bits[k]}*vdd}}\nrtc{k} tc{k}0 tcode{k} 50\n" for k in range(5)) + f"""
xdut vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0
+ d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss sar5_adc
cld4 d4 0 5f
cld3 d3 0 5f
cld2 d2 0 5f
cld1 d1 0 5f
cld0 d0 0 5f
cleoc eoc 0 5f
cltc tcmp 0 5f
.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(tcmp)
tran 0.5n {tstop:.6e}
echo "sar5-search 1" > {tag}.txt
{reads}
echo "end {len(vins) - 1}" >> {tag}.txt
.endc
.end
"""


def run(levels, mode, code, tag):
    """Simulates the levels; returns one reading a level: the code (normal) or tcmp (test)."""
    d = os.environ["SIGNOFF_DIR"]
    path = os.path.join(d, tag + ".cir")
    with open(path, "w") as f:
        f.write(deck(levels, mode, code, tag))
    out = os.path.join(d, tag + ".txt")
    if os.path.exists(out):
        os.remove(out)
    with open(os.path.join(d, tag + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=log, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise SearchError(f"ngspice exited {rc} on {path}")
    log_text = open(os.path.join(d, tag + ".log"), errors="replace").read()
    for words in COSIM_FAILED:
        if words in log_text:
            raise SearchError(f"{tag}.log: the controller did not load ({words})")
    return parse(open(out).read(), len(levels), mode, out)


def parse(text, n, mode, name):
    """Reads the deck's record; fails on anything it cannot read."""
    lines = [l.split() for l in text.splitlines() if l.strip()]
    if not lines or lines[0] != ["sar5-search", "1"]:
        raise SearchError(f"{name}: no header")
    if lines[-1] != ["end", str(n)]:
        raise SearchError(f"{name}: no end line for {n} conversions")
    body = lines[1:-1]
    if len(body) != n:
        raise SearchError(f"{name}: {len(body)} conversions read, {n} expected")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    result = []
    for i, f in enumerate(body):
        if len(f) != 9 or f[0] != "conv" or f[1] != str(i + 1):
            raise SearchError(f"{name}: bad line {' '.join(f)}")
        vals = [float(x) for x in f[2:]]
        for x in vals:
            if 0.2 * vdd < x < 0.8 * vdd:
                raise SearchError(f"{name}: undecided level {x} in {' '.join(f)}")
        eoc, b = vals[0] > vdd / 2, [x > vdd / 2 for x in vals[1:6]]
        if not eoc:
            raise SearchError(f"{name}: eoc low at conversion {i + 1}: readings misaligned")
        code = sum(int(bit) << (4 - k) for k, bit in enumerate(b))
        result.append(code if mode == "normal" else int(vals[6] > vdd / 2))
    return result


def first_at_or_above(readings, target):
    for i, r in enumerate(readings):
        if r >= target:
            return i
    return None


def search(k, mode, code, tag, out):
    """Locates transition k (normal: code reaches k; test: tcmp turns 1) in two runs."""
    ideal = VREFN + k * LSB
    target = k if mode == "normal" else 1
    coarse = [ideal + x * LSB for x in COARSE]
    r = run(coarse, mode, code, tag + "_coarse")
    i = first_at_or_above(r, target)
    if i is None or i == 0:
        raise SearchError(f"{tag}: transition outside {COARSE[0]} .. {COARSE[-1]} LSB of ideal "
                          f"(coarse readings {r})")
    lo, hi = coarse[i - 1], coarse[i]
    nf = round((hi - lo) / (FINE_STEP * LSB)) - 1
    fine = [lo + (j + 1) * FINE_STEP * LSB for j in range(nf)]
    rf = run(fine, mode, code, tag + "_fine")
    levels = [lo] + fine + [hi]
    reads = [r[i - 1]] + rf + [r[i]]
    j = first_at_or_above(reads, target)
    vt = (levels[j - 1] + levels[j]) / 2
    out[tag] = (vt, (vt - ideal) / LSB, len(coarse) + len(fine) + 2)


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
            print(f"# simulated: sar5_adc (cosim) on transistors at {corner}, seed '{seed}', "
                  f"{n} conversions in two ngspice runs")
            print(f"vt_v = {vt:.6f}")
            print(f"error_lsb = {err:.4f}")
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

            def worker(mode, tag):
                try:
                    search(code, mode, code, tag, res)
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
                      f"{nn} normal-mode conversions in two ngspice runs")
                print(f"# normal-mode transition {vn:.6f} V")
                print(f"normal_lsb = {en:.4f}")
                return
            vtst, et, nt = res["test"]
            print(f"# simulated: sar5_adc (cosim) on transistors at {corner}, seed '{seed}', code {code}: "
                  f"{nn} normal-mode and {nt} test-mode conversions in four ngspice runs")
            print(f"# normal-mode transition {vn:.6f} V, test-mode trip point {vtst:.6f} V")
            print(f"normal_lsb = {en:.4f}")
            print(f"test_lsb = {et:.4f}")
            print(f"diff_lsb = {et - en:.4f}")
    except (SearchError, OSError, ValueError, KeyError) as exc:
        sys.exit(f"search.py: {exc}")


if __name__ == "__main__":
    main()
