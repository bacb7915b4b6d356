import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_plots import loop_table  # noqa: E402


def crrc(time, start, depth, tau, base=0.9):
    """Ideal CR-RC pulse falling from base, lowest at start + tau."""
    shifted = np.clip(time - start, 0, None) / tau
    return base - depth * shifted * np.exp(1 - shifted)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# PULSE

def test_pulse_known_gain_and_peaking():
    time = np.linspace(0, 600e-9, 6001)
    value = crrc(time, 200e-9, 30e-3, 20e-9)
    figures = measure.pulse_figures(time, value, 200e-9, 10.0, 600e-9)
    assert figures["gain_mv_per_fc"] == pytest.approx(3.0, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(20.0, abs=0.05)


def test_pulse_peaking_follows_tau():
    time = np.linspace(0, 600e-9, 6001)
    value = crrc(time, 200e-9, 30e-3, 10e-9)
    assert measure.pulse_figures(time, value, 200e-9, 10.0, 600e-9)["peaking_ns"] == pytest.approx(10.0, abs=0.05)


def test_rising_pulse_fails():
    time = np.linspace(0, 600e-9, 6001)
    value = 1.8 - crrc(time, 200e-9, 30e-3, 20e-9)
    with pytest.raises(MeasureError):
        measure.pulse_figures(time, value, 200e-9, 10.0, 600e-9)


def test_pulse_cut_off_before_its_peak_fails():
    time = np.linspace(0, 600e-9, 6001)
    value = crrc(time, 200e-9, 30e-3, 20e-9)
    with pytest.raises(MeasureError):
        measure.pulse_figures(time, value, 200e-9, 10.0, 210e-9)


def test_no_baseline_samples_fails():
    time = np.linspace(200e-9, 600e-9, 4001)
    with pytest.raises(MeasureError):
        measure.pulse_figures(time, crrc(time, 200e-9, 30e-3, 20e-9), 200e-9, 10.0, 600e-9)


# TAIL AFTER THE PEAK

def tailed(time, start, depth, tau, tail, tail_tau, base=0.9):
    """CR-RC pulse plus an exponential that starts at the signal: tail > 0 stays below the baseline (a
    pole-zero left under-compensated), tail < 0 is an undershoot above it."""
    shifted = np.clip(time - start, 0, None)
    return crrc(time, start, depth, tau, base) - tail * depth * (1 - np.exp(-shifted / tau)) * np.exp(-shifted / tail_tau)


def test_crrc_alone_leaves_its_own_tail():
    # x e^(1-x) at 150 ns after a 20 ns peak (x = 8.5) is 0.47 % of the peak
    time = np.linspace(0, 600e-9, 6001)
    figures = measure.tail_figures(time, crrc(time, 200e-9, 30e-3, 20e-9), 200e-9, 600e-9)
    assert figures["tail_pct"] == pytest.approx(8.5 * math.exp(1 - 8.5) * 100, rel=0.01)
    assert figures["tail_signed_pct"] > 0


@pytest.mark.parametrize("sign", [1, -1])
def test_known_tail_both_signs(sign):
    # an 8 ns CR-RC (its own share at peak + 150 ns is 1e-7 of the peak) with a 45 ns exponential of 5 % of
    # the depth: 5 % x e^(-(peaking + 150 ns)/45 ns) of the depth, below the baseline or above it
    time = np.linspace(0, 600e-9, 12001)
    value = tailed(time, 200e-9, 30e-3, 8e-9, sign * 0.05, 45e-9)
    figures = measure.tail_figures(time, value, 200e-9, 600e-9)
    depth, peaking, _ = measure.falling_peak(time, value, 200e-9, 600e-9)
    expected = 5 * math.exp(-(peaking + 150e-9) / 45e-9) * 30e-3 / depth
    assert figures["tail_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["tail_signed_pct"] == pytest.approx(sign * expected, rel=0.01)
    assert figures["tail_at_delay_pct"] == pytest.approx(sign * expected, rel=0.01)


def test_late_undershoot_counts():
    # an undershoot that crosses the baseline before peak + 150 ns and is largest later is caught by the window
    time = np.linspace(0, 700e-9, 14001)
    shifted = np.clip(time - 200e-9, 0, None)
    value = crrc(time, 200e-9, 30e-3, 20e-9) + 30e-3 * 0.02 * (shifted / 200e-9) * np.exp(1 - shifted / 200e-9)
    figures = measure.tail_figures(time, value, 200e-9, 600e-9)
    assert figures["tail_signed_pct"] < 0
    assert figures["tail_pct"] > abs(figures["tail_at_delay_pct"])


def test_run_too_short_for_the_tail_fails():
    time = np.linspace(0, 450e-9, 4501)
    with pytest.raises(MeasureError):
        measure.tail_figures(time, crrc(time, 200e-9, 30e-3, 20e-9), 200e-9, 450e-9)


def test_pulse_bench_prints_the_tail(tmp_path, monkeypatch):
    time = np.linspace(0, 600e-9, 6001)
    write_table(tmp_path / "pulse.txt", {"time": time, "v(out)": tailed(time, 200e-9, 30e-3, 8e-9, 0.05, 45e-9)})
    figures = measure.bench_pulse(tmp_path)
    assert figures["tail_pct"] == pytest.approx(measure.tail_figures(time, tailed(time, 200e-9, 30e-3, 8e-9, 0.05, 45e-9),
                                                                     200e-9, 600e-9)["tail_pct"], rel=1e-6)
    assert figures["tail_pct"] > 0.1 and figures["gain_mv_per_fc"] == pytest.approx(3.0, rel=0.1)


def test_pulse_bench_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_pulse(tmp_path)


# LINEARITY

def sweep(charges, amplitudes, base=1.0):
    time = np.linspace(0, 200e-9 + 400e-9 * len(charges), 40001)
    value = np.full_like(time, base)
    starts = [200e-9 + 400e-9 * index for index in range(len(charges))]
    for start, amplitude in zip(starts, amplitudes):
        value += crrc(time, start, amplitude, 20e-9, base=0)
    return time, value, starts


def test_linear_sweep_has_no_nonlinearity():
    charges = [5, 10, 20, 30, 40, 50]
    time, value, starts = sweep(charges, [3e-3 * q for q in charges])
    figures = measure.linearity_figures(time, value, starts, charges, 400e-9, 1.2, 150e-9)
    assert figures["nonlinearity_pct"] < 0.01
    assert figures["high_margin_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["low_margin_v"] == pytest.approx(1.0 - 0.150, abs=1e-4)


def test_one_point_off_by_one_percent():
    # a 1.5 mV error at 20 fC leaves a residual of (1 - leverage) = 0.855 of it after the fit
    charges = [5, 10, 20, 30, 40, 50]
    amplitudes = [3e-3 * q for q in charges]
    amplitudes[2] += 1.5e-3
    time, value, starts = sweep(charges, amplitudes)
    figures = measure.linearity_figures(time, value, starts, charges, 400e-9, 1.2, 150e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0.855, abs=0.01)


def test_compression_at_full_scale():
    charges = [5, 10, 20, 30, 40, 50]
    amplitudes = [3e-3 * q * (1 - 0.002 * q) for q in charges]
    time, value, starts = sweep(charges, amplitudes)
    figures = measure.linearity_figures(time, value, starts, charges, 400e-9, 1.2, 150e-9)
    assert 1.0 < figures["nonlinearity_pct"] < 4.0


def test_sweep_needs_pulses():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.linearity_figures(time, np.ones_like(time), [200e-9], [5], 400e-9, 1.2, 150e-9)


# SETTLING

def test_settling_of_an_exponential():
    time = np.linspace(0, 20e-6, 200001)
    value = 1 - np.exp(-time / 1e-6)
    assert measure.settling_time(time, value, 0.01, 15e-6, 20e-6) == pytest.approx(math.log(100) * 1e-6, rel=1e-3)


def test_unsettled_value_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, time / 20e-6, 0.01, 15e-6, 20e-6)


# NOISE

def test_enc_known_answer():
    assert measure.enc_electrons(1e-3, 3.0) == pytest.approx(1e-3 / (3e-3 * 1.602176634e-4), rel=1e-9)
    assert measure.enc_electrons(1e-3, 3.0) == pytest.approx(2080.5, abs=0.5)


def test_enc_rejects_zero_gain():
    with pytest.raises(MeasureError):
        measure.enc_electrons(1e-3, 0.0)


# LOOPS

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_unity(gain, first, second, low, high):
    """Unity-gain frequency of two_pole, found by bisection on the exact expression between low and high."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 11, 4001)
    ratio = two_pole(frequency, 1000, 1e6, 1.2e9)
    margin, crossing = measure.phase_margin(frequency, ratio)
    # |T| = 1 where 1000 / (w/w1 * sqrt(1 + (w/w2)^2)) = 1
    low = two_pole_unity(1000, 1e6, 1.2e9, 1e6, 1e10)
    expected = 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 1.2e9))
    assert crossing == pytest.approx(low, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)
    assert 50 < margin < 60


def test_return_ratio_inverts_the_injections():
    voltage_ratio, current_ratio = 250.0 - 40j, 3e4 + 5e3j
    v1 = -1 / (1 + voltage_ratio)
    i2 = current_ratio / (1 + current_ratio)
    expected = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    assert measure.return_ratio(v1, i2) == pytest.approx(expected, rel=1e-9)


def test_loop_below_one_fails():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e8))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 5, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1000, 1e9, 1e10))


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 400)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e6, 1e8))


def shaped_loop(frequency, log_gain, phase):
    """Return ratio with a given log10 magnitude and phase in degrees, each a function of log10 frequency. Below
    3.16 MHz the phase ramps from 0 at 10 kHz, so that every loop starts as negative feedback."""
    x = np.log10(frequency)
    return 10 ** log_gain(x) * np.exp(1j * np.radians(np.where(x < 6.5, phase(6.5) * (x - 4) / 2.5, phase(x))))


def cubic_gain(x):
    # log10 |T| crosses 0 falling at 10 MHz, rising at 100 MHz and falling at 1 GHz
    return -0.5 * (x - 7) * (x - 8) * (x - 9)


@pytest.mark.parametrize("margins", [(40.0, 70.0), (70.0, 40.0)])
def test_phase_margin_is_the_worst_of_three_crossings(margins):
    # the phase runs linearly in log frequency from the first margin at 10 MHz to the second at 1 GHz, so the
    # rising crossing at 100 MHz lies half way between them
    first, last = margins
    frequency = np.logspace(4, 10.5, 2601)
    ratio = shaped_loop(frequency, cubic_gain, lambda x: first - 180 + (last - first) * (x - 7) / 2)
    found = measure.unity_crossings(frequency, ratio)
    assert [crossing for crossing, _ in found] == pytest.approx([1e7, 1e8, 1e9], rel=1e-3)
    assert [margin for _, margin in found] == pytest.approx([first, (first + last) / 2, last], abs=0.05)
    margin, crossing = measure.phase_margin(frequency, ratio)
    assert margin == pytest.approx(min(margins), abs=0.05)
    assert crossing == pytest.approx(1e7 if first < last else 1e9, rel=1e-3)


def test_negative_margin_at_a_later_crossing_is_reported():
    frequency = np.logspace(4, 10.5, 2601)
    ratio = shaped_loop(frequency, cubic_gain, lambda x: -90 - 60 * (x - 7))
    margin, crossing = measure.phase_margin(frequency, ratio)
    assert margin == pytest.approx(-30.0, abs=0.05)
    assert crossing == pytest.approx(1e9, rel=1e-3)


def test_gain_margin_of_three_equal_poles():
    # A / (1 + s/p)^3 reaches -180 degrees at sqrt(3) p, where its gain is A / 8
    frequency = np.logspace(3, 11, 3201)
    s = 1j * frequency / 1e7
    margin, crossing = measure.gain_margin(frequency, 4 / (1 + s) ** 3)
    assert margin == pytest.approx(20 * math.log10(2), abs=0.01)
    assert crossing == pytest.approx(math.sqrt(3) * 1e7, rel=1e-3)


@pytest.mark.parametrize("gains", [(-20.0, -12.0), (-12.0, -20.0)])
def test_gain_margin_is_the_worst_of_two_phase_crossings(gains):
    # the phase passes -180 degrees falling at 1 GHz and rising at 3.16 GHz, and stays at -140 degrees above
    # 5.6 GHz; the gain in dB runs linearly in log frequency from the first given value to the second
    first, last = gains
    frequency = np.logspace(4, 10.5, 2601)
    phase = lambda x: np.where(x < 9, -90 - 90 * (x - 7) / 2,
                               -180 - 40 * np.sin(2 * np.pi * np.clip(x - 9, None, 0.75)))
    gain = lambda x: np.where(x < 9, 1 - (x - 7) / 2 * (1 - first / 20),
                              (first + (last - first) * (x - 9) / 0.5) / 20 - np.clip(x - 9.5, 0, None))
    ratio = shaped_loop(frequency, gain, phase)
    margin, crossing = measure.gain_margin(frequency, ratio)
    assert margin == pytest.approx(-max(gains), abs=0.05)
    assert crossing == pytest.approx(1e9 if first > last else 10 ** 9.5, rel=2e-3)


def test_loop_that_never_reaches_180_degrees_has_an_unbounded_gain_margin():
    # two poles lag by less than 180 degrees at every frequency
    frequency = np.logspace(3, 11, 801)
    ratio = two_pole(frequency, 1000, 1e6, 1.2e9)
    assert measure.phase_margin(frequency, ratio)[0] > 50
    margin, crossing = measure.gain_margin(frequency, ratio)
    assert margin == math.inf
    assert crossing is None


def test_phase_that_turns_back_just_short_of_180_degrees_has_an_unbounded_gain_margin():
    frequency = np.logspace(4, 10.5, 2601)
    phase = lambda x: -90 - 89 * np.sin(np.pi * np.clip((x - 7) / 3, 0, 1))
    ratio = shaped_loop(frequency, lambda x: 1 - (x - 7) / 2, phase)
    assert np.min(np.degrees(np.unwrap(np.angle(ratio)))) == pytest.approx(-179, abs=0.01)
    assert measure.gain_margin(frequency, ratio) == (math.inf, None)
    phase_deeper = lambda x: -90 - 91 * np.sin(np.pi * np.clip((x - 7) / 3, 0, 1))
    margin, crossing = measure.gain_margin(frequency, shaped_loop(frequency, lambda x: 1 - (x - 7) / 2, phase_deeper))
    assert math.isfinite(margin) and crossing is not None


def test_loop_still_above_one_at_the_sweep_end_fails():
    frequency = np.logspace(4, 8.7, 1881)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.phase_margin(frequency, shaped_loop(frequency, cubic_gain, lambda x: -100 + 0 * x))


def test_sweep_too_coarse_at_a_crossing_fails():
    frequency = np.logspace(4, 10.5, 14)
    ratio = shaped_loop(frequency, cubic_gain, lambda x: -100 - 30 * (x - 7))
    with pytest.raises(MeasureError, match="too coarse"):
        measure.phase_margin(frequency, ratio)


def notch_loop(frequency, lift):
    # unity gain at 100 MHz with 30.5 degrees of margin; the phase passes -180 degrees at 407 MHz, inside a narrow
    # notch that the 20 points a decade straddle at 398 MHz (-56.7 dB) and 447 MHz (-21.45 dB), each lifted by lift
    notch = lambda x: 2.5 * np.exp(-((x - 8.61) / 0.03) ** 2)
    return shaped_loop(frequency, lambda x: 1 - (x - 7) - notch(x) + lift, lambda x: -180 - 50 * (x - 8.61))


def test_coarse_phase_crossing_in_a_deep_notch_gives_a_bound():
    frequency = np.logspace(4, 10.5, 131)
    margin, crossing = measure.gain_margin(frequency, notch_loop(frequency, 0.0))
    assert margin == pytest.approx(21.45, abs=0.01)
    assert crossing == pytest.approx(10 ** 8.6, rel=1e-6)
    assert measure.phase_margin(frequency, notch_loop(frequency, 0.0))[0] == pytest.approx(30.5, abs=0.05)


def test_coarse_phase_crossing_near_unity_still_fails():
    frequency = np.logspace(4, 10.5, 131)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.gain_margin(frequency, notch_loop(frequency, 0.5))


@pytest.mark.parametrize("spoil", ["nan", "short", "falling"])
def test_garbled_loop_fails(spoil):
    frequency = np.logspace(3, 11, 801)
    ratio = two_pole(frequency, 1000, 1e6, 1e8)
    if spoil == "nan":
        ratio[400] = np.nan
    elif spoil == "short":
        ratio = ratio[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, ratio)
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency, ratio)


def test_unbounded_gain_margin_still_fails_a_garbled_loop():
    frequency = np.logspace(3, 11, 801)
    ratio = two_pole(frequency, 1000, 1e6, 1.2e9)
    ratio[300] = np.inf
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency, ratio)
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency[:-1], two_pole(frequency, 1000, 1e6, 1.2e9))


def three_pole(frequency, gain, first, second, third):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second) * (1 + s / third))


def bench_loops(frequency, worse_cascode):
    # the cascode loop at one detector has its upper poles lower, so both its margins are smaller
    loops = {"cdet0": (1000, 1e6, 1.2e9, 1e11), "cdet47": (1000, 1e5, 1e9, 1e11), "shaper": (300, 1e6, 2e9, 2e10),
             "cascode_cdet0": (100, 1e7, 1e9, 2e10), "cascode_cdet47": (100, 1e7, 1e9, 2e10),
             "replica": (30, 1e7, 5e8, 1e10)}
    loops[worse_cascode] = (100, 1e7, 3e8, 3e9)
    return {name: three_pole(frequency, *poles) for name, poles in loops.items()}


@pytest.mark.parametrize("worse", ["cascode_cdet0", "cascode_cdet47"])
def test_cascode_figures_take_the_worse_detector_in_both_orders(tmp_path, monkeypatch, capsys, worse):
    frequency = np.logspace(3, 12, 3601)
    ratios = bench_loops(frequency, worse)
    write_table(tmp_path / "loop.txt", loop_table(frequency, ratios))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["measure.py", "loop"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == measure.PRINTED["loop"]
    details = dict(line.split(" = ") for line in (tmp_path / "details.txt").read_text().splitlines())

    better = "cascode_cdet47" if worse == "cascode_cdet0" else "cascode_cdet0"
    margin, _ = measure.phase_margin(frequency, ratios[worse])
    gain, _ = measure.gain_margin(frequency, ratios[worse])
    assert float(printed["pm_cascode_deg"]) == pytest.approx(margin, abs=1e-4)
    assert float(printed["gm_cascode_db"]) == pytest.approx(gain, abs=1e-4)
    assert float(details[f"pm_{worse}_deg"]) == pytest.approx(margin, abs=1e-4)
    assert float(details[f"pm_{better}_deg"]) > margin + 5
    assert float(details[f"gm_{better}_db"]) > gain + 3
    for name in ("cdet0", "cdet47", "shaper", "replica"):
        assert float(printed[f"pm_{name}_deg"]) == pytest.approx(measure.phase_margin(frequency, ratios[name])[0],
                                                                 abs=1e-4)
        assert float(printed[f"gm_{name}_db"]) == pytest.approx(measure.gain_margin(frequency, ratios[name])[0],
                                                                abs=1e-4)


def test_replica_loop_figures_are_its_own(tmp_path, monkeypatch, capsys):
    # two poles at 10 and 300 MHz with a gain of 30: |T| = 1 where (f / 300 MHz)^2 is close to (sqrt(5) - 1) / 2,
    # at about 236 MHz, and the margin is 180 - 87.6 - 38.2 degrees
    frequency = np.logspace(3, 12, 3601)
    ratios = bench_loops(frequency, "cascode_cdet0")
    ratios["replica"] = two_pole(frequency, 30, 1e7, 3e8)
    write_table(tmp_path / "loop.txt", loop_table(frequency, ratios))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["measure.py", "loop"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low = two_pole_unity(30, 1e7, 3e8, 1e8, 1e9)
    expected = 180 - math.degrees(math.atan(low / 1e7) + math.atan(low / 3e8))
    assert low == pytest.approx(236e6, rel=0.01)
    assert expected == pytest.approx(54.2, abs=0.1)
    assert float(printed["pm_replica_deg"]) == pytest.approx(expected, abs=0.05)
    assert "gm_replica_db" not in printed
    details = dict(line.split(" = ") for line in (tmp_path / "details.txt").read_text().splitlines())
    assert details["gm_replica_db"] == "inf"
    assert float(details["crossover_replica_mhz"]) == pytest.approx(low / 1e6, rel=1e-3)
    assert "phase_crossover_replica_mhz" not in details


@pytest.mark.parametrize("name, value", [("pm_replica_deg", math.inf), ("gm_replica_db", math.nan),
                                         ("gm_replica_db", -math.inf)])
def test_figure_that_is_not_finite_fails_unless_an_unbounded_gain_margin(name, value, tmp_path, monkeypatch):
    figures = {printed: 60.0 for printed in measure.PRINTED["loop"]}
    figures[name] = value
    monkeypatch.setitem(measure.BENCHES, "loop", lambda folder: figures)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", "loop"])
    assert "not finite" in str(stop.value.code)


@pytest.mark.parametrize("worse, dropped", [("cascode_cdet0", "replica"), ("cascode_cdet47", "cascode_cdet0")])
def test_loop_bench_without_one_of_its_loops_fails(worse, dropped, tmp_path, monkeypatch):
    frequency = np.logspace(3, 12, 3601)
    ratios = bench_loops(frequency, worse)
    del ratios[dropped]
    write_table(tmp_path / "loop.txt", loop_table(frequency, ratios))
    with pytest.raises(MeasureError, match=dropped):
        measure.bench_loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", "loop"])
    assert stop.value.code not in (0, None)


# HEADROOM

def headroom_table(first, second, count=50):
    table = {"time": np.linspace(0, 600e-9, count)}
    for device, margin in zip(["stack_m1", "stack_m2"], (first, second)):
        table[f"vds_{device}"] = np.full(count, 0.3)
        table[f"vdsat_{device}"] = np.full(count, 0.3 - margin)
    for device in ["stack_regulationinput", "stack_regulationcascode", "stack_regulationload", "ota_tail",
                   "follower_source"]:
        table[f"vds_{device}"] = np.full(count, 0.5)
        table[f"vdsat_{device}"] = np.full(count, 0.1)
    table["vds_stack_m2"][40] -= 0.02
    table["replica_offset"] = np.full(count, -3e-3)
    return table


@pytest.mark.parametrize("order", [(0.10, 0.05), (0.05, 0.10)])
def test_headroom_picks_the_least_in_both_orders(tmp_path, order):
    write_table(tmp_path / "headroom.txt", headroom_table(*order))
    figures = measure.bench_headroom(tmp_path)
    expected = {(0.10, 0.05): 30.0, (0.05, 0.10): 50.0}[order]
    assert figures["margin_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["ota_tail_margin_mv"] == pytest.approx(400.0, abs=1e-6)
    assert figures["regulation_margin_mv"] == pytest.approx(400.0, abs=1e-6)
    assert figures["replica_offset_mv"] == pytest.approx(3.0, abs=1e-6)


def test_headroom_ignores_devices_outside_the_stack(tmp_path):
    table = headroom_table(0.1, 0.1)
    table["vdsat_ota_tail"][:] = 0.6
    write_table(tmp_path / "headroom.txt", table)
    figures = measure.bench_headroom(tmp_path)
    assert figures["margin_mv"] == pytest.approx(80.0, abs=1e-6)
    assert figures["ota_tail_margin_mv"] == pytest.approx(-100.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0.15, 0.25), (0.25, 0.15)])
def test_regulation_margin_is_the_least_of_its_devices(tmp_path, order):
    table = headroom_table(0.1, 0.1)
    table["vdsat_stack_regulationinput"][:] = 0.5 - order[0]
    table["vdsat_stack_regulationcascode"][:] = 0.5 - order[1]
    write_table(tmp_path / "headroom.txt", table)
    figures = measure.bench_headroom(tmp_path)
    assert figures["regulation_margin_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["regulationinput_margin_mv"] == pytest.approx(order[0] * 1e3, abs=1e-6)
    assert figures["follower_source_margin_mv"] == pytest.approx(400.0, abs=1e-6)


def test_headroom_device_named_like_a_summary_fails(tmp_path):
    table = headroom_table(0.1, 0.1)
    table["vds_stack_regulation"] = table["vds_stack_regulationinput"]
    table["vdsat_stack_regulation"] = table["vdsat_stack_regulationinput"]
    write_table(tmp_path / "headroom.txt", table)
    with pytest.raises(MeasureError):
        measure.bench_headroom(tmp_path)


def test_headroom_without_the_follower_source_fails(tmp_path):
    table = headroom_table(0.1, 0.1)
    del table["vds_follower_source"], table["vdsat_follower_source"]
    write_table(tmp_path / "headroom.txt", table)
    with pytest.raises(MeasureError):
        measure.bench_headroom(tmp_path)


def test_headroom_without_its_saturation_column_fails(tmp_path):
    table = headroom_table(0.1, 0.1)
    del table["vdsat_stack_m1"]
    write_table(tmp_path / "headroom.txt", table)
    with pytest.raises(MeasureError):
        measure.bench_headroom(tmp_path)


# FUNCTION

def function_columns(gains, out_taus, current_taus, stop=165.4e-6):
    """Start-up of every case of the function deck: from the start of its supply ramp the output settles from
    30 mV below its baseline and the supply current from zero, each with its own time constant, and its 1, 10
    and 50 fC pulses follow with its own gain. Before the ramp the supply is off and both read zero."""
    signals = [ramp + measure.FUNCTION_SIGNAL + offset
               for ramp in measure.FUNCTION_CASES.values() for offset in (0, 0.4e-6, 0.8e-6)]
    coarse = np.arange(0, stop, 10e-9)
    fine = []
    for signal in signals:
        coarse = coarse[(coarse < signal - 30e-9) | (coarse >= signal + 80e-9)]
        fine.append(np.arange(signal - 30e-9, signal + 80e-9, 0.1e-9))
    time = np.sort(np.concatenate([coarse] + fine))
    time = time[time <= stop]
    out, current = np.zeros_like(time), np.zeros_like(time)
    for case, ramp in measure.FUNCTION_CASES.items():
        since = time - ramp
        on = since >= 0
        signal = ramp + measure.FUNCTION_SIGNAL
        value = 1.0 - 0.03 * np.exp(-since[on] / out_taus[case])
        for offset, charge in ((0, 1), (0.4e-6, 10), (0.8e-6, 50)):
            value += crrc(time[on], signal + offset, gains[case] * charge * 1e-3, 20e-9, base=0)
        out[on] = value
        current[on] = 2.5e-3 * (1 - np.exp(-since[on] / current_taus[case]))
    return {"time": time, "v(out)": out, "supply_current": current}


def expected_startup_us(gain, out_tau, current_tau):
    # the output is settled within 1 % of the 50 fC amplitude, the current within 1 % of its final value
    return max(out_tau * math.log(0.03 / (0.01 * 50 * gain * 1e-3)), current_tau * math.log(100)) * 1e6


FUNCTION_GAINS = {"cold": 2.9, "dropout_1us": 2.7, "dropout_3us": 3.2, "dropout_20us": 3.1, "sag_0v6": 3.0,
                  "sag_0v8": 2.95, "ramp_down": 3.05}
FUNCTION_OUT_TAUS = {"cold": 1.2e-6, "dropout_1us": 0.6e-6, "dropout_3us": 0.9e-6, "dropout_20us": 1.5e-6,
                     "sag_0v6": 1.1e-6, "sag_0v8": 0.8e-6, "ramp_down": 1.3e-6}
FUNCTION_CURRENT_TAUS = {"cold": 1.0e-6, "dropout_1us": 1.6e-6, "dropout_3us": 0.5e-6, "dropout_20us": 0.7e-6,
                         "sag_0v6": 1.2e-6, "sag_0v8": 0.9e-6, "ramp_down": 1.1e-6}


def test_function_cases_known_answer(tmp_path):
    write_table(tmp_path / "function.txt", function_columns(FUNCTION_GAINS, FUNCTION_OUT_TAUS, FUNCTION_CURRENT_TAUS))
    figures = measure.bench_function(tmp_path)
    for case in measure.FUNCTION_CASES:
        expected = expected_startup_us(FUNCTION_GAINS[case], FUNCTION_OUT_TAUS[case], FUNCTION_CURRENT_TAUS[case])
        assert figures[f"{case}_startup_us"] == pytest.approx(expected, rel=0.01)
        assert figures[f"{case}_gain_mv_per_fc"] == pytest.approx(FUNCTION_GAINS[case], rel=0.01)

    # the slowest is the 1 us dropout's current, the farthest gain that same case's 2.7
    assert figures["startup_us"] == pytest.approx(1.6 * math.log(100), rel=0.01)
    assert figures["gain_mv_per_fc"] == pytest.approx(2.7, rel=0.01)


@pytest.mark.parametrize("late", ["out", "current"])
def test_startup_takes_the_later_of_output_and_current(tmp_path, late):
    out_taus = {case: 0.5e-6 for case in measure.FUNCTION_CASES}
    current_taus = {case: 0.5e-6 for case in measure.FUNCTION_CASES}
    out_taus["dropout_20us"], current_taus["dropout_20us"] = (1.8e-6, 0.7e-6) if late == "out" else (0.7e-6, 1.5e-6)
    write_table(tmp_path / "function.txt", function_columns(FUNCTION_GAINS, out_taus, current_taus))
    figures = measure.bench_function(tmp_path)
    if late == "out":
        expected = 1.8 * math.log(0.03 / (0.01 * 50 * 3.1e-3))
    else:
        expected = 1.5 * math.log(100)
    assert figures["dropout_20us_startup_us"] == pytest.approx(expected, rel=0.01)
    assert figures["startup_us"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("slow", ["cold", "dropout_3us", "sag_0v8"])
@pytest.mark.parametrize("other", ["dropout_1us", "dropout_20us", "sag_0v6", "ramp_down"])
def test_startup_is_the_slowest_case_in_both_orders(tmp_path, slow, other):
    current_taus = {case: 0.5e-6 for case in measure.FUNCTION_CASES}
    current_taus[slow], current_taus[other] = 1.5e-6, 1.2e-6
    write_table(tmp_path / "function.txt", function_columns(FUNCTION_GAINS, FUNCTION_OUT_TAUS, current_taus))
    assert measure.bench_function(tmp_path)["startup_us"] == pytest.approx(1.5 * math.log(100), rel=0.01)


@pytest.mark.parametrize("first, second, expected", [(2.6, 3.35, 2.6), (3.35, 2.6, 2.6), (2.7, 3.4, 3.4),
                                                     (3.4, 2.7, 3.4)])
def test_gain_is_the_case_farthest_from_the_centre_in_both_orders(tmp_path, first, second, expected):
    gains = dict(FUNCTION_GAINS, cold=3.0, dropout_1us=first, dropout_3us=3.05, dropout_20us=second)
    write_table(tmp_path / "function.txt", function_columns(gains, FUNCTION_OUT_TAUS, FUNCTION_CURRENT_TAUS))
    assert measure.bench_function(tmp_path)["gain_mv_per_fc"] == pytest.approx(expected, rel=0.01)


def spice_time(text):
    return float(text.replace("u", "e-6"))


def test_function_cases_match_the_deck():
    deck = (ROOT / "benches" / "function.sp").read_text().replace("\n+", " ")
    points = deck[deck.index("vdd vdd 0 pwl(") + len("vdd vdd 0 pwl("):].split(")")[0].split()
    times, values = points[0::2], points[1::2]
    ramps = [spice_time(times[index]) for index in range(len(values) - 1)
             if values[index] != "{vdd}" and values[index + 1] == "{vdd}"]
    assert ramps == pytest.approx(list(measure.FUNCTION_CASES.values()), abs=1e-12)
    starts = [spice_time(line.split("start=")[1]) for line in deck.splitlines()
              if line.startswith("X") and " signals start=" in line]
    assert starts == pytest.approx([ramp + measure.FUNCTION_SIGNAL for ramp in ramps], abs=1e-12)


def test_function_run_ending_before_the_last_case_fails(tmp_path):
    columns = function_columns(FUNCTION_GAINS, FUNCTION_OUT_TAUS, FUNCTION_CURRENT_TAUS, stop=160e-6)
    write_table(tmp_path / "function.txt", columns)
    with pytest.raises(MeasureError):
        measure.bench_function(tmp_path)


def test_function_without_the_supply_current_fails(tmp_path):
    columns = function_columns(FUNCTION_GAINS, FUNCTION_OUT_TAUS, FUNCTION_CURRENT_TAUS)
    del columns["supply_current"]
    write_table(tmp_path / "function.txt", columns)
    with pytest.raises(MeasureError):
        measure.bench_function(tmp_path)


def test_channel_dead_after_a_dropout_fails(tmp_path):
    columns = function_columns(FUNCTION_GAINS, FUNCTION_OUT_TAUS, FUNCTION_CURRENT_TAUS)
    dead = columns["time"] >= measure.FUNCTION_CASES["dropout_3us"]
    columns["v(out)"][dead], columns["supply_current"][dead] = 0.0, 0.0
    write_table(tmp_path / "function.txt", columns)
    with pytest.raises(MeasureError):
        measure.bench_function(tmp_path)


# SUPPLY

def supply_sweep(low=100e3, high=100e6, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def test_supply_flat_transfer_known_answer():
    # 0.1 everywhere: 20 dB, and 1 mV rms of supply noise gives 100 uV rms at the output
    frequency = supply_sweep()
    figures = measure.supply_figures(frequency, np.full(frequency.shape, 0.1 + 0j), 3.0)
    assert figures["rejection_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["output_noise_uv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["supply_noise_e"] == pytest.approx(100e-6 / (3e-3 * 1.602176634e-4), rel=1e-9)


def test_supply_noise_integral_known_answer():
    # |out/vdd|^2 = f / 100 MHz integrates exactly with the trapezoid: the rms is
    # 1 mV sqrt((100 MHz^2 - 1 MHz^2) / (2 * 100 MHz * 99 MHz)), and the least rejection is 0 dB at 100 MHz
    frequency = supply_sweep()
    transfer = np.sqrt(frequency / 100e6) * np.exp(-1j * frequency / 30e6)
    figures = measure.supply_figures(frequency, transfer, 3.0)
    expected = 1e-3 * math.sqrt((100e6 ** 2 - 1e6 ** 2) / (2 * 100e6 * 99e6))
    assert figures["output_noise_uv"] == pytest.approx(expected * 1e6, rel=1e-6)
    assert figures["rejection_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["worst_mhz"] == pytest.approx(100.0)


def resonance(frequency, peak, centre, quality):
    """Peak at centre with the given magnitude on a floor that falls away from it."""
    ratio = frequency / centre
    return peak / (1 + 1j * quality * (ratio - 1 / ratio))


@pytest.mark.parametrize("peak", [0.5, 0.05])
def test_supply_rejection_is_the_peak_not_its_inverse(peak):
    frequency = supply_sweep()
    figures = measure.supply_figures(frequency, resonance(frequency, peak, 12.589254e6, 2.0), 3.0)
    assert figures["rejection_db"] == pytest.approx(-20 * math.log10(peak), abs=0.01)
    assert figures["worst_mhz"] == pytest.approx(12.589254, rel=1e-6)


def test_supply_peak_below_the_band_does_not_count():
    # a peak of 0.9 at 200 kHz and 0.3 at 1 MHz, where the band starts
    frequency = supply_sweep()
    transfer = resonance(frequency, 0.9, 200e3, 1.0)
    expected = abs(resonance(np.array([1e6]), 0.9, 200e3, 1.0)[0])
    figures = measure.supply_figures(frequency, transfer, 3.0)
    assert figures["rejection_db"] == pytest.approx(-20 * math.log10(expected), abs=0.01)
    assert figures["worst_mhz"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(0.4, 0.2), (0.2, 0.4)])
def test_supply_rejection_takes_the_worse_of_two_peaks_in_both_orders(order):
    frequency = supply_sweep()
    transfer = resonance(frequency, order[0], 2e6, 8.0) + resonance(frequency, order[1], 40e6, 8.0)
    figures = measure.supply_figures(frequency, transfer, 3.0)
    assert figures["rejection_db"] == pytest.approx(-20 * math.log10(max(order)), abs=0.2)
    assert figures["worst_mhz"] == pytest.approx(2.0 if order[0] > order[1] else 40.0, rel=0.1)


def test_supply_noise_scales_with_the_gain():
    frequency = supply_sweep()
    transfer = np.full(frequency.shape, 0.1 + 0j)
    assert (measure.supply_figures(frequency, transfer, 1.5)["supply_noise_e"]
            == pytest.approx(2 * measure.supply_figures(frequency, transfer, 3.0)["supply_noise_e"], rel=1e-9))


@pytest.mark.parametrize("low, high", [(2e6, 100e6), (100e3, 50e6)])
def test_supply_sweep_short_of_the_band_fails(low, high):
    frequency = supply_sweep(low, high)
    with pytest.raises(MeasureError):
        measure.supply_figures(frequency, np.full(frequency.shape, 0.1 + 0j), 3.0)


def supply_tables(folder, transfer=0.1):
    frequency = supply_sweep()
    write_table(folder / "supply.txt", {"frequency": frequency, "out_re": np.full(frequency.shape, transfer),
                                        "out_im": np.zeros(frequency.shape)})
    time = np.linspace(0, 450e-9, 4501)
    write_table(folder / "supply_pulse.txt", {"time": time, "v(out)": crrc(time, 50e-9, 15e-3, 20e-9)})


def test_supply_bench_takes_its_gain_from_its_own_pulse(tmp_path):
    supply_tables(tmp_path)
    figures = measure.bench_supply(tmp_path)
    assert figures["gain_mv_per_fc"] == pytest.approx(1.5, rel=1e-3)
    assert figures["rejection_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["rejection_1mhz_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["supply_noise_e"] == pytest.approx(100e-6 / (1.5e-3 * 1.602176634e-4), rel=1e-3)


@pytest.mark.parametrize("spoil", ["missing", "pulse missing", "nan", "no imaginary part", "falling frequency"])
def test_supply_bench_with_a_missing_or_garbled_table_fails(tmp_path, spoil):
    supply_tables(tmp_path)
    table = tmp_path / "supply.txt"
    lines = table.read_text().splitlines()
    if spoil == "missing":
        table.unlink()
    elif spoil == "pulse missing":
        (tmp_path / "supply_pulse.txt").unlink()
    elif spoil == "nan":
        table.write_text("\n".join(lines[:10] + [lines[10].replace(lines[10].split()[1], "nan")] + lines[11:]))
    elif spoil == "no imaginary part":
        table.write_text("\n".join(" ".join(line.split()[:2]) for line in lines))
    else:
        table.write_text("\n".join(lines[:1] + lines[1:][::-1]))
    with pytest.raises(MeasureError):
        measure.bench_supply(tmp_path)


def test_supply_bench_prints_its_row_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    supply_tables(tmp_path)
    measure.main(["measure.py", "supply"])
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["rejection_db", "supply_noise_e"]
    assert "rejection_20mhz_db = 20" in (tmp_path / "details.txt").read_text()


# TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_pulse(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "pulse.txt").write_text("time v(out)\n0 0.9\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        measure.bench_pulse(tmp_path)
    (tmp_path / "pulse.txt").write_text("time v(out)\n0 0.9\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        measure.bench_pulse(tmp_path)
    (tmp_path / "pulse.txt").write_text("time v(out)\n0 0.9 0.1\n")
    with pytest.raises(MeasureError):
        measure.bench_pulse(tmp_path)


@pytest.mark.parametrize("bench", ["pulse", "loop"])
def test_main_exits_nonzero_on_a_missing_table(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", bench])
    assert stop.value.code not in (0, None)


def test_main_rejects_an_unknown_bench():
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", "nokit"])
    assert stop.value.code not in (0, None)


BLOCK_CURRENTS = {"bias": 0.2e-3, "preamp_bias": 0.1e-3, "preamp": 1.9e-3, "shaper": 0.1e-3, "follower": 0.2e-3}


def power_table(scale=1.0, drop=None):
    """An idle channel of 2.5 mA after a start-up at twice that, and its probed copy scaled by scale."""
    time = np.linspace(0, 20e-6, 2001)
    start = np.where(time < 10e-6, 2.0, 1.0)
    table = {"time": time, "supply_current": 2.5e-3 * start}
    for name, value in BLOCK_CURRENTS.items():
        table[f"{name}_current"] = value * scale * start
    if drop:
        del table[drop]
    return table


def test_power_needs_the_supply(tmp_path, monkeypatch):
    write_table(tmp_path / "power.txt", power_table())
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        measure.bench_power(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.bench_power(tmp_path)["power_mw"] == pytest.approx(3.0, rel=1e-9)


def test_power_splits_the_blocks(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_table(tmp_path / "power.txt", power_table())
    figures = measure.bench_power(tmp_path)
    assert figures["preamp_ma"] == pytest.approx(1.9, rel=1e-9)
    assert figures["follower_ma"] == pytest.approx(0.2, rel=1e-9)
    assert figures["shaper_ma"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_power_fails_when_the_copy_leaves_the_channel(tmp_path, monkeypatch, scale):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_table(tmp_path / "power.txt", power_table(scale))
    with pytest.raises(MeasureError, match="probed copy"):
        measure.bench_power(tmp_path)


def test_power_needs_every_block(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_table(tmp_path / "power.txt", power_table(drop="shaper_current"))
    with pytest.raises(MeasureError, match="shaper_current"):
        measure.bench_power(tmp_path)


def test_main_prints_only_row_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "headroom.txt", headroom_table(0.1, 0.05))
    measure.main(["measure.py", "headroom"])
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == measure.PRINTED["headroom"]
    assert "m1_margin_mv = 100" in (tmp_path / "details.txt").read_text()


# SUPPLY SKEW

def skew_columns(base_vddo, base_vdd, gain_vddo, gain_vdd, corner=1.08, other=1.18, bend=0.0):
    """Both channels of the skew deck: a baseline each, pulses of 10, 25 and 50 fC 400 ns apart with its own gain,
    the vdd-moved channel's 25 fC pulse off the line by bend (in volts), and the two supplies."""
    time = np.linspace(0, 1400e-9, 14001)
    starts = [200e-9, 600e-9, 1000e-9]
    columns = {"time": time}
    for name, base, gain in (("vddo", base_vddo, gain_vddo), ("vdd", base_vdd, gain_vdd)):
        value = np.full_like(time, base)
        for start, charge in zip(starts, measure.SKEW_CHARGES):
            extra = bend if (name == "vdd" and charge == 25) else 0.0
            value += crrc(time, start, gain * 1e-3 * charge + extra, 20e-9, base=0)
        columns[f"v(out_{name})"] = value
    columns["v(corner)"] = np.full_like(time, corner)
    columns["v(other)"] = np.full_like(time, other)
    return columns


def test_skew_margins_against_each_channels_own_vddo(tmp_path):
    # vddo moved: rail 1.18 V; vdd moved: its vddo stays at the corner's 1.08 V
    write_table(tmp_path / "skew.txt", skew_columns(1.0, 0.93, 3.0, 2.8))
    figures = measure.bench_skew(tmp_path)
    assert figures["vddo_moved_high_margin_v"] == pytest.approx(0.18, abs=1e-6)
    assert figures["vdd_moved_high_margin_v"] == pytest.approx(0.15, abs=1e-6)
    assert figures["vddo_moved_low_margin_v"] == pytest.approx(1.0 - 0.150, abs=1e-4)
    assert figures["vdd_moved_low_margin_v"] == pytest.approx(0.93 - 0.140, abs=1e-4)
    assert figures["vddo_moved_gain_mv_per_fc"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vdd_moved_gain_mv_per_fc"] == pytest.approx(2.8, rel=1e-3)
    assert figures["skew_v"] == pytest.approx(0.1)
    assert figures["margin_v"] == pytest.approx(0.15, abs=1e-6)
    assert figures["nonlinearity_pct"] < 0.01


@pytest.mark.parametrize("bases, expected", [((1.0, 0.95), 0.13), ((1.05, 0.93), 0.13), ((0.90, 0.93), 0.15)])
def test_skew_margin_is_the_worst_of_both_channels_in_both_orders(tmp_path, bases, expected):
    # (1.0, 0.95): the vdd-moved channel's high margin, 0.13 V, is the least; (1.05, 0.93): the vddo-moved
    # channel's, 0.13 V; (0.90, 0.93): the vdd-moved channel's high margin, 0.15 V, against lows of 0.75 and 0.79 V
    write_table(tmp_path / "skew.txt", skew_columns(*bases, 3.0, 2.8))
    assert measure.bench_skew(tmp_path)["margin_v"] == pytest.approx(expected, abs=1e-4)


def test_skew_nonlinearity_of_the_bent_channel(tmp_path):
    # 0.7 mV off the line at 25 fC, judged against the same least-squares line through zero and three points
    write_table(tmp_path / "skew.txt", skew_columns(1.0, 0.93, 3.0, 2.8, bend=0.7e-3))
    figures = measure.bench_skew(tmp_path)
    charges = np.array([0.0] + measure.SKEW_CHARGES)
    amplitudes = np.array([0.0, 28e-3, 70e-3 + 0.7e-3, 140e-3])
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    expected = np.max(np.abs(amplitudes - (slope * charges + intercept))) / 140e-3 * 100
    assert figures["vdd_moved_nonlinearity_pct"] == pytest.approx(expected, rel=0.02)
    assert figures["nonlinearity_pct"] == pytest.approx(expected, rel=0.02)
    assert figures["vddo_moved_nonlinearity_pct"] < 0.01


@pytest.mark.parametrize("missing", ["v(out_vdd)", "v(other)", "v(corner)"])
def test_skew_without_a_column_fails(tmp_path, missing):
    columns = skew_columns(1.0, 0.93, 3.0, 2.8)
    del columns[missing]
    write_table(tmp_path / "skew.txt", columns)
    with pytest.raises(MeasureError):
        measure.bench_skew(tmp_path)


def test_skew_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_skew(tmp_path)


def test_skew_deck_matches_the_measurement():
    deck = (ROOT / "benches" / "skew.sp").read_text()
    charges = [int(line.split("q=")[1].split("f")[0]) for line in deck.splitlines() if line.startswith("Xsignal")]
    starts = [float(line.split("start=")[1].rstrip("n")) * 1e-9 for line in deck.splitlines() if line.startswith("Xsignal")]
    assert charges == measure.SKEW_CHARGES
    assert starts == pytest.approx([200e-9 + measure.SKEW_SPACING * index for index in range(len(charges))])
