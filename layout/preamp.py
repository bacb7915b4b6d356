"""Draws the preamplifier core (cells/preamp.spice) into build/gds/preamp.gds."""
import json
import os
import re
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
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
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


def finger_pitch(length):
    return snap(length + 0.38)


def mos_row(drawing, x0, y0, width, length, sequence, bottom):
    """Draws one row; nets in bottom take the lower Metal2 bus, the others the upper one."""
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
        drawing.box("metal1", centre - 0.11, y0, centre + 0.11, y0 + width, net)
        low, high = (y0, split - 0.105) if net in bottom else (split + 0.105, y0 + width)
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
        box = (left - 0.15, y0 + width + BAR_LOW, right + 0.15, y0 + width + BAR_HIGH)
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
            drawing.box("metal2", left - 0.11, low, right + 0.11, high, net)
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


def psd_row(drawing, x0, y0, x1, width):
    drawing.box("psd", x0 - 0.18, y0 - 0.30, x1 + 0.18, y0 + width + 0.30)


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
