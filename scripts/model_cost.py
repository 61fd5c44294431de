#!/usr/bin/env python3
"""What the model bench's block runs cost: runs again the block decks of one model run folder.

  python3 scripts/model_cost.py RUNDIR [RUNDIR ...]

RUNDIR is a run folder of the model bench (build/signoff/soarcode.sim.model/spec/model/CORNER
after `signoff sim signoff/soarcode.toml model --corner CORNER --samples 0`), which holds the
block decks as benches/model.py wrote them (blk_*.cir, with the run's header and netlist; a
copy of the folder serves too: an .include of a file that RUNDIR holds is pointed at RUNDIR's)
and the start-up file that signoff gave ngspice, RUNDIR/.spiceinit (copied there from
build/signoff/soarcode.sim.model/spice/ after the run: signoff keeps it out of the run folder).
For each deck this writes a copy, RUNDIR/cost/NAME.cir, with one line after every analysis line
(tran, dc, noise) that echoes the analysis and, for a transient, its number of time points;
it runs the copy through ngspice alone (one process at a time) and prints one line a deck:

    RUNDIR NAME cpu_s N_tran sim_time_ns time_points figures_same

cpu_s is the ngspice process's user + system CPU (os.wait4); sim_time_ns the sum of the
transients' stop times; figures_same is "yes" when every "name = number" line of the copy's
log equals the one of the model run's own log (RUNDIR/NAME.log), "NO" otherwise. It exits 1
when a run fails, an analysis line prints no count, or a figure differs: a count that can't be
made is no count.

  python3 scripts/model_cost.py --compare BEFORE AFTER

compares two model run folders (or copies of them): the CPU of each from its "# cpu_s" line
(command.log), every parameter of model.params and the model's figures, each with the
difference and the resolution it is held to (RESOLUTION below, with its reason); a line ends in
"NO" where a difference exceeds its resolution, and the script then exits 1.
"""
import os
import re
import subprocess
import sys

ANALYSIS = re.compile(r"^\s*(tran|dc|noise)\b(.*)$", re.I)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")
COUNT = re.compile(r"^cost_(tran|dc|noise) (\S+) points (\d+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def instrument(deck, rundir):
    out = []
    for line in deck.splitlines():
        # the run's header and netlist as kept in RUNDIR (the run folder may be a copy)
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and os.path.exists(os.path.join(rundir, os.path.basename(m.group(1)))):
            line = ".include " + os.path.join(rundir, os.path.basename(m.group(1)))
        out.append(line)
        m = ANALYSIS.match(line)
        if not m or line.lstrip().startswith("*"):
            continue
        kind, args = m.group(1).lower(), m.group(2).split()
        if kind == "tran":
            # tran TSTEP TSTOP [TSTART [TMAX]]: TSTOP as the deck gives it, a vector or a number
            stop = args[1]
            stop = "$&" + stop[2:] if stop.startswith("$&") else stop
            out.append("let cost_np = length(time)")
            out.append(f'echo "cost_tran {stop} points $&cost_np"')
        else:
            out.append(f'echo "cost_{kind} 0 points 0"')
    return "\n".join(out) + "\n"


def figures(path):
    figs = {}
    for line in open(path, errors="replace"):
        m = FIGURE.match(line.strip())
        if m:
            figs[m.group(1)] = m.group(2)
    return figs


def cost(rundir, name):
    rundir = os.path.abspath(rundir)
    deck = open(os.path.join(rundir, name + ".cir")).read()
    wd = os.path.join(rundir, "cost")
    os.makedirs(wd, exist_ok=True)
    path = os.path.join(wd, name + ".cir")
    with open(path, "w") as f:
        f.write(instrument(deck, rundir))
    init = os.path.join(rundir, ".spiceinit")
    if not os.path.exists(init):
        raise RuntimeError(f"no {init}: ngspice would start other than under signoff")
    env = dict(os.environ, SPICE_USERINIT_DIR=rundir)
    log = os.path.join(wd, name + ".log")
    with open(log, "w") as f:
        p = subprocess.Popen(["ngspice", "-b", path], cwd=wd, stdout=f, stderr=subprocess.STDOUT, env=env)
        _, status, ru = os.wait4(p.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"ngspice failed on {path} (see {log})")
    n_tran, t_sim, points, n_any = 0, 0.0, 0, 0
    for line in open(log, errors="replace"):
        m = COUNT.match(line.strip())
        if m:
            n_any += 1
            if m.group(1) == "tran":
                n_tran += 1
                t_sim += number(m.group(2))
                points += int(m.group(3))
    if n_any == 0:
        raise RuntimeError(f"{log}: no analysis counted")
    same = figures(log) == figures(os.path.join(rundir, name + ".log"))
    return ru.ru_utime + ru.ru_stime, n_tran, t_sim * 1e9, points, same


LSB_MV = 600 / 32
# parameter or figure -> (resolution, why); a name matches the first pattern that fits it whole
RESOLUTION = [
    (r"w[0-4d]", 1e-4, "Cu: the last printed digit of w4 and w3; 1 uV (the simulator's vntol) on "
                       "a reading of the top plate moves w4 5e-5 Cu"),
    (r"cu_ff", 1e-3, "fF: the last printed digit; the lone unit on a ramp"),
    (r"cp_frac", 3e-6, "1 uV (the simulator's vntol) on one of its two readings of the top plate "
                       "moves it 1.7e-6"),
    (r"vos[01]_vx_mv", 0.0078125 * LSB_MV, "mV: the trip point's last bracket, 1/128 LSB (before: "
                                         "1/171 LSB the first, 1/128 LSB the second)"),
    (r"kick[14]_mv", 0.015, "mV: their spread over runs of the comparator deck that differ only "
                            "numerically (0.5 or 1 ns step, t1 = 0.25 or 1.5 T, other brackets)"),
    (r"noise_rms_mv", 0.0, "the same deck"),
    (r"tdec(_big)?_ns", 0.05, "ns: the maximum step of before's decision-time transients"),
    (r"tau_b[0-4d]_v\d+", 1e-3, "ns: a 0.1 to 2 ns step moves them less"),
    (r"itop_ua_v\d+", 0.0, "the same deck"),
    (r"seed", 0.0, "the run's"),
    (r"dnl_max_lsb", 2 / 64, "LSB: two ramp steps (each transition is placed to 1/64 LSB)"),
    (r"inl_max_lsb", 1 / 64, "LSB: one ramp step"),
    (r"missing_codes", 0.0, "a count"),
    (r"enob_bits", 0.007, "bits: vos1_vx_mv moved by its resolution (0.146 mV, before's and "
                          "after's) moves it by -0.0042 .. +0.0068 at tt sample 2; one code of the "
                          "4096 moved by 1 LSB, by up to 0.0032"),
]


# families printed as one line each, their largest difference
FAMILIES = {r"tau_b[0-4d]_v\d+": "tau_P_vNN", r"itop_ua_v\d+": "itop_ua_vNN"}


def resolution(name):
    for pattern, res, why in RESOLUTION:
        if re.fullmatch(pattern, name):
            return res, pattern, why
    return None, None, None


def params(folder):
    out = {}
    for line in open(os.path.join(folder, "model.params")):
        if line.strip() and not line.startswith("#"):
            k, v = line.split()
            out[k] = float(v)
    return out


def cpu(folder):
    for line in open(os.path.join(folder, "command.log")):
        if line.startswith("# cpu_s "):
            return line.strip()
    raise RuntimeError(f"{folder}: no # cpu_s line in command.log")


def compare(before, after):
    bad = 0
    print(f"# before: {before}\n#   {cpu(before)}\n# after: {after}\n#   {cpu(after)}")
    print("# name before after after-before resolution within")
    pb, pa = params(before), params(after)
    fb, fa = figures(os.path.join(before, "command.log")), figures(os.path.join(after, "command.log"))
    rows = [(k, pb.get(k), pa.get(k)) for k in pb] + [(k, float(fb[k]), float(fa[k])) for k in fb]
    used, family = {}, {}
    for k, b, a in rows:
        if b is None or a is None:
            print(f"{k} {b} {a} - - NO (missing)")
            bad += 1
            continue
        res, pattern, why = resolution(k)
        if res is None:
            print(f"{k} {b:.6g} {a:.6g} {a - b:+.3g} - -  (no resolution held: for information)")
            continue
        ok = abs(a - b) <= res * (1 + 1e-9)
        bad += 0 if ok else 1
        used[pattern] = f"{res:.3g} {why}"
        if pattern in FAMILIES:
            # one line for the family: its largest difference
            n, worst, wk = family.get(pattern, (0, -1.0, ""))
            family[pattern] = (n + 1, max(worst, abs(a - b)), k if abs(a - b) > worst else wk)
            if not ok:
                print(f"{k} {b:.6g} {a:.6g} {a - b:+.3g} {res:.3g} NO")
            continue
        print(f"{k} {b:.6g} {a:.6g} {a - b:+.3g} {res:.3g} {'yes' if ok else 'NO'}")
    for pattern, (n, worst, wk) in family.items():
        res = resolution(wk)[0]
        print(f"{FAMILIES[pattern]} ({n}): largest |after-before| {worst:.3g} ({wk}) {res:.3g} "
              f"{'yes' if worst <= res * (1 + 1e-9) else 'NO'}")
    for pattern, text in used.items():
        print(f"# resolution of {pattern}: {text}")
    return 1 if bad else 0


def main(argv):
    if not argv:
        sys.exit(__doc__)
    if argv[0] == "--compare":
        if len(argv) != 3:
            sys.exit(__doc__)
        try:
            return compare(argv[1], argv[2])
        except (OSError, RuntimeError, ValueError) as exc:
            print(f"# {exc}")
            return 1
    bad = 0
    print("# rundir block cpu_s n_tran sim_time_ns time_points figures_same")
    for rundir in argv:
        names = sorted(f[:-4] for f in os.listdir(rundir) if f.startswith("blk_") and f.endswith(".cir"))
        if not names:
            print(f"# {rundir}: no block deck")
            bad += 1
        for name in names:
            try:
                cpu, n, t, pts, same = cost(rundir, name)
            except (RuntimeError, ValueError) as exc:
                print(f"# {rundir} {name}: {exc}")
                bad += 1
                continue
            bad += 0 if same else 1
            print(f"{rundir} {name} {cpu:.1f} {n} {t:.1f} {pts} {'yes' if same else 'NO'}")
            sys.stdout.flush()
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
