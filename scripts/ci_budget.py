#!/usr/bin/env python3
"""The sign-off's cost, bench by bench, from its own run folders (runs/ci_budget.txt).

Every bench of the sign-off prints one cost line a run (tools/cost.py), a comment that signoff
does not judge, in its run folder's command.log (command benches) or run.log (plain decks):

      # cost conversions=N transients=M cpu_s=X

conversions counts whole-converter conversions on transistors, transients the ngspice
transient analyses of the run (those that hold the conversions too); cpu_s is the run's CPU
(a command bench: its own and its children's, from getrusage; a deck: ngspice's own, from
/proc).

  python3 scripts/ci_budget.py timed OUT CMD ...
      runs CMD, passes its output and exit code through, and writes OUT: "cpu_s X wall_s Y
      exit N" (CPU of CMD and all its children, from getrusage)
  python3 scripts/ci_budget.py table --runs build/signoff [--config NAME ...]
                                     [--before FILE] [--ci-log FILE] [--title TEXT]
      the table: for each configuration, each bench's runs in the spec check, conversions and
      transients a run, CPU a run and in all; each fault's rerun; the sums; the whole command's
      CPU (build/signoff/NAME.cpu, written by `timed`); with --before, the same columns of an
      earlier measurement beside them; with --ci-log, .ci/run's wall time from its log.

Nothing is guessed: a run folder without its cost line, a garbled line, a missing file or
section fails the script (exit 1), with no table.
"""
import os
import re
import resource
import subprocess
import sys
import time

COST = re.compile(r"^# cost conversions=([0-9]+) transients=([0-9]+) cpu_s=([0-9]+(?:\.[0-9]*)?)\s*$")
TIMED = re.compile(r"^cpu_s ([0-9.]+) wall_s ([0-9.]+) exit (-?[0-9]+)$")
CI_WALL = re.compile(r"^== CI wall time: ([0-9]+) s$")
BEFORE = re.compile(r"^(\S+)\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s+([0-9.]+)\s*$")


class BudgetError(RuntimeError):
    pass


def timed(out, cmd):
    def children_cpu():
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        return ru.ru_utime + ru.ru_stime
    t0, c0 = time.time(), children_cpu()
    rc = subprocess.run(cmd).returncode
    wall, cpu = time.time() - t0, children_cpu() - c0
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as f:
        f.write(f"cpu_s {cpu:.1f} wall_s {wall:.1f} exit {rc}\n")
    return rc


def run_cost(folder):
    """(conversions, transients, cpu_s) of one run folder: its one cost line."""
    for name in ("command.log", "run.log"):
        log = os.path.join(folder, name)
        if os.path.isfile(log):
            # splitlines: ngspice's progress lines end in a carriage return
            costs = [m for m in map(COST.match, open(log, errors="replace").read().splitlines()) if m]
            if len(costs) != 1:
                raise BudgetError(f"{log}: {len(costs)} cost lines, one expected")
            m = costs[0]
            return int(m.group(1)), int(m.group(2)), float(m.group(3))
    raise BudgetError(f"{folder}: neither command.log nor run.log")


def run_folders(top):
    """{bench: [folder, ...]} under TOP/spec/BENCH/RUN."""
    spec = os.path.join(top, "spec")
    if not os.path.isdir(spec):
        raise BudgetError(f"{spec} is missing")
    out = {}
    for bench in sorted(os.listdir(spec)):
        d = os.path.join(spec, bench)
        if not os.path.isdir(d):
            continue
        runs = sorted(os.path.join(d, r) for r in os.listdir(d) if os.path.isdir(os.path.join(d, r)))
        if not runs:
            raise BudgetError(f"{d}: no run folder")
        out[bench] = runs
    if not out:
        raise BudgetError(f"{spec}: no bench")
    return out


def summarise(folders):
    costs = [run_cost(f) for f in folders]
    return {"runs": len(costs),
            "conv": max(c[0] for c in costs),
            "tran": max(c[1] for c in costs),
            "cpu_run": sum(c[2] for c in costs) / len(costs),
            "cpu_max": max(c[2] for c in costs),
            "cpu_all": sum(c[2] for c in costs)}


def read_before(path):
    """{bench: (runs, conversions, transients, cpu_s a run)} and the file's comment lines."""
    rows, notes = {}, []
    for i, line in enumerate(open(path), 1):
        s = line.rstrip("\n")
        if not s.strip():
            continue
        if s.startswith("#"):
            notes.append(s)
            continue
        m = BEFORE.match(s)
        if not m:
            raise BudgetError(f"{path}: line {i} unreadable: {s!r}")
        rows[m.group(1)] = (int(m.group(2)), int(m.group(3)), int(m.group(4)), float(m.group(5)))
    if not rows:
        raise BudgetError(f"{path}: no rows")
    return rows, notes


def ci_wall(path):
    walls = [m for m in (CI_WALL.match(l.strip()) for l in open(path, errors="replace")) if m]
    if len(walls) != 1:
        raise BudgetError(f"{path}: {len(walls)} CI wall time lines, one expected")
    return int(walls[0].group(1))


def table(args):
    runs, configs, before, ci_log, title = None, [], None, None, None
    it = iter(args)
    for a in it:
        if a == "--runs":
            runs = next(it)
        elif a == "--config":
            configs.append(next(it))
        elif a == "--before":
            before = next(it)
        elif a == "--ci-log":
            ci_log = next(it)
        elif a == "--title":
            title = next(it)
        else:
            raise BudgetError(f"unknown argument {a}")
    if not runs:
        raise BudgetError("--runs is needed")
    if not configs:
        configs = ["soarcode", "sar5_core"]
    brows, bnotes = read_before(before) if before else ({}, [])
    out = []
    if title:
        out.append(f"# {title}")
    out.append("# generated by scripts/ci_budget.py from the sign-off's run folders; do not edit by hand")
    out += bnotes
    total_bench = 0.0
    for cfg in configs:
        top = os.path.join(runs, cfg)
        cpu_file = os.path.join(runs, cfg + ".cpu")
        if not os.path.isfile(cpu_file):
            raise BudgetError(f"{cpu_file} is missing (make test writes it)")
        m = TIMED.match(open(cpu_file).read().strip())
        if not m:
            raise BudgetError(f"{cpu_file}: unreadable")
        cmd_cpu, cmd_wall, cmd_rc = float(m.group(1)), float(m.group(2)), int(m.group(3))
        out.append("")
        out.append(f"## signoff run signoff/{cfg}.toml: {cmd_cpu / 60:.1f} CPU-min in all (every child of the "
                   f"command, extraction and builds included), {cmd_wall / 60:.1f} min wall, exit {cmd_rc}")
        head = f"{'bench':<10} {'runs':>4} {'conv/run':>8} {'tran/run':>8} {'cpu_s/run':>9} {'max_s':>7} {'cpu_min':>8}"
        if brows and cfg == configs[0]:
            head += f"   | before: {'runs':>4} {'conv/run':>8} {'tran/run':>8} {'cpu_s/run':>9} {'cpu_min':>8}"
        out.append(head)
        cfg_bench = 0.0
        spec = run_folders(top)
        for bench, folders in spec.items():
            s = summarise(folders)
            cfg_bench += s["cpu_all"]
            line = (f"{bench:<10} {s['runs']:>4} {s['conv']:>8} {s['tran']:>8} {s['cpu_run']:>9.1f} "
                    f"{s['cpu_max']:>7.1f} {s['cpu_all'] / 60:>8.1f}")
            if brows and cfg == configs[0] and bench in brows:
                r, c, t, cpu = brows[bench]
                line += f"   |         {r:>4} {c:>8} {t:>8} {cpu:>9.1f} {r * cpu / 60:>8.1f}"
            out.append(line)
        fault_dir = os.path.join(top, "faults")
        fault_cpu = 0.0
        if os.path.isdir(fault_dir):
            out.append(f"{'fault':<34} {'bench':<10} {'runs':>4} {'conv/run':>8} {'cpu_min':>8}")
            for fault in sorted(os.listdir(fault_dir)):
                ftop = os.path.join(fault_dir, fault, "run")
                if not os.path.isdir(os.path.join(ftop, "spec")):
                    raise BudgetError(f"{ftop}/spec is missing: the fault {fault} ran no bench")
                for bench, folders in run_folders(ftop).items():
                    s = summarise(folders)
                    fault_cpu += s["cpu_all"]
                    out.append(f"{fault:<34} {bench:<10} {s['runs']:>4} {s['conv']:>8} {s['cpu_all'] / 60:>8.1f}")
            if brows and cfg == configs[0]:
                for k, (r, c, t, cpu) in brows.items():
                    if k.startswith("fault:"):
                        out.append(f"{'before ' + k:<34} {'':<10} {r:>4} {c:>8} {r * cpu / 60:>8.1f}")
        out.append(f"benches: spec {cfg_bench / 60:.1f} CPU-min, faults {fault_cpu / 60:.1f} CPU-min; "
                   f"the rest of the command (signoff, extraction, builds) {(cmd_cpu - cfg_bench - fault_cpu) / 60:.1f}")
        total_bench += cmd_cpu
        if brows and cfg == configs[0]:
            ball = sum(r * cpu for r, c, t, cpu in brows.values()) / 60
            out.append(f"before: benches and fault reruns {ball:.1f} CPU-min (runs x CPU a run)")
    out.append("")
    out.append(f"sign-off CPU in all: {total_bench / 60:.1f} CPU-min (limit 200)")
    if ci_log:
        out.append(f".ci/run wall time: {ci_wall(ci_log)} s")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) >= 4 and sys.argv[1] == "timed":
        sys.exit(timed(sys.argv[2], sys.argv[3:]))
    if len(sys.argv) >= 2 and sys.argv[1] == "table":
        try:
            sys.stdout.write(table(sys.argv[2:]))
        except (BudgetError, OSError, StopIteration) as exc:
            sys.exit(f"ci_budget.py: {exc}")
        return
    sys.exit(__doc__)


if __name__ == "__main__":
    main()
