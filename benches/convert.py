#!/usr/bin/env python3
"""Convert bench"""

import os
import sys

from macro import PULSE, ROOT, T_START, Case, conversion, conversion_time, corner, reads, run_all

sys.path.insert(0, str(ROOT))
from malrit.calibration import code_steps, error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

# valid of the previous conversion falls within three clocks of the next start
VALID_FALL = 30e-9
INTERVALS = [0.6e-9, 0.7e-9, 0.9e-9, 1.1e-9, 1.2e-9, 2.0e-9]
CHECKED = [0.7e-9, 0.9e-9, 1.1e-9]
# an input that ends mid-way in an odd count at each process, from this bench's own line
ODD_INTERVAL = {"tt": 1.0e-9, "ss": 1.03e-9, "ff": 1.0e-9}




def main_cases(process):
    return [conversion(f"t{round(t * 1e12)}ps", t, process) for t in INTERVALS]


def odd_case(process):
    return conversion("odd", ODD_INTERVAL[process], process)


def sequence_cases(process):
    """Edge and sequence cases, each judged against a plain 0.9 ns conversion."""
    second = T_START + 250e-9
    held = Case("held_inputs", [(T_START, 500e-9)], [(T_START + 0.9e-9, 500e-9)],
                stop_at=T_START + 560e-9, stop_when="")
    held.extra_measures = [f"meas tran valid_low min v(valid) from=$&at_1 to={held.stop_at - 1e-9:.6g}"]
    return [
        conversion("plain", 0.9e-9, process),

        # start outlasting stop, and the reverse
        conversion("start_held", 0.9e-9, process, start_high=1.5e-9, stop_high=0.3e-9),
        conversion("stop_held", 0.9e-9, process, start_high=0.3e-9, stop_high=1.5e-9),

        # a start with no stop, a late stop while armed, then a good conversion
        Case("late_stop", [(T_START, PULSE), (second, PULSE)],
             [(T_START + 100e-9, PULSE), (second + 0.9e-9, PULSE)], reads=2,
             stop_at=second + conversion_time(0.9e-9, process), stop_after=second + VALID_FALL),

        # start and stop held high far beyond the next arming
        held,
    ]


def convert(process, vdd, jobs):
    cases = main_cases(process)
    done = run_all(cases + [odd_case(process)], jobs)
    codes, overs = [], 0
    for case, text, _ in done[:-1]:
        code, over = reads(case, text, vdd)[0]
        codes.append(code)
        overs += over
        print(f"code_{case.name} = {code}")
    odd_code, odd_over = reads(done[-1][0], done[-1][1], vdd)[0]
    overs += odd_over
    print(f"code_odd = {odd_code}")
    if odd_code % 2 == 0:
        raise SystemExit(f"error: the odd-count input gave the even code {odd_code}; choose it again")

    calibration = solve(codes[0], codes[4])
    checked = [codes[INTERVALS.index(t)] for t in CHECKED]
    worst, _ = error_lsb(calibration, checked, CHECKED)
    full_scale, _ = error_lsb(calibration, [codes[5]], [INTERVALS[5]])
    odd = [(code, t) for code, t in zip(codes, INTERVALS) if code % 2 and t not in (0.6e-9, 1.2e-9)]
    odd.append((odd_code, ODD_INTERVAL[process]))
    worst_odd, _ = error_lsb(calibration, [c for c, _ in odd], [t for _, t in odd])

    print(f"min_code_step = {min(code_steps(codes))}")
    print(f"error_lsb = {worst:.4g}")
    print(f"full_scale_error_lsb = {full_scale:.4g}")
    print(f"odd_count_error_lsb = {worst_odd:.4g}")
    print(f"over_flags = {overs}")
    print(f"calibrated_resolution_ps = {calibration.resolution_s * 1e12:.4g}")
    print(f"calibrated_offset_ns = {calibration.offset_s * 1e9:.4g}")


def sequence(process, vdd, jobs):
    done = {case.name: (case, text) for case, text, _ in run_all(sequence_cases(process), jobs)}

    def result(name, read=0):
        case, text = done[name]
        return reads(case, text, vdd)[read]

    reference, reference_over = result("plain")
    print(f"code_plain = {reference}")
    edge = max(abs(result(name)[0] - reference) for name in ("start_held", "stop_held"))
    (_, missing_over), (late_code, late_over) = result("late_stop", 0), result("late_stop", 1)
    held_code, held_over = result("held_inputs")
    valid_low = parse_figures(done["held_inputs"][1], ["valid_low"])["valid_low"]

    print(f"held_edge_code_error = {edge}")
    print(f"late_stop_code_error = {abs(late_code - reference)}")
    print(f"late_stop_flag_errors = {int(not missing_over) + late_over + reference_over}")
    print(f"held_inputs_code_error = {abs(held_code - reference)}")
    print(f"held_inputs_false_starts = {int(valid_low < vdd / 2) + held_over}")


def main():
    process, vdd, _, _ = corner()
    jobs = int(os.environ.get("MALRIT_JOBS", "3"))
    if sys.argv[1:] == ["--sequence"]:
        sequence(process, vdd, jobs)
    elif not sys.argv[1:]:
        convert(process, vdd, jobs)
    else:
        raise SystemExit("usage: convert.py [--sequence]")


if __name__ == "__main__":
    main()
