#!/usr/bin/env python3
"""Held-code bench over temperature"""

import os
import re
import sys
from pathlib import Path

from macro import ROOT, core_deck, corner, find_trim, report_cpu, spice

sys.path.insert(0, str(ROOT))
from malrit.measure import parse_figures  # noqa: E402

ENDS = {"cold": -40, "hot": 85}


def held_deck(header, netlist, temp, code):
    """The ring bench's core and stimulus at one temperature, at a fixed trim code."""
    bench = (ROOT / "benches/ring.sp").read_text()
    circuit = bench[:bench.index(".control")].splitlines()
    control = [
        f".param code={code}",
        ".control",
        "set num_threads=1",
        "save v(xcore.xring.n16) v(vddv)",
        "tran 20p 70n 0 20p",
        "let th = v(vddv)[0] / 2",
        "meas tran width_a trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2",
        "meas tran width_b trig v(xcore.xring.n16) val=$&th rise=8 targ v(xcore.xring.n16) val=$&th fall=8",
        "let held_ps = (width_a - width_b) / 6 * 1e12",
        "print held_ps",
        "rusage time",
        ".endc",
        ".end",
    ]
    # a .temp line after the header's replaces the corner's temperature
    text = "\n".join([circuit[0], f".temp {temp}", *circuit[1:], *control])
    return core_deck(header, netlist, text, f"* Malrit held code {code} at {temp} C")


def main():
    process, _, header, netlist = corner()
    if process != "tt":
        raise SystemExit("error: the held code is a typical-corner figure")

    # The header carries the corner's own temperature, and a later .temp line replaces it,
    # so the search runs at 27 C as the host's would at room temperature.
    text = Path(header).read_text()
    if not re.search(r"^\.temp 27\s*$", text, re.M):
        raise SystemExit("error: run at the tt corner's 27 C, where the code is found")
    code = find_trim()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/held")) / "held"
    folder.mkdir(parents=True, exist_ok=True)
    for name, temp in ENDS.items():
        path = folder / f"{name}.sp"
        path.write_text(held_deck(header, netlist, temp, code))
        log, cpu = spice(name, path, folder)
        resolution = parse_figures(log, ["held_ps"])["held_ps"]
        print(f"{name}: {resolution:.4g} ps at {temp} C, done in {cpu:.0f} CPU s", flush=True)
        print(f"resolution_{name}_ps = {resolution:.4g}")
    report_cpu()


if __name__ == "__main__":
    main()
