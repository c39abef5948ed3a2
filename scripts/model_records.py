#!/usr/bin/env python3
"""Model records"""

import os
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from carry_steps import table  # noqa: E402
from malrit import model  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

CONFIG = "signoff/malrit.toml"
LIMITS = ROOT / "signoff/malrit.limits.toml"
OUT = "build/records"
RECORD = ROOT / "doc/model_record.rst"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = [-40, 0, 27, 55, 85]
# Two sweeps run at a time, each one point at a time, because every point of the model bench
# already runs three ngspice decks side by side.
SWEEPS = 2
POINT_JOBS = 1
POLL_SECONDS = 10
FIGURES = ["resolution_ps", "ring_resolution_ps", "resolution_error_pct", "loop_ns", "ring_loop_ns",
           "trim_low_ps", "trim_high_ps", "trim_step_ps", "offset_ps", "shortest_counted_ps",
           "pass_jitter_fs", "code_noise_lsb", "sigma_r_ps", "cpu_minutes"]
HELD_CODE = re.compile(r"^model: .* on the extracted ring at code (\d+)$", re.M)
CURVE_PS = range(0, 2201)
MARKS_NS = [0.25, 0.5, 1.0, 1.5, 2.0]
NOISE_NS = [0.5, 1.0, 1.5, 2.0]
FULL_SCALE_NS = 2.0
END_NS = CURVE_PS[-1] / 1000
# the bench prints code_noise_lsb to three figures from inputs printed to four
NOISE_AGREEMENT = 0.01


class RecordError(Exception):
    """A run that failed, or a figure that is missing or unreadable."""


@dataclass
class Point:
    corner: str
    process: str
    vdd: float
    temp: float
    code: int
    figures: dict
    log: Path


@dataclass
class Sweep:
    corner: str
    command: list
    out: Path
    points: dict
    cpu_seconds: float


# ---------------------------------------------------------------- runs

def corner_temperatures(path=LIMITS):
    """Each corner's own temperature, from the specification's corners."""
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RecordError(f"{path} has no corner {', '.join(missing)}")
    return {name: float(corners[name]["temp"]) for name in CORNERS}


def conditions(header):
    """Process, supply and temperature of one point, from the header that signoff wrote."""
    process = re.search(r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$", header, re.M)
    vdd = re.search(r"^\.param vdd=(\S+)\s*$", header, re.M)
    temp = re.search(r"^\.temp (\S+)\s*$", header, re.M)
    if not (process and vdd and temp):
        raise RecordError("the header names no process, supply or temperature")
    try:
        return process.group(1), float(vdd.group(1)), float(temp.group(1))
    except ValueError:
        raise RecordError(f"the header's supply {vdd.group(1)!r} or temperature {temp.group(1)!r} "
                          "is not a number") from None


def read_point(corner, folder):
    """The figures of one point of a sweep, from its header and its command log."""
    header, log = folder / "header.spice", folder / "command.log"
    if not header.is_file() or not log.is_file():
        raise RecordError(f"{folder} holds no finished run of the model bench")
    text = log.read_text(errors="replace")
    try:
        process, vdd, temp = conditions(header.read_text())
        figures = parse_figures(text, FIGURES)
    except (RecordError, ValueError) as problem:
        raise RecordError(f"{log}: {problem}") from None
    codes = HELD_CODE.findall(text)
    if len(codes) != 1:
        raise RecordError(f"{log}: the trim code of the extracted ring is not printed once")
    return Point(corner, process, vdd, temp, int(codes[0]), figures, log)


def finished(out):
    """Run folders of a sweep whose bench has printed its last figure."""
    found = []
    for log in sorted((out / "spec/model").glob("*/command.log")):
        if re.search(r"^cpu_minutes = ", log.read_text(errors="replace"), re.M):
            found.append(log.parent)
    return found


def faults(output):
    """Points that signoff printed without figures, with what it said of them."""
    return [line for line in output.splitlines()
            if line.startswith("model ") and ": " in line and not line.split(": ", 1)[1].startswith(f"{FIGURES[0]}=")]


def sweep_command(corner, out):
    return ["signoff", "sim", CONFIG, "model", "--corner", corner,
            "--at", "temp=" + ",".join(str(temp) for temp in TEMPERATURES),
            "-j", str(POINT_JOBS), "--out", str(out)]


def run_sweep(corner, stop):
    """One corner at every temperature, its points reported as they finish."""
    if stop.is_set():
        raise RecordError(f"{corner}: not started, because another sweep failed")
    out = Path(OUT) / f"model_{corner}"
    log = ROOT / OUT / f"model_{corner}.log"
    command = sweep_command(corner, out)
    print(f"model_records: {corner}: started, {' '.join(command)}", flush=True)
    with open(log, "w") as stream:
        child = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        reported = set()
        while True:
            pid, status, usage = os.wait4(child.pid, os.WNOHANG)
            for folder in finished(ROOT / out):
                if folder not in reported:
                    reported.add(folder)
                    report(corner, folder)
            if pid:
                break
            time.sleep(POLL_SECONDS)
    child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    # check the run, and the points it should have made
    output = log.read_text(errors="replace")
    failed = faults(output)
    if failed:
        stop.set()
        raise RecordError(f"{corner}: a run failed, see {log}: {failed[0]}")
    if child.returncode and not re.search(r"^row \w+, missed", output, re.M):
        stop.set()
        raise RecordError(f"{corner}: signoff sim exited with {child.returncode}, see {log}")
    points = {}
    for folder in sorted((ROOT / out / "spec/model").glob("*/")):
        point = read_point(corner, folder)
        if point.temp in points:
            raise RecordError(f"{corner}: two runs at {point.temp:g} C in {out}")
        points[point.temp] = point
    print(f"model_records: {corner}: done, {len(points)} points, {cpu / 60:.1f} CPU-minutes", flush=True)
    return Sweep(corner, command, out, points, cpu)


def report(corner, folder):
    try:
        point = read_point(corner, folder)
    except RecordError as problem:
        print(f"model_records: {corner}: {problem}", flush=True)
        return
    figures = point.figures
    print(f"model_records: {corner} at {point.temp:g} C: r {figures['resolution_ps']:g} ps, "
          f"ring {figures['ring_resolution_ps']:g} ps, error {figures['resolution_error_pct']:g}%", flush=True)


def check_sweeps(sweeps, own):
    """Every corner at every temperature, all at one process, supply and code each."""
    codes = set()
    for corner in CORNERS:
        if corner not in sweeps:
            raise RecordError(f"no sweep at {corner}")
        points = sweeps[corner].points
        missing = [temp for temp in TEMPERATURES if float(temp) not in points]
        if missing or len(points) != len(TEMPERATURES):
            raise RecordError(f"{corner}: runs at {sorted(points)} C, not at {TEMPERATURES} C")
        if own[corner] not in points:
            raise RecordError(f"{corner}: no run at its own temperature, {own[corner]:g} C")
        held = {(point.process, point.vdd) for point in points.values()}
        if len(held) != 1:
            raise RecordError(f"{corner}: the process or supply differs between temperatures: {sorted(held)}")
        codes |= {point.code for point in points.values()}
    if len(codes) != 1:
        raise RecordError(f"the runs hold the extracted ring at codes {sorted(codes)}, not at one code")


# ---------------------------------------------------------------- transfer and noise

def curve(point):
    """Code and rms code noise at every interval of the curve, intervals in ps."""
    r, offset = point.figures["resolution_ps"] * 1e-12, point.figures["offset_ps"] * 1e-12
    per_pass = point.figures["pass_jitter_fs"] * 1e-15
    intervals = [ps * 1e-12 for ps in CURVE_PS]
    codes = model.transfer(intervals, r, offset)
    return [(ps, code, model.code_noise(per_pass, interval, r, offset))
            for ps, interval, code in zip(CURVE_PS, intervals, codes)]


def at_ns(rows, ns):
    ps = round(ns * 1000)
    return next(row for row in rows if row[0] == ps)


def check_noise(point, rows):
    """The full-scale noise of the curve against the bench's own figure."""
    ours, printed = at_ns(rows, FULL_SCALE_NS)[2], point.figures["code_noise_lsb"]
    if abs(ours - printed) > NOISE_AGREEMENT * printed:
        raise RecordError(f"{point.corner}: code noise at {FULL_SCALE_NS:g} ns is {ours:.4g} LSB from the curve, "
                          f"{printed:g} LSB in {point.log}")


# ---------------------------------------------------------------- record

def commit_name():
    """Short commit of the tree, with -dirty for uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode or not head.stdout.strip():
        raise RecordError("git gave no commit for the record")
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def corner_rows(points, curves):
    """Rows of the corner table: a label and a value at each corner."""
    def figure(label, name):
        return [label, *(f"{points[corner].figures[name]:g}" for corner in CORNERS)]

    rows = [["Conditions", *(f"{points[corner].process}, {points[corner].vdd:g} V, {points[corner].temp:g} C"
                             for corner in CORNERS)],
            figure("Model r (ps)", "resolution_ps"),
            figure("Extracted ring r (ps)", "ring_resolution_ps"),
            figure("Model error (%)", "resolution_error_pct"),
            figure("Model loop delay (ns)", "loop_ns"),
            figure("Ring loop delay (ns)", "ring_loop_ns"),
            figure("r at trim code 0 (ps)", "trim_low_ps"),
            figure(f"r at trim code {model.TRIM_MAX} (ps)", "trim_high_ps"),
            figure("Mean trim step (ps)", "trim_step_ps"),
            figure("Offset To (ps)", "offset_ps"),
            figure("Shortest counted interval (ps)", "shortest_counted_ps"),
            figure("Pass jitter (fs rms)", "pass_jitter_fs")]
    for ns in NOISE_NS:
        rows.append([f"Code noise at {ns:g} ns (LSB rms)", *(f"{at_ns(curves[corner], ns)[2]:.3g}" for corner in CORNERS)])
    rows += [figure("sigma_r (ps)", "sigma_r_ps"), figure("Bench CPU (minutes)", "cpu_minutes")]
    return rows


def record_text(commit, sweeps, own):
    points = {corner: sweeps[corner].points[own[corner]] for corner in CORNERS}
    curves = {corner: curve(points[corner]) for corner in CORNERS}
    code = points[CORNERS[0]].code
    cpu = sum(sweep.cpu_seconds for sweep in sweeps.values()) / 60
    bench_cpu = sum(point.figures["cpu_minutes"] for sweep in sweeps.values() for point in sweep.points.values())
    runs = [(corner, f"``{' '.join(sweeps[corner].command)}``") for corner in CORNERS]
    transfer = [[corner, f"{points[corner].figures['resolution_ps']:g}", f"{points[corner].figures['offset_ps']:g}",
                 *(str(at_ns(curves[corner], ns)[1]) for ns in MARKS_NS + [END_NS])] for corner in CORNERS]
    temperature = [[corner, f"{temp:g}", f"{point.figures['resolution_ps']:g}",
                    f"{point.figures['ring_resolution_ps']:g}", f"{point.figures['resolution_error_pct']:g}"]
                   for corner in CORNERS for temp, point in sorted(sweeps[corner].points.items())]

    count = sum(len(sweep.points) for sweep in sweeps.values())
    temperatures = ", ".join(f"{temp:g}" for temp in TEMPERATURES[:-1]) + f" and {TEMPERATURES[-1]:g}"
    lines = ["Model record", "============", "",
             f"Generated by ``make model-records`` (``scripts/model_records.py``) on commit {commit}.",
             "Do not edit it by hand.", ""]
    lines += paragraph(
        "The model bench simulates the ring's cells stage by stage at one corner, with the wire capacitance of "
        "the extracted core, and builds the shrink per pass r, the loop delay, the trim range, the offset To, "
        "the pass jitter and the random shrink sigma_r from the stage figures. The same run simulates the "
        f"extracted ring at trim code {code}, so the model is compared with the ring at one corner and one code. "
        "This page gives the bench's figures at the three corners and across temperature, and the transfer curve "
        "and code noise that the model gives.")
    lines += ["Runs", "----", ""]
    lines += paragraph(
        f"Each corner is run at {temperatures} C with its process and supply held, one point at a time and "
        f"{['one', 'two', 'three'][SWEEPS - 1]} corners at a time. Each point's figures are in "
        "``spec/model/CORNER_temp_T/command.log`` under the run's folder (T as in ``-40.0``), and the figures at a corner are those of the point at its own "
        "temperature. signoff marks these runs as run on the schematic, because the ring's leaf cells have no "
        "layout of their own. The model takes their devices from the schematics, and the ring figures are the "
        "extracted core's. No mismatch sample was simulated.")
    lines += table(runs, ("Corner", "Command"))
    lines += [""] + paragraph(
        f"The commands took {cpu:.1f} CPU-minutes by the operating system's count, of which the ngspice "
        f"runs of the bench's {count} points (``cpu_minutes``) took {bench_cpu:.1f}.")
    lines += ["Figures at each corner", "----------------------", ""]
    lines += paragraph(
        "The code noise is an estimate from .noise at each stage's switching point over its edge slew, because "
        "ngspice has no periodic noise analysis. It grows as the root of the passes and is computed from the "
        f"pass jitter, r and To. At {FULL_SCALE_NS:g} ns it agrees with the bench's own ``code_noise_lsb`` within "
        f"{NOISE_AGREEMENT:.0%}. sigma_r is the model's estimate from each stage device's operating point and the "
        "kit's mismatch coefficients, without the trim loads' own mismatch.")
    lines += table(corner_rows(points, curves), ("Figure", *CORNERS))
    lines += ["", "Transfer curve", "--------------", ""]
    lines += paragraph(
        "The curve is computed from r and To at each corner's own temperature, at every interval from "
        f"{CURVE_PS[0]} to {CURVE_PS[-1]} ps in 1 ps steps, and a {FULL_SCALE_NS:g} ns interval is full scale. "
        "The model's staircase is the straight line floor((T - To)/r), so it has no nonlinearity of its own, "
        "and any nonlinearity of the converter comes from what the model leaves out. You find the whole curve "
        "and its code noise in ``build/records/transfer_CORNER.csv`` after a run.")
    lines += table(transfer, ("Corner", "r (ps)", "To (ps)", *(f"Code, {ns:g} ns" for ns in MARKS_NS + [END_NS])))
    lines += ["", "Shrink against temperature", "--------------------------", ""]
    lines += paragraph(
        "Both r figures are printed by the same run, the model's from the stage delays and the extracted ring's "
        f"from passes 2 to 8, at trim code {code} with the corner's process and supply held.")
    lines += table(temperature, ("Corner", "Temperature (C)", "Model r (ps)", "Ring r (ps)", "Error (%)"))
    return "\n".join(lines) + "\n", curves, points


def paragraph(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False) + [""]


def write_curves(curves, points):
    paths = []
    for corner in CORNERS:
        path = ROOT / OUT / f"transfer_{corner}.csv"
        figures = points[corner].figures
        model.write_table(path, ["interval_ps", "code", "code_noise_lsb"],
                          [[ps, code, f"{noise:.5g}"] for ps, code, noise in curves[corner]],
                          f"written by scripts/model_records.py from {points[corner].log.relative_to(ROOT)}: "
                          f"r {figures['resolution_ps']:g} ps, To {figures['offset_ps']:g} ps, "
                          f"pass jitter {figures['pass_jitter_fs']:g} fs")
        paths.append(path)
    return paths


def main():
    try:
        commit = commit_name()
        own = corner_temperatures()
        missing = [corner for corner in CORNERS if own[corner] not in TEMPERATURES]
        if missing:
            raise RecordError(f"the own temperature of {', '.join(missing)} is not among {TEMPERATURES} C")
        if not (ROOT / "build/layout/core_merged.spice").exists():
            raise RecordError("build/layout/core_merged.spice is missing; run make all")
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        print(f"model_records: commit {commit}, {len(CORNERS)} corners at {TEMPERATURES} C", flush=True)

        # run the sweeps, two at a time
        stop = threading.Event()
        with ThreadPoolExecutor(SWEEPS) as pool:
            futures = {corner: pool.submit(run_sweep, corner, stop) for corner in CORNERS}
        problems = [str(future.exception()) for future in futures.values() if future.exception()]
        if problems:
            raise RecordError("; ".join(problems))
        sweeps = {corner: future.result() for corner, future in futures.items()}
        check_sweeps(sweeps, own)

        # compute the curves, then write them and the record
        text, curves, points = record_text(commit, sweeps, own)
        for corner in CORNERS:
            check_noise(points[corner], curves[corner])
    except RecordError as problem:
        raise SystemExit(f"model_records: error: {problem}; no record written") from None
    for path in write_curves(curves, points):
        print(f"model_records: wrote {path.relative_to(ROOT)}", flush=True)
    RECORD.write_text(text)
    print(f"model_records: wrote {RECORD.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
