#!/usr/bin/env python3
"""Rate bench"""

import os
import sys

from macro import PULSE, ROOT, T_START, Case, conversion, conversion_time, corner, reads, run_all

sys.path.insert(0, str(ROOT))
from malrit.calibration import error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures, rate_msps  # noqa: E402

PERIOD = 1e-6
FULL_SCALE = 2e-9



def main():
    process, vdd, _, _ = corner()

    # two full-scale conversions, the second at the next 1 us slot; the run ends at the
    # second valid, once the first one has fallen
    second = T_START + PERIOD
    pair = Case("back_to_back", [(T_START, PULSE), (second, PULSE)],
                [(T_START + FULL_SCALE, PULSE), (second + FULL_SCALE, PULSE)], reads=2,
                stop_at=second + conversion_time(FULL_SCALE, process), stop_after=second + 30e-9)
    pair.extra_measures = [f"meas tran ready_again when v(ready)={vdd / 2} rise=2"]
    cases = [pair, conversion("tref", 0.6e-9, process), conversion("tref2", 1.2e-9, process)]

    done = {case.name: (case, text) for case, text, _ in run_all(cases, int(os.environ.get("MALRIT_JOBS", "3")))}
    codes = {name: [code for code, _ in reads(case, text, vdd)] for name, (case, text) in done.items()}
    overs = sum(over for case, text in done.values() for _, over in reads(case, text, vdd))
    calibration = solve(codes["tref"][0], codes["tref2"][0])
    worst, _ = error_lsb(calibration, codes["back_to_back"], [FULL_SCALE, FULL_SCALE])
    ready = parse_figures(done["back_to_back"][1], ["ready_again"])["ready_again"]

    print(f"codes_full_scale = {codes['back_to_back'][0]}")
    print(f"code_error_lsb = {worst:.4g}")
    print(f"over_flags = {overs}")
    print(f"rate_msps = {rate_msps(T_START, ready):.4g}")


if __name__ == "__main__":
    main()
