"""Bench measurement tests"""

import math

import pytest

from malrit.measure import code_from_levels, logic_level, parse_figures, printed_parameters, rate_msps

LOG = """
Circuit: * Malrit t700ps at tt
read1_code_0 = 1.2e+00
read1_code_1 = 3.0e-03
valid_1 = 1.4e-07
"""


def test_parse_figures_reads_named_values():
    values = parse_figures(LOG, ["read1_code_0", "valid_1"])
    assert values == {"read1_code_0": 1.2, "valid_1": 1.4e-7}


@pytest.mark.parametrize("text", [
    LOG.replace("valid_1 = 1.4e-07", ""),
    LOG.replace("1.4e-07", "failed"),
    LOG.replace("1.4e-07", "nan"),
    LOG + "valid_1 = 2.0e-07\n",
])
def test_parse_figures_refuses_missing_garbled_or_doubled(text):
    with pytest.raises(ValueError):
        parse_figures(text, ["read1_code_0", "valid_1"])


def test_code_from_levels_weights_bits_from_code_0():
    # 0b1000000101 = 517, so a swapped bit order would read 641
    levels = [1.2, 0.0, 1.2, 0, 0, 0, 0, 0, 0, 1.2]
    assert code_from_levels(levels, 1.2) == 517
    assert code_from_levels(levels[::-1], 1.2) == 641


@pytest.mark.parametrize("levels", [[0.6] + [0.0] * 9, [0.0] * 9, [0.0] * 11])
def test_code_from_levels_refuses_undecided_or_short(levels):
    with pytest.raises(ValueError):
        code_from_levels(levels, 1.2)


def test_logic_level_thresholds_follow_the_supply():
    assert logic_level(1.0, 1.08) == 1
    assert logic_level(0.1, 1.32) == 0
    with pytest.raises(ValueError):
        logic_level(1.0, 1.32)
    with pytest.raises(ValueError):
        logic_level(0.0, 0)


def test_rate_from_start_to_ready():
    assert math.isclose(rate_msps(80e-9, 580e-9), 2.0)
    assert math.isclose(rate_msps(80e-9, 1080e-9), 1.0)
    with pytest.raises(ValueError):
        rate_msps(580e-9, 80e-9)


PRINTED = """
@n.xcore.x0.nsg13_lv_nmos[w] = 1.002830e-06
@n.xcore.x0.nsg13_lv_nmos[delvto] = -1.53348e-03
Error: no such device or model name n.xcore.x9.nsg13_lv_pmos
"""


def test_printed_parameters_reads_each_device_parameter():
    vectors = [("n.xcore.x0.nsg13_lv_nmos", "w"), ("n.xcore.x0.nsg13_lv_nmos", "delvto")]
    assert printed_parameters(PRINTED, vectors) == {("n.xcore.x0.nsg13_lv_nmos", "w"): 1.00283e-6,
                                                    ("n.xcore.x0.nsg13_lv_nmos", "delvto"): -1.53348e-3}


@pytest.mark.parametrize("text, vectors", [
    (PRINTED, [("n.xcore.x9.nsg13_lv_pmos", "w")]),
    (PRINTED.replace("1.002830e-06", "nan"), [("n.xcore.x0.nsg13_lv_nmos", "w")]),
    (PRINTED.replace("1.002830e-06", "1.00283e-0x"), [("n.xcore.x0.nsg13_lv_nmos", "w")]),
    (PRINTED + "@n.xcore.x0.nsg13_lv_nmos[w] = 2.0e-06\n", [("n.xcore.x0.nsg13_lv_nmos", "w")]),
])
def test_printed_parameters_refuses_missing_garbled_or_doubled(text, vectors):
    with pytest.raises(ValueError):
        printed_parameters(text, vectors)
