import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import channel  # noqa: E402
import drawing  # noqa: E402


# SPACING CHECK
@pytest.mark.parametrize("gap, clash", [(0.1, True), (0.0, True), (-0.5, True), (0.3, False)])
def test_two_nets_on_one_layer(gap, clash):
    shapes = [("a", "metal4", (0, 0, 2, 1)), ("b", "metal4", (2 + gap, 0, 4, 1))]
    assert bool(channel.crowded(shapes)) == clash
    assert bool(channel.crowded(shapes[::-1])) == clash


def test_one_net_or_two_layers_never_clash():
    assert not channel.crowded([("a", "metal4", (0, 0, 2, 1)), ("a", "metal4", (1, 0, 3, 1))])
    assert not channel.crowded([("a", "metal4", (0, 0, 2, 1)), ("b", "metal3", (1, 0, 3, 1))])


def test_diagonal_neighbours_within_spacing_clash():
    shapes = [("a", "metal3", (0, 0, 1, 1)), ("b", "metal3", (1.1, 1.1, 2, 2))]
    assert channel.crowded(shapes)
    assert not channel.crowded([("a", "metal3", (0, 0, 1, 1)), ("b", "metal3", (1.1, 1.3, 2, 2))])


def test_topmetal_keeps_its_wider_spacing():
    assert channel.crowded([("a", "topmetal1", (0, 0, 3, 3)), ("b", "topmetal1", (4.5, 0, 7, 3))])
    assert not channel.crowded([("a", "topmetal1", (0, 0, 3, 3)), ("b", "topmetal1", (5, 0, 7, 3))])


# STRAPS ON TWO SMALL LEAVES
def small_leaf(folder, name, side, pins, width=10.0, height=12.0):
    """A leaf of one box with Metal4 pins of 1 um on one side, as the leaf scripts label them."""
    sketch = drawing.Drawing(name)
    sketch.box("metal1", 0, 0, width, height)
    for net, low in pins.items():
        x0 = width - 1.0 if side == "right" else 0.0
        sketch.label("metal4", net, x0, low, x0 + 1.0, low + 1.0)
    library = gdstk.Library()
    library.add(sketch.cell)
    library.write_gds(str(folder / f"{name}.gds"))


@pytest.fixture
def pair(tmp_path, monkeypatch):
    # a leaves at 5 and 1 um, and reaches 9 and 5.2 um on the right leaf: p's left part lies at q's right height
    small_leaf(tmp_path, "first", "right", {"p": 5.0, "q": 9.0})
    small_leaf(tmp_path, "second", "left", {"p": 1.0, "q": 5.2})
    monkeypatch.setattr(channel, "GDS", tmp_path)
    monkeypatch.setattr(channel, "ROW", ["first", "second"])
    monkeypatch.setattr(channel, "GAPS", {"second": 8.0})
    return channel.Channel()


def test_leaves_sit_in_a_row_with_their_gap(pair):
    assert pair.origin == {"first": 0.0, "second": 18.0}
    assert pair.pin("second", "q", "left") == ("metal4", (18.0, 5.2, 19.0, 6.2))


@pytest.mark.parametrize("jogs, clash", [((4.0, 2.0), True), ((2.0, 4.0), False)])
def test_strap_order_decides_a_clash(pair, jogs, clash):
    pair.strap("p", ("first", "p"), ("second", "p"), jogs[0])
    pair.strap("q", ("first", "q"), ("second", "q"), jogs[1])
    assert bool(channel.crowded(pair.drawing.shapes)) == clash


def test_strap_shapes_reach_both_pins(pair):
    pair.strap("p", ("first", "p"), ("second", "p"), 3.0)
    boxes = pair.drawing.metal_of("p", "metal4")
    assert any(box[0] <= 9.0 and box[2] >= 13.0 and box[1] == 5.0 for box in boxes)
    assert any(box[0] <= 13.0 and box[2] >= 18.0 and box[1] == 1.0 for box in boxes)
    vertical = pair.drawing.metal_of("p", "metal3")
    assert vertical == [(12.7, 1.0, 13.3, 6.0)]


def test_jog_outside_the_gap_fails(pair):
    with pytest.raises(ValueError, match="between its leaves"):
        pair.strap("p", ("first", "p"), ("second", "p"), 9.0)


def test_pin_on_another_edge_fails(pair):
    with pytest.raises(ValueError, match="0 pins p on its left edge"):
        pair.pin("first", "p", "left")
    with pytest.raises(ValueError, match="0 pins r"):
        pair.pin("first", "r", "right")


def test_missing_leaf_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "GDS", tmp_path)
    with pytest.raises(FileNotFoundError):
        channel.leaf("first")


# THE TABLES
def test_every_strap_joins_two_leaves_of_the_row_left_to_right():
    for net, left, right, offset in channel.STRAPS:
        assert channel.ROW.index(left[0]) + 1 == channel.ROW.index(right[0]), net
        assert 0 < offset < channel.GAPS[right[0]], net


def test_supply_table_covers_every_leaf_on_vdd():
    assert set(channel.VDD_LEAVES) <= set(channel.CURRENT)
    assert "follower" not in channel.VDD_LEAVES + channel.VSS_LEAVES
