#!/usr/bin/env python3
"""Late stop bench"""

import sys

from macro import FOLLOW_DELAY, ROOT, T_START, Case, conversion_time, corner, reads, report_cpu, run_all

sys.path.insert(0, str(ROOT))
from malrit.calibration import solve  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

# Two stops after the pulse has filled the loop, then a plain conversion. Each late stop comes
# while the macro still runs, so stopped is high at DONE and only the ring level can flag it.
LATE = [8e-9, 20e-9]
PLAIN = 0.6e-9

# The second reference, then intervals of a few gate delays, whose stop can come before
# fired has risen. They are judged against the line of the two references.
DOUBLE = 2 * PLAIN
SHORT = [0.05e-9, 0.15e-9, 0.3e-9]
INPUTS = LATE + [PLAIN, DOUBLE] + SHORT

# a code of large shrink, so that the plain conversion counts only a few passes
TRIM = 200


def late_case(process, vdd):
    """Every conversion in one deck, each started one clock after ready rises again."""
    # a late stop leaves the ring standing after one loop, so it counts as a short input
    stop_at = T_START + sum(conversion_time(0.0, process) + t for t in LATE)
    stop_at += sum(conversion_time(t, process) for t in INPUTS if t not in LATE)
    case = Case("late", [], [], reads=len(INPUTS), stop_at=stop_at, follow=INPUTS,
                follow_delay=FOLLOW_DELAY, trim=TRIM)
    case.extra_saves = ["v(start)", "v(stop)"]
    threshold = vdd / 2
    for read in range(1, len(INPUTS) + 1):
        case.extra_measures += [
            f"meas tran start_{read} when v(start)={threshold} rise={read}",
            f"meas tran stop_{read} when v(stop)={threshold} rise={read}",
        ]
    return case


def main():
    process, vdd, _, _ = corner()
    case = late_case(process, vdd)
    (_, text, _), = run_all([case], 1)
    results = reads(case, text, vdd)

    # check that each stop came at its interval and before its result was latched
    names = [f"{edge}_{read}" for read in range(1, len(INPUTS) + 1) for edge in ("start", "stop", "valid")]
    edges = parse_figures(text, names)
    for read, interval in enumerate(INPUTS, 1):
        start, stop, valid = (edges[f"{edge}_{read}"] for edge in ("start", "stop", "valid"))
        if abs(stop - start - interval) > 0.1e-9 or not stop < valid:
            raise SystemExit(f"error: conversion {read} had its stop {(stop - start) * 1e9:.3g} ns after "
                             f"the start and its valid {(valid - start) * 1e9:.3g} ns after it")
        print(f"conversion {read}: stop {interval * 1e9:.3g} ns after the start, "
              f"valid {(valid - start) * 1e9:.3g} ns after it", flush=True)

    errors = 0
    for (code, over), interval in zip(results, INPUTS):
        if interval in LATE + [PLAIN]:
            errors += over != (interval in LATE)
        label = f"{interval * 1e12:.0f}ps"
        print(f"code_t{label} = {code}")
        print(f"over_t{label} = {over}")
    print(f"over_errors = {errors}")

    # solve the line of the two references
    read = dict(zip(INPUTS, results))
    for interval in (PLAIN, DOUBLE):
        if read[interval][1]:
            raise SystemExit(f"error: the {interval * 1e9:.3g} ns reference read over high")
    try:
        line = solve(read[PLAIN][0], read[DOUBLE][0], PLAIN)
    except ValueError as error:
        raise SystemExit(f"error: no calibration from the references: {error}") from None
    print(f"reference_resolution_ps = {line.resolution_s * 1e12:.4g}")
    print(f"reference_offset_ps = {line.offset_s * 1e12:.4g}")

    # judge each short interval by the code that the offset leaves it
    excess = []
    for interval in SHORT:
        expected = max(0.0, (interval - line.offset_s) / line.resolution_s)
        excess.append(read[interval][0] - expected)
        print(f"short interval {interval * 1e9:.3g} ns: code {read[interval][0]}, {expected:.2f} on the line, "
              f"over {read[interval][1]}", flush=True)
    print(f"short_interval_excess_lsb = {max(excess):.3g}")
    print(f"short_interval_over_flags = {sum(read[interval][1] for interval in SHORT)}")
    report_cpu()


if __name__ == "__main__":
    main()
