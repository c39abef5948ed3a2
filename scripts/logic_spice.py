#!/usr/bin/env python3
"""Malrit logic SPICE export"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VDDV", "VSS": "VSS"}
WIRE_LOAD_F = 1e-15
FLIP_FLOP = re.compile(r"sg13g2_s?df\w*")
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class ExportError(Exception):
    pass


def kit_pins(spice_text):
    """Pin order of every subcircuit in the kit's netlist."""
    pins = {}
    text = re.sub(r"\n\+", " ", spice_text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise ExportError("no .subckt found in the kit's netlist")
    return pins


def spice_name(name):
    """A net or instance name that ngspice reads as one plain token."""
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def top_module(netlist, top):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise ExportError(f"module {top} not in the netlist")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise ExportError(f"module {top} has no {key}")
    return module


def port_nets(module):
    """Port pins in subcircuit order, bus bits as name_index from bit 0."""
    names, pins = {}, []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            pin = port if len(bits) == 1 else f"{port}_{index}"
            if not isinstance(bit, int):
                raise ExportError(f"port {pin} is tied to constant {bit!r}")
            if bit in names:
                raise ExportError(f"ports {names[bit]} and {pin} share one net")
            names[bit] = pin
            pins.append(pin)
    return names, pins


def net_names(module, names):
    """Names for the internal nets, taken from the netlist where it has one."""
    taken = set(names.values()) | set(SUPPLIES.values())
    for wire, entry in sorted(module["netnames"].items()):
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = wire if len(bits) == 1 else f"{wire}[{index}]"
            name = spice_name(base)
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
    return names


def export(netlist, spice_text, top="malrit_logic"):
    """Return the subcircuit text and a summary of the cells."""
    module = top_module(netlist, top)
    pins = kit_pins(spice_text)
    names, port_pins = port_nets(module)
    names = net_names(module, names)
    clock_ports = {bit: name for name, entry in module["ports"].items()
                   if entry["direction"] == "input" for bit in entry["bits"]}

    lines = [f"* Malrit logic on sg13g2_stdcell, from {top}",
             f".subckt {top} {' '.join(port_pins)} VDDV VSS"]
    used, counts, clocks = set(), {}, {}
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise ExportError(f"cell {cell_name} of type {kind} is not in the kit's netlist")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                raise ExportError(f"pin {pin} of {cell_name} ({kind}) is not connected")
            if not isinstance(bits[0], int):
                raise ExportError(f"pin {pin} of {cell_name} is tied to constant {bits[0]!r}")
            nodes.append(names[bits[0]])
            used.add(bits[0])
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            raise ExportError(f"{cell_name} ({kind}) has pins {sorted(extra)} that the kit's cell lacks")
        lines.append(f"x{spice_name(cell_name)} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
        if FLIP_FLOP.fullmatch(kind):
            clock = cell["connections"]["CLK"][0]
            source = clock_ports.get(clock, names[clock])
            clocks[source] = clocks.get(source, 0) + 1

    for bit in module["ports"].values():
        used.update(b for b in bit["bits"] if isinstance(b, int))
    nets = sorted({names[bit] for bit in used})
    bad = [net for net in nets if not NET_NAME.fullmatch(net)]
    if bad:
        raise ExportError(f"net names ngspice may not read: {bad}")

    lines.append("")
    lines.append("* Wire loads, an estimate until layout")
    for net in nets:
        lines.append(f"cw_{net} {net} VSS {WIRE_LOAD_F:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", counts, clocks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("kit_spice", type=Path, help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="malrit_logic")
    args = parser.parse_args()

    print(f"exporting {args.netlist} to {args.output}")
    try:
        netlist = json.loads(args.netlist.read_text())
        text, counts, clocks = export(netlist, args.kit_spice.read_text(), args.top)
    except (OSError, ValueError, KeyError, ExportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)

    print(f"cells: {sum(counts.values())}")
    for kind in sorted(counts):
        print(f"  {kind}: {counts[kind]}")
    for clock in sorted(clocks):
        print(f"flip-flops on {clock}: {clocks[clock]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
