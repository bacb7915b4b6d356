import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402

SAMPLING = 0.25 / math.sqrt(2)  # most that tie_distance adds at its default step


# WIRES AND CUTS
@pytest.mark.parametrize("current, size", [(2.0, {"width": 1.0}), (1.19, {"width": 0.6}), (0.79, {"cuts": 2}),
                                           (0.375, {"cuts": 1})])
def test_wire_or_cut_array_at_its_limit_passes(current, size):
    drawing.rated("x", current, **size)


@pytest.mark.parametrize("current, size, message", [
    (2.01, {"width": 1.0}, "um wire"), (1.21, {"width": 0.6}, "um wire"), (4.0, {"width": 1.0}, "um wire"),
    (0.81, {"cuts": 2}, "cuts"), (0.41, {"cuts": 1}, "cuts"), (0.75, {"cuts": 1}, "cuts")])
def test_wire_or_cut_array_over_its_limit_fails(current, size, message):
    with pytest.raises(ValueError, match=message):
        drawing.rated("x", current, **size)


def test_wire_and_cuts_are_both_checked():
    with pytest.raises(ValueError, match="cuts"):
        drawing.rated("vss", 0.5, width=1.0, cuts=1)
    with pytest.raises(ValueError, match="wire"):
        drawing.rated("vss", 0.5, width=0.2, cuts=2)


@pytest.mark.parametrize("current, width, cuts", [
    (0.1, None, None), (float("nan"), 1.0, None), (None, 1.0, None), (-0.1, 1.0, None),
    (0.1, 0.0, None), (0.0, None, 0), (0.1, float("nan"), None), (0.1, None, float("nan")),
])
def test_nothing_to_rate_fails(current, width, cuts):
    with pytest.raises((ValueError, TypeError)):
        drawing.rated("x", current, width=width, cuts=cuts)


# LATCH-UP DISTANCE
def test_tie_just_within_reach():
    reach = drawing.tie_distance([(0, 0, 2, 1)], [(19.8, 0, 20.4, 1)])
    assert 19.8 <= reach <= 19.8 + SAMPLING
    assert reach <= drawing.TIE_REACH


def test_tie_just_beyond_reach():
    reach = drawing.tie_distance([(0, 0, 2, 1)], [(20.05, 0, 20.65, 1)])
    assert 20.05 <= reach <= 20.05 + SAMPLING
    assert reach > drawing.TIE_REACH


def test_tie_distance_on_a_diagonal():
    reach = drawing.tie_distance([(0, 0, 1, 1)], [(12, 15, 13, 16)])
    assert math.hypot(12, 15) <= reach <= math.hypot(12, 15) + SAMPLING


def test_middle_of_a_long_row_between_two_ties_is_caught():
    ties = [(-0.6, 0, 0, 1), (40.2, 0, 40.8, 1)]
    reach = drawing.tie_distance([(0, 0, 40.2, 1)], ties)
    assert 20.1 <= reach <= 20.1 + SAMPLING
    assert reach > drawing.TIE_REACH
    assert drawing.tie_distance([(0, 0, 39.4, 1)], [(-0.6, 0, 0, 1), (39.4, 0, 40.0, 1)]) <= drawing.TIE_REACH


def test_worst_active_sets_the_distance_in_either_order():
    near, far = (0, 0, 1, 1), (0, 10, 1, 11)
    ties = [(-1, 0, 0, 1)]
    for actives in ([near, far], [far, near]):
        assert math.hypot(2, 10) <= drawing.tie_distance(actives, ties) <= math.hypot(2, 10) + SAMPLING


def test_nearest_tie_counts_in_either_order():
    for ties in ([(3, 0, 4, 1), (30, 0, 31, 1)], [(30, 0, 31, 1), (3, 0, 4, 1)]):
        assert 3.0 <= drawing.tie_distance([(0, 0, 1, 1)], ties) <= 3.0 + SAMPLING


@pytest.mark.parametrize("actives, ties", [([(0, 0, 1, 1)], []), ([], [(0, 0, 1, 1)])])
def test_latch_up_check_without_actives_or_ties_fails(actives, ties):
    with pytest.raises(ValueError):
        drawing.tie_distance(actives, ties)


# NET CURRENTS
def test_net_currents_of_a_small_circuit():
    devices = {
        "XP": ("sg13_lv_pmos", ["a", "g", "vdd", "vdd"], {}),
        "XR": ("rppd", ["vdd", "a", "vss"], {}),
        "XN": ("sg13_lv_nmos", ["a", "g", "b", "vss"], {}),
        "XM": ("sg13_lv_nmos", ["b", "g", "vss", "vss"], {}),
    }
    currents = drawing.net_currents(devices, {"XP": 1.0, "XR": 0.5, "XN": 1.5, "XM": 1.5})
    assert currents == pytest.approx({"vdd": 1.5, "a": 1.5, "b": 1.5, "vss": 1.5})


def test_net_current_is_the_larger_of_feed_and_draw():
    devices = {
        "XP": ("sg13_lv_pmos", ["a", "g", "vdd", "vdd"], {}),
        "XN": ("sg13_lv_nmos", ["a", "g", "vss", "vss"], {}),
    }
    assert drawing.net_currents(devices, {"XP": 1.0, "XN": 0.4})["a"] == pytest.approx(1.0)
    assert drawing.net_currents(devices, {"XP": 0.4, "XN": 1.0})["a"] == pytest.approx(1.0)
    assert drawing.net_currents(devices, {"XP": 0.4, "XN": 1.0})["vdd"] == pytest.approx(0.4)


def test_current_of_a_device_missing_from_the_schematic_fails():
    with pytest.raises(KeyError):
        drawing.net_currents({}, {"XM1": 1.0})


# NARROW ROWS
def test_narrow_row_of_one_device():
    drawing_ = drawing.Drawing("probe")
    end = drawing.narrow_row(drawing_, 0.0, 2.0, 0.5, 0.5, ["d", "g", "s"], {"d"}, pmos=False)
    assert end == pytest.approx(0.88 + 0.30)
    pads = {net: box for net, layer, box in drawing_.shapes if layer == "metal2"}
    assert pads["d"] == pytest.approx((-0.15, 1.2, 0.45, 1.7))  # upper level, under its diffusion
    assert pads["s"] == pytest.approx((0.73, 0.45, 1.33, 0.95))  # lower level
    assert pads["g"] == pytest.approx((0.29, 2.75, 0.89, 3.15))  # the gate bar above the active
    assert drawing_.actives == [(0.0, 2.0, pytest.approx(1.18), 2.5)]
    assert drawing.narrow_row(drawing.Drawing("probe"), 0, 0, 0.5, 0.5, ["d", "g", "s"], {"d"}, True) > 0
    assert not drawing.Drawing("probe").actives


def test_narrow_row_joins_pads_of_one_net_on_one_level():
    drawing_ = drawing.Drawing("probe")
    drawing.narrow_row(drawing_, 0.0, 0.0, 0.5, 0.5, ["a", "g", "s", "h", "a"], {"a"}, pmos=False)
    pads = [box for net, layer, box in drawing_.shapes if layer == "metal2" and net == "a"]
    assert pads == [pytest.approx((0.04, -0.8, 2.02, -0.3))]  # from the first diffusion to the last


@pytest.mark.parametrize("sequence, length", [(["d", None, "s"], 0.5), (["d", "g", "s"], 0.13)])
def test_narrow_row_without_room_for_its_pads_fails(sequence, length):
    with pytest.raises(ValueError):
        drawing.narrow_row(drawing.Drawing("probe"), 0, 0, 0.5, length, sequence, {"d"}, pmos=False)


# CHANNEL TRACKS AND COLUMNS
def test_tracks_stack_upwards_with_their_gap():
    tracks, top = drawing.tracks_from(10.0, [("a", 0.6), ("b", 2.0)], {"a": 0.5})
    assert tracks == {"a": (10.0, 10.6), "b": (11.2, 13.2)}
    assert top == pytest.approx(13.8 + 1.2)


def test_track_too_narrow_for_its_current_fails():
    with pytest.raises(ValueError, match="um wire"):
        drawing.tracks_from(0.0, [("a", 0.6)], {"a": 1.3})


def test_columns_take_the_widest_segment_and_a_tie_between():
    short, wide = ["s", "g", "d"], ["s", "g", "d", "g", "s"]
    rows = [([short, wide], 1.0, 0.5, set()), ([wide], 1.0, 0.5, set())]
    starts, slots = drawing.column_starts(rows, 2.0)
    assert slots == [pytest.approx(drawing.row_width(wide, 0.5))] * 2
    assert starts[1] - starts[0] == pytest.approx(slots[0] + 2 * drawing.TIE_GAP + 0.6)


def test_only_square_mims_are_drawn():
    devices = {"XC1": ("cap_cmim", ["a", "b"], {"w": 10.0, "l": 10.0}),
               "XC2": ("cap_cmim", ["a", "b"], {"w": 10.0, "l": 12.0})}
    requests = {}
    assert drawing.square_mims(devices, ["XC1"], requests) == {"XC1": ("cmim_10", 10.0, "a", "b")}
    assert requests == {"cmim_10": ["cmim", {"w": "10u", "l": "10u"}]}
    with pytest.raises(ValueError, match="square"):
        drawing.square_mims(devices, ["XC2"], {})
