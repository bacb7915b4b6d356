import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def bump(time, start, tau):
    """CR-RC shape of height 1, highest at start + tau."""
    shifted = np.clip(time - start, 0, None) / tau
    return shifted * np.exp(1 - shifted)


def package_table(factors=(1.0, 1.0), above=2.7e-3, below=1.6e-3):
    """Outputs of the package deck: the neighbour takes 50 fC (150 mV) at 50 ns while the packaged channel moves
    first above its baseline, then below it; the packaged channel then takes 10 and 50 fC scaled by factors
    against the ideal one."""
    time = np.linspace(0, 950e-9, 9501)
    ideal = 1.0 - 30e-3 * bump(time, 350e-9, 20e-9) - 150e-3 * bump(time, 650e-9, 20e-9)
    packaged = (0.99 + above * bump(time, 50e-9, 8e-9) - below * bump(time, 150e-9, 15e-9)
                - factors[0] * 30e-3 * bump(time, 350e-9, 20e-9) - factors[1] * 150e-3 * bump(time, 650e-9, 20e-9))
    neighbour = 1.01 - 150e-3 * bump(time, 50e-9, 20e-9)
    return {"time": time, "v(out_packaged)": packaged, "v(out_neighbour)": neighbour, "v(out_ideal)": ideal}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# GAIN SHIFT

def test_scaled_pulse_gives_its_shift():
    table = package_table()
    time, ideal = table["time"], table["v(out_ideal)"]
    packaged = 1.0 + (ideal - 1.0) * 1.02
    assert measure.gain_shift(time, packaged, ideal, 650e-9, 949e-9) == pytest.approx(2.0, abs=0.005)
    assert measure.gain_shift(time, ideal, packaged, 650e-9, 949e-9) == pytest.approx(-100 * 0.02 / 1.02, abs=0.005)


@pytest.mark.parametrize("factors, expected", [((0.98, 1.01), 2.0), ((1.01, 0.98), 2.0),
                                               ((1.03, 0.99), 3.0), ((0.99, 1.03), 3.0)])
def test_package_takes_the_worse_shift(tmp_path, factors, expected):
    write_table(tmp_path / "package.txt", package_table(factors))
    figures = measure.bench_package(tmp_path)
    assert figures["gain_shift_10fc_pct"] == pytest.approx((factors[0] - 1) * 100, abs=0.01)
    assert figures["gain_shift_50fc_pct"] == pytest.approx((factors[1] - 1) * 100, abs=0.01)
    assert figures["gain_shift_pct"] == pytest.approx(expected, abs=0.01)


# CROSSTALK

@pytest.mark.parametrize("above, below, expected", [(2.7e-3, 1.6e-3, -1.8), (1.6e-3, 2.7e-3, 1.8)])
def test_crosstalk_is_the_largest_distance_over_the_neighbour_peak(tmp_path, above, below, expected):
    write_table(tmp_path / "package.txt", package_table(above=above, below=below))
    figures = measure.bench_package(tmp_path)
    assert figures["crosstalk_signed_pct"] == pytest.approx(expected, abs=0.002)
    assert figures["crosstalk_pct"] == pytest.approx(abs(expected), abs=0.002)


def test_crosstalk_with_the_channels_swapped_fails():
    table = package_table()
    time, packaged, neighbour = table["time"], table["v(out_packaged)"], table["v(out_neighbour)"]
    assert measure.crosstalk(time, packaged, neighbour, 50e-9, 349e-9) == pytest.approx(-1.8, abs=0.002)
    with pytest.raises(MeasureError):
        measure.crosstalk(time, neighbour, packaged, 50e-9, 349e-9)


def test_quiet_channel_gives_no_crosstalk(tmp_path):
    write_table(tmp_path / "package.txt", package_table(above=0.0, below=0.0))
    assert measure.bench_package(tmp_path)["crosstalk_pct"] < 1e-6


# INPUTS

def test_package_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_package(tmp_path)


@pytest.mark.parametrize("name", ["v(out_packaged)", "v(out_neighbour)", "v(out_ideal)", "time"])
def test_package_without_a_column_fails(tmp_path, name):
    table = package_table()
    del table[name]
    write_table(tmp_path / "package.txt", table)
    with pytest.raises(MeasureError):
        measure.bench_package(tmp_path)


def test_garbled_package_table_fails(tmp_path):
    write_table(tmp_path / "package.txt", package_table())
    lines = (tmp_path / "package.txt").read_text().splitlines()
    lines[4000] = lines[4000].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "package.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.bench_package(tmp_path)
    lines[4000] = lines[4000].rsplit(" ", 1)[0]
    (tmp_path / "package.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.bench_package(tmp_path)


def test_package_run_cut_short_fails(tmp_path):
    table = package_table()
    keep = table["time"] <= 900e-9
    write_table(tmp_path / "package.txt", {name: values[keep] for name, values in table.items()})
    with pytest.raises(MeasureError):
        measure.bench_package(tmp_path)


def test_main_prints_the_package_rows(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "package.txt", package_table((1.01, 0.98)))
    measure.main(["measure.py", "package"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_shift_pct", "crosstalk_pct"]
    assert float(printed["gain_shift_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(printed["crosstalk_pct"]) == pytest.approx(1.8, abs=0.002)


# DECK

def test_deck_signals_match_the_measurement():
    deck = (ROOT / "benches" / "package.sp").read_text()
    signals = {}
    for name, pad, charge, start in re.findall(r"^Xsignal_(\w+?)\d+ (\w+) 0 charge q=(\d+)f start=(\d+)n$", deck,
                                               flags=re.M):
        assert pad == f"pad_{name}"
        signals.setdefault(name, {})[int(charge)] = float(start) * 1e-9
    starts = {charge: pytest.approx(start) for charge, start in measure.PACKAGE_STARTS.items()}
    assert signals["packaged"] == starts
    assert signals["ideal"] == starts
    assert signals["neighbour"] == {50: pytest.approx(measure.PACKAGE_NEIGHBOUR_START)}
    for name in ("packaged", "neighbour", "ideal"):
        assert re.search(rf"^Xchannel_{name} pad_{name} out_{name} ", deck, flags=re.M)
        assert re.search(rf"^wrdata package\.txt .*v\(out_{name}\)", deck, flags=re.M)


def channel_ports():
    text = (ROOT / "cells" / "channel.spice").read_text()
    return re.search(r"^\.subckt channel (.*)$", text, flags=re.M).group(1).split()


def test_deck_gives_every_supply_port_one_bond_and_each_pair_its_decoupling():
    deck = (ROOT / "benches" / "package.sp").read_text()
    supplies = [port for port in channel_ports() if port not in ("in", "out")]
    assert supplies == ["vdd", "vss", "vssin", "vddo", "vsso"]
    for port in supplies:
        board = "board_vdd" if port.startswith("vdd") else "0"
        bonds = re.findall(rf"^L\w+ (\S+) lead_{port} (\S+)$", deck, flags=re.M)
        assert bonds == [(board, "1n")], port
        resistors = re.findall(rf"^R\w+ lead_{port} (\S+) (\S+)$", deck, flags=re.M)
        assert resistors == [(f"chip_{port}", "0.5")], port
        # its bond, the two packaged channels and the decoupling of its pair, and nothing that would bond it twice
        assert len(re.findall(rf"\bchip_{port}\b", deck)) == (3 if port == "vssin" else 4), port
    decoupling = sorted(re.findall(r"^C\w+ (chip_\w+) (chip_\w+) (\S+)$", deck, flags=re.M))
    assert decoupling == [("chip_vdd", "chip_vss", "100p"), ("chip_vddo", "chip_vsso", "100p")]


@pytest.mark.parametrize("name", ["packaged", "neighbour"])
def test_packaged_channels_share_the_chip_pins(name):
    deck = (ROOT / "benches" / "package.sp").read_text()
    nets = re.search(rf"^Xchannel_{name} (.*) channel$", deck, flags=re.M).group(1).split()
    expected = [f"pad_{name}", f"out_{name}"] + [f"chip_{port}" for port in channel_ports()[2:]]
    assert nets == expected


def test_ideal_channel_sits_on_the_board_supply():
    deck = (ROOT / "benches" / "package.sp").read_text()
    nets = re.search(r"^Xchannel_ideal (.*) channel$", deck, flags=re.M).group(1).split()
    board = {"vdd": "board_vdd", "vss": "0", "vssin": "0", "vddo": "board_vdd", "vsso": "0"}
    assert nets == ["pad_ideal", "out_ideal"] + [board[port] for port in channel_ports()[2:]]
