from drawing import (
    ROOT, Drawing, cap, check_latch_up, fingers, land_faller, land_riser, make_pcells, mos_block, net_currents,
    place, rail, rated, read_devices, resistor_heads, snap, top_plate_tab, tracks_from, write_gds,
)

# CURRENT TABLE
# Largest DC current of each device, mA, rounded up, from operating points of the channel at tt, slow_hot and
# fast_hot (benches/ota.sp at op on the schematic); every one is largest at fast_hot.
CURRENT = {
    "XMPB": 0.015, "XMPC": 0.016, "XMNCB": 0.016, "XRCB": 0.016, "XMPN": 0.016, "XMNB": 0.016, "XMNP": 0.018,
    "XMPCB": 0.018, "XMPT": 0.25, "XMP1": 0.13, "XMP2": 0.13, "XMN1": 0.2, "XMN2": 0.2, "XMNC1": 0.075,
    "XMNC2": 0.075, "XMPL1": 0.075, "XMPL2": 0.075, "XMPC1": 0.075, "XMPC2": 0.075,
}

# BLOCKS
# Each matched pair is drawn as four rows A, B, B, A of half its fingers, with a dummy at both ends of every row,
# so that the two devices share one centroid. The load mirror is one row ABBA ABBA on its shared source. The pair
# sits in a well of its own, tied to tail.
BLOCKS = {
    "PAIR": ["XMP1", "XMP2"],
    "MIRROR": ["XMPT", "XMPB", "XMPC", "XMPN", "XMPCB"],
    "LOAD": ["XMPL1", "XMPL2"],
    "CASCODEP": ["XMPC1", "XMPC2"],
    "SINK": ["XMN1", "XMN2"],
    "BIASN": ["XMNB", "XMNP"],
    "CASCODE": ["XMNC1", "XMNC2"],
    "BIASC": ["XMNCB"],
}
PMOS = ("PAIR", "MIRROR", "LOAD", "CASCODEP")
TIES = {"PAIR": "tail", "MIRROR": "vdd", "LOAD": "vdd", "CASCODEP": "vdd", "SINK": "vss", "BIASN": "vss",
        "CASCODE": "vss", "BIASC": "vss"}
SPREAD = {"CASCODE": 2.0}

# TRUNK TABLE
# Offsets of the vertical trunks from each block's first row, in um, with their width; a tie trunk may sit on the
# ring, left of the rows.
TRUNKS = {
    "PAIR": [("tail", 0.6, [0.6]), ("plus", 0.6, [1.6]), ("fold1", 0.6, [2.6]), ("minus", 0.6, [3.6]),
             ("fold2", 0.6, [4.6])],
    "MIRROR": [("ibias", 0.6, [1.9, 14.0]), ("vbn", 0.6, [3.3]), ("tail", 0.6, [6.5, 16.0]), ("vdd", 0.6, [9.0]),
               ("vbpc", 0.4, [10.71]), ("vbpc", 0.6, [12.1]), ("vbc", 0.6, [20.4])],
    "LOAD": [("load1", 0.6, [0.6, 4.55, 8.6]), ("load2", 0.6, [2.79, 6.31]), ("mirror", 0.6, [3.67]),
             ("vdd", 0.6, [5.43])],
    "CASCODEP": [("vdd", 0.6, [-1.3]), ("load1", 0.4, [0.5]), ("mirror", 0.4, [1.5]), ("vbpc", 0.4, [2.2]),
                 ("out", 0.4, [2.9]), ("load2", 0.4, [4.7])],
    "SINK": [("vss", 0.6, [1.0, 10.3]), ("vbn", 0.6, [2.5]), ("fold1", 0.6, [4.0]), ("fold2", 0.6, [6.0])],
    "BIASN": [("vss", 0.6, [0.8]), ("vbn", 0.4, [2.22, 3.1]), ("vbpc", 0.4, [3.9])],
    "CASCODE": [("vss", 0.6, [-0.9]), ("fold1", 0.4, [0.4]), ("mirror", 0.4, [1.3]), ("vbc", 0.4, [2.05]),
                ("out", 0.4, [2.75]), ("fold2", 0.4, [3.7])],
    "BIASC": [("vss", 0.6, [-0.9]), ("vbc", 0.4, [1.43]), ("rcb", 0.4, [2.5])],
}

# CHANNEL TRACKS, BOTTOM UP
TRACKS = [("rcb", 0.6), ("vbn", 0.6), ("fold1", 0.6), ("fold2", 0.6), ("vbc", 0.6), ("mirror", 0.6), ("out", 0.6),
          ("vbpc", 0.6), ("load1", 0.6), ("load2", 0.6), ("tail", 0.6), ("minus", 0.6), ("plus", 0.6)]
LEFT_PORTS = {"plus", "minus", "out"}
RIGHT_PORTS = {"out"}
GAP = 1.5
WELL_GAP = 3.0  # the pair's well is on tail, and two wells of different nets keep 1.8 um apart (NW.b1)
RAIL = 3.0


def block_rows(devices, name):
    """Rows of a block as mos_block takes them."""
    def mos(device):
        _, nets, parameters = devices[device]
        count = int(parameters.get("ng", 1))
        return nets, snap(parameters["w"] / count), parameters["l"], count

    def single(device):
        (drain, gate, source, _), width, length, count = mos(device)
        return ([fingers(gate, source, drain, count)], width, length, {drain})

    def matched(first, second):
        (drain, gate, source, _), width, length, count = mos(first)
        (other, other_gate, other_source, _), *size = mos(second)
        if size != [width, length, count] or count % 2:
            raise ValueError(f"{first} and {second} must match, with an even finger count")
        a = ([fingers(gate, source, drain, count // 2)], width, length, {drain})
        b = ([fingers(other_gate, other_source, other, count // 2)], width, length, {other})
        return [a, b, b, a]

    def dummies(sequence):
        return [sequence[0], None] + sequence + [None, sequence[-1]]

    if name == "PAIR":
        return matched("XMP1", "XMP2")
    if name == "MIRROR":
        # The three bias mirrors share the tail source's rows and source, each at a row end.
        (tail, gate, vdd, _), width, length, count = mos("XMPT")
        ends = {}
        for device in ("XMPB", "XMPC", "XMPN"):
            (drain, other_gate, source, _), *size = mos(device)
            if size != [width, length, 3] or (other_gate, source) != (gate, vdd):
                raise ValueError(f"{device} must be three fingers of XMPT's size on its gate and source")
            ends[device] = drain
        if count % 3:
            raise ValueError("XMPT must split into three rows")
        share = fingers(gate, vdd, tail, count // 3, False)
        first = fingers(gate, ends["XMPB"], vdd, 3, False) + share[1:] + fingers(gate, vdd, ends["XMPC"], 3, False)[1:]
        last = fingers(gate, ends["XMPN"], vdd, 3, False) + share[1:]
        rows = [([dummies(first)], width, length, {tail, *ends.values()}),
                ([dummies(share)], width, length, {tail}),
                ([dummies(last)], width, length, {tail, ends["XMPN"]})]
        return rows + [single("XMPCB")]
    if name == "LOAD":
        (load1, gate, vdd, _), width, length, count = mos("XMPL1")
        (load2, other_gate, other_source, _), *size = mos("XMPL2")
        if size != [width, length, count] or (other_gate, other_source) != (gate, vdd) or count % 2:
            raise ValueError("XMPL1 and XMPL2 must match on one gate and source, with an even finger count")
        sequence = [load1]
        for pair in range(count):
            sequence += [gate, vdd, gate, load2 if pair % 2 == 0 else load1]
        return [([dummies(sequence)], width, length, {load1, load2})]
    if name == "CASCODEP":
        return matched("XMPC1", "XMPC2")
    if name == "SINK":
        return matched("XMN1", "XMN2")
    if name == "BIASN":
        return [single("XMNB"), single("XMNP")]
    if name == "CASCODE":
        return matched("XMNC1", "XMNC2")
    if name == "BIASC":
        return [single("XMNCB")]
    raise KeyError(name)


def build():
    devices = read_devices(ROOT / "cells" / "ota.spice")
    drawn = {name for names in BLOCKS.values() for name in names} | {"XRCB", "XCCOMP"}
    if set(devices) != drawn:
        raise ValueError(f"devices the script does not place: {sorted(set(devices) ^ drawn)}")
    net_current = net_currents(devices, CURRENT)

    # kit cells for the passives
    _, (rcb, vss, _), parameters = devices["XRCB"]
    resistor = (f"rppd_{parameters['w']:g}_{parameters['l']:g}".replace(".", "p"), parameters["w"], parameters["l"])
    _, (out, bottom), parameters = devices["XCCOMP"]
    if parameters["w"] != parameters["l"]:
        raise ValueError("XCCOMP: only square MIMs are drawn")
    capacitor = (f"cmim_{parameters['w']:g}".replace(".", "p"), parameters["w"])
    make_pcells({resistor[0]: ["rppd", {"w": f"{resistor[1]:g}u", "l": f"{resistor[2]:g}u", "b": "0"}],
                 capacitor[0]: ["cmim", {"w": f"{capacitor[1]:g}u", "l": f"{capacitor[1]:g}u"}]})

    drawing = Drawing("ota")
    risers, fallers, rail_taps = [], [], []
    base = RAIL + 1.6

    def block(name, left, y0):
        """Places a block with its left ring edge at left; returns its outer box and trunks."""
        members = {device: devices[device] for device in BLOCKS[name]}
        own = net_currents(members, {device: CURRENT[device] for device in BLOCKS[name]})
        trunks = [(net, wire, offsets, own.get(net, 0.0) * len(offsets) / total)
                  for net, wire, offsets in TRUNKS[name]
                  for total in [sum(len(o) for n, _, o in TRUNKS[name] if n == net)]]
        pmos = name in PMOS
        x0 = left + (1.8 if pmos else 1.2)
        return mos_block(drawing, x0, y0, pmos, block_rows(devices, name), trunks, TIES[name], SPREAD.get(name, 0.6))

    # LOWER BAND: NMOS
    left = 1.0
    for name in ("SINK", "BIASN", "CASCODE", "BIASC"):
        box, placed = block(name, left, base + 1.2)
        risers += [(net, x, wire, box[3]) for net, x, wire in placed if net != "vss"]
        rail_taps += [(net, x, wire) for net, x, wire in placed if net == "vss"]
        left = box[2] + GAP
    lower_top = box[3]

    # fold bias resistor: its lower head on the rail, its upper head up to its track
    cell, width, length = resistor
    place(drawing, cell, left, base + 0.6)
    low, high = resistor_heads(left, base + 0.6, width, length)
    drawing.box("metal1", low[0], 0.3, low[2], low[3], vss)
    drawing.via("metal1", "metal4", low[0], 0.3, low[2], RAIL - 0.3, vss)
    cuts = drawing.via("metal1", "metal3", high[0], high[1], high[0] + 0.6, high[3], rcb)
    rated(rcb, CURRENT["XRCB"], cuts=cuts)
    risers.append((rcb, snap(high[0] + 0.3), 0.6, high[3]))
    lower_top = max(lower_top, high[3])
    left = left + width + 0.5 + GAP

    # compensation capacitor, its lower plate down to the rail
    cell, size = capacitor
    plates = cap(drawing, cell, left, base, size)
    lower = plates[0]
    drawing.box("metal5", lower[2], lower[1], lower[2] + 1.0, lower[1] + 1.0, bottom)
    drawing.via("metal3", "metal5", lower[2] + 0.2, lower[1], lower[2] + 1.0, lower[1] + 1.0, bottom)
    drop = snap(lower[2] + 0.6)
    drawing.box("metal3", drop - 0.3, 0, drop + 0.3, lower[1] + 1.0, bottom)
    drawing.cuts("via3", drop - 0.3, RAIL - 0.5, drop + 0.3, RAIL, 0.19, 0.29, 0.05)
    lower_top = max(lower_top, lower[3])
    lower_right = lower[2] + 1.0

    # every vss trunk of the band ends on the rail
    for net, x, wire in rail_taps:
        drawing.box("metal3", x - wire / 2, 0, x + wire / 2, base + 1.0, net)
        cuts = drawing.cuts("via3", x - wire / 2, 0, x + wire / 2, RAIL, 0.19, 0.29, 0.05)
        rated(net, drawing.currents.get((net, x), net_current[net]), cuts=cuts)

    # CHANNEL
    channel_bottom = max(max(top for *_, top in risers), lower_top) + 1.0
    tracks, channel_top = tracks_from(channel_bottom, TRACKS, net_current)
    upper = channel_top + 0.6

    # UPPER BAND: PMOS
    left, upper_top, supply = 1.0, upper, []
    for name in PMOS:
        box, placed = block(name, left, upper + 1.8)
        for net, x, wire in placed:
            if net == "vdd":
                supply.append((net, x, wire, box[3]))
            elif net == "ibias":
                # the gate line stays inside its block, and one of its trunks goes up to the pin
                if x == max(other for name, other, _ in placed if name == net):
                    supply.append((net, x, wire, box[3]))
            else:
                fallers.append((net, x, wire, box[1]))
        upper_top = max(upper_top, box[3])
        left = box[2] + (WELL_GAP if TIES[name] != "vdd" else GAP)
    right = snap(max(left - GAP, lower_right) + 1.0)
    rail_top = snap(upper_top + 1.0)

    # RISERS AND FALLERS
    for net, x, wire, start in risers:
        land_riser(drawing, net, x, wire, start, tracks[net], drawing.currents.get((net, x), net_current.get(net, 0.0)))
    for net, x, wire, start in supply:
        drawing.box("metal3", x - wire / 2, start, x + wire / 2, rail_top + RAIL, net)
        if net == "vdd":
            cuts = drawing.cuts("via3", x - wire / 2, rail_top, x + wire / 2, rail_top + RAIL, 0.19, 0.29, 0.05)
            rated(net, drawing.currents.get((net, x), net_current[net]), cuts=cuts)
        else:
            # the bias input's pin, under the rail at the top edge
            drawing.label("metal3", net, x - 0.5, rail_top, x + 0.5, rail_top + RAIL)
    for net, x, wire, start in fallers:
        share = drawing.currents.get((net, x), net_current.get(net, 0.0))
        # the fallers of narrow trunks stay narrow, because they come 0.7 um apart
        land_faller(drawing, net, x, wire, start, tracks[net], channel_top, share, wire)

    # compensation capacitor's top plate to the output track, clear of the fallers, with a jog on TopMetal1 where
    # the upper band leaves no room over the plate
    plate = plates[1]
    low, high = tracks[out]
    centre = (plate[0] + plate[2]) / 2
    spots = [snap(centre + step * 0.25) for step in range(-100, 101)]
    tab = min([spot for spot in spots if 1.5 <= spot <= right - 1.5 and all(
        abs(spot - other) >= 1.0 + wire / 2 + 0.4 for net, other, wire, _ in fallers if net != out)],
        key=lambda spot: abs(spot - centre))
    if not plate[0] + 1.0 <= tab <= plate[2] - 1.0:
        jog = (min(tab, centre) - 1.0, plate[3] + 1.8, max(tab, centre) + 1.0, plate[3] + 3.8)  # TM1.b from the plate
        drawing.box("topmetal1", centre - 1.0, plate[3] - 2.0, centre + 1.0, jog[3])
        drawing.box("topmetal1", *jog)
        top_plate_tab(drawing, (tab - 1.0, jog[1], tab + 1.0, jog[3]), out, tab, (low + high) / 2)
    else:
        top_plate_tab(drawing, plate, out, tab, (low + high) / 2)

    # TRACKS, RAILS AND LABELS
    ends = {}
    for net, x, wire, _ in risers + fallers:
        if net in tracks:
            first, last = ends.get(net, (x, x))
            ends[net] = (min(first, x - wire / 2 - 0.5), max(last, x + wire / 2 + 0.5))
    ends[out] = (min(ends[out][0], tab - 1.0), max(ends[out][1], tab + 1.0))
    for net, (low, high) in tracks.items():
        first, last = ends[net]
        if net in LEFT_PORTS:
            first = 0.0
        if net in RIGHT_PORTS:
            last = right
        drawing.box("metal4", first, low, last, high, net)
        if net in LEFT_PORTS:
            drawing.label("metal4", net, 0.0, low, 2.0, high)
        if net in RIGHT_PORTS:
            drawing.label("metal4", net, right - 2.0, low, right, high)
        if net not in LEFT_PORTS | RIGHT_PORTS:
            drawing.label("metal4", net, first + 0.5, low, first + 1.5, high)

    rail(drawing, "vss", 0, 0, right, RAIL)
    drawing.label("topmetal1", "vss", 1.0, 0, 3.0, RAIL)
    rail(drawing, "vdd", 0, rail_top, right, rail_top + RAIL)
    drawing.label("topmetal1", "vdd", 1.0, rail_top, 3.0, rail_top + RAIL)

    # LATCH-UP
    check_latch_up(drawing)
    return drawing


if __name__ == "__main__":
    write_gds(build().cell, "ota")
