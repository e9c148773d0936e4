#!/usr/bin/env python3
"""Draws one comparator slice, pf_cmp_tN for the ballast group that starts at tap N, as GDS."""

import argparse
import os

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ballast side (um) by first tap, as in cells/pf_cmp_tN.spice
BALLAST = {1: 0, 7: 2.4, 17: 2.8, 25: 3.0}
BALLAST_SLOT = 3.0
# trim bits as in cells/pf_cmp_core.spice: units on the node, units to VSS, unit width (um)
TRIM_BITS = [(1, 0, 1.14), (2, 1, 1.3), (4, 2, 1.14), (8, 4, 1.14)]
CENTRING = (1, 1, 1.14)

# layers of the kit's KLayout tech (drawing, pin, text)
ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM, VMIM = (36, 0), (129, 0)

GRID = 0.005
VIA_SIDE = 0.19
TOPVIA_SIDE = 0.42

# row geometry, in a device's own frame: rail side at negative y, channel side above
RAIL = (-1.40, -0.74)
TIE = (-1.22, -0.92)
SOURCE_BAR = (-0.52, -0.20)


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect((METAL[level], 0), x0, y0, x1, y1)

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, lower, x, y):
        """Via from metal `lower` to the one above, centred at (x, y)."""
        self.square(VIA[lower], x, y, TOPVIA_SIDE if lower == 5 else VIA_SIDE)

    def stack(self, x, y, lower, upper, tall=False):
        """Vias from metal `lower` to `upper` at one point, with a landing pad on each metal between."""
        for level in range(lower, upper):
            self.via(level, x, y)
            if level > lower:
                if tall:
                    self.metal(level, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                else:
                    self.metal(level, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level], texttype=25))
        self.rect((METAL[level], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# transistors

class Device:
    """One MOS device, drawn in its own frame and placed by (mirror, x offset, y offset, y sign)."""

    def __init__(self, name, nf, finger, length, drain, gate, source, pads=1):
        self.name, self.nf, self.finger, self.length = name, nf, finger, length
        self.nets = {"D": drain, "G": gate, "S": source}
        self.dogbone = finger < 0.3
        self.height = max(finger, 0.3)
        self.gap = 0.14 if self.dogbone else 0.11
        self.pitch = 0.16 + 2 * self.gap + length
        self.rail = source in ("VSS", "VDD")
        # A source that is no rail and the gate are reached a little way out, which keeps
        # their stubs apart from the drain's.
        self.lead = 0 if self.rail else 0.7
        # a device on the axis takes its gate at both ends, so that its gate stubs are symmetric
        self.pads = [] if pads == 1 else [self.lead]
        if pads == 2:
            self.lead += 0.92
        self.strips = [self.lead + 0.15 + k * self.pitch for k in range(nf + 1)]
        self.pad = self.strips[-1] + 0.08 + 0.6
        self.pads.append(self.pad)
        self.width = self.pad + 0.32

    def shapes(self):
        h, found = self.height, []

        def add(layer, x0, y0, x1, y1):
            found.append((layer, x0, y0, x1, y1))

        right = self.strips[-1] + 0.15
        if self.dogbone:
            middle = 0.15
            add(ACTIV, self.lead, middle - self.finger / 2, right, middle + self.finger / 2)
            for x in self.strips:
                add(ACTIV, x - 0.15, 0, x + 0.15, 0.3)
            bottom = middle - self.finger / 2 - 0.18
            contacts = [0.07]
        else:
            add(ACTIV, self.lead, 0, right, h)
            bottom = -0.18
            count = int((self.finger - 0.30) / 0.34 + 1e-9) + 1
            start = (self.finger - ((count - 1) * 0.34 + 0.16)) / 2
            contacts = [start + i * 0.34 for i in range(count)]

        # gates, joined by a bar above the diffusion and contacted at its end
        for k in range(self.nf):
            left = self.strips[k] + 0.08 + self.gap
            add(GATPOLY, left, bottom, left + self.length, h + 0.17)
        add(GATPOLY, min(self.strips[0] + 0.08 + self.gap, self.pads[0]), h + 0.17, self.pad + 0.32, h + 0.49)
        for pad in self.pads:
            add((METAL[1], 0), pad, h + 0.17, pad + 0.32, h + 0.49)
            add(CONT, pad + 0.08, h + 0.25, pad + 0.24, h + 0.41)

        # source and drain strips
        for k, x in enumerate(self.strips):
            for y in contacts:
                add(CONT, x - 0.08, y, x + 0.08, y + 0.16)
            low, high = contacts[0] - 0.05, contacts[-1] + 0.21
            if k % 2:
                high = h + 0.97
            else:
                low = RAIL[1] if self.rail else SOURCE_BAR[0]
            add((METAL[1], 0), x - 0.08, low, x + 0.08, high)
        drains = self.strips[1::2]
        add((METAL[1], 0), drains[0] - 0.15, h + 0.67, drains[-1] + 0.15, h + 0.97)
        if not self.rail:
            sources = self.strips[0::2]
            add((METAL[1], 0), 0, SOURCE_BAR[0], sources[-1] + 0.15, SOURCE_BAR[1])
        return found

    def pins(self):
        h = self.height
        found = [("D", self.strips[1], h + 0.82)] + [("G", pad + 0.16, h + 0.33) for pad in self.pads]
        if not self.rail:
            found.append(("S", 0.15, sum(SOURCE_BAR) / 2))
        return [(self.nets[kind], x, y) for kind, x, y in found]


def place(drawing, device, left, mirror, base, sign):
    """Draws the device with its frame's x range starting at `left` (mirrored: ending at it, from the right)."""

    def to_x(x):
        return left + (device.width - x if mirror else x)

    for layer, x0, y0, x1, y1 in device.shapes():
        drawing.rect(layer, to_x(x0), base + sign * y0, to_x(x1), base + sign * y1)
    return [(net, to_x(x), base + sign * y) for net, x, y in device.pins()]


def row_positions(half_center, half_p, half_n, gap, avoid=(), spread=0.5):
    """Left edges for a centre group and two mirrored halves, moving a device out until its pins clear `avoid`."""
    width = sum(device.width for device in half_center) + gap * (len(half_center) - 1)
    placed, x = [], -width / 2
    for index, device in enumerate(half_center):
        mirror = 2 * index + 1 > len(half_center)
        xs = [x + (device.width - px if mirror else px) for px in pin_x(device)]
        if any(abs(a - b) < min(spread, 0.6) for a in xs for b in avoid):
            raise SystemExit(f"{device.name} meets a stub it must avoid")
        placed.append((device, x, mirror))
        x += device.width + gap
    for half, side in ((half_p, -1), (half_n, 1)):
        edge = -width / 2 if side < 0 else width / 2
        for device in half:
            while True:
                left = edge - gap - device.width if side < 0 else edge + gap
                mirror = side > 0
                xs = [left + (device.width - px if mirror else px) for px in pin_x(device)]
                if all(abs(a - b) >= spread for a in xs for b in avoid):
                    break
                edge += side * 0.1
            placed.append((device, left, mirror))
            edge = left if side < 0 else left + device.width
    return placed


def pin_x(device):
    return [x for _, x, _ in device.pins()]


def under_columns(half_center, half_p, half_n, gap, exits):
    """Left edges for a centre group, and each switch of the halves with its drain under its column's exit."""
    placed = row_positions(half_center, [], [], gap)
    width = sum(device.width for device in half_center) + gap * (len(half_center) - 1)
    for half, side in ((half_p, -1), (half_n, 1)):
        edge = -width / 2 if side < 0 else width / 2
        mirror = side > 0
        for device in sorted(half, key=lambda device: abs(exits[device.nets["D"]][0])):
            drain = device.strips[1]
            left = exits[device.nets["D"]][0] - (device.width - drain if mirror else drain)
            if side < 0:
                left = min(left, edge - gap - device.width)
            else:
                left = max(left, edge + gap)
            placed.append((device, left, mirror))
            edge = left if side < 0 else left + device.width
    return placed


# MIM capacitors

def mim(drawing, x0, y0, width, length):
    """The MIM and its top-plate vias, spaced as the kit's cmim cell spaces them; plates are drawn apart."""
    drawing.rect(MIM, x0, y0, x0 + width, y0 + length)
    over, step = 0.36, 0.42 + 0.84

    def places(size):
        count = int((size - 2 * over + 0.84) / step + 1e-9)
        offset = snap((size - (count * step - 0.84 + 2 * over)) / 2)
        return [offset + over + i * step for i in range(count)]

    for dx in places(width):
        for dy in places(length):
            drawing.rect(VMIM, x0 + dx, y0 + dy, x0 + dx + 0.42, y0 + dy + 0.42)


# The field is drawn upside down about this line, which puts the row of units on the first-stage
# node at its top, next to the rows, and keeps that node's exit short.
FIELD_TOP = 10.205
# The dummy row beside the node's row stands this far beyond the minimum TopMetal1 spacing. Its
# strip runs the whole array beside the node's strip, and the 2 um took 0.75 fF off DIP.
DUMMY_GAP = 2.0
FIELD_BOTTOM = -3.88 - DUMMY_GAP
FIELD_FLIP = FIELD_TOP + FIELD_BOTTOM


class Half:
    """One side of the capacitor field, drawn in a frame whose x runs outward from the slice's axis."""

    def __init__(self, drawing, side, ballast):
        self.drawing, self.side, self.ballast = drawing, side, ballast
        self.exits = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, self.side * x0, FIELD_FLIP - y0, self.side * x1, FIELD_FLIP - y1)

    def metal(self, level, *box):
        self.rect((METAL[level], 0), *box)

    def mim(self, x0, y0, width, length):
        y0 = FIELD_FLIP - y0 - length
        if self.side > 0:
            mim(self.drawing, x0, y0, width, length)
        else:
            # mirror the via grid with the capacitor
            mim(self.drawing, -x0 - width, y0, width, length)

    def exit(self, net, x, y):
        self.exits[net] = (x, FIELD_FLIP - y)

    def topvia(self, x, y):
        self.rect(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def via4(self, x, y):
        self.rect(VIA[4], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def draw(self, node, bits):
        """node: DIP or DIN; bits: [(net of the bottom plates, units, units to VSS, unit width)],
        outward from the axis."""
        hold = "HP" if node == "DIP" else "HN"

        # hold capacitor, top plate reached through a tab towards the axis
        self.mim(3.12, 2.0, 5.2, 5.2)
        self.metal(5, 2.52, 1.4, 8.92, 7.8)
        self.metal(6, 2.87, 1.755, 8.57, 7.445)
        self.metal(6, 0.98, 3.78, 2.87, 5.42)
        self.topvia(1.61, 4.6)
        self.metal(5, 1.30, 3.70, 1.92, 4.91)
        self.via4(1.61, 3.835)
        self.exit(hold, 1.61, 3.835)

        # first-stage node: exit, ballast, and the strip over the units
        self.topvia(10.84, 0.57)
        self.metal(5, 10.53, -0.40, 11.15, 0.88)
        self.via4(10.84, -0.205)
        self.exit(node, 10.84, -0.205)
        side = self.ballast
        if side:
            self.mim(12.7, 0, side, side)
            self.metal(6, 12.45, -0.245, 12.95 + side, 0.245 + side)

        # unit columns
        columns, x = [], 17.4
        for net, units, grounds, width in bits:
            group = []
            for _ in range(units):
                group.append(x)
                x += width + 0.6
            columns.append((net, group, grounds, width))
            x += 3.28 - 1.74
        edge = x
        end = edge + 1.14

        # strip over the units of the node, up to the last unit that is on it
        last = max(group[-1] + width for net, group, _, width in columns if net != "VSS")
        self.metal(6, 10.21, -0.245, last + 0.25, 1.395)

        for net, group, grounds, width in columns:
            first, right = group[0], group[-1] + width
            # a bit with fewer units to VSS than on the node spreads them under every other unit
            pitch = 1 if grounds == len(group) else 2
            for index, x0 in enumerate(group):
                self.mim(x0, 0, width, 1.15)
                if index % pitch == 0 and index // pitch < grounds:
                    self.mim(x0, 5.175, 1.14, 1.15)
            # bottom plate of the row on the node, raised to meet the linking via
            self.metal(5, first - 0.6, -0.6, right + 0.6, 1.75)
            self.metal(5, first - 0.6, 1.75, right + 0.6, 3.975)
            if grounds or net == "VSS":
                self.topvia(first + 0.41, 3.665)
            if net == "VSS":
                # units held as dummies: one top plate from the node's row up to the dummy row
                self.metal(6, first - 0.25, -0.245, right + 0.25, 9.85)
            else:
                if grounds:
                    self.metal(6, first - 0.25, 3.035, right + 0.25, 6.57)
                self.via4(first + 0.895, 3.665)
                self.exit(net, first + 0.895, 3.665)

        # dummy rows above and below, and the dummy column at the outer end
        for x0, width in [(x, width) for _, group, _, width in columns for x in group] + [(edge, 1.14)]:
            self.mim(x0, 8.455, width, 1.15)
            self.mim(x0, -3.28 - DUMMY_GAP, width, 1.15)
        self.mim(edge, 0, 1.14, 1.15)
        self.mim(edge, 5.175, 1.14, 1.15)
        outer = end + 1.6
        self.metal(5, 16.8, 4.575, outer, 10.205)
        self.metal(5, 12.1, FIELD_BOTTOM, outer, -1.53 - DUMMY_GAP)
        self.metal(5, 12.1, -1.53 - DUMMY_GAP, 13.3 + BALLAST_SLOT, 0.6 + side)
        self.metal(5, edge - 0.6, FIELD_BOTTOM, outer, 10.205)
        self.metal(6, 17.15, 8.21, outer, 9.85)
        self.metal(6, 17.15, -3.525 - DUMMY_GAP, outer, -1.885 - DUMMY_GAP)
        self.metal(6, edge - 0.25, -3.525 - DUMMY_GAP, outer, 9.85)
        for y in (-2.7 - DUMMY_GAP, -0.7, 0.6, 2.0, 3.4, 4.8, 6.2, 7.6, 9.0):
            self.topvia(end + 0.91, y)
        return end + 1.6


# the slice

CORE_CENTER = [  # name, fingers, finger width, length, drain, gate, source, gate contacts
    ("xinp_a", 2, 2.0, 0.13, "DIP", "HP", "TAIL"),
    ("xinn_a", 2, 2.0, 0.13, "DIN", "HN", "TAIL"),
    ("xhp", 2, 1.0, 0.13, "OUTP", "DIP", "VSS"),
    ("xlnp", 1, 1.0, 0.26, "OUTP", "OUTN", "VSS"),
    ("xtail", 3, 1.0, 0.13, "TAIL", "CLK", "VSS", 2),
    ("xlnn", 1, 1.0, 0.26, "OUTN", "OUTP", "VSS"),
    ("xhn", 2, 1.0, 0.13, "OUTN", "DIN", "VSS"),
    ("xinn_b", 2, 2.0, 0.13, "DIN", "HN", "TAIL"),
    ("xinp_b", 2, 2.0, 0.13, "DIP", "HP", "TAIL"),
]
CORE_P = [("xsnp", 1, 3.0, 0.13, "INP", "SMP", "HP")]
CORE_N = [("xsnn", 1, 3.0, 0.13, "INN", "SMP", "HN")]
TRIM_CENTER = [(f"xibn{b}", 1, 0.3, 0.13, f"TRB{b}", f"TR{b}", "VSS") for b in range(4)]
TRIM_P = [
    ("xsp0", 2, 0.15, 0.13, "Bp0", "TR0", "VSS"),
    ("xsp1", 2, 0.3, 0.13, "Bp1", "TR1", "VSS"),
    ("xsp2", 4, 0.3, 0.13, "Bp2", "TR2", "VSS"),
    ("xsp3", 8, 0.3, 0.13, "Bp3", "TR3", "VSS"),
]
TRIM_N = [
    ("xsn0", 2, 0.15, 0.13, "Bn0", "TRB0", "VSS"),
    ("xsn1", 2, 0.3, 0.13, "Bn1", "TRB1", "VSS"),
    ("xsn2", 4, 0.3, 0.13, "Bn2", "TRB2", "VSS"),
    ("xsn3", 8, 0.3, 0.13, "Bn3", "TRB3", "VSS"),
    ("xsnc", 2, 0.15, 0.13, "Bnc", "VSS", "VSS"),
]
P_CENTER = [("xltail", 1, 1.0, 0.13, "LAT", "CLKB", "VDD")]
P_P = [
    ("xlpp", 2, 1.0, 0.26, "OUTP", "OUTN", "LAT"),
    ("xrstp", 1, 1.0, 0.13, "DIP", "CLK", "VDD"),
    ("xspp", 1, 2.0, 0.13, "INP", "SMPB", "HP"),
    ("xibp0", 1, 0.3, 0.13, "TRB0", "TR0", "VDD"),
    ("xibp1", 1, 0.3, 0.13, "TRB1", "TR1", "VDD"),
]
P_N = [
    ("xlpn", 2, 1.0, 0.26, "OUTN", "OUTP", "LAT"),
    ("xrstn", 1, 1.0, 0.13, "DIN", "CLK", "VDD"),
    ("xspn", 1, 2.0, 0.13, "INN", "SMPB", "HN"),
    ("xibp2", 1, 0.3, 0.13, "TRB2", "TR2", "VDD"),
    ("xibp3", 1, 0.3, 0.13, "TRB3", "TR3", "VDD"),
]

# Tracks, bottom up; nets on one line share a track where their spans allow, and an empty line
# spaces two nets apart. The hold nodes enclose the first-stage nodes, with an empty line between
# each, so that DIP and DIN see the same neighbours; the clocks lie above the latch outputs.
CORE_TRACKS = [["HP"], [], ["DIP"], [], ["DIN"], [], ["HN"], [], [], ["OUTP"], [], ["OUTN"], [], [],
               ["CLK"], [], ["INP", "INN"], [], ["SMP"], ["SMPB"], ["CLKB"]]
# nets joined inside their row, on Metal2 along the sources
LOCAL = {"TAIL": "core", "LAT": "pmos"}
TRIM_TRACKS = [["TR3", "TRB3"], ["TR2", "TRB2"], ["TR1", "TRB1"], ["TR0", "TRB0"],
               ["Bp3", "Bn3"], ["Bp2", "Bn2"], ["Bp1", "Bn1"], ["Bp0", "Bn0"], ["Bnc"]]
PORTS = ["INP", "INN", "SMP", "SMPB", "CLK", "CLKB", "OUTP", "OUTN", "TR3", "TR2", "TR1", "TR0"]
TRACK_PITCH = 0.42


def devices(rows):
    return [Device(*row) for row in rows]


def frame_pins(device, left, mirror):
    return [(net, left + (device.width - x if mirror else x), y) for net, x, y in device.pins()]


def assign(groups, pins):
    """Track index of each net, sharing a line where spans do not overlap."""
    spans = {}
    for net, x in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    index, level = {}, 0
    for group in groups:
        taken = []
        for net in group:
            if net not in spans:
                continue
            low, high = spans[net]
            if any(low - 1 < b and a < high + 1 for a, b in taken):
                level += 1
                taken = []
            taken.append((low, high))
            index[net] = level
        level += 1
    missing = set(spans) - set(index)
    if missing:
        raise SystemExit(f"no track for {sorted(missing)}")
    return index, level, spans


def draw(first_tap):
    name = f"pf_cmp_t{first_tap}"
    drawing = Drawing(name)

    # capacitor field, P side to the left of the axis
    field = {}
    for side, node, bottom in ((-1, "DIP", "p"), (1, "DIN", "n")):
        bits = [(f"B{bottom}{b}", *TRIM_BITS[b]) for b in range(4)]
        bits.append(("Bnc" if node == "DIN" else "VSS", *CENTRING))
        half = Half(drawing, side, BALLAST[first_tap])
        reach = half.draw(node, bits)
        for net, (x, y) in half.exits.items():
            field[net] = (side * x, y)
    field_top, field_bottom = FIELD_TOP, FIELD_BOTTOM

    # rows in x
    # Each trim switch sits under its own column, so a bottom plate drops straight to its switch.
    # Run along the trim channel to switches at the axis, the plates took 7.0 to 14.2 fF of wiring
    # (2.9 to 11.2 fF now), about a third of it from one another.
    rows = {
        "trim": under_columns(devices(TRIM_CENTER), devices(TRIM_P), devices(TRIM_N), 0.45, field),
        "core": row_positions(devices(CORE_CENTER), devices(CORE_P), devices(CORE_N), 0.45),
    }

    # The exits of the hold and first-stage nodes rise straight from the field to the core
    # channel, past nothing but the VSS rail. In the channel they keep 0.6 um from the core row's
    # stubs: an exit that rose along the foot's CLK stub took 0.85 fF from CLK into HN against
    # 0.09 fF into HP, about 15 mV of offset.
    under = [x for device, left, mirror in rows["core"] for net, x, _ in frame_pins(device, left, mirror)
             if net not in LOCAL]
    jogs = {}
    for net in ("HP", "HN", "DIP", "DIN"):
        start = field[net][0]
        outward = 1 if start > 0 else -1
        for step in range(200):
            # outward first, then inward, 50 nm at a time
            x = start + outward * 0.05 * (step if step < 100 else 99 - step)
            if all(abs(x - other) >= 0.6 for other in under) and \
                    all(abs(x - other) >= 0.8 for name, (other, _) in field.items() if name != net):
                break
        else:
            raise SystemExit(f"no line for the {net} exit")
        jogs[net] = start
        field[net] = (x, field[net][1])
    exits_x = [x for x, _ in field.values()] + list(jogs.values())

    # The trim inverters' stubs run down from the PMOS row, past the exits and through the field
    # to the trim channel, so the PMOS row keeps its pins 1.2 um from every exit: at 0.5 um one
    # beside the DIP exit coupled 1.6 fF into TR0.
    rows["pmos"] = row_positions(devices(P_CENTER), devices(P_P), devices(P_N), 0.45, exits_x, 1.2)
    pins = {key: [pin for device, left, mirror in placed for pin in frame_pins(device, left, mirror)]
            for key, placed in rows.items()}
    trim_nets = {net for group in TRIM_TRACKS for net in group}
    core_nets = {net for group in CORE_TRACKS for net in group}
    trim_index, trim_count, trim_spans = assign(TRIM_TRACKS, [
        (net, x) for key in rows for net, x, _ in pins[key] if net in trim_nets] + [
        (net, x) for net, (x, _) in field.items() if net in trim_nets])
    core_index, core_count, core_spans = assign(CORE_TRACKS, [
        (net, x) for key in ("core", "pmos") for net, x, _ in pins[key] if net in core_nets and net not in LOCAL] + [
        (net, x) for net, (x, _) in field.items() if net in core_nets])

    # rows in y: trim row and its VSS rail under the trim channel, the field, then the VSS rail,
    # core row, core channel, PMOS row (turned over) and VDD rail
    trim_channel = field_bottom - 0.4
    lowest = max(device.height for device, _, _ in rows["trim"])
    base_t = trim_channel - TRACK_PITCH * trim_count - 0.3 - lowest - 0.97
    base_n = field_top + 0.5 - RAIL[0]
    tallest = max(device.height for device, _, _ in rows["core"])
    core_channel = base_n + tallest + 0.97 + 0.3
    highest = max(device.height for device, _, _ in rows["pmos"])
    base_p = core_channel + TRACK_PITCH * core_count + 0.3 + highest + 0.97
    track_y = {net: trim_channel - TRACK_PITCH * (i + 0.5) for net, i in trim_index.items()}
    track_y |= {net: core_channel + TRACK_PITCH * (i + 0.5) for net, i in core_index.items()}
    rail_y = base_n + sum(RAIL) / 2
    trim_rail_y = base_t + sum(RAIL) / 2

    placed_pins = []
    for key, base, sign in (("trim", base_t, 1), ("core", base_n, 1), ("pmos", base_p, -1)):
        for device, left, mirror in rows[key]:
            for net, x, y in place(drawing, device, left, mirror, base, sign):
                placed_pins.append((key, net, x, y))

    # VSS ties from the field to both rails, clear of every Metal4 that passes a rail
    passing = exits_x + [x for key, net, x, _ in placed_pins
                         if key == "pmos" and net in trim_nets or net == "VSS"]

    def clear(x):
        return all(abs(x - other) > 0.8 for other in passing)

    ties = [x for x in (s * x for x in range(18, int(reach), 4) for s in (-1, 1)) if clear(x)]
    for side in (-1, 1):
        beside = [side * (3.6 + 0.2 * i) for i in range(24) if clear(side * (3.6 + 0.2 * i))]
        if len(beside) < 2:
            raise SystemExit("no room to tie a hold capacitor's plate")
        ties += [beside[0], beside[-1]]
    trim_pins = [x for key, _, x, _ in placed_pins if key == "trim"]
    for x in ties:
        # the ties beside the axis also take the hold capacitors' bottom plates
        near = abs(x) < 9
        drawing.metal(5, x - 0.4, FIELD_FLIP - 7.5 if near else field_top - 0.5, x + 0.4, rail_y + 0.4)
        drawing.stack(x, rail_y, 1, 5)
        if all(abs(x - other) > 0.8 for other in trim_pins):
            drawing.metal(5, x - 0.4, trim_rail_y - 0.4, x + 0.4, FIELD_FLIP - 7.5 if near else field_bottom + 0.5)
            drawing.stack(x, trim_rail_y, 1, 5)

    # rails, ties and wells
    left, right = -reach - 0.5, reach + 0.5
    drawing.metal(1, left, base_t + RAIL[0], right, base_t + RAIL[1])
    drawing.metal(1, left, base_n + RAIL[0], right, base_n + RAIL[1])
    drawing.metal(1, left, base_p - RAIL[0], right, base_p - RAIL[1])
    for base, sign, implant in ((base_t, 1, True), (base_n, 1, True), (base_p, -1, False)):
        low, high = sorted((base + sign * TIE[0], base + sign * TIE[1]))
        drawing.rect(ACTIV, left + 0.5, low, right - 0.5, high)
        if implant:
            drawing.rect(PSD, left + 0.4, low - 0.1, right - 0.4, high + 0.1)
        x = left + 0.57
        while x + 0.16 <= right - 0.57:
            drawing.rect(CONT, x, low + 0.07, x + 0.16, low + 0.23)
            x += 0.5
    span = [x for key, _, x, _ in placed_pins if key == "pmos"]
    drawing.rect(PSD, min(span) - 1.2, base_p - highest - 0.3, max(span) + 1.2, base_p + 0.3)
    drawing.rect(NWELL, left, base_p - highest - 0.5, right, base_p - TIE[0] + 0.4)

    # stubs: Metal2 from the NMOS rows, Metal4 from the PMOS row and the field
    reaches = {}
    for key, net, x, y in placed_pins:
        reaches.setdefault(net, []).append((x, y, 4 if key == "pmos" else 2))
    jog_y = field_top + 0.2
    for net, (x, y) in field.items():
        if net in jogs:
            drawing.metal(4, jogs[net] - 0.1, y - 0.145, jogs[net] + 0.1, jog_y + 0.145)
            drawing.metal(4, min(x, jogs[net]) - 0.1, jog_y - 0.145, max(x, jogs[net]) + 0.1, jog_y + 0.145)
            y = jog_y
        reaches.setdefault(net, []).append((x, y, 4))
    for net, found in reaches.items():
        if net in LOCAL:
            sign = {"core": 1, "pmos": -1}[LOCAL[net]]
            # along the sources that lie nearest the rail
            bus = sign * min(sign * y for _, y, _ in found)
            xs = [x for x, _, _ in found]
            drawing.metal(2, min(xs) - 0.145, bus - 0.1, max(xs) + 0.145, bus + 0.1)
            for x, y, _ in found:
                drawing.via(1, x, y)
                drawing.metal(2, x - 0.1, min(y, bus) - 0.145, x + 0.1, max(y, bus) + 0.145)
            continue
        if net == "VSS":
            # a gate held off: straight down to the trim row's rail
            for x, y, _ in found:
                drawing.via(1, x, y)
                drawing.metal(2, x - 0.1, trim_rail_y - 0.145, x + 0.1, y + 0.145)
                drawing.via(1, x, trim_rail_y)
            continue
        y_track = track_y[net]
        low, high = (trim_spans if net in trim_nets else core_spans)[net]
        high = max(high, low + 0.8)
        drawing.metal(3, low - 0.145, y_track - 0.1, high + 0.145, y_track + 0.1)
        for x, y, metal in found:
            if metal == 2:
                drawing.via(1, x, y)
                drawing.metal(2, x - 0.1, min(y, y_track) - 0.145, x + 0.1, max(y, y_track) + 0.145)
                drawing.via(2, x, y_track)
            else:
                if y > base_n:
                    drawing.stack(x, y, 1, 4, tall=True)
                drawing.metal(4, x - 0.1, min(y, y_track) - 0.145, x + 0.1, max(y, y_track) + 0.145)
                drawing.via(3, x, y_track)
        if net in PORTS:
            drawing.label(3, net, (low + high) / 2, y_track)
    drawing.label(1, "VSS", 0, rail_y)
    drawing.label(1, "VDD", 0, base_p - sum(RAIL) / 2)
    return drawing.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("first_tap", type=int, choices=sorted(BALLAST))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    args = parser.parse_args()
    cell = draw(args.first_tap)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"{cell.name}.gds")
    library.write_gds(path)
    print(path)


if __name__ == "__main__":
    main()
