"""Known cases for tools/cellviews.py, and the product's cell lists held to the gate-level top.

Every kit cell of src/sar5_adc_gates.spice must be listed in signoff/soarcode.toml and
benches/targets.toml with parasitics = "c" (its layout extracted), and the power bench and
the park benches must list exactly sar5_core and those cells. A netlist whose cell has a MOS
device without junction areas, or no wiring, or is missing, must be reported.
"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cellviews  # noqa: E402

GATES = (ROOT / "src" / "sar5_adc_gates.spice").read_text()


def config(name):
    return tomllib.loads((ROOT / name).read_text())


# ---- the product's lists

def test_the_top_holds_kit_cells_and_the_clock_gate():
    cells = cellviews.gate_cells(GATES)
    assert "sky130_fd_sc_hd__dlclkp_1" in cells and "sky130_fd_sc_hd__clkbuf_2" in cells
    assert len(cells) > 20


def test_soarcode_lists_every_kit_cell_extracted_and_the_power_bench_holds_them():
    cells = cellviews.gate_cells(GATES)
    assert cellviews.config_gaps(config("signoff/soarcode.toml"), cells, bench="power") == []


@pytest.mark.parametrize("bench", ["park_leak", "park_clocked"])
def test_targets_list_every_kit_cell_extracted_and_the_park_benches_hold_them(bench):
    cells = cellviews.gate_cells(GATES)
    assert cellviews.config_gaps(config("benches/targets.toml"), cells, bench=bench) == []


def test_the_sleep_bench_prints_its_kit_cells():
    sleep = [b for b in config("signoff/soarcode.toml")["bench"] if b["name"] == "sleep"]
    assert len(sleep) == 1 and sleep[0].get("post") == "python3 tools/cellviews.py run"


# ---- configuration gaps, known cases

CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfrtp_1"]
GOOD = {
    "cell": [{"name": "sar5_comp"}]
    + [{"name": c, "layout": "", "schematic": "", "parasitics": "c"} for c in CELLS],
    "bench": [{"name": "power", "cell": ["sar5_core"] + CELLS[::-1]}],
}


def test_a_complete_configuration_has_no_gap():
    assert cellviews.config_gaps(GOOD, CELLS, bench="power") == []


def test_a_cell_left_out_is_named():
    cfg = {"cell": GOOD["cell"][:2], "bench": GOOD["bench"]}
    gaps = cellviews.config_gaps(cfg, CELLS)
    assert gaps == ["sky130_fd_sc_hd__dfrtp_1 is not listed as a cell"]


def test_a_cell_without_parasitics_is_named():
    cfg = {"cell": [{"name": CELLS[0], "schematic": ""}, GOOD["cell"][2]]}
    gaps = cellviews.config_gaps(cfg, CELLS)
    assert len(gaps) == 1 and gaps[0].startswith("sky130_fd_sc_hd__buf_1 is listed without")


def test_a_cell_the_top_no_longer_holds_is_named():
    gaps = cellviews.config_gaps(GOOD, CELLS[:1])
    assert gaps == ["sky130_fd_sc_hd__dfrtp_1 is listed but the gate-level top holds no such cell"]


def test_a_bench_list_short_of_a_cell_is_named():
    cfg = dict(GOOD, bench=[{"name": "power", "cell": ["sar5_core", CELLS[0]]}])
    gaps = cellviews.config_gaps(cfg, CELLS, bench="power")
    assert len(gaps) == 1 and "lacks ['sky130_fd_sc_hd__dfrtp_1']" in gaps[0]
    assert cellviews.config_gaps(GOOD, CELLS, bench="nobench") == ["no single bench nobench"]


# ---- netlist views, known cases

EXTRACTED = """* sky130_fd_sc_hd__buf_1, extracted
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2
+ as=0.1 ps=1.2 w=0.42 l=0.15
X1 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cw0 A VGND 1e-16
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
X0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045
Cw0 HI LO 6.8e-17
.ends
"""
KIT_SPICE = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def test_an_extraction_has_no_gap_and_a_resistor_needs_no_junction():
    assert cellviews.view_gaps(EXTRACTED, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__conb_1"]) == []


def test_the_kit_spice_netlist_is_no_extraction():
    gaps = cellviews.view_gaps(KIT_SPICE, ["sky130_fd_sc_hd__buf_1"])
    assert gaps == [("sky130_fd_sc_hd__buf_1", "2 of 2 devices without ad, as, pd and ps (X0 first)")]


def test_one_bare_device_or_no_wiring_or_no_cell_is_a_gap():
    one_bare = EXTRACTED.replace("X1 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2",
                                 "X1 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8")
    assert cellviews.view_gaps(one_bare, ["sky130_fd_sc_hd__buf_1"])[0][1].startswith("1 of 2 devices")
    no_wire = EXTRACTED.replace("Cw0 A VGND 1e-16\n", "")
    assert cellviews.view_gaps(no_wire, ["sky130_fd_sc_hd__buf_1"]) == [
        ("sky130_fd_sc_hd__buf_1", "no wiring capacitance")]
    assert cellviews.view_gaps(EXTRACTED, ["sky130_fd_sc_hd__dfrtp_1"]) == [
        ("sky130_fd_sc_hd__dfrtp_1", "not defined")]


def test_a_netlist_without_kit_cells_or_a_garbled_subckt_fails():
    with pytest.raises(cellviews.ViewError):
        cellviews.gate_cells("* nothing\nR1 a b 1k\n")
    with pytest.raises(cellviews.ViewError):
        cellviews.subckt_bodies(".subckt\n.ends\n")


def test_the_post_reads_a_run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\nxb a 0 0 v v y sky130_fd_sc_hd__buf_1\n.end\n")
    gates = tmp_path / "gates.spice"
    gates.write_text("xb a 0 0 v v y sky130_fd_sc_hd__buf_1\nxd c d r 0 0 v v q sky130_fd_sc_hd__dfrtp_1\n")
    text = cellviews.check_run(str(tmp_path), gates=str(gates))
    assert text.splitlines()[0].startswith("# kit cells: 1 of the 2 of")
    assert "2 MOS devices" in text.splitlines()[0]
    assert text.splitlines()[1] == "# kit cell sky130_fd_sc_hd__dfrtp_1 not as an extraction: not defined"


def test_the_post_fails_without_one_deck_or_with_a_missing_include(tmp_path):
    with pytest.raises(cellviews.ViewError):
        cellviews.check_run(str(tmp_path))
    (tmp_path / "run.sp").write_text("* run\n.include nofile.spice\n.end\n")
    with pytest.raises(cellviews.ViewError):
        cellviews.check_run(str(tmp_path), gates=str(ROOT / "src" / "sar5_adc_gates.spice"))
