#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, supply and temperature"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from macro import core_deck, spice  # noqa: E402

# name, MOS corner, supply, temperature
CROSSINGS = [
    ("ss_1.08V_-40C", "ss", 1.08, -40),
    ("ff_1.08V_85C", "ff", 1.08, 85),
    ("ss_1.32V_-40C", "ss", 1.32, -40),
]
# figures that each block must show to count as working there
WORKS = {
    "ring": lambda f: 7 <= f["resolution_ps"] <= 21 and 2.6 <= min(f["loop_ns"]) and max(f["loop_ns"]) <= 6.5,
    "header_tb": lambda f: f["wake_ns"] <= 50,
    "output_latch_tb": lambda f: f["level_errors"] == 0,
    "pulse_latch_tb": lambda f: f["level_errors"] == 0 and f["worst_error_ps"] <= 100
                                and f["short_interval_errors"] == 0,
}
WORKS_TEXT = {
    "ring": "resolution after the search within 7 to 21 ps, loop within 2.6 to 6.5 ns at codes 0 and 255",
    "header_tb": "rail good within 50 ns of enable",
    "output_latch_tb": "no level error on the held and clamped outputs",
    "pulse_latch_tb": "no level error on fired, stopped and pulse_n, every 0.6 ns pulse within 100 ps of its "
                      "interval, and no stop lost on the 0.05, 0.15 and 0.3 ns intervals, whose pulses are no "
                      "wider than that of 0.3 ns, itself within 100 ps of its interval",
}
BLOCK_DECKS = ["header_tb", "output_latch_tb", "pulse_latch_tb"]


def figures(text):
    found = {}
    for name, value in re.findall(r"^([a-z_]+) = (\S+)", text, re.M):
        found.setdefault(name, []).append(float(value))
    errors = re.findall(r"^error: .*", text, re.M)
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}, errors


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_ring(folder, process, vdd, temp):
    models = kit() / "libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(f"* {process}, {vdd} V, {temp} C\n"
                      f".lib {models}/cornerMOSlv.lib mos_{process}\n"
                      f".temp {temp}\n.param vdd={vdd}\n")
    netlist = ROOT / "build/layout/core_merged.spice"
    if not netlist.exists():
        raise SystemExit(f"error: {netlist} is missing; run make extract")
    text = core_deck(header, netlist, (ROOT / "benches/ring.sp").read_text())
    deck = folder / "ring.sp"
    deck.write_text(text)
    return spice("ring", deck, folder)


def run_block(folder, bench, process, vdd, temp):
    text = (ROOT / "benches/blocks" / f"{bench}.sp").read_text()
    lines = {".lib cornerMOSlv.lib mos_tt": f".lib cornerMOSlv.lib mos_{process}",
             ".param vsup=1.2": f".param vsup={vdd}", ".temp 27": f".temp {temp}"}
    for old, new in lines.items():
        if not re.search(rf"^{re.escape(old)}$", text, re.M):
            raise SystemExit(f"error: {bench}: corner line '{old}' not found")
        text = re.sub(rf"^{re.escape(old)}$", new, text, flags=re.M)
    text = text.replace("../../cells/", f"{ROOT}/cells/")
    deck = folder / f"{bench}.sp"
    deck.write_text(text)
    return spice(bench, deck, folder)


def main():
    # the kit's .spiceinit finds its OSDI models through PDK and PDK_ROOT
    os.environ.update(PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent))
    out = ROOT / "build/crossings"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows, failed = [], []
    for name, process, vdd, temp in CROSSINGS:
        for bench in ["ring"] + BLOCK_DECKS:
            folder = out / f"{bench}_{name}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
            print(f"{bench} at {name}", flush=True)
            if bench == "ring":
                log, cpu = run_ring(folder, process, vdd, temp)
            else:
                log, cpu = run_block(folder, bench, process, vdd, temp)
            found, errors = figures(log)
            try:
                works = not errors and WORKS[bench](found)
            except KeyError as missing:
                raise SystemExit(f"error: {bench} at {name} printed no {missing}; see {folder}")
            if not works:
                failed.append(f"{bench} at {name}")
            shown = {key: value for key, value in found.items() if not key.startswith(("width", "arrival"))}
            text = ", ".join(f"{key} {value if not isinstance(value, list) else ' and '.join(map(str, value))}"
                             for key, value in shown.items())
            rows.append((bench, name, "works" if works else "fails", text + "".join(f"; {e}" for e in errors), cpu))
            print(f"  {'works' if works else 'FAILS'}: {text}, {cpu:.0f} CPU s", flush=True)

    doc = ROOT / "doc/crossings.rst"
    lines = ["Crossings", "=========", "",
             f"Generated by ``scripts/crossings.py`` (``make crossings``) on commit {commit}; do not edit by hand.",
             "", "Each block's shortest bench at the crossings of process, supply and temperature that the",
             "sign-off corners do not hold. The core is its extracted netlist with merged fingers. No block",
             "uses a passive device of the kit, and the extracted wiring is plain capacitance, so the",
             "crossings of slow passives with fast transistors and the reverse do not apply.", "",
             "A block works where:", ""]
    lines += [f"- {bench}: {WORKS_TEXT[bench]}" for bench in ["ring"] + BLOCK_DECKS]
    lines += [""]
    for bench, name, verdict, text, cpu in rows:
        lines += [f"- {bench} at {name}: {verdict} ({cpu:.0f} CPU-s). {text}"]
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {doc}")
    if failed:
        raise SystemExit(f"error: {', '.join(failed)} stopped working")


if __name__ == "__main__":
    main()
