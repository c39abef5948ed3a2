#!/usr/bin/env python3
"""Convert bench"""

import os
import sys

from macro import (DEFAULT_TRIM, FOLLOW_DELAY, PULSE, ROOT, T_START, Case, chain, conversion, conversion_time,
                   corner, find_trim, pass_counts, reads, report_cpu, run_all)

sys.path.insert(0, str(ROOT))
from malrit.calibration import code_steps, error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

# valid of the previous conversion falls within three clocks of the next start
VALID_FALL = 30e-9
INTERVALS = [0.6e-9, 0.7e-9, 0.9e-9, 1.1e-9, 1.2e-9]
REFERENCES = [0.6e-9, 1.2e-9]
CHECKED = [0.7e-9, 0.9e-9, 1.1e-9]
# The power run converts full scale at tt and the rate run at ss, each against its own
# calibration, so this bench adds the full-scale input at ff only.
FULL_SCALE = {"ff": 2.0e-9}
# an input that ends mid-way in an odd count at each process, from this bench's own line
ODD_INTERVAL = {"tt": 1.0e-9, "ss": 1.03e-9, "ff": 1.0e-9}

# sequence cases judge logic only, so a short input keeps them cheap
SEQUENCE_INTERVAL = 0.5e-9
# a code of large shrink, so that each sequence case counts only a few passes
SEQUENCE_TRIM = 200
LATE_STOP = 100e-9
SECOND_START = 160e-9
HELD = 250e-9

# a host write 3 ns after the start, while ready is still high, moves the trim to a far code
NEW_TRIM = 255
TRIM_WRITE = 3e-9
# A second write, 20 ns after ready while the macro is armed and idle, goes to the default code,
# where Tref reads about four times the code of 255, and two Tref conversions follow it.
ARMED_WRITE = 20e-9
ARMED_TRIM = DEFAULT_TRIM
REFERENCE = 0.6e-9


def intervals(process):
    return INTERVALS + ([FULL_SCALE[process]] if process in FULL_SCALE else [])


# Tref once more at the end of the second chain, against the first chain's first conversion
REPEAT = 0.6e-9


def main_cases(process):
    """Two chains, and a full-scale deck where there is one, run side by side."""
    cases = [chain("first", INTERVALS[:3], process), chain("second", INTERVALS[3:] + [REPEAT], process)]

    # Convert full scale in a deck of its own, because its passes set the bench's wall time
    if process in FULL_SCALE:
        cases.append(chain("full_scale", [FULL_SCALE[process]], process))
    for case in cases:
        case.count_passes = True
    return cases


def odd_case(process):
    return conversion("odd", ODD_INTERVAL[process], process)


def sequence_cases(process, vdd):
    """Edge and sequence cases, each judged against a plain conversion of the same input."""
    interval = SEQUENCE_INTERVAL
    threshold = vdd / 2
    late, second = T_START + LATE_STOP, T_START + SECOND_START
    late_stop = Case("late_stop", [(T_START, PULSE), (second, PULSE)],
                     [(late, PULSE), (second + interval, PULSE)], reads=2,
                     stop_at=second + conversion_time(interval, process))
    late_stop.extra_measures = [
        f"meas tran rearmed when v(ready)={threshold} rise=2",
        f"meas tran armed_low min v(ready) from={late - 5e-9:.6g} to={second:.6g}",
    ]

    held = Case("held_inputs", [(T_START, HELD)], [(T_START + interval, HELD)],
                stop_at=T_START + interval + HELD + VALID_FALL, stop_when="")
    held.extra_measures = [
        f"meas tran rearmed when v(ready)={threshold} rise=2",
        f"meas tran valid_low min v(valid) from=$&valid_1 to={held.stop_at - 1e-9:.6g}",
    ]

    # A write during the first conversion, which the second must use, then a write while armed and
    # idle, which drops ready and must reach the third, the same code as the fourth. The second
    # write adds a rise of ready, so the third starts on the fourth rise.
    trim_change = chain("trim_change", [interval, interval, REFERENCE, REFERENCE], process)
    trim_change.trim = SEQUENCE_TRIM
    trim_change.trim_writes = [(1, FOLLOW_DELAY + TRIM_WRITE, NEW_TRIM), (3, ARMED_WRITE, ARMED_TRIM)]
    trim_change.follow_ready = [1, 2, 4, 5]
    trim_change.stop_at += ARMED_WRITE + 80e-9
    moved = next(bit for bit in range(8) if (NEW_TRIM ^ trim_change.trim) >> bit & 1)
    trim_change.extra_saves = [f"v(trim_{moved})", "v(start)"]
    trim_change.extra_measures = [
        f"meas tran first_start when v(start)={threshold} rise=1",
        f"meas tran trim_moved when v(trim_{moved})={threshold} cross=1",
        "meas tran ready_at_write find v(ready) at=$&trim_moved",
        f"meas tran rearmed when v(ready)={threshold} rise=2",
        f"meas tran trim_back when v(trim_{moved})={threshold} cross=2",
        "meas tran ready_at_write_back find v(ready) at=$&trim_back",
        f"meas tran ready_third when v(ready)={threshold} rise=3",
        f"meas tran ready_dropped when v(ready)={threshold} fall=3",
        f"meas tran ready_fourth when v(ready)={threshold} rise=4",
        f"meas tran third_start when v(start)={threshold} rise=3",
    ]
    plain_new = conversion("plain_new_trim", interval, process)
    plain_new.trim = NEW_TRIM
    cases = [
        conversion("plain", interval, process),

        # start outlasting stop, and the reverse
        conversion("start_held", interval, process, start_high=1.5e-9, stop_high=0.3e-9),
        conversion("stop_held", interval, process, start_high=0.3e-9, stop_high=1.5e-9),

        # a start with no stop, a late stop while armed, then a good conversion
        late_stop,

        # start and stop held high far beyond the next arming
        held,

        # a trim write during a conversion, then a conversion at the new code
        trim_change,
        plain_new,
    ]
    for case in cases:
        if case is not plain_new:
            case.trim = SEQUENCE_TRIM
    return cases


def odd_count(process, vdd, codes, overs, trim):
    """Conversions that end on an odd count, with one extra deck if none of the others does."""
    odd = [(value, t) for value, t in zip(codes, intervals(process)) if value % 2 and t not in REFERENCES]
    if odd:
        return odd, overs
    print("no conversion ended on an odd count; running the odd-count input", flush=True)
    case = odd_case(process)
    case.trim = trim
    (_, text, _), = run_all([case], 1)
    odd_code, over = reads(case, text, vdd)[0]
    print(f"code_odd = {odd_code}")
    if odd_code % 2 == 0:
        raise SystemExit(f"error: no conversion ended on an odd count, and the odd-count input gave {odd_code}")
    return [(odd_code, ODD_INTERVAL[process])], overs + over


def convert(process, vdd, jobs):
    trim = find_trim()
    cases = main_cases(process)
    for case in cases:
        case.trim = trim
    done = {case.name: (case, text) for case, text, _ in run_all(cases, jobs)}

    # Gather the conversions in input order, with the repeated Tref last
    results, passes = [], []
    for case, text in done.values():
        results.append(reads(case, text, vdd))
        passes.append(pass_counts(case, text, vdd))
    results = results[0] + results[1][:-1] + sum(results[2:], []) + results[1][-1:]
    passes = passes[0] + passes[1][:-1] + sum(passes[2:], []) + passes[1][-1:]
    codes = [value for value, _ in results]
    overs = sum(over for _, over in results)
    repeated = codes.pop()
    for value, t, count in zip(codes, intervals(process), passes):
        print(f"code_t{round(t * 1e12)}ps = {value}")
        print(f"rises_t{round(t * 1e12)}ps = {count}")
    print(f"code_t{round(REPEAT * 1e12)}ps_chained = {repeated}")
    print(f"rises_t{round(REPEAT * 1e12)}ps_chained = {passes[-1]}")

    # the code counts every pass but the last, which dies in the ring or at the TSPC
    for value, count in zip(codes + [repeated], passes):
        print(f"pass_count_error = {count - value}")
    print(f"repeat_code_error = {abs(repeated - codes[INTERVALS.index(REPEAT)])}")
    odd, overs = odd_count(process, vdd, codes, overs, trim)

    calibration = solve(codes[INTERVALS.index(REFERENCES[0])], codes[INTERVALS.index(REFERENCES[1])])
    checked = [codes[INTERVALS.index(t)] for t in CHECKED]
    worst, _ = error_lsb(calibration, checked, CHECKED)
    worst_odd, _ = error_lsb(calibration, [c for c, _ in odd], [t for _, t in odd])
    if process in FULL_SCALE:
        full_scale, _ = error_lsb(calibration, [codes[len(INTERVALS)]], [FULL_SCALE[process]])
        print(f"full_scale_error_lsb = {full_scale:.4g}")

    print(f"odd_count_inputs_ns = {' '.join(f'{t * 1e9:.3g}' for _, t in odd)}")
    print(f"min_code_step = {min(code_steps(codes))}")
    print(f"error_lsb = {worst:.4g}")
    print(f"odd_count_error_lsb = {worst_odd:.4g}")
    print(f"over_flags = {overs}")
    print(f"calibrated_resolution_ps = {calibration.resolution_s * 1e12:.4g}")
    print(f"calibrated_offset_ns = {calibration.offset_s * 1e9:.4g}")


def sequence(process, vdd, jobs):
    done = {case.name: (case, text) for case, text, _ in run_all(sequence_cases(process, vdd), jobs)}

    def result(name, read=0):
        case, text = done[name]
        return reads(case, text, vdd)[read]

    reference, reference_over = result("plain")
    print(f"code_plain = {reference}")
    edge = max(abs(result(name)[0] - reference) for name in ("start_held", "stop_held"))
    (_, missing_over), (late_code, late_over) = result("late_stop", 0), result("late_stop", 1)
    held_code, held_over = result("held_inputs")

    # check that each case tested what it claims
    late = parse_figures(done["late_stop"][1], ["rearmed", "armed_low"])
    if late["rearmed"] > T_START + LATE_STOP or late["armed_low"] < vdd / 2:
        raise SystemExit("error: the late stop did not come while the macro was armed and idle")
    held = parse_figures(done["held_inputs"][1], ["rearmed", "valid_low"])
    if held["rearmed"] > T_START + HELD - 10e-9:
        raise SystemExit("error: the held inputs fell before the macro was armed again")

    print(f"held_edge_code_error = {edge}")
    print(f"late_stop_code_error = {abs(late_code - reference)}")
    print(f"late_stop_flag_errors = {int(not missing_over) + late_over + reference_over}")
    print(f"held_inputs_code_error = {abs(held_code - reference)}")
    print(f"held_inputs_false_starts = {int(held['valid_low'] < vdd / 2) + held_over}")

    # check that the trim moved during the first conversion, before its result was latched
    written = parse_figures(done["trim_change"][1], [
        "first_start", "trim_moved", "ready_at_write", "valid_1", "rearmed", "trim_back", "ready_at_write_back",
        "ready_third", "ready_dropped", "ready_fourth", "third_start"])
    if not written["first_start"] < written["trim_moved"] < written["valid_1"] < written["rearmed"]:
        raise SystemExit("error: the trim write did not come during the first conversion")

    # check that the write back came while armed and idle, and dropped ready before the third start
    if not (written["ready_third"] < written["trim_back"] < written["ready_dropped"] < written["ready_fourth"]
            < written["third_start"]) or written["ready_at_write_back"] < vdd / 2:
        raise SystemExit("error: the write back did not come while the macro was armed, "
                         "or ready did not fall and rise again before the third start")
    (before_code, before_over), (after_code, after_over), (armed_code, armed_over), (plain_code, plain_over) = (
        result("trim_change", read) for read in range(4))
    new_code, new_over = result("plain_new_trim")
    print(f"code_trim_write_first = {before_code}")
    print(f"code_trim_write_second = {after_code}")
    print(f"code_trim_write_armed = {armed_code}")
    print(f"code_trim_write_armed_plain = {plain_code}")
    print(f"code_plain_new_trim = {new_code}")
    print(f"trim_write_after_start_ns = {(written['trim_moved'] - written['first_start']) * 1e9:.3g}")
    print(f"ready_at_trim_write_v = {written['ready_at_write']:.3g}")
    print(f"armed_write_to_ready_fall_ns = {(written['ready_dropped'] - written['trim_back']) * 1e9:.3g}")
    print(f"armed_write_to_ready_ns = {(written['ready_fourth'] - written['trim_back']) * 1e9:.3g}")
    print(f"trim_change_code_error = {abs(before_code - reference) + abs(after_code - new_code)}")
    print(f"trim_armed_code_error = {abs(armed_code - plain_code)}")
    print(f"trim_change_flags = {before_over + after_over + armed_over + plain_over + new_over}")


def main():
    process, vdd, _, _ = corner()
    jobs = int(os.environ.get("MALRIT_JOBS", "3"))
    if sys.argv[1:] == ["--sequence"]:
        sequence(process, vdd, jobs)
    elif not sys.argv[1:]:
        convert(process, vdd, jobs)
    else:
        raise SystemExit("usage: convert.py [--sequence]")
    report_cpu()


if __name__ == "__main__":
    main()
