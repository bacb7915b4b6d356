from drawing import (
    ROOT, Drawing, cap, make_pcells, place, rail, rated, read_devices, resistor_heads, snap, square_mims,
    top_plate_tab, write_gds,
)

# CURRENT TABLE
# Largest DC current of each resistor, mA, rounded up, from operating points of the channel at tt, slow_hot and
# fast_hot (benches/shaper_network.sp at op on the schematic); every one is largest at fast_hot, where the
# output sits 0.29 V above the summing node. The capacitors carry none.
CURRENT = {"XRPZ": 0.001, "XRPD": 0.005, **{f"XRS{k}": 0.001 for k in range(1, 5)},
           **{f"XRFB{k}": 0.006 for k in range(1, 8)}, **{f"XRINC{k}": 0.001 for k in range(1, 23)},
           **{f"XRFBC{k}": 0.001 for k in range(1, 17)}, **{f"XRPDC{k}": 0.001 for k in range(1, 36)}}

# THE ARRAY
# One row of strips, left to right. Rs (S) and Rfb (F) are interleaved about the middle of the row, with Rpz (Z)
# and the pull-down (P) beside them, and the copy units (I to replica, B to baseline, C to vss) are spread over
# both sides in one pattern, so that every ratio of the network sees the same gradients. D is a dummy on vss.
ORDER = "D" + "CICB" * 8 + "CIICI" + "ZZ" + "FSFFSFSFFSF" + "PPPP" + "ICII" + "BCIC" * 8 + "D"
# Each letter's devices in the order of the row; the copy legs start at plus on the right.
LETTERS = {
    "S": [f"XRS{k}" for k in range(1, 5)], "F": [f"XRFB{k}" for k in range(1, 8)],
    "I": [f"XRINC{k}" for k in range(1, 23)], "B": [f"XRFBC{k}" for k in range(16, 0, -1)],
    "C": [f"XRPDC{k}" for k in range(35, 0, -1)], "Z": ["XRPZ"], "P": ["XRPD"],
}
SEGMENTS = {"XRPZ": 2, "XRPD": 4}  # devices drawn as several strips joined at their ends
# Units are turned in this order, each so that a net it shares with a unit turned before lands on the same side.
TURNS = ["F", "S", "Z", "P", "I", "B", "C"]
PITCH_GAP = 1.0

# TRACKS
# Metal2 levels below and above the row, nearest first. The links of one series chain never overlap, so a chain
# keeps one level on each side; a net named here by its prefix takes every node of that chain.
BOTTOM_LEVELS = [["inc"], ["fbc"], ["pdc"], ["fb2", "fb4"], ["replica", "feedback", "sum"]]
TOP_LEVELS = [["inc"], ["fbc"], ["pdc"], ["fb1", "fb3"], ["in", "pz", "sum", "plus", "baseline"]]
# Metal4 lines of the ports above the top levels, bottom up; the left ports run to the left edge, the others to
# the right edge.
PORT_LINES = [["in", "sum"], ["replica", "plus"], ["feedback"]]
LEFT_PORTS = {"in", "replica"}
RAIL = 3.0
LEVEL = 1.0


def level_of(levels, net):
    for index, names in enumerate(levels):
        if net in names or net.rstrip("0123456789") in names:
            return index
    raise KeyError(f"{net} has no track level")


def build():
    devices = read_devices(ROOT / "cells" / "shaper_network.spice")
    drawn = {name for names in LETTERS.values() for name in names} | {"XCC", "XCFB", "XCPLUS"}
    if set(devices) != drawn:
        raise ValueError(f"devices the script does not place: {sorted(set(devices) ^ drawn)}")
    counts = {letter: ORDER.count(letter) for letter in LETTERS}
    for letter, names in LETTERS.items():
        if counts[letter] != sum(SEGMENTS.get(name, 1) for name in names):
            raise ValueError(f"{letter}: {counts[letter]} strips in the row for {len(names)} devices")
    units = {(devices[name][2]["w"], devices[name][2]["l"]) for letter in "SFIBC" for name in LETTERS[letter]}
    if len(units) != 1:
        raise ValueError(f"Rs, Rfb and the copy network must be units of one strip, not {sorted(units)}")
    unit = units.pop()

    # strips of the row, each (device, segment, width, length)
    strips, taken = [], {letter: [] for letter in LETTERS}
    for letter in ORDER:
        if letter == "D":
            strips.append(("dummy", 0, *unit))
            continue
        names = LETTERS[letter]
        done = sum(1 for _ in taken[letter])
        index, segment = 0, done
        while segment >= SEGMENTS.get(names[index], 1):
            segment -= SEGMENTS.get(names[index], 1)
            index += 1
        name = names[index]
        taken[letter].append(name)
        _, _, parameters = devices[name]
        count = SEGMENTS.get(name, 1)
        strips.append((name, segment, parameters["w"], snap(parameters["l"] / count)))

    # kit cells
    requests, cells = {}, {}
    for _, _, width, length in strips:
        cell = f"rppd_{width:g}_{length:g}".replace(".", "p")
        requests[cell] = ["rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}]
        cells[(width, length)] = cell
    capacitors = square_mims(devices, ("XCC", "XCFB", "XCPLUS"), requests)
    make_pcells(requests)

    # SIDES
    # A strip's two ends, in segment order; the inner ends of a drawn chain get names of their own.
    def ends(name, segment):
        _, nets, _ = devices[name]
        count = SEGMENTS.get(name, 1)
        nodes = [nets[0]] + [f"{name}.{k}" for k in range(1, count)] + [nets[1]]
        return nodes[segment], nodes[segment + 1]

    sides = {}  # net -> sides it has heads on, first one first
    turned = {}  # (device, segment) -> net at the bottom
    for letter in TURNS:
        for name in LETTERS[letter]:
            count = SEGMENTS.get(name, 1)
            order = range(count)
            if count > 1 and ends(name, count - 1)[1] in sides and ends(name, 0)[0] not in sides:
                order = reversed(range(count))
            for segment in order:
                first, second = ends(name, segment)
                if first in sides:
                    bottom = first if sides[first][0] == "bottom" else second
                elif second in sides:
                    bottom = second if sides[second][0] == "bottom" else first
                else:
                    bottom = first
                top = second if bottom == first else first
                turned[(name, segment)] = bottom
                for net, side in ((bottom, "bottom"), (top, "top")):
                    if side not in sides.setdefault(net, []):
                        sides[net].append(side)

    drawing = Drawing("shaper_network")
    base = snap(RAIL + 1.5 + LEVEL * len(BOTTOM_LEVELS))
    heads = {"bottom": {}, "top": {}}  # net -> head boxes
    x = 1.0
    for name, segment, width, length in strips:
        place(drawing, cells[(width, length)], x, base)
        low, high = resistor_heads(x, base, width, length)
        if name == "dummy":
            drawing.box("metal1", low[0], low[1], low[2], high[3], "vss")
            heads["bottom"].setdefault("vss", []).append(low)
        else:
            bottom = turned[(name, segment)]
            top = [net for net in ends(name, segment) if net != bottom][0] if len(set(ends(name, segment))) > 1 \
                else bottom
            heads["bottom"].setdefault(bottom, []).append(low)
            heads["top"].setdefault(top, []).append(high)
        x += width + PITCH_GAP
    row_right = x - PITCH_GAP
    row_top = max(box[3] for boxes in heads["top"].values() for box in boxes)

    # inner ends of drawn chains join their neighbour on Metal1
    for side in ("bottom", "top"):
        for net in [net for net in heads[side] if "." in net]:
            boxes = sorted(heads[side][net])
            if len(boxes) != 2:
                raise ValueError(f"{net} must join two neighbouring strips")
            drawing.box("metal1", boxes[0][0], boxes[0][1], boxes[1][2], boxes[0][3])
            del heads[side][net]

    # LEVELS
    bottom_y = {index: snap(base - LEVEL * (index + 1)) for index in range(len(BOTTOM_LEVELS))}
    top_y = {index: snap(row_top + 0.6 + LEVEL * index) for index in range(len(TOP_LEVELS))}
    tracks = {}  # (side, net) -> track box
    for side, levels, ys in (("bottom", BOTTOM_LEVELS, bottom_y), ("top", TOP_LEVELS, top_y)):
        for net, boxes in heads[side].items():
            if net == "vss":
                for head in boxes:  # straight down to the rail
                    drawing.box("metal1", head[0], 0.3, head[2], head[3], "vss")
                    drawing.via("metal1", "metal4", head[0], 0.3, head[2], RAIL - 0.3, "vss")
                continue
            y = ys[level_of(levels, net)]
            for head in boxes:
                if side == "bottom":
                    drawing.box("metal1", head[0], y, head[2], head[3], net)
                else:
                    drawing.box("metal1", head[0], head[1], head[2], y + 0.5, net)
                cuts = drawing.via("metal1", "metal2", head[0], y, head[2], y + 0.5, net)
                rated(net, max(CURRENT.values()), cuts=cuts)
            box = (min(b[0] for b in boxes) - 0.3, y, max(b[2] for b in boxes) + 0.3, y + 0.5)
            drawing.box("metal2", *box, net=net)
            tracks[(side, net)] = box

    # no two nets on one level may overlap
    for side in ("bottom", "top"):
        placed = sorted((box[1], box[0], box[2], net) for (where, net), box in tracks.items() if where == side)
        for (y, left, right, net), (other_y, other_left, other_right, other) in zip(placed, placed[1:]):
            if y == other_y and other_left < right + 0.3:
                raise ValueError(f"{net} and {other} overlap on one {side} level")

    # PORT LINES AND CAPACITORS
    port_y = {net: snap(top_y[len(TOP_LEVELS) - 1] + 1.5 + 1.6 * index)
              for index, names in enumerate(PORT_LINES) for net in names}
    mim_y = snap(max(port_y.values()) + 3.0)
    risers = {}  # what lands on each port line, by x

    def centre(box):
        return snap((box[0] + box[2]) / 2)

    # each port rises on Metal3 from its first head, and sum, which has heads on both sides, joins there too
    for net in list(port_y) + ["baseline"]:
        head = sorted(heads["top"][net])[0] if net in heads["top"] else sorted(heads["bottom"][net])[0]
        risers[net] = centre(head)
    for net in port_y:
        x = risers[net]
        low = min(box[1] for (side, name), box in tracks.items() if name == net)
        drawing.box("metal3", x - 0.3, low, x + 0.3, port_y[net] + 1.0, net)
        for side in ("bottom", "top"):
            track = tracks.get((side, net))
            if track and track[0] <= x - 0.3 and x + 0.3 <= track[2]:
                drawing.cuts("via2", x - 0.3, track[1], x + 0.3, track[3], 0.19, 0.29, 0.05)
        drawing.via("metal3", "metal4", x - 0.3, port_y[net], x + 0.3, port_y[net] + 1.0, net)

    # MIMs side by side above the port lines: Cc ends left of Rs's second unit, with Cfb beside it
    plates = {}
    second_rs = [centre(box) for box in sorted(heads["top"]["pz"])][2]
    cell, size, top, bottom = capacitors["XCC"]
    plates["XCC"] = cap(drawing, cell, snap(second_rs - 1.0 - size - 1.2), mim_y, size)
    cell, size, top, bottom = capacitors["XCFB"]
    plates["XCFB"] = cap(drawing, cell, snap(max(plates["XCC"][0][2] + 3.0, risers["sum"] + 1.0)), mim_y, size)
    cell, size, top, bottom = capacitors["XCPLUS"]
    plates["XCPLUS"] = cap(drawing, cell, snap(max(plates["XCFB"][0][2] + 3.0, row_right - size + 2.0)), mim_y, size)
    right = snap(max(row_right, plates["XCPLUS"][0][2] + 1.0) + 1.0)

    for name in ("XCC", "XCFB", "XCPLUS"):
        _, _, top, bottom = capacitors[name]
        lower, upper = plates[name]
        drawing.box("metal5", lower[2], lower[1], lower[2] + 1.0, lower[1] + 1.0, bottom)
        drawing.via("metal3", "metal5", lower[2] + 0.2, lower[1], lower[2] + 1.0, lower[1] + 1.0, bottom)
        drop = snap(lower[2] + 0.6)
        if bottom == "vss":
            drawing.box("metal3", drop - 0.3, 0, drop + 0.3, lower[1] + 1.0, bottom)
            drawing.cuts("via3", drop - 0.3, 0, drop + 0.3, RAIL, 0.19, 0.29, 0.05)
        elif bottom in port_y:
            drawing.box("metal3", drop - 0.3, port_y[bottom], drop + 0.3, lower[1] + 1.0, bottom)
            drawing.via("metal3", "metal4", drop - 0.3, port_y[bottom], drop + 0.3, port_y[bottom] + 1.0, bottom)
            risers.setdefault(f"{bottom} drop", drop)
        else:
            track = tracks[("top", bottom)]
            if not track[0] + 0.3 <= drop <= track[2] - 0.3:
                raise ValueError(f"{name}'s lower plate falls outside the {bottom} track")
            drawing.box("metal3", drop - 0.3, track[1], drop + 0.3, lower[1] + 1.0, bottom)
            drawing.cuts("via2", drop - 0.3, track[1], drop + 0.3, track[3], 0.19, 0.29, 0.05)
        tab = snap((upper[0] + upper[2]) / 2)
        top_plate_tab(drawing, upper, top, tab, port_y[top] + 0.5)
        risers.setdefault(f"{top} tab", tab)

    # the baseline pin rises past the MIMs to the top edge
    top_edge = snap(max(plate[0][3] for plate in plates.values()) + 1.5)
    x = risers["baseline"]
    track = tracks[("top", "baseline")]
    drawing.box("metal3", x - 0.5, track[1], x + 0.5, top_edge, "baseline")
    drawing.cuts("via2", x - 0.3, track[1], x + 0.3, track[3], 0.19, 0.29, 0.05)
    drawing.label("metal3", "baseline", x - 0.5, top_edge - 1.0, x + 0.5, top_edge)

    # PORT LINES, RAIL AND LABELS
    for net, y in port_y.items():
        reach = [x for key, x in risers.items() if key.split()[0] == net]
        if net in LEFT_PORTS:
            first, last = 0.0, max(reach) + 0.5
            drawing.label("metal4", net, 0.0, y, 2.0, y + 1.0)
        else:
            first, last = min(reach) - 0.5, right
            drawing.label("metal4", net, right - 2.0, y, right, y + 1.0)
        drawing.box("metal4", first, y, last, y + 1.0, net)
    pz = tracks[("top", "pz")]
    drawing.label("metal2", "pz", pz[0], pz[1], pz[0] + 1.0, pz[3])
    rail(drawing, "vss", 0, 0, right, RAIL)
    drawing.label("topmetal1", "vss", 1.0, 0, 3.0, RAIL)

    # The network has no active area, so there is no latch-up distance to check.
    return drawing


if __name__ == "__main__":
    write_gds(build().cell, "shaper_network")
