"""Two-point calibration"""

import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

CODE_MAX = 1023
T_REF_S = 0.6e-9


def _code(value, name="code"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} {value!r} is not an integer")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} {value!r} is not an integer")
    code = int(value)
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"{name} {code} is outside 0 to {CODE_MAX}")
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
