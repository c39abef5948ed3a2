#!/usr/bin/env python3
"""Power bench"""

import os
import sys

from macro import ROOT, Case, conversion_time, corner, reads, run_all

sys.path.insert(0, str(ROOT))
from malrit.calibration import error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

T_START = 80e-9
PERIOD = 1e-6
FULL_SCALE = 2e-9
PULSE = 0.5e-9


def period(name, logic, vdd):
    """One whole 1 us conversion period with a full-scale input."""
    case = Case(name, [(T_START, PULSE), (T_START + PERIOD, PULSE)],
                [(T_START + FULL_SCALE, PULSE), (T_START + PERIOD + FULL_SCALE, PULSE)],
                stop_at=T_START + PERIOD + 5e-9, logic=logic, stop_when="")
    case.extra_saves = ["i(vvdd)", "v(xdut.vddv)"]
    case.extra_measures = [
        f"meas tran supply_current avg i(vvdd) from={T_START:.6g} to={T_START + PERIOD:.6g}",
        f"meas tran rail_lowest min v(xdut.vddv) from={T_START:.6g} to={T_START + PERIOD:.6g}",
    ]
    return case


def reference(name, interval, process):
    return Case(name, [(T_START, PULSE)], [(T_START + interval, PULSE)],
                stop_at=T_START + conversion_time(interval, process))


def main():
    process, vdd, _, _ = corner()
    cases = [period("whole", "transistors", vdd), period("cosim", "cosim", vdd),
             reference("tref", 0.6e-9, process), reference("tref2", 1.2e-9, process)]
    done = {case.name: (case, text) for case, text, _ in run_all(cases, int(os.environ.get("MALRIT_JOBS", "4")))}

    codes = {name: reads(case, text, vdd)[0][0] for name, (case, text) in done.items()}
    calibration = solve(codes["tref"], codes["tref2"])
    worst, _ = error_lsb(calibration, [codes["whole"], codes["cosim"]], [FULL_SCALE, FULL_SCALE])
    whole = parse_figures(done["whole"][1], ["supply_current", "rail_lowest"])
    cosim = parse_figures(done["cosim"][1], ["supply_current"])

    # supply current flows out of the source's positive node
    power = -whole["supply_current"] * vdd * 1e3
    logic = power + cosim["supply_current"] * vdd * 1e3
    print(f"code_full_scale = {codes['whole']}")
    print(f"code_error_lsb = {worst:.4g}")
    print(f"power_mw = {power:.4g}")
    print(f"logic_mw = {logic:.4g}")
    print(f"rail_drop_pct = {100 * (vdd - whole['rail_lowest']) / vdd:.4g}")


if __name__ == "__main__":
    main()
