"""Ring core layout"""

import sys
from pathlib import Path

import gdstk

# Layers of the kit, (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# Stage slots, in um
PITCH = 2.2
STAGES = 64

# Ring NANDs: widths scale with beta as in cells/ring_nand.spice
NAND_A, NAND_B = 0, 31
NAND_BETA = {NAND_A: 3.3, NAND_B: 2.0}
NAND_WN, NAND_WP, NAND_L = 2.0, 4.0, 0.2
INV_WN, INV_WP = 1.0, 4.0

# Inverter channel shortened from 0.2 um to give the wider trim its loop delay back
INV_L = 0.19


def snap(value):
    return round(value / 0.005) * 0.005


def nand_widths(beta):
    return snap(NAND_WN * beta), snap(NAND_WP * beta)


# Main row, sized by its widest NMOS and PMOS. Every stage keeps the pitch, so a wide NAND
# makes the row taller, never wider.
WIDEST_N = max([INV_WN] + [nand_widths(beta)[0] for beta in NAND_BETA.values()])
WIDEST_P = max([INV_WP] + [nand_widths(beta)[1] for beta in NAND_BETA.values()])
VSS_RAIL = (0.0, 0.6)
NMOS_TOP = snap(VSS_RAIL[1] + 0.6 + WIDEST_N)
PMOS_BOTTOM = NMOS_TOP + 3.1

# Ring tracks, the first arc below a grounded shield and the second above it. The folded row
# puts stage k beside stage 63-k, and without the shield their coupling made the shrink per
# pass swing by 1.5 ps as the pulse narrowed.
RING_TRACKS = [NMOS_TOP + 0.75, NMOS_TOP + 1.25, NMOS_TOP + 2.25, NMOS_TOP + 2.75]
SHIELD_TRACK = NMOS_TOP + 1.75
VDD_RAIL = (snap(PMOS_BOTTOM + WIDEST_P + 1.2), snap(PMOS_BOTTOM + WIDEST_P + 1.8))
MAIN_NWELL = (PMOS_BOTTOM - 0.31, VDD_RAIL[1] + 0.3)
TRACK_PITCH, TRACK_W, STRAP_W, VIA_W = 0.5, 0.24, 0.21, 0.19

# Trim units as in the ring: odd node, width and fingers of the load
TRIM_UNITS = [(1, 0.15, 1), (3, 0.3, 1), (5, 0.6, 1), (13, 1.2, 1)] + [
    (node, 2.4, 2) for node in (15, 19, 21, 23, 27, 33, 37, 39, 43, 45, 47, 51, 53, 57, 59)]
# Local driver widths as multiples of the load width
DRIVER_N, DRIVER_P, DRIVER_L, LOAD_L = 1.5, 3.0, 0.13, 0.34

# TSPC toggle flip-flop as in the schematic: name, kind, drain, gate, source, width and an
# optional length, TSPC_L when left out. The NMOS are drawn in a row below the tracks and the
# PMOS in a row above, each in the order of the table, so that most nets stay in a few columns.
TSPC = [
    ("n14", "n", "ck_n", "clk", "vss", 0.3), ("p14", "p", "ck_n", "clk", "vddv", 0.6),
    ("n15", "n", "ck", "ck_n", "vss", 0.7), ("p15", "p", "ck", "ck_n", "vddv", 1.4),
    ("n6", "n", "w", "ck", "vss", 1.0), ("p4", "p", "z", "ck", "vddv", 0.3),
    ("n5", "n", "z", "y", "w", 1.0), ("p18", "p", "w", "rst_n", "z", 0.15),
    ("n16", "n", "y", "z", "s", 0.3), ("p2", "p", "y", "ck", "x", 0.5),
    ("n3", "n", "s", "t", "vss", 0.3), ("p1", "p", "x", "t", "vddv", 0.5),
    ("n8", "n", "t", "ck", "v", 1.0), ("p7", "p", "t", "z", "vddv", 1.5),
    ("n10", "n", "v", "rst_n", "u", 1.0), ("p17", "p", "v", "rst_n", "vddv", 0.15),
    ("n9", "n", "u", "z", "vss", 1.0), ("p11", "p", "t", "rst_n", "vddv", 0.3),
    ("n19", "n", "t", "q", "vss", 0.15, 1.0), ("p19", "p", "t", "q", "vddv", 0.15, 1.0),
    ("n12", "n", "q", "t", "vss", 0.3), ("p12", "p", "q", "t", "vddv", 0.6),
    ("n13", "n", "qb", "q", "vss", 0.3), ("p13", "p", "qb", "q", "vddv", 0.6),
]

# Track order from the lower row up, and the offset of the PMOS row. The order keeps t, y, z and
# ck apart and lets every strap of one row pass the tracks that the other row's straps end on.
TSPC_TRACKS = ["s", "w", "y", "v", "qb", "ck", "u", "q", "t", "ck_n", "clk", "z", "rst_n", "x"]
TSPC_SHIFT = 0.85
TSPC_L = 0.13

# Level tap on n42, low at rest, and its dummy on n41
LEVEL_TAP = [
    ("n1", "n", "a_n", "a", "vss", 0.6), ("n2", "n", "y", "a_n", "vss", 1.2),
    ("p1", "p", "a_n", "a", "vddv", 1.2), ("p2", "p", "y", "a_n", "vddv", 2.4),
]
LEVEL_L = 0.13
LEVEL_NODE, LEVEL_DUMMY_NODE = 42, 41
TOP_PORTS = {"ring_level"}


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("core")
        self.m3_columns = []
        self.m4_columns = []
        self.mirror = None

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = 2 * self.mirror - y0, 2 * self.mirror - y1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y):
        self.square(VIA[level], x, y, VIA_W)

    def label(self, level, text, x0, y0, x1, y1):
        self.box(PIN[level], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=PIN[level][0], texttype=PIN[level][1]))

    def contacts(self, x, y0, y1):
        """Column of contacts centred at x between y0 and y1 (diffusion edges)"""
        count = max(1, int((y1 - y0 - 0.30) / 0.34) + 1)
        start = (y0 + y1) / 2 - (count * 0.16 + (count - 1) * 0.18) / 2
        for k in range(count):
            bottom = start + k * 0.34
            self.box(CONT, x - 0.08, bottom, x + 0.08, bottom + 0.16)
        return start, start + count * 0.16 + (count - 1) * 0.18


# Ring order and wires

def stage_slot(stage):
    """Folded order: slot 2k holds stage k, slot 2k+1 holds stage 63-k"""
    return 2 * stage if stage < STAGES // 2 else 2 * (STAGES - 1 - stage) + 1


def stage_x(stage):
    return stage_slot(stage) * PITCH


def input_x(stage):
    return stage_x(stage) + (1.705 if stage in NAND_BETA else 0.15)


def output_x(stage):
    return stage_x(stage) + 0.73


def node_track(stage):
    """Odd nodes on track 1 in the first arc and on track 3 in the second"""
    if stage < STAGES // 2:
        return stage % 2

    # The inner tracks couple to each other, so the second arc puts its even nodes there. The
    # odd node of each trim pair then carries as much wiring as the even one in both arcs.
    return 3 - (STAGES - 1 - stage) % 2


def ring_wires():
    """Span of every node's wire, padded to one common length"""
    spans = {}
    for stage in range(STAGES):
        ends = (output_x(stage), input_x((stage + 1) % STAGES))
        spans[stage] = (min(ends), max(ends))
    length = max(b - a for a, b in spans.values()) + 0.4
    wires = {}
    for stage, (a, b) in spans.items():
        centre = (a + b) / 2
        wires[stage] = (centre - length / 2, centre + length / 2, (a + b) / 2)
    return wires, length


# Stage drawings in the main row

def draw_inverter(d, x):
    n_bottom, p_top = NMOS_TOP - INV_WN, PMOS_BOTTOM + INV_WP
    d.box(ACTIV, x, n_bottom, x + 0.88, NMOS_TOP)
    d.box(ACTIV, x, PMOS_BOTTOM, x + 0.88, p_top)
    d.box(POLY, x + 0.34, n_bottom - 0.18, x + 0.34 + INV_L, p_top + 0.18)

    # Gate contact in the channel, left of the gate
    d.box(POLY, x, NMOS_TOP + 0.18, x + 0.34 + INV_L, NMOS_TOP + 0.48)
    d.box(CONT, x + 0.07, NMOS_TOP + 0.25, x + 0.23, NMOS_TOP + 0.41)
    d.box(METAL[1], x + 0.045, NMOS_TOP + 0.20, x + 0.255, PMOS_BOTTOM - 0.20)

    # Sources to the rails, drains joined through the channel
    for column in (0.15, 0.73):
        d.contacts(x + column, n_bottom, NMOS_TOP)
        d.contacts(x + column, PMOS_BOTTOM, p_top)
    d.box(METAL[1], x + 0.045, VSS_RAIL[0] + 0.3, x + 0.255, NMOS_TOP - 0.02)
    d.box(METAL[1], x + 0.045, PMOS_BOTTOM + 0.02, x + 0.255, VDD_RAIL[1] - 0.3)
    d.box(METAL[1], x + 0.625, n_bottom + 0.02, x + 0.835, p_top - 0.02)


def draw_dummy(d, x):
    n_bottom, p_top = NMOS_TOP - INV_WN, PMOS_BOTTOM + INV_WP
    d.box(ACTIV, x, n_bottom, x + 0.88, NMOS_TOP)
    d.box(ACTIV, x, PMOS_BOTTOM, x + 0.88, p_top)
    for column in (0.15, 0.73):
        d.contacts(x + column, n_bottom, NMOS_TOP)
        d.contacts(x + column, PMOS_BOTTOM, p_top)

    # Tie each half's gate, source and drain to its own rail. LVS drops a device shorted this
    # way, so the dummies need no entry in the schematic.
    d.box(POLY, x + 0.34, n_bottom - 0.18, x + 0.34 + INV_L, NMOS_TOP + 0.48)
    d.box(POLY, x, NMOS_TOP + 0.18, x + 0.34 + INV_L, NMOS_TOP + 0.48)
    d.box(CONT, x + 0.07, NMOS_TOP + 0.25, x + 0.23, NMOS_TOP + 0.41)
    d.box(POLY, x + 0.34, PMOS_BOTTOM - 0.48, x + 0.34 + INV_L, p_top + 0.18)
    d.box(POLY, x, PMOS_BOTTOM - 0.48, x + 0.34 + INV_L, PMOS_BOTTOM - 0.18)
    d.box(CONT, x + 0.07, PMOS_BOTTOM - 0.41, x + 0.23, PMOS_BOTTOM - 0.25)
    d.box(METAL[1], x + 0.045, VSS_RAIL[0] + 0.3, x + 0.255, NMOS_TOP + 0.46)
    d.box(METAL[1], x + 0.625, VSS_RAIL[0] + 0.3, x + 0.835, NMOS_TOP - 0.02)
    d.box(METAL[1], x + 0.045, PMOS_BOTTOM - 0.46, x + 0.255, VDD_RAIL[1] - 0.3)
    d.box(METAL[1], x + 0.625, PMOS_BOTTOM + 0.02, x + 0.835, VDD_RAIL[1] - 0.3)


def draw_nand(d, x, beta):
    """Gate b left, ring gate a right and next to the output, as in the NMOS stack"""
    wn, wp = nand_widths(beta)
    n_bottom, p_top = NMOS_TOP - wn, PMOS_BOTTOM + wp
    d.box(ACTIV, x, n_bottom, x + 1.46, NMOS_TOP)
    d.box(ACTIV, x, PMOS_BOTTOM, x + 1.46, p_top)
    for gate in (0.34, 0.92):
        d.box(POLY, x + gate, n_bottom - 0.18, x + gate + NAND_L, p_top + 0.18)

    # Gate b contact left, gate a contact right of the stack
    d.box(POLY, x, NMOS_TOP + 0.18, x + 0.54, NMOS_TOP + 0.48)
    d.box(CONT, x + 0.07, NMOS_TOP + 0.25, x + 0.23, NMOS_TOP + 0.41)
    d.box(METAL[1], x + 0.045, NMOS_TOP + 0.20, x + 0.255, PMOS_BOTTOM - 0.20)
    d.box(POLY, x + 0.92, NMOS_TOP + 0.18, x + 1.855, NMOS_TOP + 0.48)
    d.box(CONT, x + 1.625, NMOS_TOP + 0.25, x + 1.785, NMOS_TOP + 0.41)
    d.box(METAL[1], x + 1.60, NMOS_TOP + 0.20, x + 1.81, PMOS_BOTTOM - 0.20)

    # NMOS: vss, b, m, a, y and PMOS: vddv, b, y, a, vddv
    d.contacts(x + 0.15, n_bottom, NMOS_TOP)
    d.contacts(x + 1.31, n_bottom, NMOS_TOP)
    for column in (0.15, 0.73, 1.31):
        d.contacts(x + column, PMOS_BOTTOM, p_top)
    d.box(METAL[1], x + 0.045, VSS_RAIL[0] + 0.3, x + 0.255, NMOS_TOP - 0.02)
    for column in (0.15, 1.31):
        d.box(METAL[1], x + column - 0.105, PMOS_BOTTOM + 0.02, x + column + 0.105,
              VDD_RAIL[1] - 0.3)

    # Output: NMOS drain up to a jog, PMOS drain down through the channel
    d.box(METAL[1], x + 1.205, n_bottom + 0.02, x + 1.415, NMOS_TOP + 0.45)
    d.box(METAL[1], x + 0.625, NMOS_TOP + 0.20, x + 1.415, NMOS_TOP + 0.45)
    d.box(METAL[1], x + 0.625, NMOS_TOP + 0.20, x + 0.835, p_top - 0.02)


# Blocks in the bands: devices in one row, a channel of tracks above, and optionally a second
# row drawn upside down above the channel

class Block:
    def __init__(self, name, devices, drops, stacks, upper=(), tracks=None, upper_shift=0.0, ties=None):
        self.name = name
        self.ties = ties or {}
        self.devices = devices
        self.upper_devices = list(upper)
        self.drops = drops
        self.stacks = stacks
        self.upper_shift = upper_shift
        self.place_devices(tracks)

    def place_devices(self, tracks):
        """Devices left to right, the PMOS in one well with its tie"""
        self.items = self.place_row(self.devices, 1.0)
        self.upper_items = self.place_row(self.upper_devices, 1.0 + self.upper_shift)
        ends = [x + self.device_width(device) for x, device in self.items + self.upper_items]
        self.width = max(ends) + 1.0
        self.nets = []
        for _, device in self.items + self.upper_items:
            for net in device[2:5]:
                if net and net not in ("vss", "vddv") and net not in self.nets:
                    self.nets.append(net)
        for net in list(self.drops) + list(self.stacks):
            if net not in self.nets:
                self.nets.append(net)
        if tracks is not None:
            if sorted(tracks) != sorted(self.nets):
                sys.exit(f"layout: tracks of {self.name} do not match its nets")
            self.nets = list(tracks)
        self.height = self.row_height(self.devices)
        self.upper_height = self.row_height(self.upper_devices) if self.upper_devices else 0.0

        # The upper row reaches vddv through a rail of its own, joined to the track past the end,
        # and a net tied to a supply drops to it one column further
        self.rail_x = max(ends) + 0.4
        self.tie_x = self.rail_x + 0.45
        if self.upper_items:
            self.width = self.tie_x + 0.6

    def place_row(self, devices, x):
        items = []
        for index, device in enumerate(devices):
            if device[1] == "ntap" and index:
                x += 0.9
            items.append((x, device))
            x += self.device_width(device) + 0.6
        return items

    def row_height(self, devices):
        fingers = [self.finger(device) for device in devices if device[1] in "np"]
        return max(max(f, 0.3) for f in fingers)

    @staticmethod
    def finger(device):
        return snap(device[5] / device[7]) if device[1] in "np" else 0.6

    @staticmethod
    def gap(device):
        return 0.07 if Block.finger(device) < 0.3 else 0.04

    def device_width(self, device):
        if device[1] in ("ptap", "ntap"):
            return 0.3
        fingers = device[7]
        return 0.3 * (fingers + 1) + fingers * (2 * self.gap(device) + device[6])

    def pins(self, x0, y0, items=None):
        """Terminal straps: (net, x, strap bottom) in band coordinates"""
        result = []
        for x, device in self.items if items is None else items:
            x += x0
            kind = device[1]
            if kind in ("ptap", "ntap"):
                result.append(("vss" if kind == "ptap" else "vddv", x + 0.15, y0 + 0.1))
                continue
            _, _, drain, gate, source, _, length, fingers = device
            finger = self.finger(device)
            pitch = 0.3 + 2 * self.gap(device) + length
            for column in range(fingers + 1):
                net = source if column % 2 == 0 else drain
                result.append((net, x + column * pitch + 0.15, y0 + 0.02))
            bar = y0 + max(finger, 0.3) + 0.18
            result.append((gate, x - 0.27, bar + 0.02))
        return result

    def draw_devices(self, d, x0, y0, items=None):
        items = self.items if items is None else items
        pmos = [(x, device) for x, device in items if device[1] == "p"]
        for x, device in items:
            x += x0
            kind = device[1]
            if kind in ("ptap", "ntap"):
                d.box(ACTIV, x, y0, x + 0.3, y0 + 0.6)
                d.contacts(x + 0.15, y0, y0 + 0.6)
                if kind == "ptap":
                    d.box(PSD, x - 0.06, y0 - 0.03, x + 0.36, y0 + 0.63)
                continue
            _, _, drain, gate, source, _, length, fingers = device
            finger, gap = self.finger(device), self.gap(device)
            pitch = 0.3 + 2 * gap + length
            right = x + self.device_width(device)
            d.box(ACTIV, x, y0, right, y0 + finger)
            for column in range(fingers + 1):
                cx = x + column * pitch
                d.box(ACTIV, cx, y0, cx + 0.3, y0 + max(finger, 0.3))
                d.contacts(cx + 0.15, y0, y0 + max(finger, 0.3))
            bar = y0 + max(finger, 0.3) + 0.18
            for column in range(fingers):
                gx = x + 0.3 + gap + column * pitch
                d.box(POLY, gx, y0 - 0.18, gx + length, bar + 0.2)
            d.box(POLY, x - 0.42, bar, x + 0.3 + gap + (fingers - 1) * pitch + length, bar + 0.2)
            d.box(POLY, x - 0.42, bar, x - 0.12, bar + 0.3)
            d.box(CONT, x - 0.35, bar + 0.07, x - 0.19, bar + 0.23)

        # Well and implant of the PMOS group with its tie
        if pmos:
            tie = [x for x, device in items if device[1] == "ntap"][0] + x0
            first = pmos[0][0] + x0
            last = pmos[-1][0] + x0 + self.device_width(pmos[-1][1])
            top = max(self.finger(device) for _, device in pmos)
            d.box(NWELL, tie - 0.4, y0 - 0.4, last + 0.4, y0 + max(top, 0.6) + 0.4)
            d.box(PSD, first - 0.18, y0 - 0.3, last + 0.18, y0 + top + 0.3)


def trim_block(index, node, width, fingers):
    """Loads on the node pair, local drivers, sel entering on its own track"""
    loads = [("odd", "n", "sel_n", "odd", "sel_n", width, LOAD_L, fingers),
             ("even", "n", "free", "even", "free", width, LOAD_L, fingers)]

    # Loads in the order of their drops, so the node tracks stay short
    if node >= STAGES // 2:
        loads.reverse()
    devices = [
        ("tap", "ptap", None, None, None, 0, 0, 0),
        *loads,
        ("sel_n", "n", "sel_n", "sel", "vss", DRIVER_N * width, DRIVER_L, fingers),
        ("free_n", "n", "free", "sel_n", "vss", DRIVER_N * width, DRIVER_L, fingers),
        ("well", "ntap", None, None, None, 0, 0, 0),
        ("sel_p", "p", "sel_n", "sel", "vddv", DRIVER_P * width, DRIVER_L, fingers),
        ("free_p", "p", "free", "sel_n", "vddv", DRIVER_P * width, DRIVER_L, fingers),
    ]
    return Block(f"trim{index}", devices, {"odd": node, "even": node + 1},
                 {"sel": f"sel_{index}"})


def level_block():
    """Level tap and its dummy, interleaved so both input tracks span the same length"""
    wires, _ = ring_wires()
    taps = sorted([(LEVEL_NODE, ""), (LEVEL_DUMMY_NODE, "dummy_")], key=lambda tap: wires[tap[0]][2])

    # Alternate the two taps device by device, the tap of the left drop first
    devices = [("tap", "ptap", None, None, None, 0, 0, 0)]
    for kind in "np":
        if kind == "p":
            devices.append(("well", "ntap", None, None, None, 0, 0, 0))
        for name, device_kind, drain, gate, source, width in LEVEL_TAP:
            if device_kind != kind:
                continue
            for _, prefix in taps:
                rename = {net: prefix + net for net in ("a", "a_n", "y")}
                devices.append((prefix + name, kind, rename.get(drain, drain), rename.get(gate, gate),
                                rename.get(source, source), width, LEVEL_L, 1))
    return Block("level", devices, {prefix + "a": node for node, prefix in taps}, {"y": "ring_level"})


def tspc_block(name, tap, outputs, ties=None):
    rows = {"n": [("tap", "ptap", None, None, None, 0, 0, 0)], "p": [("well", "ntap", None, None, None, 0, 0, 0)]}
    for device, kind, drain, gate, source, width, *length in TSPC:
        rows[kind].append((device, kind, drain, gate, source, width, length[0] if length else TSPC_L, 1))
    return Block(name, rows["n"], {"clk": tap}, outputs, rows["p"], TSPC_TRACKS, TSPC_SHIFT, ties)


def build(path):
    d = Drawing()
    wires, wire_length = ring_wires()
    print(f"layout: {STAGES} stages at {PITCH} um, every ring wire {wire_length:.3f} um")

    # Main row: stages in folded order, a dummy stage at each end
    for stage in range(STAGES):
        x = stage_x(stage)
        if stage in NAND_BETA:
            draw_nand(d, x, NAND_BETA[stage])
        else:
            draw_inverter(d, x)
    first_slot, last_slot = -1, STAGES
    for slot in (first_slot, last_slot):
        draw_dummy(d, slot * PITCH)
    row_left, row_right = first_slot * PITCH - 0.5, (last_slot + 1) * PITCH

    # Ring wires with their vias
    for stage, (a, b, _) in wires.items():
        y = RING_TRACKS[node_track(stage)]
        d.box(METAL[2], a, y - TRACK_W / 2, b, y + TRACK_W / 2)
        d.via(1, output_x(stage), y)
        d.via(1, input_x((stage + 1) % STAGES), y)

    # Substrate and well ties under the rails
    d.box(ACTIV, row_left, VSS_RAIL[0] + 0.1, row_right, VSS_RAIL[1] - 0.1)
    d.box(PSD, row_left - 0.03, VSS_RAIL[0] + 0.07, row_right + 0.03, VSS_RAIL[1] - 0.07)
    d.box(ACTIV, row_left, VDD_RAIL[0] + 0.1, row_right, VDD_RAIL[1] - 0.1)
    x = row_left + 0.2
    while x + 0.36 < row_right:
        d.box(CONT, x, sum(VSS_RAIL) / 2 - 0.08, x + 0.16, sum(VSS_RAIL) / 2 + 0.08)
        d.box(CONT, x, sum(VDD_RAIL) / 2 - 0.08, x + 0.16, sum(VDD_RAIL) / 2 + 0.08)
        x += 0.5
    d.box(NWELL, row_left - 0.4, MAIN_NWELL[0], row_right + 0.4, MAIN_NWELL[1])
    d.box(PSD, row_left + 0.2, PMOS_BOTTOM - 0.3, row_right - 0.2, PMOS_BOTTOM + WIDEST_P + 0.3)

    # Blocks on ring nodes: level taps, trim units and the TSPC pair. Place the level taps first,
    # because first-fit packing with them last needs a third band above the row.
    blocks = [level_block()]
    blocks += [trim_block(i, *unit) for i, unit in enumerate(TRIM_UNITS)]
    blocks.append(tspc_block("tspc", 8, {"rst_n": "fired", "q": "bit0", "qb": "bit0_n"}))
    blocks.append(tspc_block("tspc_dummy", 9, {}, {"rst_n": "vss"}))

    # Bands: below the row for nodes of the first arc, above for the second
    drop_x = {stage: wires[stage][2] for stage in wires}
    bands = {"below": [], "above": []}
    placed = []
    for block in blocks:
        nodes = list(block.drops.values())
        side = "below" if nodes[0] < STAGES // 2 else "above"
        first = next((x, device) for x, device in block.items if device[3] in block.drops)
        x0 = snap(drop_x[block.drops[first[1][3]]] - first[0] + 0.27)
        lanes = bands[side]
        for lane in lanes:
            if all(x0 >= other.x0 + other.width or x0 + block.width <= other.x0 for other in lane):
                lane.append(block)
                break
        else:
            lanes.append([block])
        block.x0 = x0
        block.side = side
        placed.append(block)

    # Band heights and positions
    core_bottom, core_top = VSS_RAIL[0], MAIN_NWELL[1]
    for side in ("below", "above"):
        y = core_bottom - 0.6 if side == "below" else core_top + 0.7
        for lane in bands[side]:
            height = max(b.height for b in lane)
            tracks = 2 + max(len(b.nets) for b in lane)
            first_track = height + 1.4
            total = first_track + tracks * TRACK_PITCH + 0.2

            # An upper row sits as far above its top track as a lower row sits below the first
            for block in lane:
                if block.upper_items:
                    top_track = first_track + (len(block.nets) + 1) * TRACK_PITCH
                    total = max(total, top_track + block.upper_height + 1.4)
            base = y - total if side == "below" else y
            for block in lane:
                block.y0, block.first_track = base, base + first_track
                if block.upper_items:
                    if side != "below":
                        sys.exit(f"layout: {block.name} has two rows and must sit below the row")
                    top_track = block.first_track + (len(block.nets) + 1) * TRACK_PITCH
                    block.upper_mirror = (top_track + base + block.upper_height + 1.4) / 2

                # Mirror the bands above the row, so that every block keeps its tracks next to the
                # row. A ring node's drop and gate strap then shorten together as its track moves
                # towards the row, which keeps the two nodes of a trim unit equally loaded.
                block.mirror = base + total / 2 if side == "above" else None
            y = base - 0.6 if side == "below" else base + total + 0.7
        if side == "below":
            core_bottom = y
        else:
            core_top = y
    print(f"layout: {len(bands['below'])} bands below and {len(bands['above'])} above the row")

    # Edge straps for the supplies
    left = min([row_left] + [b.x0 for b in placed]) - 0.8
    right = max([row_right] + [b.x0 + b.width for b in placed]) + 0.8
    straps = {"vddv": (left - 0.6, right + 0.6), "vss": (left - 1.4, right + 1.4)}
    for net, (xl, xr) in straps.items():
        for x in (xl, xr):
            d.box(METAL[3], x - 0.2, core_bottom, x + 0.2, core_top)
    edge_left, edge_right = left - 1.8, right + 1.8
    for net, rail in (("vss", VSS_RAIL), ("vddv", VDD_RAIL)):
        d.box(METAL[1], edge_left, rail[0], edge_right, rail[1])
        y = sum(rail) / 2
        for x in straps[net]:
            d.box(METAL[2], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            d.via(1, x, y)
            d.via(2, x, y)

    # Shield between the arcs on vss
    xl, xr = straps["vss"]
    d.box(METAL[2], xl - 0.2, SHIELD_TRACK - TRACK_W / 2, xr + 0.2, SHIELD_TRACK + TRACK_W / 2)
    for x in (xl, xr):
        d.box(METAL[2], x - 0.2, SHIELD_TRACK - 0.2, x + 0.2, SHIELD_TRACK + 0.2)
        d.via(2, x, SHIELD_TRACK)

    # Block devices, tracks and straps
    for block in placed:
        d.mirror = block.mirror
        block.draw_devices(d, block.x0, block.y0 + 0.5)
        if block.upper_items:
            d.mirror = block.upper_mirror
            block.draw_devices(d, block.x0, block.y0 + 0.5, block.upper_items)
        d.mirror = None
    all_drops = []
    for block in placed:
        for net, node in block.drops.items():
            all_drops.append((drop_x[node], block, net, node))
    for block in placed:
        pins = block.pins(block.x0, block.y0 + 0.5)
        track_y = {"vss": block.first_track, "vddv": block.first_track + TRACK_PITCH}
        for k, net in enumerate(block.nets):
            track_y[net] = block.first_track + (k + 2) * TRACK_PITCH
        d.mirror = block.mirror
        for net, x, bottom in pins:
            y = track_y[net]
            d.box(METAL[1], x - STRAP_W / 2, bottom, x + STRAP_W / 2, y + 0.155)
            d.via(1, x, y)
        for net in ("vss", "vddv"):
            y = track_y[net]
            d.box(METAL[2], edge_left + 0.2, y - TRACK_W / 2, edge_right - 0.2, y + TRACK_W / 2)
            for x in straps[net]:
                d.via(2, x, y)
        d.mirror = None
        if block.upper_items:
            pins = pins + draw_upper_straps(d, block, pins, track_y)

        # Tracks in drawn coordinates from here on
        if block.mirror is not None:
            track_y = {net: 2 * block.mirror - y for net, y in track_y.items()}
        block.track_y = track_y
        spans = {net: [x for n, x, _ in pins if n == net] for net in block.nets}
        for net, node in block.drops.items():
            spans[net].append(drop_x[node])
        for net, supply in block.ties.items():
            spans[net].append(block.x0 + block.tie_x)
        block.spans = spans

    # Drops from ring wires to the blocks on M3
    for x, block, net, node in all_drops:
        ring_y = RING_TRACKS[node_track(node)]
        y = block.track_y[net]
        d.box(METAL[3], x - 0.12, min(ring_y, y) - 0.155, x + 0.12, max(ring_y, y) + 0.155)
        d.via(2, x, ring_y)
        d.via(2, x, y)
        d.m3_columns.append((x, min(ring_y, y), max(ring_y, y)))

    # Ports on M4 columns to the bottom edge, the ring level to the top
    ports = []
    for stage, port in ((NAND_A, "pulse_n"), (NAND_B, "clear_n")):
        x = stage_x(stage) + 0.15
        used = [node_track(s) for s, (a, b, _) in wires.items() if a - 0.5 < x < b + 0.5]
        track = [t for t in range(4) if t not in used][0]
        y = RING_TRACKS[track]
        d.box(METAL[2], x - 0.3, y - TRACK_W / 2, x + 0.3, y + TRACK_W / 2)
        d.via(1, x, y)
        d.m4_columns.append(x)
        ports.append((port, x, y))
    for block in placed:
        for net, port in block.stacks.items():
            y = block.track_y[net]
            xs = block.spans[net]
            x = free_column(d, min(xs) - 1.0, max(xs) + 1.0, y)
            block.spans[net].append(x)
            ports.append((port, x, y))
    for port, x, y in ports:
        d.box(METAL[3], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.via(2, x, y)
        d.via(3, x, y)

        # Take the ring level out at the top edge. Its column to the bottom edge crossed the row and a
        # trim unit on node 21, and its edges, which follow node 42, moved that node's edges.
        if port in TOP_PORTS:
            column, pin = (y - 0.2, core_top), (core_top - 0.5, core_top)
        else:
            column, pin = (core_bottom, y + 0.2), (core_bottom, core_bottom + 0.5)
        d.box(METAL[4], x - 0.12, column[0], x + 0.12, column[1])
        d.label(4, port, x - 0.12, pin[0], x + 0.12, pin[1])

    # Local tracks
    for block in placed:
        for net, xs in block.spans.items():
            y = block.track_y[net]
            low, high = min(xs) - 0.2, max(xs) + 0.2
            extra = max(0.0, 0.8 - (high - low)) / 2
            d.box(METAL[2], low - extra, y - TRACK_W / 2, high + extra, y + TRACK_W / 2)

    # Supply ports on the left straps
    for net, (xl, _) in straps.items():
        d.label(3, net, xl - 0.2, core_bottom, xl + 0.2, core_bottom + 0.5)

    check_columns(d)
    width, height = edge_right - edge_left, core_top - core_bottom
    print(f"layout: core {width:.1f} x {height:.1f} um, {width * height:.0f} um2")

    library = gdstk.Library("malrit", unit=1e-6, precision=1e-9)
    library.add(d.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"layout: wrote {path}")


def draw_upper_straps(d, block, lower, track_y):
    """Straps of the upper row down to the tracks, its vddv on a rail joined past the end"""
    upper = block.pins(block.x0, block.y0 + 0.5, block.upper_items)

    # Stop on a strap of either row that would cross one of the other on its way to a track
    for net, x, _ in lower:
        for other, other_x, _ in upper:
            if net in ("vss", other) or other == "vddv" or abs(x - other_x) >= STRAP_W + 0.18:
                continue
            if track_y[net] >= track_y[other]:
                sys.exit(f"layout: {block.name} straps of {net} and {other} cross at {x:.2f}")

    d.mirror = block.upper_mirror
    rail_bottom, rail_top = block.y0 + 0.05, block.y0 + 0.3
    contact_top = block.y0 + 0.5 + block.upper_height - 0.02
    for net, x, bottom in upper:
        if net == "vddv":
            d.box(METAL[1], x - STRAP_W / 2, rail_bottom, x + STRAP_W / 2, contact_top)
            continue
        y = 2 * block.upper_mirror - track_y[net]
        d.box(METAL[1], x - STRAP_W / 2, bottom, x + STRAP_W / 2, y + 0.155)

        # Join a strap that meets one of the same net from below, as two vias would be too close
        near = [other_x for other, other_x, _ in lower if other == net and abs(other_x - x) < VIA_W + 0.22]
        if near:
            d.box(METAL[1], min(x, near[0]) - STRAP_W / 2, y - 0.155, max(x, near[0]) + STRAP_W / 2, y + 0.155)
        else:
            d.via(1, x, y)
    rail = [x for net, x, _ in upper if net == "vddv"]
    y = 2 * block.upper_mirror - track_y["vddv"]
    d.box(METAL[1], min(rail) - STRAP_W / 2, rail_bottom, block.x0 + block.rail_x + STRAP_W / 2, rail_top)
    d.box(METAL[1], block.x0 + block.rail_x - STRAP_W / 2, rail_bottom, block.x0 + block.rail_x + STRAP_W / 2,
          y + 0.155)
    d.via(1, block.x0 + block.rail_x, y)
    d.mirror = None

    # Tie nets to their supplies
    for net, supply in block.ties.items():
        x = block.x0 + block.tie_x
        d.box(METAL[1], x - STRAP_W / 2, track_y[supply] - 0.155, x + STRAP_W / 2, track_y[net] + 0.155)
        d.via(1, x, track_y[supply])
        d.via(1, x, track_y[net])
    return [(net, x, bottom) for net, x, bottom in upper if net != "vddv"]


def free_column(d, x_low, x_high, y):
    """First x for an M4 column clear of every drop and column"""
    x = snap(x_low)
    while x <= x_high + 20:
        clear_m3 = all(abs(x - cx) > 0.7 or not (y0 - 0.4 < y < y1 + 0.4)
                       for cx, y0, y1 in d.m3_columns)
        clear_m4 = all(abs(x - cx) > 0.7 for cx in d.m4_columns)
        if clear_m3 and clear_m4:
            d.m4_columns.append(x)
            return x
        x = snap(x + 0.1)
    sys.exit(f"layout: no free column near {x_low:.2f}")


def check_columns(d):
    """Stop on two drops closer than their spacing"""
    columns = sorted(d.m3_columns)
    for (xa, a0, a1), (xb, b0, b1) in zip(columns, columns[1:]):
        if abs(xa - xb) < 0.5 and a0 < b1 and b0 < a1:
            sys.exit(f"layout: drops at {xa:.2f} and {xb:.2f} collide")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"))
