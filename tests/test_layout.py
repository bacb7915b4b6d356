import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402
import preamp  # noqa: E402
from trunk_tables import assert_trunks_are_their_blocks_own  # noqa: E402

# devices of each block of the drawing, as build() places them
BLOCKS = {
    "XM1": ["XM1", "XM1R"], "XM2": ["XM2", "XM2R"], "LIFT": ["XMNF", "XMNFR"], "XMA": ["XMA", "XMAC"],
    "XMPS": ["XMPS"], "XMLS": ["XMLS"], "XMPC": ["XMPC"], "XMPL": ["XMPL", "XMPR"], "XMPA": ["XMPLS", "XMPA", "XMPRS"],
}


@pytest.fixture(scope="module")
def devices():
    return drawing.read_devices(ROOT / "cells" / "preamp.spice")


# WIRES AND CUTS
def test_cut_count_of_a_faller_on_the_load_track():
    width = dict(preamp.TRACKS)["load"]
    cuts = drawing.Drawing("probe").cuts("via4", 0, 0, 0.6, width, 0.19, 0.29, 0.05)
    assert cuts >= 2
    assert drawing.Drawing("probe").cuts("via4", 0, 0, 0.6, 0.6, 0.19, 0.29, 0.05) == 1
    drawing.rated("load", preamp.CURRENT["XMPL"], cuts=cuts)  # one faller may take the whole load current


# CURRENT AND TRUNK TABLES
def test_every_transistor_has_a_current(devices):
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    assert transistors <= set(preamp.CURRENT) <= set(devices)
    assert sorted(sum(BLOCKS.values(), [])) == sorted(transistors)
    assert set(BLOCKS) == set(preamp.TRUNKS)


def test_trunk_currents_are_their_blocks_own(devices):
    assert_trunks_are_their_blocks_own(devices, preamp.TRUNKS, BLOCKS, preamp.CURRENT)


def test_trunks_carry_no_more_than_their_net(devices):
    nets = drawing.net_currents(devices, preamp.CURRENT)
    for block, trunks in preamp.TRUNKS.items():
        for net, _, _, current in trunks:
            assert current <= nets.get(net, 0.0) + 1e-9, (block, net)


def test_doubled_load_current_reaches_the_tables(devices):
    nets = drawing.net_currents(devices, preamp.CURRENT)
    assert nets["load"] == pytest.approx(preamp.CURRENT["XMPL"])
    assert nets["x"] == pytest.approx(preamp.CURRENT["XMPS"] + preamp.CURRENT["XM2"])
    assert nets["vssin"] == pytest.approx(preamp.CURRENT["XM1"] + preamp.CURRENT["XM1R"])
    assert dict((net, current) for net, _, _, current in preamp.TRUNKS["XMPL"])["load"] >= 0.74
    assert dict((net, current) for net, _, _, current in preamp.TRUNKS["XM2"])["x"] >= 0.71
