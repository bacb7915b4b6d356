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
BUS_GAP = 0.24  # between a row's two buses: Mn.e, 0.24 um beside a line wider than 0.39 um over more than 1 um


def finger_pitch(length):
    return snap(length + 0.38)


def gate_bars(drawing, heads, pitch, top):
    """A Metal1 and Metal2 bar over the gate heads of each run of one net, at the top edge of a row's active."""
    runs = []
    for net, centre in heads:
        if runs and runs[-1][0] == net and centre - runs[-1][2] < pitch + 0.01:
            runs[-1][2] = centre
        else:
            runs.append([net, centre, centre])
    for net, left, right in runs:
        grow = 0.30 if right == left and pitch >= 0.70 else 0.15
        box = (left - grow, top + BAR_LOW, right + grow, top + BAR_HIGH)
        drawing.box("metal1", *box)
        drawing.box("metal2", *box, net=net)
        drawing.cuts("via1", *box, 0.19, 0.22, 0.05)


def tracks_from(bottom, table, currents):
    """Metal4 tracks stacked upwards from bottom, 0.6 um apart, each rated at its net's current; returns the
    tracks' spans and the top of the channel they make."""
    tracks, y = {}, bottom
    for net, wire in table:
        rated(net, currents.get(net, 0.0), width=wire)
        tracks[net] = (snap(y), snap(y + wire))
        y += wire + 0.6
    return tracks, snap(y + 1.2)


def metal2_runs(drawing, strips, bottom, spread):
    """One Metal2 box for each run of one net's strips on each side of a row, the lower side at least spread wide."""
    for side in (True, False):
        runs = []
        for net, low, high, centre in strips:
            if (net in bottom) != side:
                continue
            if runs and runs[-1][0] == net:
                runs[-1][4] = centre
            else:
                runs.append([net, low, high, centre, centre])
        for net, low, high, left, right in runs:
            grow = max(0.11, (spread if side else 0.6) / 2 - (right - left) / 2)
            drawing.box("metal2", left - grow, low, right + grow, high, net)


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
        low, high = ((y0, min(split - BUS_GAP / 2, y0 + BUS)) if net in bottom
                     else (max(split + BUS_GAP / 2, y0 + width - BUS), y0 + width))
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

    gate_bars(drawing, heads, pitch, y0 + width)

    metal2_runs(drawing, buses, bottom, spread)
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


def column_starts(rows, x0):
    """Left edge and width of each column of a block: as wide as its widest segment, with a tie strip between."""
    columns = max(len(segments) for segments, *_ in rows)
    slots = [max(row_width(segments[index], length) for segments, _, length, _ in rows if index < len(segments))
             for index in range(columns)]
    starts, x = [], x0
    for slot in slots:
        starts.append(x)
        x += slot + 2 * TIE_GAP + 0.6
    return starts, slots


def mos_block(drawing, x0, y0, pmos, rows, trunks, tie, spread=0.6):
    """Rows stacked upwards in columns split by tie strips, a tie ring, and vertical Metal3 trunks over all of it.

    rows are (segments, finger width, length, nets on the lower bus), a segment being a sequence; trunks are
    (net, wire width, offsets from x0, current in mA through all of them). Every row that has a net's Metal2 is
    reached by one of its trunks at least. Returns the ring's outer box and the trunks placed."""
    starts, slots = column_starts(rows, x0)
    right = starts[-1] + slots[-1]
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


def make_pcells(requests):
    """Runs KLayout once for the kit cells not drawn yet."""
    PCELLS.mkdir(parents=True, exist_ok=True)
    missing = {name: request for name, request in requests.items() if not (PCELLS / f"{name}.gds").exists()}
    if not missing:
        return
    listing = PCELLS / f"requests_{os.getpid()}.json"
    listing.write_text(json.dumps(missing))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"requests_file={listing}", "-rd", f"output_folder={PCELLS}",
                    "-r", str(ROOT / "layout" / "pcells.py")], check=True, env=environment)


def write_gds(cell, name):
    library = gdstk.Library()
    library.add(cell)
    (ROOT / "build" / "gds").mkdir(parents=True, exist_ok=True)
    library.write_gds(str(ROOT / "build" / "gds" / f"{name}.gds"))


def check_latch_up(drawing):
    """Fails where n+ active lies farther than the latch-up rule's reach from a substrate tie."""
    reach = tie_distance(drawing.actives, drawing.ties)
    if reach > TIE_REACH:
        raise ValueError(f"n+ active {reach:.1f} um from a substrate tie")
    return reach


# NARROW ROWS
NARROW_LEVELS = ((0.30, 0.80), (1.05, 1.55))  # Metal2 pad levels below the active, as depths from its lower edge


def narrow_row(drawing, x0, y0, width, length, sequence, bottom, pmos):
    """A row too narrow for mos_row's buses, drawn with the same fingers and gate bars.

    Every diffusion strip runs down past the active to a Metal2 pad, nets in bottom at the upper level, the
    others at the lower level, so that a trunk can land on either. Same-net pads of one level join as buses do."""
    pitch = finger_pitch(length)
    diffusions, gates = sequence[0::2], sequence[1::2]
    if None in gates or pitch < 0.81:
        raise ValueError("a narrow row has no dummies and a finger pitch of 0.81 um at least")
    x1 = x0 + len(gates) * pitch + 0.30
    drawing.box("activ", x0, y0, x1, y0 + width)
    if not pmos:
        drawing.actives.append((x0, y0, x1, y0 + width))
    count = int((width - 0.14 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    first = y0 + (width - (count - 1) * CONTACT_PITCH - CONTACT) / 2

    # diffusion strips, each down to its pad level
    pads = []
    for index, net in enumerate(diffusions):
        centre = x0 + 0.15 + index * pitch
        for row in range(count):
            y = first + row * CONTACT_PITCH
            drawing.box("cont", centre - 0.08, y, centre + 0.08, y + CONTACT)
        top, deep = NARROW_LEVELS[0 if net in bottom else 1]
        low, high = y0 - deep, y0 - top
        drawing.box("metal1", centre - 0.08, low, centre + 0.08, y0 + width, net)
        drawing.box("metal1", centre - 0.11, low, centre + 0.11, high, net)
        drawing.cuts("via1", centre - 0.095, low, centre + 0.095, high, 0.19, 0.22, 0.05)
        pads.append((net, low, high, centre))

    # gates and bars as in mos_row
    heads = []
    for index, net in enumerate(gates):
        left = x0 + 0.34 + index * pitch
        centre = left + length / 2
        drawing.box("poly", left, y0 - 0.18, left + length, y0 + width + 0.60)
        drawing.box("poly", centre - 0.15, y0 + width + 0.30, centre + 0.15, y0 + width + 0.60)
        drawing.box("cont", centre - 0.08, y0 + width + 0.37, centre + 0.08, y0 + width + 0.53)
        heads.append((net, centre))
    gate_bars(drawing, heads, pitch, y0 + width)

    metal2_runs(drawing, pads, bottom, 0.6)
    return x1


def square_mims(devices, names, requests):
    """The kit cell, size and nets of each square MIM named, with its PCell request added to requests."""
    capacitors = {}
    for name in names:
        _, nets, parameters = devices[name]
        if parameters["w"] != parameters["l"]:
            raise ValueError(f"{name}: only square MIMs are drawn")
        cell = f"cmim_{parameters['w']:g}".replace(".", "p")
        requests[cell] = ["cmim", {"w": f"{parameters['w']:g}u", "l": f"{parameters['l']:g}u"}]
        capacitors[name] = (cell, parameters["w"], nets[0], nets[1])
    return capacitors


def land_riser(drawing, net, x, wire, start, track, current):
    """Metal3 from a lower block's trunk up to its Metal4 track, with cuts onto the track rated at its current."""
    low, high = track
    drawing.box("metal3", x - wire / 2, start, x + wire / 2, high, net)
    cuts = drawing.cuts("via3", x - wire / 2, low, x + wire / 2, high, 0.19, 0.29, 0.05)
    rated(net, current, cuts=cuts)


def land_faller(drawing, net, x, wire, start, track, channel_top, current, wide):
    """Metal3 from an upper block's trunk down to the channel's top, up to Metal5 there and down onto its Metal4
    track on Metal5, each step's cuts rated at the trunk's current."""
    low, high = track
    drawing.box("metal3", x - wire / 2, channel_top, x + wire / 2, start, net)
    cuts = drawing.via("metal3", "metal5", x - wide / 2, channel_top, x + wide / 2, channel_top + 2.0, net)
    rated(net, current, cuts=cuts)
    drawing.box("metal5", x - wide / 2, low, x + wide / 2, channel_top + 2.0, net)
    cuts = drawing.cuts("via4", x - wide / 2, low, x + wide / 2, high, 0.19, 0.29, 0.05)
    rated(net, current, cuts=cuts)
