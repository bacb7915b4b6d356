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
from model.channel import Channel, Curves, ModelError, angular, linearity  # noqa: E402
from model.fit import (column, follower_from_ac, noise_from_spectra, preamp_from_openloop, read_table,  # noqa: E402
                       shaper_from_ac, signal_weight)

DECKS = ("openloop", "channel", "transfer", "pulse")
CDET = 47e-12
CHARGE = 10e-15
SWEEP_CHARGES = np.arange(1, 51) * 1e-15
TIMEOUT = 1800

# largest signal-weighted distance of the rebuilt closed-loop preamplifier from the simulated one (2 to 3.2 % at the
# sign-off corners)
CLOSED_LOOP_LIMIT = 0.10

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"singular matrix|gmin stepping failed", re.IGNORECASE | re.MULTILINE)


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


def write_deck(name, folder, header, netlist):
    text = (ROOT / "model" / "decks" / f"{name}.sp").read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT)):
        text = text.replace(key, str(value))
    if "@" in text:
        raise BenchError(f"deck {name} keeps a placeholder")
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


def simulate(name, folder, header, netlist):
    deck = write_deck(name, folder, header, netlist)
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


# MODEL

def complex_column(table, name):
    return column(table, f"{name}_re") + 1j * column(table, f"{name}_im")


def same_grid(frequency, table, name):
    if not np.array_equal(column(table, "frequency"), frequency):
        raise ModelError(f"{name} is not on the open loop's frequency grid")


def build_channel(folder):
    """The model from the block tables: preamp from the open loop, shaper and follower from node ratios in the
    closed-loop channel, noise densities from the output noise at two detector capacitances."""
    openloop = read_table(folder / "openloop.txt")
    frequency = column(openloop, "frequency")
    loaded = read_table(folder / "ac_cdet47.txt")
    same_grid(frequency, loaded, "ac_cdet47.txt")
    preout, shaped, out = (complex_column(loaded, name) for name in ("preout", "shaped", "out"))
    weight = signal_weight(frequency, out)

    preamp, preamp_record = preamp_from_openloop(frequency, *(complex_column(openloop, name)
                                                              for name in ("vin", "vout", "iin", "ifb")), weight)
    shaper, shaper_error = shaper_from_ac(frequency, shaped / preout, weight)
    follower, follower_error = follower_from_ac(frequency, out / shaped, weight)
    channel = Channel(preamp, shaper, follower)

    # The fitted open loop must rebuild the closed loop that the channel runs gave at both detectors. A miss of
    # several times the fits' few percent means a run went wrong, for example a detector value that was not applied.
    closed_loop_error = 0.0
    for name, cdet in (("cdet47", CDET), ("cdet0", 0.0)):
        table = loaded if name == "cdet47" else read_table(folder / f"ac_{name}.txt")
        same_grid(frequency, table, f"ac_{name}.txt")
        rebuilt = -preamp.transimpedance(angular(frequency), cdet)
        miss = float(np.max(weight * np.abs(rebuilt / complex_column(table, "preout") - 1)))
        closed_loop_error = max(closed_loop_error, miss)
    if closed_loop_error > CLOSED_LOOP_LIMIT:
        raise ModelError(f"the open loop rebuilds the closed-loop preamplifier only within "
                         f"{closed_loop_error * 100:.1f} %, over {CLOSED_LOOP_LIMIT * 100:.0f} %")

    records = []
    for name, cdet in (("cdet47", CDET), ("cdet0", 0.0)):
        table = read_table(folder / f"noise_{name}.txt")
        same_grid(frequency, table, f"noise_{name}.txt")
        records.append({"frequency": frequency, "psd": column(table, "psd"), "channel": channel, "cdet": cdet})
    channel.noise, noise_error = noise_from_spectra(records)

    transfer = read_table(folder / "transfer.txt")
    channel.curves = Curves(column(transfer, "v(preout)"), column(transfer, "v(shaped)"),
                            column(transfer, "v(shaped)"), column(transfer, "v(out)"))
    fit = {"preamp_fit_error_pct": preamp_record["gain_error"] * 100,
           "closed_loop_error_pct": closed_loop_error * 100,
           "cin_spread_pct": preamp_record["cin_spread"] * 100,
           "shaper_fit_error_pct": shaper_error * 100, "follower_fit_error_pct": follower_error * 100,
           "noise_fit_error_pct": noise_error * 100}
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
    }
    result.update(fit)
    return result


def main():
    try:
        header, netlist, folder = environment()
        for name in DECKS:
            simulate(name, folder, header, netlist)
        result = figures(folder)
    except (BenchError, ModelError, measure.MeasureError) as error:
        sys.exit(f"model bench: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
