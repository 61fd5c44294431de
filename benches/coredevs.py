"""The devices of sar5_core as the netlist gives them, and the whole-converter run that the
device-voltage benches share (benches/extremes.py, benches/devices.py).

  core_devices(netlist)  every kit MOS and MIM capacitor of sar5_core, flattened through the
                         core's own subcircuits: (name, model, nets), name and nets as paths
                         below the core instance ("xs4.xmsn", "xs4.pg"; a drawn and extracted
                         core is flat: "x279", "net_13_075_n39_5"); MOS nets d g s b, MIM top bot
  drawn(devs)            "drawn and extracted" for a flat core (an extraction), else "from its
                         schematic"
  node(net)              the bench's name for a core net: a pin of sar5_adc, a port of the
                         core inside the macro, or an inner net of the core instance
  device_path(name, model)  the kit's BSIM4 instance inside the device's subcircuit, as
                         ngspice names it for @...[param] (the kit's 1.8 V MOS are each one M
                         line, m<model>, inside a subcircuit of the model's name)
  converter(prog)        the converter as signoff gives the bench (search.signoff_bench) and
                         the core's devices; exits naming prog where signoff's variables are
                         not set
  run_deck(bench, stem, text)  writes stem.cir in the run folder, runs ngspice on it, and
                         returns its log; a non-zero exit, a log line that voids the run
                         (benches/stimuli.py's log_failure) or a controller that d_cosim could
                         not load raises BenchError

The core's ports and the macro's pins are those of src/sar5_core.spice and
src/sar5_adc_cosim.spice: a port of sar5_adc is a pin of the bench, the others are the
macro's internal nets.
"""
import os
import re
import subprocess
import sys

import stimuli as stim
import search

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
CORE_PORTS = ("vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss").split()
PINS = set("vin vrefp vrefn vdda vss".split())
RAILS = ("vdda", "vss")


class BenchError(RuntimeError):
    pass


def _subckts(text):
    """Every subcircuit of a SPICE text: name -> (ports, body lines), continuation lines joined,
    comments dropped, all lower case."""
    lines = []
    for raw in text.lower().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    subs, cur = {}, None
    for line in lines:
        f = line.split()
        if f[0] == ".subckt":
            cur = f[1]
            subs[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif f[0] == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(f)
    return subs


def _model_of(f):
    """An instance line's subcircuit: the last field before the first parameter."""
    for i, tok in enumerate(f):
        if "=" in tok:
            return i - 1
    return len(f) - 1


def core_devices(netlist):
    """The kit devices of sar5_core in a netlist file: [(name, model, nets)]."""
    subs = _subckts(open(netlist).read())
    if "sar5_core" not in subs:
        raise BenchError(f"{netlist} holds no sar5_core")
    ports = subs["sar5_core"][0]
    if ports != CORE_PORTS:
        raise BenchError(f"sar5_core's ports are {' '.join(ports)}")
    devs = []

    def walk(cell, prefix, netmap, depth):
        if depth > 8:
            raise BenchError(f"sar5_core's hierarchy is deeper than 8 at {prefix}")
        for f in subs[cell][1]:
            if not f[0].startswith("x"):
                continue
            k = _model_of(f)
            model, conns = f[k], f[1:k]
            nets = [netmap.get(n, n if n == "0" else prefix + n) for n in conns]
            name = prefix + f[0]
            if MOS.match(model):
                if len(nets) != 4:
                    raise BenchError(f"{name}: a MOS with {len(nets)} terminals")
                devs.append((name, model, nets))
            elif model == MIM:
                if len(nets) != 2:
                    raise BenchError(f"{name}: a MIM with {len(nets)} terminals")
                devs.append((name, model, nets))
            elif model in subs:
                inner = subs[model][0]
                if len(inner) != len(nets):
                    raise BenchError(f"{name}: {len(nets)} nets on {model}'s {len(inner)} ports")
                walk(model, name + ".", dict(zip(inner, nets)), depth + 1)
            elif model.startswith("sky130_fd_pr__"):
                raise BenchError(f"{name}: kit device {model} is not read by this bench")
            else:
                raise BenchError(f"{name}: subcircuit {model} is not in the netlist")

    walk("sar5_core", "", {p: p for p in ports}, 0)
    if not any(m != MIM for _, m, _ in devs):
        raise BenchError("no MOS device found in sar5_core")
    return devs


def drawn(devs):
    """What the core's netlist is: an extraction is flat, the schematic keeps its cells."""
    return "from its schematic" if any("." in name for name, _, _ in devs) else "drawn and extracted"


def node(net):
    """The bench's name for a net of the core instance inside the macro instance."""
    if net in PINS or net == "0":
        return net
    if net in CORE_PORTS:
        return f"xdut.{net}"
    return f"xdut.xcore.{net}"


def device_path(name, model):
    """ngspice's name of a MOS device's BSIM4 instance, for @path[vth]."""
    if not MOS.match(model):
        raise BenchError(f"{name}: {model} has no BSIM4 instance")
    return f"m.xdut.xcore.{name}.m{model}"


def converter(prog):
    """The converter's bench and the core's devices, as signoff gives them to a command bench."""
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if v not in os.environ:
            sys.exit(f"{prog}: {v} is not set (run it as a signoff bench)")
    return search.signoff_bench(), core_devices(os.environ["SIGNOFF_NETLIST"])


def run_deck(bench, stem, text):
    """Run one deck in the run folder; its log, or BenchError when the run is void."""
    path = os.path.join(bench.run_dir, stem + ".cir")
    with open(path, "w") as f:
        f.write(text)
    logp = os.path.join(bench.run_dir, stem + ".log")
    with open(logp, "w") as f:
        rc = subprocess.call(["ngspice", "-b", path], cwd=bench.run_dir, stdout=f, stderr=subprocess.STDOUT)
    log = open(logp, errors="replace").read()
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} (see {logp})")
    bad = stim.log_failure(log) or next((b for b in search.COSIM_FAILED if b in log), None)
    if bad:
        raise BenchError(f"ngspice printed '{bad}' (see {logp})")
    return log
