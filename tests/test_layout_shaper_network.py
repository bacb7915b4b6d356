import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402
import shaper_network  # noqa: E402


@pytest.fixture(scope="module")
def devices():
    return drawing.read_devices(ROOT / "cells" / "shaper_network.spice")


def positions(letter):
    return [index for index, name in enumerate(shaper_network.ORDER) if name == letter]


# TABLES
def test_every_resistor_has_a_current(devices):
    resistors = {name for name, (model, _, _) in devices.items() if model == "rppd"}
    assert set(shaper_network.CURRENT) == resistors


def test_row_holds_every_unit_once(devices):
    for letter, names in shaper_network.LETTERS.items():
        strips = sum(shaper_network.SEGMENTS.get(name, 1) for name in names)
        assert shaper_network.ORDER.count(letter) == strips, letter
    assert shaper_network.ORDER[0] == shaper_network.ORDER[-1] == "D"
    sizes = {(devices[name][2]["w"], devices[name][2]["l"]) for letter in "SFIBC"
             for name in shaper_network.LETTERS[letter]}
    assert len(sizes) == 1


def test_rs_and_rfb_share_one_centroid():
    middle = (positions("S") + positions("F"))
    centre = sum(middle) / len(middle)
    assert sum(positions("S")) / 4 == pytest.approx(centre)
    assert sum(positions("F")) / 7 == pytest.approx(centre)


def test_copy_legs_spread_over_both_sides():
    centre = (len(shaper_network.ORDER) - 1) / 2
    for letter in "IBC":
        where = positions(letter)
        assert min(where) < centre - 20 and max(where) > centre + 20, letter
        assert abs(sum(where) / len(where) - centre) < 2.0, letter


def test_unit_counts_give_the_gain_ratio(devices):
    # Rfb = u + u || (2u + u || 2u) over Rs = u/4
    unit = 1.0
    inner = 1 / (1 / unit + 1 / (2 * unit))
    rfb = unit + 1 / (1 / unit + 1 / (2 * unit + inner))
    assert rfb / (unit / 4) == pytest.approx(6.909, abs=0.001)
    assert sum(1 for name in devices if name.startswith("XRFB") and not name.startswith("XRFBC")) == 7
    assert sum(1 for name in devices if name.startswith("XRS")) == 4


# DRAWING
def test_pins_and_probe_labels():
    cell = shaper_network.build().cell
    (left, bottom), (right, top) = cell.bounding_box()
    found = {(label.text, round(label.origin[0], 3), round(label.origin[1], 3)) for label in cell.labels}
    for net in ("in", "replica"):
        assert any(text == net and x == pytest.approx(left + 1.0) for text, x, _ in found), net
    for net in ("sum", "plus", "feedback"):
        assert any(text == net and x == pytest.approx(right - 1.0) for text, x, _ in found), net
    assert any(text == "baseline" and y == pytest.approx(top - 0.5) for text, _, y in found)
    assert any(text == "pz" for text, _, _ in found)


def test_wider_pole_zero_resistor_is_drawn_wider(monkeypatch, devices):
    def pz_label(table):
        monkeypatch.setattr(shaper_network, "read_devices", lambda path: table)
        cell = shaper_network.build().cell
        return [label.origin[0] for label in cell.labels if label.text == "pz"][0]

    wide = dict(devices)
    model, nets, parameters = wide["XRPZ"]
    wide["XRPZ"] = (model, nets, dict(parameters, w=1.0))
    # the first of the two strips is 0.5 um wider, which moves the second one and its pz head
    assert pz_label(wide) - pz_label(devices) == pytest.approx(0.5)
