#!/usr/bin/env python3
"""Trim search on the whole macro"""

import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from carry_steps import deck_text, kit, setup, table  # noqa: E402
from malrit.calibration import (RESOLUTION_TARGET_S, T_REF_S, TRIM_MAX, error_lsb, search_trim,  # noqa: E402
                                solve)
from malrit.measure import CODE_BITS, logic_level, parse_figures, printed_parameters  # noqa: E402

PROCESS, VDD, TEMP = "tt", 1.2, 27
SAMPLES = 12
CANDIDATES = 2
JOBS = 2
BLOCKS = ["pulse_latch", "power_header", "output_latch"]
REFERENCES = [T_REF_S, 2 * T_REF_S]
CHECKED = [0.7e-9, 0.9e-9, 1.1e-9]
# the host writes a new code this long after ready rises
WRITE_DELAY = 20e-9
# A code far from the die's own can stretch the pulse until the count saturates, so each
# conversion is allowed that long. The run still ends at the last valid.
SATURATED = (2 ** CODE_BITS + 4) * macro.LOOP_MAX[PROCESS] + 120e-9
# instance parameters that carry a transistor's mismatch draw
DRAWN = ["w", "l", "delvto", "factuo"]
MODEL_SECTIONS = [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ")]


@dataclass
class Die:
    name: str
    seed: int
    header: Path
    folder: Path
    present: int = macro.DEFAULT_TRIM
    calls: list = field(default_factory=list)
    cpu: float = 0.0
    result: object = None
    error: str = ""
    final: dict = None


def header(path, seed):
    """The corner's models as signoff writes them, with the kit's mismatch sections for a seed."""
    models = kit() / "libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    lines = [f"* {PROCESS}, {VDD} V, {TEMP} C, " + (f"mismatch seed {seed}" if seed else "nominal die")]
    lines += [f".lib {models}/corner{lib}.lib {section}{end}" for lib, section in MODEL_SECTIONS]
    lines += [f".lib {models}/cornerDIO.lib dio_tt", f".include {models}/sg13g2_bondpad.lib",
              f".option seed={seed or 1}", f".temp {TEMP}", f".param vdd={VDD}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def core_first(text):
    """The macro's subcircuit with the core's instance moved to its top.

    The kit draws each transistor's mismatch in the order of the flattened netlist, and the
    ring bench instantiates the core first, so only this order gives the macro the core of
    the ring bench's seed.
    """
    lines = text.splitlines()
    opening = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt malrit ")), None)
    instance = next((index for index, line in enumerate(lines) if line.lower().startswith("xcore ")), None)
    if opening is None or instance is None or instance < opening:
        raise ValueError("no core instance inside a subcircuit malrit")
    body = opening + 1
    while body < len(lines) and lines[body].startswith("+"):
        body += 1
    end = instance + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    moved = lines[instance:end]
    rest = lines[:instance] + lines[end:]
    return "\n".join(rest[:body] + moved + rest[body:]) + "\n"


def macro_netlist(path, core):
    cells = [core.read_text()] + [(ROOT / f"cells/{block}.spice").read_text() for block in BLOCKS]
    cells.append(core_first((ROOT / "cells/malrit.spice").read_text()))
    path.write_text("\n".join(cells))
    return path


def ring_seeds(folder):
    """Each seed's figures from the ring bench's sample runs, with the seed read from its deck."""
    seeds = {}
    for sample in range(1, SAMPLES + 1):
        run = folder / f"{PROCESS}_sample_{sample}"
        if not (run / "run.log").exists() or not (run / "run.sp").exists():
            raise SystemExit(f"error: {run} holds no ring run; run the ring bench on {SAMPLES} seeds first")
        seed = re.findall(r"^\.option seed=(\d+)", (run / "run.sp").read_text(), re.M)
        if len(seed) != 1 or "_mismatch" not in (run / "run.sp").read_text():
            raise SystemExit(f"error: {run}/run.sp is not a mismatch run of one seed")
        figures = parse_figures((run / "run.log").read_text(),
                                ["untrimmed_interpolated_ps", "trim_code", "resolution_ps"])
        seeds[int(seed[0])] = dict(figures, run=run)
    return seeds


def circuit(text):
    """A deck's circuit, without its control block or end."""
    before, found, _ = text.partition("\n.control\n")
    if not found:
        raise ValueError("the deck has no control block")
    return before


def transistors(core):
    """The kit transistors of the core netlist, as the path of each one's device inside the core."""
    found = re.findall(r"^(x\S+)\s.*?\s(sg13_lv_[np]mos)\s", core.read_text(), re.M | re.I)
    if not found:
        raise SystemExit(f"error: {core} holds no sg13_lv transistor")
    return [f"{instance.lower()}.n{model.lower()}" for instance, model in found]


def draws(text, devices, prefix, folder, name):
    """The mismatch draws of the core's transistors in a deck, by their path inside the core."""
    folder.mkdir(parents=True, exist_ok=True)
    vectors = [(f"n.{prefix}xcore.{device}", parameter) for device in devices for parameter in DRAWN]
    prints = [f"print @{device}[{parameter}]" for device, parameter in vectors]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([circuit(text), ".control", "set num_threads=1", *prints, "quit 0", ".endc", ".end", ""]))
    log, cpu = macro.spice(name, deck, folder)
    try:
        values = printed_parameters(log, vectors)
    except ValueError as problem:
        raise RuntimeError(f"{name}: {problem}; see {folder}") from None
    return {device: tuple(values[(f"n.{prefix}xcore.{device}", parameter)] for parameter in DRAWN)
            for device in devices}, cpu


def same_draws(reference, other, what):
    """Fail unless both decks give every transistor of the core the same draw."""
    differ = [device for device in reference
              if any(abs(a - b) > 1e-5 * max(abs(a), abs(b), 1e-12) for a, b in zip(reference[device], other[device]))]
    if differ:
        raise RuntimeError(f"{what}: {len(differ)} of {len(reference)} transistors of the core have other draws "
                           f"than in the ring bench, for example {differ[0]}")
    return len(reference)


def ring_reference(figures):
    """The ring bench's own deck of a seed, with its cells read from its run folder."""
    text = (figures["run"] / "run.sp").read_text()
    return text.replace(".include cells.spice", f".include {figures['run'] / 'cells.spice'}")


def core_run(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, cpu = macro.spice(name, deck, folder)
    return log, cpu


def default_deck(header_path, core):
    """The ring bench's circuit at code 128 on the core alone, measured over passes 2 to 8."""
    body = deck_text(macro.DEFAULT_TRIM).split("\n", 1)[1]
    return macro.core_deck(str(header_path), str(core), f"* Ring at code {macro.DEFAULT_TRIM}\n" + body)


def resolution_at_default(text, folder):
    log, cpu = core_run("ring_default", text, folder)
    return parse_figures(log, ["resolution_ps"])["resolution_ps"], cpu


def ring_search(header_path, core, folder):
    """The ring bench's own search on the core alone, for comparison."""
    text = macro.core_deck(str(header_path), str(core), (ROOT / "benches/ring.sp").read_text())
    log, cpu = core_run("ring_search", text, folder)
    found = parse_figures(log, ["trim_code", "resolution_ps"])
    return int(round(found["trim_code"])), found["resolution_ps"], cpu


def host_case(name, inputs, present, code):
    """Power up at the present code, write the new one 20 ns after ready, then convert the inputs.

    Each start comes 0.1 ns after a rise of ready, and a write that changes the word adds one.
    """
    case = macro.chain(name, inputs, PROCESS)
    case.trim = present
    write = int(code != present)
    if write:
        case.trim_writes = [(1, WRITE_DELAY, code)]
    case.follow_ready = [index + 1 + write for index in range(len(inputs))]
    case.stop_at = macro.T_START + WRITE_DELAY + 100e-9 + len(inputs) * SATURATED

    # Measure the protocol's edges
    threshold = VDD / 2
    case.extra_saves = ["v(start)"]
    case.extra_measures = [f"meas tran ready_rise_{rise} when v(ready)={threshold} rise={rise}"
                           for rise in range(1, len(inputs) + write + 1)]
    case.extra_measures += [f"meas tran start_{index} when v(start)={threshold} rise={index}"
                            for index in range(1, len(inputs) + 1)]
    if write:
        moved = next(bit for bit in range(8) if (code ^ present) >> bit & 1)
        case.extra_saves.append(f"v(trim_{moved})")
        case.extra_measures += [
            f"meas tran written when v(trim_{moved})={threshold} cross=1",
            "meas tran ready_at_write find v(ready) at=$&written",
            f"meas tran ready_fall when v(ready)={threshold} fall=1",
        ]
    return case


def host_timing(case, text):
    """Check that the write came while ready was high and that each start followed its rise of ready."""
    write = bool(case.trim_writes)
    names = [f"ready_rise_{rise}" for rise in range(1, len(case.follow) + write + 1)]
    names += [f"start_{index}" for index in range(1, len(case.follow) + 1)]
    if write:
        names += ["written", "ready_at_write", "ready_fall"]
    edges = parse_figures(text, names)
    timing = {}
    if write:
        if logic_level(edges["ready_at_write"], VDD) != 1:
            raise RuntimeError(f"{case.name}: ready was at {edges['ready_at_write']:.3g} V when the trim was written")
        if not edges["ready_rise_1"] < edges["written"] < edges["ready_fall"] < edges["ready_rise_2"]:
            raise RuntimeError(f"{case.name}: ready did not fall and rise again after the write")
        timing = {"write_after_ready_ns": (edges["written"] - edges["ready_rise_1"]) * 1e9,
                  "write_to_fall_ns": (edges["ready_fall"] - edges["written"]) * 1e9,
                  "write_to_ready_ns": (edges["ready_rise_2"] - edges["written"]) * 1e9}
    delays = []
    for index, rise in enumerate(case.follow_ready, 1):
        delay = edges[f"start_{index}"] - edges[f"ready_rise_{rise}"]
        if not 0 < delay - macro.FOLLOW_DELAY < 1e-9:
            raise RuntimeError(f"{case.name}: start {index} came {delay * 1e9:.3g} ns after rise {rise} of ready, "
                               f"not {macro.FOLLOW_DELAY * 1e9:.3g} ns")
        delays.append(delay * 1e9)
    timing["start_after_ready_ns"] = delays
    return timing


def run_host(die, name, inputs, code, netlist):
    """One deck of the die, from its present code, converting the inputs at the new code."""
    case = host_case(name, inputs, die.present, code)
    folder = die.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(macro.deck(case, PROCESS, VDD, str(die.header), str(netlist)))
    text, cpu = macro.spice(name, path, folder)
    die.cpu += cpu
    try:
        results = macro.reads(case, text, VDD)
        timing = host_timing(case, text)
    except ValueError as problem:
        raise RuntimeError(f"{die.name} {name}: {problem}; see {folder}") from None
    written_from = die.present
    die.present = code
    return results, timing, written_from, cpu


def search(die, netlist):
    """The product's search, every pair of references one deck of the whole macro."""

    def convert(code):
        step = len(die.calls) + 1
        print(f"search_macro: {die.name}: step {step} at code {code} started", flush=True)
        results, timing, written_from, cpu = run_host(die, f"step_{step}_code_{code}", REFERENCES, code, netlist)
        (reference, reference_over), (double, double_over) = results
        die.calls.append({"code": code, "from": written_from, "codes": (reference, double),
                          "flags": (reference_over, double_over), "cpu": cpu, **timing})
        print(f"search_macro: {die.name}: step {step} at code {code}: Tref {reference} over {reference_over}, "
              f"2Tref {double} over {double_over}, {cpu:.0f} CPU s", flush=True)
        return reference, reference_over, double, double_over

    die.result = search_trim(convert)
    print(f"search_macro: {die.name}: code {die.result.code}, "
          f"{die.result.calibration.resolution_s * 1e12:.3f} ps, {die.result.conversions} conversions, "
          f"{die.cpu:.0f} CPU s", flush=True)


def convert_checked(die, netlist):
    """Write the found code, then convert both references and the checked inputs in one chain."""
    code = die.result.code
    print(f"search_macro: {die.name}: converting 0.7, 0.9 and 1.1 ns at code {code}", flush=True)
    results, timing, written_from, cpu = run_host(die, f"checked_code_{code}", REFERENCES + CHECKED, code, netlist)
    codes = [value for value, _ in results]
    calibration = solve(codes[0], codes[1])
    report = error_lsb(calibration, codes[2:], CHECKED)
    die.final = {"code": code, "from": written_from, "codes": codes, "flags": [over for _, over in results],
                 "calibration": calibration, "errors": report.errors_lsb, "worst": report.worst_lsb, "cpu": cpu,
                 **timing}
    print(f"search_macro: {die.name}: codes {' '.join(map(str, codes))}, worst error {report.worst_lsb:.3f} LSB, "
          f"{cpu:.0f} CPU s", flush=True)


def run_die(die, netlist, checked):
    try:
        search(die, netlist)
        if checked:
            convert_checked(die, netlist)
    except Exception as problem:  # noqa: BLE001 - every failure goes into the record
        die.error = f"{type(problem).__name__}: {problem}"
        print(f"search_macro: {die.name}: failed: {die.error}", flush=True)
    return die


def picoseconds(seconds):
    return f"{seconds * 1e12:.3f}"


def die_lines(die, ring_code, ring_ps):
    lines = [die.name[0].upper() + die.name[1:], "-" * len(die.name), ""]
    rows = []
    steps = die.result.steps if die.result else []
    for index, call in enumerate(die.calls):
        reference, double = call["codes"]
        try:
            r = picoseconds(solve(reference, double).resolution_s) if not any(call["flags"]) else "none"
        except ValueError:
            r = "none"
        decision = steps[index].decision if index < len(steps) else "not returned"
        written = call["code"] != call["from"]
        rows.append((index + 1, call["from"], call["code"], reference, int(call["flags"][0]), double,
                     int(call["flags"][1]), r, decision, f"{call['write_to_fall_ns']:.3g}" if written else "",
                     f"{call['write_to_ready_ns']:.3g}" if written else "", f"{call['cpu']:.0f}"))
    lines += table(rows, ("Step", "From", "Code", "Tref", "over", "2Tref", "over", "r (ps)", "Decision",
                          "Write to fall (ns)", "Write to ready (ns)", "CPU (s)"))
    lines.append("")
    figures = []
    if die.result:
        figures += [("Code found", die.result.code),
                    ("r from its calibration", f"{picoseconds(die.result.calibration.resolution_s)} ps"),
                    ("Conversions of the pair", die.result.conversions)]
    else:
        figures.append(("Search", die.error or "not run"))
    figures.append(("Ring bench's code on the core alone", f"{ring_code} ({ring_ps:.3f} ps)"))
    if die.result:
        figures.append(("Code found less the ring bench's", f"{die.result.code - ring_code:+d}"))
    figures += protocol(die.calls)
    runs = f"{len(die.calls)} run" + "s" * (len(die.calls) != 1)
    figures.append(("CPU time of the search", f"{sum(call['cpu'] for call in die.calls):.0f} s in {runs}"))
    if die.result and die.error:
        figures.append(("Failure", die.error))
    lines += table(figures, ("Figure", "Value"))
    return lines + [""]


def protocol(calls):
    """Ranges of the host's edges over a die's decks, each against its rise of ready."""
    writes = [call["write_after_ready_ns"] for call in calls if "write_after_ready_ns" in call]
    falls = [call["write_to_fall_ns"] for call in calls if "write_to_fall_ns" in call]
    starts = [delay for call in calls for delay in call["start_after_ready_ns"]]
    spans = []
    for name, values in (("Write after ready", writes), ("Write to the fall of ready", falls),
                         ("Start after ready", starts)):
        if values:
            spans.append((name, f"{min(values):.3f} to {max(values):.3f} ns"))
    return spans


def keep(path, commit, chosen, dice):
    """Write every deck's figures, so that a run outlives a fault in the record."""
    results = {"commit": commit, "seed": chosen, "dice": []}
    for die in dice:
        entry = {"name": die.name, "calls": die.calls, "cpu": die.cpu, "error": die.error,
                 "code": die.result.code if die.result else None,
                 "resolution_ps": die.result.calibration.resolution_s * 1e12 if die.result else None}
        if die.final:
            entry["final"] = dict(die.final, calibration=[die.final["calibration"].resolution_s,
                                                          die.final["calibration"].offset_s])
        results["dice"].append(entry)
    path.write_text(json.dumps(results, indent=1, default=str) + "\n")


def write_record(commit, seeds, candidates, chosen, dice, ring, checks, extra_cpu):
    nominal, worst = dice
    lines = ["Trim search on the whole macro", "==============================", "",
             f"Generated by ``make search`` (``scripts/search_macro.py``) from the extracted core of commit {commit}. "
             "Do not edit it by hand.", "",
             "The product's trim search (``search_trim``) decides from the codes and flags of the two",
             "references alone. This page runs it on conversions of the whole macro, driven as a host drives",
             "it, on the nominal die and on the mismatch seed whose untrimmed resolution lies farthest from",
             "14 ps, and then converts three inputs on that seed at the code found.", "",
             "Method", "------", "",
             f"Every call of the search is one deck of the whole macro at {PROCESS}, {VDD} V and {TEMP} C, with the",
             "extracted core with merged fingers and the logic co-simulated, as the convert bench runs it. The",
             "macro powers up at the die's present code (128 for the first call, then the code last written).",
             f"The host writes the new code {WRITE_DELAY * 1e9:g} ns after ``ready`` rises, and Tref (0.6 ns) and then 2Tref",
             f"(1.2 ns) are converted, each started {macro.FOLLOW_DELAY * 1e9:g} ns after ``ready`` rises again. A call fails",
             "when a measure fails, when ``ready`` is not high at the write, or when ``ready`` does not fall",
             "and rise again before the first start. Two ngspice runs go at a time, one thread each, and CPU",
             "time is the rusage of each run.", "",
             "The kit draws each transistor's mismatch in the order of the flattened netlist, and the ring",
             "bench instantiates the core first. The macro's subcircuit is therefore written with the core's",
             "instance first in these decks, and the draws of every transistor of the core are compared with",
             "those of the ring bench's own deck of the seed before the search starts. Without that order the",
             "macro's core would be another die than the ring bench's seed.", "",
             "Seed", "----", "",
             f"The ring bench ran on {SAMPLES} seeds at {PROCESS}. Its r at code 128 is interpolated between codes 0 and",
             f"255, so the {CANDIDATES} seeds farthest from 14 ps were simulated at code 128 on the core alone, and the",
             "one farther from 14 ps was taken.", ""]
    rows = []
    for seed, figures in sorted(seeds.items()):
        simulated = f"{candidates[seed][0]:.3f}" if seed in candidates else ""
        rows.append((seed, f"{figures['untrimmed_interpolated_ps']:.3f}", simulated, int(figures["trim_code"]),
                     f"{figures['resolution_ps']:.3f}", "chosen" if seed == chosen else ""))
    lines += table(rows, ("Seed", "r at 128, interpolated (ps)", "r at 128, simulated (ps)", "Ring code",
                          "r at ring code (ps)", ""))
    lines += ["", f"The core's {checks} transistors carry the same draws in the macro deck as in the ring bench's",
              f"run of seed {chosen}.", ""]
    lines += die_lines(nominal, *ring)
    lines += die_lines(worst, int(seeds[chosen]["trim_code"]), seeds[chosen]["resolution_ps"])
    lines += ["Conversions at the code found", "-----------------------------", ""]
    if not worst.final:
        lines += [f"The three inputs were not converted, because the search on seed {chosen} failed.", ""]
    else:
        final = worst.final
        if final["code"] != final["from"]:
            written = f"powers up at code {final['from']}, where the search left the die, and writes code {final['code']}"
        else:
            written = f"powers up at code {final['code']}, which the search converted last"
        lines += [f"One deck of seed {chosen} {written}. It then converts Tref, 2Tref, 0.7, 0.9 and 1.1 ns,",
                  f"each started {macro.FOLLOW_DELAY * 1e9:g} ns after ``ready`` rises, and the two references "
                  "calibrate the three inputs.", ""]
        rows = [(f"{t * 1e9:g}", code, over, f"{error:+.3f}" if t in CHECKED else "reference")
                for t, code, over, error in zip(REFERENCES + CHECKED, final["codes"], final["flags"],
                                                [0.0, 0.0] + final["errors"])]
        lines += table(rows, ("Input (ns)", "Code", "over", "Error (LSB)"))
        lines += ["", *table([
            ("r", f"{picoseconds(final['calibration'].resolution_s)} ps"),
            ("Offset", f"{final['calibration'].offset_s * 1e9:.4f} ns"),
            ("Worst error", f"{final['worst']:.3f} LSB"),
            ("Start after ready", f"{min(final['start_after_ready_ns']):.3f} to "
                                  f"{max(final['start_after_ready_ns']):.3f} ns"),
            ("CPU time", f"{final['cpu']:.0f} s"),
        ], ("Figure", "Value")), ""]
    total = nominal.cpu + worst.cpu + extra_cpu
    lines += ["CPU time", "--------", "",
              f"All runs took {total:.0f} CPU-s, of which {extra_cpu:.0f} s for the runs on the core alone and the",
              "comparisons of the draws.", ""]
    doc = ROOT / "doc/search_record.rst"
    doc.write_text("\n".join(lines))
    print(f"search_macro: wrote {doc}", flush=True)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: search_macro.py RING_RUNS_FOLDER")
    core, commit = setup()
    seeds = ring_seeds(Path(sys.argv[1]).resolve())

    # Give every ngspice run the kit's set-up
    out = ROOT / "build/search"
    for name in ("nominal", "seed", "core"):
        shutil.rmtree(out / name, ignore_errors=True)
    (out / "init").mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", out / "init/.spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "init")
    netlist = macro_netlist(out / "cells.spice", core)
    nominal_header = header(out / "header_nominal.spice", None)

    # Take the seeds farthest from 14 ps at code 128 by the ring bench's interpolation
    target = RESOLUTION_TARGET_S * 1e12
    ranked = sorted(seeds, key=lambda seed: -abs(seeds[seed]["untrimmed_interpolated_ps"] - target))
    picked = ranked[:CANDIDATES]
    headers = {seed: header(out / f"header_seed_{seed}.spice", seed) for seed in picked}
    listed = ", ".join(f"{seed} ({seeds[seed]['untrimmed_interpolated_ps']:.2f} ps)" for seed in picked)
    print(f"search_macro: seeds farthest from 14 ps at code 128: {listed}", flush=True)

    # Compare the core's draws in each deck with the ring bench's own deck of the seed
    devices = transistors(core)
    references = {}
    extra_cpu = 0.0
    checks = 0

    def compare(seed, text, name):
        nonlocal extra_cpu, checks
        folder = out / "core" / f"draws_{seed}"
        if seed not in references:
            references[seed], cpu = draws(ring_reference(seeds[seed]), devices, "", folder, "ring")
            extra_cpu += cpu
        reference = references[seed]
        own, cpu = draws(text, devices, "xdut." if name == "macro" else "", folder, name)
        extra_cpu += cpu
        checks = same_draws(reference, own, f"seed {seed}, {name} deck")
        print(f"search_macro: seed {seed}: the {name} deck gives the core the ring bench's draws on all "
              f"{checks} transistors", flush=True)

    decks = {seed: default_deck(headers[seed], core) for seed in picked}
    for seed in picked:
        compare(seed, decks[seed], "core")

    # Simulate r at code 128 on both, and run the ring bench's search on the nominal die
    with ThreadPoolExecutor(JOBS) as pool:
        defaults = {seed: pool.submit(resolution_at_default, decks[seed], out / "core" / f"seed_{seed}")
                    for seed in picked}
        nominal_ring = pool.submit(ring_search, nominal_header, core, out / "core" / "nominal")
        candidates = {seed: future.result() for seed, future in defaults.items()}
        ring_code, ring_ps, ring_cpu = nominal_ring.result()
    extra_cpu += ring_cpu + sum(cpu for _, cpu in candidates.values())
    for seed, (r, cpu) in candidates.items():
        print(f"search_macro: seed {seed}: r at code 128 {r:.3f} ps on the core alone, {cpu:.0f} CPU s", flush=True)
    print(f"search_macro: nominal die: ring search code {ring_code}, {ring_ps:.3f} ps, {ring_cpu:.0f} CPU s",
          flush=True)
    chosen = max(picked, key=lambda seed: abs(candidates[seed][0] - target))
    print(f"search_macro: seed {chosen} chosen", flush=True)
    probe = host_case("draws", REFERENCES, macro.DEFAULT_TRIM, TRIM_MAX)
    compare(chosen, macro.deck(probe, PROCESS, VDD, str(headers[chosen]), str(netlist)), "macro")
    dice = [Die("nominal die", None, nominal_header, out / "nominal"),
            Die(f"seed {chosen}", chosen, headers[chosen], out / "seed")]

    # Search both dice side by side, then convert on the seed at its code
    with ThreadPoolExecutor(JOBS) as pool:
        done = list(pool.map(lambda die: run_die(die, netlist, die.seed is not None), dice))
    keep(out / "results.json", commit, chosen, done)
    write_record(commit, seeds, candidates, chosen, done, (ring_code, ring_ps), checks, extra_cpu)
    failed = [die for die in done if die.error]
    if failed:
        raise SystemExit("error: " + "; ".join(f"{die.name}: {die.error}" for die in failed))


if __name__ == "__main__":
    main()
