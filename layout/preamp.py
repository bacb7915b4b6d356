import json
import os
import subprocess
from pathlib import Path

import gdstk
import numpy

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

# CURRENT TABLE
# Largest DC current of each device, mA, rounded up, from operating points of the channel at tt, slow_hot and
# fast_hot; every one is largest at fast_hot. A MOS current flows from drain to source (NMOS) or source to drain
# (PMOS), a resistor's from its first node to its second. Devices not listed carry leakage only.
CURRENT = {
    "XM1": 3.6, "XM1R": 0.075, "XMPS": 2.9, "XRS": 2.9, "XM2": 0.71, "XM2R": 0.075, "XMPC": 0.75, "XMPL": 0.75,
    "XMPR": 0.067, "XMPRS": 0.046, "XMLS": 0.33, "XMPLS": 0.33, "XMA": 0.46, "XMAC": 0.46, "XMPA": 0.46,
    "XMNF": 0.038, "XMNFR": 0.038, "XRF1": 0.038, "XRF1R": 0.038,
}
WIRE_LIMIT = 2.0  # mA per um of Metal2 to Metal5 width at 105 C, SG13G2 process specification, section 2.15
CUT_LIMIT = 0.4  # mA per via cut at 105 C
TIE_REACH = 20.0  # latch-up rule LU.b


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rated(net, current, width=None, cuts=None):
    """Fails where a wire or a via array carries more than the kit's limit, or where there is nothing to rate."""
    if not current >= 0 or (width is None and cuts is None):
        raise ValueError(f"{net}: no current or no wire to rate")
    if width is not None and not (width > 0 and current <= width * WIRE_LIMIT + 1e-9):
        raise ValueError(f"{net}: {current:g} mA on a {width:g} um wire")
    if cuts is not None and not (cuts >= 1 and current <= cuts * CUT_LIMIT + 1e-9):
        raise ValueError(f"{net}: {current:g} mA through {cuts} cuts")


def net_currents(devices, currents):
    """Largest current through each net: the sum of what its devices draw from it or feed into it, the larger."""
    drawn, fed = {}, {}
    for name, current in currents.items():
        model, nets, _ = devices[name]
        ends = {"sg13_lv_pmos": (nets[2], nets[0]), "sg13_lv_nmos": (nets[0], nets[2])}
        source, sink = ends.get(model, nets[:2])
        drawn[source] = drawn.get(source, 0.0) + current
        fed[sink] = fed.get(sink, 0.0) + current
    return {net: max(drawn.get(net, 0.0), fed.get(net, 0.0)) for net in drawn | fed}


# SCHEMATIC SIZES
def read_devices(path):
    """Instance name -> (model, nets, parameters in um) from a one-level subcircuit."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words if "=" in word)}
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nets[-1], nets[:-1], parameters)
    return devices


# DRAWING
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []  # (net, layer, box) for the wiring to find its own metal
        self.actives = []  # n+ active boxes, for the tie distance
        self.ties = []  # substrate tie boxes
        self.currents = {}  # (net, x) -> mA of a block's own devices through its trunk at x

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        if net is not None:
            self.shapes.append((net, layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts centred in the box, at least margin inside it; returns their number."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = round(left + column * pitch, 4), round(bottom + row * pitch, 4)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def via_cuts(self, layer, x0, y0, x1, y1):
        if layer == "topvia1":
            return self.cuts("topvia1", x0, y0, x1, y1, 0.42, 0.42, 0.42)
        return self.cuts(layer, x0, y0, x1, y1, 0.19, 0.29, 0.05)

    def via(self, lower, upper, x0, y0, x1, y1, net=None):
        """Cuts and metal from one metal level up to another over the box; returns the fewest cuts of a level."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1, net)
        return min((self.via_cuts(CUTS[level], x0, y0, x1, y1) for level in range(first, last)), default=0)

    def label(self, layer, net, x0, y0, x1, y1):
        number = LAYERS[layer][0]
        self.box(layer, x0, y0, x1, y1, net)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), number, 2))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=25))

    def metal_of(self, net, layer):
        return [box for name, level, box in self.shapes if name == net and level == layer]


def tie_distance(actives, ties, step=0.25):
    """Largest distance from any point of any active box to the nearest tie box, as an upper bound.

    The distance is sampled on a grid of the step given, and a point between samples can lie up to step/sqrt(2)
    farther from a tie than the nearest sample, so that is added to the worst sample."""
    if len(actives) == 0 or len(ties) == 0:
        raise ValueError("no active or no tie to measure the latch-up distance on")
    ties = numpy.array(ties)
    worst = 0.0
    for x0, y0, x1, y1 in actives:
        xs = numpy.append(numpy.arange(x0, x1, step), x1)
        ys = numpy.append(numpy.arange(y0, y1, step), y1)
        points = numpy.array([(x, y) for x in xs for y in ys])
        dx = numpy.maximum(0, numpy.maximum(ties[None, :, 0] - points[:, None, 0], points[:, None, 0] - ties[None, :, 2]))
        dy = numpy.maximum(0, numpy.maximum(ties[None, :, 1] - points[:, None, 1], points[:, None, 1] - ties[None, :, 3]))
        worst = max(worst, float(numpy.sqrt(dx ** 2 + dy ** 2).min(axis=1).max()))
    return worst + step / 2 ** 0.5


# TRANSISTOR ROWS
# A row is its diffusion nets and gate nets in turn, d0 g0 d1 g1 ... dn. A gate named None is a dummy,
# tied to the diffusion outside it, which carries the same net as the one inside, so the device is shorted.
CONTACT, CONTACT_PITCH = 0.16, 0.36
BAR_LOW, BAR_HIGH = 0.25, 0.65  # gate bar above the active, over the width
BUS = 1.2  # Metal2 over a row kept narrow, for less capacitance on the drains


def finger_pitch(length):
    return snap(length + 0.38)


def mos_row(drawing, x0, y0, width, length, sequence, bottom, pmos, spread=0.6):
    """Draws one row; nets in bottom take the lower Metal2 bus, the others the upper one.

    Drains go on the lower bus, away from the gate bar, to keep the gate to drain capacitance low. A lower bus
    over a single diffusion is spread wide, so that trunks of two rows can land on it side by side."""
    pitch = finger_pitch(length)
    diffusions, gates = sequence[0::2], sequence[1::2]
    x1 = x0 + len(gates) * pitch + 0.30
    drawing.box("activ", x0, y0, x1, y0 + width)
    if not pmos:
        drawing.actives.append((x0, y0, x1, y0 + width))
    count = int((width - 0.14 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    first = y0 + (width - (count - 1) * CONTACT_PITCH - CONTACT) / 2
    split = y0 + width / 2
    buses = []

    # diffusion strips and their vias
    for index, net in enumerate(diffusions):
        centre = x0 + 0.15 + index * pitch
        for row in range(count):
            y = first + row * CONTACT_PITCH
            drawing.box("cont", centre - 0.08, y, centre + 0.08, y + CONTACT)
        low, high = (y0, min(split - 0.105, y0 + BUS)) if net in bottom else (max(split + 0.105, y0 + width - BUS), y0 + width)
        drawing.box("metal1", centre - 0.08, y0, centre + 0.08, y0 + width, net)
        drawing.box("metal1", centre - 0.11, low, centre + 0.11, high, net)  # wider only where the vias are
        drawing.cuts("via1", centre - 0.095, low, centre + 0.095, high, 0.19, 0.22, 0.05)
        buses.append((net, low, high, centre))

    # gates with a contact head each
    heads = []
    for index, net in enumerate(gates):
        left = x0 + 0.34 + index * pitch
        centre = left + length / 2
        drawing.box("poly", left, y0 - 0.18, left + length, y0 + width + 0.60)
        drawing.box("poly", centre - 0.15, y0 + width + 0.30, centre + 0.15, y0 + width + 0.60)
        drawing.box("cont", centre - 0.08, y0 + width + 0.37, centre + 0.08, y0 + width + 0.53)
        if net is None:
            outside = x0 + 0.15 + (index if index == 0 else index + 1) * pitch
            net = diffusions[0] if index == 0 else diffusions[-1]
            drawing.box("metal1", outside - 0.11, y0 + width, outside + 0.11, y0 + width + BAR_HIGH, net)
            drawing.box("metal1", min(outside, centre) - 0.15, y0 + width + BAR_LOW,
                        max(outside, centre) + 0.15, y0 + width + BAR_HIGH, net)
        else:
            heads.append((net, centre))

    # gate bars, one for each run of one net
    runs = []
    for net, centre in heads:
        if runs and runs[-1][0] == net and centre - runs[-1][2] < pitch + 0.01:
            runs[-1][2] = centre
        else:
            runs.append([net, centre, centre])
    for net, left, right in runs:
        grow = 0.30 if right == left and pitch >= 0.70 else 0.15
        box = (left - grow, y0 + width + BAR_LOW, right + grow, y0 + width + BAR_HIGH)
        drawing.box("metal1", *box)
        drawing.box("metal2", *box, net=net)
        drawing.cuts("via1", *box, 0.19, 0.22, 0.05)

    # Metal2 buses, one for each run of one net on each side
    for side in (True, False):
        runs = []
        for net, low, high, centre in buses:
            if (net in bottom) != side:
                continue
            if runs and runs[-1][0] == net:
                runs[-1][4] = centre
            else:
                runs.append([net, low, high, centre, centre])
        for net, low, high, left, right in runs:
            grow = max(0.11, (spread if side else 0.6) / 2 - (right - left) / 2)
            drawing.box("metal2", left - grow, low, right + grow, high, net)
    return x1


def fingers(gate, source, drain, count, dummies=True):
    """Sequence of count fingers starting at source, with a shorted dummy at each end."""
    sequence = [source]
    for index in range(count):
        sequence += [gate, drain if index % 2 == 0 else source]
    if dummies:
        sequence = [source, None] + sequence + [None, sequence[-1]]
    return sequence


def row_width(sequence, length):
    return len(sequence[1::2]) * finger_pitch(length) + 0.30


def trunk(drawing, net, x, y0, y1, width=0.6, layer="metal3"):
    """A vertical wire with cuts down to every Metal2 shape of its net that it crosses; returns the rows landed."""
    drawing.box(layer, x - width / 2, y0, x + width / 2, y1, net)
    below = METALS[METALS.index(layer) - 1]
    landed = []
    for box in drawing.metal_of(net, below):
        left, right = max(box[0], x - width / 2), min(box[2], x + width / 2)
        low, high = max(box[1], y0), min(box[3], y1)
        if right - left >= 0.29 and high - low >= 0.29:
            drawing.cuts(CUTS[METALS.index(below)], left, low, right, high, 0.19, 0.29, 0.05)
            landed.append(box)
    return landed


def tie_strip(drawing, box, net, well=False):
    drawing.box("activ", *box)
    if not well:
        drawing.box("psd", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        drawing.ties.append(box)
    drawing.box("metal1", *box, net=net)
    drawing.cuts("cont", *box, 0.16, 0.20, 0.07)


def tap_ring(drawing, x0, y0, x1, y1, net, well=False):
    """Substrate tie ring, or n-well tie ring with its well, with its inner edge on the box given."""
    width = 1.0 if well else 0.6
    for box in ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
        tie_strip(drawing, box, net, well)
    if well:
        drawing.box("nwell", x0 - width - 0.24, y0 - width - 0.24, x1 + width + 0.24, y1 + width + 0.24)


# KIT DEVICES
PCELLS = ROOT / "build" / "gds" / "pcells"


def place(drawing, name, x, y, rotation=0):
    """Copies a PCell's shapes, without its labels and pins, with its lower left corner at (x, y)."""
    source = gdstk.read_gds(str(PCELLS / f"{name}.gds")).top_level()[0]
    polygons = [polygon.copy() for polygon in source.polygons if polygon.datatype != 2 and polygon.layer not in (52, 63)]
    for polygon in polygons:
        polygon.rotate(rotation * 3.141592653589793 / 180)
    (left, bottom), _ = gdstk.Cell("bounds").add(*polygons).bounding_box()
    for polygon in polygons:
        polygon.translate(x - left, y - bottom)
        polygon.points[:] = [[snap(a), snap(b)] for a, b in polygon.points]
        drawing.cell.add(polygon)
    return left, bottom


# BLOCKS
ROW_GAP = 1.0
TIE_GAP = 0.6  # n+ active to a tie strip inside an array


def mos_block(drawing, x0, y0, pmos, rows, trunks, tie, spread=0.6):
    """Rows stacked upwards in columns split by tie strips, a tie ring, and vertical Metal3 trunks over all of it.

    rows are (segments, finger width, length, nets on the lower bus), a segment being a sequence; trunks are
    (net, wire width, offsets from x0, current in mA through all of them). Every row that has a net's Metal2 is
    reached by one of its trunks at least. Returns the ring's outer box and the trunks placed."""
    columns = max(len(segments) for segments, *_ in rows)
    slots = [max(row_width(segments[index], length) for segments, _, length, _ in rows if index < len(segments))
             for index in range(columns)]
    starts, x = [], x0
    for slot in slots:
        starts.append(x)
        x += slot + 2 * TIE_GAP + 0.6
    right = x - 2 * TIE_GAP - 0.6
    y = y0
    for segments, width, length, bottom in rows:
        for index, sequence in enumerate(segments):
            left = starts[index] + snap((slots[index] - row_width(sequence, length)) / 2)
            end = mos_row(drawing, left, y, width, length, sequence, bottom, pmos, spread)
            if pmos:
                drawing.box("psd", left - 0.18, y - 0.30, end + 0.18, y + width + 0.30)
        y += width + ROW_GAP
    top = y - ROW_GAP + BAR_HIGH
    gap, ring = (0.8, 1.0) if pmos else (TIE_GAP, 0.6)
    inner = (x0 - gap, y0 - gap, right + gap, top + gap)
    tap_ring(drawing, *inner, tie, well=pmos)
    for start in starts[1:]:
        tie_strip(drawing, (start - TIE_GAP - 0.6, inner[1], start - TIE_GAP, inner[3]), tie)
    outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)

    placed, landed = [], {}
    for net, wire, offsets, current in trunks:
        rated(net, current / len(offsets), width=wire)
        for offset in offsets:
            x = snap(x0 + offset)
            drawing.currents[(net, x)] = current / len(offsets)
            landed.setdefault(net, []).extend(trunk(drawing, net, x, outer[1], outer[3], wire))
            if net == tie:
                for low in (outer[1], inner[3]):
                    drawing.via("metal1", "metal3", x - wire / 2, low, x + wire / 2, low + ring, net)
            placed.append((net, x, wire))
    for net, boxes in landed.items():
        missed = [box for box in drawing.metal_of(net, "metal2") if box not in boxes
                  and inner[0] <= box[0] and box[2] <= inner[2] and inner[1] <= box[1] and box[3] <= inner[3]]
        if missed:
            raise ValueError(f"trunks of {net} miss its Metal2 at {missed[0][:2]} in the block at {x0:g}")
    return outer, placed


def split_rows(count, per_row):
    """Finger counts of rows of at most per_row fingers, as even as possible."""
    rows = -(-count // per_row)
    return [count // rows + (1 if index < count % rows else 0) for index in range(rows)]


def cap(drawing, name, x, y, size):
    """A MIM from the kit at (x, y); returns the boxes of its bottom plate and of its top plate."""
    place(drawing, name, x, y)
    return (x, y, x + size + 1.2, y + size + 1.2), (x + 0.75, y + 0.75, x + size + 0.45, y + size + 0.45)


def top_plate_tab(drawing, plate, net, x, y):
    """Takes a MIM's top plate on TopMetal1 to a Metal5 island at (x, y), and down to Metal4 there."""
    drawing.box("topmetal1", x - 1.0, min(y - 1.0, plate[1]), x + 1.0, max(y + 1.0, plate[3]))
    drawing.box("metal5", x - 1.0, y - 1.0, x + 1.0, y + 1.0, net)
    drawing.cuts("topvia1", x - 1.0, y - 1.0, x + 1.0, y + 1.0, 0.42, 0.42, 0.42)
    drawing.via("metal4", "metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5, net)


def resistor_heads(x, y, width, length):
    return ((x + 0.22, y + 0.18, x + width + 0.18, y + 0.48),
            (x + 0.22, y + length + 0.74, x + width + 0.18, y + length + 1.04))


def resistor_chain(drawing, x0, y0, chain, pitch):
    """Series rppd segments side by side, bottoms aligned, joined at alternate ends by Metal1.

    chain is a list of (pcell name, width, length, first net, last net); returns (net, head box) of every end
    that carries a named net, in the order of the chain."""
    ends, x = [], x0
    segments = [(name, width, length, first if index == 0 else None, last if index == count - 1 else None)
                for name, width, length, count, first, last in chain for index in range(count)]
    heads = []
    for name, width, length, _, _ in segments:
        place(drawing, name, x, y0)
        heads.append(resistor_heads(x, y0, width, length))
        x += pitch
    top_first = True
    for index, (name, width, length, first, last) in enumerate(segments):
        start, end = (1, 0) if top_first else (0, 1)
        if first is not None:
            ends.append((first, heads[index][start]))
        if last is not None:
            ends.append((last, heads[index][end]))
        if index + 1 < len(segments):
            here, there = heads[index][end], heads[index + 1][end]
            high = max(here[3], there[3])
            drawing.box("metal1", here[0], here[1], here[2], high)
            drawing.box("metal1", there[0], there[1], there[2], high)
            drawing.box("metal1", here[0], high - 0.30, there[2], high)
            if last is not None:
                ends[-1] = (last, (here[0], high - 0.30, here[2], high))
        top_first = not top_first
    return ends, x


def chain_with_risers(drawing, x0, y0, chain, risers):
    """A resistor chain whose named ends rise on Metal3; returns the x where the chain ends."""
    ends, x = resistor_chain(drawing, x0, y0, chain, chain[0][1] + 1.0)
    for net, head in ends:
        drawing.via("metal1", "metal3", head[0], head[1], head[0] + 0.6, head[3], net)
        risers.append((net, snap(head[0] + 0.3), 0.6, head[3]))
    return x


def dummy_strip(drawing, resistor, x, y):
    """A resistor segment with both heads on vss, taken down to the rail on Metal1."""
    cell, width, length = resistor
    place(drawing, cell, x, y)
    low, high = resistor_heads(x, y, width, length)
    drawing.box("metal1", low[0], low[1], low[2], high[3], "vss")
    drawing.box("metal1", low[0], 0.3, low[2], low[3], "vss")
    drawing.via("metal1", "metal4", low[0], 0.3, low[2], RAIL - 0.3, "vss")
    return x + width + 1.0


def mim_column(drawing, capacitors, names, left, y):
    """MIMs stacked upwards, each with its bottom plate taken to Metal3 at its lower right corner."""
    plates = {}
    for name in names:
        cell, size, top, bottom = capacitors[name]
        plates[name] = cap(drawing, cell, left, y, size)
        lower = plates[name][0]
        drawing.box("metal5", lower[2], lower[1], lower[2] + 1.0, lower[1] + 1.0, bottom)
        drawing.via("metal3", "metal5", lower[2] + 0.2, lower[1], lower[2] + 1.0, lower[1] + 1.0, bottom)
        y = lower[3] + 2.0
    return plates


def rail(drawing, net, x0, y0, x1, y1):
    """A Metal4 rail strapped on Metal5 and TopMetal1 over its whole length."""
    drawing.box("metal4", x0, y0, x1, y1, net)
    drawing.via("metal4", "topmetal1", x0, y0, x1, y1, net)


# THE CORE
# The gates whose wiring noise reaches the input (M1, the split source, the load, the regulation amplifier's
# input) get wide tracks. The input and M1's drain take the lowest tracks, to keep M1's risers short, with only
# the input ground's track below them, which joins the output and regulation capacitors to M1's sources.
TRACKS = [("vssin", 2.0), ("in", 2.0), ("x", 2.0), ("out", 1.0), ("regulation", 1.0), ("replica", 0.6),
          ("feedback", 0.6), ("tap", 0.6), ("cascode", 1.0), ("xr", 0.6), ("replicagate", 0.6),
          ("replicafeedback", 0.6), ("shift", 2.0), ("stack", 0.6), ("vmc", 0.6), ("liftbias", 0.6),
          ("splitgate", 2.0), ("load", 1.0), ("vcp", 1.0),
          ("loadbias", 2.0), ("splitbias", 0.6), ("ibias", 0.6), ("vss", 1.0)]
LEFT_PORTS = {"feedback"}
RIGHT_PORTS = {"out", "regulation", "cascode", "replica", "replicagate", "replicafeedback"}
# The bias pins sit on their devices' own trunk, because the bias filter capacitors connect at the pin and
# wire between them and the gates adds its noise to the signal path.
BIAS_PORTS = {"ibias", "splitgate", "splitbias", "loadbias", "liftbias", "vcp", "vmc"}
GAP = 1.5
RAIL = 3.0
SEGMENT = 50.0  # longest resistor segment

# TRUNK TABLE
# Offsets of the vertical trunks from the left edge of each block's first column, in um, with the trunks'
# width and the current of the block's own devices through them (mA).
M1_SEGMENT = 17.02  # slot of one column of M1's array
TRUNKS = {
    "XM1": [("vssin", 1.2, [1.0, 7.6, 14.2, 19.82, 26.42, 33.87, 38.64, 45.24, 51.84],
             CURRENT["XM1"] + CURRENT["XM1R"]),
            ("x", 1.0, [4.3, 10.9, 21.62, 29.72, 31.67, 41.94, 48.54], CURRENT["XM1"]),
            ("in", 1.0, [5.9, 12.6, 43.54, 50.24], 0.0), ("in", 0.6, [22.77, 32.72], 0.0),
            ("replicagate", 0.4, [24.02], 0.0), ("xr", 0.4, [24.82], CURRENT["XM1R"])],
    "XM2": [("x", 0.6, [1.35, 7.85], CURRENT["XM2"]), ("out", 0.6, [2.3, 6.95], CURRENT["XM2"]),
            ("cascode", 0.4, [3.95], 0.0), ("replica", 0.4, [4.65], CURRENT["XM2R"]),
            ("xr", 0.4, [5.35], CURRENT["XM2R"]), ("vss", 0.6, [9.6], 0.0)],
    "LIFT": [("tap", 0.6, [4.36, 9.12, 13.88], CURRENT["XMNF"]), ("replicafeedback", 0.6, [5.46, 10.22, 14.98], CURRENT["XMNFR"]),
             ("liftbias", 0.6, [6.9], 0.0), ("vss", 0.6, [2.2, 12.6], CURRENT["XMNF"] + CURRENT["XMNFR"])],
    "XMA": [("vmc", 0.6, [3.3], 0.0), ("vss", 1.0, [4.35], CURRENT["XMA"]), ("shift", 1.0, [5.6], 0.0),
            ("stack", 1.0, [6.85], CURRENT["XMA"]), ("regulation", 1.0, [8.2], CURRENT["XMAC"])],
    "XMPS": [("x", 1.0, [3.0, 13.0, 23.0, 33.0], CURRENT["XMPS"]), ("splitgate", 2.0, [18.0], 0.0),
             ("splitgate", 0.6, [6.75, 29.25], 0.0),
             ("degeneration", 1.0, [1.0, 5.5, 8.0, 10.5, 15.5, 20.5, 25.5, 28.0, 30.5, 35.5, 38.0], CURRENT["XMPS"])],
    "XMLS": [("x", 1.0, [8.0, 16.0], 0.0), ("vss", 1.0, [12.0], CURRENT["XMLS"]),
             ("shift", 1.0, [4.0, 20.0], CURRENT["XMLS"])],
    "XMPC": [("out", 0.6, [5.18, 15.58], CURRENT["XMPC"]), ("vcp", 0.6, [10.38], 0.0), ("vdd", 0.6, [11.28], 0.0),
             ("load", 0.6, [6.08, 16.48], CURRENT["XMPC"])],
    "XMPL": [("replica", 0.6, [14.25], CURRENT["XMPR"]), ("loadbias", 1.0, [4.0, 12.9, 24.5], 0.0),
             ("vdd", 1.0, [9.55, 18.85], CURRENT["XMPL"] + CURRENT["XMPR"]),
             ("load", 0.6, [7.1, 21.35], CURRENT["XMPL"])],
    "XMPA": [("ibias", 0.6, [5.44], 0.0), ("vdd", 0.6, [4.54], CURRENT["XMPLS"] + CURRENT["XMPA"] + CURRENT["XMPRS"]),
             ("replica", 0.6, [6.34], CURRENT["XMPRS"]), ("splitbias", 0.6, [3.64], 0.0),
             ("shift", 0.6, [7.24], CURRENT["XMPLS"]), ("regulation", 1.0, [8.34], CURRENT["XMPA"])],
}

DRAWN = {"XM1", "XM1R", "XM2", "XM2R", "XMPS", "XRS", "XMPC", "XMPL", "XCO", "XCR", "XCF1", "XCF2", "XRF1", "XRF2",
         "XMNF", "XMLS", "XMPLS", "XMA", "XMAC", "XMPA", "XMPR", "XMPRS", "XRF1R", "XMNFR", "XCFR", "XCOR",
         "XRFD1", "XRFD2", "XRFD3"}


def build():
    devices = read_devices(ROOT / "cells" / "preamp.spice")
    if set(devices) != DRAWN:
        raise ValueError(f"devices the script does not place: {sorted(set(devices) ^ DRAWN)}")
    net_current = net_currents(devices, CURRENT)

    def mos(name):
        model, nets, parameters = devices[name]
        count = int(parameters.get("ng", 1))
        return nets, snap(parameters["w"] / count), parameters["l"], count

    def rows(name, per_row):
        (drain, gate, source, _), width, length, count = mos(name)
        return [([fingers(gate, source, drain, number)], width, length, {drain})
                for number in split_rows(count, per_row)]

    # kit cells for the passives
    requests = {}
    resistors = {}
    for name in ("XRF1", "XRF2", "XRF1R", "XRS", "XRFD1", "XRFD2", "XRFD3"):
        _, nets, parameters = devices[name]
        # at least two segments, so that both ends sit at the top and no riser crosses the other end
        count = max(2, -(-parameters["l"] // SEGMENT)) if name in ("XRF1", "XRF2", "XRF1R") else 1
        while abs(snap(parameters["l"] / count) * count - parameters["l"]) > 1e-6:  # equal segments on the grid
            count += 1
        length = snap(parameters["l"] / count)
        cell = f"rppd_{parameters['w']:g}_{length:g}".replace(".", "p")
        requests[cell] = ["rppd", {"w": f"{parameters['w']:g}u", "l": f"{length:g}u", "b": "0"}]
        resistors[name] = (cell, parameters["w"], length, int(count), nets[0], nets[1])
    capacitors = {}
    for name in ("XCO", "XCR", "XCF1", "XCF2", "XCFR", "XCOR"):
        _, nets, parameters = devices[name]
        if parameters["w"] != parameters["l"]:
            raise ValueError(f"{name}: only square MIMs are drawn")
        cell = f"cmim_{parameters['w']:g}".replace(".", "p")
        requests[cell] = ["cmim", {"w": f"{parameters['w']:g}u", "l": f"{parameters['l']:g}u"}]
        capacitors[name] = (cell, parameters["w"], nets[0], nets[1])
    make_pcells(requests)

    drawing = Drawing("preamp")
    risers, fallers = [], []  # trunks of the lower band going up, of the upper band going down
    rail_taps = []  # vss trunks of the lower band, ending on the rail
    base = RAIL + 1.6

    # FEEDBACK NETWORK
    # Rf array: the replica's XRF1R beside XRF1, both between short dummies, then XRF2 and a long dummy.
    def dummy(name):
        return resistors[name][:3]

    x = dummy_strip(drawing, dummy("XRFD1"), 1.0, base + 0.6)
    x = chain_with_risers(drawing, x, base + 0.6, [resistors["XRF1R"]], risers)
    x = chain_with_risers(drawing, x, base + 0.6, [resistors["XRF1"]], risers)
    x = dummy_strip(drawing, dummy("XRFD2"), x, base + 0.6)
    x = chain_with_risers(drawing, x, base + 0.6, [resistors["XRF2"]], risers)
    x = dummy_strip(drawing, dummy("XRFD3"), x, base + 0.6)

    # Cf halves side by side, each taken up to the out track on its own
    plates = {}
    for name in ("XCF1", "XCF2"):
        cell, size, top, bottom = capacitors[name]
        plates[name] = cap(drawing, cell, x + GAP, base, size)
        x = plates[name][0][2] - GAP + 1.0
    first, second = plates["XCF1"][0], plates["XCF2"][0]
    drawing.box("metal5", first[2] - 0.5, first[1], second[0] + 0.5, first[1] + 1.0, "feedback")
    drawing.box("metal5", second[2], second[1], second[2] + 1.0, second[1] + 1.0, "feedback")
    drawing.via("metal3", "metal5", second[2] + 0.2, second[1], second[2] + 1.0, second[1] + 1.0, "feedback")
    risers.append(("feedback", snap(second[2] + 0.6), 0.8, second[1] + 1.0))
    islands = [("out", plates["XCF1"][1]), ("out", plates["XCF2"][1])]
    left = second[2] + 1.0 + GAP

    # INPUT PAIR: M1 AND ITS REPLICA IN THREE COLUMNS OF TIES, DUMMIES AT EVERY SEGMENT END
    (drain, gate, source, _), width, length, count = mos("XM1")
    (rdrain, rgate, rsource, _), rwidth, rlength, rcount = mos("XM1R")
    if (rwidth, rlength, rsource) != (width, length, source) or rcount % 2:
        raise ValueError("XM1R must share finger, length and source with XM1 and have an even count")
    segments = 24
    if (count + rcount) % segments:
        raise ValueError("XM1 and XM1R must fill 24 equal segments")
    per_segment = (count + rcount) // segments
    if row_width(fingers(gate, source, drain, per_segment), length) > M1_SEGMENT + 1e-6:
        raise ValueError("M1's segment is wider than its slot in the trunk table")
    array = []
    for row in range(8):
        pieces = []
        for column in range(3):
            if (row, column) == (4, 1):
                half = (per_segment - rcount) // 2 - (per_segment - rcount) // 2 % 2
                sequence = (fingers(gate, source, drain, half, False) + fingers(rgate, source, rdrain, rcount, False)[1:]
                            + fingers(gate, source, drain, per_segment - rcount - half, False)[1:])
                sequence = [source, None] + sequence + [None, sequence[-1]]
            else:
                sequence = fingers(gate, source, drain, per_segment)
            pieces.append(sequence)
        array.append((pieces, width, length, {drain, rdrain}))
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array, TRUNKS["XM1"], "vss")
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vssin"]

    # Sources rise to a TopMetal1 comb over the whole array, where the input ground's pin is; its teeth stay
    # under the 30 um that needs slits.
    teeth = [(max(box[0] + 0.5, start), min(box[2] - 0.5, start + M1_SEGMENT))
             for start in (left + 1.2 + column * (M1_SEGMENT + 2 * TIE_GAP + 0.6) for column in range(3))]
    for first, last in teeth + [(box[0] + 0.5, box[2] - 0.5)]:
        low = box[1] + 0.5 if last - first < 30 else box[3] - 3.5
        drawing.box("metal5", first, low, last, box[3] - 0.5)
        drawing.box("topmetal1", first, low, last, box[3] - 0.5, net="vssin")
        if last - first < 30:
            drawing.via_cuts("topvia1", first, low, last, box[3] - 0.5)
    stacks = [(x, wire, (b[1] + b[3]) / 2) for net, x, wire in placed if net == "vssin"
              for b in drawing.metal_of("vssin", "metal2") if b[0] <= x <= b[2]]
    for x, wire, middle in stacks:
        drawing.box("metal4", x - 0.8, middle - 0.8, x + 0.8, middle + 0.8)
        cuts = min(drawing.via_cuts("via3", x - wire / 2, middle - 0.6, x + wire / 2, middle + 0.6),
                   drawing.via_cuts("via4", x - 0.8, middle - 0.8, x + 0.8, middle + 0.8))
        rated("vssin", net_current["vssin"] / len(stacks), cuts=cuts)
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    drawing.label("topmetal1", "vssin", centre[0] - 1.0, centre[1] - 1.0, centre[0] + 1.0, centre[1] + 1.0)
    input_ground = [(snap(centre[0]), box[3] - 3.5)]  # Metal5 up to the vssin track, from the comb and the MIMs

    # the ring and the tie columns go straight down to the rail
    columns = sorted({(tie[0] + tie[2]) / 2 for tie in drawing.ties if tie[0] > box[0] + 1 and tie[2] < box[2] - 1
                      and tie[3] - tie[1] > 10})
    # M1's body noise reaches its drain through gmb, so each tap gets a full via array down to the rail.
    for x, wire in [(box[0] + 0.6, 1.2), (box[2] - 0.6, 1.2)] + [(x, 2.0) for x in columns]:
        drawing.via("metal1", "metal3", x - wire / 2, RAIL + 0.2, x + wire / 2, box[1] + 0.6, "vss")
        rail_taps.append(("vss", snap(x), wire))
    left = box[2] + GAP

    # CASCODE PAIR: M2 WITH ITS REPLICA
    m2 = rows("XM2", 14)
    replica = rows("XM2R", 14)
    array = m2[:len(m2) // 2] + replica + m2[len(m2) // 2:]
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array, TRUNKS["XM2"], "vss")
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    rail_taps += [trunk for trunk in placed if trunk[0] == "vss"]
    left = box[2] + GAP

    # LIFT SINKS IN COMMON CENTROID
    # Pairs of fingers share a drain; the rows alternate ABA and BAB, so the two centroids coincide across
    # and lie a ninth of a row pitch apart upwards.
    (tap, lift, sink, _), width, length, count = mos("XMNF")
    (rtap, rlift, rsink, _), rwidth, rlength, rcount = mos("XMNFR")
    if (rwidth, rlength, rcount, rlift, rsink) != (width, length, count, lift, sink) or count != 18:
        raise ValueError("XMNFR must equal XMNF, 18 fingers")
    array = []
    for pattern in ("ABA", "BAB", "BAB", "ABA", "BAB", "ABA"):
        sequence = [sink]
        for unit in pattern:
            sequence += [lift, tap if unit == "A" else rtap, lift, sink]
        array.append(([[sink, None] + sequence + [None, sink]], width, length, {tap, rtap}))
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array, TRUNKS["LIFT"], "vss", spread=2.0)
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    rail_taps += [trunk for trunk in placed if trunk[0] == "vss"]
    left = box[2] + GAP

    # REGULATION AMPLIFIER, NMOS SIDE, WITH ITS CAPACITOR ABOVE
    array = rows("XMA", 10) + rows("XMAC", 16)
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array, TRUNKS["XMA"], "vss")
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    rail_taps += [trunk for trunk in placed if trunk[0] == "vss"]
    vss_entry = [x for net, x, _ in placed if net == "vss"][0]
    cell, size, top, bottom = capacitors["XCR"]
    corner = (snap((box[0] + box[2] - size) / 2 - 0.6), snap(box[1] + 0.5))
    plates["XCR"] = cap(drawing, cell, *corner, size)
    input_ground.append((snap((plates["XCR"][0][0] + plates["XCR"][0][2]) / 2), plates["XCR"][0][3] - 0.5))
    islands.append(("regulation", plates["XCR"][1]))
    left = max(box[2], plates["XCR"][0][2]) + GAP

    # REPLICA CAPACITORS
    plates.update(mim_column(drawing, capacitors, ("XCFR", "XCOR"), left, base))
    small = []
    for name in ("XCFR", "XCOR"):
        bottom = capacitors[name][3]
        lower = plates[name][0]
        x = snap(lower[2] + 0.6)
        if bottom == "vss":
            drawing.box("metal3", x - 0.3, 0, x + 0.3, lower[1] + 1.0, "vss")
            drawing.cuts("via3", x - 0.3, RAIL - 0.5, x + 0.3, RAIL, 0.19, 0.29, 0.05)
        else:
            risers.append((bottom, x, 0.6, lower[1] + 1.0))
        small.append(plates[name][1])
    islands.append(("replica", *small))
    lower_right = max(plates["XCFR"][0][2], plates["XCOR"][0][2]) + 1.0

    # every lower vss trunk ends on the rail
    for net, x, wire in rail_taps:
        drawing.box("metal3", x - wire / 2, 0, x + wire / 2, base + 1.0, "vss")
        cuts = drawing.cuts("via3", x - wire / 2, 0, x + wire / 2, RAIL, 0.19, 0.29, 0.05)
        rated("vss", drawing.currents.get(("vss", x), net_current["vss"]), cuts=cuts)

    # CHANNEL
    channel_bottom = max(risers_top for *_, risers_top in risers)
    channel_bottom = max(channel_bottom, max(plate[0][3] for plate in plates.values())) + 1.0
    tracks, y = {}, channel_bottom
    for net, wire in TRACKS:
        rated(net, net_current.get(net, 0.0), width=wire)
        tracks[net] = (snap(y), snap(y + wire))
        y += wire + 0.6
    channel_top = snap(y + 1.2)
    upper = channel_top + 0.6

    # UPPER BAND: PMOS
    # The split source's resistor sits on top of it: its lower head takes the sources' trunks, its upper head
    # goes up to the vdd rail on a TopMetal1 strap.
    left = 6.0
    box, placed = mos_block(drawing, left + 1.8, upper + 1.8, True, rows("XMPS", 45), TRUNKS["XMPS"], "vdd")
    fallers += [(net, x, wire, box[1]) for net, x, wire in placed if net != "degeneration"]
    cell, width, length, _, first, second = resistors["XRS"]
    resistor_x, resistor_y = snap(box[0] + 1.6), snap(box[3] + 2.0)
    place(drawing, cell, resistor_x, resistor_y)
    lower, upper_head = resistor_heads(resistor_x, resistor_y, width, length)
    strap = (lower[0], box[3] + 0.5, lower[2], lower[3])
    cuts = drawing.via("metal1", "metal3", *strap, "degeneration")
    rated("degeneration", CURRENT["XRS"], cuts=cuts)
    for net, x, wire in placed:
        if net == "degeneration":
            drawing.box("metal3", x - wire / 2, box[3] - 0.5, x + wire / 2, strap[1] + 0.5, net)
    drawing.label("metal3", "degeneration", strap[0], strap[1], strap[0] + 2.0, strap[3])
    head = (min(box[0], upper_head[0]), upper_head[1], upper_head[2], upper_head[3] + 1.5)
    drawing.box("metal1", box[0], box[3] - 1.0, box[0] + 1.0, head[3], "vdd")  # the well ring
    cuts = drawing.via("metal1", "topmetal1", *head, "vdd")
    rated("vdd", CURRENT["XRS"], cuts=cuts)
    supply_strap = (head[0], head[1], head[2], None)
    upper_top = head[3]
    left = max(box[2], lower[2]) + GAP

    blocks = [
        ("XMLS", rows("XMLS", 25), "shift"),
        ("XMPC", rows("XMPC", 30), "vdd"),
        ("XMPL", rows("XMPL", 30) + rows("XMPR", 30), "vdd"),
        ("XMPA", rows("XMPLS", 10) + rows("XMPA", 10) + rows("XMPRS", 10), "vdd"),
    ]
    for name, array, tie in blocks:
        box, placed = mos_block(drawing, left + 1.8, upper + 1.8, True, array, TRUNKS[name], tie)
        for net, x, wire in placed:
            if net != "vdd":
                fallers.append((net, x, wire, box[1]))
            else:
                fallers.append(("vdd", x, wire, box[3]))
        upper_top = max(upper_top, box[3])
        left = box[2] + GAP

    # output capacitor at the end of the band, its lower plate down to the vssin track
    cell, size, top, bottom = capacitors["XCO"]
    plates["XCO"] = cap(drawing, cell, left, upper, size)
    lower_plate = plates["XCO"][0]
    low, high = tracks["vssin"]
    ground_drop = snap(lower_plate[2] - 1.5)
    drawing.box("metal5", ground_drop - 1.0, low, ground_drop + 1.0, lower_plate[1] + 1.0, "vssin")
    drawing.cuts("via4", ground_drop - 1.0, low, ground_drop + 1.0, high, 0.19, 0.29, 0.05)
    for x, start in input_ground:
        drawing.box("metal5", x - 1.0, start, x + 1.0, high, "vssin")
        drawing.cuts("via4", x - 1.0, low, x + 1.0, high, 0.19, 0.29, 0.05)
    islands.append(("out", plates["XCO"][1]))
    upper_top = max(upper_top, lower_plate[3] + 1.0)
    right = max(lower_right, lower_plate[2] + 1.0) + 1.0
    rail_top = snap(upper_top + 1.0)
    drawing.box("topmetal1", supply_strap[0], supply_strap[1], supply_strap[2], rail_top, "vdd")

    # RISERS AND FALLERS
    for net, x, wire, start in risers:
        low, high = tracks[net]
        drawing.box("metal3", x - wire / 2, start, x + wire / 2, high, net)
        cuts = drawing.cuts("via3", x - wire / 2, low, x + wire / 2, high, 0.19, 0.29, 0.05)
        rated(net, drawing.currents.get((net, x), net_current.get(net, 0.0)), cuts=cuts)
    for net, x, wire, start in fallers:
        share = drawing.currents.get((net, x), net_current.get(net, 0.0))
        if net == "vdd":
            drawing.box("metal3", x - wire / 2, start, x + wire / 2, rail_top + RAIL, net)
            cuts = drawing.cuts("via3", x - wire / 2, rail_top, x + wire / 2, rail_top + RAIL, 0.19, 0.29, 0.05)
            rated(net, share, cuts=cuts)
            continue
        low, high = tracks[net]
        wide = max(wire, 0.6)
        drawing.box("metal3", x - wire / 2, channel_top, x + wire / 2, start, net)
        cuts = drawing.via("metal3", "metal5", x - wide / 2, channel_top, x + wide / 2, channel_top + 2.0, net)
        rated(net, share, cuts=cuts)
        drawing.box("metal5", x - wide / 2, low, x + wide / 2, channel_top + 2.0, net)
        cuts = drawing.cuts("via4", x - wide / 2, low, x + wide / 2, high, 0.19, 0.29, 0.05)
        rated(net, share, cuts=cuts)

    # MIM top plates to their tracks, clear of the fallers
    tabs = {}
    for net, *tops in islands:
        low, high = tracks[net]
        for plate in tops:
            centre = (plate[0] + plate[2]) / 2
            spots = [snap(centre + step * 0.25) for step in range(-40, 41)]
            margin = 1.0 if plate[2] - plate[0] >= 4.0 else -0.5  # a small plate may be reached from beside it
            blocked = fallers + [("vssin", ground_drop, 2.0, None)]

            def clear(x):
                return plate[0] + margin <= x <= plate[2] - margin and all(
                    abs(x - other) >= 1.0 + wire / 2 + 0.4 for name, other, wire, _ in blocked if name != net)

            x = min([x for x in spots if clear(x)], key=lambda spot: abs(spot - centre))
            # Two tabs of one net that would overlap share one spot, because their cut arrays would not line up.
            x = next((other for other in tabs.get(net, []) if abs(other - x) < 2.5 and clear(other)), x)
            tabs.setdefault(net, []).append(x)
            top_plate_tab(drawing, plate, net, x, (low + high) / 2)

    # TRACKS, RAILS AND LABELS
    edge = (0.0, snap(right))
    ends = {"vssin": (min(x for x, _ in input_ground) - 1.5, ground_drop + 1.5)}
    for net, x, wire, _ in risers + fallers:
        if net in tracks:
            first, last = ends.get(net, (x, x))
            ends[net] = (min(first, x - wire / 2 - 0.5), max(last, x + wire / 2 + 0.5))
    for net, tops in ((net, tops) for net, *tops in islands):
        for plate in tops:
            first, last = ends[net]
            ends[net] = (min(first, plate[0]), max(last, plate[2]))
    for net, (low, high) in tracks.items():
        first, last = ends[net]
        if net in LEFT_PORTS or net == "vss":
            first = edge[0]
        if net in RIGHT_PORTS:
            last = edge[1]
        drawing.box("metal4", first, low, last, high, net)
        at = edge[0] if net in LEFT_PORTS else edge[1] - 2.0 if net in RIGHT_PORTS else first + 0.5
        if net == "in" or net in BIAS_PORTS:  # the detector's pin in the middle of M1's gate risers
            at = snap((first + last) / 2 - 1.0)
        pin = net in LEFT_PORTS | RIGHT_PORTS | BIAS_PORTS | {"in"}
        drawing.label("metal4", net, at, low, at + 2.0 if pin else at + 1.0, high)

    # The supply pins sit where their currents enter: vdd over the split source's resistor, vss over the
    # regulation amplifier's sources.
    rail(drawing, "vss", 0, 0, edge[1], RAIL)
    drawing.label("topmetal1", "vss", vss_entry - 1.0, 0, vss_entry + 1.0, RAIL)
    rail(drawing, "vdd", 0, rail_top, edge[1], rail_top + RAIL)
    middle = (supply_strap[0] + supply_strap[2]) / 2
    drawing.label("topmetal1", "vdd", middle - 1.0, rail_top, middle + 1.0, rail_top + RAIL)

    # the vss track of the channel joins the rail at the left edge
    low, high = tracks["vss"]
    drawing.box("metal3", 0.2, 0, 0.8, high, "vss")
    drawing.cuts("via3", 0.2, 0, 0.8, RAIL, 0.19, 0.29, 0.05)
    cuts = drawing.cuts("via3", 0.2, low, 0.8, high, 0.19, 0.29, 0.05)
    rated("vss", CURRENT["XMLS"], width=0.6, cuts=cuts)  # the level shift's current, the track's only one

    # LATCH-UP
    reach = tie_distance(drawing.actives, drawing.ties)
    if reach > TIE_REACH:
        raise ValueError(f"n+ active {reach:.1f} um from a substrate tie")
    return drawing


def make_pcells(requests):
    """Runs KLayout once for the kit cells not drawn yet."""
    PCELLS.mkdir(parents=True, exist_ok=True)
    missing = {name: request for name, request in requests.items() if not (PCELLS / f"{name}.gds").exists()}
    if not missing:
        return
    listing = PCELLS / "requests.json"
    listing.write_text(json.dumps(missing))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"requests_file={listing}", "-rd", f"output_folder={PCELLS}",
                    "-r", str(ROOT / "layout" / "pcells.py")], check=True, env=environment)


if __name__ == "__main__":
    core = build()
    library = gdstk.Library()
    library.add(core.cell)
    (ROOT / "build" / "gds").mkdir(parents=True, exist_ok=True)
    library.write_gds(str(ROOT / "build" / "gds" / "preamp.gds"))
