"""Known cases for tools/cost.py: the cost line that every bench prints and scripts/ci_budget.py
reads; the decks' copies of its shell line, and that line run by ngspice itself."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "scripts"))
import cost  # noqa: E402
import ci_budget  # noqa: E402

# every plain deck of the sign-off, with the conversions and transients its line must state
DECKS = {"benches/staircase.cir": (65, 1), "benches/steps.cir": (6, 1), "benches/sine.cir": (129, 1),
         "benches/power.cir": (5, 1), "benches/core_trip16.cir": (0, 9),
         "benches/sleep.cir": (2, 1)}


def test_line_reads_back():
    m = ci_budget.COST.match(cost.line(11, 2))
    assert m and (m.group(1), m.group(2)) == ("11", "2") and float(m.group(3)) >= 0


def test_negative_refused():
    with pytest.raises(ValueError):
        cost.line(-1, 0)


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_deck_carries_the_shell_line(deck):
    """A hand-written or generated deck holds exactly the shell line of tools/cost.py, with its
    own counts: a copy that drifted from it would print no line the table can read."""
    shells = [l for l in (ROOT / deck).read_text().splitlines() if l.startswith("shell python3 -c")]
    assert shells == [cost.DECK_SHELL % DECKS[deck]]


def test_shell_line_in_ngspice(tmp_path):
    """The line as ngspice runs it: its own CPU, read from /proc by a child of its shell."""
    deck = tmp_path / "t.cir"
    deck.write_text("cost line\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\n.control\ntran 1n 200u\n"
                    + cost.DECK_SHELL % (3, 1) + "\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True).stdout
    lines = [m for m in map(ci_budget.COST.match, out.splitlines()) if m]
    assert len(lines) == 1
    assert (lines[0].group(1), lines[0].group(2)) == ("3", "1") and float(lines[0].group(3)) > 0


def test_shell_line_outside_ngspice_prints_nothing():
    """Run with no ngspice above it, the line fails and prints no cost line (no false figure)."""
    cmd = re.match(r'shell python3 -c "(.*)"$', cost.DECK_SHELL % (1, 1)).group(1)
    r = subprocess.run([sys.executable, "-c", cmd], capture_output=True, text=True)
    assert r.returncode != 0 and "# cost" not in r.stdout
