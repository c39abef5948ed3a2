#!/usr/bin/env python3
"""Malrit logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in
       ("malrit_clock_gate.sv", "malrit_count.sv", "malrit_ctrl.sv", "malrit_logic.sv")]
GATES = ROOT / "build" / "logic" / "malrit_logic.v"
MODEL = ROOT / "tests" / "logic" / "malrit_analog_model.sv"
FUNCTIONAL = ROOT / "tests" / "logic" / "malrit_logic_tb.sv"
RESET = ROOT / "tests" / "logic" / "malrit_reset_tb.sv"


class BenchError(Exception):
    pass


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing kit model {path}")
    return files


def gate_netlist():
    if not GATES.is_file():
        raise BenchError(f"missing {GATES.relative_to(ROOT)}, run make logic first")
    newest = max(path.stat().st_mtime for path in RTL)
    if GATES.stat().st_mtime < newest:
        raise BenchError(f"{GATES.relative_to(ROOT)} is older than the RTL, run make logic first")
    return [GATES]


def build(name, top, sources, folder):
    """Compile one bench with Icarus and return the simulation file."""
    output = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"{name}: compile failed, see {folder / (name + '.compile.log')}")
    return output


def simulate(name, program, folder):
    """Run one bench and return its log."""
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}")
    return log


def figure(log, name, separator, bench):
    """The one integer that a bench printed under name."""
    found = re.findall(rf"^{name}{separator} (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{bench}: expected one line '{name}{separator} N', found {len(found)}")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0
    unknowns = 0
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} not found")
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
        found = re.search(r"version (\d+)\.", version)
        if not found or int(found[1]) < 13:
            raise BenchError(f"the benches need Icarus Verilog 13 or later, found {shutil.which('iverilog')}")
        print(f"using {shutil.which('iverilog')}, Icarus Verilog {found[1]}", flush=True)
        views = {"rtl": RTL, "gates": kit_models() + gate_netlist()}

        for view, design in views.items():
            name = f"functional_{view}"
            print(f"{name}: compiling", flush=True)
            program = build(name, "malrit_logic_tb", design + [MODEL, FUNCTIONAL], folder)
            print(f"{name}: running", flush=True)
            log = simulate(name, program, folder)
            count = figure(log, "failures", " =", name)
            checks = figure(log, "checks", ":", name)
            if checks == 0:
                raise BenchError(f"{name}: no checks ran")
            for line in log.splitlines():
                if line.startswith("FAIL"):
                    print(f"  {line}")
            print(f"{name}: {checks} checks, {count} failed", flush=True)
            failures += count

        for view, design in views.items():
            name = f"reset_{view}"
            print(f"{name}: compiling", flush=True)
            program = build(name, "malrit_reset_tb", design + [MODEL, RESET], folder)
            print(f"{name}: running", flush=True)
            log = simulate(name, program, folder)
            count = figure(log, "reset_unknowns", " =", name)
            samples = figure(log, "samples", ":", name)
            releases = figure(log, "releases", ":", name)
            results = figure(log, "results", ":", name)
            if samples == 0 or releases != 2 or results == 0:
                raise BenchError(f"{name}: the test did not run through "
                                 f"({releases} releases, {results} results, {samples} samples)")
            for line in log.splitlines():
                if line.startswith("UNKNOWN"):
                    print(f"  {line}")
            print(f"{name}: {samples} samples after {releases} releases, {count} unknown", flush=True)
            unknowns += count
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
