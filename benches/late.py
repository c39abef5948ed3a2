#!/usr/bin/env python3
"""Late stop bench"""

import sys

from macro import FOLLOW_DELAY, ROOT, T_START, Case, conversion_time, corner, reads, report_cpu, run_all

sys.path.insert(0, str(ROOT))
from malrit.measure import parse_figures  # noqa: E402

# Two stops after the pulse has filled the loop, then a plain conversion. Each late stop comes
# while the macro still runs, so stopped is high at DONE and only the ring level can flag it.
LATE = [8e-9, 20e-9]
PLAIN = 0.6e-9
INPUTS = LATE + [PLAIN]

# a code of large shrink, so that the plain conversion counts only a few passes
TRIM = 200


def late_case(process, vdd):
    """The three conversions in one deck, each started one clock after ready rises again."""
    # a late stop leaves the ring standing after one loop, so it counts as a short input
    stop_at = T_START + sum(conversion_time(0.0, process) + t for t in LATE) + conversion_time(PLAIN, process)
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
        late = interval in LATE
        errors += over != late
        label = f"{interval * 1e12:.0f}ps"
        print(f"code_t{label} = {code}")
        print(f"over_t{label} = {over}")
    print(f"over_errors = {errors}")
    report_cpu()


if __name__ == "__main__":
    main()
