#!/usr/bin/env python3
"""The model bench: block simulations at the corner that signoff sets, the model built from them, and the
model's figures beside the transistors' at the same corner.

    python3 model/bench.py          # from the project root, under signoff (SIGNOFF_HEADER, _NETLIST, _DIR)
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model.channel import Channel, Curves, ModelError, Noise, angular, linearity  # noqa: E402
from model.fit import (column, follower_from_ac, follower_noise_from_spectrum, preamp_from_openloop,  # noqa: E402
                       preamp_noise_from_spectra, read_table, shaper_from_ac, shaper_noise_from_spectrum,
                       signal_weight, source_from_impedance)

# The shaper deck takes the preamplifier's operating point and output impedance, and the follower deck the
# shaper's output level, so the block decks run in this order. The channel and pulse decks are only compared with.
DECKS = ("openloop", "preamp", "shaper", "follower", "channel", "pulse")
CDET = 47e-12
CHARGE = 10e-15
SWEEP_CHARGES = np.arange(1, 51) * 1e-15
TIMEOUT = 1800

# DC sweeps from the operating point, past the 50 fC pulse at shaped and at out
SHAPER_SWEEP = 0.28
FOLLOWER_SWEEP = 0.25

# The fitted network stands for the preamplifier's output impedance, which sets only how much of the shaper's own
# noise current returns to its input. It misses by 5.5 to 6 % at the sign-off corners, and a miss over 30 % means a
# broken run.
SOURCE_LIMIT = 0.30

# largest signal-weighted distance of the rebuilt closed-loop preamplifier's gain from the simulated one (1.4 to
# 1.8 % at the sign-off corners)
CLOSED_LOOP_LIMIT = 0.10

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"singular matrix|gmin stepping failed", re.IGNORECASE | re.MULTILINE)


# a value that bench.py writes into a deck; device parameters such as @Iref[acmag] are not placeholders
PLACEHOLDER = re.compile(r"@[A-Z_]+@")


class BenchError(RuntimeError):
    pass


# SIMULATIONS

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    header, netlist, folder = (pathlib.Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def write_deck(name, folder, header, netlist, values=None):
    text = (ROOT / "model" / "decks" / f"{name}.sp").read_text()
    for key, value in (("HEADER", header), ("NETLIST", netlist), ("ROOT", ROOT), *(values or {}).items()):
        text = text.replace(f"@{key}@", str(value))
    if PLACEHOLDER.search(text):
        raise BenchError(f"deck {name} keeps the placeholder {PLACEHOLDER.search(text).group()}")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def check_log(name, text, returncode):
    if returncode != 0:
        raise BenchError(f"ngspice ended with {returncode} on deck {name}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise BenchError(f"deck {name}: {line.strip()}")


def simulate(name, folder, header, netlist, values=None):
    deck = write_deck(name, folder, header, netlist, values)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"deck {name} ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(name, log, result.returncode)


# DECK VALUES

def deck_values(name, folder):
    """Operating points and the source network that a deck takes from the decks before it."""
    if name == "shaper":
        operating = read_table(folder / "operating.txt")
        preout = float(column(operating, "preout")[0])
        replica = float(column(operating, "replica")[0])
        source, _ = preamp_source(folder)
        return {"PREOUT": f"{preout:.6f}", "PREOUT_HIGH": f"{preout + SHAPER_SWEEP:.6f}",
                "REPLICA": f"{replica:.6f}", "RSERIES": f"{source['series_ohm']:.6g}",
                "LSERIES": f"{source['series_h']:.6g}", "CSHUNT": f"{source['shunt_f']:.6g}",
                "RSHUNT": f"{source['shunt_ohm']:.6g}"}
    if name == "follower":
        shaped = float(column(read_table(folder / "shaper_transfer.txt"), "v(shaped)")[0])
        return {"SHAPED": f"{shaped:.6f}", "SHAPED_LOW": f"{shaped - FOLLOWER_SWEEP:.6f}"}
    return {}


def preamp_source(folder):
    """The source network for the shaper deck, weighted by the closed-loop preamplifier's own signal band, because
    the shaper has not run yet."""
    table = read_table(folder / "preamp_zout.txt")
    frequency = column(table, "frequency")
    weight = signal_weight(frequency, closed_loop_gain(folder, "cdet47", frequency))
    source, error = source_from_impedance(frequency, complex_column(table, "zout"), weight)
    if error > SOURCE_LIMIT:
        raise ModelError(f"the source network misses the preamplifier's output impedance by {error * 100:.1f} %, "
                         f"over {SOURCE_LIMIT * 100:.0f} %")
    return source, error


# MODEL

def complex_column(table, name):
    return column(table, f"{name}_re") + 1j * column(table, f"{name}_im")


def same_grid(frequency, table, name):
    if not np.array_equal(column(table, "frequency"), frequency):
        raise ModelError(f"{name} is not on the open loop's frequency grid")


def block_table(folder, name, frequency):
    table = read_table(folder / name)
    same_grid(frequency, table, name)
    return table


def closed_loop_gain(folder, name, frequency):
    """|preout| per unit input current of the closed-loop preamplifier, from its output and input-referred noise."""
    table = block_table(folder, f"preamp_noise_{name}.txt", frequency)
    return np.sqrt(column(table, "psd_out") / column(table, "psd_in"))


def block_weight(folder, frequency):
    """Signal weight of the chain that the block decks measured: the closed-loop preamplifier with 47 pF, the
    shaper and the follower."""
    shaper = block_table(folder, "shaper_ac.txt", frequency)
    follower = block_table(folder, "follower_ac.txt", frequency)
    chain = (closed_loop_gain(folder, "cdet47", frequency)
             * np.abs(complex_column(shaper, "shaped") / complex_column(shaper, "preout"))
             * np.abs(complex_column(follower, "out") / complex_column(follower, "in")))
    return signal_weight(frequency, chain)


def build_channel(folder):
    """The model from the block tables: the preamplifier from its open loop and closed-loop noise, the shaper and the
    follower from their own decks, each with its noise referred to its input."""
    openloop = read_table(folder / "openloop.txt")
    frequency = column(openloop, "frequency")
    shaper_table = block_table(folder, "shaper_ac.txt", frequency)
    follower_table = block_table(folder, "follower_ac.txt", frequency)
    shaper_h = complex_column(shaper_table, "shaped") / complex_column(shaper_table, "preout")
    follower_h = complex_column(follower_table, "out") / complex_column(follower_table, "in")
    weight = block_weight(folder, frequency)

    preamp, preamp_record = preamp_from_openloop(frequency, *(complex_column(openloop, name)
                                                              for name in ("vin", "vout", "iin", "ifb")), weight)
    shaper, shaper_error = shaper_from_ac(frequency, shaper_h, weight)
    follower, follower_error = follower_from_ac(frequency, follower_h, weight)
    channel = Channel(preamp, shaper, follower)

    # The fitted open loop must rebuild the closed-loop gain that the preamplifier deck gave at both detectors. A
    # miss of several times the fits' few percent means a run went wrong, for example a detector value that was not
    # applied.
    closed_loop_error = 0.0
    gains = {}
    for name, cdet in (("cdet47", CDET), ("cdet0", 0.0)):
        gains[name] = closed_loop_gain(folder, name, frequency)
        rebuilt = np.abs(preamp.transimpedance(angular(frequency), cdet))
        closed_loop_error = max(closed_loop_error, float(np.max(weight * np.abs(rebuilt / gains[name] - 1))))
    if closed_loop_error > CLOSED_LOOP_LIMIT:
        raise ModelError(f"the open loop rebuilds the closed-loop preamplifier only within "
                         f"{closed_loop_error * 100:.1f} %, over {CLOSED_LOOP_LIMIT * 100:.0f} %")

    # NOISE DENSITIES
    after_shaper = np.abs(shaper_h * follower_h) ** 2
    records = []
    for name, cdet in (("cdet47", CDET), ("cdet0", 0.0)):
        table = block_table(folder, f"preamp_noise_{name}.txt", frequency)
        records.append({"frequency": frequency, "psd": column(table, "psd_in"), "cdet": cdet,
                        "transfer": gains[name] ** 2 * after_shaper})
    preamp_noise, preamp_noise_error = preamp_noise_from_spectra(preamp, records)
    shaper_input = column(block_table(folder, "shaper_noise.txt", frequency), "psd") / np.abs(shaper_h) ** 2
    shaper_noise, shaper_noise_error = shaper_noise_from_spectrum(frequency, shaper_input, after_shaper)
    follower_input = column(block_table(folder, "follower_noise.txt", frequency), "psd") / np.abs(follower_h) ** 2
    follower_noise, follower_noise_error = follower_noise_from_spectrum(frequency, follower_input,
                                                                        np.abs(follower_h) ** 2)
    channel.noise = Noise(**preamp_noise, **shaper_noise, **follower_noise)

    # DC TRANSFER CURVES
    shaper_curve = read_table(folder / "shaper_transfer.txt")
    follower_curve = read_table(folder / "follower_transfer.txt")
    channel.curves = Curves(column(shaper_curve, "v(preout)"), column(shaper_curve, "v(shaped)"),
                            column(follower_curve, "v(in)"), column(follower_curve, "v(out)"))

    _, source_error = preamp_source(folder)
    fit = {"preamp_fit_error_pct": preamp_record["gain_error"] * 100,
           "closed_loop_error_pct": closed_loop_error * 100,
           "cin_spread_pct": preamp_record["cin_spread"] * 100,
           "shaper_fit_error_pct": shaper_error * 100, "follower_fit_error_pct": follower_error * 100,
           "source_fit_error_pct": source_error * 100,
           "preamp_noise_fit_error_pct": preamp_noise_error * 100,
           "shaper_noise_fit_error_pct": shaper_noise_error * 100,
           "follower_noise_fit_error_pct": follower_noise_error * 100}
    return channel, fit


def transistor_figures(folder):
    pulse = read_table(folder / "pulse.txt")
    depth, peaking, _ = measure.falling_peak(column(pulse, "time"), column(pulse, "v(out)"), measure.PULSE_START,
                                             measure.PULSE_STOP)
    noise = read_table(folder / "noise_cdet47.txt")
    frequency, psd = column(noise, "frequency"), column(noise, "psd")
    output_noise = float(np.sqrt(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency))))
    return {"peak_mv": depth * 1e3, "peaking_ns": peaking * 1e9,
            "enc_e": measure.enc_electrons(output_noise, depth * 1e3 / (CHARGE * 1e15))}


def figures(folder):
    channel, fit = build_channel(folder)
    transistor = transistor_figures(folder)

    # the benches' charge leaves the pad, so the model takes it as a negative input charge
    model_peak, model_time = channel.peak(-CHARGE, CDET)
    if model_peak >= 0:
        raise ModelError(f"the model's pulse rises ({model_peak * 1e3:.3f} mV) where the channel's falls")
    ideal_peak = channel.with_ideal_preamp().peak(-CHARGE, CDET)[0]
    model_mv = -model_peak * 1e3
    result = {
        "peak_error_pct": abs(model_mv / transistor["peak_mv"] - 1) * 100,
        "peak_mv": model_mv,
        "transistor_peak_mv": transistor["peak_mv"],
        "peaking_ns": model_time * 1e9,
        "transistor_peaking_ns": transistor["peaking_ns"],
        "gain_error_pct": (1 - model_peak / ideal_peak) * 100,
        "transistor_gain_error_pct": (1 - transistor["peak_mv"] / (-ideal_peak * 1e3)) * 100,
        "nonlinearity_pct": linearity(SWEEP_CHARGES, channel.amplitudes(-SWEEP_CHARGES, CDET)),
        "enc_e": channel.enc(CDET),
        "transistor_enc_e": transistor["enc_e"],
        "a0": channel.preamp.a0,
        "gbw_ghz": channel.preamp.gbw_hz / 1e9,
        "cin_pf": channel.preamp.cin * 1e12,
        "rf_kohm": channel.preamp.rf / 1e3,
        "cf_pf": channel.preamp.cf * 1e12,
        "shaper_gain": channel.shaper.gain,
        "shaper_zero_ns": channel.shaper.tau_zero * 1e9,
        "follower_gain": channel.follower.gain,
        "series_white_nv": float(np.sqrt(channel.noise.series_white) * 1e9),
        "parallel_white_pa": float(np.sqrt(channel.noise.parallel_white) * 1e12),
        "shaper_white_nv": float(np.sqrt(channel.noise.shaper_white) * 1e9),
        "follower_white_nv": float(np.sqrt(channel.noise.follower_white) * 1e9),
        "series_flicker_nv_1mhz": float(np.sqrt(channel.noise.series_flicker / 1e6) * 1e9),
        "parallel_flicker_pa_1mhz": float(np.sqrt(channel.noise.parallel_flicker / 1e6) * 1e12),
        "shaper_flicker_nv_1mhz": float(np.sqrt(channel.noise.shaper_flicker / 1e6) * 1e9),
        "follower_flicker_nv_1mhz": float(np.sqrt(channel.noise.follower_flicker / 1e6) * 1e9),
    }
    result.update(fit)
    return result


def main():
    try:
        header, netlist, folder = environment()
        for name in DECKS:
            simulate(name, folder, header, netlist, deck_values(name, folder))
        result = figures(folder)
    except (BenchError, ModelError, measure.MeasureError) as error:
        sys.exit(f"model bench: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
