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
NOISE = Noise(4e-19, 7e-13, 3.5e-25, 4e-16, 2e-9, 1.4e-17, 1.5e-19, 1.3e-10)
SOURCE = {"series_ohm": 24.5, "series_h": 150e-6, "shunt_f": 3.2e-12, "shunt_ohm": 1960.0}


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


def block_tables(folder, channel, pulse_scale=1.0, peak_time=None):
    """The tables the decks write, made from a known channel, with the transistor pulse scaled by pulse_scale.

    Each noise table is written from the channel's densities by hand, referred the way its deck refers it."""
    s = angular(FREQUENCY)
    preamp, shaper, follower, noise = channel.preamp, channel.shaper, channel.follower, channel.noise
    vin = np.ones_like(s)
    vout = -preamp.open_loop(s) * vin
    columns = {"frequency": FREQUENCY}
    for name, values in (("vin", vin), ("vout", vout), ("iin", vin * s * preamp.cin),
                         ("ifb", vout * (1 / preamp.rf + s * preamp.cf))):
        columns.update(complex_columns(name, values))
    write_table(folder / "openloop.txt", columns)

    # closed-loop preamplifier
    write_table(folder / "operating.txt", {"preout": np.array([0.4845]), "replica": np.array([0.4864])})
    for name, cdet in (("cdet47", 47e-12), ("cdet0", 0.0)):
        admittance = np.abs(1 / (preamp.rf / (1 + s * preamp.rf * preamp.cf)) + s * (cdet + preamp.cin)) ** 2
        psd_in = ((noise.series_white + noise.series_flicker / FREQUENCY) * admittance + noise.parallel_white
                  + noise.parallel_flicker / FREQUENCY)
        write_table(folder / f"preamp_noise_{name}.txt",
                    {"frequency": FREQUENCY, "psd_out": psd_in * np.abs(preamp.transimpedance(s, cdet)) ** 2,
                     "psd_in": psd_in})
    zout = 1 / (1 / (SOURCE["series_ohm"] + s * SOURCE["series_h"]) + 1 / SOURCE["shunt_ohm"] + s * SOURCE["shunt_f"])
    write_table(folder / "preamp_zout.txt", {"frequency": FREQUENCY, **complex_columns("zout", zout)})

    # shaper and follower
    drive = 0.9 * np.exp(-0.2j) * np.ones_like(s)
    shaped = drive * shaper.response(s)
    columns = {"frequency": FREQUENCY}
    columns.update(complex_columns("preout", drive))
    columns.update(complex_columns("shaped", shaped))
    write_table(folder / "shaper_ac.txt", columns)
    shaper_input = noise.shaper_white + noise.shaper_flicker / FREQUENCY
    write_table(folder / "shaper_noise.txt",
                {"frequency": FREQUENCY, "psd": shaper_input * np.abs(shaper.response(s)) ** 2})
    columns = {"frequency": FREQUENCY}
    columns.update(complex_columns("in", np.ones_like(s)))
    columns.update(complex_columns("out", follower.response(s)))
    write_table(folder / "follower_ac.txt", columns)
    write_table(folder / "follower_noise.txt",
                {"frequency": FREQUENCY, "psd": (noise.follower_white + noise.follower_flicker / FREQUENCY)
                 * np.abs(follower.response(s)) ** 2})

    sweep = np.linspace(0, 0.28, 113)
    write_table(folder / "shaper_transfer.txt", {"v-sweep": 0.4845 + sweep, "v(preout)": 0.4845 + sweep,
                                                 "v(shaped)": 0.63 - 0.8 * sweep})
    sweep = np.linspace(0, -0.25, 101)
    write_table(folder / "follower_transfer.txt", {"v-sweep": 0.63 + sweep, "v(in)": 0.63 + sweep,
                                                   "v(out)": 1.0 + 0.97 * sweep})

    # the transistor runs, compared with only
    write_table(folder / "noise_cdet47.txt", {"frequency": FREQUENCY, "psd": channel.output_noise(FREQUENCY, 47e-12)})
    if peak_time is None:
        time, volts = channel.pulse(-bench.CHARGE, bench.CDET)
        keep = time <= 400e-9
        volts, time = volts[keep], time[keep]
    else:
        # CR-RC of time constant peak_time: -A (t/tau) exp(1 - t/tau), lowest at exactly t = tau
        time = np.arange(0, 400e-9, 0.1e-9)
        volts = -0.03 * (time / peak_time) * np.exp(1 - time / peak_time)
    shifted = np.concatenate([np.arange(0, 50e-9, 0.1e-9), time + 50e-9])
    value = 1.0 + pulse_scale * np.concatenate([np.zeros(500), volts])
    write_table(folder / "pulse.txt", {"time": shifted, "v(out)": value})


# THE WHOLE CHAIN OF FIGURES

def test_figures_of_a_known_channel_agree(tmp_path):
    channel = reference_channel()
    block_tables(tmp_path, channel)
    figures = bench.figures(tmp_path)
    assert figures["peak_error_pct"] < 0.3
    assert figures["peak_mv"] == pytest.approx(figures["transistor_peak_mv"], rel=0.003, abs=0)
    assert figures["a0"] == pytest.approx(885, rel=0.01, abs=0)
    assert figures["gbw_ghz"] == pytest.approx(1.65, rel=0.01, abs=0)
    assert figures["cf_pf"] == pytest.approx(0.49, rel=0.01, abs=0)
    assert figures["enc_e"] == pytest.approx(channel.enc(47e-12), rel=0.02, abs=0)
    assert figures["gain_error_pct"] == pytest.approx(figures["transistor_gain_error_pct"], abs=0.3)
    assert figures["nonlinearity_pct"] < 0.01
    assert figures["closed_loop_error_pct"] < 0.1
    assert figures["gain_error_pct"] == pytest.approx(channel.gain_error(47e-12) * 100, rel=1e-6, abs=0)


def test_block_tables_give_back_every_density(tmp_path):
    block_tables(tmp_path, reference_channel())
    channel, fit = bench.build_channel(tmp_path)
    for name in ("series_white", "series_flicker", "parallel_white", "parallel_flicker", "shaper_white",
                 "shaper_flicker", "follower_white", "follower_flicker"):
        assert getattr(channel.noise, name) == pytest.approx(getattr(NOISE, name), rel=0.02, abs=0), name
    assert fit["preamp_noise_fit_error_pct"] < 0.1 and fit["source_fit_error_pct"] < 1


def test_the_channel_runs_feed_no_parameter(tmp_path):
    channel = reference_channel()
    block_tables(tmp_path, channel)
    before = bench.figures(tmp_path)
    write_table(tmp_path / "noise_cdet47.txt", {"frequency": FREQUENCY,
                                                "psd": 4 * channel.output_noise(FREQUENCY, 47e-12)})
    after = bench.figures(tmp_path)
    assert after["transistor_enc_e"] == pytest.approx(2 * before["transistor_enc_e"], rel=1e-9, abs=0)
    for name in before:
        if not name.startswith("transistor") and name != "peak_error_pct":
            assert after[name] == before[name], name


@pytest.mark.parametrize("peak_time", [12e-9, 20e-9])
def test_transistor_peaking_time_of_a_known_pulse(tmp_path, peak_time):
    block_tables(tmp_path, reference_channel(), peak_time=peak_time)
    figures = bench.transistor_figures(tmp_path)
    assert figures["peaking_ns"] == pytest.approx(peak_time * 1e9, abs=0.02)
    assert figures["peak_mv"] == pytest.approx(30.0, rel=1e-3, abs=0)


@pytest.mark.parametrize("scale, expected", [(2.0, 50.0), (0.5, 100.0)])
def test_peak_error_follows_the_transistor_pulse(tmp_path, scale, expected):
    block_tables(tmp_path, reference_channel(), pulse_scale=scale)
    assert bench.figures(tmp_path)["peak_error_pct"] == pytest.approx(expected, rel=0.01, abs=0)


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
    assert figures["enc_e"] == pytest.approx(expected / ELECTRON, rel=1e-3, abs=0)


@pytest.mark.parametrize("table", ["openloop.txt", "preamp_noise_cdet47.txt", "preamp_noise_cdet0.txt",
                                   "preamp_zout.txt", "shaper_ac.txt", "shaper_noise.txt", "shaper_transfer.txt",
                                   "follower_ac.txt", "follower_noise.txt", "follower_transfer.txt", "noise_cdet47.txt",
                                   "pulse.txt"])
def test_a_missing_table_fails(tmp_path, table):
    block_tables(tmp_path, reference_channel())
    (tmp_path / table).unlink()
    with pytest.raises((ModelError, measure.MeasureError)):
        bench.figures(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    block_tables(tmp_path, reference_channel())
    path = tmp_path / "shaper_ac.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        bench.figures(tmp_path)


def test_detector_runs_swapped_fail(tmp_path):
    block_tables(tmp_path, reference_channel())
    loaded, bare = ((tmp_path / f"preamp_noise_{name}.txt").read_text() for name in ("cdet47", "cdet0"))
    (tmp_path / "preamp_noise_cdet47.txt").write_text(bare)
    (tmp_path / "preamp_noise_cdet0.txt").write_text(loaded)
    with pytest.raises(ModelError, match="rebuilds the closed-loop"):
        bench.figures(tmp_path)


def test_tables_on_another_grid_fail(tmp_path):
    channel = reference_channel()
    block_tables(tmp_path, channel)
    write_table(tmp_path / "follower_noise.txt", {"frequency": FREQUENCY * 1.01,
                                                  "psd": np.full_like(FREQUENCY, 1e-17)})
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
    block_tables(tmp_path, reference_channel())
    for name in bench.DECKS:
        deck = bench.write_deck(name, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                bench.deck_values(name, tmp_path))
        text = deck.read_text()
        assert str(tmp_path / "header.spice") in text and str(tmp_path / "cells.spice") in text
        assert "set num_threads=1" in text
    with pytest.raises(bench.BenchError, match="@SHAPED@"):
        bench.write_deck("follower", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_block_decks_take_the_operating_points_and_source(tmp_path):
    block_tables(tmp_path, reference_channel())
    shaper = bench.deck_values("shaper", tmp_path)
    assert float(shaper["PREOUT"]) == pytest.approx(0.4845, abs=0)
    assert float(shaper["REPLICA"]) == pytest.approx(0.4864, abs=0)
    assert float(shaper["PREOUT_HIGH"]) == pytest.approx(0.4845 + bench.SHAPER_SWEEP, abs=0)
    assert float(shaper["RSERIES"]) == pytest.approx(SOURCE["series_ohm"], rel=0.01, abs=0)
    assert float(shaper["LSERIES"]) == pytest.approx(SOURCE["series_h"], rel=0.01, abs=0)
    assert float(shaper["CSHUNT"]) == pytest.approx(SOURCE["shunt_f"], rel=0.02, abs=0)
    assert float(shaper["RSHUNT"]) == pytest.approx(SOURCE["shunt_ohm"], rel=0.02, abs=0)
    follower = bench.deck_values("follower", tmp_path)
    assert float(follower["SHAPED"]) == pytest.approx(0.63, abs=0)
    assert float(follower["SHAPED_LOW"]) == pytest.approx(0.63 - bench.FOLLOWER_SWEEP, abs=0)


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


@pytest.mark.parametrize("a0", [300.0, 3000.0])
def test_sweep_gain_error_of_a_flat_gain(monkeypatch, a0):
    # with a flat open loop the charge splits between Cf and Ct + Cf, so the error is (Ct + Cf)/(a0 Cf + Ct + Cf)
    monkeypatch.setattr(sweeps, "DETECTORS", np.array([0.0, 47e-12]))
    cf, rf, tau = 0.5e-12, 1e8, 10e-9
    channel = Channel(Preamp(a0, 1e18, 0.0, rf, cf), Shaper(-tau / (rf * cf), rf * cf, (tau, tau)),
                      Follower(1.0, 0.0, ()), Noise(1e-18, 0.0, 0.0, 0.0))
    rows = sweeps.enc_sweep(channel)
    for row, cdet in zip(rows, (0.0, 47e-12)):
        expected = (cdet + cf) / (a0 * cf + cdet + cf) * 100
        assert row["gain_error_pct"] == pytest.approx(expected, rel=0.02, abs=0)
        ideal = 1e-15 / (cf * math.e) * 1e3
        assert row["gain_mv_per_fc"] == pytest.approx(ideal * (1 - expected / 100), rel=0.01, abs=0)


class BumpedChannel:
    """Amplitudes of 1 mV/fC with a bump of 0.5 mV at 30 fC, in the sign of the channel's falling pulse."""

    def amplitudes(self, charges, cdet):
        charges_fc = np.round(-np.asarray(charges) * 1e15)
        return -(charges_fc + 0.5 * (charges_fc == 30)) * 1e-3


def test_sweep_deviation_of_a_known_bump():
    # A bump d at x = 30 among x = 0 to 50 moves the least-squares line by d/51 + (x - 25) 5 d/11050, so the row at
    # x holds the bump less that line.
    rows, nonlinearity = sweeps.linearity_sweep(BumpedChannel())
    bump = 0.5
    for row in rows:
        x = round(row["charge_fc"])
        line = bump / 51 + (x - 25) * 5 * bump / 11050
        expected = ((bump if x == 30 else 0.0) - line) / 50 * 100
        assert row["deviation_pct"] == pytest.approx(expected, abs=1e-9)
        assert row["amplitude_mv"] == pytest.approx(x + (bump if x == 30 else 0.0), rel=1e-9, abs=0)
    assert nonlinearity == pytest.approx((bump - bump / 51 - 25 * bump / 11050) / 50 * 100, rel=1e-9, abs=0)
