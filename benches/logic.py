#!/usr/bin/env python3
"""The controller's logic bench: the controller's RTL around the real-number model, and its
reset test, both in Icarus.

A signoff command bench on which no corner bears. It starts in the project's root with
SIGNOFF_DIR set to a fresh run folder, builds there and writes its logs there:

  tests/logic/tb_logic.sv  the self-checking bench: rtl/sar5_ctrl.sv driving
                           model/sar5_model.sv with tests/cases/model_ideal.params; it prints
                           "FAIL ..." for each failed check, then "checks = N", "failures = M"
  tests/logic/tb_reset.sv  the reset test: rtl/sar5_ctrl.sv alone from a power-up with every
                           flop unknown; it prints "reset_unknown_outputs = N"

Both compile in the kit's own Verilog model of the controller's clock gate
(sky130_fd_sc_hd__dlclkp_1, tools/kitcells.py: $PDK_ROOT's sky130_fd_sc_hd verilog, functional).

It prints the failed checks and the benches' summary lines, then the figures

  failures = M               failed checks of tb_logic (row logic_bench)
  checks = N                 checks made by tb_logic
  reset_unknown_outputs = N  output bits unknown after rst_n's first fall (row logic_reset)

and exits 0 with failures or unknown outputs among them (the rows judge them). It prints no
figure and exits 1 when a compile fails, a simulation ends other than by its own $finish (a
crash, or a bench's watchdog in simulated time), or a count line is missing, repeated or not
a count. No time-out in seconds: each bench bounds its own simulated time.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cost  # noqa: E402  (the cost line that scripts/ci_budget.py reads)
import kitcells  # noqa: E402  (the kit's model of the controller's clock gate)
RTL = "rtl/sar5_ctrl.sv"
MODEL = "model/sar5_model.sv"
PARAMS = "tests/cases/model_ideal.params"
BENCHES = {
    "tb_logic": ["tests/logic/tb_logic.sv", MODEL, RTL],
    "tb_reset": ["tests/logic/tb_reset.sv", RTL],
}
COUNTS = {
    "tb_logic": ("checks", "failures"),
    "tb_reset": ("reset_unknown_outputs",),
}
# lines the run log keeps on stdout: the failures and the benches' own summaries
SHOWN = re.compile(r"^(FAIL |TIMEOUT|section |reset run )")


class BenchError(RuntimeError):
    pass


def run(cmd, cwd, log):
    """Run cmd in cwd, its output (both streams) into log; the output's text."""
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
    except OSError as e:
        raise BenchError(f"{cmd[0]}: {e}")
    Path(log).write_text(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-20:])
        raise BenchError(f"{' '.join(cmd)} exited with {p.returncode} (log {log}):\n{tail}")
    return p.stdout


def counts(name, text):
    """The count lines of a bench's output, each exactly once and a whole number."""
    found = {}
    for line in text.splitlines():
        for key in COUNTS[name]:
            if line.startswith(key + " ") or line.startswith(key + "="):
                m = re.fullmatch(re.escape(key) + r" = ([0-9]+)", line.strip())
                if not m:
                    raise BenchError(f"{name}: unparsable count line: {line!r}")
                if key in found:
                    raise BenchError(f"{name}: count line {key} printed twice")
                found[key] = int(m.group(1))
    for key in COUNTS[name]:
        if key not in found:
            raise BenchError(f"{name}: no count line '{key} = N': the simulation did not end "
                             f"by its own $finish")
    return found


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic.py: SIGNOFF_DIR is not set (the run folder)", file=sys.stderr)
        return 1
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    try:
        try:
            kit = kitcells.iverilog_args()
        except kitcells.KitError as e:
            raise BenchError(str(e))
        for name, sources in BENCHES.items():
            vvp = out / f"{name}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", name, "-o", str(vvp)]
                + sources + kit, ROOT, out / f"{name}.compile.log")
            args = ["vvp", "-n", str(vvp)]
            if name == "tb_logic":
                args.append(f"+sar5_params={ROOT / PARAMS}")
            text = run(args, out, out / f"{name}.log")
            for line in text.splitlines():
                if SHOWN.match(line):
                    print(line)
            results[name] = counts(name, text)
        logic = results["tb_logic"]
        nfail = sum(1 for line in (out / "tb_logic.log").read_text().splitlines()
                    if line.startswith("FAIL "))
        if logic["checks"] == 0:
            raise BenchError("tb_logic made no check")
        if logic["failures"] > logic["checks"] or nfail != logic["failures"]:
            raise BenchError(f"tb_logic: failures = {logic['failures']} with {nfail} FAIL "
                             f"lines and {logic['checks']} checks")
    except BenchError as e:
        print(f"logic.py: {e}", file=sys.stderr)
        return 1
    print(f"failures = {results['tb_logic']['failures']}")
    print(f"checks = {results['tb_logic']['checks']}")
    print(f"reset_unknown_outputs = {results['tb_reset']['reset_unknown_outputs']}")
    print(cost.line(0, 0))     # Icarus only: no conversion on transistors, no transient
    return 0


if __name__ == "__main__":
    sys.exit(main())
