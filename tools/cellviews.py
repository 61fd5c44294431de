"""Which netlist each kit cell of the gate-level top is simulated from.

The converter's benches simulate the controller and the interface buffers as sky130_fd_sc_hd
cells on transistors (src/sar5_adc_gates.spice). The kit's SPICE netlists of those cells have
no junction areas and no wiring; their layouts, extracted by Magic through signoff (C only),
have both. signoff/soarcode.toml and benches/targets.toml list every such cell with
parasitics = "c" so that each bench gets the extraction. This module holds those lists to the
gate-level top, and a bench's netlist to them:

    gate_cells(spice_text)            the kit cells that a netlist instantiates, sorted
    config_gaps(config, cells, bench) what a configuration (a parsed TOML) lacks: a cell not
                                      listed with parasitics "c" and no schematic, a kit cell
                                      listed that the top no longer holds, and the cell list
                                      of the named command bench (power) not sar5_core plus
                                      the cells
    view_gaps(netlist_text, cells)    the cells that a netlist defines without junction
                                      areas on every MOS device or without wiring capacitance,
                                      or does not define
    python3 tools/cellviews.py run    as a deck's post (the sleep bench): reads the run's
                                      deck in $SIGNOFF_DIR and the files it includes and prints
                                      which of the top's kit cells came as extractions and
                                      which did not; it exits non-zero only when it cannot
                                      read them. It gates nothing: tests/test_kit_cells.py
                                      holds the product's lists to the top, and a planted
                                      fault's copy, synthesised anew, may hold other cells

The power bench (benches/power.py) fails on any gap in its own netlist.
"""
import os
import re
import sys

KIT = re.compile(r"\b(sky130_fd_sc_hd__\w+)")
MOS = re.compile(r"\bsky130_fd_pr__\w*fet\w*", re.I)     # a MOS device's model
GATES = "src/sar5_adc_gates.spice"


class ViewError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def gate_cells(spice_text):
    """The kit cells that the netlist's instances name (its X lines), sorted."""
    cells = set()
    for line in logical_lines(spice_text):
        if line[0] in "xX":
            cells.update(c.lower() for c in KIT.findall(line))
    if not cells:
        raise ViewError("the netlist instantiates no sky130_fd_sc_hd cell")
    return sorted(cells)


def config_gaps(config, cells, bench=None):
    """What the parsed configuration lacks for the cells (a list of sentences; empty: none)."""
    gaps = []
    entries = {}
    for entry in config.get("cell", []):
        name = entry.get("name", "").lower()
        if name in entries:
            gaps.append(f"{name} is listed twice")
        entries[name] = entry
    for cell in cells:
        entry = entries.get(cell)
        if entry is None:
            gaps.append(f"{cell} is not listed as a cell")
        elif entry.get("parasitics") != "c" or entry.get("schematic") != "":
            gaps.append(f"{cell} is listed without parasitics = \"c\" and schematic = \"\"")
    for name in entries:
        if KIT.fullmatch(name) and name not in cells:
            gaps.append(f"{name} is listed but the gate-level top holds no such cell")
    if bench is not None:
        found = [b for b in config.get("bench", []) if b.get("name") == bench]
        if len(found) != 1:
            gaps.append(f"no single bench {bench}")
        else:
            want = ["sar5_core"] + list(cells)
            have = [c.lower() for c in found[0].get("cell", [])]
            if sorted(have) != sorted(want):
                extra = sorted(set(have) - set(want))
                short = sorted(set(want) - set(have))
                gaps.append(f"bench {bench}'s cell list lacks {short} and has {extra} besides")
    return gaps


def subckt_bodies(text):
    """{name: [logical lines]} of every .subckt in the text."""
    bodies, name = {}, None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            parts = line.split()
            if len(parts) < 2:
                raise ViewError(f"unreadable line: {line}")
            name = parts[1].lower()
            bodies[name] = []
        elif low.startswith(".ends"):
            name = None
        elif name is not None:
            bodies[name].append(line)
    return bodies


def view_gaps(netlist_text, cells):
    """The cells that the netlist defines without junction areas on every MOS device or without
    any wiring capacitance, or not at all: [(cell, what)]. Counts go to the caller."""
    bodies = subckt_bodies(netlist_text)
    gaps = []
    for cell in cells:
        body = bodies.get(cell)
        if body is None:
            gaps.append((cell, "not defined"))
            continue
        devices = [ln for ln in body if ln[0] in "xXmM" and MOS.search(ln)]
        bare = [ln.split()[0] for ln in devices
                if not all(re.search(rf"\b{k}\s*=", ln, re.I) for k in ("ad", "as", "pd", "ps"))]
        wires = [ln for ln in body if ln[0] in "cC"]
        if not any(ln[0] in "xXmM" for ln in body):
            gaps.append((cell, "no devices"))
        elif bare:
            gaps.append((cell, f"{len(bare)} of {len(devices)} devices without ad, as, pd and ps ({bare[0]} first)"))
        elif not wires:
            gaps.append((cell, "no wiring capacitance"))
    return gaps


def read_with_includes(path, seen=None):
    """The text of a deck and of every file that it includes, in order (relative paths from
    the including file's folder)."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return ""
    seen.add(path)
    text = open(path).read()
    parts = [text]
    for line in logical_lines(text):
        if line.lower().startswith(".include"):
            inc = line.split(None, 1)[1].strip().strip('"\'')
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            if not os.path.isfile(inc):
                raise ViewError(f"{path} includes {inc}, which is not there")
            if "/libs.tech/" in inc:      # the kit's device models: no cells there
                continue
            parts.append(read_with_includes(inc, seen))
    return "\n".join(parts)


def check_run(run_dir, gates=GATES):
    """The sleep bench's post: which kit cells of the gate-level top the run's deck (the one
    .sp in the run folder), with what it includes, defines as extractions. Comment lines."""
    decks = sorted(f for f in os.listdir(run_dir) if f.endswith(".sp"))
    if len(decks) != 1:
        raise ViewError(f"{run_dir}: expected one deck (.sp), found {decks}")
    cells = gate_cells(open(gates).read())
    text = read_with_includes(os.path.join(run_dir, decks[0]))
    gaps = view_gaps(text, cells)
    bodies = subckt_bodies(text)
    good = [c for c in cells if c not in {g for g, _ in gaps}]
    ndev = sum(sum(1 for ln in bodies[c] if ln[0] in "xXmM" and MOS.search(ln)) for c in good)
    ncap = sum(sum(1 for ln in bodies[c] if ln[0] in "cC") for c in good)
    lines = [f"# kit cells: {len(good)} of the {len(cells)} of {gates} from their layouts extracted"
             f" (C only): {ndev} MOS devices, every one with ad, as, pd and ps, and {ncap} wiring capacitors"]
    lines += [f"# kit cell {c} not as an extraction: {w}" for c, w in gaps]
    return "\n".join(lines)


def main(argv):
    if argv[1:] != ["run"]:
        sys.exit("usage: python3 tools/cellviews.py run   (a deck's post, with SIGNOFF_DIR set)")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("cellviews.py: SIGNOFF_DIR is not set (run it as a signoff post)")
    try:
        print(check_run(run_dir))
    except (ViewError, OSError) as exc:
        sys.exit(f"cellviews.py: {exc}")


if __name__ == "__main__":
    main(sys.argv)
