import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import area  # noqa: E402
from area import AreaError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_device_area_of_a_small_hierarchy():
    totals = area.device_area(CASES / "area_top.spice")
    assert totals["sg13_lv_nmos"] == pytest.approx(2.0)
    assert totals["rppd"] == pytest.approx(10.0)
    assert totals["sg13_lv_pmos"] == pytest.approx(6.0)
    assert totals["cap_cmim"] == pytest.approx(100.0)


def test_lengths_and_their_units():
    assert area.length_um("0.5u") == pytest.approx(0.5)
    assert area.length_um("130n") == pytest.approx(0.13)
    assert area.length_um("2e-6") == pytest.approx(2.0)
    with pytest.raises(AreaError):
        area.length_um("five")


def test_garbled_length_fails():
    with pytest.raises(AreaError):
        area.device_area(CASES / "area_bad.spice")


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(AreaError):
        area.device_area(tmp_path / "channel.spice")


def test_unknown_child_cell_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a vss\nX1 a vss nowhere\n.ends top\n")
    with pytest.raises(AreaError, match="nowhere"):
        area.device_area(tmp_path / "top.spice")


def test_device_without_length_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a vss\nXM a a vss vss sg13_lv_nmos w=1u\n.ends top\n")
    with pytest.raises(AreaError):
        area.device_area(tmp_path / "top.spice")


def test_drawn_size_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(AreaError, match="make layout"):
        area.drawn_size(tmp_path / "preamp.gds")


def test_drawn_size_of_a_rectangle(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("top")
    cell.add(gdstk.rectangle((1, 2), (31, 12)))
    library.write_gds(str(tmp_path / "top.gds"))
    assert area.drawn_size(tmp_path / "top.gds") == pytest.approx((30.0, 10.0))
