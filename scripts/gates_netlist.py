#!/usr/bin/env python3
"""Type out the synthesised SAR sequencer as a SPICE subcircuit of kit cells.

Reads the Yosys JSON netlist of sar5_ctrl and the transistor-level cell
library of the kit (sky130_fd_sc_hd.spice), and writes one X line per cell,
with the pins in the order of the cell's .subckt line.  VPWR and VPB go to
vddd, VGND and VNB to vss; constant bits go to vddd or vss.

Fails (exit 1) on a cell type missing from the library, a cell pin missing
from the library subcircuit, an unconnected cell input, an undefined or
high-impedance bit, or a port list that differs from the documented one.

usage: gates_netlist.py NETLIST.json CELLS.spice OUT.spice
"""

import json
import re
import sys

TOP = "sar5_ctrl"

# Pin order of the generated subcircuit (vectors MSB first), then supplies.
PINS = ["clk", "rst_n", "sleep", "tmode",
        "tcode4", "tcode3", "tcode2", "tcode1", "tcode0",
        "cmp", "trk_top", "trk_in", "s4", "s3", "s2", "s1", "s0",
        "cmp_clk", "d4", "d3", "d2", "d1", "d0", "eoc", "tcmp"]
VDD, VSS = "vddd", "vss"
SUPPLY = {"VPWR": VDD, "VPB": VDD, "VGND": VSS, "VNB": VSS}


class MapError(Exception):
    pass


def read_subckts(path):
    """Return {cell name: [pin, ...]} from the .subckt lines of a library."""
    pins = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i].strip()
        i += 1
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        while i < len(lines) and lines[i].startswith("+"):
            words += lines[i][1:].split()
            i += 1
        name, ports = words[0], [w for w in words[1:] if "=" not in w]
        pins[name] = ports
    if not pins:
        raise MapError(f"no .subckt found in {path}")
    return pins


def safe(name):
    """A SPICE-safe node name: letters, digits and underscores only."""
    s = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    s = re.sub(r"_+", "_", s)
    if not s or not s[0].isalpha():
        s = "n" + s
    return s.lower()


def bit_index(wire, k):
    """Index of the k-th entry of a Yosys bits list."""
    off = wire.get("offset", 0)
    if wire.get("upto", 0):
        return off + len(wire["bits"]) - 1 - k
    return off + k


def main(argv):
    if len(argv) != 4:
        raise MapError("usage: gates_netlist.py NETLIST.json CELLS.spice OUT.spice")
    json_path, lib_path, out_path = argv[1:]
    lib = read_subckts(lib_path)
    with open(json_path) as f:
        design = json.load(f)
    if TOP not in design.get("modules", {}):
        raise MapError(f"module {TOP} not in {json_path}")
    mod = design["modules"][TOP]

    names = {}      # net bit id -> node name
    used = {VDD, VSS}

    def claim(bit, name):
        if bit in names:
            raise MapError(f"net {bit} would be both {names[bit]} and {name}")
        if name in used:
            raise MapError(f"node name {name} used twice")
        names[bit] = name
        used.add(name)

    # Ports: one node a bit, named as in PINS.
    port_bits = {}
    for pname, p in mod["ports"].items():
        for k, b in enumerate(p["bits"]):
            pin = pname if len(p["bits"]) == 1 else f"{pname}{bit_index(p, k)}"
            if not isinstance(b, int):
                raise MapError(f"port bit {pin} is the constant {b!r}")
            port_bits[pin] = b
    if sorted(port_bits) != sorted(PINS):
        raise MapError(f"ports {sorted(port_bits)} differ from {sorted(PINS)}")
    for pin in PINS:
        claim(port_bits[pin], pin)

    # Named internal nets, then the rest by number.
    for nname, n in sorted(mod["netnames"].items()):
        if n.get("hide_name", 0):
            continue
        for k, b in enumerate(n["bits"]):
            if not isinstance(b, int) or b in names:
                continue
            base = safe(nname if len(n["bits"]) == 1 else f"{nname}_{bit_index(n, k)}")
            cand, j = base, 1
            while cand in used:
                cand, j = f"{base}_{j}", j + 1
            claim(b, cand)

    def node(bit, where):
        if bit == "0":
            return VSS
        if bit == "1":
            return VDD
        if not isinstance(bit, int):
            raise MapError(f"{where}: bit {bit!r} cannot be mapped")
        if bit not in names:
            cand, j = f"n{bit}", 1
            while cand in used:
                cand, j = f"n{bit}_{j}", j + 1
            claim(bit, cand)
        return names[bit]

    lines = []
    for idx, (cname, cell) in enumerate(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in lib:
            raise MapError(f"cell {cname}: type {ctype} not in {lib_path}")
        conns = cell.get("connections", {})
        # Pin directions: from the cell, else from the library module that
        # read_liberty -lib put into the JSON.
        dirs = {pin: d["direction"] for pin, d in
                design["modules"].get(ctype, {}).get("ports", {}).items()}
        dirs.update(cell.get("port_directions", {}))
        for pin in conns:
            if pin not in lib[ctype]:
                raise MapError(f"cell {cname}: pin {pin} not on .subckt {ctype}")
        inst = f"x{idx}_{safe(ctype.replace('sky130_fd_sc_hd__', ''))}"
        nodes = []
        for pin in lib[ctype]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = conns.get(pin, [])
            if len(bits) > 1:
                raise MapError(f"cell {cname}: pin {pin} has {len(bits)} bits")
            if not bits:
                if dirs.get(pin) != "output":
                    raise MapError(f"cell {cname}: input {pin} unconnected")
                nc = f"nc_{inst}_{pin.lower()}"
                used.add(nc)
                nodes.append(nc)
                continue
            nodes.append(node(bits[0], f"cell {cname} pin {pin}"))
        lines.append(f"{inst} {' '.join(nodes)} {ctype}")

    # Every port must reach a cell pin (no port-to-port wires in SPICE).
    reached = {n for line in lines for n in line.split()[1:-1]}
    for pin in PINS:
        if pin not in reached:
            raise MapError(f"port {pin} is not connected to any cell")

    with open(out_path, "w") as f:
        f.write(f"* Generated by scripts/gates_netlist.py from {json_path}; do not edit.\n")
        f.write(f"* {len(lines)} cells of sky130_fd_sc_hd; pins in the order of {lib_path.split('/')[-1]}.\n")
        f.write(f".subckt {TOP} {' '.join(PINS)} {VDD} {VSS}\n")
        for line in lines:
            f.write(line + "\n")
        f.write(f".ends {TOP}\n")
    print(f"gates_netlist: {len(lines)} cells written to {out_path}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MapError, OSError, ValueError, KeyError) as e:
        print(f"gates_netlist: error: {e}", file=sys.stderr)
        sys.exit(1)
