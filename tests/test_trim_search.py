"""Trim search tests"""

import math

import pytest

from malrit.calibration import (
    Calibration,
    TrimError,
    interpolate_code,
    needs_search,
    search_trim,
)

PS = 1e-12
OFFSET = 0.3e-9
FULL_SEARCH = 9


def die_resolution(r0, step, carry=False):
    def resolution(code):
        value = r0 + step * code
        # Drop two steps past the binary carry
        if carry and code >= 128:
            value -= 2 * step
        return value
    return resolution


def convert_one(interval, resolution):
    if abs(resolution) < 1 * PS:
        return 1023, True
    count = math.floor((interval - OFFSET) / resolution)
    return (count, False) if count < 1023 else (1023, True)


def fake_die(r0, step, carry=False):
    resolution = die_resolution(r0, step, carry)

    def convert(code):
        convert.calls += 1
        r = resolution(code)
        # Fill the loop and settle in the other state
        if r < -1 * PS:
            return 610, False, 520, False
        code_ref, over_ref = convert_one(0.6e-9, r)
        code_double, over_double = convert_one(1.2e-9, r)
        return code_ref, over_ref, code_double, over_double

    convert.calls = 0
    return resolution, convert


def best_code(resolution):
    return min(range(256), key=lambda code: abs(resolution(code) - 14 * PS))


@pytest.mark.parametrize("r0, step", [
    (-6.2 * PS, 0.25 * PS),
    (-7.3 * PS, 0.5 * PS),
    (2 * PS, 0.1 * PS),
])
def test_nominal_die_finds_best_code(r0, step):
    resolution, convert = fake_die(r0, step)
    result = search_trim(convert)
    assert result.code == best_code(resolution)
    assert abs(result.calibration.resolution_s - 14 * PS) < 0.3 * PS
    assert result.conversions == convert.calls == len(result.steps) == FULL_SEARCH
    assert result.steps[0].code == 255


def test_other_target():
    resolution, convert = fake_die(-6.2 * PS, 0.5 * PS)
    result = search_trim(convert, target_s=10 * PS)
    assert abs(resolution(result.code) - 10 * PS) <= 0.5 * PS
    assert result.calibration.resolution_s == pytest.approx(10 * PS, abs=0.3 * PS)


def test_narrow_range_takes_fewer_conversions():
    resolution, convert = fake_die(-6.2 * PS, 0.25 * PS)
    result = search_trim(convert, low=64, high=127)
    assert result.code == best_code(resolution)
    assert convert.calls == 7


def test_flagged_neighbour_never_picked():
    _, convert = fake_die(-6.2 * PS, 0.25 * PS)
    assert search_trim(convert).code == 81

    def late_stop(code):
        code_ref, over_ref, code_double, over_double = convert(code)
        return code_ref, over_ref, code_double, over_double or code == 81

    assert search_trim(late_stop).code == 82


@pytest.mark.parametrize("r0, step, seen", [
    (-30 * PS, 0.2 * PS, (610, 520)),
    (-19 * PS, 0.15 * PS, (1023, 1023)),
])
def test_stretching_or_saturating_codes_converge(r0, step, seen):
    resolution, convert = fake_die(r0, step)
    result = search_trim(convert)
    assert any(entry.codes == seen and entry.decision == "more" for entry in result.steps)
    assert abs(result.code - best_code(resolution)) <= 1
    assert abs(result.calibration.resolution_s - 14 * PS) < 0.4 * PS
    assert result.conversions == FULL_SEARCH


@pytest.mark.parametrize("r0", [-17.6 * PS, -17.85 * PS, -17.95 * PS, -18.2 * PS])
def test_carry_dip(r0):
    step = 0.25 * PS
    resolution, convert = fake_die(r0, step, carry=True)
    result = search_trim(convert)
    assert abs(resolution(result.code) - 14 * PS) <= step
    assert 9 * PS <= result.calibration.resolution_s <= 19 * PS


@pytest.mark.parametrize("r0, step, message", [
    (-40 * PS, 0.1 * PS, "stretches"),
    (-25 * PS, 0.1 * PS, "over is set"),
    (-15 * PS, 0.1 * PS, "give 10.5 ps"),
    (25 * PS, 0.1 * PS, "lowest and already gives 25"),
])
def test_die_out_of_range(r0, step, message):
    _, convert = fake_die(r0, step)
    with pytest.raises(TrimError, match=message):
        search_trim(convert)


def test_swapped_references_fail():
    _, convert = fake_die(-6.2 * PS, 0.25 * PS)

    def swapped(code):
        code_ref, over_ref, code_double, over_double = convert(code)
        return code_double, over_double, code_ref, over_ref

    with pytest.raises(TrimError, match="not above"):
        search_trim(swapped)


@pytest.mark.parametrize("r, searched", [
    (10.9, True),
    (19.1, True),
    (11.1, False),
    (18.9, False),
    (14, False),
])
def test_guard_band(r, searched):
    assert needs_search(Calibration(r * PS, OFFSET)) is searched


def test_flags_as_integers():
    _, convert = fake_die(-6.2 * PS, 0.25 * PS)

    def integer_flags(code):
        code_ref, over_ref, code_double, over_double = convert(code)
        return code_ref, int(over_ref), code_double, int(over_double)

    assert search_trim(integer_flags).code == search_trim(convert).code


@pytest.mark.parametrize("reply", [
    (20, False, 63),
    (20, False, 63, False, 0),
    "20 0 63 0",
    None,
    ("20", False, 63, False),
    (-1, False, 63, False),
    (20, False, 1024, False),
    (20, 2, 63, False),
    (20, False, 63, math.nan),
    (math.nan, False, 63, False),
    (20.5, False, 63, False),
])
def test_garbled_conversion(reply):
    with pytest.raises(ValueError) as error:
        search_trim(lambda code: reply)
    assert not isinstance(error.value, TrimError)


@pytest.mark.parametrize("arguments", [
    {"convert": None},
    {"low": 1.5},
    {"low": "0"},
    {"low": True},
    {"high": 256},
    {"low": -1},
    {"low": 200, "high": 100},
    {"t_ref": math.nan},
    {"target_s": -14 * PS},
])
def test_garbled_search_arguments(arguments):
    _, convert = fake_die(-6.2 * PS, 0.25 * PS)
    with pytest.raises(ValueError) as error:
        search_trim(**{"convert": convert, **arguments})
    assert not isinstance(error.value, TrimError)


def test_interpolate_straight_line():
    # 0.25 ps a code from -6.2 ps puts 14 ps at code 80.8
    assert interpolate_code(0, -6.2 * PS, 255, 57.55 * PS) == 81
    assert interpolate_code(255, 57.55 * PS, 0, -6.2 * PS) == 81
    assert interpolate_code(0, -6.2 * PS, 255, 57.55 * PS, target_s=10 * PS) == 65
    assert interpolate_code(40, 4 * PS, 60, 9 * PS) == 80


def test_interpolate_clips():
    assert interpolate_code(0, 20 * PS, 255, 40 * PS) == 0
    assert interpolate_code(0, 2 * PS, 255, 6 * PS) == 255
    assert interpolate_code(0, 0.0, 1, 1e-320) == 255


@pytest.mark.parametrize("arguments", [
    (10, 5 * PS, 10, 20 * PS),
    (0, 20 * PS, 255, 5 * PS),
    (0, 10 * PS, 255, 10 * PS),
    (0, math.nan, 255, 20 * PS),
    (0, 5 * PS, 255, math.inf),
    (0, "5e-12", 255, 20 * PS),
    (-1, 5 * PS, 255, 20 * PS),
    (0, 5 * PS, 256, 20 * PS),
    (0.5, 5 * PS, 255, 20 * PS),
    (None, 5 * PS, 255, 20 * PS),
])
def test_garbled_interpolation(arguments):
    with pytest.raises(ValueError):
        interpolate_code(*arguments)
