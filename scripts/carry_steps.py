#!/usr/bin/env python3
"""Trim steps at the carries"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from macro import core_deck, spice  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

PROCESS, VDD, TEMP = "ss", 1.08, 85
LIMIT_PS = 2.0
JOBS = 2
CARRIES = range(1, 16)
# The slowest loop is 6.35 ns at this corner, so the eighth pass ends near 64 ns.
TSTOP_NS = 75

CONTROL = """.control
set num_threads=1
save v(xcore.xring.n16) v(vddv)
tran 20p {tstop}n 0 20p

* Preset every measure so that a failed one is caught
let th = v(vddv)[0] / 2
let width_a = -1e30
let width_b = -1e30
let arrival_a = -1e30
let arrival_b = -1e30

* Measure passes 2 to 8 as the ring bench does
meas tran width_a trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran width_b trig v(xcore.xring.n16) val=$&th rise=8 targ v(xcore.xring.n16) val=$&th fall=8
meas tran arrival_a when v(xcore.xring.n16)=$&th rise=2
meas tran arrival_b when v(xcore.xring.n16)=$&th rise=8
let failed = (width_a lt -1e29) + (width_b lt -1e29) + (arrival_a lt -1e29) + (arrival_b lt -1e29)
if failed gt 0
  echo "error: $&failed measurements failed"
  quit 1
end

* Report the figures
let resolution_ps = (width_a - width_b) / 6 * 1e12
let loop_ns = (arrival_b - arrival_a) / 6 * 1e9
echo "resolution_ps = $&resolution_ps"
echo "loop_ns = $&loop_ns"
.endc
.end
"""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def deck_text(code):
    """The ring bench's circuit at one fixed code, with its own control block."""
    bench = (ROOT / "benches/ring.sp").read_text()
    circuit, found, _ = bench.partition("\n.control\n")
    if not found or not re.search(r"^\.param code=0$", circuit, re.M):
        raise SystemExit("error: benches/ring.sp has no '.param code=0' line ahead of its control block")
    circuit = re.sub(r"^\.param code=0$", f".param code={code}", circuit, flags=re.M)
    title = f"* Carry steps: r at code {code}, {PROCESS} {VDD} V {TEMP} C"
    return "\n".join([title, *circuit.splitlines()[1:], CONTROL.format(tstop=TSTOP_NS)])


def run(code, out, header, netlist):
    folder = out / f"code_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / "carry.sp"
    deck.write_text(core_deck(header, netlist, deck_text(code)))
    print(f"carry_steps: code {code} started", flush=True)
    try:
        log, cpu = spice("carry", deck, folder)
        found = parse_figures(log, ["resolution_ps", "loop_ns"])
    except (RuntimeError, ValueError) as problem:
        raise SystemExit(f"error: code {code}: {problem}; see {folder}") from None
    print(f"carry_steps: code {code}: r {found['resolution_ps']:.3f} ps, loop {found['loop_ns']:.3f} ns, "
          f"{cpu:.0f} CPU s", flush=True)
    return code, found["resolution_ps"], found["loop_ns"], cpu


def table(rows, header):
    """An RST simple table from a header and rows of text cells."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def setup():
    """The kit's environment, the merged core and the commit that a record names."""
    # the kit's .spiceinit finds its OSDI models through PDK and PDK_ROOT
    os.environ.update(PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent))
    netlist = ROOT / "build/layout/core_merged.spice"
    if not netlist.exists():
        raise SystemExit(f"error: {netlist} is missing; run make extract")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    return netlist, commit


def main():
    netlist, commit = setup()

    # Write the corner's models
    out = ROOT / "build/carry_steps"
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(f"* {PROCESS}, {VDD} V, {TEMP} C\n"
                      f".lib {kit()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{PROCESS}\n"
                      f".temp {TEMP}\n.param vdd={VDD}\n")

    # Run both ends and both sides of every carry
    codes = [0, 255] + [code for carry in CARRIES for code in (16 * carry - 1, 16 * carry)]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda code: run(code, out, header, netlist), codes))
    resolution = {code: r for code, r, _, _ in results}
    loops = [loop for _, _, loop, _ in results]
    cpu = sum(seconds for _, _, _, seconds in results)

    # Judge every step
    mean_step = (resolution[255] - resolution[0]) / 255
    steps = [(carry, resolution[16 * carry] - resolution[16 * carry - 1]) for carry in CARRIES]
    largest_carry, largest = max(steps, key=lambda item: abs(item[1]))
    failed = [carry for carry, step in steps if abs(step) > LIMIT_PS]
    for carry, step in steps:
        print(f"carry_steps: {16 * carry - 1} to {16 * carry}: {step:+.3f} ps", flush=True)
    print(f"carry_steps: largest {largest:+.3f} ps at {16 * largest_carry - 1} to {16 * largest_carry}, "
          f"mean step {mean_step:.3f} ps, {cpu:.0f} CPU s in {len(codes)} runs", flush=True)

    # Write the report
    rows = [(f"{16 * carry - 1} to {16 * carry}", f"{resolution[16 * carry - 1]:.3f}", f"{resolution[16 * carry]:.3f}",
             f"{step:+.3f}", "exceeds" if abs(step) > LIMIT_PS else "met") for carry, step in steps]
    lines = ["Trim steps at the carries", "=========================", "",
             f"Generated by ``make carry-steps`` (``scripts/carry_steps.py``) from the extracted core of commit "
             f"{commit}. Do not edit it by hand.", "",
             "The trim word sets four binary units in bits 0 to 3 and a thermometer of 15 equal units in",
             "bits 4 to 7, so every step from code 16k-1 to 16k switches the four binary units off and one",
             "thermometer unit on. The ring bench judges only the mean step from code 0 to 255, and this",
             "page gives the step at each of the 15 carries, where a mismatch between the binary units and",
             "a thermometer unit shows up.", "",
             "Method", "------", "",
             f"Each code runs as its own deck of the extracted core with merged fingers at {PROCESS}, {VDD} V and",
             f"{TEMP} C, the corner with the largest mean step. The deck is the ring bench's circuit, a 1.6 ns",
             "pulse into NAND A with the trim selects decoded as the control decodes them, and r is the mean",
             "shrink of passes 2 to 8 at ring node n16 with a 20 ps step, as the ring bench measures it.",
             f"Two ngspice runs go at a time, one thread each. You run it again with ``make carry-steps`` after",
             "any change to the core, its layout or the ring bench.", "",
             "Results", "-------", "",
             f"Every step must stay within {LIMIT_PS:g} ps.", ""]
    lines += table(rows, ("Codes", "r low (ps)", "r high (ps)", "Step (ps)", "Status"))
    lines += ["", *table([
        ("Largest step", f"{largest:+.3f} ps, codes {16 * largest_carry - 1} to {16 * largest_carry}"),
        ("Mean step, codes 0 and 255", f"{mean_step:.3f} ps ({resolution[0]:.3f} and {resolution[255]:.3f} ps)"),
        ("Loop delay", f"{min(loops):.3f} to {max(loops):.3f} ns"),
        ("Steps over the limit", ", ".join(f"{16 * carry - 1} to {16 * carry}" for carry in failed) or "none"),
        ("CPU time", f"{cpu:.0f} s in {len(codes)} runs"),
    ], ("Figure", "Value")), ""]
    doc = ROOT / "doc/carry_steps.rst"
    doc.write_text("\n".join(lines))
    print(f"carry_steps: wrote {doc}", flush=True)
    if failed:
        raise SystemExit(f"error: {len(failed)} carry steps exceed {LIMIT_PS:g} ps")


if __name__ == "__main__":
    main()
