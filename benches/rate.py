#!/usr/bin/env python3
"""Rate bench"""

import sys

from macro import FOLLOW_DELAY, ROOT, chain, corner, reads, report_cpu, run_all, trim_search

sys.path.insert(0, str(ROOT))
from malrit.calibration import GUARD_BAND_S, TRIM_MAX, error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures, rate_msps  # noqa: E402

FULL_SCALE = 2e-9
REFERENCES = [0.6e-9, 1.2e-9]


def ring_points(found):
    """Shrink of every code that the ring search simulated, by code."""
    points = {0: found["trim_low_ps"], TRIM_MAX: found["trim_high_ps"]}
    for step in ("first", "second"):
        points[int(round(found[f"trim_{step}_code"]))] = found[f"resolution_{step}_ps"]
    return dict(sorted(points.items()))


def edge_code(points, offset_ps, limit_ps):
    """Highest code whose shrink, interpolated between the simulated codes and raised by the
    offset, is at most the limit."""
    codes = sorted(points)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != TRIM_MAX:
        raise ValueError(f"the ring search must give codes 0 and {TRIM_MAX}, got {codes}")
    for low, high in zip(codes, codes[1:]):
        if not points[high] > points[low]:
            raise ValueError(f"shrink does not rise from code {low} to {high}")
    best = None
    for code in range(TRIM_MAX + 1):
        high = next(point for point in codes if point >= code)
        low = max(point for point in codes if point <= code)
        shrink = points[low] if high == low else \
            points[low] + (points[high] - points[low]) * (code - low) / (high - low)
        if shrink + offset_ps <= limit_ps:
            best = code
    if best is None:
        raise ValueError(f"no code gives at most {limit_ps:g} ps with an offset of {offset_ps:g} ps")
    return best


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

    # Convert where the calibrated r sits at the guard band's low edge, because a part keeps its
    # code down to that edge without a new search, and its full-scale conversion is the longest.
    # The macro's references give about 1 to 1.6 ps more than the ring bench's r at the same
    # code at ss_cold, so the references are converted once at the ring's code for the edge, and
    # the code is moved by that difference along the ring search's own points.
    band_low_ps = GUARD_BAND_S[0] * 1e12
    found = trim_search(band_low_ps)
    ring_code = int(round(found["trim_code"]))
    calibration = chain("calibration", REFERENCES, process)
    calibration.trim = ring_code
    (_, text, _), = run_all([calibration], 1)
    (low, low_over), (high, high_over) = reads(calibration, text, vdd)
    if low_over or high_over:
        raise SystemExit(f"error: a reference read over high at code {ring_code}")
    offset_ps = solve(low, high).resolution_s * 1e12 - found["resolution_ps"]
    conversions.trim = edge_code(ring_points(found), offset_ps, band_low_ps)
    print(f"references at code {ring_code}: {low} and {high}, {offset_ps:+.3g} ps against the ring; "
          f"converting at code {conversions.trim}", flush=True)
    print(f"ring_offset_ps = {offset_ps:.4g}")
    print(f"rate_trim_code = {conversions.trim}")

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
