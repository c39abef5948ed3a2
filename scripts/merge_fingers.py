#!/usr/bin/env python3
"""Merge the fingers of extracted transistors"""

import re
import sys
from pathlib import Path

# Magic writes every finger of a multi-finger device as a transistor of its own. The fingers
# of one device share all four nets, so they are written back as one device with ng fingers,
# as the schematic gives them, with the diffusion of every finger summed. The kit's model
# then sees the same finger width, and the simulation evaluates one device instead of four.

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    pairs = dict(item.split("=", 1) for item in text.split())
    needed = {"w", "l", "ad", "as", "pd", "ps"}
    if not needed <= pairs.keys():
        raise SystemExit(f"merge_fingers: a device lacks {sorted(needed - pairs.keys())}")
    return pairs


def merge(lines):
    """Device lines grouped by nets, model and length; other lines kept in place."""
    groups, order, kept = {}, [], []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        pairs = parameters(rest)
        # a finger may be drawn with source and drain exchanged
        if drain > source:
            drain, source = source, drain
            pairs["ad"], pairs["as"] = pairs["as"], pairs["ad"]
            pairs["pd"], pairs["ps"] = pairs["ps"], pairs["pd"]
        key = (drain, gate, source, bulk, model.lower(), value(pairs["l"]))
        if key not in groups:
            groups[key] = (name, [])
            order.append(key)
        groups[key][1].append(pairs)

    devices = []
    for key in order:
        drain, gate, source, bulk, model, length = key
        name, fingers = groups[key]
        widths = {round(value(pairs["w"]) * 1e9) for pairs in fingers}
        if len(widths) > 1:
            raise SystemExit(f"merge_fingers: {name} has fingers of unequal width {sorted(widths)} nm")
        total = {item: sum(value(pairs[item]) for pairs in fingers) for item in SUMMED}
        # every other parameter, such as pre_layout=0, must agree and is kept
        others = {tuple(sorted((k, v) for k, v in pairs.items() if k not in SUMMED + ("l",))) for pairs in fingers}
        if len(others) > 1:
            raise SystemExit(f"merge_fingers: the fingers of {name} differ in {sorted(others)}")
        kept_text = " ".join(f"{k}={v}" for k, v in others.pop())
        devices.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length:.6g} "
                       f"ng={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} "
                       f"pd={total['pd']:.6g} ps={total['ps']:.6g} {kept_text}".rstrip())
    return kept, devices


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit("merge_fingers: continuation lines are not read")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit("merge_fingers: expected one subcircuit")
    kept, devices = merge(lines[:ends[0]])
    before = sum(1 for line in lines if DEVICE.match(line))
    header = [f"* written by scripts/merge_fingers.py from {source.name}, fingers of one device merged"]
    target.write_text("\n".join(header + kept + devices + lines[ends[0]:]) + "\n")
    print(f"merge_fingers: {before} extracted transistors written as {len(devices)} devices")


if __name__ == "__main__":
    main()
