"""ngspice log capture"""

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

# A stand-in for ngspice that writes a figure in two pieces with a note on stderr between
# them, as ngspice's block-buffered stdout and its gmin stepping notes did at -40 C.
FAKE = """#!/bin/sh
printf 'sigma_v_17 = 0'
echo 'Note: Starting dynamic gmin stepping' >&2
printf '.00106289\\n'
[ "$FAIL" = 1 ] && { echo 'Error: no convergence' >&2; echo 'simulation(s) aborted' >&2; }
exit 0
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("* stand-in deck\n.end\n")
    return deck


def test_stderr_notes_stay_out_of_figures(fake_ngspice, monkeypatch):
    monkeypatch.delenv("FAIL", raising=False)
    text, _ = macro.spice("run", fake_ngspice, fake_ngspice.parent)
    print(text)
    assert parse_figures(text, ["sigma_v_17"]) == {"sigma_v_17": pytest.approx(0.00106289)}


def test_aborted_run_on_stderr_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAIL", "1")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        macro.spice("run", fake_ngspice, fake_ngspice.parent)
