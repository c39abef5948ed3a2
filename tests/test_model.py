"""Model arithmetic tests"""

import math
from pathlib import Path

import pytest

from malrit import model

CASES = Path(__file__).resolve().parent / "cases"
SHRINK = 15e-12
OFFSET = 0.3e-9


# ---------------------------------------------------------------- shrink

def test_equal_ring_has_no_shrink():
    stages = model.read_stages(CASES / "model_equal_ring.csv")
    r = model.shrink(stages)
    print(f"equal ring: {len(stages)} stages, r = {r:.3e} s")
    assert len(stages) == model.STAGES
    differences = {stage.tplh - stage.tphl for stage in stages}
    assert len(differences) == 1 and 0.0 not in differences
    assert r == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("table, gate, sign", [("model_one_gate_even.csv", 0, 1), ("model_one_gate_odd.csv", 31, -1)])
def test_one_gate_shrinks_with_its_polarity(table, gate, sign):
    stages = model.read_stages(CASES / table)
    r = model.shrink(stages)
    print(f"{table}: stage {gate}, r = {r:.3e} s")
    assert stages[gate].tplh - stages[gate].tphl == pytest.approx(8e-12, rel=1e-9)
    assert model.polarity(gate) == sign
    assert r == pytest.approx(sign * 3e-12, rel=1e-9)


# ---------------------------------------------------------------- noise

def test_jitter_grows_as_root_of_passes():
    noises = model.read_noise(CASES / "model_noise.csv")
    per_pass = model.pass_jitter(noises)
    print(f"pass jitter {per_pass:.3e} s")
    assert per_pass == pytest.approx(math.sqrt(4 * (10e-15 ** 2 + 20e-15 ** 2)), rel=1e-9)

    # compare 4N passes with N
    assert model.width_noise(per_pass, 400) == pytest.approx(2 * model.width_noise(per_pass, 100), rel=1e-12)

    # compare the codes of intervals 4N and N passes past the offset
    near = model.code_noise(per_pass, OFFSET + 100 * SHRINK, SHRINK, OFFSET)
    far = model.code_noise(per_pass, OFFSET + 400 * SHRINK, SHRINK, OFFSET)
    print(f"code noise {near:.4f} LSB at 100 passes, {far:.4f} LSB at 400")
    assert far == pytest.approx(2 * near, rel=1e-9)
    assert near == pytest.approx(model.width_noise(per_pass, 100) / SHRINK, rel=1e-9)


# ---------------------------------------------------------------- tables

@pytest.mark.parametrize(
    "table, message",
    [
        ("model_absent.csv", "no such table"),
        ("model_missing_column.csv", "missing columns tphl_ps"),
        ("model_garbled.csv", "'5x.0' is not a number"),
        ("model_missing_stage.csv", "not 0 to 3 each once"),
        ("model_odd_count.csv", "odd count"),
    ],
)
def test_bad_table_refused(table, message):
    with pytest.raises(model.TableError, match=message) as error:
        model.read_stages(CASES / table)
    print(f"{table}: {error.value}")


# ---------------------------------------------------------------- trim

def test_trim_ends_and_middle():
    assert model.trim_units_on(0) == [False] * model.TRIM_UNITS
    assert model.trim_units_on(255) == [True] * model.TRIM_UNITS

    # code 128 sets bit 7 only, so the binary units stay off
    units = model.trim_units_on(128)
    print("code 128 units on:", [unit for unit, on in enumerate(units) if on])
    assert units == [False] * 4 + [True] * 8 + [False] * 7


@pytest.mark.parametrize("code", [-1, 256])
def test_trim_code_out_of_range_refused(code):
    with pytest.raises(ValueError):
        model.trim_units_on(code)


# ---------------------------------------------------------------- transfer

def test_code_ends():
    assert model.code_of(OFFSET - 1e-12, SHRINK, OFFSET) == 0
    assert model.code_of(0.0, SHRINK, OFFSET) == 0
    assert model.code_of(OFFSET + 2000 * SHRINK, SHRINK, OFFSET) == model.CODE_MAX
    print("codes:", model.transfer([0.1e-9, 0.5e-9, 20e-9], SHRINK, OFFSET))


@pytest.mark.parametrize(
    "r, offset",
    [
        (SHRINK, OFFSET),
        (20e-12, OFFSET),
    ],
)
def test_shortest_counted_reads_one(r, offset):
    shortest = model.shortest_counted(r, offset)
    print(f"r {r:.3e} s, offset {offset:.3e} s: shortest counted {shortest:.4e} s")
    assert model.code_of(shortest, r, offset) == 1
    assert model.code_of(shortest - r / 2, r, offset) == 0


# ---------------------------------------------------------------- first order

def test_first_order_sign():
    c, kp, kn, vdd, vtn = 10e-15, 100e-6, 300e-6, 1.2, 0.35
    assert model.first_order(1.0, c, kp, kn, vdd, vtn) == 0.0

    # swap kP and kN to turn the sign of 1/kP - 1/kN
    wide = model.first_order(2.0, c, kp, kn, vdd, vtn)
    swapped = model.first_order(2.0, c, kn, kp, vdd, vtn)
    print(f"first order: {wide:.3e} s, swapped {swapped:.3e} s")
    assert wide > 0
    assert swapped == pytest.approx(-wide, rel=1e-12)


# ---------------------------------------------------------------- mismatch

def test_sigma_r_adds_in_power():
    threshold = model.Sensitivity(0, "n1", "delvto", 0.005, 0.5e-12, 0.003)
    mobility = model.Sensitivity(0, "p1", "factuo", 0.01, 0.2e-12, 0.02)
    assert model.sigma_r([threshold]) == pytest.approx(3e-13, rel=1e-9)
    assert model.sigma_r([mobility]) == pytest.approx(4e-13, rel=1e-9)

    total = model.sigma_r([threshold, mobility])
    print(f"sigma r {total:.3e} s")
    assert total == pytest.approx(5e-13, rel=1e-9)
