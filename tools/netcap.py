#!/usr/bin/env python3
"""Wiring capacitance of named nets in an extracted SPICE netlist (Magic's C-only extraction).

  python3 tools/netcap.py NETLIST NET [NET ...]

For each NET prints "NET_ff = X": the sum of every capacitor element (C...) with one terminal
on NET and the other elsewhere, in fF, that is the net's wiring capacitance to everything
(devices' own capacitance, such as a MIM's plate capacitance, is not in C elements). With
--to prints the coupling between two nets: "A__B_ff = X". Values take SPICE suffixes
(f, p, n, u, m, a) or plain numbers in farads. A net not found in any element, a line
that starts with C but cannot be read, or a missing file exits 2.
"""
import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:[fF])?$")


class NetcapError(ValueError):
    pass


def value_of(tok):
    m = VALUE.match(tok.lower().replace("meg", "x"))
    if not m:
        raise NetcapError(f"capacitor value {tok!r} is not a number")
    return float(m.group(1)) * SUFFIX[m.group(2)]


def capacitors(text):
    """(a, b, farads) for every C element; continuation lines are joined first."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out = []
    for n, line in enumerate(lines, 1):
        f = line.split()
        if not f or not f[0][0] in "cC":
            continue
        if len(f) < 4:
            raise NetcapError(f"element {n}: {line!r} has no two nodes and a value")
        out.append((f[1].lower(), f[2].lower(), value_of(f[3])))
    return out


def net_total(caps, net):
    net = net.lower()
    hits = [c for a, b, c in caps if (a == net) != (b == net)]
    if not hits:
        raise NetcapError(f"net {net!r} is on no capacitor")
    return sum(hits)


def coupling(caps, n1, n2):
    n1, n2 = n1.lower(), n2.lower()
    return sum(c for a, b, c in caps if {a, b} == {n1, n2})


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = open(argv[0]).read()
    except OSError as e:
        print(f"netcap: {e}", file=sys.stderr)
        return 2
    try:
        caps = capacitors(text)
        if argv[1] == "--to":
            if len(argv) != 4:
                raise NetcapError("--to takes two nets")
            print(f"{argv[2]}__{argv[3]}_ff = {coupling(caps, argv[2], argv[3]) * 1e15:.4f}")
            return 0
        for net in argv[1:]:
            print(f"{net}_ff = {net_total(caps, net) * 1e15:.4f}")
    except NetcapError as e:
        print(f"netcap: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
