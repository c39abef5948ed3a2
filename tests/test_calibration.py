"""Calibration tests"""

import math

import pytest

from malrit.calibration import Calibration, code_steps, error_lsb, min_code_step, solve

RESOLUTION = 15e-12
OFFSET = 0.3e-9


def test_known_counts():
    calibration = solve(20, 60)
    assert calibration.resolution_s == pytest.approx(RESOLUTION, rel=1e-12)
    assert calibration.offset_s == pytest.approx(OFFSET, rel=1e-12)
    assert calibration.interval(40) == pytest.approx(0.9e-9, rel=1e-12)


def test_other_reference():
    # Check that Tref scales both results
    calibration = solve(20, 60, t_ref=1.2e-9)
    assert calibration.resolution_s == pytest.approx(2 * RESOLUTION, rel=1e-12)
    assert calibration.offset_s == pytest.approx(2 * OFFSET, rel=1e-12)


def test_negative_offset_kept():
    calibration = solve(50, 90)
    assert calibration.offset_s == pytest.approx(0.6e-9 - 50 * 0.6e-9 / 40, rel=1e-12)
    assert calibration.offset_s < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_either_order(order):
    calibration = Calibration(RESOLUTION, OFFSET)
    codes = [40, 60, 30][::order]
    truths = [0.9e-9 + 2.0 * RESOLUTION, 1.2e-9 - 1.0 * RESOLUTION, 0.75e-9][::order]
    worst, errors = error_lsb(calibration, codes, truths)
    assert worst == pytest.approx(2.0, rel=1e-9)
    assert errors == pytest.approx([-2.0, 1.0, 0.0][::order], abs=1e-9)


def test_positive_worst_error():
    calibration = Calibration(RESOLUTION, OFFSET)
    worst, _ = error_lsb(calibration, [40, 60], [0.9e-9 - 0.5 * RESOLUTION, 1.2e-9 + 0.25 * RESOLUTION])
    assert worst == pytest.approx(0.5, rel=1e-9)


def test_swapped_references():
    with pytest.raises(ValueError, match="swapped"):
        solve(60, 20)


@pytest.mark.parametrize("code", [True, False, 20.5, "20", None, math.nan, math.inf, -1, 1024, [20]])
def test_garbled_reference_code(code):
    with pytest.raises(ValueError):
        solve(code, 60)
    with pytest.raises(ValueError):
        solve(10, code)


@pytest.mark.parametrize("code_ref, code_double", [(20, 20), (0, 40), (600, 1023)])
def test_unusable_references(code_ref, code_double):
    with pytest.raises(ValueError):
        solve(code_ref, code_double)


@pytest.mark.parametrize("t_ref", [0.0, -0.6e-9, math.nan, math.inf, None, "0.6e-9", True])
def test_garbled_reference_time(t_ref):
    with pytest.raises(ValueError):
        solve(20, 60, t_ref=t_ref)


def test_whole_float_code_accepted():
    assert solve(20.0, 60.0) == solve(20, 60)


@pytest.mark.parametrize("code", [True, 40.5, "40", None, math.nan, -1, 1024])
def test_garbled_code_to_interval(code):
    with pytest.raises(ValueError):
        Calibration(RESOLUTION, OFFSET).interval(code)


@pytest.mark.parametrize(
    "codes, intervals",
    [
        ([40, 60], [0.9e-9]),
        ([], []),
        (None, [0.9e-9]),
        ([40], None),
        ("40", [0.9e-9]),
        ([40.5], [0.9e-9]),
        ([40], [math.nan]),
        ([40], [-0.9e-9]),
        ([40], ["0.9e-9"]),
    ],
)
def test_garbled_points(codes, intervals):
    with pytest.raises(ValueError):
        error_lsb(Calibration(RESOLUTION, OFFSET), codes, intervals)


@pytest.mark.parametrize("resolution, offset", [(0.0, OFFSET), (-RESOLUTION, OFFSET), (RESOLUTION, math.nan)])
def test_garbled_calibration(resolution, offset):
    with pytest.raises(ValueError):
        Calibration(resolution, offset)


def test_code_steps():
    assert code_steps([10, 14, 13, 20]) == [4, -1, 7]
    assert min_code_step([10, 14, 13, 20]) == -1
    assert min_code_step([10, 14, 19]) == 4


@pytest.mark.parametrize("codes", [[], [10], None, [10, "12"], [10, 12.5], [10, True]])
def test_garbled_code_steps(codes):
    with pytest.raises(ValueError):
        code_steps(codes)
