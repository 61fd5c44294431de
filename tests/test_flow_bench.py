"""Known cases for flow/bench.py's readers of the flow's reports and its timing log.

Each case states the figure it must give; a missing, doubled or garbled line must fail.
The flow itself is not run here (`make flow` runs it).
"""

import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
fb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fb)

STAT = """
      128  1438.88 cells
        1    8.758   sky130_fd_sc_hd__a2111oi_0
        2    10.01   sky130_fd_sc_hd__buf_2
       {dfrtp}    625.6   sky130_fd_sc_hd__dfrtp_1
        {dfstp}  105.101   sky130_fd_sc_hd__dfstp_1
       14  157.651   sky130_fd_sc_hd__mux2_2
        8   30.029   sky130_fd_sc_hd__nor2_1
"""


def write(path, text):
    path.write_text(text)
    return path


# ---- flop counts: the RTL's header against synthesis

def test_header_of_the_controller_states_29_flops():
    assert fb.flops_in_header(ROOT / "rtl" / "sar5_ctrl.sv") == 29


@pytest.mark.parametrize("text", ["// no count here\n", "// Flops: 29 (a)\n// Flops: 30 (b)\n", "// Flops: many\n"])
def test_header_without_one_count_fails(tmp_path, text):
    with pytest.raises(fb.Failed):
        fb.flops_in_header(write(tmp_path / "r.sv", text))


@pytest.mark.parametrize("dfrtp, dfstp", [(25, 4), (4, 25), (2, 1)])
def test_synthesised_flops_add_every_flop_kind_and_nothing_else(tmp_path, dfrtp, dfstp):
    stat = write(tmp_path / "stat.txt", STAT.format(dfrtp=dfrtp, dfstp=dfstp))
    assert fb.flops_synthesised(stat) == dfrtp + dfstp


def test_synthesised_latch_fails(tmp_path):
    stat = write(tmp_path / "stat.txt", STAT.format(dfrtp=25, dfstp=4) + "        1    15.0   sky130_fd_sc_hd__dlxtp_1\n")
    with pytest.raises(fb.Failed, match="latches"):
        fb.flops_synthesised(stat)


def test_kit_clock_gate_is_no_latch_and_no_flop(tmp_path):
    stat = write(tmp_path / "stat.txt", STAT.format(dfrtp=25, dfstp=4) + "        1   17.517   sky130_fd_sc_hd__dlclkp_1\n")
    assert fb.flops_synthesised(stat) == 29
    assert fb.clock_gates_synthesised(stat) == 1


def test_synthesis_without_clock_gate_counts_none(tmp_path):
    assert fb.clock_gates_synthesised(write(tmp_path / "stat.txt", STAT.format(dfrtp=25, dfstp=4))) == 0


def test_rtl_of_the_controller_instantiates_one_clock_gate():
    assert fb.clock_gates_in_rtl(ROOT / "rtl" / "sar5_ctrl.sv") == 1


@pytest.mark.parametrize("text, n", [
    ("  sky130_fd_sc_hd__dlclkp_1 u_cg (.GATE(e), .CLK(clk), .GCLK(g));\n", 1),
    ("  // sky130_fd_sc_hd__dlclkp_1 u_cg (.GATE(e), .CLK(clk), .GCLK(g));\n", 0),   # a comment
    ("  sky130_fd_sc_hd__dlclkp_2 a (.GATE(e), .CLK(clk), .GCLK(g));\n"
     "  sky130_fd_sc_hd__dlclkp_1 b (.GATE(f), .CLK(clk), .GCLK(h));\n", 2),
])
def test_clock_gates_in_rtl_count_instances_only(tmp_path, text, n):
    assert fb.clock_gates_in_rtl(write(tmp_path / "r.sv", text)) == n


def test_statistics_without_cell_rows_fail(tmp_path):
    with pytest.raises(fb.Failed):
        fb.flops_synthesised(write(tmp_path / "stat.txt", "Printing statistics.\n(garbled)\n"))


def test_missing_statistics_fail(tmp_path):
    with pytest.raises(fb.Failed):
        fb.flops_synthesised(tmp_path / "absent.txt")


# ---- detailed routing's DRC count

def route_case(tmp_path, metric, counts, report=True):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": metric}))
    (logs / "5_2_route.log").write_text("".join(
        f"    Completing 100% with {n} violations.\n[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts))
    if report:
        (reports / "5_route_drc.rpt").write_text("")
    return logs, reports


@pytest.mark.parametrize("counts, metric", [([72, 32, 41, 0], 0), ([0, 5, 3], 3), ([3], 3)])
def test_route_drc_is_the_last_count(tmp_path, counts, metric):
    assert fb.route_drc(*route_case(tmp_path, metric, counts)) == metric


def test_route_drc_log_and_metric_disagreeing_fail(tmp_path):
    with pytest.raises(fb.Failed, match="differ"):
        fb.route_drc(*route_case(tmp_path, 0, [7, 3]))


def test_route_drc_without_count_line_fails(tmp_path):
    with pytest.raises(fb.Failed):
        fb.route_drc(*route_case(tmp_path, 0, []))


def test_route_drc_without_report_fails(tmp_path):
    with pytest.raises(fb.Failed, match="report"):
        fb.route_drc(*route_case(tmp_path, 0, [0], report=False))


def test_route_drc_metric_not_a_count_fails(tmp_path):
    with pytest.raises(fb.Failed):
        fb.route_drc(*route_case(tmp_path, "0", [0]))


# ---- cut resistances from the kit's techlef

TLEF = """LAYER licon
  TYPE CUT ;
END licon
LAYER mcon
  TYPE CUT ;
  RESISTANCE 9.30 ;
END mcon
LAYER met1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.125 ;
END met1
""" + "".join(f"LAYER {cut}\n  TYPE CUT ;\n  RESISTANCE {ohms} ;\nEND {cut}\n"
              for cut, ohms in (("via", "4.50"), ("via2", "3.41"), ("via3", "3.40"), ("via4", "0.38")))


def test_cuts_in_order_routing_layers_left_out(tmp_path):
    assert fb.cut_resistances(write(tmp_path / "t.tlef", TLEF)) == "mcon 9.30 via 4.50 via2 3.41 via3 3.40 via4 0.38"


def test_cut_without_resistance_fails(tmp_path):
    with pytest.raises(fb.Failed, match="via3"):
        fb.cut_resistances(write(tmp_path / "t.tlef", TLEF.replace("  RESISTANCE 3.40 ;\n", "")))


def test_kit_max_rules_cuts():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    tlef = Path(pdk) / fb.HD / "techlef" / "sky130_fd_sc_hd__max.tlef"
    assert fb.cut_resistances(tlef) == "mcon 23.0 via 15.0 via2 8.0 via3 8.0 via4 0.891"


# ---- the timing session's log

STA = """[INFO ORD-0030] Using 1 thread(s).
sta: setup_slack_ns {setup}
sta: hold_slack_ns {hold}
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
sta: done
"""


@pytest.mark.parametrize("setup, hold", [("4.2380", "0.1327"), ("-0.5000", "2.0000"), ("0.1327", "-4.2380")])
def test_sta_figures_keep_sign_and_order(setup, hold):
    got = fb.sta_figures(STA.format(setup=setup, hold=hold), "log", antenna=True)
    assert got == {"setup": float(setup), "hold": float(hold), "antenna": 3}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("sta: done\n", ""),                                     # session did not finish
    lambda t: t.replace("sta: done", "sta: unconstrained endpoints cmp\nsta: done"),
    lambda t: "[WARNING STA-0366] port 'no_such_port' not found.\n" + t,        # an SDC name matching nothing
    lambda t: t.replace("sta: hold_slack_ns 0.1327\n", ""),                      # missing figure
    lambda t: t + "sta: setup_slack_ns 1.0000\n",                                # doubled figure
    lambda t: t.replace("0.1327", "0,1327"),                                     # garbled number
    lambda t: t.replace("[INFO ANT-0001] Found 3 pin violations.\n", ""),        # no antenna count
])
def test_sta_log_faults_fail(edit):
    with pytest.raises(fb.Failed):
        fb.sta_figures(edit(STA.format(setup="4.2380", hold="0.1327")), "log", antenna=True)


# ---- the clock gate's checks and the SoC's pins, from the same log

PINS = """sta: gate_setup_slack_ns 49.9700 (4 paths)
sta: gate_hold_slack_ns {gate_hold} (4 paths)
sta: pin tmode setup_ns 1.2000 (1 paths) hold_ns -0.2100 (1 paths)
sta: pin tcode setup_ns 1.4000 (5 paths) hold_ns {tcode_hold} (5 paths)
sta: pin sleep setup_ns 0.4000 (1 paths) hold_ns 0.0150 (1 paths)
sta: pin rst_n setup_ns 0.3000 (4 paths) hold_ns 0.6200 (4 paths)
"""


def test_gate_and_pin_figures_read():
    text = STA.format(setup="4.2380", hold="0.1327") + PINS.format(gate_hold="1.0300", tcode_hold="-0.3800")
    assert fb.gate_figures(text, "log") == {"setup": 49.97, "hold": 1.03}
    pins = fb.pin_figures(text, "log")
    assert pins[("tmode", "setup")] == 1.2 and pins[("tmode", "hold")] == -0.21
    assert pins[("tcode", "hold")] == -0.38
    assert pins[("rst_n", "recovery")] == 0.3 and pins[("rst_n", "removal")] == 0.62
    assert len(pins) == 8
    # the six figures read as before
    assert fb.sta_figures(text, "log", antenna=True) == {"setup": 4.238, "hold": 0.1327, "antenna": 3}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("sta: gate_hold_slack_ns 1.0300 (4 paths)\n", ""),        # no gate hold check
    lambda t: t.replace("(4 paths)\nsta: pin", "(0 paths)\nsta: pin"),             # a check with no path
    lambda t: t.replace("sta: pin sleep", "sta: pin sleeep"),                       # a pin missing
    lambda t: t + "sta: pin tmode setup_ns 1.2000 (1 paths) hold_ns -0.2100 (1 paths)\n",   # doubled
    lambda t: t.replace("-0.3800", "-0,3800"),                                      # garbled number
])
def test_gate_and_pin_log_faults_fail(edit):
    text = edit(PINS.format(gate_hold="1.0300", tcode_hold="-0.3800"))
    with pytest.raises(fb.Failed):
        fb.gate_figures(text, "log")
        fb.pin_figures(text, "log")
