"""The flow bench: the stock OpenROAD flow on sar5_ctrl, then its routed figures.

    python3 flow/bench.py            from the project's root

Works in $SIGNOFF_DIR when it is set, else in build/flow. Runs flow/run.sh there (synthesis
to the final report, ORFS on sky130hd with CORNERS = slow fast), times the routed design at
each corner alone (flow/sta.tcl) and prints, one a line:

    route_drc_violations = N   detailed routing's DRC count: the metric
                               detailedroute__route__drc_errors of the route step
                               (logs/.../5_2_route.json), which must agree with the router's
                               last "Number of violations = N" in 5_2_route.log
    antenna_violations = N     pins that break the antenna rule in the final routed design,
                               check_antennas in the slow session ("Found N pin violations.")
    setup_slack_slow_ns = X    worst setup-type slack (setup, recovery, data checks), the
    hold_slack_slow_ns = X     slow Liberty alone, SDC with its 5% derate, parasitics extracted
                               from the routed design with the kit's max rules
    setup_slack_fast_ns = X    the same with the fast Liberty alone and the kit's min rules
    hold_slack_fast_ns = X

and after them, for the datasheet (no row judges them), at each corner C of slow and fast:

    gate_setup_slack_C_ns = X  the clock gate's enable (GATE of the kit cell dlclkp): worst
    gate_hold_slack_C_ns = X   slack of the cell's own setup and hold checks against CLK
    tmode_setup_C_ns = X       setup and hold that tmode, tcode (worst bit) and sleep need at
    tmode_hold_C_ns = X        their pins against clk's rising edge at its pin, with the SDC's
    tcode_..., sleep_...       drivers, loads, derate and uncertainty (sta.tcl: input delay 0)
    rst_n_recovery_C_ns = X    the same for rst_n's release: recovery and removal at the
    rst_n_removal_C_ns = X     reset synchroniser

It prints no figure and exits 1 when a step fails, a report is missing, a line it needs is
not there or can't be parsed, synthesis kept a flop count other than the RTL's header
states or made a latch, the kit clock gates it kept are not those the RTL instantiates, the
timing session warns (an SDC name that matches nothing, say), or the timer
finds an unconstrained port, register or endpoint.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cost  # noqa: E402  (the cost line that scripts/ci_budget.py reads)
FLOW = ROOT / "flow"
DESIGN, PLATFORM = "sar5_ctrl", "sky130hd"
HD = "sky130A/libs.ref/sky130_fd_sc_hd"
# Each corner: its Liberty (as flow/config.mk gives the flow), its OpenRCX rules and the
# techlef whose cut resistances go with them.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}


class Failed(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise Failed(f"cannot read {path}: {err.strerror}") from None


def one(pattern, text, where):
    """The one match of pattern in text; anything else fails."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise Failed(f"{where}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


def flops_in_header(rtl):
    """The flop count that the controller's header states ("Flops: 29 (...)")."""
    return int(one(r"^//\s*Flops:\s*(\d+)\b", read(rtl), rtl))


# The kit's integrated clock gates (a latch and an AND in one cell), which the RTL instantiates;
# every other latch cell is one that synthesis made.
CLOCK_GATE = r"sky130_fd_sc_hd__s?dlclkp_\d+"


def cell_rows(stat):
    text = read(stat)
    rows = re.findall(r"^\s+(\d+)\s+[\d.]+\s+(sky130_fd_sc_hd__\w+)\s*$", text, re.M)
    if not rows:
        raise Failed(f"{stat}: no cell rows")
    return rows


def flops_synthesised(stat):
    """Sequential cells in Yosys's statistics of the synthesised netlist; latches fail."""
    rows = cell_rows(stat)
    latches = [cell for _, cell in rows
               if re.match(r"sky130_fd_sc_hd__(dl|sdl)", cell) and not re.fullmatch(CLOCK_GATE, cell)]
    if latches:
        raise Failed(f"{stat}: synthesis made latches: {', '.join(latches)}")
    return sum(int(n) for n, cell in rows if re.match(r"sky130_fd_sc_hd__(df|edf|sdf)", cell))


def clock_gates_in_rtl(rtl):
    """Instances of a kit clock gate in the RTL's code (comments left out)."""
    code = re.sub(r"//.*$", "", read(rtl), flags=re.M)
    return len(re.findall(rf"^\s*{CLOCK_GATE}\s+\w+\s*\(", code, re.M))


def clock_gates_synthesised(stat):
    """Kit clock gates in Yosys's statistics of the synthesised netlist."""
    return sum(int(n) for n, cell in cell_rows(stat) if re.fullmatch(CLOCK_GATE, cell))


def route_drc(logs, reports):
    metrics = json.loads(read(logs / "5_2_route.json"))
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise Failed(f"{logs / '5_2_route.json'}: no integer {key}")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", read(logs / "5_2_route.log"), re.M)
    if not counts:
        raise Failed(f"{logs / '5_2_route.log'}: no 'Number of violations' line")
    if int(counts[-1]) != metrics[key]:
        raise Failed(f"route: the log's last count {counts[-1]} and the metric {metrics[key]} differ")
    if not (reports / "5_route_drc.rpt").is_file():
        raise Failed(f"{reports / '5_route_drc.rpt'}: the router's DRC report is missing")
    return metrics[key]


ROUTING_CUTS = ("mcon", "via", "via2", "via3", "via4")


def cut_resistances(tlef):
    """'mcon 23.0 via 15.0 ...': RESISTANCE of each cut between li1 and met5 in a techlef."""
    ohms = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*\n(.*?)^END \1", read(tlef), re.M | re.S):
        found = re.search(r"^\s*RESISTANCE\s+([\d.]+)\s*;", body, re.M)
        if re.search(r"^\s*TYPE CUT\s*;", body, re.M) and found:
            ohms[name] = found.group(1)
    missing = [cut for cut in ROUTING_CUTS if cut not in ohms]
    if missing:
        raise Failed(f"{tlef}: no RESISTANCE for the cut layers {' '.join(missing)}")
    return " ".join(f"{cut} {ohms[cut]}" for cut in ROUTING_CUTS)


def timing(work, results, corner, pdk):
    lib, rc = CORNERS[corner]
    env = dict(os.environ,
               SAR5_ODB=str(results / "6_final.odb"),
               SAR5_LIB=str(pdk / HD / "lib" / lib),
               SAR5_RCX=str(pdk / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"),
               SAR5_CUTS=cut_resistances(pdk / HD / "techlef" / f"sky130_fd_sc_hd__{rc}.tlef"),
               SAR5_SDC=str(FLOW / "sar5_ctrl.sdc"),
               SAR5_SPEF=str(work / f"sta_{corner}.spef"),
               SAR5_REPORT=str(work / f"sta_{corner}.rpt"),
               SAR5_ANTENNA="1" if corner == "slow" else "0")
    log = work / f"sta_{corner}.log"
    with open(log, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                             cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise Failed(f"timing at {corner} failed (exit {status}); see {log}")
    text = read(log)
    figures = sta_figures(text, str(log), antenna=corner == "slow")
    figures["gate"] = gate_figures(text, str(log))
    figures["pins"] = pin_figures(text, str(log))
    return figures


def sta_figures(text, where, antenna):
    """setup, hold (and antenna) from the "sta: ..." and check_antennas lines of sta.tcl's log."""
    if not re.search(r"^sta: done$", text, re.M):
        raise Failed(f"{where}: the timing session did not finish")
    # A clean SDC reads without a warning: one that names nothing, or a dropped exception, fails.
    warnings = re.findall(r"^(\[WARNING .*)$", text, re.M)
    if warnings:
        raise Failed(f"{where}: the timing session warned: {'; '.join(warnings)}")
    loose = re.findall(r"^sta: unconstrained (.*)$", text, re.M)
    if loose:
        raise Failed(f"{where}: unconstrained {'; '.join(loose)}")
    figures = {kind: float(one(rf"^sta: {kind}_slack_ns (-?\d+\.\d+)$", text, where)) for kind in ("setup", "hold")}
    if antenna:
        one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, where)
        figures["antenna"] = int(one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, where))
    return figures


def gate_figures(text, where):
    """The clock gate's enable: worst setup and hold slack of the kit cell's own checks."""
    return {kind: float(one(rf"^sta: gate_{kind}_slack_ns (-?\d+\.\d+) \([1-9]\d* paths\)$", text, where))
            for kind in ("setup", "hold")}


# The SoC's inputs, as sta.tcl names them, and the names of their two figures (rst_n's are its
# recovery and removal at the reset synchroniser).
PINS = {"tmode": ("setup", "hold"), "tcode": ("setup", "hold"), "sleep": ("setup", "hold"),
        "rst_n": ("recovery", "removal")}


def pin_figures(text, where):
    """{(pin, kind): ns}: the setup and hold that each SoC input needs at its pin against clk's
    rising edge, from the "sta: pin NAME setup_ns X (N paths) hold_ns Y (M paths)" lines."""
    figures = {}
    for pin, kinds in PINS.items():
        found = one(rf"^sta: pin {pin} setup_ns (-?\d+\.\d+) \([1-9]\d* paths\) "
                    rf"hold_ns (-?\d+\.\d+) \([1-9]\d* paths\)$", text, where)
        for kind, value in zip(kinds, found):
            figures[(pin, kind)] = float(value)
    return figures


def main():
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    if not os.environ.get("PDK_ROOT") or not (pdk / HD).is_dir():
        raise Failed("PDK_ROOT does not point to a kit with sky130A's sky130_fd_sc_hd")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"# flow bench: stock ORFS on {DESIGN}, {PLATFORM}, in {work}", flush=True)

    if subprocess.run(["bash", str(FLOW / "run.sh"), str(work)], cwd=ROOT).returncode != 0:
        raise Failed("the flow failed")
    tail = Path(PLATFORM) / DESIGN / "base"
    logs, reports, results = (work / "orfs" / part / tail for part in ("logs", "reports", "results"))

    stated, made = flops_in_header(ROOT / "rtl" / "sar5_ctrl.sv"), flops_synthesised(reports / "synth_stat.txt")
    if made != stated:
        raise Failed(f"synthesis kept {made} flops, the controller's header states {stated}")
    gates, kept = clock_gates_in_rtl(ROOT / "rtl" / "sar5_ctrl.sv"), clock_gates_synthesised(reports / "synth_stat.txt")
    if kept != gates:
        raise Failed(f"synthesis kept {kept} kit clock gates, the RTL instantiates {gates}")
    print(f"# synthesis (read_slang): {made} flops, as the RTL's header states, and {kept} kit clock gate(s), "
          f"as the RTL instantiates", flush=True)

    drc = route_drc(logs, reports)
    slow = timing(work, results, "slow", pdk)
    fast = timing(work, results, "fast", pdk)

    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {slow['antenna']}")
    print(f"setup_slack_slow_ns = {slow['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold']:.4f}")
    # The clock gate's enable checks (among the slacks above), then what the SoC's inputs need at
    # their pins against clk's rising edge at its pin (figures for the datasheet; no row judges
    # them): setup before the edge and hold after it, rst_n's release recovery and removal. A
    # negative hold is a change allowed that long before the edge.
    for corner, figures in (("slow", slow), ("fast", fast)):
        for kind in ("setup", "hold"):
            print(f"gate_{kind}_slack_{corner}_ns = {figures['gate'][kind]:.4f}")
    for corner, figures in (("slow", slow), ("fast", fast)):
        for (pin, kind), value in figures["pins"].items():
            print(f"{pin}_{kind}_{corner}_ns = {value:.4f}")
    print(cost.line(0, 0))     # the flow and OpenSTA: no simulation on transistors


if __name__ == "__main__":
    try:
        main()
    except Failed as err:
        print(f"flow bench: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
