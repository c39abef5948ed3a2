#!/usr/bin/env python3
"""Rate bench"""

import sys

from macro import FOLLOW_DELAY, ROOT, chain, corner, find_trim, reads, report_cpu, run_all

sys.path.insert(0, str(ROOT))
from malrit.calibration import GUARD_BAND_S, error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures, rate_msps  # noqa: E402

FULL_SCALE = 2e-9
REFERENCES = [0.6e-9, 1.2e-9]


def main():
    process, vdd, _, _ = corner()

    # A full-scale conversion, then the two references, each one clock after ready rises
    # again. The references calibrate the full-scale code, so a re-arm that leaves
    # anything behind moves the line as well as the code.
    conversions = chain("chain", [FULL_SCALE] + REFERENCES, process)
    conversions.extra_measures = [f"meas tran first_start when v(start)={vdd / 2} rise=1",
                                  f"meas tran ready_again when v(ready)={vdd / 2} rise=2",
                                  f"meas tran second_start when v(start)={vdd / 2} rise=2"]
    conversions.extra_saves = ["v(start)"]

    # Convert at a code whose shrink is at most the guard band's low edge, because a part keeps
    # its code down to that edge without a new search, and its full-scale conversion is the longest
    band_low_ps = GUARD_BAND_S[0] * 1e12
    conversions.trim = find_trim(band_low_ps, at_most=True)

    (_, text, _), = run_all([conversions], 1)
    results = reads(conversions, text, vdd)
    (full_scale, _), (reference, _), (reference2, _) = results
    overs = sum(over for _, over in results)
    calibration = solve(reference, reference2)
    worst, _ = error_lsb(calibration, [full_scale], [FULL_SCALE])
    edges = parse_figures(text, ["first_start", "ready_again", "second_start"])
    ready, second = edges["ready_again"], edges["second_start"]
    if not 0 < second - ready - FOLLOW_DELAY < 1e-9:
        raise SystemExit(f"error: the second start came {(second - ready) * 1e9:.3g} ns after ready, "
                         f"not {FOLLOW_DELAY * 1e9:.3g} ns")

    print(f"codes_full_scale = {full_scale}")
    print(f"code_reference = {reference}")
    print(f"code_reference2 = {reference2}")
    print(f"start_after_ready_ns = {(second - ready) * 1e9:.4g}")
    print(f"guard_band_low_ps = {band_low_ps:.4g}")
    print(f"calibrated_resolution_ps = {calibration.resolution_s * 1e12:.4g}")
    print(f"calibrated_offset_ns = {calibration.offset_s * 1e9:.4g}")
    print(f"code_error_lsb = {worst:.4g}")
    print(f"over_flags = {overs}")
    print(f"rate_msps = {rate_msps(edges['first_start'], ready):.4g}")
    report_cpu()


if __name__ == "__main__":
    main()
