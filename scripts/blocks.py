#!/usr/bin/env python3
"""Runs block benches of benches/targets.toml through `signoff sim` and tabulates their figures.

  python3 scripts/blocks.py CORNER[,CORNER...] [--samples N] BENCH [BENCH ...]

For each bench and corner it runs `signoff sim benches/targets.toml BENCH --corner CORNER`
(with --samples N: N fixed mismatch seeds), reads every "name = number" line that the bench
printed into each run's log (run.log of a deck, command.log of a command bench), and prints
one table line per figure:

    bench corner run name value [budget note]

where run is "nominal" or "sample_K". A figure that has a budget in architecture section 4
gets it beside the value and "OVER" when it misses. The script exits 1 when a simulation
fails, when a run's log is missing, or when a bench printed no figure; it judges no row (the
specification's rows are signoff's), it only records.
"""
import glob
import os
import re
import subprocess
import sys

CONFIG = "benches/targets.toml"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")

# architecture section 4 (and R10): figure -> (limit on |value|, what it is)
BUDGETS = {
    "tau_spread_ns": (0.3, "input lag spread, ns at ss_cold (the bootstrapped switch's 0.3 ns, architecture section 8; section 4's budget is 1 ns)"),
    "droop_max_lsb": (0.05, "top plate's droop over c2 .. c7 through the off switches, LSB (at ff_hot)"),
    "settle_max_lsb": (0.02, "plate settling in 20 ns, LSB"),
    "top_err_up_mv": (1.875, "top plate at sampling after a full-scale step up, mV"),
    "top_err_dn_mv": (1.875, "top plate at sampling after a full-scale step down, mV"),
    "tdec_ns": (10.0, "decision time at 0.05 LSB, ns"),
    "noise_rms_mv": (0.5, "comparator noise, mV rms (time domain)"),
    "kick4_mv": (0.05 * 18.75, "kick residue over four comparisons at Vx, mV"),
    "cp_frac": (0.10, "top-plate parasitic / array"),
    "dw_max": (0.02, "worst bit-weight error, Cu"),
    "vos_vx_mv": (3 * 2.0, "comparator offset at Vx, mV (3 sigma of the 2 mV budget)"),
}


def runs_of(bench, corner):
    base = os.path.join("build", "signoff", f"targets.sim.{bench}", "spec", bench)
    found = sorted(glob.glob(os.path.join(base, corner))) + sorted(
        glob.glob(os.path.join(base, f"{corner}_sample_*")),
        key=lambda p: int(p.rsplit("_", 1)[1]))
    return found


def figures(log):
    out = []
    with open(log, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = FIGURE.match(line.strip())
            if m:
                out.append((m.group(1), float(m.group(2))))
    return out


def main(argv):
    samples = None
    if "--samples" in argv:
        i = argv.index("--samples")
        samples = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    if len(argv) < 2:
        sys.exit(__doc__)
    corners, benches = argv[0].split(","), argv[1:]
    bad = 0
    for bench in benches:
        for corner in corners:
            cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner]
            if samples:
                cmd += ["--samples", samples]
            r = subprocess.run(cmd, capture_output=True, text=True)
            if r.returncode != 0:
                print(f"# {bench} {corner}: signoff sim exit {r.returncode}: "
                      + " ".join(r.stdout.split())[-300:])
                bad += 1
                continue
            runs = runs_of(bench, corner)
            if not runs:
                print(f"# {bench} {corner}: no run folder")
                bad += 1
                continue
            for folder in runs:
                # a deck's log, or a command bench's (blk_noise)
                log = os.path.join(folder, "run.log")
                if not os.path.exists(log):
                    log = os.path.join(folder, "command.log")
                name = "nominal" if folder.endswith(corner) else "sample_" + folder.rsplit("_", 1)[1]
                if not os.path.exists(log):
                    print(f"# {bench} {corner} {name}: no run.log or command.log")
                    bad += 1
                    continue
                figs = figures(log)
                if not figs:
                    print(f"# {bench} {corner} {name}: no figure printed")
                    bad += 1
                for key, value in figs:
                    note = ""
                    if key in BUDGETS:
                        lim, what = BUDGETS[key]
                        note = f"  budget {lim:g} ({what})" + ("  OVER" if abs(value) > lim else "")
                    print(f"{bench} {corner} {name} {key} {value:.6g}{note}")
            sys.stdout.flush()
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
