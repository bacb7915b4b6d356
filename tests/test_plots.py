import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402


def crrc(time, start, depth, tau, base=0.9):
    shifted = np.clip(time - start, 0, None) / tau
    return base - depth * shifted * np.exp(1 - shifted)


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse_table(depth=30e-3, tau=20e-9):
    time = np.linspace(0, 450e-9, 4501)
    return {"time": time, "v(out)": crrc(time, 50e-9, depth, tau)}


def linearity_table(gain_mv_per_fc=3.0, squeeze=0.0):
    time = np.linspace(0, 2600e-9, 26001)
    value = np.full_like(time, 1.0)
    for index, charge in enumerate(plots.LINEARITY_CHARGES):
        depth = (gain_mv_per_fc * charge - squeeze * charge ** 2) * 1e-3
        value += crrc(time, 200e-9 + 400e-9 * index, depth, 20e-9, base=0.0)
    return {"time": time, "v(out)": value}


def loop_table(frequency, ratios):
    """Injection columns whose return ratio is each given one: equal voltage and current ratios A give
    T = (A - 1) / 2."""
    table = {"frequency": frequency}
    for name, ratio in ratios.items():
        injection = 2 * ratio + 1
        v1, i2 = -1 / (1 + injection), injection / (1 + injection)
        table.update({f"{name}_v1_re": v1.real, f"{name}_v1_im": v1.imag,
                      f"{name}_i2_re": i2.real, f"{name}_i2_im": i2.imag})
    return table


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


# PULSE

def test_pulse_curve_starts_at_the_signal_and_falls_below_the_baseline():
    time, out = plots.pulse_curve(pulse_table())
    assert time[0] == pytest.approx(0.0, abs=0.1)
    assert np.min(out) == pytest.approx(-30.0, rel=1e-3)
    assert time[np.argmin(out)] == pytest.approx(20.0, abs=0.1)
    assert abs(out[0]) < 1e-6


# LINEARITY

def test_straight_sweep_gives_its_slope_and_no_deviation():
    fit = plots.linearity_fit(linearity_table(3.0))
    assert fit["slope"] == pytest.approx(3.0, rel=1e-3)
    assert fit["depth_mv"][-1] == pytest.approx(150.0, rel=1e-3)
    assert np.max(np.abs(fit["deviation_pct"])) < 0.01


def test_deviation_agrees_with_the_bench_figure():
    table = linearity_table(3.0, squeeze=0.002)
    fit = plots.linearity_fit(table)
    starts = [200e-9 + 400e-9 * index for index in range(6)]
    figure = measure.linearity_figures(table["time"], table["v(out)"], starts, plots.LINEARITY_CHARGES, 400e-9,
                                       1.2, 150e-9)["nonlinearity_pct"]
    assert np.max(np.abs(fit["deviation_pct"])) == pytest.approx(figure, rel=1e-6)
    assert 0.1 < figure < 1


# IMPEDANCE

def test_impedance_at_fifty_megahertz():
    frequency = np.logspace(6, 9, 61)
    capacitance = 1 / (2 * np.pi * 50e6 * 200.0)
    impedance = 1 / (2j * np.pi * frequency * capacitance)
    table = {"frequency": frequency, "zin_re": impedance.real, "zin_im": impedance.imag}
    _, magnitude, at_limit = plots.impedance_curve(table)
    assert at_limit == pytest.approx(200.0, rel=1e-3)
    assert magnitude[0] > magnitude[-1]


# LOOPS

def test_loop_curves_give_each_margin_in_its_own_column():
    frequency = np.logspace(3, 11, 2001)
    ratios = {"cdet0": two_pole(frequency, 1000, 1e6, 1.2e9), "cdet47": two_pole(frequency, 1000, 1e6, 1e11),
              "cascode_cdet0": two_pole(frequency, 100, 1e7, 3e8), "cascode_cdet47": two_pole(frequency, 100, 1e7, 4e8), "shaper": two_pole(frequency, 1000, 1e5, 1e12)}
    curves = plots.loop_curves(loop_table(frequency, ratios))
    for name, ratio in ratios.items():
        margin, crossover = measure.phase_margin(frequency, ratio)
        assert curves[name]["margin_deg"] == pytest.approx(margin, abs=0.01)
        assert curves[name]["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert curves["cdet0"]["magnitude_db"][0] == pytest.approx(60.0, abs=0.01)
    assert curves["cdet47"]["margin_deg"] > curves["cdet0"]["margin_deg"]


def test_loop_table_without_a_loop_fails():
    frequency = np.logspace(3, 11, 201)
    table = loop_table(frequency, {"cdet0": two_pole(frequency, 1000, 1e6, 1e9)})
    with pytest.raises(MeasureError):
        plots.loop_curves(table)


# ENC

@pytest.mark.parametrize("name, cdet", [("tt_cdet_0", 0.0), ("tt_cdet_0.0", 0.0), ("tt_cdet_22p", 22.0), ("slow_hot_cdet_100p", 100.0)])
def test_detector_from_the_run_folder(name, cdet):
    assert plots.detector_of(pathlib.Path("build") / name) == cdet


@pytest.mark.parametrize("name", ["tt", "tt_cdet_", "tt_cdet_47", "tt_cdet_47pf"])
def test_detector_from_a_garbled_folder_fails(name):
    with pytest.raises(MeasureError):
        plots.detector_of(name)


def noise_run(folder, noise_v, depth):
    write_table(folder / "noise_pulse.txt", pulse_table(depth))
    (folder / "noise_total.txt").write_text(f"onoise_total\n{noise_v:.12e}\n")


@pytest.mark.parametrize("order", [["0", "100p"], ["100p", "0"]])
def test_transistor_enc_is_sorted_and_known(tmp_path, order):
    # 3 mV/fC and 0.5 mV rms give 0.5e-3 / (3e-3 * 1.602e-4) = 1040 e-
    noise = {"0": 0.5e-3, "100p": 1.5e-3}
    for value in order:
        noise_run(tmp_path / f"tt_cdet_{value}", noise[value], 30e-3)
    cdet, enc = plots.transistor_enc([tmp_path / f"tt_cdet_{value}" for value in order])
    assert list(cdet) == [0.0, 100.0]
    assert enc[0] == pytest.approx(0.5e-3 / (3e-3 * 1.602176634e-4), rel=1e-3)
    assert enc[1] == pytest.approx(3 * enc[0], rel=1e-3)


def test_transistor_enc_without_runs_fails():
    with pytest.raises(MeasureError):
        plots.transistor_enc([])


def test_transistor_enc_without_the_noise_total_fails(tmp_path):
    write_table(tmp_path / "tt_cdet_22p" / "noise_pulse.txt", pulse_table())
    with pytest.raises(MeasureError):
        plots.transistor_enc([tmp_path / "tt_cdet_22p"])


def test_model_enc_is_read_and_sorted(tmp_path):
    path = tmp_path / "enc.csv"
    path.write_text("cdet_pf,enc_e\n100,3400\n0,600\n47,1900\n")
    cdet, enc = plots.model_enc(path)
    assert list(cdet) == [0, 47, 100]
    assert list(enc) == [600, 1900, 3400]


def test_missing_model_enc_names_its_target(tmp_path):
    with pytest.raises(MeasureError, match="make model-sweeps"):
        plots.model_enc(tmp_path / "enc.csv")


@pytest.mark.parametrize("text", ["cdet,enc\n0,600\n", "cdet_pf,enc_e\n0,six hundred\n", "cdet_pf,enc_e\n",
                                  "cdet_pf,enc_e\n0,-600\n"])
def test_garbled_model_enc_fails(tmp_path, text):
    path = tmp_path / "enc.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.model_enc(path)


# LEVELS

def test_baseline_levels_of_a_headroom_table():
    time = np.linspace(0, 100e-9, 101)
    table = {"time": time, "vds_stack_m1": np.full_like(time, 0.2), "vds_stack_m2": np.full_like(time, 0.28),
             "vds_lift": np.full_like(time, 0.3), "vds_follower_source": np.full_like(time, 0.19)}
    levels = plots.baseline_levels(table, 1.2)
    assert levels["x"] == pytest.approx(0.2)
    assert levels["preout"] == pytest.approx(0.48)
    assert levels["in"] == pytest.approx(0.3)
    assert levels["lift"] == pytest.approx(0.18)
    assert levels["out"] == pytest.approx(1.01)


def test_supply_of_a_run(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.08\n.param cdet=22p\n")
    assert plots.run_supply(tmp_path) == pytest.approx(1.08)
    with pytest.raises(MeasureError):
        plots.run_supply(tmp_path / "nowhere")


# DRAWING

def fill_runs(runs):
    for corner in plots.CORNERS:
        write_table(runs / "corners" / "spec" / "pulse" / corner / "pulse.txt", pulse_table())
        frequency = np.logspace(6, 9, 61)
        impedance = 1 / (2j * np.pi * frequency * 16e-12)
        write_table(runs / "corners" / "spec" / "zin" / corner / "zin.txt",
                    {"frequency": frequency, "zin_re": impedance.real, "zin_im": impedance.imag})
    write_table(runs / "typical" / "spec" / "linearity" / "tt" / "linearity.txt", linearity_table())
    frequency = np.logspace(4, 10, 241)
    write_table(runs / "typical" / "spec" / "loop" / "tt" / "loop.txt",
                loop_table(frequency, {name: two_pole(frequency, 1000, 1e6, 1e9) for name in plots.LOOPS}))
    for value, noise in (("0", 0.4e-3), ("47p", 0.9e-3)):
        noise_run(runs / "enc" / "spec" / "noise" / f"tt_cdet_{value}", noise, 30e-3)


def test_missing_model_fails_that_plot_after_drawing_the_others(tmp_path):
    fill_runs(tmp_path / "runs")
    failures = plots.draw(tmp_path / "runs", tmp_path / "enc.csv", tmp_path)
    assert len(failures) == 1 and "enc_cdet.png" in failures[0] and "make model-sweeps" in failures[0]
    for name in ("pulse_corners.png", "linearity.png", "zin.png", "loop_gain.png"):
        assert (tmp_path / name).stat().st_size > 10000
    assert not (tmp_path / "enc_cdet.png").exists()


def test_every_plot_is_drawn_with_the_model(tmp_path):
    fill_runs(tmp_path / "runs")
    (tmp_path / "enc.csv").write_text("cdet_pf,enc_e\n0,500\n50,1900\n100,3500\n")
    assert plots.draw(tmp_path / "runs", tmp_path / "enc.csv", tmp_path) == []
    assert (tmp_path / "enc_cdet.png").exists()


def test_empty_run_folder_fails_every_plot(tmp_path):
    failures = plots.draw(tmp_path / "runs", tmp_path / "enc.csv", tmp_path)
    assert len(failures) == 5
    assert not list(tmp_path.glob("*.png"))


def test_main_exits_nonzero_when_a_plot_fails(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        plots.main(["plots.py", str(tmp_path / "runs"), str(tmp_path / "enc.csv"), str(tmp_path)])
    assert "enc_cdet.png" in str(exit_info.value.code)
