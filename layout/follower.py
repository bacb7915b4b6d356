from drawing import (
    ROOT, Drawing, check_latch_up, finger_pitch, land_riser, mos_block, net_currents, rail, rated, read_devices,
    snap, write_gds,
)

# CURRENT TABLE
# Largest DC current of each device, mA, rounded up, from operating points of the idle channel at tt, slow_hot and
# fast_hot (schematic cells); every one is largest at fast_hot.
CURRENT = {"XMsource": 0.31, "XMfollow": 0.31, "XMdiode": 0.015}

RAIL = 3.0
GAP = 3.0  # between the two wells, which sit on different nets (NW.b1)

# CURRENT SOURCE AND ITS DIODE
# Two rows of 33 finger pairs that share the vddo diffusions, with a shorted dummy at each end. Each row is
# symmetric about the array's centre, so the diode's three pairs (two in the lower row, one in the upper) have
# the source's centroid.
DIODE_PAIRS = [(7, 25), (16,)]
PAIRS = 33

# FOLLOWER
# Three rows of 30 fingers in a well of their own, tied to out.
FOLLOWER_ROWS = 3

# TRUNK TABLE
# Diffusion (or gate, for in) index of each vertical trunk in its block's rows, with its width and the current of
# the block's own devices through all of its trunks (mA).
TRUNKS = {
    "source": [("ibias", 0.6, [16, 34, 52], CURRENT["XMdiode"]),
               ("out", 0.6, [8, 26, 42, 60], CURRENT["XMsource"]),
               ("vddo", 0.6, [3, 13, 21, 31, 37, 47, 55, 65], CURRENT["XMsource"] + CURRENT["XMdiode"])],
    "follower": [("vsso", 0.6, [2, 10, 18, 26], CURRENT["XMfollow"]),
                 ("out", 0.6, [5, 13, 21, 29], CURRENT["XMfollow"]),
                 ("in", 0.6, [7, 15, 23], 0.0)],
}

# CHANNEL TRACKS, bottom up, with their widths
TRACKS = [("in", 1.0), ("out", 1.0), ("ibias", 0.6)]


def source_rows(devices):
    """The two interdigitated rows of the current source and its diode."""
    (drain, gate, source, _), (diode, diode_gate, _, _) = devices["XMsource"][1], devices["XMdiode"][1]
    if gate != diode_gate or diode != diode_gate:
        raise ValueError("XMdiode must be the diode of XMsource's gate")
    rows = []
    for pairs in DIODE_PAIRS:
        sequence = [source, None, source]
        for pair in range(PAIRS):
            sequence += [gate, diode if pair in pairs else drain, gate, source]
        rows.append(sequence + [None, source])
    return rows


def follower_rows(devices, count):
    """Rows of the follower's fingers, each between dummies, sources (out) at both ends."""
    drain, gate, source, _ = devices["XMfollow"][1]
    per_row = count // FOLLOWER_ROWS
    sequence = [source, None, source]
    for finger in range(per_row):
        sequence += [gate, drain if finger % 2 == 0 else source]
    return [sequence + [None, source]] * FOLLOWER_ROWS


def trunk_offsets(block, length):
    """Trunks of a block with their offsets from its origin, from the indices in the trunk table."""
    pitch = finger_pitch(length)
    trunks = []
    for net, wire, indices, current in TRUNKS[block]:
        if net == "in":
            offsets = [snap(0.34 + index * pitch + length / 2) for index in indices]
        else:
            offsets = [snap(0.15 + index * pitch) for index in indices]
        trunks.append((net, wire, offsets, current))
    return trunks


def well_probe(drawing):
    """The p+ active in the wells and their n-well ties, as the actives and ties of a drawing of their own.

    No n+ active lies in the substrate here, so LU.b has nothing to hold; the same reach is held for the p+ active
    of each well against the ties of the wells (LU.a)."""
    def boxes(layer):
        return [polygon.bounding_box() for polygon in drawing.cell.polygons
                if (polygon.layer, polygon.datatype) == layer]

    def inside(box, others):
        return any(o[0][0] <= box[0][0] and o[0][1] <= box[0][1] and box[1][0] <= o[1][0] and box[1][1] <= o[1][1]
                   for o in others)

    wells, implants = boxes((31, 0)), boxes((14, 0))
    probe = Drawing("wells")
    for box in boxes((1, 0)):
        if inside(box, wells):
            flat = (box[0][0], box[0][1], box[1][0], box[1][1])
            (probe.actives if inside(box, implants) else probe.ties).append(flat)
    return probe


def build():
    devices = read_devices(ROOT / "cells" / "follower.spice")
    if set(devices) != set(CURRENT):
        raise ValueError(f"devices the script does not place: {sorted(set(devices) ^ set(CURRENT))}")
    net_current = net_currents(devices, CURRENT)

    def size(name):
        parameters = devices[name][2]
        return snap(parameters["w"] / parameters["ng"]), parameters["l"], int(parameters["ng"])

    drawing = Drawing("follower")
    base = RAIL + 1.6
    risers = []

    # FOLLOWER BLOCK, AT THE LEFT BESIDE THE INPUT
    width, length, count = size("XMfollow")
    rows = [([sequence], width, length, {"vsso"}) for sequence in follower_rows(devices, count)]
    x0 = 1.0 + 1.8
    box, placed = mos_block(drawing, x0, base + 1.8, True, rows, trunk_offsets("follower", length), "out")
    for net, x, wire in placed:
        if net == "vsso":
            drawing.box("metal3", x - wire / 2, 0, x + wire / 2, box[1] + 1.0, net)
            cuts = drawing.cuts("via3", x - wire / 2, 0, x + wire / 2, RAIL, 0.19, 0.29, 0.05)
            rated(net, drawing.currents[(net, x)], cuts=cuts)
        else:
            risers.append((net, x, wire, box[3]))
    top = box[3]

    # CURRENT SOURCE BLOCK
    width, length, count = size("XMsource")
    diode_width, diode_length, diode_count = size("XMdiode")
    if (diode_width, diode_length) != (width, length) or 2 * PAIRS * len(DIODE_PAIRS) != count + diode_count:
        raise ValueError("XMsource and XMdiode must share their finger and fill the two rows")
    if 2 * sum(len(pairs) for pairs in DIODE_PAIRS) != diode_count:
        raise ValueError("the diode pairs of the array do not give XMdiode's fingers")
    rows = [([sequence], width, length, {"out", "ibias"}) for sequence in source_rows(devices)]
    x0 = box[2] + GAP + 1.8
    box, placed = mos_block(drawing, x0, base + 1.8, True, rows, trunk_offsets("source", length), "vddo")
    supply = [(x, wire) for net, x, wire in placed if net == "vddo"]
    risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vddo"]
    right = snap(box[2] + 1.0)
    top = max(top, box[3])

    # CHANNEL
    tracks, y = {}, top + 1.0
    for net, wire in TRACKS:
        rated(net, net_current.get(net, 0.0), width=wire)
        tracks[net] = (snap(y), snap(y + wire))
        y += wire + 0.6
    rail_bottom = snap(y + 0.6)
    height = snap(rail_bottom + RAIL)

    ends = {}
    for net, x, wire, start in risers:
        land_riser(drawing, net, x, wire, start, tracks[net], drawing.currents.get((net, x), 0.0))
        first, last = ends.get(net, (x, x))
        ends[net] = (min(first, x - wire / 2 - 0.5), max(last, x + wire / 2 + 0.5))
    for x, wire in supply:
        drawing.box("metal3", x - wire / 2, box[3] - 1.0, x + wire / 2, height, "vddo")
        cuts = drawing.cuts("via3", x - wire / 2, rail_bottom, x + wire / 2, height, 0.19, 0.29, 0.05)
        rated("vddo", drawing.currents[("vddo", x)], cuts=cuts)

    # TRACKS AND PORTS
    # in runs to the left edge and out to the right edge; ibias leaves on Metal3 under the vddo rail to the top edge
    ends["in"] = (0.0, ends["in"][1])
    ends["out"] = (ends["out"][0], right)
    for net, (low, high) in tracks.items():
        first, last = ends[net]
        drawing.box("metal4", first, low, last, high, net)
    drawing.label("metal4", "in", 0.0, tracks["in"][0], 2.0, tracks["in"][1])
    drawing.label("metal4", "out", right - 2.0, tracks["out"][0], right, tracks["out"][1])
    pin = max(x for net, x, _, _ in risers if net == "ibias")
    low, high = tracks["ibias"]
    drawing.box("metal3", pin - 0.5, low, pin + 0.5, height, "ibias")
    drawing.label("metal3", "ibias", pin - 0.5, height - 1.0, pin + 0.5, height)

    # RAILS
    # The substrate under the cell takes no tie. vsso is a ground apart from vss, two grounds that both tap the
    # substrate are one net, and the cell has no n+ active in the substrate for the latch-up rule to guard.
    rail(drawing, "vsso", 0, 0, right, RAIL)
    drawing.label("topmetal1", "vsso", 1.0, 0, 3.0, RAIL)
    rail(drawing, "vddo", 0, rail_bottom, right, height)
    drawing.label("topmetal1", "vddo", right - 3.0, rail_bottom, right - 1.0, height)

    # LATCH-UP
    check_latch_up(well_probe(drawing))
    return drawing


if __name__ == "__main__":
    write_gds(build().cell, "follower")
