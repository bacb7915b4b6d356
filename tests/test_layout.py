import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import preamp  # noqa: E402

# devices of each block of the drawing, as build() places them
BLOCKS = {
    "XM1": ["XM1", "XM1R"], "XM2": ["XM2", "XM2R"], "LIFT": ["XMNF", "XMNFR"], "XMA": ["XMA", "XMAC"],
    "XMPS": ["XMPS"], "XMLS": ["XMLS"], "XMPC": ["XMPC"], "XMPL": ["XMPL", "XMPR"], "XMPA": ["XMPLS", "XMPA", "XMPRS"],
}
SAMPLING = 0.25 / math.sqrt(2)  # most that tie_distance adds at its default step


@pytest.fixture(scope="module")
def devices():
    return preamp.read_devices(ROOT / "cells" / "preamp.spice")


# WIRES AND CUTS
@pytest.mark.parametrize("current, size", [(2.0, {"width": 1.0}), (1.19, {"width": 0.6}), (0.79, {"cuts": 2}),
                                           (0.375, {"cuts": 1})])
def test_wire_or_cut_array_at_its_limit_passes(current, size):
    preamp.rated("x", current, **size)


@pytest.mark.parametrize("current, size, message", [
    (2.01, {"width": 1.0}, "um wire"), (1.21, {"width": 0.6}, "um wire"), (4.0, {"width": 1.0}, "um wire"),
    (0.81, {"cuts": 2}, "cuts"), (0.41, {"cuts": 1}, "cuts"), (0.75, {"cuts": 1}, "cuts")])
def test_wire_or_cut_array_over_its_limit_fails(current, size, message):
    with pytest.raises(ValueError, match=message):
        preamp.rated("x", current, **size)


def test_wire_and_cuts_are_both_checked():
    with pytest.raises(ValueError, match="cuts"):
        preamp.rated("vss", 0.5, width=1.0, cuts=1)
    with pytest.raises(ValueError, match="wire"):
        preamp.rated("vss", 0.5, width=0.2, cuts=2)


@pytest.mark.parametrize("current, width, cuts", [
    (0.1, None, None), (float("nan"), 1.0, None), (None, 1.0, None), (-0.1, 1.0, None),
    (0.1, 0.0, None), (0.0, None, 0), (0.1, float("nan"), None), (0.1, None, float("nan")),
])
def test_nothing_to_rate_fails(current, width, cuts):
    with pytest.raises((ValueError, TypeError)):
        preamp.rated("x", current, width=width, cuts=cuts)


def test_cut_count_of_a_faller_on_the_load_track():
    width = dict(preamp.TRACKS)["load"]
    cuts = preamp.Drawing("probe").cuts("via4", 0, 0, 0.6, width, 0.19, 0.29, 0.05)
    assert cuts >= 2
    assert preamp.Drawing("probe").cuts("via4", 0, 0, 0.6, 0.6, 0.19, 0.29, 0.05) == 1
    preamp.rated("load", preamp.CURRENT["XMPL"], cuts=cuts)  # one faller may take the whole load current


# LATCH-UP DISTANCE
def test_tie_just_within_reach():
    reach = preamp.tie_distance([(0, 0, 2, 1)], [(19.8, 0, 20.4, 1)])
    assert 19.8 <= reach <= 19.8 + SAMPLING
    assert reach <= preamp.TIE_REACH


def test_tie_just_beyond_reach():
    reach = preamp.tie_distance([(0, 0, 2, 1)], [(20.05, 0, 20.65, 1)])
    assert 20.05 <= reach <= 20.05 + SAMPLING
    assert reach > preamp.TIE_REACH


def test_tie_distance_on_a_diagonal():
    reach = preamp.tie_distance([(0, 0, 1, 1)], [(12, 15, 13, 16)])
    assert math.hypot(12, 15) <= reach <= math.hypot(12, 15) + SAMPLING


def test_middle_of_a_long_row_between_two_ties_is_caught():
    ties = [(-0.6, 0, 0, 1), (40.2, 0, 40.8, 1)]
    reach = preamp.tie_distance([(0, 0, 40.2, 1)], ties)
    assert 20.1 <= reach <= 20.1 + SAMPLING
    assert reach > preamp.TIE_REACH
    assert preamp.tie_distance([(0, 0, 39.4, 1)], [(-0.6, 0, 0, 1), (39.4, 0, 40.0, 1)]) <= preamp.TIE_REACH


def test_worst_active_sets_the_distance_in_either_order():
    near, far = (0, 0, 1, 1), (0, 10, 1, 11)
    ties = [(-1, 0, 0, 1)]
    for actives in ([near, far], [far, near]):
        assert math.hypot(2, 10) <= preamp.tie_distance(actives, ties) <= math.hypot(2, 10) + SAMPLING


def test_nearest_tie_counts_in_either_order():
    for ties in ([(3, 0, 4, 1), (30, 0, 31, 1)], [(30, 0, 31, 1), (3, 0, 4, 1)]):
        assert 3.0 <= preamp.tie_distance([(0, 0, 1, 1)], ties) <= 3.0 + SAMPLING


@pytest.mark.parametrize("actives, ties", [([(0, 0, 1, 1)], []), ([], [(0, 0, 1, 1)])])
def test_latch_up_check_without_actives_or_ties_fails(actives, ties):
    with pytest.raises(ValueError):
        preamp.tie_distance(actives, ties)


# CURRENT AND TRUNK TABLES
def test_net_currents_of_a_small_circuit():
    devices = {
        "XP": ("sg13_lv_pmos", ["a", "g", "vdd", "vdd"], {}),
        "XR": ("rppd", ["vdd", "a", "vss"], {}),
        "XN": ("sg13_lv_nmos", ["a", "g", "b", "vss"], {}),
        "XM": ("sg13_lv_nmos", ["b", "g", "vss", "vss"], {}),
    }
    currents = preamp.net_currents(devices, {"XP": 1.0, "XR": 0.5, "XN": 1.5, "XM": 1.5})
    assert currents == pytest.approx({"vdd": 1.5, "a": 1.5, "b": 1.5, "vss": 1.5})


def test_net_current_is_the_larger_of_feed_and_draw():
    devices = {
        "XP": ("sg13_lv_pmos", ["a", "g", "vdd", "vdd"], {}),
        "XN": ("sg13_lv_nmos", ["a", "g", "vss", "vss"], {}),
    }
    assert preamp.net_currents(devices, {"XP": 1.0, "XN": 0.4})["a"] == pytest.approx(1.0)
    assert preamp.net_currents(devices, {"XP": 0.4, "XN": 1.0})["a"] == pytest.approx(1.0)
    assert preamp.net_currents(devices, {"XP": 0.4, "XN": 1.0})["vdd"] == pytest.approx(0.4)


def test_current_of_a_device_missing_from_the_schematic_fails():
    with pytest.raises(KeyError):
        preamp.net_currents({}, {"XM1": 1.0})


def test_every_transistor_has_a_current(devices):
    transistors = {name for name, (model, _, _) in devices.items() if model.startswith("sg13_lv")}
    assert transistors <= set(preamp.CURRENT) <= set(devices)
    assert sorted(sum(BLOCKS.values(), [])) == sorted(transistors)
    assert set(BLOCKS) == set(preamp.TRUNKS)


def test_trunk_currents_are_their_blocks_own(devices):
    for block, trunks in preamp.TRUNKS.items():
        members = {name: devices[name] for name in BLOCKS[block]}
        own = preamp.net_currents(members, {name: preamp.CURRENT[name] for name in BLOCKS[block]})
        for net, _, _, current in trunks:
            assert current == pytest.approx(own.get(net, 0.0)), (block, net)
        missing = {net for net, current in own.items() if current > 0} - {net for net, *_ in trunks}
        assert not missing, (block, missing)


def test_trunks_carry_no_more_than_their_net(devices):
    nets = preamp.net_currents(devices, preamp.CURRENT)
    for block, trunks in preamp.TRUNKS.items():
        for net, _, _, current in trunks:
            assert current <= nets.get(net, 0.0) + 1e-9, (block, net)


def test_doubled_load_current_reaches_the_tables(devices):
    nets = preamp.net_currents(devices, preamp.CURRENT)
    assert nets["load"] == pytest.approx(preamp.CURRENT["XMPL"])
    assert nets["x"] == pytest.approx(preamp.CURRENT["XMPS"] + preamp.CURRENT["XM2"])
    assert nets["vssin"] == pytest.approx(preamp.CURRENT["XM1"] + preamp.CURRENT["XM1R"])
    assert dict((net, current) for net, _, _, current in preamp.TRUNKS["XMPL"])["load"] >= 0.74
    assert dict((net, current) for net, _, _, current in preamp.TRUNKS["XM2"])["x"] >= 0.71
