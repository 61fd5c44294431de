"""Known cases for scripts/ci_budget.py: the sign-off's cost table from its run folders."""
import importlib.util
import pathlib
import sys

import pytest

TOOL = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "ci_budget.py"
_spec = importlib.util.spec_from_file_location("ci_budget", TOOL)
cb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cb)


def command_run(folder, conv, tran, cpu, extra=""):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"# simulated: something\nx = 1\n{extra}"
                                        f"# cost conversions={conv} transients={tran} cpu_s={cpu}\n")


def deck_run(folder, conv, tran, cpu):
    folder.mkdir(parents=True)
    # ngspice's progress lines end in a carriage return, before the deck's cost line
    (folder / "run.log").write_text(f"Circuit: t\n Reference value :  7.9e-05\r# cost conversions={conv} "
                                    f"transients={tran} cpu_s={cpu}\ncode_error_max = 0\n")


def layout(tmp_path, cpu_text="cpu_s 900.0 wall_s 300.0 exit 0\n"):
    top = tmp_path / "signoff" / "soarcode"
    command_run(top / "spec" / "first" / "tt_sample_1", 11, 0, 60)
    command_run(top / "spec" / "first" / "tt_sample_2", 11, 0, 120)
    deck_run(top / "spec" / "staircase" / "tt", 65, 1, 300)
    command_run(top / "faults" / "cosim_x" / "run" / "spec" / "tmode" / "tt", 22, 0, 240)
    (tmp_path / "signoff" / "soarcode.cpu").write_text(cpu_text)
    return tmp_path / "signoff"


def test_known_table(tmp_path):
    runs = layout(tmp_path)
    text = cb.table(["--runs", str(runs), "--config", "soarcode"])
    lines = text.splitlines()
    first = next(l for l in lines if l.startswith("first "))
    # two runs, 11 conversions, mean 90 s, max 120 s, 3.0 CPU-min in all
    assert first.split() == ["first", "2", "11", "0", "90.0", "120.0", "3.0"]
    stair = next(l for l in lines if l.startswith("staircase "))
    assert stair.split() == ["staircase", "1", "65", "1", "300.0", "300.0", "5.0"]
    fault = next(l for l in lines if l.startswith("cosim_x "))
    assert fault.split() == ["cosim_x", "tmode", "1", "22", "4.0"]
    # 900 s of the whole command: 480 s of spec benches, 240 s of the fault, 180 s else
    assert "benches: spec 8.0 CPU-min, faults 4.0 CPU-min; the rest of the command (signoff, extraction, builds) 3.0" in text
    assert "sign-off CPU in all: 15.0 CPU-min (limit 200)" in text


def test_before_beside(tmp_path):
    runs = layout(tmp_path)
    before = tmp_path / "before.txt"
    before.write_text("# measured once\nfirst 30 39 0 400.0\nfault:cosim 1 65 0 600\n")
    text = cb.table(["--runs", str(runs), "--config", "soarcode", "--before", str(before)])
    first = next(l for l in text.splitlines() if l.startswith("first "))
    assert first.split()[-5:] == ["30", "39", "0", "400.0", "200.0"]   # 30 x 400 s = 200 min
    assert "# measured once" in text
    assert "before: benches and fault reruns 210.0 CPU-min" in text


def test_ci_wall(tmp_path):
    runs = layout(tmp_path)
    log = tmp_path / "ci.log"
    log.write_text("== make test\n...\n== CI wall time: 1500 s\n")
    text = cb.table(["--runs", str(runs), "--config", "soarcode", "--ci-log", str(log)])
    assert text.rstrip().endswith(".ci/run wall time: 1500 s")


@pytest.mark.parametrize("mangle", ["no_cost", "two_costs", "no_cpu", "garbled", "no_cpu_file",
                                    "bad_cpu_file", "no_spec", "deck_no_time", "no_log"])
def test_missing_or_garbled_fails(tmp_path, mangle):
    runs = layout(tmp_path)
    log = runs / "soarcode" / "spec" / "first" / "tt_sample_1" / "command.log"
    if mangle == "no_cost":
        log.write_text("x = 1\n")
    elif mangle == "two_costs":
        log.write_text(log.read_text() * 2)
    elif mangle == "no_cpu":
        log.write_text("# cost conversions=11 transients=0\n")
    elif mangle == "garbled":
        log.write_text("# cost conversions=eleven transients=0 cpu_s=3\n")
    elif mangle == "no_cpu_file":
        (runs / "soarcode.cpu").unlink()
    elif mangle == "bad_cpu_file":
        (runs / "soarcode.cpu").write_text("cpu 9\n")
    elif mangle == "no_spec":
        import shutil
        shutil.rmtree(runs / "soarcode" / "spec")
    elif mangle == "deck_no_time":
        (runs / "soarcode" / "spec" / "staircase" / "tt" / "run.log").write_text(
            "# cost conversions=65 transients=1\n")
    elif mangle == "no_log":
        (runs / "soarcode" / "spec" / "staircase" / "tt" / "run.log").unlink()
    with pytest.raises(cb.BudgetError):
        cb.table(["--runs", str(runs), "--config", "soarcode"])


def test_before_garbled_fails(tmp_path):
    runs = layout(tmp_path)
    before = tmp_path / "before.txt"
    before.write_text("first thirty 39 0 400\n")
    with pytest.raises(cb.BudgetError):
        cb.table(["--runs", str(runs), "--config", "soarcode", "--before", str(before)])


def test_timed_records_children(tmp_path):
    out = tmp_path / "x.cpu"
    rc = cb.timed(str(out), [sys.executable, "-c", "import sys; s = sum(range(30000000)); sys.exit(3)"])
    assert rc == 3
    fields = out.read_text().split()
    assert fields[0] == "cpu_s" and float(fields[1]) > 0 and fields[4:] == ["exit", "3"]
