from drawing import (
    ROOT, TIE_GAP, Drawing, cap, chain_with_risers, check_latch_up, fingers, land_faller, land_riser, make_pcells,
    mim_column, mos_block, net_currents, place, rail, rated, read_devices, resistor_heads, row_width, snap,
    split_rows, square_mims, top_plate_tab, tracks_from, write_gds,
)

# CURRENT TABLE
# Largest DC current of each device, mA, rounded up, from operating points of the channel at tt, slow_hot and
# fast_hot; every one is largest at fast_hot. A MOS current flows from drain to source (NMOS) or source to drain
# (PMOS), a resistor's from its first node to its second. Devices not listed carry leakage only.
CURRENT = {
    "XM1": 3.6, "XM1R": 0.075, "XMPS": 2.9, "XRS": 2.9, "XM2": 0.71, "XM2R": 0.075, "XMPC": 0.75, "XMPL": 0.75,
    "XMPR": 0.067, "XMPRS": 0.046, "XMLS": 0.33, "XMPLS": 0.33, "XMA": 0.46, "XMAC": 0.46, "XMPA": 0.46,
    "XMNF": 0.038, "XMNFR": 0.038, "XRF1": 0.038, "XRF1R": 0.038,
}


def dummy_strip(drawing, resistor, x, y):
    """A resistor segment with both heads on vss, taken down to the rail on Metal1."""
    cell, width, length = resistor
    place(drawing, cell, x, y)
    low, high = resistor_heads(x, y, width, length)
    drawing.box("metal1", low[0], low[1], low[2], high[3], "vss")
    drawing.box("metal1", low[0], 0.3, low[2], low[3], "vss")
    drawing.via("metal1", "metal4", low[0], 0.3, low[2], RAIL - 0.3, "vss")
    return x + width + 1.0


# THE CORE
# The gates whose wiring noise reaches the input (M1, the split source, the load, the regulation amplifier's
# input) get wide tracks. The input and M1's drain take the lowest tracks, to keep M1's risers short, with only
# the input ground's track below them, which joins the output and regulation capacitors to M1's sources.
TRACKS = [("vssin", 2.0), ("in", 2.0), ("x", 2.0), ("out", 1.0), ("regulation", 1.0), ("replica", 0.6),
          ("feedback", 0.6), ("tap", 0.6), ("cascode", 1.0), ("xr", 0.6), ("replicagate", 0.6),
          ("replicafeedback", 0.6), ("shift", 2.0), ("stack", 0.6), ("vmc", 0.6), ("liftbias", 0.6),
          ("splitgate", 2.0), ("load", 1.0), ("vcp", 1.0),
          ("loadbias", 2.0), ("splitbias", 0.6), ("ibias", 0.6), ("vss", 1.0)]
RIGHT_PORTS = {"out", "regulation", "cascode", "replica", "replicagate", "replicafeedback"}
# The bias pins sit on their devices' own trunk, and their tracks run on to the left edge, where the channel's
# straps from preamp_bias land. The input's track does too, so that the channel joins it to feedback there.
BIAS_PORTS = {"ibias", "splitgate", "splitbias", "loadbias", "liftbias", "vcp", "vmc"}
LEFT_PORTS = {"feedback", "in"} | BIAS_PORTS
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
    capacitors = square_mims(devices, ("XCO", "XCR", "XCF1", "XCF2", "XCFR", "XCOR"), requests)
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
    tracks, channel_top = tracks_from(channel_bottom, TRACKS, net_current)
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
        land_riser(drawing, net, x, wire, start, tracks[net], drawing.currents.get((net, x), net_current.get(net, 0.0)))
    for net, x, wire, start in fallers:
        share = drawing.currents.get((net, x), net_current.get(net, 0.0))
        if net == "vdd":
            drawing.box("metal3", x - wire / 2, start, x + wire / 2, rail_top + RAIL, net)
            cuts = drawing.cuts("via3", x - wire / 2, rail_top, x + wire / 2, rail_top + RAIL, 0.19, 0.29, 0.05)
            rated(net, share, cuts=cuts)
            continue
        land_faller(drawing, net, x, wire, start, tracks[net], channel_top, share, max(wire, 0.6))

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
        at = edge[0] if net in LEFT_PORTS else edge[1] - 2.0 if net in RIGHT_PORTS else first + 0.5
        if net == "in" or net in BIAS_PORTS:  # the detector's pin in the middle of M1's gate risers
            at = snap((first + last) / 2 - 1.0)
        if net in LEFT_PORTS or net == "vss":
            first = edge[0]
        if net in RIGHT_PORTS:
            last = edge[1]
        drawing.box("metal4", first, low, last, high, net)
        pin = net in LEFT_PORTS | RIGHT_PORTS | BIAS_PORTS | {"in"}
        drawing.label("metal4", net, at, low, at + 2.0 if pin else at + 1.0, high)
        if net in LEFT_PORTS and at != edge[0]:  # and at the edge, where the channel's strap lands
            drawing.label("metal4", net, edge[0], low, edge[0] + 2.0, high)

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
    check_latch_up(drawing)
    return drawing


if __name__ == "__main__":
    write_gds(build().cell, "preamp")
