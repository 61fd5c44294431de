#!/usr/bin/env python3
"""Compares the converter decks' step control (old) with a proposed one (new) at one corner.

A change of solver or step control is kept only if the converter's decisions stay where they
were. This script reruns, from the deck and cells of one staircase run at a corner, the same
circuits under both controls and prints how far each result moved:

  conv16     whole converter (extracted core, kit buffers, controller through d_cosim): the
             15 -> 16 transition, decided by the first comparison; Vin bisected 10 times over
             -0.54 .. +0.46 LSB (to 0.001 LSB), one fresh ngspice run a step, each a warm-up
             conversion and one read conversion at the same Vin
  conv1      the same for the 0 -> 1 transition, decided by the last comparison; 11 times over
             -1 .. +1 LSB (to 0.001 LSB)
  trip16     the extracted core alone: benches/core_trip16.cir with 14 bisection steps in
             place of its 9 (to 0.0002 LSB)
  staircase  the staircase deck itself under the new control, its 64 codes against those of
             the run folder's staircase.txt (the old control's record), code by code

RUNDIR is the run folder of `signoff sim signoff/soarcode.toml staircase --corner C --samples 0`
(build/signoff/soarcode.sim.staircase/spec/staircase/C): its run.sp gives the corner's header
(models, [spice] options, temperature, vdd) and the converter's netlist, cells.spice the
extracted core and the kit cells, ../../../spice the ngspice start-up file. The old control is
the deck's own `tran 0.5n $&tstop`; --new gives the control lines that replace it (';' between
lines). Each result comes with its CPU (user + system, from the kernel) and the number of
d_cosim's "XSPICE time is behind vtime" messages in its runs; nothing is cached.

  python3 scripts/stepctl_check.py RUNDIR --new 'option klu chgtol=1e-15;tran 0.5n $&tstop 0 5n'
          [--jobs N] [--work DIR] [--init DIR] [--sides old,new] [conv16 conv1 trip16 staircase]

--jobs: ngspice processes at once (default 1). Work folders: WORK/<check>_<old|new>, WORK
defaulting to build/stepctl/<corner>. Exits non-zero if any run fails (an ngspice error, a
missing reading, eoc low at a reading, an undecided bit).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading

LSB = 0.6 / 32
OLD_TRAN = "tran 0.5n $&tstop"
# d_cosim's word when the analog solver accepted a time point earlier than the one the
# controller's simulation had already reached (it cannot step back): counted, not hidden
DESYNC = "XSPICE time is behind vtime"
ERROR = re.compile(r"(?m)^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file")


class CheckError(RuntimeError):
    pass


class Source:
    """The corner's header, the converter deck's body and the paths that a run needs."""

    def __init__(self, rundir, init=None):
        self.dir = os.path.abspath(rundir)
        text = open(os.path.join(self.dir, "run.sp")).read()
        lines = text.split("\n")
        if ".include cells.spice" not in lines:
            raise CheckError(f"{rundir}/run.sp has no '.include cells.spice' line")
        cut = lines.index(".include cells.spice")
        self.header = "\n".join(lines[:cut]) + "\n"
        self.body = lines[cut:]
        if sum(line.strip() == OLD_TRAN for line in self.body) != 1:
            raise CheckError(f"{rundir}/run.sp has not exactly one '{OLD_TRAN}' line")
        m = re.search(r"(?m)^\.param vdd=(\S+)", self.header)
        self.vdd = float(m.group(1))
        self.corner = os.path.basename(self.dir)
        self.init = os.path.abspath(init or os.path.join(self.dir, "..", "..", "..", "spice"))
        if not os.path.isfile(os.path.join(self.init, ".spiceinit")):
            raise CheckError(f"no .spiceinit in {self.init}")
        m = re.search(r'sim_args=\["\./([^"]+)"\]', text)
        if not m:
            raise CheckError("run.sp names no d_cosim library in the run folder")
        self.cosim = m.group(1)
        self.cosim_target = os.path.realpath(os.path.join(self.dir, self.cosim))


def run_ngspice(src, work, deck, sem):
    """Writes work/run.sp, runs ngspice in work; returns (log text, CPU seconds)."""
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(src.dir, "cells.spice"), os.path.join(work, "cells.spice"))
    link = os.path.join(work, src.cosim)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(src.cosim_target, link)
    open(os.path.join(work, "run.sp"), "w").write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=src.init, PDK="sky130A")
    with sem, open(os.path.join(work, "run.log"), "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    text = open(os.path.join(work, "run.log")).read()
    if p.returncode or ERROR.search(text):
        raise CheckError(f"ngspice failed in {work} (exit {p.returncode}); see run.log")
    return text, usage.ru_utime + usage.ru_stime


def control(tran):
    return tran.split(";")


def conv_deck(src, vin, tran):
    out = []
    for line in src.body:
        s = line.strip()
        if s.startswith("vsrc vsrc 0 pwl("):
            line = f"vsrc vsrc 0 {vin:.9f}"
        elif s == OLD_TRAN:
            line = "\n".join(control(tran))
        elif s.startswith("let tstop = t0 + "):
            line = "let tstop = t0 + 2*tc"
        elif s.startswith("foreach vj "):
            line = f"foreach vj {vin:.9f}"
        elif s.startswith('echo "eoc_misaligned'):
            line += '\necho "code_read = $&b4 $&b3 $&b2 $&b1 $&b0"'
        out.append(line)
    return src.header + "\n".join(out) + "\n"


def bisect_conv(src, work, tran, k, lo, hi, steps, sem, say):
    """Bisects Vin of the K-1 -> K transition: returns (transition in LSB, half-width, CPU, desyncs)."""
    cpu, desync = 0.0, 0
    for i in range(steps):
        mid = (lo + hi) / 2
        vin = 0.6 + (k + mid) * LSB
        text, c = run_ngspice(src, f"{work}/step{i}", conv_deck(src, vin, tran), sem)
        cpu += c
        desync += text.count(DESYNC)
        m = re.search(r"(?m)^code_read = (\S+) (\S+) (\S+) (\S+) (\S+)", text)
        e = re.search(r"(?m)^eoc_misaligned = (\S+)", text)
        if not m or not e:
            raise CheckError(f"{work}/step{i}: no reading")
        if float(e.group(1)) != 0:
            raise CheckError(f"{work}/step{i}: eoc low at the reading")
        bits = [float(x) for x in m.groups()]
        if any(0.2 * src.vdd < b < 0.8 * src.vdd for b in bits):
            raise CheckError(f"{work}/step{i}: undecided bit {bits}")
        code = int("".join("1" if b > src.vdd / 2 else "0" for b in bits), 2)
        if code >= k:
            hi = mid
        else:
            lo = mid
        say(f"  {os.path.basename(work)} step {i}: vin {vin:.9f} V ({mid:+.5f} LSB) code {code}, cpu {c:.1f} s")
    return (lo + hi) / 2, (hi - lo) / 2, cpu, desync


def trip_deck(src, tran, root):
    deck = open(os.path.join(root, "benches", "core_trip16.cir")).read().split("\n")[1:]
    out, seen = [], 0
    for line in deck:
        s = line.strip()
        if s == "while n < 9":
            line, seen = "while n < 14", seen + 1
        elif s == OLD_TRAN:
            line, seen = "\n".join("  " + x for x in control(tran)), seen + 1
        elif s == ".end":
            continue
        out.append(line)
    if seen != 2:
        raise CheckError("benches/core_trip16.cir no longer has 'while n < 9' and one 'tran 0.5n $&tstop'")
    return src.header + ".include cells.spice\n" + "\n".join(out) + "\n.end\n"


def trip16(src, work, tran, root, sem, say):
    text, cpu = run_ngspice(src, work, trip_deck(src, tran, root), sem)
    m = re.search(r"(?m)^trip16_lsb = (\S+)", text)
    if not m:
        raise CheckError(f"{work}: no trip16_lsb")
    return float(m.group(1)), 1.5 / 2 ** 14, cpu, text.count(DESYNC)


def codes(path, vdd):
    out = []
    for line in open(path):
        w = line.split()
        if w and w[0] == "step":
            bits = [float(x) for x in w[3:8]]
            if any(0.2 * vdd < b < 0.8 * vdd for b in bits):
                raise CheckError(f"{path}: undecided bit on step {w[1]}")
            out.append((int(w[1]), int("".join("1" if b > vdd / 2 else "0" for b in bits), 2)))
        elif w and w[0] == "end":
            return out
    raise CheckError(f"{path} has no end line")


def staircase(src, work, tran, sem, say):
    deck = src.header + "\n".join("\n".join(control(tran)) if line.strip() == OLD_TRAN else line
                                  for line in src.body) + "\n"
    text, cpu = run_ngspice(src, work, deck, sem)
    old = codes(os.path.join(src.dir, "staircase.txt"), src.vdd)
    new = codes(os.path.join(work, "staircase.txt"), src.vdd)
    if [j for j, _ in old] != [j for j, _ in new]:
        raise CheckError("the two records convert different steps")
    differ = [(j, a, b) for (j, a), (_, b) in zip(old, new) if a != b]
    return differ, len(new), cpu, text.count(DESYNC)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("rundir")
    ap.add_argument("--new", required=True, help="control lines replacing 'tran 0.5n $&tstop', ';' between")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--work")
    ap.add_argument("--init", help="folder of the ngspice start-up file (default RUNDIR/../../../spice)")
    ap.add_argument("--sides", default="old,new", help="which controls to run: old,new (default), old or new")
    ap.add_argument("checks", nargs="*", default=["conv16", "conv1", "trip16", "staircase"])
    a = ap.parse_intermixed_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    src = Source(a.rundir, a.init)
    sides = a.sides.split(",")
    if not sides or any(x not in ("old", "new") for x in sides):
        sys.exit("--sides takes old, new or old,new")
    work = os.path.abspath(a.work or os.path.join(root, "build", "stepctl", src.corner))
    sem = threading.BoundedSemaphore(max(1, a.jobs))
    lock = threading.Lock()

    def say(s):
        with lock:
            print(s, flush=True)

    say(f"# stepctl_check at {src.corner} (vdd {src.vdd}), from {src.dir}")
    say(f"# old control: {OLD_TRAN}")
    say(f"# new control: {' ; '.join(control(a.new))}")
    results, failures, threads = {}, [], []

    def job(name, fn):
        try:
            results[name] = fn()
        except CheckError as e:
            failures.append(f"{name}: {e}")

    for check in a.checks:
        for tag, tran in (("old", OLD_TRAN), ("new", a.new)):
            if tag not in sides:
                continue
            w = f"{work}/{check}_{tag}"
            if check == "conv16":
                fn = lambda w=w, t=tran: bisect_conv(src, w, t, 16, -0.54, 0.46, 10, sem, say)
            elif check == "conv1":
                fn = lambda w=w, t=tran: bisect_conv(src, w, t, 1, -1.0, 1.0, 11, sem, say)
            elif check == "trip16":
                fn = lambda w=w, t=tran: trip16(src, w, t, root, sem, say)
            elif check == "staircase":
                if tag == "old":
                    continue
                fn = lambda w=w, t=tran: staircase(src, w, t, sem, say)
            else:
                sys.exit(f"unknown check {check}")
            th = threading.Thread(target=job, args=(f"{check}_{tag}", fn))
            th.start()
            threads.append(th)
    for th in threads:
        th.join()
    for check in a.checks:
        if check == "staircase" and "staircase_new" in results:
            differ, n, cpu, ds = results["staircase_new"]
            say(f"staircase {src.corner}: {len(differ)} of {n} codes differ from the old record"
                + "".join(f"; j {j}: {x} -> {y}" for j, x, y in differ) + f" (new run cpu {cpu:.0f} s, d_cosim desync messages {ds})")
        elif f"{check}_old" in results and f"{check}_new" in results:
            (o, ro, co, do), (n, rn, cn, dn) = results[f"{check}_old"], results[f"{check}_new"]
            say(f"{check} {src.corner}: old {o:+.5f} new {n:+.5f} diff {n - o:+.5f} LSB"
                f" (each to +/- {max(ro, rn):.5f}); cpu old {co:.0f} s new {cn:.0f} s;"
                f" d_cosim desync messages old {do} new {dn}")
        else:
            for tag in sides:
                if f"{check}_{tag}" in results and check != "staircase":
                    v, r, c, d = results[f"{check}_{tag}"]
                    say(f"{check} {src.corner}: {tag} {v:+.5f} LSB (to +/- {r:.5f}); cpu {c:.0f} s;"
                        f" d_cosim desync messages {d}")
    for f in failures:
        say(f"FAILED {f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
