#!/usr/bin/env python3
"""Power bench"""

import os
import sys

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from macro import (CLOCK_PERIOD, DEFAULT_TRIM, EDGE, EN_RISE, LOGIC, PULSE, ROOT, SOURCE_OHMS, STDCELL, T_START,
                   TRIM_PINS, Case, conversion, corner, pwl, reads, report_cpu, run_all, spice)

sys.path.insert(0, str(ROOT))
from malrit.calibration import error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

PERIOD = 1e-6
FULL_SCALE = 2e-9

# passes of a 2 ns input and loop delay at tt, from the convert and ring benches
PASSES_TT = 158
LOOP_TT = 4.2e-9


def period(name, logic, vdd):
    """One whole 1 us conversion period with a full-scale input, ending where the next one starts."""
    case = Case(name, [(T_START, PULSE)], [(T_START + FULL_SCALE, PULSE)],
                stop_at=T_START + PERIOD, logic=logic, stop_when="")
    case.extra_saves = ["i(vvdd)", "v(xdut.vddv)"]
    case.extra_measures = [
        f"meas tran supply_current avg i(vvdd) from={T_START:.6g} to={T_START + PERIOD:.6g}",
        f"meas tran rail_lowest min v(xdut.vddv) from={T_START:.6g} to={T_START + PERIOD:.6g}",
    ]
    return case


def logic_deck(vdd, header, netlist, passes, loop):
    """Pulse latch and logic on kit transistors, with the core's bit 0 from a source."""
    stop_at = T_START + PERIOD
    edges = [(0.0, vdd)]
    for index in range(passes):
        # bit0_n rises on every second pass, as the TSPC's inverted output does
        level = 0.0 if index % 2 == 0 else vdd
        at = T_START + 0.5e-9 + index * loop
        edges += [(at, edges[-1][1]), (at + EDGE, level)]
    edges.append((stop_at, edges[-1][1]))
    bit0_n = " ".join(f"{t:.6g} {v:.6g}" for t, v in edges)
    trim = "\n".join(f"v{pin} {pin}_src 0 {vdd if DEFAULT_TRIM >> bit & 1 else 0}\n"
                     f"r{pin} {pin}_src {pin} {SOURCE_OHMS}" for bit, pin in enumerate(TRIM_PINS))
    return f"""* Malrit logic power at tt
.include {header}
.include {netlist}
.include {STDCELL.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}
.include {LOGIC['transistors']}

* supply and inputs through 50 ohm
vvdd vddv 0 {vdd}
vvss vss 0 0
vgood good_src 0 pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + EDGE:.6g} {vdd})
rgood good_src rail_good {SOURCE_OHMS}
vclk clk_src 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE:.6g} {CLOCK_PERIOD:.6g})
rclk clk_src clk {SOURCE_OHMS}
vstart start_src 0 pwl({pwl([(T_START, PULSE)], vdd, stop_at)})
rstart start_src start {SOURCE_OHMS}
vstop stop_src 0 pwl({pwl([(T_START + FULL_SCALE, PULSE)], vdd, stop_at)})
rstop stop_src stop {SOURCE_OHMS}
vbit bit_src 0 pwl({bit0_n})
rbit bit_src bit0_n {SOURCE_OHMS}
{trim}

xpulse start stop arm fired stopped pulse_n vddv vss pulse_latch
xlogic clk rail_good fired stopped bit0_n {' '.join(TRIM_PINS)} arm ready valid latch_en over_d
+ code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8
+ {' '.join(f"sel_{bit}" for bit in range(19))} vddv vss malrit_logic

* the loads that the macro puts on these nets
cpulse pulse_n 0 10f
carm arm 0 15f
.control
set num_threads=1
save i(vvdd)
tran 50p {stop_at:.6g} 0 50p
meas tran logic_current avg i(vvdd) from={T_START:.6g} to={T_START + PERIOD:.6g}
rusage time
.endc
.end
"""


def run_logic(vdd, header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "logic.sp"
    path.write_text(logic_deck(vdd, header, netlist, PASSES_TT, LOOP_TT))
    text, cpu = spice("logic", path, folder)
    print(f"logic: done in {cpu:.0f} CPU s", flush=True)
    return parse_figures(text, ["logic_current"])["logic_current"]



def main():
    process, vdd, header, netlist = corner()
    if process != "tt":
        raise SystemExit("error: the logic run's pass count and loop are set for tt")
    cases = [period("macro", "cosim", vdd),
             conversion("tref", 0.6e-9, process), conversion("tref2", 1.2e-9, process)]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/macro"))
    with ThreadPoolExecutor(1) as pool:
        logic_run = pool.submit(run_logic, vdd, header, netlist, folder / "logic")
        done = {case.name: (case, text) for case, text, _ in run_all(cases, int(os.environ.get("MALRIT_JOBS", "3")))}
        logic_current = logic_run.result()

    codes = {name: reads(case, text, vdd)[0][0] for name, (case, text) in done.items()}
    calibration = solve(codes["tref"], codes["tref2"])
    worst, _ = error_lsb(calibration, [codes["macro"]], [FULL_SCALE])
    macro = parse_figures(done["macro"][1], ["supply_current", "rail_lowest"])

    # supply currents flow out of the sources' positive nodes
    analog = -macro["supply_current"] * vdd * 1e3
    logic = -logic_current * vdd * 1e3
    print(f"code_full_scale = {codes['macro']}")
    print(f"code_error_lsb = {worst:.4g}")
    print(f"analog_mw = {analog:.4g}")
    print(f"logic_mw = {logic:.4g}")
    print(f"power_mw = {analog + logic:.4g}")
    print(f"rail_drop_pct = {100 * (vdd - macro['rail_lowest']) / vdd:.4g}")
    report_cpu()


if __name__ == "__main__":
    main()
