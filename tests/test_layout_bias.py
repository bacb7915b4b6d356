import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import bias  # noqa: E402
import drawing  # noqa: E402
from trunk_tables import assert_trunks_are_their_blocks_own  # noqa: E402

# devices of each block of the drawing, as build() places them; XMsu1 is drawn alone in its own well
BLOCKS = {
    "core": ["XMn1", *bias.N2, "XMpre", "XMota", "XMfol", "XMrn"],
    "startup": ["XMsu2", "XMsu3"],
    "cascode": ["XMprec", "XMotac", "XMfolc", "XMrnc", "XMnc"],
    "stack": ["XMst2", "XMst1", "XMctat"],
    "mirror": ["XMp1", "XMp2", "XMpc", "XMps"],
    "replica": ["XMrep"],
}


@pytest.fixture(scope="module")
def devices():
    return drawing.read_devices(ROOT / "cells" / "bias.spice")


@pytest.fixture(scope="module")
def built():
    return bias.build()


def drains(sequence):
    """Drain nets of a row's diffusions with their indices, the diffusions between two real gates."""
    diffusions, gates = sequence[0::2], sequence[1::2]
    return [(index, net) for index, net in enumerate(diffusions)
            if 0 < index < len(gates) and gates[index - 1] is not None and gates[index] is not None
            and net not in ("vss", "src", "vdd")]


# CURRENT AND TRUNK TABLES
def test_every_transistor_has_a_current(devices):
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    assert transistors <= set(bias.CURRENT) <= set(devices)
    assert sorted(sum(BLOCKS.values(), ["XMsu1"])) == sorted(transistors)
    assert set(BLOCKS) == set(bias.TRUNKS)


def test_trunk_currents_are_their_blocks_own(devices):
    assert_trunks_are_their_blocks_own(devices, bias.TRUNKS, BLOCKS, bias.CURRENT)


def test_resistor_currents_are_those_of_their_devices(devices):
    current = bias.CURRENT
    # each current is rounded up to the microampere, so a sum may exceed the total rounded once
    assert current["XRref"] == pytest.approx(sum(current[name] for name in bias.N2), abs=len(bias.N2) * 0.001)
    assert current["XRcas"] == pytest.approx(current["XMnc"])
    assert current["XRctat"] == pytest.approx(current["XMctat"])
    # XRdrop feeds both, whose largest currents fall at different corners
    assert max(current["XMctat"], current["XMrep"]) <= current["XRdrop"] <= current["XMctat"] + current["XMrep"]
    nets = drawing.net_currents(devices, current)
    assert nets["x"] == pytest.approx(current["XMctat"] + current["XMrep"])
    assert nets["src"] == pytest.approx(sum(current[name] for name in bias.N2))


def test_tracks_carry_their_nets(devices):
    nets = drawing.net_currents(devices, bias.CURRENT)
    for net, width in bias.TRACKS:
        drawing.rated(net, nets.get(net, 0.0), width=width)
    assert dict(bias.TRACKS)["src"] >= 2.0  # in series with XRref


# MATCHING
def test_core_fingers_and_dummies(devices):
    counts = {}
    for row in bias.core_rows(devices):
        assert len(row) == 3
        for sequence in row:
            assert sequence[1] is None and sequence[-2] is None
            for index, net in drains(sequence):
                counts[net] = counts.get(net, 0) + 2 * bias.CORE_BLOCKS
    assert counts == {"vp": 128, "vn": 16, "vpre": 32, "vota": 16, "vfol": 16, "vrep": 16}


def test_core_shares_one_centroid(devices):
    rows = bias.core_rows(devices)
    assert rows[1][1] == rows[0][1][::-1]
    assert rows[0][0] == rows[0][2] == rows[1][0] == rows[1][2]
    for net in ("vn", "vpre", "vota", "vfol", "vrep"):
        positions = [index - (len(row[1][0::2]) - 1) / 2 for row in rows for index, name in drains(row[1])
                     if name == net]
        assert sum(positions) == pytest.approx(0.0), net
    middle = [index - (len(rows[0][1][0::2]) - 1) / 2 for index, name in drains(rows[0][1]) if name == "vn"]
    assert middle and all(position != 0 for position in middle)  # off centre in a row, centred over two


def test_sinks_on_vn_have_the_reference_finger(devices):
    reference = devices["XMn1"][2]
    for name in ("XMpre", "XMota", "XMfol", "XMrn", "XMsu2", *bias.N2):
        parameters = devices[name][2]
        assert parameters["w"] / parameters["ng"] == pytest.approx(reference["w"] / reference["ng"]), name
        assert parameters["l"] == reference["l"], name


def test_xref_between_dummy_strips(devices):
    cell_length = devices["XRref"][2]["l"] / bias.RESISTOR_SEGMENTS["XRref"]
    for name in bias.DUMMIES:
        assert devices[name][1] == ["vss", "vss", "vss"]
        assert devices[name][2]["l"] == pytest.approx(cell_length)


# DRAWING
def test_latch_up_distance(built):
    assert drawing.check_latch_up(built) <= drawing.TIE_REACH


def test_ports_touch_their_edges(built):
    (left, bottom), (right, top) = built.cell.bounding_box()
    pins = {}
    for label in built.cell.labels:
        for polygon in built.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if polygon.datatype == 2 and polygon.layer == label.layer and x0 <= label.origin[0] <= x1 \
                    and y0 <= label.origin[1] <= y1:
                pins[label.text] = (x0, y0, x1, y1)
    assert set(pins) == {"ipreamp", "iota", "ifollower", "baseline", "vdd", "vddo", "vss"}
    assert pins["ipreamp"][2] == pytest.approx(right)
    for net in bias.TOP_PORTS:
        assert pins[net][3] == pytest.approx(top), net
    for net in ("ipreamp", *bias.TOP_PORTS):
        x0, y0, x1, y1 = pins[net]
        assert min(x1 - x0, y1 - y0) >= 1.0 - 1e-9, net
