"""Known cases for benches/stimuli.py's log_failure: the ngspice log lines that void a command
bench's run (no figure from it), and lines that do not."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import stimuli  # noqa: E402


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b sar5_nokit",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node",
    "XSPICE time is behind vtime",
    "   Error on line 12 :",
    "ngspice: error: could not read the circuit",
])
def test_voiding_line_found(line):
    assert stimuli.log_failure("Circuit: sar5\nNote: start\n" + line + "\nmore\n") == line.strip()


@pytest.mark.parametrize("text", [
    "Warning: Eta0 = -0.0261666 is negative.\nerror_lsb = 0.0117\n",
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
    "",
])
def test_clean_log_passes(text):
    assert stimuli.log_failure(text) is None
