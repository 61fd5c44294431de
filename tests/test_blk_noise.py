"""The known case of the noise bench (benches/blk_noise.py): a source of known rms at the input.

On the comparator's schematic (the leaf netlist build/netlist/sar5_comp.spice, from `make
netlists`) at tt (1.8 V, 27 C; the kit's continuous models, written into a header here as the
sign-off's header lists them), with no device noise, a trrandom voltage of 1 mV rms in series
with inn's source, one independent value a clock (changing in the reset), must read back as
noise_rms_mv within 10 %: 1.0 +/- 0.1 mV. The bench's levels are then vx0 + (+/-0.4, +/-1.0,
+/-1.8) mV; 1200 decisions give a standard error of about 5 %. The run also shows the
bench's checks on its operating point: the pair saturated at the sampling point, the trip
point found, the record complete. About 80 s of CPU.

The device names that the bench finds by their nets on the schematic are those of
cells/sar5_comp.sch: the pair XM1, XM2, the latch XM3..XM6.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
LEAF = ROOT / "build" / "netlist" / "sar5_comp.spice"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
TECH = PDK / "libs.tech" / "combined"
DECISIONS = 1200


def header_tt():
    inc = [f"continuous/parameters_{x}.spice" for x in ("fet_tt", "res_nom", "cap_nom")]
    inc += [f"continuous/models_{x}.spice" for x in ("global", "fet", "bjt", "diodes", "resistors",
                                                       "capacitors")]
    inc += ["corners/tt.spice", "corners/tt/specialized_cells.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = ["* tt, 1.8 V, 27 C: the kit's continuous models (tests/test_blk_noise.py)"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    for i in inc:
        path = TECH / i
        assert path.is_file(), f"{path} is missing"
        lines.append(f".include {path}")
    lines += [".option seed=1 trtol=1 chgtol=1e-16", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def kit_cell(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*", text, re.M | re.S | re.I)
    assert m, f"{CELLS}: no {name}"
    return m.group(0)


def test_known_source_reads_back(tmp_path):
    assert LEAF.is_file(), f"{LEAF} is missing: run `make netlists` first"
    assert CELLS.is_file(), f"{CELLS} is missing"
    hdr = tmp_path / "header.spice"
    hdr.write_text(header_tt())
    kit = CELLS.read_text(errors="replace")
    net = tmp_path / "cells.spice"
    net.write_text(LEAF.read_text() + "\n" + kit_cell(kit, "sky130_fd_sc_hd__buf_1") + "\n"
                   + kit_cell(kit, "sky130_fd_sc_hd__buf_2") + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=str(net), SIGNOFF_CORNER="tt", SIGNOFF_SEED="", SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "blk_noise.py"), "--known-mv", "1",
                        "--decisions", str(DECISIONS)], cwd=ROOT, env=env, capture_output=True, text=True)
    print(r.stdout)
    print(r.stderr)
    assert r.returncode == 0, r.stderr
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^([a-z0-9_]+) = ([-+0-9.eE]+)$", r.stdout, re.M)}
    assert "XM1" in r.stdout and "XM2" in r.stdout
    assert figs["decisions"] == DECISIONS and figs["levels"] == 6
    assert figs["vds_vdsat_min"] > 1.0
    assert figs["noise_se_mv"] < 0.08
    assert figs["noise_rms_mv"] == pytest.approx(1.0, rel=0.10)
    # the fitted mean lies at the noiseless trip point, within three of its standard errors
    assert abs(figs["offset_mv"] - figs["vtrip0_mv"]) < 3 * figs["offset_se_mv"] + 0.02
