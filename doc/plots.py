#!/usr/bin/env python3
"""Plots of the datasheet, from the run folders that `make plots` fills.

    python3 doc/plots.py RUNS MODEL_ENC_CSV OUTPUT_FOLDER
    python3 doc/plots.py levels HEADROOM_RUN_FOLDER ...
"""
import csv
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
COLORS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
LOOPS = {
    "cdet0": "preamplifier, no detector",
    "cdet47": "preamplifier, 47 pF",
    "cascode_cdet0": "regulated cascode, no detector",
    "cascode_cdet47": "regulated cascode, 47 pF",
    "shaper": "shaper OTA",
}
LINEARITY_CHARGES = [5, 10, 20, 30, 40, 50]
LINEARITY_SPACING = 400e-9
ZIN_FREQUENCY, ZIN_LIMIT = 50e6, 250.0


# CURVES

def pulse_curve(table, start=measure.PULSE_START):
    """Time from the signal's start in ns and the output less its baseline in mV."""
    time, out = measure.column(table, "time"), measure.column(table, "v(out)")
    base = measure.baseline_before(time, out, start)
    keep = time >= start
    return (time[keep] - start) * 1e9, (out[keep] - base) * 1e3


def linearity_fit(table, charges=LINEARITY_CHARGES, spacing=LINEARITY_SPACING, first=200e-9):
    """Pulse depths in mV against charge, the straight line through them and the origin point, and each point's
    deviation from the line in % of the 50 fC depth, as the linearity bench's figure takes them."""
    time, out = measure.column(table, "time"), measure.column(table, "v(out)")
    starts = [first + spacing * index for index in range(len(charges))]
    depths = [measure.falling_peak(time, out, start, start + spacing - 2e-9)[0] * 1e3 for start in starts]
    charge = np.array([0.0] + list(charges))
    depth = np.array([0.0] + depths)
    slope, intercept = np.polyfit(charge, depth, 1)
    deviation = (depth - (slope * charge + intercept)) / depth[np.argmax(charge)] * 100
    return {"charge_fc": charge, "depth_mv": depth, "slope": slope, "intercept": intercept,
            "deviation_pct": deviation}


def impedance_curve(table):
    frequency = measure.column(table, "frequency")
    magnitude = np.hypot(measure.column(table, "zin_re"), measure.column(table, "zin_im"))
    return frequency, magnitude, measure.value_at(frequency, magnitude, ZIN_FREQUENCY)


def loop_curves(table):
    """Magnitude in dB, unwrapped phase in degrees, phase margin and crossover of each return ratio."""
    frequency = measure.column(table, "frequency")
    curves = {}
    for name in LOOPS:
        v1 = measure.column(table, f"{name}_v1_re") + 1j * measure.column(table, f"{name}_v1_im")
        i2 = measure.column(table, f"{name}_i2_re") + 1j * measure.column(table, f"{name}_i2_im")
        ratio = measure.return_ratio(v1, i2)
        margin, crossover = measure.phase_margin(frequency, ratio)
        curves[name] = {"frequency": frequency, "magnitude_db": 20 * np.log10(np.abs(ratio)),
                        "phase_deg": np.degrees(np.unwrap(np.angle(ratio))), "margin_deg": margin,
                        "crossover_hz": crossover}
    return curves


def detector_of(folder):
    """Detector capacitance in pF of a noise run made with --at cdet=VALUE, from its run folder's name."""
    match = re.search(r"_cdet_([0-9.]+)(p?)$", pathlib.Path(folder).name)
    if not match:
        raise MeasureError(f"{folder} is not a run folder of a cdet sweep")
    value = float(match.group(1))
    if match.group(2) == "" and value != 0:
        raise MeasureError(f"{folder} gives cdet without its unit")
    return value


def transistor_enc(folders):
    """Detector capacitance in pF and ENC in e- of each noise run, sorted by capacitance."""
    points = sorted((detector_of(folder), measure.bench_noise(pathlib.Path(folder))["enc_e"]) for folder in folders)
    if not points:
        raise MeasureError("no noise run of the cdet sweep was found")
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def model_enc(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing: make model-sweeps writes the model's ENC against detector "
                           f"capacitance there")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records or not {"cdet_pf", "enc_e"} <= set(records[0]):
        raise MeasureError(f"{path} has no cdet_pf and enc_e columns")
    try:
        cdet = np.array([float(record["cdet_pf"]) for record in records])
        enc = np.array([float(record["enc_e"]) for record in records])
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path} has a value that is not a number: {error}") from None
    if not (np.all(np.isfinite(cdet)) and np.all(np.isfinite(enc))) or np.any(enc <= 0):
        raise MeasureError(f"{path} holds values that are not finite and positive")
    order = np.argsort(cdet)
    return cdet[order], enc[order]


def baseline_levels(table, vdd, start=measure.PULSE_START):
    """DC levels in V of the preamplifier's nets and of the output before the signal, from a headroom table.

    The Rf strip above the tap carries only the 1 nA leakage, so the input sits at the tap's level to 0.1 mV."""
    time = measure.column(table, "time")

    def level(name):
        return measure.baseline_before(time, measure.column(table, name), start)

    x = level("vds_stack_m1")
    preout = x + level("vds_stack_m2")
    inp = level("vds_lift")
    return {"in": inp, "x": x, "preout": preout, "lift": preout - inp,
            "out": vdd - level("vds_follower_source")}


def run_supply(folder):
    """Supply voltage of a run, from the .param line that signoff writes into its deck."""
    deck = pathlib.Path(folder) / "run.sp"
    if not deck.exists():
        raise MeasureError(f"{deck} is missing")
    match = re.search(r"^\.param vdd=([0-9.]+)\s*$", deck.read_text(), flags=re.M)
    if not match:
        raise MeasureError(f"{deck} sets no vdd")
    return float(match.group(1))


# FIGURES

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 11})
    return plt.subplots(rows, 1, sharex=True, figsize=(8, 5), dpi=100)


def save(fig, path):
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    # a 128-colour palette keeps every plot near a fifth of its RGBA size, with no visible change
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_pulses(runs, path):
    pulses = {}
    for corner in CORNERS:
        folder = runs / "corners" / "spec" / "pulse" / corner
        pulses[corner] = pulse_curve(measure.read_table(folder / "pulse.txt")), measure.bench_pulse(folder)
    fig, axes = figure()
    for corner, ((time, out), figures) in pulses.items():
        axes.plot(time, out, color=COLORS[corner],
                  label=f"{corner}: {figures['gain_mv_per_fc']:.2f} mV/fC, peak at {figures['peaking_ns']:.1f} ns")
    axes.set_xlim(0, 300)
    axes.set_xlabel("time from the signal's start (ns)")
    axes.set_ylabel("output less its baseline (mV)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    save(fig, path)


def plot_linearity(runs, path):
    table = measure.read_table(runs / "typical" / "spec" / "linearity" / "tt" / "linearity.txt")
    fit = linearity_fit(table)
    fig, axes = figure()
    line = np.linspace(0, 50, 51)
    axes.plot(fit["charge_fc"], fit["depth_mv"], "o", color="tab:blue", label="pulse depth at tt")
    axes.plot(line, fit["slope"] * line + fit["intercept"], color="tab:blue", lw=1,
              label=f"fit: {fit['slope']:.3f} mV/fC")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("pulse depth at the output (mV)")
    axes.grid(alpha=0.3)
    right = axes.twinx()
    right.plot(fit["charge_fc"], fit["deviation_pct"], "s--", color="tab:red",
               label=f"deviation, largest {np.max(np.abs(fit['deviation_pct'])):.3f} % FS")
    right.set_ylabel("deviation from the fit (% FS)")
    span = max(0.1, 1.5 * float(np.max(np.abs(fit["deviation_pct"]))))
    right.set_ylim(-span, span)
    handles = axes.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    axes.legend(handles[0] + more[0], handles[1] + more[1], loc="upper left")
    save(fig, path)


def plot_impedance(runs, path):
    curves = {corner: impedance_curve(measure.read_table(runs / "corners" / "spec" / "zin" / corner / "zin.txt"))
              for corner in CORNERS}
    fig, axes = figure()
    for corner, (frequency, magnitude, at_limit) in curves.items():
        axes.loglog(frequency / 1e6, magnitude, color=COLORS[corner],
                    label=f"{corner}: {at_limit:.0f} ohm at 50 MHz")
    axes.plot([ZIN_FREQUENCY / 1e6], [ZIN_LIMIT], "kv", markersize=9, label="limit, 250 ohm at 50 MHz")
    axes.axvline(ZIN_FREQUENCY / 1e6, color="k", lw=0.8, ls=":")
    from matplotlib.ticker import ScalarFormatter
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
    axes.set_yticks([10, 20, 50, 100, 200, 400])
    axes.set_ylim(10, 400)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|Zin| at the preamplifier pin (ohm)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left")
    save(fig, path)


def plot_loops(runs, path):
    curves = loop_curves(measure.read_table(runs / "typical" / "spec" / "loop" / "tt" / "loop.txt"))
    fig, (top, bottom) = figure(rows=2)
    for (name, label), color in zip(LOOPS.items(), ["tab:blue", "tab:green", "tab:red", "tab:purple"]):
        curve = curves[name]
        frequency = curve["frequency"]
        crossover = curve["crossover_hz"]
        top.semilogx(frequency, curve["magnitude_db"], color=color,
                     label=f"{label}: {curve['margin_deg']:.1f} deg at {crossover / 1e6:.0f} MHz")
        bottom.semilogx(frequency, curve["phase_deg"], color=color)
        top.plot([crossover], [0], "o", color=color)
        bottom.plot([crossover], [curve["margin_deg"] - 180], "o", color=color)
    top.axhline(0, color="k", lw=0.8)
    bottom.axhline(-180, color="k", lw=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-40, 100)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_ylim(-270, 45)
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    lines, labels = top.get_legend_handles_labels()
    bottom.legend(lines, labels, loc="lower left", fontsize=9, title="phase margin at the crossover (dots)",
                  title_fontsize=9)
    save(fig, path)


def plot_enc(runs, model_csv, path):
    folders = sorted((runs / "enc" / "spec" / "noise").glob("*_cdet_*"))
    points_cdet, points_enc = transistor_enc(folders)
    for detector, value in zip(points_cdet, points_enc):
        print(f"plots: transistor ENC at {detector:g} pF: {value:.0f} e-")
    cdet, enc = model_enc(model_csv)
    fig, axes = figure()
    axes.plot(cdet, enc, color="tab:blue", label="model")
    axes.plot(points_cdet, points_enc, "o", color="tab:red", label="transistors, .noise")
    axes.plot([47], [2400], "kv", markersize=9, label="limit, 2400 e- at 47 pF")
    axes.axvline(47, color="k", lw=0.8, ls=":")
    axes.set_xlim(-2, 102)
    axes.set_ylim(0, 1.1 * max(np.max(enc), np.max(points_enc), 2400))
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    save(fig, path)


def draw(runs, model_csv, output):
    runs, output = pathlib.Path(runs), pathlib.Path(output)
    output.mkdir(parents=True, exist_ok=True)
    plots = {
        "pulse_corners.png": lambda path: plot_pulses(runs, path),
        "linearity.png": lambda path: plot_linearity(runs, path),
        "zin.png": lambda path: plot_impedance(runs, path),
        "loop_gain.png": lambda path: plot_loops(runs, path),
        "enc_cdet.png": lambda path: plot_enc(runs, model_csv, path),
    }
    failures = []
    for name, plot in plots.items():
        try:
            plot(output / name)
            print(f"plots: wrote {output / name}")
        except MeasureError as error:
            failures.append(f"plots: {name} not written: {error}")
    return failures


def main(argv):
    if len(argv) >= 3 and argv[1] == "levels":
        for folder in argv[2:]:
            folder = pathlib.Path(folder)
            try:
                levels = baseline_levels(measure.read_table(folder / "headroom.txt"), run_supply(folder))
            except MeasureError as error:
                sys.exit(f"plots: {folder}: {error}")
            print(folder.name, " ".join(f"{name}={value:.3f}" for name, value in levels.items()))
        return
    if len(argv) != 4:
        sys.exit(__doc__)
    failures = draw(argv[1], argv[2], argv[3])
    if failures:
        sys.exit("\n".join(failures))


if __name__ == "__main__":
    main(sys.argv)
