import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


@pytest.mark.parametrize("values", [
    [("tt", 3.0, "schematic"), ("slow_cold", 2.6, "schematic"), ("fast_hot", 3.3, "schematic")],
    [("fast_hot", 3.3, "schematic"), ("slow_cold", 2.6, "schematic"), ("tt", 3.0, "schematic")],
])
def test_worst_is_nearest_either_limit_in_both_orders(values):
    row = {"min": 2.55, "max": 3.45}
    assert results.worst(row, values)[0] == "slow_cold"


@pytest.mark.parametrize("values", [
    [("tt", 1500.0, "schematic"), ("slow_hot", 2100.0, "schematic")],
    [("slow_hot", 2100.0, "schematic"), ("tt", 1500.0, "schematic")],
])
def test_worst_of_a_maximum(values):
    assert results.worst({"max": 2400}, values)[:2] == ("slow_hot", 2100.0)


def test_limit_text():
    assert results.limit_text({"min": 14, "max": 26}) == ">= 14 and <= 26"
    assert results.limit_text({"max": 5}) == "<= 5"


def test_config_is_read_from_the_run_folder(tmp_path):
    assert results.config_of(tmp_path / "signoff" / "preamp" / "spec" / "values.csv") == "preamp"
    assert results.config_of(tmp_path / "signoff" / "galpeak" / "spec" / "values.csv") == "galpeak"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.table([tmp_path / "signoff" / "galpeak" / "spec" / "values.csv"])


def test_a_channel_run_with_a_drawn_core_says_so():
    assert results.netlist_text("schematic", ["preamp"]) == "schematic, preamp extracted"
    assert results.netlist_text("schematic", []) == "schematic"
    assert results.netlist_text("layout", ["preamp"]) == "extracted layout"


def test_drawn_cells_of_the_configurations():
    assert results.drawn_cells("galpeak") == ["preamp"]
    assert results.drawn_cells("preamp") == ["preamp"]
