import gdstk

from drawing import LAYERS, ROOT, Drawing, rail, rated, snap, write_gds

# ROW
# Left to right as the channel joins the leaves, bottoms on y = 0, with the room between neighbours that their
# straps' jogs take.
ROW = ["bias", "preamp_bias", "preamp", "shaper_network", "ota", "follower"]
GAPS = {"preamp_bias": 6.0, "preamp": 16.0, "shaper_network": 10.0, "ota": 8.0, "follower": 6.0}
RAIL = 3.0
WIRE = 0.6
GDS = ROOT / "build" / "gds"

# CURRENT TABLE
# Largest supply current of each leaf, mA, from the power bench's block currents at fast_hot, rounded up; the
# shaper's is the OTA's, and the follower's and the baseline drop's come from vddo.
CURRENT = {"bias": 0.1, "preamp_bias": 0.31, "preamp": 4.6, "ota": 0.46, "follower": 0.33, "baseline": 0.03}
VDD_LEAVES = ["bias", "preamp_bias", "preamp", "ota"]
VSS_LEAVES = ["bias", "preamp_bias", "preamp", "shaper_network", "ota"]

# STRAPS BETWEEN FACING PINS
# Net, the pin on the left (leaf, port), the pin on the right, and where the vertical part runs, um from the left
# leaf's right edge. Horizontal parts run on Metal4 at their pins' heights and vertical parts on Metal3, so a strap
# crosses others only on the other layer. A pair of pins of one leaf is joined beside that leaf's edge.
# The bias lines leave preamp_bias in another order than they reach the core, so a strap whose left part lies at
# the height of another's right part turns first: loadbias and splitbias before the lines they pass.
STRAPS = [
    ("ipreamp", ("bias", "ipreamp"), ("preamp_bias", "ibias"), 3.0),
    ("loadbias", ("preamp_bias", "loadbias"), ("preamp", "loadbias"), 1.5),
    ("splitbias", ("preamp_bias", "splitbias"), ("preamp", "splitbias"), 3.0),
    ("splitgate", ("preamp_bias", "splitgate"), ("preamp", "splitgate"), 4.5),
    ("liftbias", ("preamp_bias", "liftbias"), ("preamp", "liftbias"), 6.0),
    ("vmc", ("preamp_bias", "vmc"), ("preamp", "vmc"), 7.5),
    ("vcp", ("preamp_bias", "vcp"), ("preamp", "vcp"), 9.0),
    ("ipreamp", ("preamp_bias", "ibias"), ("preamp", "ibias"), 10.5),
    ("preout", ("preamp", "out"), ("shaper_network", "in"), 4.5),
    ("replica", ("preamp", "replica"), ("shaper_network", "replica"), 6.0),
    ("sum", ("shaper_network", "sum"), ("ota", "minus"), 2.0),
    ("plus", ("shaper_network", "plus"), ("ota", "plus"), 4.0),
    ("shaped", ("shaper_network", "feedback"), ("ota", "out"), 6.0),
    ("shaped", ("ota", "out"), ("follower", "in"), 3.0),
]
# the loops that the channel closes: pairs of pins of one leaf, and the side and distance of the join
JOINS = [
    ("in", ("preamp", "in"), ("preamp", "feedback"), "left", 1.5),
    ("regulation", ("preamp", "regulation"), ("preamp", "cascode"), "right", 1.5),
    ("replicagate", ("preamp", "replicagate"), ("preamp", "replicafeedback"), "right", 3.0),
]

# BIAS BUS
# Lines on Metal4 above the row, with Metal3 stubs up from the pins on the leaves' top edges, um above the row.
BUS = [
    ("iota", [("bias", "iota"), ("ota", "ibias")], 4.0),
    ("ifollower", [("bias", "ifollower"), ("follower", "ibias")], 6.0),
    ("baseline", [("bias", "baseline"), ("shaper_network", "baseline")], 8.0),
]
SUPPLY_BUS = {"vdd": 12.0, "vddo": 20.0}  # TopMetal1 lines above the row, their lower edge, um above the row
SUPPLY_WIDTH = 4.0


def leaf(name):
    """A leaf's top cell, its size and its pins: net -> [(layer, box)] of the pin shapes that carry its label."""
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: draw the leaves first")
    cell = gdstk.read_gds(str(path)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise ValueError(f"{name} does not start at the origin")
    shapes = [(polygon.layer, polygon.bounding_box()) for polygon in cell.polygons if polygon.datatype == 2]
    pins = {}
    for label in cell.labels:
        for layer, ((bx0, by0), (bx1, by1)) in shapes:
            if layer == label.layer and bx0 <= label.origin[0] <= bx1 and by0 <= label.origin[1] <= by1:
                pins.setdefault(label.text, []).append((layer, (bx0, by0, bx1, by1)))
    return cell, (x1, y1), pins


def layer_name(number):
    return next(name for name, (layer, _) in LAYERS.items() if layer == number)


class Channel:
    def __init__(self):
        self.drawing = Drawing("channel")
        self.origin, self.size, self.pins, self.drops = {}, {}, {}, {}
        x = 0.0
        for name in ROW:
            cell, size, pins = leaf(name)
            x = snap(x + GAPS.get(name, 0.0))
            self.origin[name], self.size[name], self.pins[name] = x, size, pins
            for polygon in cell.polygons:
                if polygon.datatype != 2:
                    self.drawing.cell.add(polygon.copy().translate(x, 0))
            x += size[0]
        self.width = x
        self.top = max(height for _, height in self.size.values())

    def pin(self, name, net, side):
        """The pin of a leaf on its left, right or top edge, in the channel's coordinates."""
        x = self.origin[name]
        width, height = self.size[name]
        edge = {"left": lambda box: box[0] <= 1e-6, "right": lambda box: box[2] >= width - 1e-6,
                "top": lambda box: box[3] >= height - 1e-6}[side]
        found = [(layer, box) for layer, box in self.pins[name].get(net, []) if edge(box)]
        if len(found) != 1:
            raise ValueError(f"{name} has {len(found)} pins {net} on its {side} edge")
        layer, (x0, y0, x1, y1) = found[0]
        return layer_name(layer), (snap(x0 + x), snap(y0), snap(x1 + x), snap(y1))

    def horizontal(self, net, pin, x):
        """Metal4 from a side pin to x, at the pin's height, with cuts down to a Metal3 pin."""
        layer, (x0, y0, x1, y1) = pin
        middle = (y0 + y1) / 2
        low, high = middle - max(WIRE, y1 - y0) / 2, middle + max(WIRE, y1 - y0) / 2
        inside = (x0, x1)
        self.drawing.box("metal4", min(inside[0], x - WIRE / 2), low, max(inside[1], x + WIRE / 2), high, net)
        if layer == "metal3":
            self.drawing.cuts("via3", x0, y0, x1, y1, 0.19, 0.29, 0.05)
        elif layer != "metal4":
            raise ValueError(f"a side pin of {net} on {layer}")
        return low, high

    def vertical(self, net, x, first, second):
        """Metal3 at x between two Metal4 heights, with cuts where it meets them."""
        low = min(first[0], second[0])
        high = max(first[1], second[1])
        self.drawing.box("metal3", x - WIRE / 2, low, x + WIRE / 2, high, net)
        # two heights that overlap take one array of cuts, since two would not line up
        landings = [first, second] if min(first[1], second[1]) < max(first[0], second[0]) else [(low, high)]
        for bottom, top in landings:
            self.drawing.cuts("via3", x - WIRE / 2, bottom, x + WIRE / 2, top, 0.19, 0.29, 0.05)

    def strap(self, net, left, right, offset):
        first = self.pin(*left, "right")
        second = self.pin(*right, "left")
        x = snap(self.origin[left[0]] + self.size[left[0]][0] + offset)
        if not first[1][2] < x < second[1][0]:
            raise ValueError(f"the jog of {net} is not between its leaves")
        self.vertical(net, x, self.horizontal(net, first, x), self.horizontal(net, second, x))

    def join(self, net, first, second, side, offset):
        name = first[0]
        edge = self.origin[name] + (self.size[name][0] + offset if side == "right" else -offset)
        x = snap(edge)
        self.vertical(net, x, self.horizontal(net, self.pin(*first, side), x),
                      self.horizontal(net, self.pin(*second, side), x))
        return x

    def bus(self, net, pins, height):
        """A Metal4 line above the row with a Metal3 stub up from each top pin."""
        y = snap(self.top + height)
        stubs = []
        for name, port in pins:
            layer, (x0, y0, x1, y1) = self.pin(name, port, "top")
            if layer != "metal3":
                raise ValueError(f"the top pin {port} of {name} is on {layer}")
            x = snap((x0 + x1) / 2)
            self.drawing.box("metal3", x - WIRE / 2, y0, x + WIRE / 2, y + WIRE, net)
            self.drawing.cuts("via3", x - WIRE / 2, y, x + WIRE / 2, y + WIRE, 0.19, 0.29, 0.05)
            stubs.append(x)
        self.drawing.box("metal4", min(stubs) - WIRE / 2, y, max(stubs) + WIRE / 2, y + WIRE, net)

    def supply(self, net, leaves, current):
        """A TopMetal1 line above the row, fed down to each leaf's top rail on TopMetal1 at the rail's pin."""
        y = snap(self.top + SUPPLY_BUS[net])
        drops = []
        for name in leaves:
            rail_net = "vddo" if name == "follower" else net
            layer, (x0, y0, x1, y1) = self.pin(name, rail_net, "top")
            x = snap((x0 + x1) / 2)
            self.drawing.box("topmetal1", x - 1.5, y0, x + 1.5, y + SUPPLY_WIDTH, net)
            rated(net, current[name], width=3.0)
            drops.append(x)
            self.drops.setdefault(net, []).append((name, x))
        self.drawing.box("topmetal1", min(drops) - 1.5, y, max(drops) + 1.5, y + SUPPLY_WIDTH, net)
        rated(net, sum(current[name] for name in leaves), width=SUPPLY_WIDTH)
        return y


SPACING = {"metal3": 0.21, "metal4": 0.21, "topmetal1": 1.64}  # least space between shapes of two nets


def crowded(shapes):
    """Pairs of the assembly's own shapes of different nets on one layer that touch or lie closer than its spacing."""
    found = []
    for index, (net, layer, box) in enumerate(shapes):
        if layer not in SPACING:
            continue
        for other, other_layer, other_box in shapes[index + 1:]:
            if other_layer != layer or other == net:
                continue
            gap_x = max(other_box[0] - box[2], box[0] - other_box[2])
            gap_y = max(other_box[1] - box[3], box[1] - other_box[3])
            if max(gap_x, gap_y) < SPACING[layer] - 1e-9:
                found.append((net, other, layer, box))
    return found


def build():
    channel = Channel()
    drawing = channel.drawing
    for net, left, right, offset in STRAPS:
        channel.strap(net, left, right, offset)
    joins = {net: channel.join(net, first, second, side, offset) for net, first, second, side, offset in JOINS}
    for net, pins, height in BUS:
        channel.bus(net, pins, height)

    # SUPPLIES
    # vss runs along the bottom under every leaf but the follower, whose vsso rail stays apart; vdd and vddo come
    # down from their TopMetal1 lines above the row. The baseline drop in the bias cell takes vddo through a stub of
    # its own, up past the vdd line.
    for first, second in zip(VSS_LEAVES, VSS_LEAVES[1:]):
        rail(drawing, "vss", channel.origin[first] + channel.size[first][0], 0, channel.origin[second], RAIL)
    rated("vss", sum(CURRENT[name] for name in VDD_LEAVES), width=RAIL)
    left = channel.origin[VSS_LEAVES[0]]
    vdd = channel.supply("vdd", VDD_LEAVES, CURRENT)
    vddo = channel.supply("vddo", ["follower"], CURRENT)
    layer, (x0, y0, x1, y1) = channel.pin("bias", "vddo", "top")
    x = snap((x0 + x1) / 2)
    drawing.box("metal3", x - WIRE / 2, y0, x + WIRE / 2, vddo + SUPPLY_WIDTH, "vddo")
    drawing.box("topmetal1", x - 1.5, vddo, channel.origin["follower"] + channel.size["follower"][0],
                vddo + SUPPLY_WIDTH, "vddo")
    cuts = drawing.via("metal3", "topmetal1", x - 1.0, vddo, x + 1.0, vddo + SUPPLY_WIDTH, "vddo")
    rated("vddo", CURRENT["baseline"], width=WIRE, cuts=cuts)

    # PORTS
    layer, box = channel.pin("preamp", "feedback", "left")
    drawing.label("metal3", "in", joins["in"] - WIRE / 2, box[1], joins["in"] + WIRE / 2, box[3])
    layer, box = channel.pin("follower", "out", "right")
    drawing.label(layer, "out", *box)
    start = min(x for name, x in channel.drops["vdd"])
    drawing.label("topmetal1", "vdd", start - 1.5, vdd, start + 1.5, vdd + SUPPLY_WIDTH)
    drawing.label("topmetal1", "vddo", channel.width - 3.0, vddo, channel.width, vddo + SUPPLY_WIDTH)
    drawing.label("topmetal1", "vss", left + 1.0, 0, left + 3.0, RAIL)
    x = channel.origin["follower"]
    drawing.label("topmetal1", "vsso", x + 1.0, 0, x + 3.0, RAIL)
    vssin = next(box for layer, box in channel.pins["preamp"]["vssin"] if layer == LAYERS["topmetal1"][0])
    x = channel.origin["preamp"]
    drawing.label("topmetal1", "vssin", vssin[0] + x, vssin[1], vssin[2] + x, vssin[3])
    clash = crowded(drawing.shapes)
    if clash:
        net, other, layer, box = clash[0]
        raise ValueError(f"straps of {net} and {other} too close on {layer} at {box[:2]}")
    return channel


if __name__ == "__main__":
    write_gds(build().drawing.cell, "channel")
