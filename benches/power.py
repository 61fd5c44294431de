#!/usr/bin/env python3
"""sar5 power bench: the mean power of the four supplies over eight conversions of the sine.

A signoff command bench (the power row, tt): it runs from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set; SIGNOFF_NETLIST holds sar5_core as drawn and extracted
and the kit cells that [[bench]] power lists (every cell of src/sar5_adc_gates.spice), each as
its layout extracted (signoff/soarcode.toml lists them with parasitics = "c"): this script
fails, naming it, when one is missing or has no junction areas or wiring.

benches/power.cir is one half of the run: a warm-up conversion and four conversions of the
581.25 kHz sine, the controller as its kit cells on transistors. This script runs it twice at
once, each in its own ngspice process (one thread each), with half = 0 (conversions 1..4) and
half = 1 (its sine four conversions ahead: conversions 5..8, each after the sample before it),
and prints the mean of the two halves' figures, which is the mean over the eight conversions:
vdda_uw, vddd_uw, vrefp_uw, vrefn_uw, total_uw. Two halves side by side take about 60 % of
the wall time of the eight conversions in one run (the netlist's setup and a warm-up are paid
twice in CPU): the power bench is among the last to start in a sign-off run and set its end.
It exits non-zero, with no figure, when either run fails or a figure is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cost  # noqa: E402  (the run's cost line)
import cellviews  # noqa: E402  (the kit cells as extractions)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimuli as stim  # noqa: E402  (log_failure)

DECK = "benches/power.cir"
GATES = "src/sar5_adc_gates.spice"
FIGS = ("vdda_uw", "vddd_uw", "vrefp_uw", "vrefn_uw", "total_uw")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
CONVERSIONS = 5          # each half: the warm-up and four


class BenchError(RuntimeError):
    pass


def subckts(text):
    return {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def check_cells(netlist):
    """Every kit cell that the gate-level top instantiates is in the netlist signoff gives, as
    its layout extracted (tools/cellviews.py: junction areas on every MOS device and wiring
    capacitance); returns the comment line that says so."""
    text = open(netlist).read()
    have = subckts(text) | subckts(open(GATES).read())
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", open(GATES).read().lower()))
    missing = sorted(used - have)
    if missing:
        raise BenchError("SIGNOFF_NETLIST lacks " + ", ".join(missing)
                         + ": list them in [[bench]] power's cell (signoff/soarcode.toml)")
    if "sar5_core" not in have:
        raise BenchError("SIGNOFF_NETLIST holds no sar5_core")
    gaps = cellviews.view_gaps(text, sorted(used))
    if gaps:
        raise BenchError("SIGNOFF_NETLIST holds kit cells that are no extraction: "
                         + "; ".join(f"{c}: {w}" for c, w in gaps)
                         + " (list them with parasitics = \"c\" in signoff/soarcode.toml)")
    return f"# kit cells: the {len(used)} of {GATES} from their layouts extracted (C only)"


def half_deck(half):
    """benches/power.cir for one half, with the run's header, netlist and gate-level top."""
    text = open(DECK).read()
    own = [".include src/sar5_core.spice", ".include src/sar5_adc_gates.spice"]
    for inc in own:
        if inc not in text:
            raise BenchError(f"{DECK}: no line '{inc}'")
        text = text.replace(inc + "\n", "")
    if ".param half=0\n" not in text:
        raise BenchError(f"{DECK}: no line '.param half=0'")
    text = text.replace(".param half=0\n", f".param half={half}\n")
    title, rest = text.split("\n", 1)
    inc = "".join(f".include {p}\n" for p in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                             os.path.join(ROOT, GATES)))
    return f"{title} (half {half}, written by benches/power.py)\n{inc}{rest}"


def main():
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(v):
            sys.exit(f"power.py: {v} is not set (run it as a signoff bench)")
    run = os.environ["SIGNOFF_DIR"]
    try:
        views = check_cells(os.environ["SIGNOFF_NETLIST"])
        procs = []
        for half in (0, 1):
            path = os.path.join(run, f"power_half{half}.cir")
            with open(path, "w") as f:
                f.write(half_deck(half))
            log = open(os.path.join(run, f"power_half{half}.log"), "w")
            procs.append((half, subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=run,
                                                 stdout=log, stderr=subprocess.STDOUT), log))
        figs = {}
        for half, p, log in procs:
            rc = p.wait()
            log.close()
            text = open(log.name).read()
            bad = stim.log_failure(text)
            if rc != 0 or bad:
                raise BenchError(f"half {half}: ngspice exited {rc}{', ' + bad if bad else ''}: see {log.name}")
            got = {}
            for line in text.splitlines():
                m = FIGURE.match(line.strip())
                if m and m.group(1) in FIGS:
                    if m.group(1) in got:
                        raise BenchError(f"half {half}: {m.group(1)} printed twice in {log.name}")
                    got[m.group(1)] = float(m.group(2))
            miss = [k for k in FIGS if k not in got]
            if miss:
                raise BenchError(f"half {half}: no {', '.join(miss)} in {log.name}")
            figs[half] = got
        print("# simulated: sar5_adc gate-level on transistors (controller as kit cells, sar5_core as"
              " SIGNOFF_NETLIST gives it), tt; eight conversions of the sine as two halves of four,"
              " each after its own warm-up, run at once")
        print(views)
        for half in (0, 1):
            print(f"# half {half} (conversions {1 + 4 * half}..{4 + 4 * half}): "
                  + ", ".join(f"{k} {figs[half][k]:.4f}" for k in FIGS))
        for k in FIGS:
            print(f"{k} = {(figs[0][k] + figs[1][k]) / 2:.4f}")
        print(cost.line(2 * CONVERSIONS, 2))   # its own CPU and both ngspice processes'

    except (BenchError, OSError) as exc:
        sys.exit(f"power.py: {exc}")


if __name__ == "__main__":
    main()
