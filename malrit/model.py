"""Model of errors and noise"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

CODE_MAX = 1023
STAGES = 64
TRIM_MAX = 255
TRIM_UNITS = 19
# binary units 0 to 3 take bits 0 to 3; units 4 to 18 are the thermometer of bits 4 to 7
TRIM_BINARY = 4


class TableError(ValueError):
    """A delay, noise or sensitivity table that is missing, short or garbled."""


@dataclass(frozen=True)
class Stage:
    """Delays of one ring stage at its own load, in seconds."""
    index: int
    cell: str
    tplh: float
    tphl: float


@dataclass(frozen=True)
class EdgeNoise:
    """Output noise at a stage's switching point and its two edge slews."""
    index: int
    sigma_v: float
    slew_rise: float
    slew_fall: float


@dataclass(frozen=True)
class Sensitivity:
    """Change of the pulse width over one pass for one device parameter step."""
    index: int
    device: str
    parameter: str
    step: float
    width_change: float
    sigma: float


# ---------------------------------------------------------------- shrink

def polarity(index):
    """+1 where the circulating pulse is high at the stage's output, else -1.

    NAND A drives node 0 and the ring rests with its even nodes low, so a circulating pulse is
    high at the even nodes. A stage with a high output pulse starts it with its rising delay
    and ends it with its falling delay, and the pulse loses tPLH - tPHL there.
    """
    return 1 if index % 2 == 0 else -1


def stage_shrink(stage):
    """Shrink that one stage adds to a pass: (-1)^i (tPLH - tPHL)."""
    return polarity(stage.index) * (stage.tplh - stage.tphl)


def check_ring(stages):
    """The stages of a whole ring, each index once, with an even number of inversions."""
    indices = sorted(stage.index for stage in stages)
    if not indices:
        raise TableError("no stages")
    if indices != list(range(len(indices))):
        raise TableError(f"stage indices are not 0 to {len(indices) - 1} each once")
    if len(indices) % 2:
        raise TableError(f"{len(indices)} stages: a ring of an odd count oscillates")
    for stage in stages:
        for name in ("tplh", "tphl"):
            value = getattr(stage, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise TableError(f"stage {stage.index} {name} {value!r} is not a positive delay")
    return sorted(stages, key=lambda stage: stage.index)


def shrink(stages):
    """Shrink per pass r = sum (-1)^i (tPLH,i - tPHL,i), in seconds."""
    return sum(stage_shrink(stage) for stage in check_ring(stages))


def loop_delay(stages):
    """Time for an edge to go round once: the mean of the rise and fall delays, summed."""
    return sum((stage.tplh + stage.tphl) / 2 for stage in check_ring(stages))


def shares(stages, groups):
    """Shrink of each named group of stage indices, in seconds."""
    by_index = {stage.index: stage for stage in check_ring(stages)}
    return {name: sum(stage_shrink(by_index[index]) for index in indices)
            for name, indices in groups.items()}


def phi(vdd, vtn):
    """The layout-independent factor of the first-order shrink, in 1/V."""
    if not 0 < vtn < vdd / 2:
        raise ValueError(f"VTN {vtn} V must lie between 0 and VDD/2 ({vdd / 2} V)")
    return 2 * vtn / (vdd - vtn) ** 2 + math.log((1.5 * vdd - 2 * vtn) / (0.5 * vdd)) / (vdd - vtn)


def first_order(beta, c, kp, kn, vdd, vtn):
    """First-order shrink of one gate beta times as wide as its neighbours, in seconds.

    dW = (beta - 1/beta) C (1/kP - 1/kN) phi, for a pulse that is high at the gate's input
    ("A CMOS Pulse-Shrinking Delay Element For Time Interval Measurement", section II).
    """
    return (beta - 1 / beta) * c * (1 / kp - 1 / kn) * phi(vdd, vtn)


# ---------------------------------------------------------------- trim

def trim_units_on(code):
    """Which of the 19 trim units a trim code switches on, as the control decodes it."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TRIM_MAX:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {TRIM_MAX}")
    binary = [bool(code >> bit & 1) for bit in range(TRIM_BINARY)]
    thermometer = [code >= 16 * (unit + 1) for unit in range(TRIM_UNITS - TRIM_BINARY)]
    return binary + thermometer


def trim_figures(r_low, r_high):
    """Mean trim step and the two ends of the range, from r at codes 0 and 255."""
    return {"trim_low": r_low, "trim_high": r_high, "trim_step": (r_high - r_low) / TRIM_MAX}


# ---------------------------------------------------------------- offset and transfer

def code_of(interval, r, offset):
    """Code of one interval, floor((T - To) / r): a pulse narrower than To dies within a pass."""
    if r <= 0:
        raise ValueError(f"shrink {r!r} must be positive for a code")
    if interval < offset:
        return 0
    # keep an interval that lies exactly on a step, to rounding, on that step
    return min(CODE_MAX, int(math.floor((interval - offset) / r + 1e-9)))


def shortest_counted(r, offset):
    """Shortest interval that reads a code above 0."""
    return offset + r


def transfer(intervals, r, offset):
    """Codes of a list of intervals."""
    return [code_of(interval, r, offset) for interval in intervals]


# ---------------------------------------------------------------- noise

def edge_jitter(noise):
    """Timing noise of the rising and falling output edge of one stage, sigma_v / slew.

    ngspice has no periodic noise analysis, so sigma_v is the stage's .noise at its switching
    point and every figure built on it is an estimate.
    """
    if noise.sigma_v < 0 or noise.slew_rise <= 0 or noise.slew_fall <= 0:
        raise TableError(f"stage {noise.index}: noise {noise.sigma_v} V and slews "
                         f"{noise.slew_rise}, {noise.slew_fall} V/s are not usable")
    return noise.sigma_v / noise.slew_rise, noise.sigma_v / noise.slew_fall


def pass_jitter(noises):
    """Width noise that one pass adds: both edges at every stage, independent, in seconds rms."""
    indices = sorted(noise.index for noise in noises)
    if indices != list(range(len(indices))) or not indices:
        raise TableError("noise rows are not one for each stage 0 to n-1")
    return math.sqrt(sum(rise ** 2 + fall ** 2 for rise, fall in map(edge_jitter, noises)))


def width_noise(per_pass, passes):
    """Width noise after a number of passes: it adds in power, so it grows as sqrt(N)."""
    if passes < 0:
        raise ValueError(f"pass count {passes} is negative")
    return per_pass * math.sqrt(passes)


def code_noise(per_pass, interval, r, offset):
    """rms code noise of one interval, in LSB."""
    if r <= 0:
        raise ValueError(f"shrink {r!r} must be positive for a code")
    # the counter stops at full scale, and so does the noise that it reads
    passes = max(0.0, min((interval - offset) / r, CODE_MAX))
    return width_noise(per_pass, passes) / r


# ---------------------------------------------------------------- mismatch

def mismatch_sigma(coefficient, w, l, m=1):
    """The kit's mismatch sigma of one device, A / sqrt(m W L / um^2), for delvto or factuo."""
    return coefficient / math.sqrt(m * w * l * 1e12)


def sigma_r(sensitivities):
    """Random part of the shrink, sqrt(sum (dW/dp sigma_p)^2), in seconds."""
    if not sensitivities:
        raise TableError("no sensitivities")
    total = 0.0
    for item in sensitivities:
        if item.step == 0:
            raise TableError(f"stage {item.index} {item.device} {item.parameter}: zero step")
        total += (item.width_change / item.step * item.sigma) ** 2
    return math.sqrt(total)


# ---------------------------------------------------------------- tables

def _read(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise TableError(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    return rows


def _number(path, row, column):
    raw = row.get(column)
    try:
        value = float(raw)
    except (TypeError, ValueError):
        raise TableError(f"{path}: {column} {raw!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: {column} {raw!r} is not finite")
    return value


def _index(path, row):
    value = _number(path, row, "stage")
    if value != int(value):
        raise TableError(f"{path}: stage {row['stage']!r} is not an integer")
    return int(value)


def read_stages(path):
    """Stage delays from a table with columns stage, cell, tplh_ps, tphl_ps."""
    rows = _read(path, ["stage", "cell", "tplh_ps", "tphl_ps"])
    stages = [Stage(_index(path, row), row["cell"], _number(path, row, "tplh_ps") * 1e-12,
                    _number(path, row, "tphl_ps") * 1e-12) for row in rows]
    try:
        return check_ring(stages)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


def read_noise(path):
    """Switching-point noise from a table with columns stage, sigma_v_uv, slew_rise_v_ns, slew_fall_v_ns."""
    rows = _read(path, ["stage", "sigma_v_uv", "slew_rise_v_ns", "slew_fall_v_ns"])
    noises = [EdgeNoise(_index(path, row), _number(path, row, "sigma_v_uv") * 1e-6,
                        _number(path, row, "slew_rise_v_ns") * 1e9,
                        _number(path, row, "slew_fall_v_ns") * 1e9) for row in rows]
    try:
        pass_jitter(noises)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    return sorted(noises, key=lambda noise: noise.index)


def write_table(path, header, rows, note):
    """A table of the model's inputs, with a line that names its generator."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
