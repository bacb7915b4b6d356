import math
from dataclasses import dataclass, fields

import numpy as np

ELECTRON = 1.602176634e-19

# benches' signal current: 0.5 ns edges around a 1 ns top, area equal to the charge
SIGNAL_EDGE = 0.5e-9
SIGNAL_TOP = 1.0e-9

# ENC integration band, equal to the noise bench's .noise sweep so that both integrate the same flicker
ENC_BAND = (1e3, 10e9)
ENC_POINTS_PER_DECADE = 100

GAIN_ERROR_CHARGE = 10e-15


class ModelError(RuntimeError):
    pass


def angular(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


# PREAMPLIFIER

@dataclass
class Preamp:
    """Charge amplifier: a single-pole open loop of gain a0 and gain-bandwidth gbw_hz, with a doublet above the pole
    (the zero at doublet_zero and the pole at doublet_pole, both in seconds) that raises the gain-bandwidth near
    the closed-loop rise, Rf in parallel with Cf around it and Cin at its input."""
    a0: float
    gbw_hz: float
    cin: float
    rf: float
    cf: float
    doublet_zero: float = 0.0
    doublet_pole: float = 0.0

    def open_loop(self, s):
        doublet = (1 + s * self.doublet_zero) / (1 + s * self.doublet_pole)
        return self.a0 / (1 + s * self.a0 / (2 * math.pi * self.gbw_hz)) * doublet

    def feedback(self, s):
        return self.rf / (1 + s * self.rf * self.cf)

    def total_capacitance(self, cdet):
        return cdet + self.cin

    def transimpedance(self, s, cdet):
        gain = self.open_loop(s)
        zf = self.feedback(s)
        return -gain * zf / (1 + gain + s * self.total_capacitance(cdet) * zf)

    def series_gain(self, s, cdet):
        gain = self.open_loop(s)
        zf = self.feedback(s)
        loop = s * self.total_capacitance(cdet) * zf
        return -gain * (1 + loop) / (1 + gain + loop)

    def ideal(self):
        return IdealPreamp(math.inf, math.inf, self.cin, self.rf, self.cf)


class IdealPreamp(Preamp):
    """The same feedback network around an amplifier of infinite gain and bandwidth."""

    def open_loop(self, s):
        return np.full(np.shape(s), math.inf)

    def transimpedance(self, s, cdet):
        return -self.feedback(s)

    def series_gain(self, s, cdet):
        return -(1 + s * self.total_capacitance(cdet) * self.feedback(s))

    def ideal(self):
        return self


# SHAPER AND FOLLOWER

def _pole_set(tau_poles):
    """Pole time constants, real or in complex-conjugate pairs with a positive real part."""
    taus = tuple(complex(tau) for tau in tau_poles)
    for tau in taus:
        if not tau.real > 0:
            raise ModelError(f"a pole time constant {tau:.4g} s has no positive real part")
        if tau.imag != 0 and not any(other == tau.conjugate() for other in taus):
            raise ModelError(f"the complex pole time constant {tau:.4g} s has no conjugate")
    return tuple(tau.real if tau.imag == 0 else tau for tau in taus)


@dataclass
class Stage:
    """gain (1 + s tau_zero) / prod(1 + s tau_pole), with poles real or in conjugate pairs."""
    gain: float
    tau_zero: float
    tau_poles: tuple

    def __post_init__(self):
        self.tau_poles = _pole_set(self.tau_poles)

    def response(self, s):
        denominator = np.ones(np.shape(s), dtype=complex)
        for tau in self.tau_poles:
            denominator = denominator * (1 + s * tau)
        return self.gain * (1 + s * self.tau_zero) / denominator


class Shaper(Stage):
    """Pole-zero network and CR-RC on the OTA: the zero cancels the preamplifier decay, and the OTA's loop gives
    the poles, a pair of which can be complex."""


class Follower(Stage):
    """Source follower into 2 pF, whose gain steps down above a few MHz with little phase, so a zero and two poles."""


# NOISE AND STATIC CURVES

@dataclass
class Noise:
    series_white: float            # V^2/Hz at the gate
    series_flicker: float          # V^2, divided by f
    parallel_white: float          # A^2/Hz at the input
    shaper_white: float            # V^2/Hz at the shaper input
    shaper_flicker: float = 0.0    # V^2 at the shaper input, divided by f
    follower_white: float = 0.0    # V^2/Hz at the follower input
    parallel_flicker: float = 0.0  # A^2 at the input, divided by f
    follower_flicker: float = 0.0  # V^2 at the follower input, divided by f

    def series_density(self, frequency):
        return self.series_white + self.series_flicker / np.asarray(frequency, dtype=float)

    def coefficients(self):
        return np.array([getattr(self, name.name) for name in fields(self)])


def _excursion_map(sweep_in, sweep_out, name):
    """Linear excursion k0*(x - x0) and the real excursion y - y0 along a sweep that starts at the operating point."""
    sweep_in = np.asarray(sweep_in, dtype=float)
    sweep_out = np.asarray(sweep_out, dtype=float)
    if sweep_in.ndim != 1 or sweep_in.shape != sweep_out.shape or len(sweep_in) < 3:
        raise ModelError(f"the {name} curve needs two equal 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(sweep_in)) and np.all(np.isfinite(sweep_out))):
        raise ModelError(f"the {name} curve holds values that are not finite")
    steps = np.diff(sweep_in)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError(f"the {name} sweep input must move one way from its operating point")
    excursion_in = sweep_in - sweep_in[0]
    excursion_out = sweep_out - sweep_out[0]

    # slope at the operating point from the parabola through the first three points
    curve = np.polyfit(excursion_in[:3], excursion_out[:3], 2)
    slope = curve[1]
    if slope == 0 or not np.isfinite(slope):
        raise ModelError(f"the {name} curve has no slope at its operating point")
    return excursion_in, excursion_out, slope


def _lookup(value, table_in, table_out, name):
    value = np.asarray(value, dtype=float)
    order = np.argsort(table_in)
    table_in, table_out = table_in[order], table_out[order]
    low, high = table_in[0], table_in[-1]
    outside = (value < low) | (value > high)
    if np.any(outside):
        worst = value[outside] if value.ndim else value
        raise ModelError(f"the {name} excursion {np.ravel(worst)[0]:.4g} V lies outside the swept "
                         f"range {low:.4g} to {high:.4g} V")
    return np.interp(value, table_in, table_out)


@dataclass
class Curves:
    shaper_in: np.ndarray
    shaper_out: np.ndarray
    follower_in: np.ndarray
    follower_out: np.ndarray

    def shaper_static(self, linear_excursion):
        """Real shaper output excursion for a linear one, k0 times the input excursion."""
        excursion_in, excursion_out, slope = _excursion_map(self.shaper_in, self.shaper_out, "shaper")
        return _lookup(linear_excursion, slope * excursion_in, excursion_out, "shaper")

    def follower_static(self, input_excursion):
        excursion_in, excursion_out, _ = _excursion_map(self.follower_in, self.follower_out, "follower")
        return _lookup(input_excursion, excursion_in, excursion_out, "follower")


# PULSES

def signal_spectrum(frequency, charge):
    """Spectrum of the benches' trapezoid, the convolution of a 0.5 ns and a 1.5 ns box starting at t = 0."""
    frequency = np.asarray(frequency, dtype=float)
    short, long = SIGNAL_EDGE, SIGNAL_EDGE + SIGNAL_TOP
    delay = np.exp(-1j * math.pi * frequency * (short + long))
    return charge * delay * np.sinc(frequency * short) * np.sinc(frequency * long)


def extreme(time, value):
    """Signed extreme of larger magnitude and its time, refined by a parabola through three samples."""
    index = int(np.argmax(np.abs(value)))
    peak, when = float(value[index]), float(time[index])
    if 0 < index < len(value) - 1:
        step = time[index + 1] - time[index]
        t = (time[index - 1:index + 2] - time[index]) / step
        v = value[index - 1:index + 2]
        a, b, c = np.polyfit(t, v, 2)
        if a != 0:
            offset = -b / (2 * a)
            if t[0] <= offset <= t[2]:
                peak, when = float(c - b * b / (4 * a)), float(time[index] + offset * step)
    return peak, when


def enc_from_psd(frequency, psd, peak_per_coulomb):
    """Equivalent noise charge in electrons rms of a one-sided output PSD on a log frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or len(frequency) < 2:
        raise ModelError("the PSD needs frequency and density arrays of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ModelError("the PSD holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the PSD's frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ModelError("a noise density is negative")
    if not np.isfinite(peak_per_coulomb) or peak_per_coulomb == 0:
        raise ModelError("the peak per coulomb must be finite and not zero")

    # trapezoid in ln f with f as weight, exact for a power law between points far more closely than in f
    log_frequency = np.log(frequency)
    weighted = psd * frequency
    variance = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(log_frequency)))
    return math.sqrt(variance) / (abs(peak_per_coulomb) * ELECTRON)


def enc_grid(band=ENC_BAND, points_per_decade=ENC_POINTS_PER_DECADE):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * points_per_decade)) + 1)


def linearity(charges, amplitudes):
    """The linearity bench's figure: line fitted through (0, 0) and the points, worst deviation over full scale."""
    charges = np.concatenate([[0.0], np.asarray(charges, dtype=float)])
    amplitudes = np.concatenate([[0.0], np.asarray(amplitudes, dtype=float)])
    if len(charges) < 4 or charges.shape != amplitudes.shape:
        raise ModelError("the linearity needs at least three charges, each with its amplitude")
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + intercept)
    full_scale = abs(amplitudes[np.argmax(charges)])
    if full_scale == 0:
        raise ModelError("the amplitude at the largest charge is zero")
    return float(np.max(np.abs(deviation)) / full_scale * 100)


# CHANNEL

@dataclass
class Channel:
    preamp: Preamp
    shaper: Shaper
    follower: Follower
    noise: Noise = None
    curves: Curves = None

    def transfer(self, s, cdet):
        return self.preamp.transimpedance(s, cdet) * self.shaper.response(s) * self.follower.response(s)

    def with_ideal_preamp(self):
        return Channel(self.preamp.ideal(), self.shaper, self.follower, self.noise, self.curves)

    def _response(self, transfer, charge, time_step, span):
        # The chain's slowest pole is the preamplifier decay, Rf*Cf of about 60 ns, left over where the
        # shaper's zero misses it. A 20.48 us span holds over 300 of those, so the tail that the periodic
        # FFT grid folds back onto t = 0 is below 1e-100 of the peak. The 50 ps step puts the Nyquist
        # frequency at 10 GHz, where three or more poles have removed the signal.
        points = int(round(span / time_step))
        if points < 16 or time_step <= 0:
            raise ModelError("the pulse grid needs a positive step and at least 16 points")
        frequency = np.fft.rfftfreq(points, time_step)
        spectrum = signal_spectrum(frequency, charge) * transfer(angular(frequency))
        volts = np.fft.irfft(spectrum, n=points) / time_step
        return np.arange(points) * time_step, volts

    def pulse(self, charge, cdet, time_step=0.05e-9, span=20.48e-6):
        return self._response(lambda s: self.transfer(s, cdet), charge, time_step, span)

    def shaper_pulse(self, charge, cdet, time_step=0.05e-9, span=20.48e-6):
        """Linear pulse at the shaper output, before the follower."""
        return self._response(lambda s: self.preamp.transimpedance(s, cdet) * self.shaper.response(s),
                              charge, time_step, span)

    def peak(self, charge, cdet):
        return extreme(*self.pulse(charge, cdet))

    def peak_magnitude(self, charge, cdet):
        return abs(self.peak(charge, cdet)[0])

    def gain_error(self, cdet):
        real = self.peak(GAIN_ERROR_CHARGE, cdet)[0]
        ideal = self.with_ideal_preamp().peak(GAIN_ERROR_CHARGE, cdet)[0]
        return 1 - real / ideal

    def output_noise(self, frequency, cdet):
        if self.noise is None:
            raise ModelError("the channel has no noise densities")
        return self.noise_basis(frequency, cdet) @ self.noise.coefficients()

    def noise_basis(self, frequency, cdet):
        """Output PSD per unit of each Noise coefficient, in the order of its fields."""
        frequency = np.asarray(frequency, dtype=float)
        s = angular(frequency)
        follower = np.abs(self.follower.response(s)) ** 2
        after = np.abs(self.shaper.response(s)) ** 2 * follower
        series = np.abs(self.preamp.series_gain(s, cdet)) ** 2 * after
        parallel = np.abs(self.preamp.transimpedance(s, cdet)) ** 2 * after
        return np.column_stack([series, series / frequency, parallel, after, after / frequency, follower,
                                parallel / frequency, follower / frequency])

    def enc(self, cdet, frequency=None):
        if frequency is None:
            frequency = enc_grid()
        peak_per_coulomb = self.peak(GAIN_ERROR_CHARGE, cdet)[0] / GAIN_ERROR_CHARGE
        return enc_from_psd(frequency, self.output_noise(frequency, cdet), peak_per_coulomb)

    def amplitudes(self, charges, cdet):
        """Output peaks through the static curves: the shaper's, then the follower's."""
        if self.curves is None:
            raise ModelError("the channel has no DC transfer curves")
        amplitudes = []
        for charge in charges:
            linear = extreme(*self.shaper_pulse(charge, cdet))[0]
            shaped = self.curves.shaper_static(linear)
            amplitudes.append(float(self.curves.follower_static(shaped)))
        return np.array(amplitudes)

    def nonlinearity(self, charges, cdet=47e-12):
        return linearity(charges, self.amplitudes(charges, cdet))
