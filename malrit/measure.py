"""Bench measurements"""

import math
import re

CODE_BITS = 10
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def _store(found, key, label, raw):
    """Keep one printed value under key, failing on a value that is not a finite number or
    that contradicts one printed before."""
    try:
        value = float(raw)
    except ValueError:
        raise ValueError(f"{label} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} is not finite: {raw!r}")
    if key in found and found[key] != value:
        raise ValueError(f"{label} printed twice, {found[key]} and {value}")
    found[key] = value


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
        _store(found, name, name, raw)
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


_PRINTED = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


def printed_parameters(text, vectors):
    """Read device parameters that ngspice's print wrote as `@device[parameter] = value`.

    vectors lists (device, parameter) pairs, and the result maps each pair to its value.
    A pair that is missing, printed twice with different values, or not a finite number
    raises ValueError, so that a device left out of a deck never passes as a match.
    """
    wanted = {(device.lower(), parameter.lower()) for device, parameter in vectors}
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line.strip())
        if not match:
            continue
        key = (match.group(1).lower(), match.group(2).lower())
        if key in wanted:
            _store(found, key, f"@{key[0]}[{key[1]}]", match.group(3))
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError(f"{len(missing)} device parameters missing from the log, first @{missing[0][0]}[{missing[0][1]}]")
    return found
