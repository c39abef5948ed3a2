"""Model bench"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from macro import CPU_SECONDS, core_deck, corner, spice  # noqa: E402
from malrit import model  # noqa: E402
from malrit.measure import parse_figures  # noqa: E402

# middle trim code, where the NANDs' width ratio sets the designed shrink
CODE = 128
JOBS = 3
SOURCE_OHMS = 50
EDGE = 50e-12
PULSE_START = 0.3e-9
PULSE_WIDTH = 1.2e-9
STEP = 5e-12
LEAVES = ("ring_inv", "ring_nand", "trim_unit", "tspc_tff", "level_tap")
STAGE_DEVICES = {"ring_inv": {"n": ["xn"], "p": ["xp"]},
                 "ring_nand": {"n": ["xna", "xnb"], "p": ["xpa", "xpb"]}}
# devices that carry a ring edge; a NAND's side input holds its other PMOS off
SWITCHING = {"ring_inv": {"n": ["xn"], "p": ["xp"]},
             "ring_nand": {"n": ["xna", "xnb"], "p": ["xpa"]}}
# operating points: output held at y with the input at a, both as shares of the supply
OPERATING_POINTS = {"n_full": (1.0, 1.0), "n_half": (1.0, 0.5), "n_fit": (0.7, 1.0), "n_low": (0.5, 1.0),
                    "p_full": (0.0, 0.0), "p_half": (0.0, 0.5), "p_fit": (0.3, 0.0), "p_low": (0.5, 0.0)}
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
# Noise slower than 1/(2 pi 2 ns) moves both edges of a pulse within full scale alike and
# cancels in its width, so the .noise band starts there.
NOISE_BAND = (1 / (2 * math.pi * 2e-9), 1e12)
FULL_SCALE = 2e-9
OFFSET_RANGE = (2e-12, 400e-12)
OFFSET_STEPS = 8
RING_STOP = 70e-9
INSTANCE = re.compile(r"^(x\S+)\s+(.*)$", re.I)
EXPRESSION = re.compile(r"\{([^}]*)\}")


# ---------------------------------------------------------------- netlists

def subckts(text):
    """Every .subckt of a netlist, as name -> (ports, parameters, body lines)."""
    found = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            found[current] = (ports, defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and line.startswith("+"):
            found[current][2][-1] += " " + line[1:]
        elif current:
            found[current][2].append(line)
    return found


def instances(body):
    """Subcircuit instances of a body, as (name, nets, cell, parameters)."""
    found = []
    for line in body:
        match = INSTANCE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        plain = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append((match.group(1).lower(), [net.lower() for net in plain[:-1]], plain[-1].lower(), params))
    return found


def node_of(net):
    match = re.fullmatch(r"n(\d+)", net)
    return int(match.group(1)) if match else None


def post_layout(text):
    """The kit's devices with their estimated wiring switched off, as in an extracted netlist."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^x\S+\s.*\bsg13_lv_[np]mos\b", line, re.I) and "pre_layout" not in line:
            line = line.split("$")[0].rstrip() + " pre_layout=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


class Ring:
    """Stages of the ring and the cells on its nodes, from the ring and core schematics."""

    def __init__(self, leaves):
        levels = subckts((ROOT / "cells/ring.spice").read_text() + (ROOT / "cells/core.spice").read_text())
        self.leaves = leaves
        ring_ports, _, ring_body = levels["ring"]
        self.stages = {}
        self.loads = {}

        # take stages and loads of the ring
        for name, nets, cell, params in instances(ring_body):
            pins = self.pins(cell, nets, name)
            if cell in STAGE_DEVICES:
                node = node_of(pins["y"])
                if node is None or node in self.stages or node_of(pins["a"]) is None:
                    raise SystemExit(f"error: ring stage {name} is not one stage between two ring nodes")
                self.stages[node] = (name, cell, pins, params)
            else:
                self.add_load("xring_" + name, cell, pins, params)
        self.count = len(self.stages)
        if sorted(self.stages) != list(range(self.count)) or self.count % 2:
            raise SystemExit(f"error: the ring's stages drive {sorted(self.stages)}, not an even ring")
        for stage, (name, _, pins, _) in self.stages.items():
            if node_of(pins["a"]) != (stage - 1) % self.count:
                raise SystemExit(f"error: ring stage {name} is not driven by node {(stage - 1) % self.count}")

        # take the core's cells on the ring's port nodes
        core_body = levels["core"][2]
        self.core_names = {}
        for name, nets, cell, params in instances(core_body):
            if cell == "ring":
                self.core_names = dict(zip(ring_ports, nets))
        to_ring = {core: port for port, core in self.core_names.items()}
        for name, nets, cell, params in instances(core_body):
            if cell != "ring":
                self.add_load(name, cell, self.pins(cell, [to_ring.get(net, net) for net in nets], name), params)

    def pins(self, cell, nets, name):
        if cell not in self.leaves:
            raise SystemExit(f"error: {name} is a {cell}, which $SIGNOFF_NETLIST does not hold")
        ports = self.leaves[cell][0]
        if len(nets) != len(ports):
            raise SystemExit(f"error: {name} has {len(nets)} nets, {cell} has {len(ports)} ports")
        return dict(zip(ports, nets))

    def add_load(self, name, cell, pins, params):
        for node in {node_of(net) for net in pins.values()} - {None}:
            self.loads.setdefault(node, []).append((name, cell, pins, params))

    def kind(self, stage):
        """A stage's cell with its parameters, which stages of one kind share."""
        _, cell, _, params = self.stages[stage]
        return cell, tuple(sorted(params.items()))

    def extracted_name(self, node):
        """Name of a ring node in the flat extracted core."""
        return self.core_names.get(f"n{node}", f"xring_n{node}")


def extracted_caps(netlist_text):
    """Every capacitor of the extracted core, as (net, net, farads)."""
    cores = subckts(netlist_text)
    if "core" not in cores:
        raise SystemExit("error: $SIGNOFF_NETLIST holds no core")
    caps = []
    for line in cores["core"][2]:
        words = line.split()
        if words[0].lower().startswith("c") and len(words) >= 4:
            caps.append((words[1].lower().replace(".", "_"), words[2].lower().replace(".", "_"), float(words[3])))
    if not caps:
        raise SystemExit("error: the extracted core holds no wire capacitance")
    return caps


# ---------------------------------------------------------------- windows

def rest(node):
    """Supply that a ring node rests at: the even nodes are low."""
    return "vss" if node % 2 == 0 else "vdd"


class Window:
    """Stages first to last of the ring, from a plain inverter driven through 50 ohm.

    Every node of the window carries the cells and wire capacitance that it carries in the
    ring. The cells on a node are written out device by device, so that the extracted
    capacitance between a ring node and a cell's inner net reaches that net.
    """

    def __init__(self, ring, caps, tag, first, last, alone=False):
        self.ring, self.caps, self.tag = ring, caps, tag
        self.first, self.last, self.alone = first, last, alone
        self.nodes = list(range(first - 1, last + 1))
        self.nets = {}

    def net(self, node):
        if node not in self.nodes:
            return None
        return f"{self.tag}_{node}" if node >= 0 else f"{self.tag}_m{-node}"

    def window_node(self, ring_node, near):
        for node in self.nodes:
            if node % self.ring.count == ring_node % self.ring.count and abs(node - near) <= 1:
                return node
        return None

    def static(self, net):
        if net in ("vddv", "pulse_n", "clear_n", "fired"):
            return "vdd"
        if net == "vss" or net.startswith("sel_"):
            return net
        return None

    def stage(self, node, input_net, output_net):
        """One ring stage as its cell, with its side input held high."""
        name, cell, pins, params = self.ring.stages[node % self.ring.count]
        nets = []
        for port in self.ring.leaves[cell][0]:
            if port == "a":
                nets.append(input_net)
            elif port == "y":
                nets.append(output_net)
            else:
                nets.append(self.static(pins[port]) or "vdd")
        words = " ".join(f"{key}={value}" for key, value in params.items())
        return f"x{self.tag}_s{node} {' '.join(nets)} {cell} {words}".rstrip()

    def lines(self, width):
        """The whole window, its source, stages, node loads and wires."""
        start = self.nodes[0]
        low, high = ("0", "{vsup}") if (start - 1) % 2 == 0 else ("{vsup}", "0")
        rise, fall = PULSE_START + EDGE, PULSE_START + 2 * EDGE
        lines = [f"* window {self.tag}: stages {self.first} to {self.last}",
                 f"v{self.tag}_src {self.tag}_s 0 pwl(0 {low} {PULSE_START:g} {low} {rise:g} {high} "
                 f"{{{rise:g}+{width}}} {high} {{{fall:g}+{width}}} {low})",
                 f"r{self.tag}_src {self.tag}_s {self.tag}_in {SOURCE_OHMS}",
                 f"x{self.tag}_pre {self.tag}_in {self.net(start)} vdd vss ring_inv"]
        for node in range(self.first, self.last + 2):
            lines.append(self.stage(node, self.net(node - 1), self.net(node) or f"{self.tag}_end"))
        for node in self.nodes[1:]:
            lines += self.node_cells(node)
        return lines + self.wires()

    def node_cells(self, node):
        """The cells on one window node, each written once, at its lowest window node."""
        count = self.ring.count
        lines = []
        for name, cell, pins, params in self.ring.loads.get(node % count, []):
            mapped = {}
            for ring_node in {node_of(net) for net in pins.values()} - {None}:
                if ring_node == node % count:
                    mapped[ring_node] = node
                elif not self.alone:
                    mapped[ring_node] = self.window_node(ring_node, near=node)
            placed = min(value for value in mapped.values() if value is not None and value in self.nodes[1:])
            if placed != node:
                continue
            nets = {}
            for port, net in pins.items():
                ring_node = node_of(net)
                if ring_node is not None:
                    nets[port] = self.net(mapped[ring_node]) if mapped.get(ring_node) is not None else rest(ring_node)
                else:
                    nets[port] = self.static(net) or self.inner(net)
            lines += self.flatten(name, cell, nets, params)
        return lines

    def inner(self, extracted):
        """A window net for a net of the core that is not a ring node."""
        net = f"{self.tag}_{extracted}"
        self.nets[extracted] = net
        return net

    def flatten(self, name, cell, nets, params):
        """A cell written device by device, its inner nets named as the extraction names them."""
        ports, defaults, body = self.ring.leaves[cell]
        values = {**defaults, **params}
        lines = [f"* {name}: {cell}"]
        for device, device_nets, model_name, device_params in instances(body):
            mapped = [nets[net] if net in nets else self.inner(f"{name}_{net}") for net in device_nets]
            words = []
            for key, value in device_params.items():
                value = EXPRESSION.sub(lambda match: "{" + substitute(match.group(1), values) + "}", value)
                words.append(f"{key}={value}")
            if model_name.startswith("sg13_lv_") and "pre_layout" not in device_params:
                words.append("pre_layout=0")
            lines.append(f"x{self.tag}_{name}_{device} {' '.join(mapped)} {model_name} {' '.join(words)}")
        return lines

    def wires(self):
        """The extracted capacitors that reach the window, to ground where the far net is not in it."""
        count = self.ring.count
        places = {}
        for node in self.nodes[1:]:
            places[self.ring.extracted_name(node % count)] = self.net(node)
        places.update(self.nets)
        lines = []
        for index, (a, b, value) in enumerate(self.caps):
            here_a, here_b = places.get(a), places.get(b)
            if self.alone and here_a and here_b:
                lines += [f"c{self.tag}_w{index}a {here_a} vss {value:.6g}",
                          f"c{self.tag}_w{index}b {here_b} vss {value:.6g}"]
            elif here_a or here_b:
                lines.append(f"c{self.tag}_w{index} {here_a or 'vss'} {here_b or 'vss'} {value:.6g}")
        return lines


def substitute(expression, values):
    """A cell's parameters put into one of its expressions."""
    for key, value in values.items():
        expression = re.sub(rf"\b{re.escape(key)}\b", f"({value})", expression)
    return expression


def sel_sources(code):
    lines = [f"* trim code {code} as the control decodes it"]
    for unit, on in enumerate(model.trim_units_on(code)):
        lines.append(f"vsel{unit} sel_{unit} 0 {'{vsup}' if on else 0}")
    return lines


def deck_head(title, header, cells, vdd, code=CODE):
    return [title, f".include {header}", f".include {cells}", "",
            f".param vsup={vdd}", f".param width={PULSE_WIDTH:g}",
            "vvdd vdd 0 {vsup}", "vvss vss 0 0", *sel_sources(code), ""]


# ---------------------------------------------------------------- decks

def changed_units(code):
    """Trim units whose state at a code differs from that at the model's code."""
    return {unit for unit, (now, then) in enumerate(zip(model.trim_units_on(code), model.trim_units_on(CODE)))
            if now != then}


def stage_windows(ring, code):
    """Stages whose window holds a trim unit that a code switches; all of them at the model's code."""
    if code == CODE:
        return list(range(ring.count))
    units = changed_units(code)
    nodes = set()
    for node, loads in ring.loads.items():
        for name, cell, pins, params in loads:
            if cell == "trim_unit" and int(re.sub(r"\D", "", pins["sel"])) in units:
                nodes.add(node)
    return [stage for stage in range(ring.count)
            if any((stage + offset) % ring.count in nodes for offset in range(-3, 3))]


def stage_deck(ring, caps, header, cells, vdd, code, stop):
    """The windows of a code side by side, with the crossings that the delays and slews need."""
    stages = stage_windows(ring, code)
    lines = deck_head(f"* Model: ring stages in their windows at code {code}", header, cells, vdd, code)
    windows = {}
    for stage in stages:
        windows[stage] = Window(ring, caps, f"w{stage}", stage - 2, stage + 2)
        lines += windows[stage].lines("width") + [""]
    if code == CODE:
        lines += ["* input charge of one ring inverter over a full swing",
                  "vcin cin 0 pwl(0 0 0.2n 0 0.25n {vsup})", "xcin cin cout vdd vss ring_inv",
                  "xcload cout cload vdd vss ring_inv", ""]
    saves, measures = [], {}
    for stage, window in windows.items():
        for node, name in ((stage - 1, "in"), (stage, "out")):
            net = window.net(node)
            saves.append(f"v({net})")
            lead, trail = ("rise", "fall") if node % 2 == 0 else ("fall", "rise")
            measures[f"{name}{stage}_lead"] = f"when v({net})={vdd / 2:g} {lead}=1"
            measures[f"{name}{stage}_trail"] = f"when v({net})={vdd / 2:g} {trail}=1"
        for edge in ("rise", "fall"):
            for level, name in ((0.4, "lo"), (0.6, "hi")):
                measures[f"{edge}_{name}{stage}"] = f"when v({window.net(stage)})={level * vdd:g} {edge}=1"
    if code == CODE:
        saves.append("i(vcin)")
        measures["cin_charge"] = "integ i(vcin) from=0.15n to=1.5n"
    control = [".control", "set num_threads=1", "save " + " ".join(saves), f"tran 1p {stop:g} 0 {STEP:g}",
               *(f"meas tran {name} {text}" for name, text in measures.items())]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", stages, list(measures)


def noise_deck(ring, caps, header, cells, vdd, check=False):
    """Every stage at its switching point with its load, .noise at its output, and the
    devices' operating points for the first-order form and the mismatch. The check deck
    holds one stage of each cell and prints every device's noise."""
    lines = deck_head("* Model: switching-point noise of the ring stages", header, cells, vdd)
    lines += ["* .noise needs the Sparse solver, not KLU", ".option sparse", ""]

    # set each cell's switching point from a replica with its input on its output
    kinds = {}
    for stage in range(ring.count):
        name, cell, pins, params = ring.stages[stage]
        key = ring.kind(stage)
        if key not in kinds:
            kinds[key] = len(kinds)
            words = " ".join(f"{k}={v}" for k, v in params.items())
            nets = [{"a": f"rep{kinds[key]}", "y": f"rep{kinds[key]}", "vss": "vss"}.get(port, "vdd")
                    for port in ring.leaves[cell][0]]
            lines += [f"xrep{kinds[key]} {' '.join(nets)} {cell} {words}".rstrip(),
                      f"vbias{kinds[key]} bias{kinds[key]} 0 {vdd / 2:g}"]

            # hold the output and input at fixed levels, for kN, kP, VT and gm/I
            for point, (gate, drain) in OPERATING_POINTS.items():
                tag = f"op{kinds[key]}{point}"
                nets = [{"a": f"{tag}_a", "y": f"{tag}_y", "vss": "vss"}.get(port, "vdd")
                        for port in ring.leaves[cell][0]]
                lines += [f"x{tag} {' '.join(nets)} {cell} {words}".rstrip(),
                          f"v{tag}_a {tag}_a 0 {{{gate:g}*vsup}}", f"v{tag}_y {tag}_y 0 {{{drain:g}*vsup}}"]
    outputs = []
    first = {}
    for stage in range(ring.count):
        first.setdefault(ring.kind(stage), stage)
    chosen = sorted(first.values()) if check else range(ring.count)
    for stage in chosen:
        kind = kinds[ring.kind(stage)]
        window = Window(ring, caps, f"z{stage}", stage, stage, alone=True)
        lines.append(window.stage(stage, f"bias{kind}", window.net(stage)))
        lines.append(window.stage(stage + 1, window.net(stage), f"z{stage}_next"))
        lines += window.node_cells(stage) + window.wires()
        outputs.append((stage, window.net(stage)))
    lines.append("vnoise nin 0 0 ac 1")

    control = [".control", "set num_threads=1", "op"]
    for kind in kinds.values():
        control += [f"let vm{kind} = v(rep{kind})", f"alter vbias{kind} dc = vm{kind}"]
    control.append("op")
    for (cell, _), kind in kinds.items():
        for point in OPERATING_POINTS:
            label = point[0]
            for device in STAGE_DEVICES[cell][label]:
                path = f"@n.xop{kind}{point}.{device}.nsg13_lv_{'nmos' if label == 'n' else 'pmos'}"
                for quantity in ("gm", "ids", "w", "l"):
                    control += [f"let value = {path}[{quantity}]",
                                f'echo "dev_{kind}_{device}_{point}_{quantity} = $&value"']
    for stage, out in outputs:
        control += [f"let value = v({out})", f'echo "bias_{stage} = $&value"']
    for stage, out in outputs:
        control += [f"noise v({out}) vnoise dec 20 {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g} 1",
                    *(["print all"] if check else []),
                    "let value = onoise_total", f'echo "sigma_v_{stage} = $&value"',
                    # drop each analysis' plots, which hold every device's spectrum
                    "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", kinds


def offset_deck(ring, caps, header, cells, vdd, stop):
    """One pass of the ring, unrolled, and the narrowest input pulse that survives it."""
    lines = deck_head("* Model: narrowest pulse that survives one pass", header, cells, vdd)
    window = Window(ring, caps, "u", 0, ring.count - 1)
    lines += window.lines("width")
    end = window.net(ring.count - 1)
    low, high = OFFSET_RANGE

    # bisect on the width; node 63 rests high, and a pulse that arrives pulls it below VDD/2
    control = [".control", "set num_threads=1", f"save v({end})", f"let low = {low:g}", f"let high = {high:g}",
               "let step = 0", f"while step < {OFFSET_STEPS}", "let middle = (low + high) / 2",
               'set middle_s = "$&middle"', "alterparam width = $middle_s", "reset",
               f"tran 1p {stop:g} 0 {2 * STEP:g}", f"meas tran lowest min v({end}) from=0.4n to={stop:g}",
               f"if lowest < {vdd / 2:g}", "let high = middle", "else", "let low = middle", "end",
               "let step = step + 1", "end", 'echo "survive_low = $&low"', 'echo "survive_high = $&high"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def ring_deck(header, netlist):
    """The extracted core at the model's code, r from passes 2 to 8 as the ring bench takes it."""
    head = (ROOT / "benches/ring.sp").read_text().split(".control")[0]
    head, count = re.subn(r"^\.param code=\S+$", f".param code={CODE}", head, count=1, flags=re.M)
    if count != 1:
        raise SystemExit("error: benches/ring.sp has no line '.param code=...'")
    node = "v(xcore.xring.n16)"
    control = [".control", "set num_threads=1", f"save {node} v(vddv)", f"tran 20p {RING_STOP:g} 0 20p",
               "let th = v(vddv)[0] / 2",
               f"meas tran width_a trig {node} val=$&th rise=2 targ {node} val=$&th fall=2",
               f"meas tran width_b trig {node} val=$&th rise=8 targ {node} val=$&th fall=8",
               f"meas tran arrival_a when {node}=$&th rise=2", f"meas tran arrival_b when {node}=$&th rise=8",
               "let r = (width_a - width_b) / 6 * 1e12", "let loop = (arrival_b - arrival_a) / 6 * 1e9",
               'echo "ring_resolution_ps = $&r"', 'echo "ring_loop_ns = $&loop"', ".endc", ".end"]
    return core_deck(header, netlist, head + "\n".join(control) + "\n",
                     title="* Model: the extracted ring at the model's code")


# ---------------------------------------------------------------- figures

def stage_delays(found, ring, stages, base=None):
    """Delays of each stage, from the crossings at its input and output."""
    result = dict(base or {})
    for stage in stages:
        lead = found[f"out{stage}_lead"] - found[f"in{stage}_lead"]
        trail = found[f"out{stage}_trail"] - found[f"in{stage}_trail"]
        tplh, tphl = (lead, trail) if stage % 2 == 0 else (trail, lead)
        result[stage] = model.Stage(stage, ring.stages[stage][1], tplh, tphl)
    return result


def slew(found, stage, edge, vdd):
    """Edge rate through 40 to 60% of the supply at a stage's output, in V/s."""
    return 0.2 * vdd / abs(found[f"{edge}_hi{stage}"] - found[f"{edge}_lo{stage}"])


def kit_mismatch():
    """The kit's mismatch coefficients of the lv devices."""
    text = (Path(os.environ["PDK_ROOT"]) / MISMATCH_LIB).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for parameter in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{parameter}_mm\s*=\s*(\S+)", text, re.M)
            if not match:
                raise SystemExit(f"error: no sg13g2_lv_{kind}_{parameter}_mm in the kit's mismatch library")
            found[kind, parameter] = float(match.group(1))
    return found


def mismatch_items(delays, devices, kinds, ring, coefficients):
    """Each stage device's share of the random shrink, from its delay and operating point.

    A device's current sets the delay of the edge that it drives, so a threshold step moves
    that delay by t gm/I and a mobility step by t, with gm/I the mean over VDS = VDD and VDD/2
    at full gate drive. The trim loads' own mismatch is not counted.
    """
    items = []
    for stage in range(ring.count):
        cell = ring.stages[stage][1]
        kind = kinds[ring.kind(stage)]
        stage_delay = delays[stage]
        for label, names in SWITCHING[cell].items():
            delay = stage_delay.tphl if label == "n" else stage_delay.tplh
            kit = "nmos" if label == "n" else "pmos"
            # devices in series share the drive, so each moves the delay by its share
            share = 1 / len(names)
            for device in names:
                ratio = sum(abs(devices[f"dev_{kind}_{device}_{label}_{point}_gm"]
                                / devices[f"dev_{kind}_{device}_{label}_{point}_ids"]) for point in ("full", "half")) / 2
                w, l = devices[f"dev_{kind}_{device}_{label}_full_w"], devices[f"dev_{kind}_{device}_{label}_full_l"]
                items.append(model.Sensitivity(stage, device, "delvto", 1.0, share * delay * ratio,
                                               model.mismatch_sigma(coefficients[kit, "delvto"], w, l)))
                items.append(model.Sensitivity(stage, device, "factuo", 1.0, share * delay,
                                               model.mismatch_sigma(coefficients[kit, "factuo"], w, l)))
    return items


def first_order_figure(devices, kinds, ring, vdd, charge):
    """The two NANDs' shrink in the first-order form, from the ring inverter's devices."""
    inverter = kinds[("ring_inv", ())]

    # fit I = k/2 (VGS - VT)^2 through 50 and 70% gate drive in saturation, below velocity saturation
    def square_law(device, label):
        high = math.sqrt(abs(devices[f"dev_{inverter}_{device}_{label}_fit_ids"]))
        low = math.sqrt(abs(devices[f"dev_{inverter}_{device}_{label}_low_ids"]))
        k = 2 * ((high - low) / (0.2 * vdd)) ** 2
        return k, 0.7 * vdd - high * math.sqrt(2 / k)

    kn, vtn = square_law("xn", "n")
    kp, _ = square_law("xp", "p")
    c = abs(charge) / vdd
    total = 0.0
    for stage, (name, cell, pins, params) in ring.stages.items():
        if cell == "ring_nand":
            beta = float(params.get("beta", 1))
            total += model.polarity(stage - 1) * model.first_order(beta, c, kp, kn, vdd, vtn)
    return total, {"kn": kn, "kp": kp, "vtn": vtn, "c": c}


def check_device_noise(log, ring, kinds):
    """Fail unless every device of one stage of each cell made noise: a silent one reads as zero."""
    values = {}
    for match in re.finditer(r"^onoise_total_n\.xz(\d+)_s(\d+)\.(\w+)\.nsg13_lv_[np]mos\s*=\s*(\S+)", log, re.M):
        window, stage, device, value = match.groups()
        # each analysis lists every device, silent ones too, so keep a device's largest share
        if window == stage:
            key = (int(stage), device)
            values[key] = max(values.get(key, 0.0), float(value))
    expected = sum(len(devices) for (cell, _) in kinds for devices in STAGE_DEVICES[cell].values())
    silent = [key for key, value in values.items() if not value > 0]
    if len(values) != expected or silent:
        raise SystemExit(f"error: .noise gave noise for {len(values)} of {expected} stage devices; "
                         f"silent: {silent[:6]}")
    print(f"device noise: every one of {len(values)} stage devices above zero", flush=True)


def run_decks(decks, folder):
    """Run named decks side by side, one ngspice thread each, and return their logs."""
    def one(item):
        name, text = item
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        path = run / f"{name}.sp"
        path.write_text(text)
        log, cpu = spice(name, path, run)
        print(f"{name}: done in {cpu:.0f} CPU s", flush=True)
        return name, log

    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, decks.items()))


def main():
    process, vdd, header, netlist = corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text(errors="replace")
    leaves = subckts(text)
    missing = [cell for cell in LEAVES if cell not in leaves]
    if missing:
        raise SystemExit(f"error: $SIGNOFF_NETLIST holds no {', '.join(missing)}; list them in the bench's cell")

    # swap the kit's wiring estimate for the extracted wiring, as the extracted core does
    cells = folder / "cells_post_layout.spice"
    cells.write_text(post_layout(text))
    ring = Ring(leaves)
    caps = extracted_caps(text)
    print(f"ring: {ring.count} stages, {sum(len(v) for v in ring.loads.values())} node loads, "
          f"{len(caps)} extracted capacitors", flush=True)

    # stage delays at the model's code and at both ends
    stop = PULSE_START + PULSE_WIDTH + 8 * {"ss": 110e-12, "tt": 80e-12, "ff": 60e-12}[process]
    decks, windows, names = {}, {}, {}
    for code in (CODE, 0, model.TRIM_MAX):
        decks[f"stages_{code}"], windows[code], names[code] = stage_deck(ring, caps, header, cells, vdd, code, stop)
    logs = run_decks(decks, folder)
    delays = {}
    for code in (CODE, 0, model.TRIM_MAX):
        found = parse_figures(logs[f"stages_{code}"], names[code])
        delays[code] = stage_delays(found, ring, windows[code], delays.get(CODE))
        if code == CODE:
            slews = {stage: (slew(found, stage, "rise", vdd), slew(found, stage, "fall", vdd))
                     for stage in windows[code]}
            charge = found["cin_charge"]
    stages = [delays[CODE][stage] for stage in range(ring.count)]
    r = model.shrink(stages)
    loop = model.loop_delay(stages)
    trim = model.trim_figures(model.shrink(list(delays[0].values())),
                              model.shrink(list(delays[model.TRIM_MAX].values())))
    model.write_table(folder / "stage_delays.csv", ["stage", "cell", "tplh_ps", "tphl_ps"],
                      [[s.index, s.cell, f"{s.tplh * 1e12:.5f}", f"{s.tphl * 1e12:.5f}"] for s in stages],
                      f"written by benches/model.py at {process}, {vdd} V, trim code {CODE}")

    # noise, operating points, offset and the extracted ring
    noise_text, kinds = noise_deck(ring, caps, header, cells, vdd)
    logs = run_decks({"noise": noise_text,
                      "noise_check": noise_deck(ring, caps, header, cells, vdd, check=True)[0],
                      "offset": offset_deck(ring, caps, header, cells, vdd, 0.8e-9 + 1.4 * loop),
                      "ring": ring_deck(header, netlist)}, folder)
    check_device_noise(logs["noise_check"], ring, kinds)
    noise = parse_figures(logs["noise"], [f"sigma_v_{stage}" for stage in range(ring.count)])
    noises = [model.EdgeNoise(stage, noise[f"sigma_v_{stage}"], *slews[stage]) for stage in range(ring.count)]
    per_pass = model.pass_jitter(noises)
    model.write_table(folder / "stage_noise.csv", ["stage", "sigma_v_uv", "slew_rise_v_ns", "slew_fall_v_ns"],
                      [[n.index, f"{n.sigma_v * 1e6:.4f}", f"{n.slew_rise * 1e-9:.4f}", f"{n.slew_fall * 1e-9:.4f}"]
                       for n in noises], f"written by benches/model.py at {process}, {vdd} V, trim code {CODE}")

    device_names = [f"dev_{kind}_{device}_{point}_{quantity}" for (cell, _), kind in kinds.items()
                    for point in OPERATING_POINTS for device in STAGE_DEVICES[cell][point[0]]
                    for quantity in ("gm", "ids", "w", "l")]
    devices = parse_figures(logs["noise"], device_names)
    sigma = model.sigma_r(mismatch_items(delays[CODE], devices, kinds, ring, kit_mismatch()))
    first, constants = first_order_figure(devices, kinds, ring, vdd, charge)

    bounds = parse_figures(logs["offset"], ["survive_low", "survive_high"])
    offset = bounds["survive_high"]
    if not (OFFSET_RANGE[0] < bounds["survive_low"] and offset < OFFSET_RANGE[1]):
        raise SystemExit(f"error: the narrowest surviving pulse lies at a bound of {OFFSET_RANGE}")
    code_noise = model.code_noise(per_pass, FULL_SCALE, r, offset)

    extracted = parse_figures(logs["ring"], ["ring_resolution_ps", "ring_loop_ns"])
    error_pct = abs(r * 1e12 - extracted["ring_resolution_ps"]) / extracted["ring_resolution_ps"] * 100

    print(f"model: r {r * 1e12:.3f} ps from the stage delays, {extracted['ring_resolution_ps']:.3f} ps "
          f"on the extracted ring at code {CODE}", flush=True)
    print(f"first order: kN {constants['kn'] * 1e3:.3g} mA/V2, kP {constants['kp'] * 1e3:.3g} mA/V2, "
          f"VTN {constants['vtn']:.3g} V, C {constants['c'] * 1e15:.3g} fF", flush=True)
    print(f"resolution_ps = {r * 1e12:.4g}")
    print(f"ring_resolution_ps = {extracted['ring_resolution_ps']:.4g}")
    print(f"resolution_error_pct = {error_pct:.3g}")
    print(f"first_order_ps = {first * 1e12:.4g}")
    print(f"loop_ns = {loop * 1e9:.4g}")
    print(f"ring_loop_ns = {extracted['ring_loop_ns']:.4g}")
    print(f"trim_low_ps = {trim['trim_low'] * 1e12:.4g}")
    print(f"trim_high_ps = {trim['trim_high'] * 1e12:.4g}")
    print(f"trim_step_ps = {trim['trim_step'] * 1e12:.4g}")
    print(f"offset_ps = {offset * 1e12:.4g}")
    print(f"shortest_counted_ps = {model.shortest_counted(r, offset) * 1e12:.4g}")
    print(f"pass_jitter_fs = {per_pass * 1e15:.4g}")
    print(f"code_noise_lsb = {code_noise:.3g}")
    print(f"sigma_r_ps = {sigma * 1e12:.4g}")
    print(f"cpu_minutes = {sum(CPU_SECONDS) / 60:.3g}", flush=True)


if __name__ == "__main__":
    main()
