"""Bench measurements"""

import math
import re

CODE_BITS = 10
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def parse_figures(text, names):
    """Read `name = value` lines from an ngspice log and return the named values.

    A name that is missing, printed twice with different values, or not a finite
    number raises ValueError, because a failed measure must never pass as a value.
    """
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ValueError(f"{name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")
    return found


def logic_level(volts, vdd):
    """Return 0 or 1 for an output voltage, or raise if it sits between the rails."""
    if not (isinstance(vdd, (int, float)) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive voltage")
    if volts <= 0.1 * vdd:
        return 0
    if volts >= 0.9 * vdd:
        return 1
    raise ValueError(f"output at {volts:.3f} V is neither low nor high at {vdd} V")


def code_from_levels(levels, vdd):
    """Assemble the code from the voltages of code_0 (first) to code_9."""
    levels = list(levels)
    if len(levels) != CODE_BITS:
        raise ValueError(f"expected {CODE_BITS} code bits, got {len(levels)}")
    return sum(logic_level(volts, vdd) << bit for bit, volts in enumerate(levels))


def rate_msps(start_s, ready_s):
    """Conversion rate from one start edge to the next `ready`."""
    period = ready_s - start_s
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"ready at {ready_s} s does not follow the start at {start_s} s")
    return 1e-6 / period
