import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402
import follower  # noqa: E402
from trunk_tables import assert_trunks_are_their_blocks_own  # noqa: E402

BLOCKS = {"source": ["XMsource", "XMdiode"], "follower": ["XMfollow"]}


@pytest.fixture(scope="module")
def devices():
    return drawing.read_devices(ROOT / "cells" / "follower.spice")


@pytest.fixture(scope="module")
def built():
    return follower.build()


# CURRENT AND TRUNK TABLES
def test_every_transistor_has_a_current(devices):
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    assert set(follower.CURRENT) == transistors
    assert sorted(sum(BLOCKS.values(), [])) == sorted(transistors)
    assert set(BLOCKS) == set(follower.TRUNKS)


def test_trunk_currents_are_their_blocks_own(devices):
    assert_trunks_are_their_blocks_own(devices, follower.TRUNKS, BLOCKS, follower.CURRENT)


def test_output_and_supply_currents(devices):
    nets = drawing.net_currents(devices, follower.CURRENT)
    assert nets["out"] == pytest.approx(0.31)
    assert nets["vddo"] == pytest.approx(0.325)
    assert nets["vsso"] == pytest.approx(0.31)
    assert nets["ibias"] == pytest.approx(0.015)


# MATCHING
def test_source_and_diode_interdigitated_with_dummies(devices):
    rows = follower.source_rows(devices)
    counts = {"out": 0, "ibias": 0}
    for sequence in rows:
        assert sequence[1] is None and sequence[-2] is None
        assert sequence[0] == sequence[2] == sequence[-1] == sequence[-3] == "vddo"
        diffusions = sequence[0::2]
        for net in diffusions:
            if net in counts:
                counts[net] += 2  # each drain diffusion is shared by two fingers
    assert counts == {"out": 126, "ibias": 6}


def test_diode_and_source_share_a_centroid(devices):
    rows = follower.source_rows(devices)
    positions = {"out": [], "ibias": []}
    for sequence in rows:
        diffusions = sequence[0::2]
        for index, net in enumerate(diffusions):
            if net in positions:
                positions[net].append(index - (len(diffusions) - 1) / 2)
    for net, values in positions.items():
        assert sum(values) / len(values) == pytest.approx(0.0), net
    for sequence in rows:
        assert sequence == sequence[::-1]


def test_follower_rows(devices):
    rows = follower.follower_rows(devices, 90)
    fingers = sum(len([gate for gate in sequence[1::2] if gate is not None]) for sequence in rows)
    assert fingers == 90
    for sequence in rows:
        assert sequence[1] is None and sequence[-2] is None
        assert sequence[0] == sequence[-1] == "out"


def test_trunks_sit_on_their_own_diffusions(devices):
    source = follower.source_rows(devices)
    for net, _, indices, _ in follower.TRUNKS["source"]:
        for index in indices:
            nets = [sequence[0::2][index] for sequence in source]
            if net == "ibias":
                assert "ibias" in nets and set(nets) <= {"ibias", "out"}
            else:
                assert set(nets) == {net}, (net, index)
    rows = follower.follower_rows(devices, 90)
    for net, _, indices, _ in follower.TRUNKS["follower"]:
        if net != "in":
            for index in indices:
                assert {sequence[0::2][index] for sequence in rows} == {net}, (net, index)


# DRAWING
def test_wells_within_reach_of_their_ties(built):
    probe = follower.well_probe(built)
    assert len(probe.actives) == 2 + follower.FOLLOWER_ROWS
    assert probe.ties
    assert drawing.check_latch_up(probe) <= drawing.TIE_REACH


def test_wells_on_different_nets_apart(built):
    wells = sorted(polygon.bounding_box() for polygon in built.cell.polygons if (polygon.layer, polygon.datatype) == (31, 0))
    assert len(wells) == 2
    assert wells[1][0][0] - wells[0][1][0] >= 1.8


def test_ports_touch_their_edges(built):
    (left, bottom), (right, top) = built.cell.bounding_box()
    pins = {}
    for label in built.cell.labels:
        for polygon in built.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if polygon.datatype == 2 and polygon.layer == label.layer and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                pins[label.text] = (x0, y0, x1, y1)
    assert set(pins) == {"in", "out", "ibias", "vddo", "vsso"}
    assert pins["in"][0] == pytest.approx(left)
    assert pins["out"][2] == pytest.approx(right)
    assert pins["ibias"][3] == pytest.approx(top)
    for net in ("in", "out", "ibias"):
        x0, y0, x1, y1 = pins[net]
        assert min(x1 - x0, y1 - y0) >= 1.0 - 1e-9, net
