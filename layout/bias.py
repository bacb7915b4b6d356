from drawing import (
    ROOT, Drawing, cap, chain_with_risers, check_latch_up, column_starts, finger_pitch, fingers, land_faller,
    land_riser, make_pcells, mos_block, net_currents, place, rail, rated, read_devices, resistor_chain,
    resistor_heads, snap, tap_ring, top_plate_tab, tracks_from, trunk, write_gds,
)

# CURRENT TABLE
# Largest DC current of each device, mA, rounded up, from operating points of the idle channel at tt, slow_hot and
# fast_hot (schematic cells), largest at fast_hot but for XMctat and XRctat, whose currents are largest at tt.
# XMsu3 carries leakage only. A resistor's current flows from its first node to its second.
CURRENT = {
    "XMp1": 0.015, "XMp2": 0.015, "XMn1": 0.015, "XRref": 0.015,
    "XMn2a": 0.002, "XMn2b": 0.002, "XMn2c": 0.002, "XMn2d": 0.002,
    "XMn2e": 0.002, "XMn2f": 0.002, "XMn2g": 0.002, "XMn2h": 0.002,
    "XMsu1": 0.001, "XMsu2": 0.001, "XMsu3": 0.001,
    "XMpc": 0.015, "XMnc": 0.015, "XRcas": 0.015,
    "XMpre": 0.03, "XMprec": 0.03, "XMota": 0.015, "XMotac": 0.015, "XMfol": 0.015, "XMfolc": 0.015,
    "XMps": 0.015, "XMst2": 0.015, "XMst1": 0.015, "XMctat": 0.023, "XRctat": 0.023, "XRdrop": 0.036,
    "XMrep": 0.016, "XMrn": 0.015, "XMrnc": 0.015,
}

RAIL = 3.0
GAP = 1.5
WELL_GAP = 3.0  # between wells on different nets (NW.b1)

# REFERENCE CORE
# Four identical blocks of two rows stacked with their rings touching, so that no finger lies far from a tie. In
# each row the eight XMn2 devices fill a segment at each end and the vss group (XMn1 and the sinks on vn) the middle
# one, each segment between dummies. The vss group's second row is the first one mirrored, so every device on vn
# has its centroid at the array's centre, and so do the XMn2 segments.
SINKS = ["XMpre", "XMota", "XMn1", "XMfol", "XMrn", "XMpre"]
CORE_BLOCKS = 4
N2_PAIRS = 4  # finger pairs of XMn2 in each end segment of a row
N2 = ["XMn2a", "XMn2b", "XMn2c", "XMn2d", "XMn2e", "XMn2f", "XMn2g", "XMn2h"]

# TRUNK TABLE
# Trunks of each block as (net, width, positions, current in mA through all of them), a position being a column
# and an offset in um from its left edge. The core's blocks join their trunks end to end, so each is rated at the
# whole array's current, which the lowest one takes to the rail.
def diffusion(index, length, shift=0.0):
    """Offset of a diffusion of a row, or of a gate half an index past it."""
    return snap(0.15 + index * finger_pitch(length) + shift)


SPLIT = 0.5  # two trunks on one drain bus
TRUNKS = {
    "core": [("src", 1.0, [(0, diffusion(1, 4)), (0, diffusion(9, 4)), (2, diffusion(1, 4)), (2, diffusion(9, 4))],
              0.016),
             ("vp", 0.6, [(0, diffusion(5, 4)), (2, diffusion(5, 4))], 0.016),
             ("vn", 0.6, [(0, diffusion(3.5, 4)), (1, diffusion(6, 4, -SPLIT)), (1, diffusion(8, 4, SPLIT)),
                          (2, diffusion(6.5, 4))], 0.015),
             ("vss", 0.6, [(1, diffusion(1, 4)), (1, diffusion(7, 4)), (1, diffusion(13, 4))], 0.09),
             ("vpre", 0.6, [(1, diffusion(2, 4)), (1, diffusion(12, 4))], 0.03),
             ("vota", 0.6, [(1, diffusion(4, 4, -SPLIT)), (1, diffusion(10, 4, SPLIT))], 0.015),
             ("vrep", 0.6, [(1, diffusion(4, 4, SPLIT)), (1, diffusion(10, 4, -SPLIT))], 0.015),
             ("vfol", 0.6, [(1, diffusion(6, 4, SPLIT)), (1, diffusion(8, 4, -SPLIT))], 0.015)],
    "startup": [("vss", 0.6, [(0, diffusion(1, 4)), (0, diffusion(5, 4))], 0.001), ("vn", 0.4, [(0, 12.4)], 0.001),
                ("st", 0.4, [(0, 13.29)], 0.001), ("vp", 0.4, [(0, 14.2)], 0.001)],
    "cascode": [("vpre", 0.6, [(0, 1.0), (1, 1.0)], 0.03), ("vota", 0.6, [(0, 2.4)], 0.015),
                ("vfol", 0.6, [(1, 2.4)], 0.015), ("ipreamp", 0.6, [(0, 5.5), (1, 5.5)], 0.03),
                ("iota", 0.6, [(0, 7.5)], 0.015), ("ifollower", 0.6, [(1, 7.5)], 0.015),
                ("rep", 0.6, [(0, 9.5)], 0.015), ("vcas", 0.6, [(0, 11.5), (1, 9.5)], 0.015),
                ("vss", 0.6, [(1, 15.0)], 0.0), ("vrep", 0.6, [(0, 22.9)], 0.015), ("ncas", 0.6, [(1, 22.9)], 0.015)],
    "stack": [("vss", 0.6, [(0, 1.0), (0, 13.0)], 0.015), ("s7", 0.6, [(0, 3.5)], 0.023),
              ("v2", 0.6, [(0, 5.9)], 0.015), ("x", 0.6, [(0, 7.6)], 0.023), ("v1", 0.6, [(0, 10.8)], 0.015)],
    "mirror": [("vdd", 0.6, [(0, 1.0), (0, 16.0), (0, 23.1)], 0.06),
               ("vn", 0.6, [(0, diffusion(2, 2, -SPLIT)), (0, 10.5), (0, diffusion(8, 2, SPLIT))], 0.015),
               ("vp", 0.6, [(0, diffusion(2, 2, SPLIT)), (0, 13.6), (0, diffusion(8, 2, -SPLIT))], 0.015),
               ("v2", 0.6, [(0, 7.3)], 0.015), ("vcas", 0.6, [(0, 12.0)], 0.015)],
    "replica": [("x", 0.4, [(0, 0.6)], 0.016), ("rep", 0.4, [(0, 2.0)], 0.016)],
}

# CHANNEL TRACKS, bottom up, with their widths
TRACKS = [("vss", 2.0), ("src", 2.0), ("vn", 0.6), ("vp", 0.6), ("st", 0.6), ("vpre", 0.6), ("vota", 0.6),
          ("vfol", 0.6), ("vrep", 0.6), ("vcas", 0.6), ("ncas", 0.6), ("ipreamp", 1.0), ("rep", 0.6),
          ("x", 0.6), ("v2", 0.6), ("s7", 0.6)]
TOP_PORTS = ["iota", "ifollower", "vddo", "baseline"]

RESISTOR_SEGMENTS = {"XRref": 2, "XRcas": 2, "XRctat": 2, "XRdrop": 1, "XRfilt": 1}
DUMMIES = ["XRDref1", "XRDref2"]


def core_rows(devices):
    """The two rows of one core block: XMn2 segments at the ends, the vss group in the middle."""
    drain, gate, source, _ = devices["XMn2a"][1]
    end = fingers(gate, source, drain, 2 * N2_PAIRS)
    rows = []
    for order in (SINKS, SINKS[::-1]):
        middle = ["vss", None, "vss"]
        for name in order:
            sink_drain, sink_gate, sink_source, _ = devices[name][1]
            if (sink_gate, sink_source) != (gate, "vss"):
                raise ValueError(f"{name} must be a sink on {gate}")
            middle += [gate, sink_drain, gate, "vss"]
        rows.append([end, middle + [None, "vss"], end])
    return rows


def block_positions(rows, entries, x0=0.0):
    """Offsets of a block's trunks from its origin, from the column slots that mos_block lays out."""
    starts, _ = column_starts(rows, x0)
    return [snap(starts[column] + offset) for column, offset in entries]


def block_trunks(name, rows):
    return [(net, wire, block_positions(rows, entries), current) for net, wire, entries, current in TRUNKS[name]]


def dummy_strip(drawing, cell, width, length, x, y):
    """A resistor segment with both heads on vss, taken down to the rail on Metal1."""
    place(drawing, cell, x, y)
    low, high = resistor_heads(x, y, width, length)
    drawing.box("metal1", low[0], low[1], low[2], high[3], "vss")
    drawing.box("metal1", low[0], 0.3, low[2], low[3], "vss")
    drawing.via("metal1", "metal4", low[0], 0.3, low[2], RAIL - 0.3, "vss")
    return x + width + 1.0


def weak_pullup(drawing, x0, y0, length, drain, gate, source):
    """A single 0.3 um finger, too narrow for a row's buses: its drain leaves on a Metal1 leg down to a Metal2
    pad, its source leg reaches down to the well ring below, and its gate takes the usual bar. Returns the drain
    pad and the gate bar."""
    width = 0.3
    x1 = x0 + finger_pitch(length) + 0.30
    drawing.box("activ", x0, y0, x1, y0 + width)
    drawing.box("psd", x0 - 0.18, y0 - 0.30, x1 + 0.18, y0 + width + 0.30)
    drawing.box("poly", x0 + 0.34, y0 - 0.18, x0 + 0.34 + length, y0 + width + 0.60)
    centre = x0 + 0.34 + length / 2
    drawing.box("poly", centre - 0.15, y0 + width + 0.30, centre + 0.15, y0 + width + 0.60)
    drawing.box("cont", centre - 0.08, y0 + width + 0.37, centre + 0.08, y0 + width + 0.53)
    bar = (centre - 0.3, y0 + width + 0.25, centre + 0.3, y0 + width + 0.65)
    drawing.box("metal1", *bar)
    drawing.box("metal2", *bar, net=gate)
    drawing.cuts("via1", *bar, 0.19, 0.22, 0.05)
    for net, middle, low in ((source, x0 + 0.15, y0 - 2.1), (drain, x1 - 0.15, y0 - 1.2)):
        drawing.box("cont", middle - 0.08, y0 + 0.07, middle + 0.08, y0 + 0.23)
        drawing.box("metal1", middle - 0.11, low, middle + 0.11, y0 + width, net)
    pad = (x1 - 0.45, y0 - 1.2, x1 + 0.15, y0 - 0.6)
    drawing.box("metal1", *pad)
    drawing.box("metal2", *pad, net=drain)
    drawing.cuts("via1", *pad, 0.19, 0.22, 0.05)
    return pad, bar


def build():
    devices = read_devices(ROOT / "cells" / "bias.spice")
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    if not transistors <= set(CURRENT) <= set(devices):
        raise ValueError(f"devices without a current: {sorted(transistors - set(CURRENT))}")
    net_current = net_currents(devices, CURRENT)

    def size(name):
        parameters = devices[name][2]
        count = int(parameters.get("ng", 1))
        return snap(parameters["w"] / count), parameters["l"], count

    def device_rows(name, per_row):
        (drain, gate, source, _), (width, length, count) = devices[name][1], size(name)
        if count % per_row:
            raise ValueError(f"{name}: {count} fingers do not fill rows of {per_row}")
        return [([fingers(gate, source, drain, per_row)], width, length, {drain}) for _ in range(count // per_row)]

    # kit cells for the passives
    requests, resistors = {}, {}
    for name, segments in RESISTOR_SEGMENTS.items():
        _, nets, parameters = devices[name]
        length = snap(parameters["l"] / segments)
        cell = f"rppd_{parameters['w']:g}_{length:g}".replace(".", "p")
        requests[cell] = ["rppd", {"w": f"{parameters['w']:g}u", "l": f"{length:g}u", "b": "0"}]
        resistors[name] = (cell, parameters["w"], length, segments, nets[0], nets[1])
    for name in DUMMIES:
        if devices[name][1] != ["vss", "vss", "vss"] or devices[name][2]["l"] != resistors["XRref"][2]:
            raise ValueError(f"{name} must be a shorted strip of one of XRref's segments")
    _, nets, parameters = devices["XCfilt"]
    capacitor = f"cmim_{parameters['w']:g}".replace(".", "p")
    requests[capacitor] = ["cmim", {"w": f"{parameters['w']:g}u", "l": f"{parameters['l']:g}u"}]
    make_pcells(requests)

    drawing = Drawing("bias")
    risers, fallers, rail_taps = [], [], []
    base = RAIL + 1.6

    # LOWER BAND
    # XRref in two segments between dummy strips, beside the core
    cell, width, length = resistors["XRref"][:3]
    x = dummy_strip(drawing, cell, width, length, 1.0, base + 0.6)
    # Every ohm in series with XRref moves the reference current, so its ends rise on the whole head.
    ends, x = resistor_chain(drawing, x, base + 0.6, [resistors["XRref"]], width + 1.0)
    for net, head in ends:
        drawing.via("metal1", "metal3", *head, net)
        risers.append((net, snap((head[0] + head[2]) / 2), snap(head[2] - head[0]), head[3]))
    x = dummy_strip(drawing, cell, width, length, x, base + 0.6)

    # reference core: four blocks, trunks continued from one to the next
    drains = {"vp", "vn", "vpre", "vota", "vfol", "vrep"}
    rows = [(segments, *size("XMn1")[:2], drains) for segments in core_rows(devices)]
    trunks = block_trunks("core", rows)
    x0, y0 = x + GAP + 1.2, base + 1.2
    for index in range(CORE_BLOCKS):
        box, placed = mos_block(drawing, x0, y0, False, rows, trunks, "vss", spread=2.0)
        if index == 0:
            rail_taps += [(net, x, wire) for net, x, wire in placed if net == "vss"]
            bottom = box[1]
        y0 += box[3] - box[1]
    # The vss trunks cross the whole array, so they also tie the vss track to the rail.
    risers += [(net, x, wire, box[3]) for net, x, wire in placed]
    core_box = (box[0], bottom, box[2], box[3])

    # start-up: XMsu2 as the sinks on vn are drawn, XMsu3 above it
    rows = device_rows("XMsu2", 4) + device_rows("XMsu3", 1)
    box, placed = mos_block(drawing, core_box[2] + GAP + 1.2, base + 1.2, False, rows, block_trunks("startup", rows),
                            "vss")
    rail_taps += [(net, x, wire) for net, x, wire in placed if net == "vss"]
    risers += [(net, x, wire, box[3]) for net, x, wire in placed]
    x = box[2] + GAP

    # cascode and CTAT resistors, both ends at the top
    for name in ("XRcas", "XRctat"):
        x = chain_with_risers(drawing, x, base + 0.6, [resistors[name]], risers) + GAP - 1.0
    right = x

    # vss trunks of the lower band end on the rail
    for net, x, wire in rail_taps:
        drawing.box("metal3", x - wire / 2, 0, x + wire / 2, base + 1.0, net)
        cuts = drawing.cuts("via3", x - wire / 2, 0, x + wire / 2, RAIL, 0.19, 0.29, 0.05)
        rated(net, drawing.currents[(net, x)], cuts=cuts)

    # CHANNEL
    channel_bottom = snap(max(start for *_, start in risers) + 1.0)
    tracks, channel_top = tracks_from(channel_bottom, TRACKS, net_current)
    upper = channel_top + 0.6
    ups = []  # Metal3 from the upper band to the top edge, for the ports there

    # UPPER BAND
    # cascodes of the sinks, with XMnc, in two columns
    cascode_rows = [("XMprec", "XMprec"), ("XMotac", "XMfolc"), ("XMrnc", "XMnc")]
    rows, drawn = [], {}
    for pair in cascode_rows:
        segments = []
        for name in pair:
            drain, gate, source, _ = devices[name][1]
            segments.append(fingers(gate, source, drain, 8))
            drawn[name] = drawn.get(name, 0) + 8
        rows.append((segments, *size("XMnc")[:2], {"ipreamp", "iota", "ifollower", "rep", "vcas"}))
    if any(size(name)[2] != count for name, count in drawn.items()):
        raise ValueError("the cascode rows do not give every cascode its fingers")
    box, placed = mos_block(drawing, 1.0 + 1.2, upper + 1.2, False, rows, block_trunks("cascode", rows), "vss")
    for net, x, wire in placed:
        (ups if net in TOP_PORTS else fallers).append((net, x, wire, box[3] if net in TOP_PORTS else box[1]))
    upper_top = box[3]

    # baseline stack and the CTAT device, one column so that v1 stays inside the block
    rows = device_rows("XMst2", 8) + device_rows("XMst1", 8) + device_rows("XMctat", 4)
    box, placed = mos_block(drawing, box[2] + GAP + 1.2, upper + 1.2, False, rows, block_trunks("stack", rows), "vss")
    fallers += [(net, x, wire, box[1]) for net, x, wire in placed if net != "v1"]
    upper_top = max(upper_top, box[3])

    # PMOS MIRROR
    # XMp1 and XMp2 in the two middle rows, ABBA over BAAB, between the rows of XMps and XMpc
    (_, gate, source, _), (width, length, _) = devices["XMp1"][1], size("XMp1")
    rows = device_rows("XMps", 8)
    for order in (("XMp1", "XMp2", "XMp2", "XMp1"), ("XMp2", "XMp1", "XMp1", "XMp2")):
        sequence = [source, None, source]
        for name in order:
            sequence += [gate, devices[name][1][0], gate, source]
        rows.append(([sequence + [None, source]], width, length, {"vn", "vp"}))
    rows += device_rows("XMpc", 8)
    box, placed = mos_block(drawing, box[2] + GAP + 1.8, upper + 1.8, True, rows, block_trunks("mirror", rows), "vdd",
                            spread=2.0)
    for net, x, wire in placed:
        (ups if net == "vdd" else fallers).append((net, x, wire, box[3] if net == "vdd" else box[1]))
    upper_top = max(upper_top, box[3])

    # start-up pull-up in a vdd well of its own beside the mirror
    drain, gate, source, _ = devices["XMsu1"][1]
    width, length, _ = size("XMsu1")
    inner = (box[2] + GAP + 1.0, upper + 1.0)
    device = (inner[0] + 0.8, inner[1] + 1.6)
    pad, bar = weak_pullup(drawing, *device, length, drain, gate, source)
    inner = (*inner, device[0] + finger_pitch(length) + 0.30 + 0.8, device[1] + width + 0.65 + 0.8)
    tap_ring(drawing, *inner, source, well=True)
    for net, box_on, start in ((drain, pad, pad[1]), (gate, bar, bar[1])):
        x = snap((box_on[0] + box_on[2]) / 2)
        trunk(drawing, net, x, start, box_on[3], 0.6)
        fallers.append((net, x, 0.6, start))
    supply = snap(inner[0] + 1.5)
    drawing.via("metal1", "metal3", supply - 0.3, inner[3], supply + 0.3, inner[3] + 1.0, source)
    ups.append((source, supply, 0.6, inner[3]))
    outer_right = inner[2] + 1.0
    upper_top = max(upper_top, inner[3] + 1.0)

    # follower replica in a well on x
    rows = device_rows("XMrep", 3)
    box, placed = mos_block(drawing, outer_right + WELL_GAP + 1.8, upper + 1.8, True, rows,
                            block_trunks("replica", rows), "x")
    fallers += [(net, x, wire, box[1]) for net, x, wire in placed]
    upper_top = max(upper_top, box[3])
    x = box[2] + GAP

    # baseline drop and filter: the port end of each strip at the top, the other end falls to its track
    for name, top_net in (("XRdrop", "vddo"), ("XRfilt", "baseline")):
        cell, width, length, _, first, second = resistors[name]
        place(drawing, cell, x, upper + 0.6)
        low, high = resistor_heads(x, upper + 0.6, width, length)
        for net, head in ((top_net, high), (first if second == top_net else second, low)):
            drawing.via("metal1", "metal3", head[0], head[1], head[0] + 0.6, head[3], net)
        ups.append((top_net, snap(high[0] + 0.3), 0.6, high[1]))
        fallers.append((first if second == top_net else second, snap(low[0] + 0.3), 0.6, low[3]))
        baseline_x = snap(high[0] + 0.3)
        upper_top = max(upper_top, high[3])
        x += width + 1.0 + GAP

    # baseline filter capacitor: bottom plate down to vss, top plate over to the baseline riser above it
    lower, top_plate = cap(drawing, capacitor, x, upper, devices["XCfilt"][2]["w"])
    drawing.box("metal5", lower[2], lower[1], lower[2] + 1.0, lower[1] + 1.0, "vss")
    plate_drop = (lower[2] + 0.2, lower[1] + 1.0)  # falls on Metal5 alone, since the plate sits at the channel
    tab = (snap((top_plate[0] + top_plate[2]) / 2), snap(lower[3] + 2.0))
    top_plate_tab(drawing, top_plate, "baseline", *tab)
    drawing.box("metal4", baseline_x - 0.3, tab[1] - 0.5, tab[0] + 0.5, tab[1] + 0.5, "baseline")
    drawing.cuts("via3", baseline_x - 0.3, tab[1] - 0.5, baseline_x + 0.3, tab[1] + 0.5, 0.19, 0.29, 0.05)
    upper_top = max(upper_top, tab[1] + 1.0 + 1.64)  # TopMetal1 of the tab clear of the rail's
    right = snap(max(right, lower[2] + 2.0))

    # RISERS AND FALLERS
    for net, x, wire, start in risers:
        land_riser(drawing, net, x, wire, start, tracks[net], drawing.currents.get((net, x), net_current.get(net, 0.0)))
    for net, x, wire, start in fallers:
        share = drawing.currents.get((net, x), net_current.get(net, 0.0))
        land_faller(drawing, net, x, wire, start, tracks[net], channel_top, share, max(wire, 0.6))

    low, high = tracks["vss"]
    drawing.box("metal5", plate_drop[0], low, plate_drop[0] + 0.8, plate_drop[1], "vss")
    drawing.cuts("via4", plate_drop[0], low, plate_drop[0] + 0.8, high, 0.19, 0.29, 0.05)

    # TRACKS, RAILS AND PORTS
    rail_bottom = snap(upper_top + 1.0)
    height = snap(rail_bottom + RAIL)
    ends = {}
    for net, x, wire, _ in risers + fallers + [("vss", plate_drop[0] + 0.4, 0.8, None)]:
        first, last = ends.get(net, (x, x))
        ends[net] = (min(first, x - wire / 2 - 0.5), max(last, x + wire / 2 + 0.5))
    ends["vss"] = (0.0, ends["vss"][1])
    ends["ipreamp"] = (ends["ipreamp"][0], right)
    for net, (low, high) in tracks.items():
        first, last = ends[net]
        drawing.box("metal4", first, low, last, high, net)
    low, high = tracks["ipreamp"]
    drawing.label("metal4", "ipreamp", right - 2.0, low, right, high)

    # the vss track joins the rail at the left edge
    low, high = tracks["vss"]
    drawing.box("metal3", 0.2, 0, 0.8, high, "vss")
    drawing.cuts("via3", 0.2, 0, 0.8, RAIL, 0.19, 0.29, 0.05)
    cuts = drawing.cuts("via3", 0.2, low, 0.8, high, 0.19, 0.29, 0.05)
    rated("vss", net_current["vss"], width=0.6, cuts=cuts)

    for net, x, wire, start in ups:
        if net == "vdd":
            drawing.box("metal3", x - wire / 2, start, x + wire / 2, height, net)
            cuts = drawing.cuts("via3", x - wire / 2, rail_bottom, x + wire / 2, height, 0.19, 0.29, 0.05)
            rated(net, drawing.currents.get((net, x), net_current["vdd"]), cuts=cuts)
        else:
            drawing.box("metal3", x - 0.5, start, x + 0.5, height, net)
            drawing.label("metal3", net, x - 0.5, height - 1.0, x + 0.5, height)
    rail(drawing, "vss", 0, 0, right, RAIL)
    drawing.label("topmetal1", "vss", 1.0, 0, 3.0, RAIL)
    rail(drawing, "vdd", 0, rail_bottom, right, height)
    drawing.label("topmetal1", "vdd", right - 3.0, rail_bottom, right - 1.0, height)

    # LATCH-UP
    check_latch_up(drawing)
    return drawing


if __name__ == "__main__":
    write_gds(build().cell, "bias")
