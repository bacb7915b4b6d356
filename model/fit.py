import itertools
import math
import pathlib

import numpy as np

from model.channel import Follower, ModelError, Noise, Preamp, Shaper, angular

PREAMP_CAPACITANCE_BAND = (1e5, 1e7)
PREAMP_GAIN_FLOOR = 30
FLATNESS = 0.05
SHAPER_BAND = (1e4, 3e8)
NOISE_BAND = (1e4, 3e8)

# a complex pair this close to the real axis is a double pole to within 1e-4 of the transfer
DOUBLE_POLE_SPREAD = 0.01


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path} holds no data")
    names = lines[0]
    if any(len(line) != len(names) for line in lines[1:]):
        raise ModelError(f"{path} has rows that do not match its {len(names)} names")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ModelError(f"{path} has a line that is not numbers: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise ModelError(f"the table has no column {name}")
    return table[name]


# CHECKS

def _frequency(frequency, minimum=3):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < minimum:
        raise ModelError(f"the frequency needs a 1-D array of at least {minimum} points")
    if not np.all(np.isfinite(frequency)):
        raise ModelError("the frequency holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequency must be positive and rising")
    return frequency


def _response(values, frequency, name):
    if values is None:
        raise ModelError(f"{name} is missing")
    values = np.asarray(values, dtype=complex)
    if values.shape != frequency.shape:
        raise ModelError(f"{name} has {values.size} points against {len(frequency)} frequencies")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds values that are not finite")
    return values


def _in_band(frequency, band, minimum, name):
    low, high = band
    mask = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(mask) < minimum:
        raise ModelError(f"the {name} band {low:.3g} to {high:.3g} Hz holds fewer than {minimum} points")
    return mask


def _flat_median(values, name):
    middle = float(np.median(values))
    if not middle > 0:
        raise ModelError(f"{name} is {middle:.4g}, not positive")
    spread = float(np.max(np.abs(values / middle - 1)))
    if spread > FLATNESS:
        raise ModelError(f"{name} moves {spread * 100:.1f} % across its band, more than {FLATNESS * 100:.0f} %")
    return middle


# PREAMPLIFIER

def preamp_from_openloop(frequency, vin, vout, iin, ifb, band=PREAMP_CAPACITANCE_BAND, gain_floor=PREAMP_GAIN_FLOOR):
    """Preamp and the single-pole fit's largest relative error, from the open loop with feedback at AC ground."""
    frequency = _frequency(frequency)
    vin = _response(vin, frequency, "vin")
    vout = _response(vout, frequency, "vout")
    iin = _response(iin, frequency, "iin")
    ifb = _response(ifb, frequency, "ifb")
    if np.any(vin == 0) or np.any(vout == 0):
        raise ModelError("vin and vout must not be zero")

    # single-pole band from the lowest frequency up to a tenth of unity gain
    gain = -vout / vin
    magnitude = np.abs(gain)
    usable = magnitude > gain_floor
    below_unity = np.nonzero(magnitude < 1)[0]
    if len(below_unity):
        usable &= frequency <= frequency[below_unity[0]] / 10
    leading = len(usable) if np.all(usable) else int(np.argmin(usable))
    if leading < 3:
        raise ModelError(f"fewer than 3 points from the lowest frequency have an open-loop gain over {gain_floor}")
    fit_frequency, fit_gain = frequency[:leading], gain[:leading]

    # 1/A = 1/a0 + j f/gbw, weighted by |A| so that the error is relative
    inverse = 1 / fit_gain
    weight = np.abs(fit_gain) ** 2
    inverse_a0 = np.sum(weight * inverse.real) / np.sum(weight)
    inverse_gbw = np.sum(weight * fit_frequency * inverse.imag) / np.sum(weight * fit_frequency ** 2)
    if not inverse_a0 > 0 or not inverse_gbw > 0:
        raise ModelError(f"the open-loop fit gives 1/a0 = {inverse_a0:.4g} and 1/gbw = {inverse_gbw:.4g} Hz^-1")
    a0, gbw = 1 / inverse_a0, 1 / inverse_gbw
    if not a0 > 1:
        raise ModelError(f"the open-loop fit gives a0 = {a0:.4g}")

    # input and feedback admittances
    mask = _in_band(frequency, band, 3, "capacitance")
    omega = 2 * math.pi * frequency
    input_admittance = iin / vin
    feedback_admittance = ifb / vout
    cin = _flat_median(input_admittance.imag[mask] / omega[mask], "cin")
    cf = _flat_median(feedback_admittance.imag[mask] / omega[mask], "cf")
    conductance = feedback_admittance.real[0]
    if not conductance > 0:
        raise ModelError(f"the feedback conductance at {frequency[0]:.3g} Hz is {conductance:.4g} S")

    preamp = Preamp(a0=a0, gbw_hz=gbw, cin=cin, rf=1 / conductance, cf=cf)
    model = preamp.open_loop(angular(fit_frequency))
    error = float(np.max(np.abs(model / fit_gain - 1)))
    return preamp, error


# SHAPER

def _levy(s, h, poles, iterations):
    """Numerator b0 + b1 s and denominator 1 + a1 s + ... by Levy's method with Sanathanan-Koerner weights."""
    previous = np.ones_like(h)
    for _ in range(iterations):
        weight = 1 / (np.abs(previous) * np.abs(h))
        columns = [np.ones_like(s), s] + [-h * s ** order for order in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = h * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[2:]])
        previous = np.polyval(denominator[::-1], s)
    return solution[:2], denominator


def _real_poles(roots):
    real = []
    for root in roots:
        if abs(root.imag) <= DOUBLE_POLE_SPREAD * abs(root.real):
            real.append(root.real)
        else:
            raise ModelError(f"the fit gives a complex pole at {root.real:.4g} {root.imag:+.4g}j (normalised)")
    return np.array(real)


def shaper_from_ac(frequency, h, poles=2, band=SHAPER_BAND, iterations=6):
    """Shaper and the fit's largest relative error in its band, from v(shaped)/v(preout)."""
    if poles not in (2, 3):
        raise ModelError(f"the shaper fit takes 2 or 3 poles, not {poles}")
    frequency = _frequency(frequency)
    h = _response(h, frequency, "h")
    mask = _in_band(frequency, band, 2 * (poles + 2), "shaper")
    if np.any(h[mask] == 0):
        raise ModelError("h is zero in the band")

    # normalised to the band's geometric centre so that the powers of s stay near one
    centre = 2 * math.pi * math.sqrt(frequency[mask][0] * frequency[mask][-1])
    s = angular(frequency[mask]) / centre
    numerator, denominator = _levy(s, h[mask], poles, iterations)
    if not np.all(np.isfinite(denominator)) or denominator[-1] == 0:
        raise ModelError("the shaper fit failed")

    roots = _real_poles(np.roots(denominator[::-1]))
    tau_poles = -1 / (roots * centre)
    gain = float(numerator[0])
    if gain == 0:
        raise ModelError("the shaper fit gives a gain of zero")
    tau_zero = float(numerator[1] / numerator[0] / centre)
    if np.any(~np.isfinite(tau_poles)) or np.any(tau_poles <= 0) or tau_zero < 0:
        raise ModelError(f"the shaper fit gives non-physical time constants: zero {tau_zero:.4g} s, "
                         f"poles {', '.join(f'{tau:.4g}' for tau in tau_poles)} s")

    shaper = Shaper(gain=gain, tau_zero=tau_zero, tau_poles=tuple(sorted(tau_poles, reverse=True)))
    model = shaper.response(angular(frequency[mask]))
    error = float(np.max(np.abs(model / h[mask] - 1)))
    return shaper, error


# FOLLOWER

def follower_from_ac(frequency, h, lag_range=(0.5, 60.0)):
    """Follower from v(out)/v(shaped): gain at the lowest frequency, tau from the phase lag."""
    frequency = _frequency(frequency, minimum=2)
    h = _response(h, frequency, "h")
    gain = float(h[0].real)
    if gain == 0 or abs(h[0].imag) > 0.05 * abs(gain):
        raise ModelError(f"the follower's lowest point {h[0]:.4g} is not a real gain")

    # least squares of tan(lag) = 2 pi f tau over the points with a usable lag
    lag = -np.angle(h / gain)
    lag_low, lag_high = np.radians(lag_range)
    mask = (lag >= lag_low) & (lag <= lag_high)
    if not np.any(mask):
        raise ModelError(f"the follower's phase lag never lies between {lag_range[0]} and {lag_range[1]} degrees")
    omega = 2 * math.pi * frequency[mask]
    tau = float(np.sum(omega * np.tan(lag[mask])) / np.sum(omega ** 2))
    if not tau > 0:
        raise ModelError(f"the follower fit gives tau = {tau:.4g} s")
    return Follower(gain=gain, tau=tau)


# NOISE

def _field(record, name):
    if isinstance(record, dict):
        return record.get(name)
    return getattr(record, name, None)


def _noise_rows(record, band):
    frequency = _frequency(_field(record, "frequency"))
    psd = _field(record, "psd")
    if psd is None:
        raise ModelError("a noise record has no psd")
    psd = np.asarray(psd, dtype=float)
    if psd.shape != frequency.shape or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ModelError("a noise record's psd must be positive and finite at every frequency")

    basis = _field(record, "basis")
    if basis is None:
        channel, cdet = _field(record, "channel"), _field(record, "cdet")
        if channel is None or cdet is None:
            raise ModelError("a noise record needs either its basis or its channel and cdet")
        basis = channel.noise_basis(frequency, cdet)
    basis = np.asarray(basis, dtype=float)
    if basis.shape != (len(frequency), 4) or not np.all(np.isfinite(basis)) or np.any(basis < 0):
        raise ModelError("a noise record's basis must be finite, not negative, with 4 columns per frequency")

    mask = _in_band(frequency, band, 4, "noise")
    return basis[mask] / psd[mask, None]


def noise_from_spectra(records, band=NOISE_BAND):
    """Noise densities by non-negative least squares of the relative error, and its rms."""
    records = list(records) if records is not None else []
    if not records:
        raise ModelError("the noise fit has no spectra")
    matrix = np.vstack([_noise_rows(record, band) for record in records])
    target = np.ones(len(matrix))
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    scaled = matrix / scale

    # every set of free coefficients, the others held at zero; the best one with none negative is the NNLS answer
    best, best_residual = None, math.inf
    for count in range(1, 5):
        for free in itertools.combinations(range(4), count):
            solution = np.zeros(4)
            solution[list(free)] = np.linalg.lstsq(scaled[:, free], target, rcond=None)[0]
            if np.any(solution < 0):
                continue
            residual = float(np.sum((scaled @ solution - target) ** 2))
            if residual < best_residual:
                best, best_residual = solution, residual
    if best is None:
        raise ModelError("the noise fit found no solution with every density positive")

    coefficients = best / scale
    error = math.sqrt(best_residual / len(target))
    return Noise(*[float(value) for value in coefficients]), error
