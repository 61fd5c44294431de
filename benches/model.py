#!/usr/bin/env python3
"""The model and agree benches of sar5 (architecture sections 5 and 6).

A signoff command bench: it runs once for each corner and sample, from the project's root,
with SIGNOFF_DIR (its run folder), SIGNOFF_HEADER (models, options, corner, mismatch seed) and
SIGNOFF_NETLIST (sar5_core as extracted, the leaf cells' schematics, kit cells) set. No cache:
every run makes its own parameters.

1. Block runs of the transistors at the run's corner and seed, one ngspice process each:
     blk_array  (the extracted core)  bit weights w4..w0, wd, top-plate parasitic cp_frac, Cu
     blk_comp   (the extracted core)  first and second comparisons' trip points, offset at Vx,
                                      kick residue, decision times at 0.05 and 0.5 LSB
     blk_lag    (the extracted core)  each bottom plate's input lag tau_k(Vin) (design review R2)
     blk_itop   (sar5_topsw alone)    the top switch's current law (R10, R11)
     blk_noise  (sar5_comp alone)     the comparator's input-referred noise in the time domain:
                                      seeded noise sources, many decisions at small fixed
                                      inputs, a probit fit (benches/blk_noise.py)
   sar5_topsw and sar5_comp are the cells that sar5_core places, drawn and extracted alone.
   The decks are the block benches of benches/ as they stand, with the run's header and
   netlist in place of their own includes; blk_noise is a command that writes and runs its
   own decks in the run folder, from the same header and netlist.
2. They are written to model.params, which model/sar5_model.sv reads; the offset of the later
   comparisons at Vx is the second comparison's, less the first kick's residue that the model
   adds itself:  Vos_1 = Vos_0 + (Vtrip2 - Vtrip1) C/(C + Cp) - kick1.
3. The controller's RTL drives the model (model/tb_model.sv, Icarus):

  python3 benches/model.py model    the fine ramp (64 points an LSB) through tools/lin.py and
                                    the 4096-sample sine through tools/fft.py: prints
                                    dnl_max_lsb, inl_max_lsb, missing_codes, enob_bits,
                                    sndr_db, sfdr_db; at a mismatch sample (SIGNOFF_SEED set)
                                    the fine ramp's three only, as the rows that take samples
                                    (dnl, inl) read them and ENOB's rows are nominal (the
                                    sine is 30 % of a run's CPU)
  python3 benches/model.py agree    the model's 15 -> 16 transition (T16 of the fine ramp)
                                    minus the transistors' (benches/search.py's normal-mode
                                    search at code 16, the whole converter as in the first and
                                    tmode benches), in LSB: prints code16_diff_lsb
  python3 benches/model.py sine128  one period of the sine, 128 conversions timed as
                                    benches/sine.cir's: prints one line a conversion
                                    ("model_conversion m code") for `make sine`

Each mode ends with one comment line, "# cpu_s ...": the CPU seconds (user + system) of the run,
split into the block runs (each ngspice process), the model's Icarus runs and the tools, and this
script, each child's as os.wait4 returns it (agree adds every child's, the transistor search's
too). It is no figure. Then the cost line of tools/cost.py: conversions on transistors (agree's
search), ngspice transients (the block runs' and the search's) and the run's CPU.
It exits non-zero, with no figure, when a simulation fails or a figure is missing.
"""
import os
import re
import resource
import subprocess
import sys
import threading

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cost  # noqa: E402  (the run's cost line, which scripts/ci_budget.py reads)
import kitcells  # noqa: E402  (the kit's model of the controller's clock gate)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimuli as stim  # noqa: E402  (log_failure: a block run's log that voids it)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")
LSB = 0.6 / 32
PLATES = ("b4", "b3", "b2", "b1", "b0", "bd")
LAG_V = (60, 70, 80, 90, 100, 110, 120)
ITOP_V = (30, 40, 50, 55, 60, 65, 70, 80, 90, 100, 120)
# block deck -> the figures the model takes from it
BLOCKS = {
    "blk_array": ["w4", "w3", "w2", "w1", "w0", "wd", "cp_frac", "cu_ff"],
    "blk_comp": ["vtrip_v", "vtrip2_v", "vos_vx_mv", "kick1_mv", "kick4_mv", "tdec_ns", "tdec_big_ns"],
    "blk_lag": [f"tau_{p}_v{v}" for p in PLATES for v in LAG_V],
    "blk_itop": [f"itop_ua_v{v}" for v in ITOP_V],
    "blk_noise": ["noise_rms_mv", "noise_se_mv", "decisions"],
}
MODEL_SRC = ["model/tb_model.sv", "model/sar5_model.sv", "rtl/sar5_ctrl.sv"]


class BenchError(RuntimeError):
    pass


# CPU seconds (user + system) of this bench's own child processes, by what they ran: each
# child's rusage as os.wait4 returns it (the child with the children it waited for)
CPU = {}


def run_child(label, cmd, **kw):
    """Runs cmd to its end like subprocess.run (no pipes); books its CPU under label."""
    p = subprocess.Popen(cmd, **kw)
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    CPU[label] = CPU.get(label, 0.0) + ru.ru_utime + ru.ru_stime
    return p.returncode


def cpu_line(search=False):
    """One comment line: the CPU of the block runs, of the model and tools, and in all; with
    search, also every child's CPU together with the transistor search's ngspice runs."""
    blocks = sum(v for k, v in CPU.items() if k in BLOCKS)
    rest = sum(v for k, v in CPU.items() if k not in BLOCKS)
    me = resource.getrusage(resource.RUSAGE_SELF)
    own = me.ru_utime + me.ru_stime
    each = ", ".join(f"{k} {CPU[k]:.1f}" for k in BLOCKS if k in CPU)
    others = ", ".join(f"{k} {v:.1f}" for k, v in CPU.items() if k not in BLOCKS)
    line = (f"# cpu_s {blocks + rest + own:.1f} (block runs {blocks:.1f}: {each}; model and tools"
            f" {rest:.1f}: {others}; this script {own:.1f}; wait4 rusage of each child, user + system)")
    if search:
        ch = resource.getrusage(resource.RUSAGE_CHILDREN)
        line += (f"; with the transistor search, every child {ch.ru_utime + ch.ru_stime:.1f}"
                 f" and this script {own:.1f} (getrusage)")
    return line


def run_dir():
    return os.environ["SIGNOFF_DIR"]


# the block decks that run transients (blk_itop sweeps DC)
TRAN_BLOCKS = ("blk_array", "blk_comp", "blk_lag")
# the blocks run by a command of their own rather than as a deck: each prints its cost line
# (tools/cost.py), whose transients count here
COMMAND_BLOCKS = {"blk_noise": ["benches/blk_noise.py"]}
COST = re.compile(r"^# cost conversions=(\d+) transients=(\d+) cpu_s=", re.M)


def block_transients():
    """The transients of this run's block runs: ngspice closes each analysis with a line
    "No. of Data Rows", and these decks run no other analysis; a command block's cost line."""
    n = 0
    for name in TRAN_BLOCKS:
        log = os.path.join(run_dir(), name + ".log")
        rows = sum(1 for l in open(log, errors="replace").read().splitlines() if "No. of Data Rows" in l)
        if rows == 0:
            raise BenchError(f"{log}: no transient")
        n += rows
    for name in COMMAND_BLOCKS:
        log = os.path.join(run_dir(), name + ".log")
        m = COST.search(open(log, errors="replace").read())
        if not m or int(m.group(2)) == 0:
            raise BenchError(f"{log}: no cost line with its transients")
        n += int(m.group(2))
    return n


def block_deck(name):
    """The block bench with the run's header and netlist in place of its own includes."""
    src = open(os.path.join(ROOT, "benches", name + ".cir")).read().splitlines()
    title, body = src[0], src[1:]
    body = [l for l in body if not l.lower().startswith(".include")]
    # the extracted core is flat: the comparator's nets inside it are named xcmp_NET, as
    # signoff names them for a deck it runs itself
    if extracted_core():
        body = [re.sub(r"\bxc\.xcmp\.(\w+)", r"xc.xcmp_\1", l) for l in body]
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + body) + "\n"


def extracted_core():
    """True when SIGNOFF_NETLIST holds sar5_core as extracted (flat), not the hand-written one."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    i = text.lower().find(".subckt sar5_core ")
    if i < 0:
        raise BenchError("SIGNOFF_NETLIST holds no sar5_core")
    j = text.lower().find(".ends", i)
    return " xcmp_outp " in text[i:j].replace("\n", " ")


def block_run(name):
    """Runs one block deck; returns its figures, all that the model needs."""
    d = run_dir()
    log = os.path.join(d, name + ".log")
    if name in COMMAND_BLOCKS:
        with open(log, "w") as f:
            rc = run_child(name, [sys.executable] + COMMAND_BLOCKS[name], cwd=ROOT, stdout=f,
                           stderr=subprocess.STDOUT)
        if rc != 0:
            raise BenchError(f"{name} exited {rc} (see {log})")
    else:
        path = os.path.join(d, name + ".cir")
        with open(path, "w") as f:
            f.write(block_deck(name))
        with open(log, "w") as f:
            rc = run_child(name, ["ngspice", "-b", path], cwd=d, stdout=f, stderr=subprocess.STDOUT)
        if rc != 0:
            raise BenchError(f"ngspice exited {rc} on {name} (see {log})")
        bad = stim.log_failure(open(log, errors="replace").read())
        if bad:
            raise BenchError(f"{name}: {bad} (see {log})")
    figs = {}
    for line in open(log, errors="replace"):
        m = FIGURE.match(line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [k for k in BLOCKS[name] if k not in figs]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {log}")
    bad = [k for k in BLOCKS[name] if figs[k] != figs[k] or abs(figs[k]) == float("inf")]
    if bad:
        raise BenchError(f"{name}: {', '.join(bad)} not a number in {log}")
    return {k: figs[k] for k in BLOCKS[name]}


def seed():
    s = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(s) if s else 0


def write_params(p):
    """model.params for model/sar5_model.sv, from the block runs' figures."""
    a = 1 / (1 + p["cp_frac"])
    vos1 = p["vos_vx_mv"] + (p["vtrip2_v"] - p["vtrip_v"]) * a * 1000 - p["kick1_mv"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"# sar5_model parameters: block runs at {corner}, seed {seed()} (benches/model.py)",
             f"seed {seed() + 1}"]
    lines += [f"{k} {p[k]:.9g}" for k in ("w4", "w3", "w2", "w1", "w0", "wd", "cu_ff", "cp_frac")]
    lines += [f"vos0_vx_mv {p['vos_vx_mv']:.9g}", f"vos1_vx_mv {vos1:.9g}"]
    lines += [f"{k} {p[k]:.9g}" for k in ("kick1_mv", "kick4_mv", "noise_rms_mv", "tdec_ns", "tdec_big_ns")]
    lines += [f"{k} {p[k]:.9g}" for k in BLOCKS["blk_lag"] + BLOCKS["blk_itop"]]
    path = os.path.join(run_dir(), "model.params")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, vos1


def block_runs():
    p = {}
    for name in BLOCKS:
        p.update(block_run(name))
    return p


def model_run(params, mode, extra=()):
    """Compiles the model's bench into the run folder and runs it; returns the record's path."""
    d = run_dir()
    vvp = os.path.join(d, "tb_model.vvp")
    if not os.path.exists(vvp):
        ilog = os.path.join(d, "iverilog.log")
        try:
            kit = kitcells.iverilog_args()
        except kitcells.KitError as e:
            raise BenchError(str(e))
        with open(ilog, "w") as f:
            rc = run_child("iverilog", ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_model",
                                        "-o", vvp] + [os.path.join(ROOT, s) for s in MODEL_SRC] + kit,
                           stdout=f, stderr=subprocess.STDOUT)
        if rc != 0:
            raise BenchError("iverilog: " + open(ilog, errors="replace").read().strip())
    out = os.path.join(d, f"{mode}.txt")
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(d, f"{mode}_model.log")
    with open(log, "w") as f:
        rc = run_child(f"vvp {mode}", ["vvp", "-n", vvp, f"+sar5_params={params}",
                                       f"+mode={mode.rstrip('0123456789')}", f"+out={out}"] + list(extra),
                       cwd=d, stdout=f, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if rc != 0 or "FATAL" in text.upper() or "$finish called" not in text:
        raise BenchError(f"the model's bench failed ({mode}, see {log})")
    return out


def tool(args):
    """Runs a measurement tool (its output in the run folder, NAME.log); returns its figures."""
    name = os.path.splitext(os.path.basename(args[0]))[0]
    out, err = (os.path.join(run_dir(), f"{name}.{x}") for x in ("log", "err"))
    with open(out, "w") as fo, open(err, "w") as fe:
        rc = run_child(name, [sys.executable] + args, stdout=fo, stderr=fe, cwd=ROOT)
    stdout, stderr = open(out, errors="replace").read(), open(err, errors="replace").read()
    if rc != 0:
        raise BenchError(f"{' '.join(args)}: " + (stderr or stdout).strip())
    figs = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, stdout


def need(figs, names, what):
    missing = [n for n in names if n not in figs]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")


def transitions(csv):
    """T_k from tools/lin.py's table."""
    t = {}
    for line in open(csv):
        f = line.strip().split(",")
        if f and f[0].isdigit():
            t[int(f[0])] = float(f[1])
    return t


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "agree", "sine128"):
        sys.exit("usage: model.py model|agree|sine128")
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if v not in os.environ:
            sys.exit(f"model.py: {v} is not set (run it as a signoff bench)")
    what = sys.argv[1]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        search_res, search_err = {}, []
        if what == "agree":
            # the transistors' 15 -> 16 transition, in a thread beside the block runs
            sys.path.insert(0, os.path.join(ROOT, "benches"))
            import search as transistor_search

            def worker():
                try:
                    transistor_search.search(16, "normal", 16, "normal", search_res)
                except Exception as exc:   # reported below; the bench then fails
                    search_err.append(exc)
            th = threading.Thread(target=worker)
            th.start()
        p = block_runs()
        params, vos1 = write_params(p)
        print(f"# block runs at {corner}, seed {seed()}: weights "
              + " ".join(f"{p[k]:.4f}" for k in ("w4", "w3", "w2", "w1", "w0", "wd"))
              + f", cp_frac {p['cp_frac']:.4f}, Cu {p['cu_ff']:.2f} fF, Vos0 {p['vos_vx_mv']:.3f} mV,"
              f" Vos1 {vos1:.3f} mV, kick1 {p['kick1_mv']:.4f} mV, kick4 {p['kick4_mv']:.4f} mV,"
              f" noise {p['noise_rms_mv']:.3f} mV rms (time domain, {p['decisions']:.0f} decisions, standard"
              f" error {p['noise_se_mv']:.3f} mV), tdec {p['tdec_ns']:.3f} /"
              f" {p['tdec_big_ns']:.3f} ns at 0.05 / 0.5 LSB")
        if what == "sine128":
            rec = model_run(params, "sine128", ["+samples=128"])
            codes = [l.strip() for l in open(rec) if re.fullmatch(r"[01]{5}", l.strip())]
            if len(codes) != 128:
                raise BenchError(f"{rec}: {len(codes)} codes, not 128")
            for m, c in enumerate(codes, 1):
                print(f"model_conversion {m} {int(c, 2)}")
            print(cpu_line())
            print(cost.line(0, block_transients()))
            return
        ramp = model_run(params, "ramp")
        csv = os.path.join(run_dir(), "lin.csv")
        lin, lin_text = tool(["tools/lin.py", ramp, "--csv", csv])
        need(lin, ("dnl_max_lsb", "inl_max_lsb", "missing_codes"), "tools/lin.py")
        if what == "model":
            fft = {}
            if seed():
                # a mismatch sample: the rows that take a seed (dnl, inl) read the fine ramp;
                # ENOB's rows run at the nominal seed, so the 4096-sample sine is not run here
                print(f"# model on the fine ramp ({ramp}); the sine is run at the nominal seed only")
            else:
                sine = model_run(params, "sine")
                fft, fft_text = tool(["tools/fft.py", sine])
                need(fft, ("sndr_db", "sfdr_db", "enob_bits"), "tools/fft.py")
                print(f"# model on the fine ramp ({ramp}) and the 4096-sample sine ({sine})")
            for k in ("dnl_max_lsb", "inl_max_lsb", "missing_codes"):
                print(f"{k} = {lin[k]:g}")
            for k in ("enob_bits", "sndr_db", "sfdr_db") if fft else ():
                print(f"{k} = {fft[k]:.4f}")
            print(cpu_line())
            print(cost.line(0, block_transients()))
            return
        th.join()
        if search_err:
            raise search_err[0]
        t = transitions(csv)
        if 16 not in t:
            raise BenchError(f"{csv}: no T16")
        model16 = (t[16] - (0.6 + 16 * LSB)) / LSB
        vt, tr16, n = search_res["normal"]
        print(f"# model T16 {t[16]:.6f} V ({model16:+.4f} LSB from ideal); transistors {vt:.6f} V"
              f" ({tr16:+.4f} LSB), {n} conversions of sar5_adc (cosim) on the extracted core")
        print(f"code16_diff_lsb = {model16 - tr16:.4f}")
        print(cpu_line(search=True))
        print(cost.line(n, block_transients() + 1))   # the search: one transient of n conversions
    except Exception as exc:   # any failure voids the run: no figure, exit non-zero
        sys.exit(f"model.py: {type(exc).__name__}: {exc}")


if __name__ == "__main__":
    main()
