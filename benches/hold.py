#!/usr/bin/env python3
"""Hold bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from macro import (DEFAULT_TRIM, EDGE, LOGIC, LOOP_MAX, ROOT, SHRINK_MIN, SOURCE_OHMS, STDCELL, TRIM_PINS, corner,
                   report_cpu, spice)

sys.path.insert(0, str(ROOT))
from malrit.measure import code_from_levels, parse_figures  # noqa: E402

ARM = 5e-9
# one clock edge, before the arming, loads the trim latch
TRIM_LOAD = 1e-9
# the count only shows whether the TSPC kept its state, so a short input will do
INTERVAL = 0.5e-9
PULSE = 0.5e-9
WAITS = {"long": 20e-6, "short": 20e-9}
# bit 0 must rest this long before the read, or the count was still running
QUIET = 20e-9


def read_after(process):
    """Time from the start until every pass has been counted, with margin."""
    passes = INTERVAL / SHRINK_MIN[process] + 4
    return passes * LOOP_MAX[process] + 40e-9


def deck(name, wait, process, vdd, header, netlist):
    """Pulse latch, core and counter armed for a wait, then one conversion."""
    start = ARM + wait
    stop_at = start + read_after(process)
    bits = ["bit0"] + [f"code_hi_{bit}" for bit in range(9)]
    selects = [f"sel_{bit}" for bit in range(19)]
    lines = [
        f"* Malrit hold after a {name} wait",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}",
        f".include {ROOT}/cells/ring.spice",
        f".include {ROOT}/cells/core.spice",
        f".include {LOGIC['cosim']}",
        "",
        "* The arming is driven here and the logic is held in OFF, so the counter and the TSPC",
        "* see what they see in ARMED: reset through fired, and a resting ring tap. One clock",
        "* pulse loads the trim latch, and the clock is then held low.",
        f"vvdd vddv 0 {vdd}",
        "vvss vss 0 0",
        f"varm arm_src 0 pwl(0 0 {ARM:.6g} 0 {ARM + EDGE:.6g} {vdd})",
        f"rarm arm_src arm {SOURCE_OHMS}",
        f"vstart start_src 0 pwl(0 0 {start:.6g} 0 {start + EDGE:.6g} {vdd} {start + EDGE + PULSE:.6g} {vdd}"
        f" {start + 2 * EDGE + PULSE:.6g} 0)",
        f"rstart start_src start {SOURCE_OHMS}",
        f"vstop stop_src 0 pwl(0 0 {start + INTERVAL:.6g} 0 {start + INTERVAL + EDGE:.6g} {vdd}"
        f" {start + INTERVAL + EDGE + PULSE:.6g} {vdd} {start + INTERVAL + 2 * EDGE + PULSE:.6g} 0)",
        f"rstop stop_src stop {SOURCE_OHMS}",
        f"vclk clk_src 0 pwl(0 0 {TRIM_LOAD:.6g} 0 {TRIM_LOAD + EDGE:.6g} {vdd} {TRIM_LOAD + 1e-9:.6g} {vdd}"
        f" {TRIM_LOAD + 1e-9 + EDGE:.6g} 0)",
        f"rclk clk_src clk {SOURCE_OHMS}",
        "vgood rail_good 0 0",
    ]
    for bit, pin in enumerate(TRIM_PINS):
        lines += [f"v{pin} {pin}_src 0 {vdd if DEFAULT_TRIM >> bit & 1 else 0}",
                  f"r{pin} {pin}_src {pin} {SOURCE_OHMS}"]
    lines += [
        "",
        "xpulse start stop arm fired stopped pulse_n vddv vss pulse_latch",
        "xcore pulse_n arm fired bit0 bit0_n " + " ".join(selects) + " vddv vss core",
        "xlogic clk rail_good fired stopped bit0_n " + " ".join(TRIM_PINS) + " logic_arm ready valid latch_en over_d",
        "+ " + " ".join(bits[1:]) + " " + " ".join(selects) + " vddv vss malrit_logic",
        "",
        "* solve with KLU, because Sparse 1.3 factors slowly once the trim selects tie the logic to the ring",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({bit})" for bit in bits),
        # a long step bound is enough here, since both waits use the same one
        f"tran 1n {stop_at:.6g} 0 1n",
    ]
    lines += [f"meas tran level_{bit} find v({bit}) at={stop_at - 1e-9:.6g}" for bit in bits]
    lines.append(f"meas tran tail_swing pp v(bit0) from={stop_at - QUIET:.6g} to={stop_at:.6g}")
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def run(name, process, vdd, header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text, bits = deck(name, WAITS[name], process, vdd, header, netlist)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_text, cpu = spice(name, path, folder)
    print(f"{name}: done in {cpu:.0f} CPU s", flush=True)
    levels = parse_figures(log_text, [f"level_{bit}" for bit in bits] + ["tail_swing"])
    if levels["tail_swing"] > vdd / 2:
        raise SystemExit(f"error: the {name} run still counted {QUIET * 1e9:.0f} ns before its read")
    return code_from_levels([levels[f"level_{bit}"] for bit in bits], vdd)


def main():
    process, vdd, header, netlist = corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/hold"))
    with ThreadPoolExecutor(2) as pool:
        codes = dict(zip(WAITS, pool.map(lambda name: run(name, process, vdd, header, netlist, folder / name), WAITS)))
    print(f"code_long = {codes['long']}")
    print(f"code_short = {codes['short']}")
    print(f"hold_code_error = {abs(codes['long'] - codes['short'])}")
    report_cpu()


if __name__ == "__main__":
    main()
