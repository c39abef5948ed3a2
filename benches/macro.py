"""Whole-macro bench decks"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from malrit.measure import code_from_levels, logic_level, parse_figures  # noqa: E402

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC = {
    "cosim": ROOT / "build/logic/logic_cosim.inc",
    "transistors": ROOT / "build/logic/malrit_logic.spice",
}
# trim code on the macro's pins, about 14 ps at tt on the nominal die
DEFAULT_TRIM = 128
TRIM_PINS = [f"trim_{bit}" for bit in range(8)]
# the ring bench's line that sets the target of its trim search
TARGET_LINE = re.compile(r"^set target_ps = \S+$", re.M)
SEARCH_FIGURES = ["trim_code", "resolution_ps", "trim_residual_steps", "trim_low_ps", "trim_high_ps",
                  "trim_first_code", "resolution_first_ps", "trim_second_code", "resolution_second_ps"]


OUTPUTS = [f"code_{bit}" for bit in range(10)] + ["over", "ready", "valid"]
EDGE = 50e-12
SOURCE_OHMS = 50
CLOCK_PERIOD = 5e-9
EN_RISE = 2e-9
OUTPUT_LOAD = "5f"
# first start of a case with fixed edges, one clock after ready at the slowest corner
T_START = 42e-9
PULSE = 0.5e-9
# a chained start comes right after ready rises, as a host that polls ready would give it
FOLLOW_DELAY = 0.1e-9

# bits of the pass counter, which must hold the longest conversion's passes
PASS_BITS = 10

# CPU time of every ngspice run of this bench
CPU_SECONDS = []

# slowest loop and smallest shrink expected at each process, for run lengths only
LOOP_MAX = {"tt": 4.6e-9, "ss": 6.6e-9, "ff": 4.0e-9}
SHRINK_MIN = {"tt": 8e-12, "ss": 11e-12, "ff": 8e-12}


@dataclass
class Case:
    """One deck: start and stop pulses as (rise time, high time) pairs."""
    name: str
    starts: list
    stops: list
    reads: int = 1
    stop_at: float = 0.0
    logic: str = "cosim"
    extra_measures: list = field(default_factory=list)
    extra_saves: list = field(default_factory=list)
    enable: bool = True
    clock: bool = True
    stop_when: str = "valid"
    follow: list = field(default_factory=list)
    follow_delay: float = 0.0
    idle_after: float = 0.0
    trim: int = DEFAULT_TRIM
    # (rise of ready, delay after it, code): host writes timed from ready
    trim_writes: list = field(default_factory=list)
    # rise of ready that starts each followed conversion, where a write adds a rise
    follow_ready: list = None
    count_passes: bool = False


def corner():
    process = os.environ.get("SIGNOFF_PROCESS")
    vdd = os.environ.get("SIGNOFF_VDD")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not all((process, vdd, header, netlist)):
        raise SystemExit("error: run under signoff, which sets SIGNOFF_PROCESS, _VDD, _HEADER and _NETLIST")
    return process, float(vdd), header, netlist


def levels(netlist, cells):
    """Includes of the levels above the leaves that the netlist does not already hold."""
    text = Path(netlist).read_text(errors="replace").lower()
    given = [cell for cell in cells if f".subckt {cell} " in text]
    # a drawn core comes flat, so the ring inside it needs no netlist of its own
    if "core" in given:
        given.append("ring")
    return [f".include {ROOT}/cells/{cell}.spice" for cell in cells if cell not in given]


def probe(netlist, path):
    """Name of an inner net of the core, flattened as the extraction writes it."""
    text = Path(netlist).read_text(errors="replace").lower()
    if ".subckt core " in text and ".subckt ring " not in text:
        return path.replace(".", "_")
    return path


def conversion(name, interval, process, start_high=PULSE, stop_high=PULSE, start=T_START):
    """One conversion of the given interval, with the run long enough for it."""
    return Case(name, [(start, start_high)], [(start + interval, stop_high)],
                stop_at=start + conversion_time(interval, process))


def chain(name, inputs, process, start=None):
    """Conversions in one deck, each started one clock after ready rises, or the first at start."""
    if start is None:
        return Case(name, [], [], reads=len(inputs),
                    stop_at=T_START + sum(conversion_time(t, process) for t in inputs),
                    follow=inputs, follow_delay=FOLLOW_DELAY)
    return Case(name, [(start, PULSE)], [(start + inputs[0], PULSE)], reads=len(inputs),
                stop_at=start + sum(conversion_time(t, process) for t in inputs),
                follow=inputs[1:], follow_delay=FOLLOW_DELAY)


def conversion_time(interval, process):
    """Generous time for one conversion of the given interval, with its states."""
    passes = interval / SHRINK_MIN[process] + 4
    return passes * LOOP_MAX[process] + 120e-9


def pwl(pulses, vdd, tstop):
    """PWL text for high pulses with 50 ps edges."""
    points = [(0.0, 0.0)]
    for rise, width in pulses:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + width, vdd),
                   (rise + 2 * EDGE + width, 0.0)]
    if points[-1][0] < tstop:
        points.append((tstop, points[-1][1]))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(case, process, vdd, header, netlist):
    tstop = case.stop_at
    logic = LOGIC[case.logic]
    if not logic.exists():
        raise SystemExit(f"error: {logic} is missing; run make logic first")
    threshold = vdd / 2
    source = "fixed" if case.follow else "src"
    lines = [
        f"* Malrit {case.name} at {process}",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}",
        *levels(netlist, ("ring", "core", "malrit")),
        f".include {logic}",
        "",
        "* supply and inputs through 50 ohm",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"ven en_src 0 pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + EDGE:.6g} {vdd if case.enable else 0} {tstop:.6g} {vdd if case.enable else 0})",
        f"ren en_src en {SOURCE_OHMS}",
        (f"vclk clk_src 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE:.6g} {CLOCK_PERIOD:.6g})"
         if case.clock else "vclk clk_src 0 0"),
        f"rclk clk_src clk {SOURCE_OHMS}",
        f"vstart start_{source} 0 pwl({pwl(case.starts, vdd, tstop)})",
        f"rstart start_src start {SOURCE_OHMS}",
        f"vstop stop_{source} 0 pwl({pwl(case.stops, vdd, tstop)})",
        f"rstop stop_src stop {SOURCE_OHMS}",
    ]
    lines += trim_sources(case, vdd)
    if case.trim_writes and not case.follow:
        raise SystemExit(f"error: {case.name}: trim writes timed from ready need a chained deck")
    lines += [
        "",
        "xdut vdd vss en clk start stop ready valid " + " ".join(OUTPUTS[:10]) + " over "
        + " ".join(TRIM_PINS) + " malrit",
        "",
        "* receiver pin loads",
    ]
    lines += [f"cload_{name} {name} 0 {OUTPUT_LOAD}" for name in OUTPUTS]
    counted = case.idle_after > 0 or case.stop_when == "valid" and case.reads > 1
    if case.follow or counted:
        lines += [""] + counters(case)
    saves = ["v(" + name + ")" for name in OUTPUTS] + case.extra_saves
    if counted:
        saves.append("v(done)")
    if case.count_passes:
        if not case.follow:
            raise SystemExit(f"error: {case.name}: passes are counted only in chained decks")
        lines += [""] + pass_counter(netlist)
        saves += [f"v(passes_{bit})" for bit in range(PASS_BITS)]
    lines += [
        "",
        "* The trim selects tie the logic to 19 points around the ring, and Sparse 1.3 then",
        "* spends most of each step factoring (4 times the CPU time for the same code), so KLU",
        "* solves these transient-only decks.",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
    ]
    if counted:
        lines.append(f"stop when v(done) > {0.95 * vdd:.4g}")
    elif case.stop_when:
        # end the run once the output is fully high, since the rest is idle clocking
        lines.append(f"stop when v({case.stop_when}) > {0.95 * vdd:.4g}")
    lines.append(f"tran 20p {tstop:.6g} 0 20p")

    # read every bit as valid crosses half the supply, since the code must already stand
    for read in range(1, case.reads + 1):
        lines.append(f"meas tran valid_{read} when v(valid)={threshold} rise={read}")
        for name in OUTPUTS[:11]:
            lines.append(f"meas tran read{read}_{name} find v({name}) at=$&valid_{read}")
        if case.count_passes:
            for bit in range(PASS_BITS):
                lines.append(f"meas tran read{read}_passes_{bit} find v(passes_{bit}) at=$&valid_{read}")
    if case.enable:
        lines.append(f"meas tran armed_at when v(ready)={threshold} rise=1")
    lines += case.extra_measures
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_sources(case, vdd):
    """Trim pins through 50 ohm, each bit held at its code or stepped by the writes that move it."""
    codes = [case.trim] + [code for _, _, code in case.trim_writes]
    lines = ["* trim code " + ", then ".join(str(code) for code in codes)
             + (", each write timed from ready" if case.trim_writes else "")]
    for bit, pin in enumerate(TRIM_PINS):
        levels = [code >> bit & 1 for code in codes]
        terms = [f"{vdd * levels[0]:.6g}"]
        for write, (before, after) in enumerate(zip(levels, levels[1:]), 1):
            if after != before:
                terms.append(f"{after - before:+d} * v(trim_write_{write})")
        if len(terms) == 1:
            lines.append(f"v{pin} {pin}_src 0 {terms[0]}")
        else:
            lines.append(f"b{pin} {pin}_src 0 v = " + " ".join(terms))
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHMS}")
    return lines


def counters(case):
    """XSPICE flip-flops that count rises of ready and valid.

    Each followed conversion starts its delay after ready rises once more, and done
    rises with the last valid that the case reads.
    """
    lines = [
        "* count rises of ready and valid",
        "aedges [ready valid] [d_ready d_valid] edge_in",
        "ahigh d_high edge_high",
    ]
    # a case without fixed edges starts its first conversion after the first ready
    first_ready = 2 if case.starts else 1
    follow_ready = case.follow_ready or [index + first_ready - 1 for index in range(1, len(case.follow) + 1)]
    if len(follow_ready) != len(case.follow):
        raise SystemExit(f"error: {case.name}: {len(follow_ready)} rises of ready for {len(case.follow)} conversions")
    rises = max([2] + follow_ready + [rise for rise, _, _ in case.trim_writes])
    last = "d_high"
    for count in range(1, rises + 1):
        lines.append(f"aready_{count} {last} d_ready NULL NULL d_ready_{count} NULL edge_flop")
        last = f"d_ready_{count}"
    last = "d_high"
    for count in range(1, case.reads + 1):
        lines.append(f"avalid_{count} {last} d_valid NULL NULL d_valid_{count} NULL edge_flop")
        last = f"d_valid_{count}"
    if case.idle_after:
        # end a given time after the macro is armed again
        lines += ["aidle d_ready_2 d_idle edge_idle",
                  f".model edge_idle d_buffer rise_delay={case.idle_after:.6g} fall_delay={case.idle_after:.6g}"]
        last = "d_idle"
    lines.append(f"adone [{last}] [done] edge_out")

    if case.trim_writes:
        lines += ["", "* host writes of the trim, each a set time after a rise of ready"]
        for write, (rise, delay, _) in enumerate(case.trim_writes, 1):
            lines += [
                f"atrim_at_{write} d_ready_{rise} d_trim_write_{write} edge_trim_{write}",
                f".model edge_trim_{write} d_buffer rise_delay={delay:.6g} fall_delay={delay:.6g}",
            ]
        writes = " ".join(f"d_trim_write_{write}" for write in range(1, len(case.trim_writes) + 1))
        pins = " ".join(f"trim_write_{write}" for write in range(1, len(case.trim_writes) + 1))
        lines.append(f"atrim_out [{writes}] [{pins}] edge_out")

    if case.follow:
        lines += ["", "* conversions that follow each re-arm"]
        for index, interval in enumerate(case.follow, 1):
            # the stop leaves the interval after the start through two equal paths
            lines += [
                f"await_{index} d_ready_{follow_ready[index - 1]} d_go_{index} edge_wait",
                f"astart_late_{index} d_go_{index} d_start_late_{index} edge_pulse",
                f"astart_end_{index} d_start_late_{index} d_start_end_{index} edge_not",
                f"astart_{index} [d_go_{index} d_start_end_{index}] d_start_{index} edge_and",
                f"astop_at_{index} d_go_{index} d_stop_at_{index} edge_interval_{index}",
                f"astop_late_{index} d_stop_at_{index} d_stop_late_{index} edge_pulse",
                f"astop_end_{index} d_stop_late_{index} d_stop_end_{index} edge_not",
                f"astop_{index} [d_stop_at_{index} d_stop_end_{index}] d_stop_{index} edge_and",
                f".model edge_interval_{index} d_buffer rise_delay={interval:.6g} fall_delay={interval:.6g}",
            ]
        starts = " ".join(f"d_start_{index}" for index in range(1, len(case.follow) + 1))
        stops = " ".join(f"d_stop_{index}" for index in range(1, len(case.follow) + 1))
        # d_or takes two inputs or more, so a single follow goes through a buffer
        gather = "edge_or" if len(case.follow) > 1 else "edge_copy"
        if len(case.follow) > 1:
            starts, stops = f"[{starts}]", f"[{stops}]"
        lines += [
            f"astart_any {starts} d_start {gather}",
            f"astop_any {stops} d_stop {gather}",
            "afollow [d_start d_stop] [start_follow stop_follow] edge_out",
            "bstart start_src 0 v = v(start_fixed) + v(start_follow)",
            "bstop stop_src 0 v = v(stop_fixed) + v(stop_follow)",
            f".model edge_wait d_buffer rise_delay={max(case.follow_delay, 1e-12):.6g} "
            f"fall_delay={max(case.follow_delay, 1e-12):.6g}",
            f".model edge_pulse d_buffer rise_delay={PULSE + EDGE:.6g} fall_delay={PULSE + EDGE:.6g}",
            ".model edge_not d_inverter rise_delay=1p fall_delay=1p",
            ".model edge_and d_and rise_delay=1p fall_delay=1p",
            ".model edge_or d_or rise_delay=1p fall_delay=1p",
            ".model edge_copy d_buffer rise_delay=1p fall_delay=1p",
        ]
    lines += [
        ".model edge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f".model edge_out dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE:.6g} t_fall={EDGE:.6g}",
        ".model edge_high d_pullup",
        ".model edge_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
    ]
    return lines


def pass_counter(netlist):
    """XSPICE ripple counter of the rises of the TSPC's buffered clock, cleared while arm is low."""
    tap = "xdut.xcore." + probe(netlist, "xtff.ck")
    lines = [
        "* count the rises of the buffered tap in each conversion, cleared while arm is low",
        f"apasses_in [{tap} xdut.arm] [d_tap d_arm] edge_in",
        "apasses_clear d_arm d_arm_n edge_not",
    ]
    clock = "d_tap"
    for bit in range(PASS_BITS):
        lines.append(f"apasses_{bit} d_passes_{bit}_n {clock} NULL d_arm_n d_passes_{bit} d_passes_{bit}_n edge_flop")
        clock = f"d_passes_{bit}_n"
    lines.append(f"apasses_out [{' '.join(f'd_passes_{bit}' for bit in range(PASS_BITS))}] "
                 f"[{' '.join(f'passes_{bit}' for bit in range(PASS_BITS))}] edge_out")
    return lines


def pass_counts(case, text, vdd):
    """Rises of the buffered tap counted in every conversion that a case reads."""
    names = [f"read{read}_passes_{bit}" for read in range(1, case.reads + 1) for bit in range(PASS_BITS)]
    values = parse_figures(text, names)
    return [code_from_levels([values[f"read{read}_passes_{bit}"] for bit in range(PASS_BITS)], vdd)
            for read in range(1, case.reads + 1)]


def run(case, folder):
    """Write and run one deck; return its log text and CPU seconds."""
    process, vdd, header, netlist = corner()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.name}.sp"
    path.write_text(deck(case, process, vdd, header, netlist))
    text, cpu = spice(case.name, path, folder)
    check_armed(case, text)
    return text, cpu


def spice(name, path, folder):
    """Run one written deck in its folder; return its log text and CPU seconds."""
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"

    # keep stderr apart, because its notes land inside half-written stdout lines
    with open(log, "w") as out, open(errors, "w") as err:
        child = subprocess.Popen(["ngspice", "-b", str(path)], stdout=out, stderr=err, cwd=folder)
        _, status, usage = os.wait4(child.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    CPU_SECONDS.append(cpu)
    text = log.read_text(errors="replace")
    both = text + errors.read_text(errors="replace")
    if status != 0 or "Error" in both and "simulation(s) aborted" in both:
        raise RuntimeError(f"{name}: ngspice failed, see {log} and {errors}")
    return text, cpu


def check_armed(case, text):
    """Fail a case whose first start came before the macro was armed."""
    if case.enable and case.starts:
        armed = parse_figures(text, ["armed_at"])["armed_at"]
        if armed >= case.starts[0][0]:
            raise RuntimeError(f"{case.name}: ready rose at {armed * 1e9:.3g} ns, after the first start")


def reads(case, text, vdd):
    """Codes and over flags of every conversion that a case reads."""
    names = [f"read{read}_{name}" for read in range(1, case.reads + 1) for name in OUTPUTS[:11]]
    values = parse_figures(text, names)
    results = []
    for read in range(1, case.reads + 1):
        levels = [values[f"read{read}_code_{bit}"] for bit in range(10)]
        results.append((code_from_levels(levels, vdd), logic_level(values[f"read{read}_over"], vdd)))
    return results


def run_all(cases, jobs):
    """Run cases in parallel, one ngspice thread each, and report progress."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/macro"))
    start = time.time()

    def one(case):
        text, cpu = run(case, folder / case.name)
        print(f"{case.name}: done in {cpu:.0f} CPU s", flush=True)
        return case, text, cpu

    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(one, cases))
    print(f"{len(cases)} decks in {time.time() - start:.0f} s wall", flush=True)
    return done


def report_cpu():
    print(f"cpu_minutes = {sum(CPU_SECONDS) / 60:.3g}", flush=True)


def core_deck(header, netlist, bench, title=None):
    """A deck of the core alone from a ring deck's text, with the corner's models and cells."""
    lines = bench.splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include $ROOT/cells/")]
    text = "\n".join([title or lines[0], f".include {header}", f".include {netlist}",
                      *levels(netlist, ("ring", "core"))] + body) + "\n"
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return re.sub(r"xcore\.xring\.(n\d+)\b", lambda node: "xcore." + probe(netlist, "xring." + node[1]), text)


def trim_search(target_ps=14):
    """Figures of the ring bench's own search for the target shrink, on the core alone."""
    _, _, header, netlist = corner()
    bench = (ROOT / "benches/ring.sp").read_text()
    bench, count = TARGET_LINE.subn(f"set target_ps = {target_ps:g}", bench)
    if count != 1:
        raise SystemExit(f"error: benches/ring.sp has {count} lines 'set target_ps = ...', expected one")
    text = core_deck(header, netlist, bench)

    # a search for another target keeps its own folder and figure names
    suffix = "" if target_ps == 14 else f"_{target_ps:g}ps".replace(".", "p")
    name = "trim_search" + suffix
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/macro")) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, cpu = spice(name, path, folder)
    found = parse_figures(log, SEARCH_FIGURES)
    print(f"trim search for {target_ps:g} ps: code {found['trim_code']:.0f}, {found['resolution_ps']:.4g} ps "
          f"on the core ({found['trim_residual_steps']:.2f} steps off), done in {cpu:.0f} CPU s", flush=True)
    print(f"trim_code{suffix} = {found['trim_code']:.0f}")
    print(f"trim_search{suffix}_ps = {found['resolution_ps']:.4g}")
    return found


def find_trim(target_ps=14):
    """Trim code for the target shrink on the core alone, by the ring bench's own search."""
    return int(round(trim_search(target_ps)["trim_code"]))
