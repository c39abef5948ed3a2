"""Two-point calibration"""

import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

CODE_MAX = 1023
T_REF_S = 0.6e-9
TRIM_MAX = 255
RESOLUTION_TARGET_S = 14e-12
# A part keeps its code while r stays in this band. The low edge keeps a full-scale conversion at
# ss, -40 C within 1 us, at 5.8 ns a pass.
GUARD_BAND_S = (11e-12, 19e-12)
RESOLUTION_WINDOW_S = (7e-12, 21e-12)


def _code(value, name="code", maximum=CODE_MAX):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} {value!r} is not an integer")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} {value!r} is not an integer")
    code = int(value)
    if not 0 <= code <= maximum:
        raise ValueError(f"{name} {code} is outside 0 to {maximum}")
    return code


def _seconds(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} must be a positive time in seconds")
    return float(value)


def _sequence(values, name):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a list of numbers, not {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a list of numbers, not {values!r}") from None
    if not items:
        raise ValueError(f"{name} is empty")
    return items


@dataclass(frozen=True)
class Calibration:
    resolution_s: float
    offset_s: float

    def __post_init__(self):
        _seconds(self.resolution_s, "resolution")
        if isinstance(self.offset_s, bool) or not isinstance(self.offset_s, numbers.Real) \
                or not math.isfinite(self.offset_s):
            raise ValueError(f"offset {self.offset_s!r} is not a finite number")

    def interval(self, code):
        """Convert a pass count to an interval in seconds."""
        return self.resolution_s * _code(code) + self.offset_s


class ErrorReport(NamedTuple):
    worst_lsb: float
    errors_lsb: list


def solve(code_ref, code_double, t_ref=T_REF_S):
    """Solve resolution and offset from the codes of Tref and 2Tref."""
    low = _code(code_ref, "Tref code")
    high = _code(code_double, "2Tref code")
    t_ref = _seconds(t_ref, "Tref")

    # Clipped codes carry no slope
    if low == 0:
        raise ValueError("Tref code is 0, so the reference pulse died before one pass")
    if high == CODE_MAX:
        raise ValueError(f"2Tref code is {CODE_MAX}, so the count saturated")

    if high == low:
        raise ValueError(f"Tref and 2Tref give the same code {low}")
    if high < low:
        raise ValueError(f"2Tref code {high} is below Tref code {low}, so the references are swapped")

    resolution = t_ref / (high - low)
    offset = t_ref - resolution * low
    return Calibration(resolution_s=resolution, offset_s=offset)


def error_lsb(calibration, codes, intervals):
    """Return the worst absolute error in LSB and the signed error of every point.

    A point's error is (interval(code) - true interval) / resolution.
    """
    if not isinstance(calibration, Calibration):
        raise ValueError(f"expected a Calibration, got {calibration!r}")
    codes = _sequence(codes, "codes")
    intervals = _sequence(intervals, "intervals")
    if len(codes) != len(intervals):
        raise ValueError(f"{len(codes)} codes but {len(intervals)} intervals")

    errors = []
    for code, true_interval in zip(codes, intervals):
        estimate = calibration.interval(code)
        errors.append((estimate - _seconds(true_interval, "interval")) / calibration.resolution_s)
    return ErrorReport(worst_lsb=max(abs(error) for error in errors), errors_lsb=errors)


def code_steps(codes):
    """Differences of consecutive codes, in the order given."""
    codes = [_code(code) for code in _sequence(codes, "codes")]
    if len(codes) < 2:
        raise ValueError("a code step needs at least two codes")
    return [after - before for before, after in zip(codes, codes[1:])]


def min_code_step(codes):
    """Smallest step between the codes of increasing inputs."""
    return min(code_steps(codes))


class TrimError(ValueError):
    """No trim code brings the resolution into its window."""


class TrimStep(NamedTuple):
    code: int
    codes: tuple
    flags: tuple
    decision: str


class TrimResult(NamedTuple):
    code: int
    calibration: Calibration
    conversions: int
    steps: list


MORE_SHRINK = "more"
LESS_SHRINK = "less"


def _flag(value, name):
    if isinstance(value, bool):
        return value
    if isinstance(value, numbers.Real) and value in (0, 1):
        return bool(value)
    raise ValueError(f"{name} {value!r} is not 0, 1 or a bool")


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    return float(value)


def _convert_references(convert, trim, t_ref, target_s):
    values = convert(trim)
    if not isinstance(values, (tuple, list)) or len(values) != 4:
        raise ValueError(f"convert({trim}) returned {values!r}, "
                         "not (Tref code, Tref over, 2Tref code, 2Tref over)")
    code_ref = _code(values[0], f"Tref code at trim {trim}")
    over_ref = _flag(values[1], f"Tref over at trim {trim}")
    code_double = _code(values[2], f"2Tref code at trim {trim}")
    over_double = _flag(values[3], f"2Tref over at trim {trim}")

    # Read a falling or saturated pair as too little shrink
    if over_ref or over_double or code_double <= code_ref:
        decision = MORE_SHRINK
    elif code_double - code_ref > t_ref / target_s:
        decision = MORE_SHRINK
    else:
        decision = LESS_SHRINK
    return TrimStep(trim, (code_ref, code_double), (over_ref, over_double), decision)


def _solved(step, t_ref):
    if any(step.flags):
        return None
    try:
        return solve(*step.codes, t_ref=t_ref)
    except ValueError:
        return None


def _describe(step, t_ref):
    code_ref, code_double = step.codes
    if any(step.flags):
        return (f"over is set (Tref code {code_ref}, over {int(step.flags[0])}, "
                f"2Tref code {code_double}, over {int(step.flags[1])})")
    if code_double <= code_ref:
        return (f"2Tref code {code_double} is not above Tref code {code_ref}, "
                "so the pulse stretches or the references are swapped")
    calibration = _solved(step, t_ref)
    if calibration is None:
        return f"Tref code {code_ref} and 2Tref code {code_double} cannot be solved"
    return (f"Tref code {code_ref} and 2Tref code {code_double} "
            f"give {calibration.resolution_s * 1e12:.3g} ps")


def search_trim(convert, t_ref=T_REF_S, target_s=RESOLUTION_TARGET_S, low=0, high=TRIM_MAX):
    """Find the trim code whose resolution is nearest the target.

    convert(code) sets trim[7:0] to code, converts both references and returns
    (Tref code, Tref over, 2Tref code, 2Tref over). Every step decides from the codes and
    flags alone. Over on either reference, or a 2Tref code not above the Tref code, asks
    for more shrink, and so does a code difference above Tref / target.

    The highest code is converted first, then the range is bisected for the lowest code
    that needs no more shrink. The search takes 1 + ceil(log2(high - low + 1)) conversions
    at most, exactly 9 over the full range of 256 codes. Of the two codes either side of
    the boundary, the one whose solved resolution is nearest the target is returned, and a
    code whose pair stretches or saturates is never returned.

    The die is left at the last code converted, which is not always the returned code, so
    the returned code must be written again before use.
    """
    if not callable(convert):
        raise ValueError(f"convert must be callable, not {convert!r}")
    t_ref = _seconds(t_ref, "Tref")
    target_s = _seconds(target_s, "target resolution")
    low = _code(low, "lowest trim code", TRIM_MAX)
    high = _code(high, "highest trim code", TRIM_MAX)
    if low > high:
        raise ValueError(f"lowest trim code {low} is above highest trim code {high}")

    steps = []
    seen = {}

    def convert_at(code):
        step = _convert_references(convert, code, t_ref, target_s)
        steps.append(step)
        seen[code] = step
        return step

    # Check the top of the range
    top = convert_at(high)
    if top.decision == MORE_SHRINK:
        raise TrimError(f"trim code {high} is the highest and still needs more shrink: "
                        f"{_describe(top, t_ref)}")

    # Bisect for the lowest code with enough shrink
    first, last = low, high
    while first < last:
        middle = (first + last) // 2
        if convert_at(middle).decision == MORE_SHRINK:
            first = middle + 1
        else:
            last = middle

    # Pick the nearer side
    candidates = []
    for code in (first - 1, first):
        calibration = _solved(seen[code], t_ref) if code in seen else None
        if calibration is not None:
            candidates.append((abs(calibration.resolution_s - target_s), code, calibration))
    if not candidates:
        raise TrimError(f"trim code {first} needs no more shrink but "
                        f"{_describe(seen[first], t_ref)}")
    _, code, calibration = min(candidates, key=lambda candidate: candidate[:2])

    # Check the window
    window_low, window_high = RESOLUTION_WINDOW_S
    resolution = calibration.resolution_s
    if not window_low <= resolution <= window_high:
        lowest = code == low and resolution > window_high
        where = "is the lowest and already gives" if lowest else "gives"
        raise TrimError(f"trim code {code} {where} {resolution * 1e12:.3g} ps "
                        f"({_describe(seen[code], t_ref)}), outside "
                        f"{window_low * 1e12:g} to {window_high * 1e12:g} ps")

    return TrimResult(code=code, calibration=calibration, conversions=len(steps), steps=steps)


def needs_search(calibration):
    """True when the resolution has left the guard band, so the trim must be searched again."""
    if not isinstance(calibration, Calibration):
        raise ValueError(f"expected a Calibration, got {calibration!r}")
    guard_low, guard_high = GUARD_BAND_S
    return not guard_low <= calibration.resolution_s <= guard_high


def interpolate_code(code_low, r_low_s, code_high, r_high_s, target_s=RESOLUTION_TARGET_S):
    """Trim code nearest the target on the straight line through two measured codes."""
    code_low = _code(code_low, "first trim code", TRIM_MAX)
    code_high = _code(code_high, "second trim code", TRIM_MAX)
    r_low = _finite(r_low_s, f"resolution at trim code {code_low}")
    r_high = _finite(r_high_s, f"resolution at trim code {code_high}")
    target_s = _seconds(target_s, "target resolution")
    if code_low == code_high:
        raise ValueError(f"both resolutions are given at trim code {code_low}")

    slope = (r_high - r_low) / (code_high - code_low)
    if not slope > 0:
        raise ValueError(f"resolution does not rise from {r_low * 1e12:.3g} ps at trim code "
                         f"{code_low} to {r_high * 1e12:.3g} ps at trim code {code_high}")

    # Clip before rounding, because a shallow slope can put the target far off the range
    position = code_low + (target_s - r_low) / slope
    position = min(max(position, -1.0), TRIM_MAX + 1.0)
    return min(max(math.floor(position + 0.5), 0), TRIM_MAX)
