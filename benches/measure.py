#!/usr/bin/env python3
"""Figures of the galpeak benches, computed from the tables that the decks write with wrdata.

    python3 benches/measure.py BENCH        # reads $SIGNOFF_DIR (or the current folder), prints "name = value"
"""
import math
import os
import pathlib
import sys

import numpy as np

ELECTRON_FC = 1.602176634e-4


class MeasureError(RuntimeError):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing: the deck did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


# PULSES

def baseline_before(time, value, start, window=20e-9):
    """Mean of the output over the window that ends 1 ns before the signal starts."""
    mask = (time >= start - window) & (time <= start - 1e-9)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"no samples in the {window * 1e9:.0f} ns before the pulse at {start * 1e9:.1f} ns")
    return float(np.mean(value[mask]))


def falling_peak(time, value, start, stop):
    """Depth below the baseline and time of the lowest point of a falling pulse between start and stop."""
    base = baseline_before(time, value, start)
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 5:
        raise MeasureError(f"too few samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    window_time, window_value = time[mask], value[mask]
    lowest = int(np.argmin(window_value))
    depth = base - window_value[lowest]
    rise = np.max(window_value) - base
    if depth <= 0 or rise > 0.5 * depth:
        raise MeasureError(f"the pulse at {start * 1e9:.1f} ns does not fall from its baseline "
                           f"(falls {depth * 1e3:.3f} mV, rises {rise * 1e3:.3f} mV)")
    peak_time = window_time[lowest]
    if 0 < lowest < len(window_value) - 1:
        t = window_time[lowest - 1:lowest + 2]
        v = window_value[lowest - 1:lowest + 2]
        a, b, c = np.polyfit(t - t[1], v, 2)
        if a > 0:
            offset = -b / (2 * a)
            if t[0] - t[1] <= offset <= t[2] - t[1]:
                peak_time = t[1] + offset
                depth = base - (c - b * b / (4 * a))
    if lowest == len(window_value) - 1:
        raise MeasureError(f"the pulse at {start * 1e9:.1f} ns is still falling at {stop * 1e9:.1f} ns")
    return depth, peak_time - start, base


def pulse_figures(time, value, start, charge_fc, stop):
    depth, peaking, _ = falling_peak(time, value, start, stop)
    return {"gain_mv_per_fc": depth * 1e3 / charge_fc, "peaking_ns": peaking * 1e9}


def tail_figures(time, value, start, stop, delay=150e-9, span=150e-9):
    """Distance from the baseline after a falling pulse, over its depth, in percent.

    The figure is the largest distance over [peak + delay, peak + delay + span], so that an undershoot whose
    extreme comes later than peak + delay counts too. tail_pct is its magnitude; tail_signed_pct is positive
    for a tail on the pulse's side of the baseline (below it) and negative for an undershoot (above it)."""
    depth, peaking, base = falling_peak(time, value, start, stop)
    first = start + peaking + delay
    last = first + span
    if time[-1] < last:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.0f} ns, before {last * 1e9:.0f} ns "
                           f"({(delay + span) * 1e9:.0f} ns after the peak)")
    mask = (time >= first) & (time <= last)
    if np.count_nonzero(mask) < 5:
        raise MeasureError(f"too few samples between {first * 1e9:.1f} and {last * 1e9:.1f} ns")
    below = (base - value[mask]) / depth * 100
    worst = int(np.argmax(np.abs(below)))
    at_delay = float((base - np.interp(first, time, value)) / depth * 100)
    return {"tail_pct": float(abs(below[worst])), "tail_signed_pct": float(below[worst]),
            "tail_at_delay_pct": at_delay}


def linearity_figures(time, value, starts, charges_fc, spacing, vdd, settle_from):
    """Nonlinearity over the 0 to 50 fC sweep and both output margins, baseline included."""
    if len(starts) != len(charges_fc) or len(starts) < 3:
        raise MeasureError("the sweep needs at least three pulses, each with its charge")
    depths = [falling_peak(time, value, start, start + spacing - 2e-9)[0] for start in starts]
    charges = np.array([0.0] + list(charges_fc))
    amplitudes = np.array([0.0] + depths)
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + intercept)
    full_scale = amplitudes[np.argmax(charges)]
    mask = time >= settle_from
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no samples after the settling time")
    return {
        "nonlinearity_pct": float(np.max(np.abs(deviation)) / full_scale * 100),
        "low_margin_v": float(np.min(value[mask])),
        "high_margin_v": float(vdd - np.max(value[mask])),
    }


def settling_time(time, value, tolerance, final_from, final_to):
    """Last time the value lies farther than tolerance from its mean over [final_from, final_to]."""
    mask = (time >= final_from) & (time <= final_to)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no samples in the final window")
    final = float(np.mean(value[mask]))
    early = time <= final_to
    outside = np.nonzero(np.abs(value[early] - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if time[early][last] >= final_from:
        raise MeasureError(f"the value is not settled within {tolerance:g} before {final_to * 1e6:.2f} us")
    return float(time[early][last + 1])


# NOISE

def enc_electrons(output_noise_v, gain_mv_per_fc):
    if output_noise_v <= 0 or gain_mv_per_fc <= 0:
        raise MeasureError("output noise and gain must both be positive")
    return output_noise_v / (gain_mv_per_fc * 1e-3 * ELECTRON_FC)


# LOOPS

# Most that the phase (at a unity crossing) or the gain in dB (at a phase crossing) may move between two points. At
# 8 degrees a step, the channel's loops read within 0.11 degree of a sweep four times as dense.
PHASE_STEP_LIMIT, GAIN_STEP_LIMIT = 8.0, 6.0
GAIN_BOUND_DB = 20.0  # a coarse phase crossing this far below unity gain is read as a bound


def return_ratio(v1, i2):
    """Middlebrook's return ratio from a voltage injection (v1 at the loaded side) and a current injection
    (i2 flowing back into the driving side)."""
    voltage_ratio = -(v1 + 1) / v1
    current_ratio = i2 / (1 - i2)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def checked_sweep(frequency, values, name):
    """Frequency and complex values of an AC sweep as arrays, after checking that they pair up, are finite and
    that the frequencies rise from above 0 Hz."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 3:
        raise MeasureError(f"the sweep needs at least three frequencies, each with its {name}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the {name} or its frequencies hold values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of the sweep do not rise from above 0 Hz")
    return frequency, values


def checked_loop(frequency, ratio):
    """Frequency, magnitude and unwrapped phase in degrees of a return ratio, after the checks that every margin
    needs: a rising sweep of finite values, gain above 1 and negative feedback at its start, and gain below 1 at its
    end, so that no crossing lies beyond it."""
    frequency, ratio = checked_sweep(frequency, ratio, "return ratio")
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, below 1")
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: the loop is positive feedback")
    if np.all(magnitude >= 1):
        raise MeasureError("the loop gain never falls below 1")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep, "
                           f"so a crossing may lie beyond it")
    return frequency, magnitude, phase


def crossings(frequency, level, other, step_limit, period=None, bound_above=None):
    """Frequency and interpolated value of `other` wherever `level` passes through 0 (or through any whole number of
    periods), linearly in log frequency between the two samples around it.

    A sample that lies exactly on the boundary counts once. A crossing where `other` moves by more than step_limit
    between its two samples fails, because the sweep is too coarse there to read it, unless both samples lie above
    bound_above: the lower of the two is then returned as a bound."""
    if period is None:
        band = (level >= 0).astype(int)
    else:
        band = np.floor(level / period)
    found = []
    for k in np.nonzero(band[1:] != band[:-1])[0]:
        boundary = 0.0 if period is None else max(band[k], band[k + 1]) * period
        share = (boundary - level[k]) / (level[k + 1] - level[k])
        if abs(other[k + 1] - other[k]) > step_limit:
            if bound_above is not None and min(other[k], other[k + 1]) > bound_above:
                found.append((frequency[k], min(other[k], other[k + 1])))
                continue
            raise MeasureError(f"the sweep is too coarse at {frequency[k]:.4g} Hz to read a crossing "
                               f"(moves {abs(other[k + 1] - other[k]):.3g} between two points)")
        x0, x1 = math.log10(frequency[k]), math.log10(frequency[k + 1])
        found.append((10 ** (x0 + share * (x1 - x0)), other[k] + share * (other[k + 1] - other[k])))
    return found


def unity_crossings(frequency, ratio):
    """Frequency and phase margin in degrees at every crossing of unity gain, down or up, in sweep order."""
    frequency, magnitude, phase = checked_loop(frequency, ratio)
    return [(crossing, 180 + value)
            for crossing, value in crossings(frequency, np.log10(magnitude), phase, PHASE_STEP_LIMIT)]


def phase_margin(frequency, ratio):
    """Least phase margin over every unity crossing of the return ratio, and the frequency of that crossing.

    The margin is 180 degrees plus the unwrapped phase, so a loop whose lag passes 180 degrees before it crosses
    gives a negative margin."""
    crossing, margin = min(unity_crossings(frequency, ratio), key=lambda pair: pair[1])
    return margin, crossing


def gain_margin(frequency, ratio):
    """Least gain margin in dB over every crossing of -180 degrees (or of -180 plus a whole number of turns), and the
    frequency of that crossing.

    A loop whose phase never reaches those values in the sweep has an unbounded gain margin, returned as infinity
    with no frequency, which the bench writes to its details only. A phase crossing in a notch far
    below unity gain, where the sweep is too coarse to interpolate, gives the lesser margin of its two samples, a
    bound that errs low."""
    frequency, magnitude, phase = checked_loop(frequency, ratio)
    found = crossings(frequency, phase + 180, -20 * np.log10(magnitude), GAIN_STEP_LIMIT, period=360,
                      bound_above=GAIN_BOUND_DB)
    if not found:
        return math.inf, None
    crossing, margin = min(found, key=lambda pair: pair[1])
    return margin, crossing


def loop_figures(table, names):
    figures = {}
    frequency = column(table, "frequency")
    for name in names:
        v1 = column(table, f"{name}_v1_re") + 1j * column(table, f"{name}_v1_im")
        i2 = column(table, f"{name}_i2_re") + 1j * column(table, f"{name}_i2_im")
        ratio = return_ratio(v1, i2)
        margin, crossing = phase_margin(frequency, ratio)
        figures[f"pm_{name}_deg"] = margin
        figures[f"crossover_{name}_mhz"] = crossing / 1e6
        figures[f"unity_crossings_{name}"] = len(unity_crossings(frequency, ratio))
        margin, crossing = gain_margin(frequency, ratio)
        figures[f"gm_{name}_db"] = margin
        if crossing is not None:
            figures[f"phase_crossover_{name}_mhz"] = crossing / 1e6
    return figures


def value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


# SUPPLY

SUPPLY_BAND = (1e6, 100e6)
SUPPLY_NOISE_RMS = 1e-3  # white, spread evenly over SUPPLY_BAND


def supply_band(frequency, transfer):
    """Frequencies from the lower to the upper end of the band, exactly, with the squared magnitude of the transfer
    there, linear in frequency between the sweep's points."""
    frequency, transfer = checked_sweep(frequency, transfer, "transfer")
    low, high = SUPPLY_BAND
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                           f"{low:.4g} to {high:.4g} Hz")
    inside = frequency[(frequency > low) & (frequency < high)]
    band = np.concatenate([[low], inside, [high]])
    power = np.interp(band, frequency, np.abs(transfer) ** 2)
    return band, power


def supply_figures(frequency, transfer, gain_mv_per_fc):
    """Least rejection of the supply over the band, -20 log10 |out/vdd| in dB, and the charge in electrons that
    1 mV rms of white supply noise over the band gives at the output."""
    band, power = supply_band(frequency, transfer)
    worst = int(np.argmax(power))
    density = SUPPLY_NOISE_RMS ** 2 / (band[-1] - band[0])
    output_rms = math.sqrt(density * float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))
    figures = {"rejection_db": float(-10 * math.log10(power[worst])), "worst_mhz": band[worst] / 1e6,
               "output_noise_uv": output_rms * 1e6, "supply_noise_e": enc_electrons(output_rms, gain_mv_per_fc)}
    return figures


# HEADROOM

def headroom_figures(table):
    """Least Vds - Vdsat of each watched device over the run, from net voltages and replica saturation voltages."""
    margins = {}
    for name in table:
        if name.startswith("vds_"):
            device = name[len("vds_"):]
            margins[device] = float(np.min(table[name] - column(table, f"vdsat_{device}")))
    stack = {device[len("stack_"):]: value for device, value in margins.items() if device.startswith("stack_")}
    if not stack:
        raise MeasureError("the table has no preamplifier stack device")
    return stack, {device: value for device, value in margins.items() if not device.startswith("stack_")}


# BENCHES

def run_folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


# signal start and run end of the pulse, noise and headroom decks
PULSE_START, PULSE_STOP = 50e-9, 450e-9


def bench_pulse(folder):
    table = read_table(folder / "pulse.txt")
    time, out = column(table, "time"), column(table, "v(out)")
    figures = pulse_figures(time, out, PULSE_START, 10.0, PULSE_STOP)
    figures.update(tail_figures(time, out, PULSE_START, PULSE_STOP))
    return figures


def bench_linearity(folder):
    table = read_table(folder / "linearity.txt")
    charges = [5, 10, 20, 30, 40, 50]
    starts = [200e-9 + 400e-9 * index for index in range(len(charges))]
    return linearity_figures(column(table, "time"), column(table, "v(out)"), starts, charges, 400e-9,
                             supply_voltage(), 150e-9)


def bench_noise(folder):
    table = read_table(folder / "noise_pulse.txt")
    gain = pulse_figures(column(table, "time"), column(table, "v(out)"), PULSE_START, 10.0,
                         PULSE_STOP)["gain_mv_per_fc"]
    total = read_table(folder / "noise_total.txt")
    noise = float(column(total, "onoise_total")[0])
    return {"enc_e": enc_electrons(noise, gain), "output_noise_uv": noise * 1e6}


def bench_zin(folder):
    table = read_table(folder / "zin.txt")
    frequency = column(table, "frequency")
    impedance = np.hypot(column(table, "zin_re"), column(table, "zin_im"))
    return {"zin_ohm": value_at(frequency, impedance, 50e6)}


def bench_loop(folder):
    figures = loop_figures(read_table(folder / "loop.txt"),
                           ["cdet0", "cdet47", "cascode_cdet0", "cascode_cdet47", "shaper", "replica"])

    # the cascode row takes the worse detector
    for kind, unit in (("pm", "deg"), ("gm", "db")):
        figures[f"{kind}_cascode_{unit}"] = min(figures[f"{kind}_cascode_cdet0_{unit}"],
                                                figures[f"{kind}_cascode_cdet47_{unit}"])
    return figures


def bench_headroom(folder):
    table = read_table(folder / "headroom.txt")
    stack, others = headroom_figures(table)
    for device in ("regulationinput", "regulationcascode", "regulationload", "ota_tail", "follower_source"):
        if device not in stack and device not in others:
            raise MeasureError(f"the table has no margin of {device}")
    figures = {f"{device}_margin_mv": value * 1e3 for device, value in {**stack, **others}.items()}

    # a device named like a summary figure would overwrite it
    for summary in ("margin_mv", "regulation_margin_mv", "replica_offset_mv"):
        if summary in figures:
            raise MeasureError(f"a device margin is named {summary}, like a summary figure")
    figures["margin_mv"] = min(stack.values()) * 1e3
    figures["regulation_margin_mv"] = min(value for device, value in stack.items()
                                          if device.startswith("regulation")) * 1e3
    time = column(table, "time")
    figures["replica_offset_mv"] = abs(baseline_before(time, column(table, "replica_offset"), PULSE_START)) * 1e3
    return figures


# the blocks of the power deck's probed copy of the channel
POWER_BLOCKS = ("bias", "preamp_bias", "preamp", "shaper", "follower")

# largest distance of the probed copy's total from the channel's own current
POWER_COPY_TOLERANCE = 0.005


def bench_power(folder):
    table = read_table(folder / "power.txt")
    time, current = column(table, "time"), column(table, "supply_current")
    mask = time >= 15e-6
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no samples in the idle window")
    total = float(np.mean(current[mask]))
    figures = {"power_mw": total * supply_voltage() * 1e3}

    # per-block split from the probed copy
    blocks = {name: float(np.mean(column(table, f"{name}_current")[mask])) for name in POWER_BLOCKS}
    copy_total = sum(blocks.values())
    if not abs(copy_total / total - 1) <= POWER_COPY_TOLERANCE:
        raise MeasureError(f"the probed copy draws {copy_total * 1e3:.4g} mA against the channel's "
                           f"{total * 1e3:.4g} mA")
    for name, value in blocks.items():
        figures[f"{name}_ma"] = value * 1e3
    return figures


# start of each supply ramp up in the function deck: the cold start, the returns after dropouts of 1, 3 and 20 us,
# after sags to 0.6 and 0.8 V and after a slow ramp down; each case's signals start 14 us after its ramp
FUNCTION_CASES = {"cold": 0.0, "dropout_1us": 18e-6, "dropout_3us": 38e-6, "dropout_20us": 75e-6, "sag_0v6": 94e-6,
                  "sag_0v8": 113e-6, "ramp_down": 150e-6}
FUNCTION_SIGNAL = 14e-6
FUNCTION_GAIN_CENTRE = 3.0


def startup_figures(time, out, current, ramp):
    """Gain of the 10 fC pulse and start-up time, from the start of the supply ramp, of one case."""
    signal = ramp + FUNCTION_SIGNAL
    figures = pulse_figures(time, out, signal + 0.4e-6, 10.0, signal + 0.8e-6)
    full_scale = falling_peak(time, out, signal + 0.8e-6, signal + 1.2e-6)[0]

    # earlier cases' pulses and dropouts must not count as unsettled
    mask = time >= ramp
    time, out, current = time[mask] - ramp, out[mask], current[mask]
    final_from, final_to = FUNCTION_SIGNAL - 0.5e-6, FUNCTION_SIGNAL - 0.01e-6
    final = (time >= final_from) & (time <= final_to)
    if np.count_nonzero(final) < 2:
        raise MeasureError(f"no supply current samples before the signals at {signal * 1e6:.2f} us")
    final_current = float(np.mean(current[final]))
    settled_out = settling_time(time, out, 0.01 * full_scale, final_from, final_to)
    settled_current = settling_time(time, current, 0.01 * abs(final_current), final_from, final_to)
    figures["startup_us"] = max(settled_out, settled_current) * 1e6
    return figures


def bench_function(folder):
    table = read_table(folder / "function.txt")
    time, out, current = column(table, "time"), column(table, "v(out)"), column(table, "supply_current")
    figures = {}
    for case, ramp in FUNCTION_CASES.items():
        for name, value in startup_figures(time, out, current, ramp).items():
            figures[f"{case}_{name}"] = value

    # the rows judge the slowest start-up and the gain farthest from the centre of their range
    figures["startup_us"] = max(figures[f"{case}_startup_us"] for case in FUNCTION_CASES)
    figures["gain_mv_per_fc"] = max((figures[f"{case}_gain_mv_per_fc"] for case in FUNCTION_CASES),
                                    key=lambda gain: abs(gain - FUNCTION_GAIN_CENTRE))
    return figures


def bench_overload(folder):
    table = read_table(folder / "overload.txt")
    time, out = column(table, "time"), column(table, "v(out)")
    full_scale = falling_peak(time, out, 200e-9, 600e-9)[0]
    base = baseline_before(time, out, 800e-9)
    return {"residual_pct": float(abs(np.interp(1300e-9, time, out) - base) / full_scale * 100)}


# signal starts of the package deck: the neighbour's 50 fC, then 10 and 50 fC into the packaged and ideal channels
PACKAGE_NEIGHBOUR_START = 50e-9
PACKAGE_STARTS = {10: 350e-9, 50: 650e-9}
PACKAGE_SPACING = 300e-9


def gain_shift(time, packaged, ideal, start, stop):
    """Peak of the packaged channel against the ideal one for the same signal, in percent of the ideal peak."""
    depth_packaged = falling_peak(time, packaged, start, stop)[0]
    depth_ideal = falling_peak(time, ideal, start, stop)[0]
    return float((depth_packaged / depth_ideal - 1) * 100)


def crosstalk(time, quiet, active, start, stop):
    """Largest distance of the quiet output from its baseline from start to stop, over the active channel's peak,
    in percent; positive below the baseline, on the side of the signal."""
    depth = falling_peak(time, active, start, stop)[0]
    base = baseline_before(time, quiet, start)
    mask = (time >= start) & (time <= stop)
    distance = base - quiet[mask]
    worst = int(np.argmax(np.abs(distance)))
    return float(distance[worst] / depth * 100)


def bench_package(folder):
    table = read_table(folder / "package.txt")
    time = column(table, "time")
    packaged, neighbour, ideal = (column(table, f"v(out_{name})") for name in ("packaged", "neighbour", "ideal"))
    stop = time[-1]
    if stop < max(PACKAGE_STARTS.values()) + PACKAGE_SPACING - 1e-9:
        raise MeasureError(f"the run ends at {stop * 1e9:.0f} ns, before the last pulse window closes")
    figures = {}
    for charge, start in PACKAGE_STARTS.items():
        figures[f"gain_shift_{charge}fc_pct"] = gain_shift(time, packaged, ideal, start,
                                                          start + PACKAGE_SPACING - 1e-9)
    figures["gain_shift_pct"] = max(abs(figures[f"gain_shift_{charge}fc_pct"]) for charge in PACKAGE_STARTS)
    figures["crosstalk_signed_pct"] = crosstalk(time, packaged, neighbour, PACKAGE_NEIGHBOUR_START,
                                                PACKAGE_NEIGHBOUR_START + PACKAGE_SPACING - 1e-9)
    figures["crosstalk_pct"] = abs(figures["crosstalk_signed_pct"])
    return figures


def bench_supply(folder):
    table = read_table(folder / "supply.txt")
    frequency = column(table, "frequency")
    transfer = column(table, "out_re") + 1j * column(table, "out_im")
    pulse = read_table(folder / "supply_pulse.txt")
    gain = pulse_figures(column(pulse, "time"), column(pulse, "v(out)"), PULSE_START, 10.0,
                         PULSE_STOP)["gain_mv_per_fc"]
    figures = supply_figures(frequency, transfer, gain)
    figures["gain_mv_per_fc"] = gain
    for point in (100e3, 1e6, 10e6, 20e6, 100e6):
        magnitude = math.sqrt(value_at(frequency, np.abs(transfer) ** 2, point))
        figures[f"rejection_{point / 1e6:g}mhz_db"] = -20 * math.log10(magnitude)
    return figures


# SUPPLY SKEW
# In the skew deck one channel's vddo and the other's vdd are moved away from the corner's voltage; each output's
# margins are taken against its own follower supply, vddo.
SKEW_CHARGES = [10, 25, 50]
SKEW_SPACING = 400e-9
SKEW_CHANNELS = {"vddo_moved": ("v(out_vddo)", "v(other)"), "vdd_moved": ("v(out_vdd)", "v(corner)")}


def bench_skew(folder):
    table = read_table(folder / "skew.txt")
    time = column(table, "time")
    starts = [200e-9 + SKEW_SPACING * index for index in range(len(SKEW_CHARGES))]
    figures = {}
    for name, (out, rail) in SKEW_CHANNELS.items():
        vddo = float(np.mean(column(table, rail)))
        value = column(table, out)
        found = linearity_figures(time, value, starts, SKEW_CHARGES, SKEW_SPACING, vddo, 150e-9)
        found["gain_mv_per_fc"] = falling_peak(time, value, starts[0], starts[1] - 2e-9)[0] / SKEW_CHARGES[0] * 1e3
        for key, figure in found.items():
            figures[f"{name}_{key}"] = figure
    figures["skew_v"] = abs(float(np.mean(column(table, "v(other)"))) - float(np.mean(column(table, "v(corner)"))))
    figures["margin_v"] = min(figures[f"{name}_{side}_margin_v"] for name in SKEW_CHANNELS for side in ("low", "high"))
    figures["nonlinearity_pct"] = max(figures[f"{name}_nonlinearity_pct"] for name in SKEW_CHANNELS)
    return figures


BENCHES = {
    "pulse": bench_pulse,
    "linearity": bench_linearity,
    "noise": bench_noise,
    "zin": bench_zin,
    "loop": bench_loop,
    "headroom": bench_headroom,
    "power": bench_power,
    "function": bench_function,
    "overload": bench_overload,
    "package": bench_package,
    "supply": bench_supply,
    "skew": bench_skew,
}

# figures that the sign-off rows read, and the two margins that the headroom bench must show; the rest of what a
# bench finds goes to details.txt in its run folder
PRINTED = {
    "pulse": ["gain_mv_per_fc", "peaking_ns", "tail_pct"],
    "linearity": ["nonlinearity_pct", "low_margin_v", "high_margin_v"],
    "noise": ["enc_e"],
    "zin": ["zin_ohm"],
    "loop": ["pm_cdet0_deg", "pm_cdet47_deg", "pm_cascode_deg", "pm_shaper_deg", "pm_replica_deg", "gm_cdet0_db",
             "gm_cdet47_db", "gm_cascode_db", "gm_shaper_db", "gm_replica_db"],
    "headroom": ["margin_mv", "regulation_margin_mv", "replica_offset_mv", "ota_tail_margin_mv",
                 "follower_source_margin_mv"],
    "power": ["power_mw"],
    "function": ["gain_mv_per_fc", "startup_us"],
    "overload": ["residual_pct"],
    "package": ["gain_shift_pct", "crosstalk_pct"],
    "supply": ["rejection_db", "supply_noise_e"],
    "skew": ["margin_v", "nonlinearity_pct"],
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{'|'.join(BENCHES)}}}")
    try:
        figures = BENCHES[argv[1]](run_folder())
    except MeasureError as error:
        sys.exit(f"measure {argv[1]}: {error}")
    missing = [name for name in PRINTED[argv[1]] if name not in figures]
    if missing:
        sys.exit(f"measure {argv[1]}: no figure {', '.join(missing)}")
    # An unbounded gain margin goes to the details only, because no row reads a gain margin and the sign-off's
    # reading of inf is not known. Any other figure that is not finite fails.
    unbounded = [name for name in PRINTED[argv[1]] if not math.isfinite(figures[name])]
    if any(not (name.startswith("gm_") and figures[name] == math.inf) for name in unbounded):
        sys.exit(f"measure {argv[1]}: figures not finite: {', '.join(unbounded)}")
    for name in PRINTED[argv[1]]:
        if name not in unbounded:
            print(f"{name} = {figures[name]:.6g}")
    details = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()
                      if name not in PRINTED[argv[1]] or name in unbounded)
    (run_folder() / "details.txt").write_text(details)


if __name__ == "__main__":
    main(sys.argv)
