"""Known cases for tools/netcap.py."""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

TOOL = pathlib.Path(__file__).resolve().parents[1] / "tools" / "netcap.py"
_spec = importlib.util.spec_from_file_location("netcap", TOOL)
nc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nc)

NET = """* two nets
.subckt t top ref vss
C0 top vss 2.5f
C1 ref vss 2.0f
C2 top ref 0.5f
C3 vss top
+ 1e-15
X1 top vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
"""


def test_totals_and_coupling():
    caps = nc.capacitors(NET)
    assert nc.net_total(caps, "top") == pytest.approx(4.0e-15)   # 2.5 + 0.5 + 1 (continued)
    assert nc.net_total(caps, "REF") == pytest.approx(2.5e-15)   # case-blind, as SPICE
    assert nc.coupling(caps, "ref", "top") == pytest.approx(0.5e-15)
    assert nc.coupling(caps, "top", "ref") == nc.coupling(caps, "ref", "top")


@pytest.mark.parametrize("tok, far", [("2f", 2e-15), ("2fF", 2e-15), ("0.3p", 3e-13),
                                      ("1e-15", 1e-15), ("4a", 4e-18)])
def test_values(tok, far):
    assert nc.value_of(tok) == pytest.approx(far)


@pytest.mark.parametrize("bad", ["C9 top vss x2f\n", "C9 top\n", "C9 top vss nanf\n"])
def test_garbled_fails(bad):
    with pytest.raises(nc.NetcapError):
        nc.capacitors(NET + bad)


def test_missing_net_fails():
    with pytest.raises(nc.NetcapError):
        nc.net_total(nc.capacitors(NET), "b4")


def test_cli(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(NET)
    r = subprocess.run([sys.executable, str(TOOL), str(p), "top", "ref"], capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout == "top_ff = 4.0000\nref_ff = 2.5000\n"
    r = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none"), "top"], capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == ""
