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
    assert sorted(results.drawn_cells("galpeak")) == sorted(results.library_cells("galpeak"))
    assert results.drawn_cells("preamp") == ["preamp"]
    assert results.plain_cells("galpeak_rc") == ["shaper_network"]
    assert results.plain_cells("galpeak") == []


def test_a_channel_run_with_every_leaf_drawn_says_so():
    leaves = ["bias", "preamp"]
    assert results.netlist_text("schematic", ["preamp", "bias"], leaves=leaves) == "every leaf extracted"
    assert results.netlist_text("schematic", ["preamp"], leaves=leaves) == "schematic, preamp extracted"
    assert results.netlist_text("configured", ["preamp", "bias"], leaves=leaves) == "every leaf extracted"
    assert (results.netlist_text("schematic", ["preamp", "bias"], True, leaves, ["bias"])
            == "every leaf extracted with wiring resistance (bias with capacitance only)")


# DATASHEET

def values_file(tmp_path, lines):
    path = tmp_path / "signoff" / "galpeak" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def datasheet_row(table, name):
    return next(cells for cells in table if cells[0] == name)


def test_sample_place():
    assert results.sample_of("slow_cold sample 8") == ("slow_cold", 8)
    assert results.sample_of("slow_cold") is None


@pytest.mark.parametrize("order", [[1, 2], [2, 1]])
def test_datasheet_row_gives_each_corner_and_the_worst_sample(tmp_path, order):
    samples = {1: "conversion_gain_mismatch,slow_cold sample 1,2.70,mV/fC,schematic",
               2: "conversion_gain_mismatch,fast_hot sample 2,3.40,mV/fC,schematic",
               3: "conversion_gain_mismatch,fast_hot sample 1,3.30,mV/fC,schematic"}
    path = values_file(tmp_path, [
        "conversion_gain,tt,2.97,mV/fC,schematic",
        "conversion_gain,slow_cold,2.68,mV/fC,schematic",
        "conversion_gain,slow_hot,2.66,mV/fC,schematic",
        "conversion_gain,fast_hot,3.22,mV/fC,schematic",
    ] + [samples[number] for number in order] + [samples[3]])
    table = results.datasheet_rows("galpeak", path)
    assert datasheet_row(table, "conversion_gain")[3:8] == ["2.97", "2.68", "2.66", "3.22", ""]
    mismatch = datasheet_row(table, "conversion_gain_mismatch")
    assert mismatch[3:7] == ["", "", "", ""]
    assert mismatch[7] == "3.4 (fast_hot, sample 2 of 2)"
    assert mismatch[8] == "met, every leaf extracted"


def test_datasheet_row_that_misses_and_one_not_run(tmp_path):
    path = values_file(tmp_path, ["peaking_time,tt,27.5,ns,schematic", "peaking_time,slow_cold,24,ns,schematic"])
    table = results.datasheet_rows("galpeak", path)
    assert datasheet_row(table, "peaking_time")[8].startswith("missed")
    assert datasheet_row(table, "enc")[3] == "not run"


def test_datasheet_table_is_a_list_table(tmp_path):
    path = values_file(tmp_path, ["power,tt,4.08,mW,schematic"])
    text = results.datasheet_table([path])
    assert text.startswith(".. list-table::")
    assert "   * - power\n     - <= 5\n     - mW\n     - 4.08\n" in text


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path, ["power,tt,four,mW,schematic"])
    with pytest.raises(ValueError):
        results.datasheet_rows("galpeak", path)


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        results.replace_between("no markers here", results.DATASHEET_START, results.DATASHEET_END, "table")


def test_table_between_markers_is_replaced():
    text = f"head\n{results.DATASHEET_START}\n\nold\n\n{results.DATASHEET_END}\ntail\n"
    new = results.replace_between(text, results.DATASHEET_START, results.DATASHEET_END, "new")
    assert "old" not in new and "\nnew\n" in new and new.startswith("head\n") and new.endswith("tail\n")


def test_a_figure_of_the_model_bench_says_it_comes_from_the_model():
    drawn = ["preamp"]
    model_row = {"name": "model_enc", "figure": "model.enc_e"}
    bench_row = {"name": "enc", "figure": "noise.enc_e"}
    assert results.source_text(model_row, "schematic", drawn) == "model from schematic, preamp extracted"
    assert results.source_text(bench_row, "schematic", drawn) == "schematic, preamp extracted"


# TWO VIEWS OF THE DRAWN CORE

def view_values(tmp_path, config, lines):
    path = tmp_path / "signoff" / config / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_which_configurations_extract_resistance():
    assert results.resistance_view("galpeak_rc")
    assert results.resistance_view("preamp")
    assert not results.resistance_view("galpeak")


def test_the_resistance_view_reads_its_rows_from_its_included_part():
    names = {row["name"] for row in results.rows("galpeak_rc")}
    assert {"conversion_gain", "enc", "pulse_tail", "replica_tracking"} <= names
    assert not any("samples" in row for row in results.rows("galpeak_rc"))
    assert results.corner_names("galpeak_rc") == results.corner_names("galpeak")


def test_netlist_names_the_view():
    assert results.netlist_text("schematic", ["preamp"], True) == "schematic, preamp extracted with wiring resistance"
    assert results.netlist_text("layout", ["preamp"], True) == "extracted layout with wiring resistance"


@pytest.mark.parametrize("order", [["galpeak", "galpeak_rc"], ["galpeak_rc", "galpeak"]])
def test_the_view_with_resistance_stands_beside_its_own_in_either_order(tmp_path, order):
    lines = {"galpeak": ["conversion_gain,tt,2.97,mV/fC,schematic", "conversion_gain,slow_hot,2.66,mV/fC,schematic"],
             "galpeak_rc": ["conversion_gain,tt,2.45,mV/fC,schematic",
                            "conversion_gain,slow_hot,2.25,mV/fC,schematic"]}
    paths = [view_values(tmp_path, config, lines[config]) for config in order]
    row = next(line for line in results.table(paths).splitlines() if line.startswith("| conversion_gain |"))
    assert "| 2.97 | 2.66 (slow_hot) | 2.45 | 2.25 (slow_hot) |" in row
    assert row.endswith("met, every leaf extracted; with resistance missed |")
    datasheet = results.datasheet_table(paths)
    assert "     - 2.97 / 2.45\n" in datasheet and "     - 2.66 / 2.25\n" in datasheet


def test_a_resistance_view_without_its_own_fails(tmp_path):
    path = view_values(tmp_path, "galpeak_rc", ["conversion_gain,tt,2.45,mV/fC,schematic"])
    with pytest.raises(ValueError):
        results.table([path])


def test_a_row_that_the_resistance_view_did_not_run_says_so(tmp_path):
    paths = [view_values(tmp_path, "galpeak", ["enc,tt,1900,e- rms,schematic"]),
             view_values(tmp_path, "galpeak_rc", ["conversion_gain,tt,2.9,mV/fC,schematic"])]
    row = next(line for line in results.table(paths).splitlines() if line.startswith("| enc |"))
    assert row.endswith("; with resistance not run |")
    mismatch = next(line for line in results.table(paths).splitlines()
                    if line.startswith("| conversion_gain_mismatch |"))
    assert "with resistance" not in mismatch
