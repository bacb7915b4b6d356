import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402
from merge import MergeError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text, cell="pair"):
    """Name -> (nets, model, parameters in base units) of every transistor of one subcircuit."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("X") and any(word in merge.MOS for word in words):
            name, nets, model, parameters = merge.parse_device(line)
            found[name] = (nets, model, {key: merge.value(text) for key, text in parameters.items()
                                         if key not in ("pre_layout",)})
    return found


@pytest.fixture(scope="module")
def merged():
    return merge.merge_netlist(CASE.read_text())


# NUMBERS
@pytest.mark.parametrize("text, expected", [("1p", 1e-12), ("5.38u", 5.38e-6), ("0.28658n", 0.28658e-9),
                                            ("3.184m", 3.184e-3), ("2meg", 2e6), ("0", 0.0), ("1e-6", 1e-6)])
def test_spice_numbers(text, expected):
    assert merge.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1q", "u5", "1..2p"])
def test_garbled_number_fails(text):
    with pytest.raises(MergeError):
        merge.value(text)


# MERGING
def test_parallel_fingers_in_both_orientations_become_one_device(merged):
    found = devices(merged)
    nets, model, parameters = found["X0"]
    assert (nets, model) == (["a", "g", "b", "vss"], "sg13_lv_nmos")
    assert "X1" not in found
    assert parameters["m"] == 2
    assert parameters["w"] == pytest.approx(5e-6) and parameters["l"] == pytest.approx(0.5e-6)
    # net a: X0's drain (1p, 4u) and X1's source (4p, 10u); net b: X0's source (2p, 6u) and X1's drain (3p, 8u)
    assert parameters["ad"] == pytest.approx(2.5e-12) and parameters["pd"] == pytest.approx(7e-6)
    assert parameters["as"] == pytest.approx(2.5e-12) and parameters["ps"] == pytest.approx(7e-6)


@pytest.mark.parametrize("name, reason", [("X2", "another length"), ("X3", "another finger width"),
                                          ("X4", "another gate"), ("X6", "another model")])
def test_unlike_fingers_stay_apart(merged, name, reason):
    parameters = devices(merged)[name][2]
    assert parameters["m"] == 1, reason


def test_finger_without_source_area_is_kept_as_written(merged):
    line = next(line for line in merged.splitlines() if line.startswith("X5 "))
    assert line == "X5 a g b vss sg13_lv_nmos ad=1.5p pd=5u as=0 ps=0 w=5u l=0.5u pre_layout=0"


def test_dummy_on_one_net_keeps_its_total_area(merged):
    parameters = devices(merged)["X7"][2]
    assert parameters["m"] == 2
    total_area = (parameters["ad"] + parameters["as"]) * parameters["m"]
    total_perimeter = (parameters["pd"] + parameters["ps"]) * parameters["m"]
    assert total_area == pytest.approx(8e-12) and total_perimeter == pytest.approx(24e-6)


def test_width_and_junctions_are_kept_over_the_whole_netlist(merged):
    def totals(found):
        width, junction = {}, {}
        for nets, model, parameters in found.values():
            count = parameters.get("m", 1)
            key = (model, nets[1], nets[3], parameters["l"])
            width[key] = width.get(key, 0) + parameters["w"] * count
            for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
                if parameters["as"] > 0:
                    previous = junction.get(net, (0, 0))
                    junction[net] = (previous[0] + parameters[area] * count, previous[1] + parameters[perimeter] * count)
        return width, junction

    before, after = totals(devices(CASE.read_text())), totals(devices(merged))
    assert before[0].keys() == after[0].keys()
    for key in before[0]:
        assert after[0][key] == pytest.approx(before[0][key])
    for net in before[1]:
        assert after[1][net] == pytest.approx(before[1][net])


def test_other_lines_and_subcircuits_stay(merged):
    lines = merged.splitlines()
    assert "X9 a b vss rppd l=10u w=1u" in lines and "C0 a vss 1.5f" in lines
    assert lines.index(".ends pair") < lines.index(".subckt other x y vss")
    # each subcircuit keeps its own devices: the X0 of the second cell is not merged into the first
    assert devices(merged)["X0"][2]["m"] == 2
    assert devices(merged, "other")["X0"][0] == ["x", "y", "vss", "vss"]
    assert devices(merged, "other")["X0"][2]["m"] == 1


# BROKEN INPUT
@pytest.mark.parametrize("line, message", [
    ("X0 a g b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u", "four-terminal"),
    ("X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p w=5u l=0.5u", "lacks ps"),
    ("X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u extra", "after the model"),
    ("X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=six w=5u l=0.5u", "not a number"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(MergeError, match=message):
        merge.merge_netlist(f".subckt pair a b g vss\n{line}\n.ends pair\n")


def test_unterminated_subcircuit_fails():
    with pytest.raises(MergeError, match="no .ends"):
        merge.merge_netlist(".subckt pair a b g vss\nX0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u\n")


def test_continued_line_fails():
    with pytest.raises(MergeError, match="continued"):
        merge.merge_netlist(".subckt pair a b g vss\nX0 a g b vss sg13_lv_nmos ad=1p pd=4u\n+ as=2p ps=6u w=5u l=0.5u\n.ends\n")


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge.main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge.main(["merge.py", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
