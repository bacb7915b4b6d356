import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import measure  # noqa: E402
import sweeps  # noqa: E402
from model.channel import ELECTRON, Channel, Follower, ModelError, Noise, Preamp, Shaper, angular  # noqa: E402

FREQUENCY = np.logspace(3, 10, 141)
NOISE = Noise(4e-19, 7e-13, 3.5e-25, 4e-16, 2e-9, 1.4e-17)


def reference_channel():
    preamp = Preamp(885, 1.65e9, 7.4e-12, 133e3, 0.49e-12, 9.7e-9, 7.5e-9)
    shaper = Shaper(-0.79, 62.8e-9, (7.7e-9 + 3e-9j, 7.7e-9 - 3e-9j, 1.2e-9))
    follower = Follower(0.975, 11.7e-9, (13.2e-9, 0.45e-9))
    return Channel(preamp, shaper, follower, NOISE)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows])
                    + "\n")


def complex_columns(name, values):
    return {f"{name}_re": values.real, f"{name}_im": values.imag}


def block_tables(folder, channel, pulse_scale=1.0):
    """The tables the decks write, made from a known channel, with the transistor pulse scaled by pulse_scale."""
    s = angular(FREQUENCY)
    preamp = channel.preamp
    vin = np.ones_like(s)
    vout = -preamp.open_loop(s) * vin
    columns = {"frequency": FREQUENCY}
    for name, values in (("vin", vin), ("vout", vout), ("iin", vin * s * preamp.cin),
                         ("ifb", vout * (1 / preamp.rf + s * preamp.cf))):
        columns.update(complex_columns(name, values))
    write_table(folder / "openloop.txt", columns)

    for name, cdet in (("cdet47", 47e-12), ("cdet0", 0.0)):
        preout = -preamp.transimpedance(s, cdet)
        shaped = preout * channel.shaper.response(s)
        out = shaped * channel.follower.response(s)
        columns = {"frequency": FREQUENCY}
        for node, values in (("preout", preout), ("shaped", shaped), ("out", out)):
            columns.update(complex_columns(node, values))
        write_table(folder / f"ac_{name}.txt", columns)
        write_table(folder / f"noise_{name}.txt",
                    {"frequency": FREQUENCY, "psd": channel.output_noise(FREQUENCY, cdet)})

    sweep = np.linspace(0, 0.25, 26)
    write_table(folder / "transfer.txt", {"v-sweep": sweep, "v(preout)": 0.45 + sweep,
                                          "v(shaped)": 0.5 - 0.8 * sweep, "v(out)": 1.0 - 0.8 * 0.97 * sweep})

    time, volts = channel.pulse(-bench.CHARGE, bench.CDET)
    keep = time <= 400e-9
    shifted = np.concatenate([np.arange(0, 50e-9, 0.1e-9), time[keep] + 50e-9])
    value = 1.0 + pulse_scale * np.concatenate([np.zeros(500), volts[keep]])
    write_table(folder / "pulse.txt", {"time": shifted, "v(out)": value})


# THE WHOLE CHAIN OF FIGURES

def test_figures_of_a_known_channel_agree(tmp_path):
    channel = reference_channel()
    block_tables(tmp_path, channel)
    figures = bench.figures(tmp_path)
    assert figures["peak_error_pct"] < 0.3
    assert figures["peak_mv"] == pytest.approx(figures["transistor_peak_mv"], rel=0.003)
    assert figures["a0"] == pytest.approx(885, rel=0.01)
    assert figures["gbw_ghz"] == pytest.approx(1.65, rel=0.01)
    assert figures["cf_pf"] == pytest.approx(0.49, rel=0.01)
    assert figures["enc_e"] == pytest.approx(channel.enc(47e-12), rel=0.02)
    assert figures["gain_error_pct"] == pytest.approx(figures["transistor_gain_error_pct"], abs=0.3)
    assert figures["nonlinearity_pct"] < 0.01
    assert figures["closed_loop_error_pct"] < 0.1


@pytest.mark.parametrize("scale, expected", [(2.0, 50.0), (0.5, 100.0)])
def test_peak_error_follows_the_transistor_pulse(tmp_path, scale, expected):
    block_tables(tmp_path, reference_channel(), pulse_scale=scale)
    assert bench.figures(tmp_path)["peak_error_pct"] == pytest.approx(expected, rel=0.01)


def test_a_rising_transistor_pulse_fails(tmp_path):
    block_tables(tmp_path, reference_channel(), pulse_scale=-1.0)
    with pytest.raises(measure.MeasureError):
        bench.figures(tmp_path)


def test_transistor_enc_of_white_noise(tmp_path):
    channel = reference_channel()
    block_tables(tmp_path, channel)
    density = 1e-14
    write_table(tmp_path / "noise_cdet47.txt", {"frequency": FREQUENCY, "psd": np.full_like(FREQUENCY, density)})
    figures = bench.transistor_figures(tmp_path)
    expected = math.sqrt(density * (FREQUENCY[-1] - FREQUENCY[0])) / (figures["peak_mv"] * 1e-3 / bench.CHARGE)
    assert figures["enc_e"] == pytest.approx(expected / ELECTRON, rel=1e-3)


@pytest.mark.parametrize("table", ["openloop.txt", "ac_cdet47.txt", "noise_cdet0.txt", "transfer.txt", "pulse.txt"])
def test_a_missing_table_fails(tmp_path, table):
    block_tables(tmp_path, reference_channel())
    (tmp_path / table).unlink()
    with pytest.raises((ModelError, measure.MeasureError)):
        bench.figures(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    block_tables(tmp_path, reference_channel())
    path = tmp_path / "ac_cdet47.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        bench.figures(tmp_path)


def test_detector_runs_swapped_fail(tmp_path):
    block_tables(tmp_path, reference_channel())
    loaded, bare = (tmp_path / "ac_cdet47.txt").read_text(), (tmp_path / "ac_cdet0.txt").read_text()
    (tmp_path / "ac_cdet47.txt").write_text(bare)
    (tmp_path / "ac_cdet0.txt").write_text(loaded)
    with pytest.raises(ModelError, match="rebuilds the closed-loop"):
        bench.figures(tmp_path)


def test_tables_on_another_grid_fail(tmp_path):
    channel = reference_channel()
    block_tables(tmp_path, channel)
    write_table(tmp_path / "noise_cdet0.txt", {"frequency": FREQUENCY * 1.01,
                                               "psd": channel.output_noise(FREQUENCY, 0.0)})
    with pytest.raises(ModelError):
        bench.figures(tmp_path)


# RUNS

@pytest.mark.parametrize("log", ["Error: unknown subckt: preamp\n", "doAnalyses: TRAN:  Timestep too small\n",
                                 "run simulation(s) aborted\n", "Error on line 12\n"])
def test_ngspice_failures_void_the_run(log):
    with pytest.raises(bench.BenchError):
        bench.check_log("channel", "Circuit: galpeak\n" + log + "Done\n", 0)


def test_a_clean_log_passes_and_an_exit_code_fails():
    bench.check_log("channel", "Circuit: galpeak\nNo. of Data Rows : 141\n", 0)
    with pytest.raises(bench.BenchError):
        bench.check_log("channel", "Circuit: galpeak\n", 1)


def test_the_environment_must_come_from_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_decks_get_every_placeholder(tmp_path):
    for name in bench.DECKS:
        deck = bench.write_deck(name, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
        text = deck.read_text()
        assert str(tmp_path / "header.spice") in text and str(tmp_path / "cells.spice") in text
        assert "set num_threads=1" in text


# SWEEPS

def test_sweeps_record_a_missing_corner_and_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "DETECTORS", np.array([0.0, 47e-12, 100e-12]))
    runs = tmp_path / "runs"
    block_tables((runs / "tt").mkdir(parents=True) or runs / "tt", reference_channel())
    with pytest.raises(SystemExit):
        sweeps.main(["sweeps.py", str(runs), str(tmp_path / "out"), str(tmp_path / "record.rst"), "a test run"])
    record = (tmp_path / "record.rst").read_text()
    assert "slow_cold: ModelError" in record and "fast_hot: ModelError" in record
    rows = (tmp_path / "out" / "tt" / "enc.csv").read_text().splitlines()
    assert rows[0] == "cdet_pf,enc_e,gain_mv_per_fc,peaking_ns,gain_error_pct" and len(rows) == 4
    linear = (tmp_path / "out" / "tt" / "linearity.csv").read_text().splitlines()
    assert len(linear) == 51
