import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.channel import (ELECTRON, Channel, Curves, Follower, ModelError, Noise, Preamp, Shaper,  # noqa: E402
                           angular, enc_from_psd, linearity, signal_spectrum)
from model.fit import (column, follower_from_ac, follower_noise_from_spectrum, preamp_from_openloop,  # noqa: E402
                       preamp_noise_from_spectra, read_table, shaper_from_ac, shaper_noise_from_spectrum,
                       signal_weight, source_from_impedance)

CF = 0.5e-12
RF_LARGE = 1e9
BOLTZMANN = 1.380649e-23
CHARGE = 10e-15
FINE = np.logspace(0, 12, 12 * 400 + 1)


def crrc_channel(tau, a0=1e9, gbw=1e15, cin=0.0, rf=RF_LARGE, cf=CF, poles=None):
    """Charge amplifier and a shaper whose zero cancels Rf*Cf, so the chain is Q/Cf * tau/(1 + s tau)^2."""
    poles = poles or (tau, tau)
    shaper = Shaper(gain=-poles[0] / (rf * cf), tau_zero=rf * cf, tau_poles=poles)
    return Channel(Preamp(a0, gbw, cin, rf, cf), shaper, Follower(1.0, 0.0, ()))


def two_pole(tau1, tau2):
    """Charge response h(t) = (exp(-t/tau1) - exp(-t/tau2))/(tau1 - tau2) and its closed forms."""
    peak_time = math.log(tau1 / tau2) * tau1 * tau2 / (tau1 - tau2)
    peak = (math.exp(-peak_time / tau1) - math.exp(-peak_time / tau2)) / (tau1 - tau2)
    return {
        "transfer": lambda s: 1 / ((1 + s * tau1) * (1 + s * tau2)),
        "h2": 1 / (2 * (tau1 + tau2)),
        "h_prime2": 1 / (2 * tau1 * tau2 * (tau1 + tau2)),
        "peak": peak,
        "peak_time": peak_time,
    }


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ENC

@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_enc_white_series_and_parallel_follow_tau(tau):
    s = angular(FINE)
    charge_response = tau / (1 + s * tau) ** 2
    peak = 1 / math.e
    en2, in2, ct = 1e-18, 1e-26, 50e-12

    series = en2 * np.abs(s * ct * charge_response) ** 2
    expected = math.e ** 2 * en2 * ct ** 2 / (8 * tau * ELECTRON ** 2)
    assert enc_from_psd(FINE, series, peak) ** 2 == pytest.approx(expected, rel=0.01, abs=0)

    parallel = in2 * np.abs(charge_response) ** 2
    expected = math.e ** 2 * in2 * tau / (8 * ELECTRON ** 2)
    assert enc_from_psd(FINE, parallel, peak) ** 2 == pytest.approx(expected, rel=0.01, abs=0)


def test_enc_tau_order_matters():
    s = angular(FINE)
    en2, ct = 1e-18, 50e-12
    short = enc_from_psd(FINE, en2 * np.abs(s * ct * 10e-9 / (1 + s * 10e-9) ** 2) ** 2, 1 / math.e)
    long = enc_from_psd(FINE, en2 * np.abs(s * ct * 30e-9 / (1 + s * 30e-9) ** 2) ** 2, 1 / math.e)
    assert short / long == pytest.approx(math.sqrt(3), rel=0.01, abs=0)


@pytest.mark.parametrize("tau1, tau2", [(20e-9, 5e-9), (5e-9, 20e-9), (30e-9, 12e-9)])
def test_enc_unequal_crrc(tau1, tau2):
    shape = two_pole(tau1, tau2)
    s = angular(FINE)
    response = shape["transfer"](s)
    en2, in2, ct = 2e-18, 3e-26, 47e-12

    series = en2 * np.abs(s * ct * response) ** 2
    expected = (en2 / 2) * ct ** 2 * shape["h_prime2"] / (shape["peak"] * ELECTRON) ** 2
    assert enc_from_psd(FINE, series, shape["peak"]) ** 2 == pytest.approx(expected, rel=0.01, abs=0)

    parallel = in2 * np.abs(response) ** 2
    expected = (in2 / 2) * shape["h2"] / (shape["peak"] * ELECTRON) ** 2
    assert enc_from_psd(FINE, parallel, shape["peak"]) ** 2 == pytest.approx(expected, rel=0.01, abs=0)


def test_enc_scales_with_peak_and_not_its_sign():
    psd = np.full_like(FINE, 1e-12)
    assert enc_from_psd(FINE, psd, -2.0) == pytest.approx(enc_from_psd(FINE, psd, 1.0) / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_channel_enc_matches_closed_form(tau):
    cdet, cin = 47e-12, 3e-12
    channel = crrc_channel(tau, cin=cin)
    en2, in2 = 1e-18, 1e-26

    # the total input capacitance seen by the series source includes Cf
    total = cdet + cin + CF
    channel.noise = Noise(en2, 0.0, 0.0, 0.0)
    expected = math.e ** 2 * en2 * total ** 2 / (8 * tau * ELECTRON ** 2)
    assert channel.enc(cdet, FINE) ** 2 == pytest.approx(expected, rel=0.01, abs=0)

    channel.noise = Noise(0.0, 0.0, in2, 0.0)
    expected = math.e ** 2 * in2 * tau / (8 * ELECTRON ** 2)
    assert channel.enc(cdet, FINE) ** 2 == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_channel_enc_of_series_flicker_is_the_crrc_closed_form(tau):
    # Af/f through s Ct tau/(1 + s tau)^2 integrates to Af Ct^2/2 whatever tau, so ENC^2 = e^2 Af Ct^2/(2 q^2)
    cdet, cin, flicker = 47e-12, 3e-12, 3e-13
    channel = crrc_channel(tau, cin=cin)
    channel.noise = Noise(0.0, flicker, 0.0, 0.0)
    total = cdet + cin + CF
    expected = math.e ** 2 * flicker * total ** 2 / (2 * ELECTRON ** 2)
    assert channel.enc(cdet, FINE) ** 2 == pytest.approx(expected, rel=0.01, abs=0)


def test_channel_enc_of_parallel_flicker_is_the_crrc_closed_form():
    # K/f through tau/(Cf (1 + s tau)^2) from x0 = 2 pi f0 tau up: the integral of 1/(x (1 + x^2)^2) is
    # ln x - ln(1 + x^2)/2 + 1/(2 (1 + x^2))
    tau, flicker = 10e-9, 2e-19
    channel = crrc_channel(tau)
    channel.noise = Noise(0.0, 0.0, 0.0, 0.0, parallel_flicker=flicker)
    x0 = 2 * math.pi * FINE[0] * tau
    integral = -math.log(x0) + 0.5 * math.log(1 + x0 ** 2) - 1 / (2 * (1 + x0 ** 2))
    expected = flicker * tau ** 2 * math.e ** 2 * integral / ELECTRON ** 2
    assert channel.enc(47e-12, FINE) ** 2 == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_channel_enc_of_shaper_flicker_is_the_crrc_closed_form(tau):
    # the shaper and follower are -tau s/(1 + s tau)^2 above a few kHz, and Sf/f through it integrates to Sf/2
    flicker = 2e-9
    channel = crrc_channel(tau)
    channel.noise = Noise(0.0, 0.0, 0.0, 0.0, shaper_flicker=flicker)
    expected = math.sqrt(flicker / 2) * CF * math.e / ELECTRON
    assert channel.enc(47e-12, FINE) == pytest.approx(expected, rel=0.01, abs=0)


def test_channel_enc_of_follower_noise_is_output_referred():
    # a flat follower passes its own white noise over the whole band and its 1/f noise as K ln(f1/f0), and neither
    # goes through the shaper
    channel = crrc_channel(10e-9)
    peak_per_coulomb = 1 / (CF * math.e)
    channel.noise = Noise(0.0, 0.0, 0.0, 0.0, follower_white=1e-17)
    expected = math.sqrt(1e-17 * (FINE[-1] - FINE[0])) / (peak_per_coulomb * ELECTRON)
    assert channel.enc(47e-12, FINE) == pytest.approx(expected, rel=0.01, abs=0)
    channel.noise = Noise(0.0, 0.0, 0.0, 0.0, follower_flicker=1e-11)
    expected = math.sqrt(1e-11 * math.log(FINE[-1] / FINE[0])) / (peak_per_coulomb * ELECTRON)
    assert channel.enc(47e-12, FINE) == pytest.approx(expected, rel=0.01, abs=0)


def test_channel_enc_of_follower_noise_through_its_pole():
    # white noise through 1/(1 + s tau_f) integrates to S/(4 tau_f)
    tau_follower = 0.5e-9
    channel = crrc_channel(10e-9)
    channel.follower = Follower(1.0, 0.0, (tau_follower,))
    channel.noise = Noise(0.0, 0.0, 0.0, 0.0, follower_white=1e-17)
    peak_per_coulomb = abs(channel.peak(CHARGE, 47e-12)[0]) / CHARGE
    expected = math.sqrt(1e-17 / (4 * tau_follower)) / (peak_per_coulomb * ELECTRON)
    assert channel.enc(47e-12, FINE) == pytest.approx(expected, rel=0.01, abs=0)


def test_channel_enc_of_shaper_noise():
    tau = 10e-9
    channel = crrc_channel(tau)
    channel.noise = Noise(0.0, 0.0, 0.0, 1e-16)

    # the shaper and follower alone are -tau s/(1 + s tau)^2 above a few kHz, whose h'^2 integrates to 1/(4 tau^3)
    variance = 1e-16 / 2 * tau ** 2 / (4 * tau ** 3)
    peak_per_coulomb = 1 / (CF * math.e)
    expected = math.sqrt(variance) / (peak_per_coulomb * ELECTRON)
    assert channel.enc(47e-12, FINE) == pytest.approx(expected, rel=0.01, abs=0)


def test_enc_rises_with_cdet():
    channel = Channel(Preamp(3000, 1.5e9, 3e-12, 114e3, CF), Shaper(-0.83, 57e-9, (7.5e-9, 7.5e-9)),
                      Follower(0.85, 0.0, (0.2e-9,)), Noise(1e-18, 1e-14, 1.5e-25, 4e-16))
    values = [channel.enc(cdet) for cdet in (0.0, 47e-12, 100e-12)]
    assert values[0] < values[1] < values[2]


# GAIN ERROR

@pytest.mark.parametrize("a0, expected", [
    (1e4, 47e-12 / (1e4 * CF)),
    (300, (47e-12 + CF) / (300 * CF + 47e-12 + CF)),
])
def test_gain_error_of_flat_gain(a0, expected):
    channel = crrc_channel(10e-9, a0=a0, gbw=1e18, rf=1e8)
    assert channel.gain_error(47e-12) == pytest.approx(expected, rel=0.02, abs=0)


def test_gain_error_rises_with_cdet_and_falls_with_a0():
    def channel(a0):
        return Channel(Preamp(a0, 1.5e9, 3e-12, 114e3, CF), Shaper(-0.83, 57e-9, (7.5e-9, 7.5e-9)),
                       Follower(0.85, 0.0, (0.2e-9,)))

    errors = [channel(3000).gain_error(cdet) for cdet in (0.0, 47e-12, 100e-12)]
    assert errors[0] < errors[1] < errors[2]
    assert channel(300).gain_error(47e-12) > channel(3000).gain_error(47e-12)


def test_ideal_preamp_is_minus_zf():
    preamp = Preamp(3000, 1.5e9, 3e-12, 114e3, CF)
    s = angular(np.array([1e3, 1e6, 1e9]))
    zf = 114e3 / (1 + s * 114e3 * CF)
    assert np.allclose(preamp.ideal().transimpedance(s, 47e-12), -zf)
    assert np.allclose(preamp.ideal().series_gain(s, 47e-12), -(1 + s * 50e-12 * zf))
    assert np.allclose(preamp.transimpedance(s[:1], 47e-12), -zf[:1], rtol=2e-3)


# PULSE

def test_signal_spectrum_is_the_benches_trapezoid():
    step, points = 0.01e-9, 2 ** 14
    frequency = np.fft.rfftfreq(points, step)
    current = np.fft.irfft(signal_spectrum(frequency, CHARGE), n=points) / step
    time = np.arange(points) * step
    top = CHARGE / 1.5e-9
    assert np.interp(0.25e-9, time, current) == pytest.approx(top / 2, rel=0.02, abs=0)
    assert np.interp(1.0e-9, time, current) == pytest.approx(top, rel=0.02, abs=0)
    assert np.interp(1.75e-9, time, current) == pytest.approx(top / 2, rel=0.02, abs=0)
    assert abs(np.interp(3e-9, time, current)) < 0.01 * top
    assert np.sum(current) * step == pytest.approx(CHARGE, rel=1e-6, abs=0)


@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_pulse_peak_and_time_of_crrc(tau):
    channel = crrc_channel(tau)
    peak, when = channel.peak(CHARGE, 47e-12)

    # the shaper gain is negative and the preamp inverts, so the pulse rises; the 2 ns signal adds 1 ns
    assert peak == pytest.approx(CHARGE / (CF * math.e), rel=0.005, abs=0)
    assert when == pytest.approx(tau + 1e-9, abs=0.1e-9)


@pytest.mark.parametrize("tau1, tau2", [(20e-9, 5e-9), (5e-9, 20e-9)])
def test_pulse_peak_time_of_unequal_crrc(tau1, tau2):
    channel = crrc_channel(tau1, poles=(tau1, tau2))
    shape = two_pole(tau1, tau2)
    peak, when = channel.peak(CHARGE, 0.0)
    assert when == pytest.approx(shape["peak_time"] + 1e-9, abs=0.1e-9)
    assert peak == pytest.approx(CHARGE / CF * tau1 * shape["peak"], rel=0.005, abs=0)


def test_pulse_polarity_and_causality():
    channel = crrc_channel(10e-9)
    channel.shaper.gain = -channel.shaper.gain
    time, volts = channel.pulse(CHARGE, 47e-12)
    peak, _ = channel.peak(CHARGE, 47e-12)
    assert peak < 0
    assert channel.peak(-CHARGE, 47e-12)[0] == pytest.approx(-peak, rel=1e-9, abs=0)
    assert channel.peak_magnitude(CHARGE, 47e-12) == pytest.approx(-peak, rel=1e-12, abs=0)

    # nothing before the signal, nothing folded back from the end of the grid
    assert np.max(np.abs(volts[time < 0.3e-9])) < 1e-3 * abs(peak)
    assert np.max(np.abs(volts[-100:])) < 1e-6 * abs(peak)


# FITS

def test_read_table_and_column(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, {"frequency": np.array([1.0, 2.0]), "v(out)": np.array([3.0, 4.0])})
    table = read_table(path)
    assert np.array_equal(column(table, "v(out)"), [3.0, 4.0])
    with pytest.raises(ModelError):
        column(table, "v(in)")


def openloop_table(frequency, a0, gbw, cin, rf, cf, doublet=(0.0, 0.0)):
    s = angular(frequency)
    gain = Preamp(a0, gbw, cin, rf, cf, *doublet).open_loop(s)
    vin = 1e-3 * np.exp(0.3j) * np.ones_like(s)
    vout = -gain * vin
    return {"vin": vin, "vout": vout, "iin": vin * s * cin, "ifb": vout * (1 / rf + s * cf)}


def pulse_weight(frequency, tau=7.5e-9):
    """Signal weight of a CR-RC output of time constant tau, as the bench takes it from the channel."""
    s = angular(frequency)
    return signal_weight(frequency, tau / (1 + s * tau) ** 2)


@pytest.mark.parametrize("a0, gbw, doublet", [(3000, 1.5e9, (10e-9, 7.5e-9)), (800, 4e8, (4e-9, 6e-9))])
def test_preamp_fit_returns_its_parameters(a0, gbw, doublet):
    frequency = np.logspace(3, 10, 141)
    table = openloop_table(frequency, a0, gbw, 3e-12, 114e3, CF, doublet)
    preamp, record = preamp_from_openloop(frequency, **table, weight=pulse_weight(frequency))
    assert preamp.a0 == pytest.approx(a0, rel=0.01, abs=0)
    assert preamp.gbw_hz == pytest.approx(gbw, rel=0.01, abs=0)
    assert (preamp.doublet_zero, preamp.doublet_pole) == pytest.approx(doublet, rel=0.01, abs=0)
    assert preamp.cin == pytest.approx(3e-12, rel=0.01, abs=0)
    assert preamp.rf == pytest.approx(114e3, rel=0.01, abs=0)
    assert preamp.cf == pytest.approx(CF, rel=0.01, abs=0)
    assert record["gain_error"] < 1e-6


@pytest.mark.parametrize("poles", [(20e-9, 5e-9, 1e-9), (1e-9, 5e-9, 20e-9),
                                   (1.2e-9, 7.7e-9 + 3e-9j, 7.7e-9 - 3e-9j)])
def test_shaper_fit_returns_its_parameters(poles):
    frequency = np.logspace(3, 10, 141)
    shaper = Shaper(-0.83, 60e-9, poles)
    fitted, error = shaper_from_ac(frequency, shaper.response(angular(frequency)), pulse_weight(frequency))
    expected = sorted((complex(tau) for tau in poles), key=lambda tau: (-abs(tau), tau.imag))
    assert fitted.gain == pytest.approx(-0.83, rel=0.01, abs=0)
    assert fitted.tau_zero == pytest.approx(60e-9, rel=0.01, abs=0)
    assert np.array(fitted.tau_poles, dtype=complex) == pytest.approx(np.array(expected), rel=0.01, abs=0)
    assert error < 1e-3


@pytest.mark.parametrize("gain, tau_zero, poles", [(0.975, 12e-9, (13e-9, 0.45e-9)), (0.7, 5e-9, (0.3e-9, 8e-9))])
def test_follower_fit_returns_its_parameters(gain, tau_zero, poles):
    frequency = np.logspace(3, 10, 141)
    fitted, error = follower_from_ac(frequency, Follower(gain, tau_zero, poles).response(angular(frequency)),
                                     pulse_weight(frequency))
    assert fitted.gain == pytest.approx(gain, rel=0.01, abs=0)
    assert fitted.tau_zero == pytest.approx(tau_zero, rel=0.01, abs=0)
    assert fitted.tau_poles == pytest.approx(sorted(poles, reverse=True), rel=0.01, abs=0)
    assert error < 1e-3


def test_signal_weight_peaks_at_the_pulse_band():
    frequency = np.logspace(3, 10, 141)
    for tau in (5e-9, 20e-9):
        weight = pulse_weight(frequency, tau)
        assert np.max(weight) == pytest.approx(1.0, abs=0)
        assert frequency[np.argmax(weight)] == pytest.approx(1 / (2 * math.pi * tau), rel=0.15, abs=0)


def test_source_fit_returns_its_network():
    frequency = np.logspace(3, 10, 141)
    s = angular(frequency)
    impedance = 1 / (1 / (25.0 + s * 150e-6) + 1 / 2000.0 + s * 3.2e-12)
    source, error = source_from_impedance(frequency, impedance, pulse_weight(frequency))
    assert source["series_ohm"] == pytest.approx(25.0, rel=0.01, abs=0)
    assert source["series_h"] == pytest.approx(150e-6, rel=0.01, abs=0)
    assert source["shunt_ohm"] == pytest.approx(2000.0, rel=0.02, abs=0)
    assert source["shunt_f"] == pytest.approx(3.2e-12, rel=0.02, abs=0)
    assert error < 0.02


def test_source_fit_refuses_a_capacitive_start():
    frequency = np.logspace(3, 10, 141)
    impedance = 1 / (1 / 2000.0 + angular(frequency) * 3.2e-12)
    with pytest.raises(ModelError):
        source_from_impedance(frequency, impedance, pulse_weight(frequency))


# The spectra below are written from the noise of parts with known values: a gate of gm with gamma = 2/3 and a
# flicker density Kf/f, Rf's 4kT/Rf and the leakage's 2qI, each referred to the input current through the
# feedback admittance and the input capacitances by hand, not through the fit's basis.
TEMPERATURE = 300.15
GM, KF, LEAKAGE, RF = 60e-3, 2e-13, 1e-9, 114e3
THERMAL = 4 * BOLTZMANN * TEMPERATURE


def input_current_noise(frequency, cdet, cin=7e-12, cf=CF, lorentzian=0.0):
    omega = 2 * math.pi * frequency
    gate = THERMAL * (2 / 3) / GM + KF / frequency
    admittance = (1 / RF) ** 2 + (omega * (cf + cdet + cin)) ** 2
    parallel = THERMAL / RF + 2 * ELECTRON * LEAKAGE + lorentzian / frequency
    return gate * admittance + parallel


@pytest.mark.parametrize("flicker", [0.0, 3e-20])
def test_preamp_noise_fit_returns_known_sources(flicker):
    frequency = np.logspace(3, 10, 141)
    preamp = Preamp(900, 1.6e9, 7e-12, RF, CF)
    records = [{"frequency": frequency, "psd": input_current_noise(frequency, cdet, lorentzian=flicker), "cdet": cdet}
               for cdet in (47e-12, 0.0)]
    densities, error = preamp_noise_from_spectra(preamp, records)
    assert densities["series_white"] == pytest.approx(THERMAL * (2 / 3) / GM, rel=0.01, abs=0)
    assert densities["series_flicker"] == pytest.approx(KF, rel=0.01, abs=0)
    assert densities["parallel_white"] == pytest.approx(THERMAL / RF + 2 * ELECTRON * LEAKAGE, rel=0.01, abs=0)
    assert densities["parallel_flicker"] == pytest.approx(flicker, rel=0.01, abs=1e-24)
    assert error < 1e-6


def test_preamp_noise_fit_needs_two_detectors():
    frequency = np.logspace(3, 10, 141)
    preamp = Preamp(900, 1.6e9, 7e-12, RF, CF)
    record = {"frequency": frequency, "psd": input_current_noise(frequency, 47e-12), "cdet": 47e-12}
    with pytest.raises(ModelError):
        preamp_noise_from_spectra(preamp, [record, dict(record)])


def test_shaper_noise_fit_of_a_resistor_and_a_gate():
    # Rs's 4kT Rs and an OTA input pair of gm = 1 mS (gamma 2/3) and Kf = 5e-11 V^2, at the shaper input
    frequency = np.logspace(3, 10, 141)
    white = THERMAL * 8.5e3 + THERMAL * (2 / 3) / 1e-3 * 2
    psd = white + 5e-11 / frequency
    s = angular(frequency)
    transfer = np.abs(7.5e-9 * s / (1 + 7.5e-9 * s) ** 2) ** 2
    densities, error = shaper_noise_from_spectrum(frequency, psd, transfer)
    assert densities["shaper_white"] == pytest.approx(white, rel=0.01, abs=0)
    assert densities["shaper_flicker"] == pytest.approx(5e-11, rel=0.01, abs=0)
    assert error < 1e-6


def test_follower_noise_fit_is_referred_to_its_own_input():
    # a source follower of gm = 20 mS with a current source of gm = 8 mS: (gamma 4kT (gm + gms)) / gm^2 at its input
    frequency = np.logspace(3, 10, 141)
    white = THERMAL * (2 / 3) * (20e-3 + 8e-3) / 20e-3 ** 2
    follower = Follower(0.97, 11.7e-9, (13.2e-9, 0.45e-9)).response(angular(frequency))
    densities, _ = follower_noise_from_spectrum(frequency, white + 1e-12 / frequency, np.abs(follower) ** 2)
    assert densities["follower_white"] == pytest.approx(white, rel=0.01, abs=0)
    assert densities["follower_flicker"] == pytest.approx(1e-12, rel=0.01, abs=0)


def test_noise_fits_keep_densities_positive():
    frequency = np.logspace(3, 10, 281)
    wobble = 1 + 0.02 * np.sin(np.arange(len(frequency)))
    densities, _ = shaper_noise_from_spectrum(frequency, np.full_like(frequency, 4e-16) * wobble)
    assert densities["shaper_flicker"] >= 0
    assert densities["shaper_white"] == pytest.approx(4e-16, rel=0.02, abs=0)


# NONLINEARITY

def test_linearity_figure_known_answer_in_any_order():
    charges = np.array([10.0, 20.0, 30.0, 40.0, 50.0])
    amplitudes = charges + np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    expected = (1 - 2 / 21 - 30 / 350) / 50 * 100
    assert linearity(charges, amplitudes) == pytest.approx(expected, rel=1e-9, abs=0)
    assert linearity(charges[::-1], amplitudes[::-1]) == pytest.approx(expected, rel=1e-9, abs=0)
    assert linearity(charges, -amplitudes) == pytest.approx(expected, rel=1e-9, abs=0)


def compressing_curves(slope, curvature, follower_gain, points=2001, span=0.1):
    """Shaper swept from its operating point in the direction that makes its output fall."""
    shaper_in = 0.6 + np.linspace(0, span, points) * np.sign(-slope)
    excursion = shaper_in - shaper_in[0]
    shaper_out = 0.9 - abs(slope * excursion) + curvature * excursion ** 2
    follower_in = np.linspace(0.9, 0.3, points)
    follower_out = 0.2 + follower_gain * (follower_in - 0.9)
    return Curves(shaper_in, shaper_out, follower_in, follower_out)


@pytest.mark.parametrize("slope", [-0.83, 0.83])
def test_nonlinearity_through_static_curves(slope):
    channel = crrc_channel(10e-9)
    channel.shaper.gain = abs(channel.shaper.gain)
    channel.curves = compressing_curves(slope, 3.0, 0.85)
    charges = np.array([5e-15, 10e-15, 20e-15, 30e-15, 40e-15, 50e-15])

    # a linear peak L at the shaper output is slope*x; the curve gives -|slope x| + 3 x^2, the follower 0.85 of it
    linear = np.array([channel.shaper_pulse(charge, 47e-12)[1] for charge in charges])
    linear = np.array([values[np.argmax(np.abs(values))] for values in linear])
    assert np.all(linear < 0)
    excursion = linear / -abs(slope)
    expected = 0.85 * (linear + 3.0 * excursion ** 2)
    amplitudes = channel.amplitudes(charges, 47e-12)
    assert amplitudes == pytest.approx(expected, rel=1e-3, abs=0)
    assert channel.nonlinearity(charges) == pytest.approx(linearity(charges, expected), rel=0.01, abs=0)
    assert channel.nonlinearity(charges) > 1


def test_nonlinearity_of_straight_curves_is_nil():
    channel = crrc_channel(10e-9)
    channel.shaper.gain = abs(channel.shaper.gain)
    channel.curves = compressing_curves(-0.83, 0.0, 0.85)
    assert channel.nonlinearity([10e-15, 20e-15, 50e-15]) < 1e-3


# MISSING OR GARBLED INPUTS

@pytest.mark.parametrize("text", [
    "",
    "frequency v(out)\n",
    "frequency v(out)\n1.0 2.0\n3.0 volts\n",
    "frequency v(out)\n1.0 2.0\n3.0\n",
    "frequency v(out)\n1.0 nan\n",
    "frequency v(out)\n1.0 inf\n",
])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent.txt")


def test_preamp_fit_refuses_missing_or_bad_data():
    frequency = np.logspace(3, 10, 141)
    weight = pulse_weight(frequency)
    table = openloop_table(frequency, 3000, 1.5e9, 3e-12, 114e3, CF)
    with pytest.raises(ModelError):
        preamp_from_openloop(frequency, table["vin"], table["vout"], table["iin"], None, weight)
    broken = dict(table, vout=table["vout"].copy())
    broken["vout"][10] = np.nan
    with pytest.raises(ModelError):
        preamp_from_openloop(frequency, **broken, weight=weight)
    with pytest.raises(ModelError):
        preamp_from_openloop(frequency[:-1], **table, weight=weight[:-1])
    with pytest.raises(ModelError):
        preamp_from_openloop(frequency, **table, weight=None)
    with pytest.raises(ModelError):
        preamp_from_openloop(frequency, **openloop_table(frequency, 0.8, 1.5e9, 3e-12, 114e3, CF), weight=weight)


def test_preamp_fit_refuses_negative_resistance():
    frequency = np.logspace(3, 10, 141)
    table = openloop_table(frequency, 3000, 1.5e9, 3e-12, -114e3, CF)
    with pytest.raises(ModelError):
        preamp_from_openloop(frequency, **table, weight=pulse_weight(frequency))


def test_shaper_fit_refuses_a_growing_pole():
    frequency = np.logspace(3, 10, 141)
    s = angular(frequency)
    growing = -0.83 * (1 + s * 60e-9) / ((1 - s * 7.5e-9) * (1 + s * 7.5e-9) * (1 + s * 1e-9))
    with pytest.raises(ModelError):
        shaper_from_ac(frequency, growing, pulse_weight(frequency))


def test_stage_fits_refuse_a_missing_or_empty_weight():
    frequency = np.logspace(3, 10, 141)
    h = Follower(0.9, 10e-9, (12e-9, 0.5e-9)).response(angular(frequency))
    for weight in (None, np.zeros_like(frequency), -pulse_weight(frequency), pulse_weight(frequency)[:-1]):
        with pytest.raises(ModelError):
            follower_from_ac(frequency, h, weight)


def test_noise_fits_refuse_empty_or_bad_spectra():
    frequency = np.logspace(3, 10, 141)
    preamp = Preamp(900, 1.6e9, 7e-12, RF, CF)
    with pytest.raises(ModelError):
        preamp_noise_from_spectra(preamp, [])
    with pytest.raises(ModelError):
        preamp_noise_from_spectra(preamp, [{"frequency": frequency, "psd": np.zeros_like(frequency), "cdet": cdet}
                                           for cdet in (0.0, 47e-12)])
    with pytest.raises(ModelError):
        shaper_noise_from_spectrum(frequency, None)
    with pytest.raises(ModelError):
        shaper_noise_from_spectrum(frequency, np.full_like(frequency, np.nan))
    with pytest.raises(ModelError):
        follower_noise_from_spectrum(frequency, np.ones(len(frequency) - 1))
    with pytest.raises(ModelError):
        follower_noise_from_spectrum(frequency, np.ones_like(frequency), -np.ones_like(frequency))


def test_enc_refuses_bad_input():
    with pytest.raises(ModelError):
        enc_from_psd(FINE, np.full_like(FINE, np.nan), 1.0)
    with pytest.raises(ModelError):
        enc_from_psd(FINE, np.ones_like(FINE), 0.0)
    with pytest.raises(ModelError):
        enc_from_psd(FINE[::-1], np.ones_like(FINE), 1.0)
    with pytest.raises(ModelError):
        Channel(Preamp(3000, 1.5e9, 3e-12, 114e3, CF), Shaper(-0.83, 57e-9, (7.5e-9, 7.5e-9)),
                Follower(0.85, 0.0, (0.2e-9,))).enc(47e-12)


def test_nonlinearity_refuses_an_excursion_outside_the_sweep():
    channel = crrc_channel(10e-9)
    channel.shaper.gain = abs(channel.shaper.gain)
    channel.curves = compressing_curves(-0.83, 0.3, 0.85, span=0.05)
    with pytest.raises(ModelError):
        channel.nonlinearity([10e-15, 20e-15, 500e-15])
    with pytest.raises(ModelError):
        crrc_channel(10e-9).nonlinearity([10e-15, 20e-15, 30e-15])
