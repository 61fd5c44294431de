#!/usr/bin/env python3
"""Where the parked converter's supply current goes, device by device (design review R13).

A signoff command bench (benches/targets.toml: park_leak with the clock stopped after the park,
park_clocked with it running), from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST (sar5_core as extracted, the kit cells) set. It runs the gate-level macro
(src/sar5_adc_gates.spice: the controller as kit cells on transistors, the interface buffers,
the extracted core) with the sleep bench's stimuli and timing (benches/stimuli.py): rst_n
released at 1.25 T, conversion 0 from 4 T, sleep raised at 8.25 T (c4, mid-conversion); the
converter is parked from the third rising edge after, 11 T. With CLOCK=stopped the clock's last
pulse is the one at 13 T; the window is 14 T .. 30 T, 16 whole clocks.

To read each device's own current from the transient, the bench's copy of the netlist (written
in the run folder; the product's files are not touched) puts a 0 V source in series with
every terminal that a device or kit cell has on vdda, vrefp, vrefn or vddd: in the extracted
sar5_core each transistor, in sar5_adc each interface buffer, in sar5_ctrl each kit cell. The
sources are ammeters; the circuit is the same. The bench prints the supplies' mean currents,
checks that each supply's ammeters add up to it (within 1 % or 1 nA), and lists every ammeter
over 1 nA (and the largest ten in any case) with its device, model, size and nets.

  python3 benches/park_leak.py stopped    the clock stopped after the park (item: the analog park)
  python3 benches/park_leak.py running    the clock running (the sleep row's condition)
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stimuli as stim  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import cost  # noqa: E402

T = stim.T
SUPPLIES = ("vdda", "vrefp", "vrefn", "vddd")
T_SLEEP = 8.25 * T          # sleep rises in c4 of conversion 0
W0, W1 = 14 * T, 30 * T     # the window: 16 whole clocks from the third clock after the park
VIN_LEVEL = 0.6 + 3.5 * stim.LSB    # conversion 0 and the park at a code centre (code 3)
GATES = "src/sar5_adc_gates.spice"
# The converter decks' step control on ngspice's default sparse solver, not KLU: with the
# ammeters KLU took over 600 s of CPU for the first 0.2 us at ff_hot, the sparse solver 42 s
# (the same deck, doc/failures.md F30).
TRAN = f"option {stim.STEP}\n{stim.TRAN_CMD}"


class BenchError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def instrument(lines, subckt, nets, tag):
    """Puts a 0 V source on each supply terminal of every kit device or cell in .subckt `subckt`.
    Returns the new lines and a list of (ammeter, net, instance line)."""
    out, meters, inside, n = [], [], False, 0
    for line in lines:
        low = line.lower().split()
        if low[:2] == [".subckt", subckt]:
            inside = True
            out.append(line)
            continue
        if inside and low and low[0] == ".ends":
            inside = False
        if inside and low and low[0][0] in "xm":
            toks = line.split()
            # terminals end before the model (a kit name) or before the first key=value
            k = 1
            while k < len(toks) and "=" not in toks[k] and not toks[k].lower().startswith("sky130_"):
                k += 1
            if k >= len(toks) or not toks[k].lower().startswith("sky130_"):
                # an instance of the project's own subcircuit (sar5_core, sar5_ctrl in
                # sar5_adc): its devices and cells carry their own ammeters, so metering it
                # here too would count them twice
                out.append(line)
                continue
            term = [t.lower() for t in toks[1:k]]
            added = []
            for net in nets:
                if net in term:
                    n += 1
                    node = f"am{tag}{n}"
                    name = f"vam{tag}{n}"
                    toks[1:k] = [node if t.lower() == net else t for t in toks[1:k]]
                    term = [t.lower() for t in toks[1:k]]
                    added.append(f"{name} {net} {node} 0")
                    meters.append((name, net, line.strip()))
            out.append(" ".join(toks))
            out.extend(added)
            continue
        out.append(line)
    if not meters:
        raise BenchError(f"no supply terminal found in .subckt {subckt}")
    return out, meters


def main():
    clock = sys.argv[1] if len(sys.argv) > 1 else ""
    if clock not in ("stopped", "running"):
        sys.exit("usage: park_leak.py stopped|running")
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(v):
            raise BenchError(f"{v} is not set: run through signoff sim")
    run = os.environ["SIGNOFF_DIR"]
    net_text = open(os.environ["SIGNOFF_NETLIST"]).read()
    if not re.search(r"^\.subckt sar5_core ", net_text, re.M | re.I):
        raise BenchError("SIGNOFF_NETLIST holds no sar5_core (the extracted core)")
    lines, core_m = instrument(logical_lines(net_text), "sar5_core", ("vdda", "vrefp", "vrefn"), "c")
    with open(os.path.join(run, "netlist_metered.spice"), "w") as f:
        f.write("* run-time copy of SIGNOFF_NETLIST with a 0 V ammeter on each supply terminal of sar5_core\n")
        f.write("\n".join(lines) + "\n")
    glines = logical_lines(open(GATES).read())
    glines, adc_m = instrument(glines, "sar5_adc", ("vdda", "vddd"), "b")
    glines, ctl_m = instrument(glines, "sar5_ctrl", ("vddd",), "g")
    with open(os.path.join(run, "gates_metered.spice"), "w") as f:
        f.write(f"* run-time copy of {GATES} with a 0 V ammeter on each supply terminal of every kit cell\n")
        f.write("\n".join(glines) + "\n")
    meters = [("xdut.xcore." + a, n, l) for a, n, l in core_m] + \
             [("xdut." + a, n, l) for a, n, l in adc_m] + \
             [("xdut.xctrl." + a, n, l) for a, n, l in ctl_m]

    clk = stim.digital(0, 0)
    if clock == "stopped":
        # the same pulses as a piecewise-linear source whose last pulse rises at 13 T, then low
        # (a PULSE with a count of 14 ran many times slower after its last pulse)
        pts = ["0 0"]
        for k in range(14):
            pts.append(f"{k * T:.6e} 0 {k * T + 0.5e-9:.6e} {{vdd}} {(k + 0.5) * T:.6e} {{vdd}} {(k + 0.5) * T + 0.5e-9:.6e} 0")
        old = "vclk clk0 0 pulse(0 {vdd} 0 0.5n 0.5n {T/2 - 0.5n} {T})"
        assert old in clk
        clk = clk.replace(old, "vclk clk0 0 pwl(" + " ".join(pts[1:]) + ")")
    clk = clk.replace("vslp slp0 0 0", "vslp slp0 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (T_SLEEP, T_SLEEP + 0.5e-9))
    assert "pwl(0 0" in clk
    meas = []
    for k, (a, net, _) in enumerate(meters):
        meas.append(f"meas tran a{k} avg i(v.{a}) from={W0:.6e} to={W1:.6e}")
        meas.append(f'echo "am {k} $&a{k}"')
    deck = f"""sar5 park: each device's mean supply current, parked, clock {clock}
* Generated by benches/park_leak.py at run time.
.include {os.environ['SIGNOFF_HEADER']}
.include netlist_metered.spice
.include gates_metered.spice
{stim.PARAM_T}
{stim.supplies()}
vsrc vsrc 0 {VIN_LEVEL:.7f}
{stim.VIN_R}
{clk}
{stim.macro("sar5_adc")}
.control
set num_threads=1
save i(vdda) i(vddd) i(vrp) i(vrn) v(xdut.trk_top) v(xdut.trk_in) v(xdut.s4) v(xdut.s0) v(xdut.cmp_clk) {" ".join(f"i(v.{a})" for a, _, _ in meters)}
{TRAN.format(tstop=f"{W1 + 1e-9:.6e}")}
meas tran ia avg i(vdda) from={W0:.6e} to={W1:.6e}
meas tran id avg i(vddd) from={W0:.6e} to={W1:.6e}
meas tran irp avg i(vrp) from={W0:.6e} to={W1:.6e}
meas tran irn avg i(vrn) from={W0:.6e} to={W1:.6e}
meas tran ptt min v(xdut.trk_top) from={W0:.6e} to={W1:.6e}
meas tran pti max v(xdut.trk_in) from={W0:.6e} to={W1:.6e}
meas tran ps4 max v(xdut.s4) from={W0:.6e} to={W1:.6e}
meas tran ps0 max v(xdut.s0) from={W0:.6e} to={W1:.6e}
meas tran pck max v(xdut.cmp_clk) from={W0:.6e} to={W1:.6e}
echo "supply vdda $&ia"
echo "supply vddd $&id"
echo "supply vrefp $&irp"
echo "supply vrefn $&irn"
echo "park $&ptt $&pti $&ps4 $&ps0 $&pck"
{chr(10).join(meas)}
{cost.DECK_SHELL % (1, 1)}
.endc
.end
"""
    path = os.path.join(run, "park_leak.cir")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", "park_leak.cir"], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(run, "park_leak.log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or stim.log_failure(log):
        raise BenchError("ngspice failed or reported an error: see park_leak.log")
    # The cost line comes from a shell that ngspice starts; ngspice's own output, piped, is
    # written in blocks, so the line can land inside one of ngspice's lines: take it out.
    cm = re.findall(r"# cost conversions=\d+ transients=\d+ cpu_s=[0-9.]+\n?", p.stdout)
    costl = cm[0].strip() if len(cm) == 1 else None
    out = re.sub(r"# cost conversions=\d+ transients=\d+ cpu_s=[0-9.]+\n?", "", p.stdout)
    sup, am, park = {}, {}, None
    for line in out.splitlines():
        t = line.split()
        if line.startswith("supply "):
            sup[t[1]] = float(t[2])
        elif line.startswith("am "):
            am[int(t[1])] = float(t[2])
        elif line.startswith("park "):
            park = [float(x) for x in t[1:]]
    if len(sup) != 4 or len(am) != len(meters) or park is None or costl is None:
        raise BenchError("a reading is missing: see park_leak.log")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    # the park shown (rtl/sar5_ctrl.sv, Park): trk_top high; trk_in, s and cmp_clk low through
    # the whole window
    if not (park[0] > 0.9 * vdd and max(park[1:]) < 0.1 * vdd):
        raise BenchError(f"the converter is not parked in the window: {park}")
    print(f"# simulated: sar5_adc gate-level on transistors, sar5_core extracted, corner "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}; sleep at 8.25 T, parked from 11 T, clock {clock}"
          f"{' after 13.5 T' if clock == 'stopped' else ''}; means over 14 T .. 30 T (16 clocks)")
    print(f"# park: trk_top min {park[0]:.3f} V, trk_in max {park[1]:.3f} V, s4 max {park[2]:.3f} V, "
          f"s0 max {park[3]:.3f} V, cmp_clk max {park[4]:.3f} V")
    total = 0.0
    for net, src in (("vdda", "vdda"), ("vddd", "vddd"), ("vrefp", "vrefp"), ("vrefn", "vrefn")):
        i = -sup[src]      # a source's current is positive into its + node: drawn is negative
        total += abs(i)
        msum = sum(am[k] for k, (_, n, _) in enumerate(meters) if n == net)
        ok = abs(msum - i) <= max(0.01 * abs(i), 1e-9)
        print(f"{net}_ua = {i * 1e6:.5f}")
        print(f"# {net}: ammeters add to {msum * 1e6:.5f} uA{'' if ok else '  (DO NOT ADD UP)'}")
        if not ok:
            raise BenchError(f"{net}'s ammeters do not add up to its current")
    print(f"total_ua = {total * 1e6:.5f}")
    order = sorted(range(len(meters)), key=lambda k: -abs(am[k]))
    print("# largest ammeters: current (uA, into the device from the net), net, instance")
    for r, k in enumerate(order):
        if r >= 10 and abs(am[k]) < 1e-9:
            break
        a, net, line = meters[k]
        print(f"# {am[k] * 1e6:10.5f} {net:6s} {a.rsplit('.', 1)[0]}: {line[:150]}")
    # by group: the core's devices by the leaf cell their nets name, the buffers, the controller
    groups = {}
    for k, (a, net, line) in enumerate(meters):
        if ".xcore." in a:
            nets = " ".join(line.split()[1:5]).lower()
            m = re.search(r"\b(xs[r]?[0-4d]|xcmp|xtsw)_", nets)
            g = "core " + (m.group(1) if m else "(core-level nets)")
        elif ".xctrl." in a:
            g = "controller " + line.split()[-1].replace("sky130_fd_sc_hd__", "")
        else:
            g = "interface " + line.split()[-1].replace("sky130_fd_sc_hd__", "")
        groups.setdefault((g, net), 0.0)
        groups[(g, net)] += am[k]
    print("# by group and net (uA)")
    for (g, net), i in sorted(groups.items(), key=lambda x: -abs(x[1])):
        print(f"# {i * 1e6:10.5f} {net:6s} {g}")
    print(costl)


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"park_leak: {e}", file=sys.stderr)
        sys.exit(1)
