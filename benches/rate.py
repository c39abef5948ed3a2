#!/usr/bin/env python3
"""Rate bench"""

import os
import sys

from macro import PULSE, ROOT, T_START, Case, conversion, conversion_time, corner, reads, run_all

sys.path.insert(0, str(ROOT))
from malrit.calibration import error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures, rate_msps  # noqa: E402

FULL_SCALE = 2e-9
# a start within 50 ps of ready lost 2 codes at ss_cold, so the second start waits one clock
SECOND_START_DELAY = 5e-9


def main():
    process, vdd, _, _ = corner()

    # two full-scale conversions, the second one clock after ready rises again
    pair = Case("back_to_back", [(T_START, PULSE)], [(T_START + FULL_SCALE, PULSE)], reads=2,
                stop_at=T_START + 2 * conversion_time(FULL_SCALE, process), follow=FULL_SCALE,
                follow_delay=SECOND_START_DELAY)
    pair.extra_measures = [f"meas tran ready_again when v(ready)={vdd / 2} rise=2",
                           f"meas tran second_start when v(start)={vdd / 2} rise=2"]
    pair.extra_saves = ["v(start)"]
    cases = [pair, conversion("tref", 0.6e-9, process), conversion("tref2", 1.2e-9, process)]

    done = {case.name: (case, text) for case, text, _ in run_all(cases, int(os.environ.get("MALRIT_JOBS", "3")))}
    codes = {name: [code for code, _ in reads(case, text, vdd)] for name, (case, text) in done.items()}
    overs = sum(over for case, text in done.values() for _, over in reads(case, text, vdd))
    calibration = solve(codes["tref"][0], codes["tref2"][0])
    worst, _ = error_lsb(calibration, codes["back_to_back"], [FULL_SCALE, FULL_SCALE])
    edges = parse_figures(done["back_to_back"][1], ["ready_again", "second_start"])
    ready, second = edges["ready_again"], edges["second_start"]
    if not 0 < second - ready - SECOND_START_DELAY < 1e-9:
        raise SystemExit(f"error: the second start came {(second - ready) * 1e9:.3g} ns after ready, "
                         f"not {SECOND_START_DELAY * 1e9:.3g} ns")

    print(f"codes_full_scale = {codes['back_to_back'][0]}")
    print(f"code_second = {codes['back_to_back'][1]}")
    print(f"start_after_ready_ns = {(second - ready) * 1e9:.4g}")
    print(f"code_error_lsb = {worst:.4g}")
    print(f"over_flags = {overs}")
    print(f"rate_msps = {rate_msps(T_START, ready):.4g}")


if __name__ == "__main__":
    main()
