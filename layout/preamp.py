import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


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

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        if net is not None:
            self.shapes.append((net, layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts centred in the box, at least margin inside it."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = round(left + column * pitch, 4), round(bottom + row * pitch, 4)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1, net=None):
        """Cuts and metal from one metal level up to another over the box."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1, net)
        for level in range(first, last):
            if CUTS[level] == "topvia1":
                self.cuts("topvia1", x0, y0, x1, y1, 0.42, 0.42, 0.42)
            else:
                self.cuts(CUTS[level], x0, y0, x1, y1, 0.19, 0.29, 0.05)

    def label(self, layer, net, x0, y0, x1, y1):
        number = LAYERS[layer][0]
        self.box(layer, x0, y0, x1, y1, net)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), number, 2))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=25))

    def metal_of(self, net, layer):
        return [box for name, level, box in self.shapes if name == net and level == layer]


# TRANSISTOR ROWS
# A row is its diffusion nets and gate nets in turn, d0 g0 d1 g1 ... dn. A gate named None is a dummy,
# tied to the diffusion outside it, which carries the same net as the one inside, so the device is shorted.
CONTACT, CONTACT_PITCH = 0.16, 0.36
BAR_LOW, BAR_HIGH = 0.25, 0.65  # gate bar above the active, over the width
BUS = 1.2  # Metal2 over a row kept narrow, for less capacitance on the drains


def finger_pitch(length):
    return snap(length + 0.38)


def mos_row(drawing, x0, y0, width, length, sequence, bottom):
    """Draws one row; nets in bottom take the lower Metal2 bus, the others the upper one.

    Drains go on the lower bus, away from the gate bar, to keep the gate to drain capacitance low."""
    pitch = finger_pitch(length)
    diffusions, gates = sequence[0::2], sequence[1::2]
    x1 = x0 + len(gates) * pitch + 0.30
    drawing.box("activ", x0, y0, x1, y0 + width)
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
            grow = max(0.11, 0.30 - (right - left) / 2)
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
    """A vertical wire with cuts down to every Metal2 shape of its net that it crosses."""
    drawing.box(layer, x - width / 2, y0, x + width / 2, y1, net)
    below = METALS[METALS.index(layer) - 1]
    for box in drawing.metal_of(net, below):
        left, right = max(box[0], x - width / 2), min(box[2], x + width / 2)
        low, high = max(box[1], y0), min(box[3], y1)
        if right - left >= 0.29 and high - low >= 0.29:
            drawing.cuts(CUTS[METALS.index(below)], left, low, right, high, 0.19, 0.29, 0.05)


def tap_ring(drawing, x0, y0, x1, y1, net, well=False):
    """Substrate tie ring, or n-well tie ring with its well, with its inner edge on the box given."""
    width = 1.0 if well else 0.6
    for box in ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
        drawing.box("activ", *box)
        if not well:
            drawing.box("psd", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        drawing.box("metal1", *box, net=net)
        drawing.cuts("cont", *box, 0.16, 0.20, 0.07)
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


def mos_block(drawing, x0, y0, pmos, rows, trunks, tie):
    """Rows stacked upwards and centred, a tie ring, and vertical Metal3 trunks over all of it.

    rows are (sequence, finger width, length, nets on the lower bus); trunks are (net, count, wire width).
    Returns the ring's outer box and the trunks placed."""
    widest = max(row_width(sequence, length) for sequence, _, length, _ in rows)
    spans, y = [], y0
    for sequence, width, length, bottom in rows:
        left = x0 + snap((widest - row_width(sequence, length)) / 2)
        right = mos_row(drawing, left, y, width, length, sequence, bottom)
        if pmos:
            drawing.box("psd", left - 0.18, y - 0.30, right + 0.18, y + width + 0.30)
        spans.append((y - 0.2, y + width + BAR_HIGH + 0.01, x0 - 0.5, x0 + widest + 0.5))
        y += width + ROW_GAP
    top = y - ROW_GAP + BAR_HIGH
    gap, ring = (0.8, 1.0) if pmos else (0.6, 0.6)
    inner = (x0 - gap, y0 - gap, x0 + widest + gap, top + gap)
    tap_ring(drawing, *inner, tie, well=pmos)
    outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)
    placed = []
    for net, count, wire in sorted(trunks, key=lambda spec: reach(drawing, spec[0], spans, spec[2])[1]):
        for x in trunk_positions(drawing, net, count, wire, spans, placed, x0, x0 + widest):
            trunk(drawing, net, x, outer[1], outer[3], wire)
            if net == tie:
                for low in (outer[1], inner[3]):
                    drawing.via("metal1", "metal3", x - wire / 2, low, x + wire / 2, low + ring, net)
            placed.append((net, x, wire))
    return outer, placed


def reach(drawing, net, spans, wire):
    """Centres, on a 50 nm grid, where a trunk of the net lands on its Metal2 in every row that has it."""
    allowed = None
    for low, high, left, right in spans:
        boxes = [box for box in drawing.metal_of(net, "metal2")
                 if box[1] >= low and box[3] <= high and box[0] >= left and box[2] <= right]
        if not boxes:
            continue
        here = set()
        for box in boxes:
            first, last = box[0] + 0.30 - wire / 2, box[2] - 0.30 + wire / 2
            here |= set(range(int(first / 0.05) + 1, int(last / 0.05)))
        allowed = here if allowed is None else allowed & here
    if allowed is None:
        allowed = set(range(int((spans[0][2] + 1.0) / 0.05), int((spans[0][3] - 1.0) / 0.05)))
    allowed = sorted(allowed)
    return allowed, len(allowed)


def trunk_positions(drawing, net, count, wire, spans, placed, left, right):
    allowed, _ = reach(drawing, net, spans, wire)
    chosen = []
    for index in range(count):
        target = left + (index + 0.5) / count * (right - left)
        free = [step for step in allowed
                if all(abs(step * 0.05 - x) >= (wire + other) / 2 + 0.3 for _, x, other in placed + chosen)]
        if not free:
            raise ValueError(f"no room for trunk {index + 1} of {net}")
        chosen.append((net, snap(min(free, key=lambda step: abs(step * 0.05 - target)) * 0.05), wire))
    return [x for _, x, _ in chosen]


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
        heads.append(((x + 0.22, y0 + 0.18, x + width + 0.18, y0 + 0.48),
                      (x + 0.22, y0 + length + 0.74, x + width + 0.18, y0 + length + 1.04)))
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


# THE CORE
TRACKS = [("out", 1.0), ("regulation", 0.6), ("replica", 0.6), ("x", 2.0), ("in", 0.6), ("feedback", 0.6),
          ("tap", 0.6), ("cascode", 0.6), ("xr", 0.6), ("gr", 0.6), ("shift", 0.6), ("stack", 0.6), ("vmc", 0.6),
          ("liftbias", 0.6), ("splitgate", 0.6), ("degeneration", 0.6), ("load", 0.6), ("vcp", 0.6),
          ("loadbias", 0.6), ("splitbias", 0.6), ("ibias", 0.6), ("vss", 1.0)]
LEFT_PORTS = {"in", "feedback"}
RIGHT_PORTS = {"out", "regulation", "cascode", "replica", "ibias", "splitgate", "splitbias", "loadbias",
               "liftbias", "vcp", "vmc"}
GAP = 1.5
RAIL = 3.0
SEGMENT = 50.0  # longest resistor segment


DRAWN = {"XM1", "XM1R", "XM2", "XM2R", "XMPS", "XRS", "XMPC", "XMPL", "XCO", "XCR", "XCF1", "XCF2", "XRF1", "XRF2",
         "XMNF", "XMLS", "XMPLS", "XMA", "XMAC", "XMPA", "XMPR", "XMPRS", "XRF1R", "XMNFR", "XCFR", "XCOR"}


def build():
    devices = read_devices(ROOT / "cells" / "preamp.spice")
    if set(devices) != DRAWN:
        raise ValueError(f"devices the script does not place: {sorted(set(devices) ^ DRAWN)}")

    def mos(name):
        model, nets, parameters = devices[name]
        count = int(parameters.get("ng", 1))
        return nets, snap(parameters["w"] / count), parameters["l"], count

    def rows(name, per_row):
        (drain, gate, source, _), width, length, count = mos(name)
        return [(fingers(gate, source, drain, number), width, length, {drain})
                for number in split_rows(count, per_row)]

    # kit cells for the passives
    requests = {}
    resistors = {}
    for name in ("XRF1", "XRF2", "XRF1R", "XRS"):
        _, nets, parameters = devices[name]
        # at least two segments, so that both ends sit at the top and no riser crosses the other end
        count = max(2, -(-parameters["l"] // SEGMENT)) if name != "XRS" else 1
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
    base = RAIL + 1.0

    # FEEDBACK NETWORK
    x = chain_with_risers(drawing, 1.0, base + 0.6, [resistors["XRF1"], resistors["XRF2"]], risers)
    plates = mim_column(drawing, capacitors, ("XCF1", "XCF2"), x + GAP, base)
    feedback_x = snap(plates["XCF1"][0][2] + 0.6)
    drawing.box("metal3", feedback_x - 0.4, plates["XCF1"][0][1], feedback_x + 0.4, plates["XCF2"][0][1] + 1.0)
    risers.append(("feedback", feedback_x, 0.8, plates["XCF2"][0][1] + 1.0))
    islands = [("out", plates["XCF1"][1], plates["XCF2"][1])]
    left = plates["XCF1"][0][2] + 1.0 + GAP

    # INPUT PAIR: M1 WITH ITS REPLICA, DUMMIES AT THE ROW ENDS
    (drain, gate, source, _), width, length, count = mos("XM1")
    (rdrain, rgate, rsource, _), rwidth, rlength, rcount = mos("XM1R")
    if (rwidth, rlength, rsource) != (width, length, source) or rcount % 2:
        raise ValueError("XM1R must share finger, length and source with XM1 and have an even count")
    counts = split_rows(count, 50)
    middle = len(counts) // 2
    array = []
    for index, number in enumerate(counts):
        if index == middle:
            half = number // 2 - (number // 2) % 2
            sequence = (fingers(gate, source, drain, half, False) + fingers(rgate, source, rdrain, rcount, False)[1:]
                        + fingers(gate, source, drain, number - half, False)[1:])
            sequence = [source, None] + sequence + [None, source]
        else:
            sequence = fingers(gate, source, drain, number)
        array.append((sequence, width, length, {drain, rdrain}))
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array,
                            [("in", 4, 0.6), ("x", 4, 0.8), ("vss", 4, 1.0), ("gr", 1, 0.4), ("xr", 1, 0.4)], "vss")
    input_trunks = placed
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    left = box[2] + GAP

    # output capacitor over the input pair, its lower plate on the pair's vss trunks
    cell, size, top, bottom = capacitors["XCO"]
    corner = (snap((box[0] + box[2] - size) / 2 - 0.6), snap((box[1] + box[3] - size) / 2 - 0.6))
    plates["XCO"] = cap(drawing, cell, *corner, size)
    for net, x, wire in placed:
        if net == "vss" and plates["XCO"][0][0] + 0.5 < x < plates["XCO"][0][2] - 0.5:
            drawing.via("metal3", "metal5", x - wire / 2, corner[1] + 1.0, x + wire / 2, corner[1] + 2.0, "vss")
    islands.append(("out", plates["XCO"][1]))

    # CASCODE PAIR: M2 WITH ITS REPLICA
    m2 = rows("XM2", 14)
    replica = rows("XM2R", 14)
    array = m2[:len(m2) // 2] + replica + m2[len(m2) // 2:]
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array,
                            [("x", 2, 0.6), ("out", 2, 0.6), ("cascode", 1, 0.4), ("xr", 1, 0.4), ("replica", 1, 0.4)],
                            "vss")
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    left = box[2] + GAP

    # LIFT SINKS
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, rows("XMNF", 6) + rows("XMNFR", 6),
                            [("vss", 2, 0.6), ("tap", 1, 0.6), ("gr", 1, 0.6), ("liftbias", 1, 0.6)], "vss")
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    lower_trunks = placed
    left = box[2] + GAP

    # REGULATION AMPLIFIER, NMOS SIDE, WITH ITS CAPACITOR ABOVE
    array = rows("XMA", 10) + rows("XMAC", 16)
    box, placed = mos_block(drawing, left + 1.2, base + 1.2, False, array,
                            [("vss", 1, 0.6), ("stack", 1, 0.6), ("shift", 1, 0.6), ("vmc", 1, 0.6),
                             ("regulation", 1, 0.6)], "vss")
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
    lower_trunks += placed
    cell, size, top, bottom = capacitors["XCR"]
    corner = (snap((box[0] + box[2] - size) / 2 - 0.6), snap(box[1] + 0.5))
    plates["XCR"] = cap(drawing, cell, *corner, size)
    for net, x, wire in placed:
        if net == "vss":
            drawing.via("metal3", "metal5", x - wire / 2, corner[1] + 1.0, x + wire / 2, corner[1] + 2.0, "vss")
    islands.append(("regulation", plates["XCR"][1]))
    left = max(box[2], plates["XCR"][0][2]) + GAP

    # REPLICA FEEDBACK AND LOAD
    x = chain_with_risers(drawing, left + 0.2, base + 0.6, [resistors["XRF1R"]], risers)
    plates.update(mim_column(drawing, capacitors, ("XCFR", "XCOR"), x + GAP, base))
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
    for net, x, wire in input_trunks + lower_trunks:
        if net == "vss":
            drawing.box("metal3", x - wire / 2, 0, x + wire / 2, base + 1.0, "vss")
            drawing.cuts("via3", x - wire / 2, 0, x + wire / 2, RAIL, 0.19, 0.29, 0.05)

    # CHANNEL
    channel_bottom = max(risers_top for *_, risers_top in risers)
    channel_bottom = max(channel_bottom, max(plate[0][3] for plate in plates.values())) + 1.0
    tracks, y = {}, channel_bottom
    for net, wire in TRACKS:
        tracks[net] = (snap(y), snap(y + wire))
        y += wire + 0.6
    channel_top = snap(y + 1.2)
    upper = channel_top + 0.6

    # UPPER BAND: PMOS
    left = 6.0
    blocks = [
        ("XMPS", rows("XMPS", 30), [("x", 3, 0.8), ("degeneration", 2, 0.6), ("splitgate", 1, 0.6), ("vdd", 1, 0.6)], "vdd"),
        ("XMLS", rows("XMLS", 25), [("shift", 2, 0.6), ("vss", 1, 0.6), ("x", 1, 0.6)], "shift"),
        ("XMPC", rows("XMPC", 30), [("out", 2, 0.6), ("load", 2, 0.6), ("vcp", 1, 0.6), ("vdd", 1, 0.6)], "vdd"),
        ("XMPL", rows("XMPL", 30) + rows("XMPR", 30),
         [("vdd", 2, 0.6), ("load", 2, 0.6), ("loadbias", 1, 0.6), ("replica", 1, 0.6)], "vdd"),
        ("XMPA", rows("XMPLS", 10) + rows("XMPA", 10) + rows("XMPRS", 10),
         [("vdd", 1, 0.6), ("shift", 1, 0.6), ("regulation", 1, 0.6), ("replica", 1, 0.6), ("splitbias", 1, 0.6),
          ("ibias", 1, 0.6)], "vdd"),
    ]
    upper_top = upper
    for name, array, trunks, tie in blocks:
        box, placed = mos_block(drawing, left + 1.8, upper + 1.8, True, array, trunks, tie)
        for net, x, wire in placed:
            if net != "vdd":
                fallers.append((net, x, wire, box[1]))
        upper_trunks = [(net, x, wire, box[3]) for net, x, wire in placed if net == "vdd"]
        fallers += [("vdd", x, wire, top) for _, x, wire, top in upper_trunks]
        upper_top = max(upper_top, box[3])
        left = box[2] + GAP

    # split source resistor, turned so its heads run vertically
    cell, width, length, _, first, second = resistors["XRS"]
    place(drawing, cell, left, upper, rotation=90)
    heads = {first: (left + 0.18, upper + 0.22, left + 0.48, upper + width + 0.18),
             second: (left + length + 0.74, upper + 0.22, left + length + 1.04, upper + width + 0.18)}
    for net, head in heads.items():
        drawing.via("metal1", "metal3", *head, net)
        fallers.append((net, snap((head[0] + head[2]) / 2), 0.3, head[1]))
    upper_top = max(upper_top, upper + width + 1.0)
    right = max(lower_right, left + length + 2.0) + 1.0
    rail_top = snap(upper_top + 1.0)

    # RISERS AND FALLERS
    for net, x, wire, start in risers:
        low, high = tracks[net]
        drawing.box("metal3", x - wire / 2, start, x + wire / 2, high, net)
        drawing.cuts("via3", x - wire / 2, low, x + wire / 2, high, 0.19, 0.29, 0.05)
    for net, x, wire, start in fallers:
        if net == "vdd":
            drawing.box("metal3", x - wire / 2, start, x + wire / 2, rail_top + RAIL, net)
            drawing.cuts("via3", x - wire / 2, rail_top, x + wire / 2, rail_top + RAIL, 0.19, 0.29, 0.05)
            continue
        low, high = tracks[net]
        wide = max(wire, 0.6)
        drawing.box("metal3", x - wire / 2, channel_top, x + wire / 2, start, net)
        drawing.via("metal3", "metal5", x - wide / 2, channel_top, x + wide / 2, channel_top + 0.6, net)
        drawing.box("metal5", x - wide / 2, low, x + wide / 2, channel_top + 0.6, net)
        drawing.cuts("via4", x - wide / 2, low, x + wide / 2, high, 0.19, 0.29, 0.05)

    # MIM top plates to their tracks, clear of the fallers
    for net, *tops in islands:
        low, high = tracks[net]
        for plate in tops:
            centre = (plate[0] + plate[2]) / 2
            spots = [snap(centre + step * 0.25) for step in range(-40, 41)]
            margin = 1.0 if plate[2] - plate[0] >= 4.0 else -0.5  # a small plate may be reached from beside it
            spots = [x for x in spots if plate[0] + margin <= x <= plate[2] - margin]
            free = [x for x in spots if all(abs(x - other) >= 1.0 + wire / 2 + 0.4
                                            for name, other, wire, _ in fallers if name != net)]
            x = min(free, key=lambda spot: abs(spot - centre))
            top_plate_tab(drawing, plate, net, x, (low + high) / 2)

    # TRACKS, RAILS AND LABELS
    edge = (0.0, snap(right))
    ends = {}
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
        drawing.label("metal4", net, at, low, at + 2.0 if net in LEFT_PORTS | RIGHT_PORTS else at + 1.0, high)
    drawing.box("metal4", *edge[:1], 0, edge[1], RAIL, "vss")
    drawing.label("metal4", "vss", 0, 0, 2.0, RAIL)
    drawing.box("metal4", 0, rail_top, edge[1], rail_top + RAIL, "vdd")
    drawing.label("metal4", "vdd", 0, rail_top, 2.0, rail_top + RAIL)

    # the vss track of the channel joins the rail at the left edge
    low, high = tracks["vss"]
    drawing.box("metal3", 0.2, 0, 0.8, high, "vss")
    drawing.cuts("via3", 0.2, 0, 0.8, RAIL, 0.19, 0.29, 0.05)
    drawing.cuts("via3", 0.2, low, 0.8, high, 0.19, 0.29, 0.05)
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
