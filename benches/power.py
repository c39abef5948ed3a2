#!/usr/bin/env python3
"""Power bench"""

import os
import sys

from pathlib import Path

from macro import (CLOCK_PERIOD, EDGE, EN_RISE, LOGIC, PULSE, ROOT, SOURCE_OHMS, STDCELL, T_START, TRIM_PINS,
                   Case, conversion, corner, find_trim, pwl, reads, report_cpu, run_all, spice, trim_sources)

sys.path.insert(0, str(ROOT))
from malrit.calibration import error_lsb, solve  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

PERIOD = 1e-6
FULL_SCALE = 2e-9

# The macro idles armed from the re-arm to the next start, and that state repeats every clock, so
# its current is averaged over a few clocks and stands for the rest of the period.
IDLE_SKIP = 5e-9
IDLE_WINDOW = 20e-9
# bit 0 rises every second pass; the loop is taken over this many of its rises
LOOP_RISES = 10


def period(name, vdd):
    """A full-scale conversion, its re-arm and a few armed clocks."""
    case = Case(name, [(T_START, PULSE)], [(T_START + FULL_SCALE, PULSE)],
                stop_at=T_START + PERIOD, stop_when="", idle_after=IDLE_SKIP + IDLE_WINDOW + 1e-9)
    case.extra_saves = ["i(vvdd)", "v(xdut.vddv)", "v(xdut.bit0)"]
    case.extra_measures = window_measures(vdd) + [
        f"meas tran rail_lowest min v(xdut.vddv) from={T_START:.6g} to=$&rearmed",
        f"meas tran bit0_first when v(xdut.bit0)={vdd / 2} rise=1",
        f"meas tran bit0_last when v(xdut.bit0)={vdd / 2} rise={LOOP_RISES + 1}",
    ]
    return case


def window_measures(vdd):
    """Charge from the start to the re-arm, and the armed current after it."""
    return [
        f"meas tran rearmed when v(ready)={vdd / 2} rise=2",
        f"meas tran charge integ i(vvdd) from={T_START:.6g} to=$&rearmed",
        f"let idle_from = rearmed + {IDLE_SKIP}",
        f"let idle_to = rearmed + {IDLE_SKIP + IDLE_WINDOW}",
        "meas tran idle_current avg i(vvdd) from=$&idle_from to=$&idle_to",
    ]


def period_power(figures, vdd):
    """Average power over one conversion period, in mW."""
    rest = T_START + PERIOD - figures["rearmed"]
    if rest <= 0:
        raise SystemExit(f"error: the macro re-armed {figures['rearmed'] * 1e9:.4g} ns into the run, "
                         "after the period ended")
    # supply currents flow out of the sources' positive nodes
    return -(figures["charge"] + figures["idle_current"] * rest) * vdd / PERIOD * 1e3


def logic_deck(vdd, header, netlist, passes, loop, stop_at, code):
    """Pulse latch and logic on kit transistors, with the core's bit 0 from a source."""
    edges = [(0.0, vdd)]
    for index in range(passes):
        # bit0_n rises on every second pass, as the TSPC's inverted output does
        level = 0.0 if index % 2 == 0 else vdd
        at = T_START + 0.5e-9 + index * loop
        edges += [(at, edges[-1][1]), (at + EDGE, level)]
    edges.append((stop_at, edges[-1][1]))
    bit0_n = " ".join(f"{t:.6g} {v:.6g}" for t, v in edges)
    measures = "\n".join(window_measures(vdd))
    pins = "\n".join(trim_sources(Case("logic", [], [], trim=code), vdd))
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
* the ring at rest, since its level reaches only a sampling flip-flop's data pin
vlevel level_src 0 0
rlevel level_src ring_level {SOURCE_OHMS}
{pins}

xpulse start stop arm fired stopped pulse_n vddv vss pulse_latch
xlogic clk rail_good fired stopped bit0_n ring_level {' '.join(TRIM_PINS)} arm ready valid latch_en over_d
+ code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8
+ {' '.join(f"sel_{bit}" for bit in range(19))} vddv vss malrit_logic

* the loads that the macro puts on these nets
cpulse pulse_n 0 10f
carm arm 0 15f

* Gear integration, because trapezoidal integration stopped with a time step too small at clk
* on a 117-pass conversion, at the 200 ps bound and at 100 ps alike
.option method=gear
.control
set num_threads=1
save i(vvdd) v(ready)
* 100 ps bound, because Gear at 200 ps also stopped at clk on a 125-pass conversion
tran 100p {stop_at:.6g} 0 100p
{measures}
rusage time
.endc
.end
"""


def run_logic(vdd, header, netlist, folder, passes, loop, stop_at, code):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "logic.sp"
    path.write_text(logic_deck(vdd, header, netlist, passes, loop, stop_at, code))
    text, cpu = spice("logic", path, folder)
    print(f"logic: {passes} passes of {loop * 1e9:.4g} ns, done in {cpu:.0f} CPU s", flush=True)
    return parse_figures(text, ["rearmed", "charge", "idle_current"])


def main():
    process, vdd, header, netlist = corner()
    jobs = int(os.environ.get("MALRIT_JOBS", "3"))
    cases = [period("macro", vdd), conversion("tref", 0.6e-9, process), conversion("tref2", 1.2e-9, process)]
    trim = find_trim()
    for case in cases:
        case.trim = trim
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/macro"))
    done = {case.name: (case, text) for case, text, _ in run_all(cases, jobs)}

    codes = {name: reads(case, text, vdd)[0][0] for name, (case, text) in done.items()}
    calibration = solve(codes["tref"], codes["tref2"])
    worst, _ = error_lsb(calibration, [codes["macro"]], [FULL_SCALE])
    macro = parse_figures(done["macro"][1], ["rearmed", "charge", "idle_current", "rail_lowest",
                                             "bit0_first", "bit0_last"])

    # the logic sees the passes and loop of the macro's own conversion
    loop = (macro["bit0_last"] - macro["bit0_first"]) / (2 * LOOP_RISES)
    logic = run_logic(vdd, header, netlist, folder / "logic", codes["macro"], loop,
                      macro["rearmed"] + IDLE_SKIP + IDLE_WINDOW + 20e-9, trim)

    analog = period_power(macro, vdd)
    logic_mw = period_power(logic, vdd)
    print(f"code_full_scale = {codes['macro']}")
    print(f"loop_ns = {loop * 1e9:.4g}")
    print(f"rearmed_ns = {(macro['rearmed'] - T_START) * 1e9:.4g}")
    print(f"code_error_lsb = {worst:.4g}")
    print(f"analog_mw = {analog:.4g}")
    print(f"logic_mw = {logic_mw:.4g}")
    print(f"power_mw = {analog + logic_mw:.4g}")
    print(f"rail_drop_pct = {100 * (vdd - macro['rail_lowest']) / vdd:.4g}")
    report_cpu()


if __name__ == "__main__":
    main()
