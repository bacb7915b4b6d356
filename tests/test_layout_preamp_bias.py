import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402
import preamp_bias  # noqa: E402

SCHEMATIC = ROOT / "cells" / "preamp_bias.spice"


@pytest.fixture(scope="module")
def devices():
    return drawing.read_devices(SCHEMATIC)


@pytest.fixture(scope="module")
def layout():
    return preamp_bias.build()


def boxes(layout, layer, net=None):
    return [box for name, level, box in layout.shapes if level == layer and (net is None or name == net)]


def inside(box, outer):
    return outer[0] <= box[0] and box[2] <= outer[2] and outer[1] <= box[1] and box[3] <= outer[3]


def overlaps(box, other):
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


# CURRENT AND TRUNK TABLES
def test_every_transistor_has_a_current_and_one_place(devices):
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    assert transistors <= set(preamp_bias.CURRENT) <= set(devices)
    placed = [name for _, _, members, _ in preamp_bias.BLOCKS.values() for name in members]
    placed += [name for _, _, segments in preamp_bias.LOGIC.values() for segment in segments for name in segment]
    assert sorted(placed) == sorted(transistors)


def test_current_table_follows_the_mirrors(devices):
    current = preamp_bias.CURRENT
    # each resistor in series with a transistor carries its current
    assert current["XRSD"] == current["XMPSD"]
    assert current["XRM"] == current["XMNM"] == current["XMND"] == current["XMPM"]
    # the diodes carry what their sources feed them
    assert current["XMNB"] == current["XMPN"]
    assert current["XMNSD"] == current["XMPN2"]
    assert current["XMPLD"] == current["XMNL"]
    assert current["XMPCD"] == current["XMNC"]
    assert current["XMWC"] >= current["XMWF"] + current["XMWS"] - 1e-9
    nets = drawing.net_currents(devices, current)
    assert nets["vbn"] == pytest.approx(0.065)
    assert nets["vmc"] == pytest.approx(0.053)


def test_every_net_with_a_current_in_a_block_has_a_trunk(devices):
    for block, (_, _, members, trunks) in preamp_bias.BLOCKS.items():
        own = drawing.net_currents({name: devices[name] for name in members},
                                   {name: preamp_bias.CURRENT[name] for name in members})
        missing = {net for net, current in own.items() if current > 0} - {net for net, *_ in trunks}
        assert not missing, (block, missing)


def test_tracks_carry_their_nets():
    tracks = dict(preamp_bias.TRACKS)
    assert len(tracks) == len(preamp_bias.TRACKS)
    assert set(preamp_bias.PORTS) <= set(tracks)
    assert {"splitref", "vbp", "delay"} <= set(preamp_bias.PROBED)
    # the gate lines whose wiring noise reaches the input get the wide tracks, as in the core
    assert tracks["splitgate"] == tracks["loadbias"] == 2.0


# LATCH-UP
def test_every_n_active_is_within_reach_of_a_tie(layout):
    reach = drawing.tie_distance(layout.actives, layout.ties)
    assert reach <= drawing.TIE_REACH
    assert drawing.check_latch_up(layout) == reach
    # every NMOS block's rows are among the actives measured
    for name in ("SINK", "CASCODE", "VBN", "WATCHSINK", "LOGICSINK", "SWITCHES"):
        assert any(inside(active, layout.placed[name]) for active in layout.actives), name


# STRUCTURE
def test_pmos_gate_strips_lie_over_the_filter_well_and_the_others_over_the_substrate(devices, layout):
    well = preamp_bias.FILTER_WELL
    others = [box for name, box in layout.placed.items() if name in preamp_bias.BLOCKS]
    over_well = set()
    for name, (model, nets, _) in devices.items():
        if model != "rppd":
            continue
        strip = layout.placed[name]
        if nets[2] == "vdd":
            assert inside(strip, well), name
            over_well.add(name)
        else:
            assert not overlaps(strip, well), name
            # the PMOS blocks' wells reach 0.24 um beyond their rings
            grown = [(box[0] - 0.24, box[1] - 0.24, box[2] + 0.24, box[3] + 0.24) for box in others]
            assert not any(overlaps(strip, box) for box in grown), name
    assert over_well == {"XRFS", "XRFA", "XRFL"}


def test_references_sit_at_the_right_edge(layout):
    placed = layout.placed
    for band in ("lower", "upper"):
        def in_band(box):
            return (box[3] < preamp_bias.CHANNEL) == (band == "lower")
        references = [placed[name] for name in preamp_bias.REFERENCES if in_band(placed[name])]
        others = [box for name, box in placed.items() if name not in preamp_bias.REFERENCES and in_band(box)]
        assert references and others
        assert max(box[2] for box in references) > preamp_bias.WIDTH - 2.0
        assert min(box[0] for box in references) > max(box[2] for box in others)


def centroid(order, name):
    positions = [index for index, unit in enumerate(order) if unit == name]
    return sum(positions) / len(positions)


@pytest.mark.parametrize("order", [preamp_bias.IBIAS_UNITS, preamp_bias.VBN_UNITS])
def test_mirror_rows_are_common_centroid(order):
    middle = (len(order) - 1) / 2
    for name in set(order):
        assert centroid(order, name) == middle, name
    assert order == order[::-1]


def test_watch_pairs_are_common_centroid(layout):
    # XMWF and XMWS interleave as ABBA, so their gate bars sit symmetric about the pair's centre
    pair = layout.placed["WATCHPAIR"]
    middle = (pair[0] + pair[2]) / 2
    filtered = [box for box in boxes(layout, "metal2", "splitgate") if inside(box, pair)]
    reference = [box for box in boxes(layout, "metal2", "splitref") if inside(box, pair)]
    assert len(filtered) == 2 and len(reference) == 1
    assert sum((box[0] + box[2]) / 2 for box in filtered) / 2 == pytest.approx(middle, abs=0.01)
    assert (reference[0][0] + reference[0][2]) / 2 == pytest.approx(middle, abs=0.01)
    # XMWT's rows above and below XMWM's
    sink = layout.placed["WATCHSINK"]
    rows = sorted((active for active in layout.actives if inside(active, sink)), key=lambda active: active[1])
    assert len(rows) == 3
    centres = [(row[1] + row[3]) / 2 for row in rows]
    assert (centres[0] + centres[2]) / 2 == pytest.approx(centres[1], abs=0.01)
    assert rows[0][3] - rows[0][1] == rows[2][3] - rows[2][1] != rows[1][3] - rows[1][1]


def test_pins_touch_their_edges(layout):
    pins = []
    for polygon in layout.cell.polygons:
        if polygon.datatype == 2:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            pins.append((polygon.layer, (x0, y0, x1, y1)))
    edges = {}
    for label in layout.cell.labels:
        x, y = label.origin
        for layer, box in pins:
            if layer == label.layer and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                edges.setdefault(label.text, []).append(box)
    for net in preamp_bias.PORTS:
        right = [box for box in edges[net] if box[2] == pytest.approx(preamp_bias.WIDTH)]
        assert right, net
        assert all(box[2] - box[0] >= 1.0 and box[3] - box[1] >= 1.0 for box in right), net
    assert any(box[0] == 0.0 for box in edges["ibias"])
    assert {"splitref", "vbp", "delay", "vdd", "vss"} <= set(edges)


def test_mim_tabs_follow_the_schematic(tmp_path):
    # With XCFS on splitref in the schematic, its islands land on the splitref track, as the planted fault needs.
    text = SCHEMATIC.read_text()
    patched = text.replace("XCFS1 splitgate", "XCFS1 splitref").replace("XCFS2 splitgate", "XCFS2 splitref")
    assert patched != text
    (tmp_path / "preamp_bias.spice").write_text(patched)
    faulty = preamp_bias.build(tmp_path / "preamp_bias.spice")
    normal = preamp_bias.build()
    assert boxes(normal, "metal5", "splitgate") and not boxes(normal, "metal5", "splitref")
    assert boxes(faulty, "metal5", "splitref") and not boxes(faulty, "metal5", "splitgate")
    track = [box for box in boxes(faulty, "metal4", "splitref") if box[2] - box[0] > 50]
    assert len(track) == 1
    for island in boxes(faulty, "metal5", "splitref"):
        assert track[0][1] < (island[1] + island[3]) / 2 < track[0][3]
        assert track[0][0] < (island[0] + island[2]) / 2 < track[0][2]
