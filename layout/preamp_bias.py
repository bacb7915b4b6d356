from drawing import (
    BAR_HIGH, BAR_LOW, ROOT, Drawing, check_latch_up, fingers, make_pcells, mos_block, mos_row, narrow_row,
    net_currents, place, rail, rated, read_devices, resistor_chain, snap, tap_ring, trunk, write_gds,
)

# CURRENT TABLE
# Largest DC current of each device, mA, rounded up, from operating points of the channel at tt, slow_hot and
# fast_hot after a 20 us idle run; every one is largest at fast_hot. A MOS current flows from drain to source
# (NMOS) or source to drain (PMOS), a resistor's from its first node to its second. The logic and the switches
# carry leakage only (23 nA at most), listed as 0.1 uA; the filter strips carry none.
LEAKAGE = 0.0001
CURRENT = {
    "XMPB": 0.030, "XMPN": 0.065, "XMPN2": 0.065, "XMNB": 0.065, "XMNL": 0.020, "XMPLD": 0.020, "XMNC": 0.037,
    "XMPCD": 0.037, "XMNSD": 0.065, "XMNS": 0.033, "XMPSD": 0.033, "XRSD": 0.033, "XMPM": 0.053, "XMNM": 0.053,
    "XRM": 0.053, "XMND": 0.053, "XMWC": 0.0042, "XMWF": 0.0021, "XMWS": 0.0021, "XMWM": 0.0021, "XMWT": 0.0021,
} | {name: LEAKAGE for name in ("XMDR", "XMDP", "XMDN", "XMEP", "XMEN", "XMKS", "XMKA", "XMKN", "XMKL", "XMWN",
                                "XMWP", "XMWQ", "XMWR", "XMWD")}

# FLOORPLAN
WIDTH, HEIGHT = 213.4, 140.0
RAIL = 3.0
GAP = 4.6  # between the MIMs of a row, where their top plate tabs drop to Metal4
ISLAND = 1.85  # from a MIM's edge to the centre of its tab's island, 1.64 um of TopMetal1 clear of the next
MIM_MARGIN = 1.7  # MIM to a rail, for the TopMetal1 space of the top plate
SEGMENT = 50.0  # longest resistor segment
STRIP_PITCH = 0.86  # 0.5 um strips side by side, their implant and block layers abutting

# MIM rows, right to left. The upper row's bottom plates join the vdd rail and the lower row's the vss rail;
# XCCP's plate (vdd) is bridged up to the upper row. Every MIM of a row has the row's height.
UPPER_ROW = ["XCFS1", "XCFS2", "XCFL", "XCFA"]
LOWER_ROW = ["XCFN", "XCM", "XCCP", "XCD"]

# CHANNEL
# Metal4 tracks, bottom to top, with their widths. The nets of the lower row's MIMs take the lowest tracks and
# those of the upper row the highest, so that each tab lands beside its own MIM. splitref runs under the
# upper row as well, so that a top plate drawn on it lands there too.
CHANNEL = 60.0
TRACKS = [("liftbias", 0.6), ("vcp", 1.0), ("vmc", 0.6), ("delay", 0.6), ("trip", 0.6), ("tripb", 0.6),
          ("kickb", 0.6), ("kick", 0.6), ("watchmirror", 0.6), ("vbn", 0.6), ("watch", 0.6), ("splitsink", 0.6),
          ("ibias", 0.6), ("vbp", 0.6), ("splitref", 0.6), ("splitbias", 0.6), ("loadbias", 2.0),
          ("splitgate", 2.0)]
PORTS = ["ibias", "splitgate", "splitbias", "loadbias", "liftbias", "vcp", "vmc"]
PROBED = ["splitref", "vbp", "delay", "splitsink", "kick"]

# local Metal4 straps: net, centre, width
STRAPS = [("vmd", 24.3, 0.6), ("vme", 25.5, 0.6), ("splitsource", 96.5, 0.6), ("watchtail", 96.5, 0.6)]

# MOS BLOCKS
# Origin of each block's first row, its devices, and its trunks: net, wire width, offsets from the origin. The
# references of the core's mirrors (SINK, CASCODE, IBIAS, SPLITDIODE, VBP, VCP) sit at the right edge, facing
# the core.
LOWER, UPPER = 5.0, 87.0
BLOCKS = {
    "SINK": (168.1, 38.0, ["XMNSD", "XMNS"],
             [("splitsink", 0.6, [10.0, 29.91]), ("splitref", 0.6, [21.0]), ("vss", 0.6, [2.0, 14.0])]),
    "CASCODE": (197.1, LOWER, ["XMND", "XMNM"],
                [("vme", 0.6, [4.0]), ("vmd", 0.6, [8.6]), ("vmc", 0.6, [7.05]), ("vss", 0.6, [1.0, 13.0])]),
    "VBN": (85.7, 51.35, ["XMNB", "XMNL", "XMNC"],
            [("vbn", 0.6, [12.0, 26.3]), ("vcp", 0.6, [4.91, 33.47]), ("vbp", 0.6, [19.19]),
             ("vss", 0.6, [1.0, 37.5])]),
    "WATCHSINK": (64.2, 36.7, ["XMWT", "XMWM"],
                  [("watchmirror", 0.6, [8.91]), ("watch", 0.6, [13.3]), ("vss", 0.6, [4.5])]),
    "IBIASDIODE": (207.66, UPPER, ["XMPB"], [("vdd", 0.6, [0.59]), ("ibias", 0.6, [1.47, 2.45])]),
    "IBIAS": (193.46, UPPER, ["XMPN", "XMPN2"],
              [("vbn", 0.6, [1.91, 7.19]), ("ibias", 0.6, [3.2]), ("splitsink", 0.6, [4.55]), ("vdd", 0.6, [6.0])]),
    "SPLITDIODE": (185.42, UPPER, ["XMPSD"],
                   [("splitref", 0.6, [1.47, 2.45]), ("splitsource", 0.6, [0.59]), ("vdd", 0.6, [3.8])]),
    "VBP": (174.2, UPPER, ["XMPLD"], [("vbp", 0.6, [2.6]), ("vdd", 0.6, [0.6])]),
    "CASCODESOURCE": (14.0, UPPER, ["XMPM"], [("loadbias", 0.6, [2.5]), ("vmc", 0.6, [4.5]), ("vdd", 0.6, [6.5])]),
    "WATCHPAIR": (80.4, UPPER, ["XMWF", "XMWS"],
                  [("watch", 0.6, [0.15, 9.67]), ("splitgate", 0.6, [1.34, 8.48]), ("vdd", 0.6, [2.6]),
                   ("splitref", 0.6, [3.92]), ("watchmirror", 0.6, [4.91]), ("watchtail", 0.6, [6.3])]),
    "WATCHTAIL": (72.4, UPPER, ["XMWC"], [("vbp", 0.6, [1.47]), ("watchtail", 0.6, [2.45]), ("vdd", 0.6, [0.59])]),
}
REFERENCES = ["SINK", "CASCODE", "IBIASDIODE", "IBIAS", "SPLITDIODE", "VBP", "VCP", "XRM", "XRSD"]

# common centroid orders, in pairs of fingers about a shared drain
IBIAS_UNITS = ["XMPN", "XMPN2", "XMPN2", "XMPN"]
VBN_UNITS = ["XMNC", "XMNB", "XMNB", "XMNL", "XMNB", "XMNB", "XMNC"]

# LOGIC
# The start-up and watch logic and the bypass switches, each block a row of segments in one tie ring, a segment
# being a device or two that share a source, with its left edge and the lower edge of its actives.
# LOGICSINK lies under LOGICSOURCE from the same edge, so that the inverters' trunks of one net meet in the
# channel.
LOGIC = {
    "LOGICSINK": (46.0, 54.25, [("XMDN", "XMEN"), ("XMWR",), ("XMWN",), ("XMWD",)]),
    "SWITCHES": (127.72, 54.25, [("XMKS",), ("XMKA",), ("XMKN",)]),
    "LOGICSOURCE": (46.0, UPPER, [("XMDP", "XMEP"), ("XMWQ",), ("XMWP",), ("XMDR",), ("XMKL",)]),
    "VCP": (164.18, UPPER, [("XMPCD",)]),  # a reference of the core's, in fingers too narrow for buses
}
NARROW = 0.8  # widest finger drawn as a narrow row
LIFT = 1.8  # narrow rows' actives above the others', for their pads below

# STRIPS: origin of each resistor's chain
STRIPS = {"XRFN": (137.5, 5.0), "XRD": (1.0, 4.5), "XRM": (185.1, LOWER), "XRSD": (181.7, 86.0),
          "XRFS": (104.5, 86.5), "XRFA": (104.5 + 16 * STRIP_PITCH, 86.5), "XRFL": (104.5 + 32 * STRIP_PITCH, 86.5)}
FILTER_WELL = (102.0, 85.9, 160.6, 136.9)  # n-well under XRFS, XRFA and XRFL, tied to vdd on its left side


def pcell(kind, width, length):
    name = f"{kind}_{width:g}x{length:g}".replace(".", "p")
    return name, [kind, {"w": f"{width:g}u", "l": f"{length:g}u"} | ({"b": "0"} if kind == "rppd" else {})]


def build(schematic=ROOT / "cells" / "preamp_bias.spice"):
    devices = read_devices(schematic)
    known = {name for _, _, members, _ in BLOCKS.values() for name in members}
    known |= {name for _, _, segments in LOGIC.values() for segment in segments for name in segment}
    known |= set(STRIPS) | set(UPPER_ROW) | set(LOWER_ROW)
    if set(devices) != known:
        raise ValueError(f"devices the script does not place: {sorted(set(devices) ^ known)}")
    net_current = net_currents(devices, CURRENT)
    drawing = Drawing("preamp_bias")
    drawing.placed = {}  # outer box of each block and strip, for the tests
    verticals = []  # (net, x, width, start, end) on Metal3, each ending on its track, strap or rail

    tracks, y = {}, CHANNEL
    for net, wire in TRACKS:
        rated(net, net_current.get(net, 0.0), width=wire)
        tracks[net] = (snap(y), snap(y + wire))
        y += wire + 0.6
    levels = dict(tracks)
    levels.update({net: (snap(y - wire / 2), snap(y + wire / 2)) for net, y, wire in STRAPS})
    levels["vss"], levels["vdd"] = (0.0, RAIL), (HEIGHT - RAIL, HEIGHT)

    def route(net, x, wire, start):
        low, high = levels[net]
        verticals.append((net, snap(x), wire, start, high if (low + high) / 2 > start else low))

    def mos(name):
        model, nets, parameters = devices[name]
        count = int(parameters.get("ng", 1))
        return nets[:3], snap(parameters["w"] / count), parameters["l"], count

    # KIT CELLS
    requests, strips, mims = {}, {}, {}
    for name, (model, nets, parameters) in devices.items():
        if model == "cap_cmim":
            cell, request = pcell("cmim", parameters["w"], parameters["l"])
            mims[name] = (cell, parameters["w"], parameters["l"], nets[0], nets[1])
        elif model == "rppd":
            width, length = parameters["w"], parameters["l"]
            # Both ends come out at the top of two segments or more. XRSD stays one strip of XRS's length, as
            # the split source's degeneration is.
            count = max(2 if name != "XRSD" else 1, -(-length // SEGMENT))
            while abs(snap(length / count) * count - length) > 1e-6:  # equal segments on the grid
                count += 1
            cell, request = pcell("rppd", width, snap(length / count))
            strips[name] = (cell, width, snap(length / count), int(count), nets[0], nets[1])
        else:
            continue
        requests[cell] = request
    make_pcells(requests)

    def block(name, pmos, rows, spread=0.6):
        x, y, members, trunks = BLOCKS[name]
        own = net_currents({member: devices[member] for member in members},
                           {member: CURRENT[member] for member in members})
        table = [(net, wire, offsets, own.get(net, 0.0)) for net, wire, offsets in trunks]
        box, placed = mos_block(drawing, x, y, pmos, rows, table, "vdd" if pmos else "vss", spread)
        for net, x, wire in placed:
            low, high = levels[net]
            route(net, x, wire, box[1] if (low + high) / 2 < box[1] else box[3])
        drawing.placed[name] = box
        return box

    def rows(name):
        (drain, gate, source), width, length, count = mos(name)
        return [([fingers(gate, source, drain, count)], width, length, {drain})]

    def units_row(units, supply):
        """One row of pairs of fingers about their drains, one pair for each unit, with a dummy at each end."""
        (_, gate, _), width, length, _ = mos(units[0])
        sequence = [supply]
        for unit in units:
            (drain, unit_gate, source), *size = mos(unit)
            if (unit_gate, source, *size) != (gate, supply, width, length, 2 * units.count(unit)):
                raise ValueError(f"{unit}: the units of its row no longer fit the schematic")
            sequence += [gate, drain, gate, supply]
        drains = {devices[unit][1][0] for unit in units}
        return [([[supply, None] + sequence + [None, supply]], width, length, drains)]

    # LOWER BAND
    # XMNS between the two halves of its diode, so that their centroids coincide
    (drain, gate, source), width, length, count = mos("XMNSD")
    half = [fingers(gate, source, drain, count // 2)]
    (sink_drain, _, _), sink_width, sink_length, sink_count = mos("XMNS")
    block("SINK", False, [(half, width, length, {drain}),
                          ([fingers(gate, source, sink_drain, sink_count)], sink_width, sink_length, {sink_drain}),
                          (half, width, length, {drain})])
    block("CASCODE", False, rows("XMND") + rows("XMNM"))

    # vbn mirror, common centroid
    block("VBN", False, units_row(VBN_UNITS, "vss"))

    # XMWT's two fingers above and below XMWM's pair, so that the watch mirror is common centroid
    (tail_drain, tail_gate, tail_source), tail_width, tail_length, _ = mos("XMWT")
    _, mirror_width, mirror_length, mirror_count = mos("XMWM")
    outer = ([fingers(tail_gate, tail_source, tail_drain, 1)], tail_width, tail_length, {tail_drain})
    block("WATCHSINK", False, [outer, ([fingers(tail_gate, "vss", tail_gate, mirror_count)], mirror_width,
                                       mirror_length, {tail_gate}), outer])

    # UPPER BAND
    # ibias mirror, common centroid, with its diode beside it, which keeps its wider finger
    block("IBIASDIODE", True, rows("XMPB"))
    block("IBIAS", True, units_row(IBIAS_UNITS, "vdd"))
    block("SPLITDIODE", True, rows("XMPSD"))
    block("VBP", True, rows("XMPLD"))
    block("CASCODESOURCE", True, rows("XMPM"))
    # XMWF, XMWS, XMWS, XMWF about their shared tail, common centroid. The row has no dummies, because a
    # dummy's gate on watch held watch to vdd through its channel while the supply ramped, and the watch
    # tripped at every cold start.
    (filtered, filtered_gate, tail), pair_width, pair_length, pair_count = mos("XMWF")
    (reference, reference_gate, _), *size = mos("XMWS")
    if size != [pair_width, pair_length, pair_count] or pair_count != 2:
        raise ValueError("XMWF and XMWS must be equal pairs of fingers")
    abba = [filtered, filtered_gate, tail, reference_gate, reference, reference_gate, tail, filtered_gate, filtered]
    block("WATCHPAIR", True, [([abba], pair_width, pair_length, {filtered, reference})])
    block("WATCHTAIL", True, rows("XMWC"))

    # LOGIC
    def logic(name, pmos):
        x, base, segments = LOGIC[name]
        supply = "vdd" if pmos else "vss"
        members = [member for segment in segments for member in segment]
        own = net_currents({member: devices[member] for member in members},
                           {member: CURRENT[member] for member in members})
        placed, drawn = [], []
        for segment in segments:
            (drain, gate, source), width, length, count = mos(segment[0])
            if len(segment) == 2:
                (other, other_gate, other_source), *size = mos(segment[1])
                if other_source != source or size != [width, length, count]:
                    raise ValueError(f"{segment}: a segment of two shares a source and a size")
                sequence = [drain, gate, source, other_gate, other]
            else:
                sequence = fingers(gate, source, drain, count, dummies=False)
            narrow = width < NARROW
            pitch = snap(length + 0.38)
            left = snap(x + 1.1)
            y = base + LIFT if narrow else base
            end = (narrow_row if narrow else mos_row)(drawing, left, y, width, length, sequence,
                                                      {drain, sequence[-1]} - {source}, pmos)
            if pmos:
                drawing.box("psd", left - 0.18, y - 0.30, end + 0.18, y + width + 0.30)

            # A diffusion whose bus runs on to another of its net takes its trunk 0.15 um inwards, where the bus
            # is wide enough for a via.
            diffusions = sequence[0::2]
            for index, net in enumerate(diffusions):
                shift = 0.15 * (1 if index < len(diffusions) / 2 else -1) if diffusions.count(net) > 1 else 0.0
                placed.append((net, left + 0.15 + index * pitch + shift))

            # The gate bars reach out of the segment on Metal2, the first to the left and another to the right,
            # because a trunk over a gate would meet the diffusions' trunks.
            gates = sequence[1::2]
            reaches = [(gates[0], 0, left - 1.1)]
            if gates[-1] != gates[0]:
                reaches.append((gates[-1], len(gates) - 1, end + 1.1))
            for net, index, outside in reaches:
                centre = left + 0.34 + index * pitch + length / 2
                drawing.box("metal2", min(outside, centre), y + width + BAR_LOW, max(outside, centre),
                            y + width + BAR_HIGH, net)
                placed.append((net, outside + (0.3 if outside < left else -0.3)))
            drawn.append((y, width))
            x = (end + 1.1 if len(reaches) > 1 else end) + 0.8

        gap, ring = (0.8, 1.0) if pmos else (0.6, 0.6)
        inner = (snap(LOGIC[name][0] - gap), base - gap, x - 0.8 + gap,
                 max(y + width + BAR_HIGH for y, width in drawn) + gap)
        tap_ring(drawing, *inner, supply, well=pmos)
        outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)
        landed = []
        for net, x in placed:
            rated(net, own.get(net, 0.0), width=0.3)
            landed += [(net, box) for box in trunk(drawing, net, x, outer[1], outer[3], 0.3)]
            if net == supply:
                for low in (outer[1], inner[3]):
                    drawing.via("metal1", "metal3", x - 0.15, low, x + 0.15, low + ring, net)
            low, high = levels[net]
            route(net, x, 0.3, outer[1] if (low + high) / 2 < outer[1] else outer[3])
        # a gate bar is reached through its Metal2 reach, which overlaps it
        missed = [box for net, layer, box in drawing.shapes if layer == "metal2" and net in own | {supply: 0}
                  and inner[0] <= box[0] and box[2] <= inner[2] and inner[1] <= box[1] and box[3] <= inner[3]
                  and not any(other[0] < box[2] and box[0] < other[2] and other[1] < box[3] and box[1] < other[3]
                              for name_landed, other in landed if name_landed == net)]
        if missed:
            raise ValueError(f"{name}: no trunk lands on the Metal2 at {missed[0][:2]}")
        drawing.placed[name] = outer

    logic("LOGICSINK", False)
    logic("SWITCHES", False)
    logic("LOGICSOURCE", True)
    logic("VCP", True)

    # STRIPS
    # The filter strips of the PMOS gates lie over an n-well on vdd; XRFN, XRD and the degeneration strips
    # lie over the substrate, as their bodies on vss ask.
    for name, (x, y) in STRIPS.items():
        cell, width, length, count, first, last = strips[name]
        pitch = snap(width + (STRIP_PITCH - 0.5 if width == 0.5 else 1.0))
        ends, after = resistor_chain(drawing, x, y, [(cell, width, length, count, first, last)], pitch)
        for net, head in ends:
            cuts = drawing.via("metal1", "metal3", head[0], head[1], head[0] + 0.6, head[3], net)
            rated(net, CURRENT.get(name, 0.0), width=0.6, cuts=cuts)
            route(net, head[0] + 0.3, 0.6, head[3] if head[3] > y + 1.0 else head[1])
        drawing.placed[name] = (x, y, after - pitch + width + 0.4, y + length + 1.22)

    drawing.box("nwell", *FILTER_WELL)
    left, bottom, right, top = FILTER_WELL
    tie = (left + 0.5, bottom + 0.5, left + 1.5, top - 0.5)
    drawing.box("activ", *tie)
    drawing.box("metal1", *tie, net="vdd")
    drawing.cuts("cont", *tie, 0.16, 0.20, 0.07)
    drawing.via("metal1", "metal3", tie[0], tie[3] - 1.0, tie[2], tie[3], "vdd")
    route("vdd", (tie[0] + tie[2]) / 2, 1.0, tie[3])

    # MIM ROWS
    # Each top plate takes a TopMetal1 tab to a Metal5 island in the gap on its right, and down to the track of
    # its own net, as the schematic gives it.
    islands, bridges, plates = [], [], {}
    for row, upper in ((UPPER_ROW, True), (LOWER_ROW, False)):
        x = WIDTH - GAP
        for name in row:
            cell, width, length, top, bottom = mims[name]
            y = HEIGHT - RAIL - MIM_MARGIN - length if upper else RAIL + MIM_MARGIN
            x -= width
            place(drawing, cell, x - 0.6, y - 0.6)
            plate = (x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
            island = (snap(x + width + ISLAND), snap(sum(levels[top]) / 2))
            if not plate[1] + 1.6 <= island[1] <= plate[3] - 1.6:
                raise ValueError(f"{name}: the {top} track does not pass beside its MIM")
            drawing.box("topmetal1", x + width - 2.5, island[1] - 1.0, island[0] + 1.0, island[1] + 1.0)
            drawing.box("metal5", island[0] - 1.0, island[1] - 1.0, island[0] + 1.0, island[1] + 1.0, top)
            drawing.cuts("topvia1", island[0] - 1.0, island[1] - 1.0, island[0] + 1.0, island[1] + 1.0,
                         0.42, 0.42, 0.42)
            drawing.via("metal4", "metal5", island[0] - 0.5, island[1] - 0.5, island[0] + 0.5, island[1] + 0.5, top)
            islands.append((top, island[0]))

            # bottom plates on the rail of their row, or bridged from the lower row to the upper
            if upper and bottom == "vdd":
                drawing.box("metal5", plate[0], plate[3], plate[2], HEIGHT - RAIL, bottom)
            elif not upper and bottom == "vss":
                drawing.box("metal5", plate[0], RAIL, plate[2], plate[1], bottom)
            elif bottom == "vdd":
                bridges.append((plate, bottom))
            else:
                raise ValueError(f"{name}: no way to its {bottom} plate")
            plates[name] = plate
            x -= GAP

    for plate, net in bridges:
        above = max((plates[other] for other in UPPER_ROW),
                    key=lambda other: min(other[2], plate[2]) - max(other[0], plate[0]))
        drawing.box("metal5", max(above[0], plate[0]) + 1.0, plate[3], min(above[2], plate[2]) - 1.0, above[1], net)

    rail(drawing, "vss", 0, 0, WIDTH, RAIL)
    rail(drawing, "vdd", 0, HEIGHT - RAIL, WIDTH, HEIGHT)

    # VERTICALS AND TRACKS
    ends = {}
    for net, x, wire, start, end in verticals:
        low, high = levels[net]
        drawing.box("metal3", x - wire / 2, min(start, end), x + wire / 2, max(start, end), net)
        cuts = drawing.cuts("via3", x - wire / 2, low, x + wire / 2, high, 0.19, 0.29, 0.05)
        rated(net, drawing.currents.get((net, x), net_current.get(net, 0.0)), cuts=cuts)
        first, last = ends.get(net, (x, x))
        ends[net] = (min(first, x - wire / 2 - 0.3), max(last, x + wire / 2 + 0.3))
    for net, x in islands:
        first, last = ends.get(net, (x, x))
        ends[net] = (min(first, x - 0.8), max(last, x + 0.8))
    for net, (low, high) in list(tracks.items()) + [(net, levels[net]) for net, *_ in STRAPS]:
        if net not in ends:
            continue
        first, last = ends[net]
        if net in PORTS:
            last = WIDTH
        if net == "ibias":
            first = 0.0
        drawing.box("metal4", first, low, last, high, net)
        # pins of 1 um at least, on the edge, for the straps of the assembly
        pad = (min(low, (low + high) / 2 - 0.5), max(high, (low + high) / 2 + 0.5))
        if net in PORTS:
            drawing.label("metal4", net, WIDTH - 2.0, pad[0], WIDTH, pad[1])
        if net == "ibias":
            drawing.label("metal4", net, 0.0, pad[0], 2.0, pad[1])
        if net in PROBED:
            drawing.label("metal4", net, first, low, first + 1.0, high)
    drawing.label("metal4", "vss", 0.0, 0.0, 2.0, RAIL)
    drawing.label("metal4", "vdd", 0.0, HEIGHT - RAIL, 2.0, HEIGHT)

    # LATCH-UP
    check_latch_up(drawing)
    return drawing


if __name__ == "__main__":
    write_gds(build().cell, "preamp_bias")
