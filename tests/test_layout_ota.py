import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402
import ota  # noqa: E402


@pytest.fixture(scope="module")
def devices():
    return drawing.read_devices(ROOT / "cells" / "ota.spice")


@pytest.fixture(scope="module")
def built():
    return ota.build()


def labels(cell):
    return {(label.text, round(label.origin[0], 3), round(label.origin[1], 3)) for label in cell.labels}


# CURRENT AND TRUNK TABLES
def test_every_transistor_has_a_current_and_one_block(devices):
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    assert transistors <= set(ota.CURRENT) <= set(devices)
    assert sorted(sum(ota.BLOCKS.values(), [])) == sorted(transistors)
    assert set(ota.BLOCKS) == set(ota.TRUNKS) == set(ota.TIES)


def test_every_carrying_net_of_a_block_has_a_trunk(devices):
    for block, names in ota.BLOCKS.items():
        members = {name: devices[name] for name in names}
        own = drawing.net_currents(members, {name: ota.CURRENT[name] for name in names})
        missing = {net for net, current in own.items() if current > 0} - {net for net, *_ in ota.TRUNKS[block]}
        assert not missing, (block, missing)


def test_tail_source_current_feeds_the_pair(devices):
    nets = drawing.net_currents(devices, ota.CURRENT)
    assert nets["tail"] == pytest.approx(ota.CURRENT["XMP1"] + ota.CURRENT["XMP2"])
    assert ota.CURRENT["XMP1"] + ota.CURRENT["XMP2"] >= ota.CURRENT["XMPT"]
    assert nets["fold1"] == pytest.approx(ota.CURRENT["XMP1"] + ota.CURRENT["XMNC1"])


# MATCHING
@pytest.mark.parametrize("block, first, second", [("PAIR", "plus", "minus"), ("SINK", "fold1", "fold2"),
                                                  ("CASCODEP", "mirror", "out"), ("CASCODE", "mirror", "out")])
def test_matched_rows_are_a_b_b_a_with_dummies(devices, block, first, second):
    rows = ota.block_rows(devices, block)
    assert len(rows) == 4
    sequences = [segments[0] for segments, *_ in rows]
    owners = [first if first in sequence else second for sequence in sequences]
    assert owners == [first, second, second, first]
    for sequence in sequences:
        assert sequence[1] is None and sequence[-2] is None
        assert sequence[0] == sequence[2] and sequence[-1] == sequence[-3]
    assert len({len(sequence) for sequence in sequences}) == 1


def test_load_mirror_is_one_row_abba_abba(devices):
    (segments, width, length, bottom), = ota.block_rows(devices, "LOAD")
    sequence = segments[0]
    drains = [net for net in sequence[2:-2:2] if net != "vdd"]
    assert drains == ["load1", "load2", "load1", "load2", "load1"]
    assert sequence[1] is None and sequence[-2] is None
    assert set(sequence[3:-2:2]) == {"mirror"}


def test_pair_dummies_sit_on_the_tail(devices):
    for segments, *_ in ota.block_rows(devices, "PAIR"):
        assert segments[0][0] == segments[0][-1] == "tail"


# DRAWING
def test_latch_up_distance_is_within_reach(built):
    assert drawing.tie_distance(built.actives, built.ties) <= drawing.TIE_REACH


def test_pins_on_their_edges(built):
    (left, bottom), (right, top) = built.cell.bounding_box()
    found = labels(built.cell)
    for net in ("plus", "minus", "out"):
        assert any(text == net and x == pytest.approx(left + 1.0) for text, x, _ in found), net
    assert any(text == "out" and x == pytest.approx(right - 1.0) for text, x, _ in found)
    assert any(text == "ibias" and y == pytest.approx(top - 1.5) for text, _, y in found)
    assert any(text == "tail" for text, _, _ in found)
