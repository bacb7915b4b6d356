import os
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402

SCRIPT = ROOT / "layout" / "wide_spacing.py"
FAULT = re.compile(r": (M\d\.[ef]) at \(([-\d.]+), ([-\d.]+)\): ([\d.]+) um over ([\d.]+) um$")
LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}


def check(*paths, environment=None):
    """Exit status and the faults found, as (rule, x, y, space, run)."""
    result = subprocess.run(["klayout", "-zz", "-rd", f"files={' '.join(str(path) for path in paths)}",
                             "-r", str(SCRIPT)], capture_output=True, text=True, env=environment, timeout=120)
    found = [FAULT.search(line) for line in result.stdout.splitlines()]
    return result.returncode, [(match[1], *map(float, match.groups()[1:])) for match in found if match], result


def gds(tmp_path, boxes, name="probe"):
    """A GDS of one top cell holding boxes (metal, x0, y0, x1, y1)."""
    cell = gdstk.Cell(name)
    for metal, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[metal]))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def lines(metal, width, gap, length, other_width=None, shift=0.0):
    """Two horizontal lines, the lower width wide, the upper other_width wide and gap above, shifted right."""
    return [(metal, 0.0, 0.0, length, width),
            (metal, shift, width + gap, shift + length, width + gap + (other_width or width))]


# KNOWN ANSWERS, all in one run of the script
def row(width):
    """A row drawn by mos_row with drains on its lower bus and sources on its upper one."""
    probe = drawing.Drawing(f"row_{width:g}".replace(".", "p"))
    drawing.mos_row(probe, 0.0, 0.0, width, 0.5, ["d", "g", "s", "g", "d", "g", "s"], {"d"}, pmos=False)
    return probe


CASES = {
    "wide_close": lines("M2", 1.0, 0.21, 5.0), "wide_at_rule": lines("M2", 1.0, 0.24, 5.0),
    "wide_below": lines("M2", 1.0, 0.23, 5.0, other_width=0.3), "wide_above": lines("M2", 0.3, 0.23, 5.0, other_width=1.0),
    "width_0p39": lines("M2", 0.39, 0.21, 5.0), "width_0p40": lines("M2", 0.40, 0.21, 5.0),
    "run_1p00": lines("M2", 1.0, 0.21, 5.0, shift=4.0), "run_1p05": lines("M2", 1.0, 0.21, 5.0, shift=3.95),
    "m1": lines("M1", 0.31, 0.21, 3.0), "m3": lines("M3", 1.0, 0.23, 3.0), "m4": lines("M4", 0.5, 0.22, 3.0),
    "m5": lines("M5", 0.5, 0.22, 3.0), "m1_narrow": lines("M1", 0.30, 0.21, 3.0),
    "m1_at_its_rule": lines("M1", 0.35, 0.23, 3.0), "very_wide": lines("M2", 10.5, 0.5, 11.0),
    "very_wide_at_rule": lines("M2", 10.5, 0.6, 11.0),
}
ROWS = (1.0, 1.2, 2.0, 2.4)


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    """Exit status of one run over every case, and each case's faults; a case with no count line fails."""
    folder = tmp_path_factory.mktemp("wide_spacing")
    paths = [gds(folder, boxes, name) for name, boxes in CASES.items()]
    for width in ROWS:
        probe = row(width)
        library = gdstk.Library()
        library.add(probe.cell)
        paths.append(folder / f"{probe.cell.name}.gds")
        library.write_gds(str(paths[-1]))
    status, _, result = check(*paths)
    faults = {}
    for line in result.stdout.splitlines():
        name = pathlib.Path(line.split(":")[0]).stem
        match = FAULT.search(line)
        if match:
            faults.setdefault(name, []).append((match[1], *map(float, match.groups()[1:])))
        else:
            assert line.endswith(f"{len(faults.get(name, []))} faults of M1.e to M5.f"), line
            faults.setdefault(name, [])
    assert set(faults) == {path.stem for path in paths}
    return status, faults


def test_a_fault_anywhere_fails_the_run(report):
    assert report[0] == 1


def test_two_wide_lines_too_close_give_one_fault_at_the_gap(report):
    assert report[1]["wide_close"] == [
        ("M2.e", pytest.approx(2.5), pytest.approx(1.105), pytest.approx(0.21), pytest.approx(5.0))]


def test_two_wide_lines_at_the_rule_pass(report):
    assert report[1]["wide_at_rule"] == []


@pytest.mark.parametrize("case, gap_centre", [("wide_below", 1.115), ("wide_above", 0.415)])
def test_one_wide_line_is_enough_in_either_order(report, case, gap_centre):
    assert [(rule, y) for rule, _, y, _, _ in report[1][case]] == [("M2.e", pytest.approx(gap_centre))]


@pytest.mark.parametrize("case, faults", [("width_0p39", 0), ("width_0p40", 1)])
def test_a_line_is_wide_above_its_rule_width(report, case, faults):
    assert len(report[1][case]) == faults


@pytest.mark.parametrize("case, faults", [("run_1p00", 0), ("run_1p05", 1)])
def test_the_space_holds_over_a_run_of_more_than_one_um(report, case, faults):
    assert len(report[1][case]) == faults
    if faults:
        assert report[1][case][0][4] == pytest.approx(1.05)


@pytest.mark.parametrize("case, rule", [("m1", "M1.e"), ("m3", "M3.e"), ("m4", "M4.e"), ("m5", "M5.e")])
def test_each_metal_has_its_own_rule(report, case, rule):
    assert [fault[0] for fault in report[1][case]] == [rule]


def test_metal1_has_its_own_width_and_space(report):
    assert report[1]["m1_narrow"] == []  # 0.30 um is not wider than M1.e's 0.3 um
    assert report[1]["m1_at_its_rule"] == []  # M1.e is 0.22 um, not Metal2's 0.24 um


def test_very_wide_lines_keep_their_larger_space(report):
    assert [(fault[0], fault[3]) for fault in report[1]["very_wide"]] == [("M2.f", pytest.approx(0.5))]
    assert report[1]["very_wide_at_rule"] == []


@pytest.mark.parametrize("width", ROWS)
def test_a_rows_two_buses_keep_the_wide_line_space(report, width):
    probe = row(width)
    buses = sorted({box[1:4:2] for net, layer, box in probe.shapes if layer == "metal2" and net in ("d", "s")})
    assert len(buses) == 2 and buses[1][0] - buses[0][1] == pytest.approx(drawing.BUS_GAP)
    assert report[1][probe.cell.name] == []


def test_every_file_is_checked_in_either_order(tmp_path):
    clean = gds(tmp_path, lines("M2", 1.0, 0.24, 5.0), name="clean")
    faulty = gds(tmp_path, lines("M3", 1.0, 0.21, 5.0), name="faulty")
    for order in ((clean, faulty), (faulty, clean)):
        status, found, _ = check(*order)
        assert status == 1
        assert [fault[0] for fault in found] == ["M3.e"]


# INPUTS IT CAN'T READ
def test_missing_file_fails(tmp_path):
    status, found, result = check(tmp_path / "none.gds")
    assert status != 0 and found == [] and "faults of" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file")
    status, _, result = check(path)
    assert status != 0 and "faults of" not in result.stdout


def test_file_with_two_top_cells_fails(tmp_path):
    library = gdstk.Library()
    for name in ("a", "b"):
        library.add(gdstk.Cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=10)))
    library.write_gds(str(tmp_path / "two.gds"))
    status, _, result = check(tmp_path / "two.gds")
    assert status != 0 and "faults of" not in result.stdout


def test_no_file_given_fails():
    result = subprocess.run(["klayout", "-zz", "-rd", "files=", "-r", str(SCRIPT)], capture_output=True, timeout=120)
    assert result.returncode != 0


def test_kit_without_its_rule_values_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    status, _, result = check(gds(tmp_path, lines("M2", 1.0, 0.24, 5.0)), environment=environment)
    assert status != 0 and "faults of" not in result.stdout
