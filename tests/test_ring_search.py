"""Target of the ring bench's trim search"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402

LOG = """resolution_ps = 1.3813e+01
trim_code = 1.3000e+02
trim_residual_steps = 2.7483e-01
resolution_first_ps = 1.3112e+01
trim_first_code = 1.2900e+02
resolution_second_ps = 1.3813e+01
trim_second_code = 1.3000e+02
trim_low_ps = -7.4700e+01
trim_high_ps = 9.8600e+01
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """find_trim with the corner and ngspice replaced; collects every deck it would run."""
    written = []
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core pulse_n vddv vss\n.ends core\n")
    monkeypatch.setattr(macro, "corner", lambda: ("tt", 1.2, str(tmp_path / "header.spice"), str(netlist)))

    def spice(name, path, folder):
        written.append((name, path.read_text()))
        return LOG, 1.0

    monkeypatch.setattr(macro, "spice", spice)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return written


def test_ring_deck_sets_its_target_once():
    text = (ROOT / "benches/ring.sp").read_text()
    assert macro.TARGET_LINE.findall(text) == ["set target_ps = 14"]


def test_default_target_runs_the_deck_as_written(decks, capsys):
    assert macro.find_trim() == 130
    name, text = decks[0]
    assert name == "trim_search"
    assert macro.TARGET_LINE.findall(text) == ["set target_ps = 14"]
    assert "trim_code = 130" in capsys.readouterr().out


def test_other_target_rewrites_the_line(decks, capsys):
    assert macro.find_trim(9.5) == 130
    name, text = decks[0]
    assert name == "trim_search_9p5ps"
    assert macro.TARGET_LINE.findall(text) == ["set target_ps = 9.5"]
    assert "trim_code_9p5ps = 130" in capsys.readouterr().out


def test_missing_target_line_fails(decks, tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    bench = (ROOT / "benches/ring.sp").read_text().replace("set target_ps = 14\n", "")
    (tmp_path / "benches/ring.sp").write_text(bench)
    monkeypatch.setattr(macro, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="target_ps"):
        macro.find_trim(9)
    assert not decks

