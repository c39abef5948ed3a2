"""Whole-macro trim search script checks"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
SCRIPT = SCRIPTS / "search_macro.py"
spec = importlib.util.spec_from_file_location("search_macro", SCRIPT)
search_macro = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search_macro)

MACRO = """* Malrit macro

.subckt malrit vdd vss en
+ trim_0 trim_1

* gated rail
xheader vdd vss en vddv rail_good power_header

* ring
xcore pulse_n arm fired
+ vddv vss core

cw_arm arm vss 5f
.ends malrit
"""

# a write 20 ns after the first ready, and both starts 0.1 ns after their rise of ready
EDGES = {
    "ready_rise_1": 40e-9, "written": 60.02e-9, "ready_at_write": 1.2, "ready_fall": 70e-9,
    "ready_rise_2": 100e-9, "start_1": 100.15e-9, "ready_rise_3": 200e-9, "start_2": 200.15e-9,
}


def log(edges):
    return "\n".join(f"{name} = {value:.6e}" for name, value in edges.items()) + "\n"


def test_core_first_moves_the_core_to_the_top():
    text = search_macro.core_first(MACRO)
    lines = text.splitlines()
    opening = lines.index("+ trim_0 trim_1")
    assert lines[opening + 1:opening + 3] == ["xcore pulse_n arm fired", "+ vddv vss core"]
    assert sorted(lines) == sorted(MACRO.splitlines())


def test_core_first_refuses_a_macro_without_core():
    with pytest.raises(ValueError):
        search_macro.core_first(MACRO.replace("xcore", "xring"))


def test_transistors_name_each_device_inside_the_core(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt core a b vss\nX0 a b vss vss sg13_lv_nmos w=1e-06 l=1.9e-07\n"
                    "Cw0 a b 1e-16\nX12 b a vss vss sg13_lv_pmos w=2e-06 l=1.3e-07\n.ends\n")
    assert search_macro.transistors(core) == ["x0.nsg13_lv_nmos", "x12.nsg13_lv_pmos"]


def test_host_timing_reads_the_write_and_the_starts():
    case = search_macro.host_case("probe", search_macro.REFERENCES, 128, 200)
    assert case.trim_writes == [(1, 20e-9, 200)] and case.follow_ready == [2, 3]
    timing = search_macro.host_timing(case, log(EDGES))
    assert math.isclose(timing["write_after_ready_ns"], 20.02)
    assert math.isclose(timing["write_to_ready_ns"], 39.98)
    assert all(math.isclose(delay, 0.15) for delay in timing["start_after_ready_ns"])


def test_host_case_without_a_new_word_starts_on_the_first_ready():
    case = search_macro.host_case("probe", search_macro.REFERENCES, 128, 128)
    assert case.trim_writes == [] and case.follow_ready == [1, 2]


@pytest.mark.parametrize("edges", [
    dict(EDGES, ready_at_write=0.05),
    dict(EDGES, ready_fall=30e-9),
    dict(EDGES, start_1=103e-9),
    {name: value for name, value in EDGES.items() if name != "written"},
])
def test_host_timing_fails_a_write_while_low_a_missed_reload_a_late_start_or_a_lost_measure(edges):
    case = search_macro.host_case("probe", search_macro.REFERENCES, 128, 200)
    with pytest.raises((RuntimeError, ValueError)):
        search_macro.host_timing(case, log(edges))


def ring_run(folder, sample, seed, untrimmed, deck=".lib cornerMOSlv.lib mos_tt_mismatch\n"):
    run = folder / f"tt_sample_{sample}"
    run.mkdir()
    (run / "run.sp").write_text(f"* run\n{deck}.option seed={seed} \n")
    (run / "run.log").write_text(f"resolution_ps = 1.4e+01\ntrim_code = 1.3e+02\n"
                                 f"untrimmed_interpolated_ps = {untrimmed}\n")


def test_ring_seeds_reads_each_seed_from_its_deck(tmp_path):
    for sample in range(1, search_macro.SAMPLES + 1):
        ring_run(tmp_path, sample, sample + 100, 14 + sample)
    seeds = search_macro.ring_seeds(tmp_path)
    assert sorted(seeds) == list(range(101, 101 + search_macro.SAMPLES))
    assert seeds[105]["untrimmed_interpolated_ps"] == 19


@pytest.mark.parametrize("broken", ["missing", "nominal", "garbled"])
def test_ring_seeds_refuses_a_missing_nominal_or_garbled_run(tmp_path, broken):
    for sample in range(1, search_macro.SAMPLES + 1):
        if sample == 3 and broken == "missing":
            continue
        deck = ".lib cornerMOSlv.lib mos_tt\n" if sample == 3 and broken == "nominal" else \
            ".lib cornerMOSlv.lib mos_tt_mismatch\n"
        ring_run(tmp_path, sample, sample, "failed" if sample == 3 and broken == "garbled" else 14.0, deck)
    with pytest.raises((SystemExit, ValueError)):
        search_macro.ring_seeds(tmp_path)
