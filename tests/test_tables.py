"""Table script log checks"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "tables.py"
spec = importlib.util.spec_from_file_location("tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def make_run(log):
    return tables.Run("probe", Path("."), "", log=log)


def test_results_read():
    run = make_run("tplh = 5e-11\nRESULT tplh 5.1E-11\nRESULT tphl 4.9E-11\n")
    assert tables.results(run, ["tplh", "tphl"]) == {"tplh": 5.1e-11, "tphl": 4.9e-11}


@pytest.mark.parametrize(
    "log",
    [
        "Error: &tplh: no such variable.\nRESULT tplh \nRESULT tphl 4.9E-11\n",
        "RESULT tphl 4.9E-11\n",
        "RESULT tplh nan\nRESULT tphl 4.9E-11\n",
        "RESULT tplh failed\nRESULT tphl 4.9E-11\n",
    ],
)
def test_missing_measure_fails(log):
    with pytest.raises(tables.RunError):
        tables.results(make_run(log), ["tplh", "tphl"])


@pytest.mark.parametrize(
    "line",
    [
        "Error: Library /opt/pdk//libs.tech/ngspice/osdi/psp103.osdi couldn't be loaded!",
        "ERROR, library file cornerMOSlv.lib not found",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node n4",
        "Warning: iteration limit reached",
    ],
)
def test_failure_lines_caught(line):
    assert tables.FAILURE_PATTERN.search("Note: Starting dynamic gmin stepping\n" + line + "\n")


def test_clean_log_passes():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1771\n"
    assert not tables.FAILURE_PATTERN.search(log)


def test_delay_deck_loads():
    deck = tables.delay_deck("ss", -40, 1.08, 0.26, 1.0, 2.6)
    assert deck.count(" chain_inv\n") == 7
    assert deck.count("\ncw_n") == 7
    assert "w=2.6000u l=0.26u" in deck
    assert "val=0.54 " in deck
    assert tables.temp_label(-40) == "m40"
