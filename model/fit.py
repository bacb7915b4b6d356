import itertools
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from model.channel import Follower, ModelError, Preamp, Shaper, Stage, angular  # noqa: E402

NOISE_BAND = (1e3, 1e10)

# a weight above this share of its peak marks the signal band
SIGNIFICANT = 0.1

# a complex pair this close to the real axis is a double pole to within 1e-4 of the transfer
DOUBLE_POLE_SPREAD = 0.01


# TABLES

def read_table(path):
    """Columns of a wrdata file by name, read as the benches read theirs."""
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def column(table, name):
    try:
        return measure.column(table, name)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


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


# SIGNAL WEIGHT

def signal_weight(frequency, output):
    """Share of each frequency in the output pulse, |H(f)| f on the log grid, peak 1.

    A block is fitted closest where the 10 fC pulse has its energy, because that is what the peak sees. The
    factor f turns a sum over a log grid into one over frequency."""
    frequency = _frequency(frequency)
    output = _response(output, frequency, "output")
    weight = np.abs(output) * frequency
    if not np.max(weight) > 0:
        raise ModelError("the output transfer is zero everywhere")
    return weight / np.max(weight)


def _weight(weight, frequency):
    if weight is None:
        raise ModelError("the fit needs the signal weight")
    weight = np.asarray(weight, dtype=float)
    if weight.shape != frequency.shape or not np.all(np.isfinite(weight)) or np.any(weight < 0):
        raise ModelError("the signal weight must be finite and not negative at every frequency")
    if np.count_nonzero(weight > SIGNIFICANT) < 5:
        raise ModelError("the signal weight is significant at fewer than 5 frequencies")
    return weight


def _weighted_mean(values, weight):
    return float(np.sum(weight * values) / np.sum(weight))


def _spread(values, weight):
    """Largest distance from the weighted mean where the weight is significant, relative."""
    middle = _weighted_mean(values, weight)
    mask = weight > SIGNIFICANT
    return float(np.max(np.abs(values[mask] / middle - 1)))


# PREAMPLIFIER

def preamp_from_openloop(frequency, vin, vout, iin, ifb, weight):
    """Preamp and its fit record, from the open loop with the feedback port at AC ground.

    The open loop is fitted where the signal lies, so a0 is the gain just below the dominant pole and can sit
    below the gain at 1 kHz, where a slow doublet of the bias adds some. Cin and Cf are the signal-weighted means
    of the measured admittances, whose spread over the band goes to the record."""
    frequency = _frequency(frequency)
    vin = _response(vin, frequency, "vin")
    vout = _response(vout, frequency, "vout")
    iin = _response(iin, frequency, "iin")
    ifb = _response(ifb, frequency, "ifb")
    weight = _weight(weight, frequency)
    if np.any(vin == 0) or np.any(vout == 0):
        raise ModelError("vin and vout must not be zero")

    # dominant pole and doublet: a0 (1 + s tz) / ((1 + s t1) (1 + s t2)) with t1 the slowest
    gain = -vout / vin
    stage, gain_error = stage_from_ac(frequency, gain, weight, poles=2)
    if any(complex(tau).imag for tau in stage.tau_poles):
        raise ModelError("the open-loop fit gives a complex pole pair")
    dominant, doublet_pole = stage.tau_poles
    a0 = stage.gain
    if not a0 > 1:
        raise ModelError(f"the open-loop fit gives a0 = {a0:.4g}")

    # input and feedback admittances
    omega = 2 * math.pi * frequency
    input_capacitance = (iin / vin).imag / omega
    feedback_admittance = ifb / vout
    cin = _weighted_mean(input_capacitance, weight)
    cf = _weighted_mean(feedback_admittance.imag / omega, weight)

    # Rf at the feedback corner, where it sets the decay that the pole-zero network cancels
    corner = np.nonzero(feedback_admittance.imag >= feedback_admittance.real)[0]
    if len(corner) == 0 or corner[0] == 0:
        raise ModelError("the feedback admittance has no corner inside the sweep")
    pair = slice(corner[0] - 1, corner[0] + 1)
    conductance = float(np.interp(0, (feedback_admittance.imag - feedback_admittance.real)[pair],
                                  feedback_admittance.real[pair]))
    if not cin > 0 or not conductance > 0 or not cf > 0:
        raise ModelError(f"the admittances give cin = {cin:.4g} F, 1/rf = {conductance:.4g} S, cf = {cf:.4g} F")

    preamp = Preamp(a0=a0, gbw_hz=a0 / (2 * math.pi * dominant), cin=cin, rf=1 / conductance, cf=cf,
                    doublet_zero=stage.tau_zero, doublet_pole=doublet_pole)
    record = {
        "gain_error": gain_error,
        "cin_spread": _spread(input_capacitance, weight),
        "cf_spread": _spread(feedback_admittance.imag / omega, weight),
    }
    return preamp, record


# SHAPER AND FOLLOWER

def _levy(s, h, weight, zeros, poles, iterations):
    """Numerator and denominator (1 + a1 s + ...) by Levy's method with Sanathanan-Koerner re-weighting."""
    previous = np.ones_like(h)
    for _ in range(iterations):
        scale = weight / (np.abs(previous) * np.abs(h))
        columns = [s ** order for order in range(zeros + 1)] + [-h * s ** order for order in range(1, poles + 1)]
        matrix = np.column_stack(columns) * scale[:, None]
        target = h * scale
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        previous = np.polyval(denominator[::-1], s)
    return solution[:zeros + 1], denominator


def _time_constants(roots, scale):
    """1/(-root) in seconds for roots of a polynomial in s/scale; complex roots stay as conjugate pairs."""
    taus = []
    for root in roots:
        if abs(root.imag) <= DOUBLE_POLE_SPREAD * abs(root.real):
            root = complex(root.real, 0)
        taus.append(-1 / (root * scale))
    return taus


def stage_from_ac(frequency, h, weight, poles, iterations=12):
    """gain (1 + s tau_zero) / prod(1 + s tau_pole) and its largest weighted relative error."""
    frequency = _frequency(frequency)
    h = _response(h, frequency, "h")
    weight = _weight(weight, frequency)
    if np.any(h == 0):
        raise ModelError("h is zero at some frequency")

    # normalised to where the weight peaks, so that the powers of s stay near one
    scale = 2 * math.pi * frequency[int(np.argmax(weight))]
    s = angular(frequency) / scale
    numerator, denominator = _levy(s, h, weight, 1, poles, iterations)
    if not np.all(np.isfinite(denominator)) or denominator[-1] == 0 or numerator[0] == 0:
        raise ModelError("the fit failed")

    tau_poles = _time_constants(np.roots(denominator[::-1]), scale)
    tau_zero = float(numerator[1] / numerator[0] / scale)
    if any(not complex(tau).real > 0 for tau in tau_poles) or not tau_zero >= 0:
        raise ModelError(f"the fit gives non-physical time constants: zero {tau_zero:.4g} s, poles "
                         f"{', '.join(f'{complex(tau):.4g}' for tau in tau_poles)} s")
    gain = float(numerator[0].real)
    ordered = tuple(sorted(tau_poles, key=lambda tau: (-abs(tau), complex(tau).imag)))
    stage = Stage(gain=gain, tau_zero=tau_zero, tau_poles=ordered)
    error = float(np.max(weight * np.abs(stage.response(angular(frequency)) / h - 1)))
    return stage, error


def shaper_from_ac(frequency, h, weight, poles=3):
    """Shaper from v(shaped)/v(preout): the pole-zero zero, the OTA loop's pair and its faster pole."""
    stage, error = stage_from_ac(frequency, h, weight, poles)
    return Shaper(stage.gain, stage.tau_zero, stage.tau_poles), error


def follower_from_ac(frequency, h, weight, poles=2):
    """Follower from v(out)/v(shaped): its gain, the step down above a few MHz and the output pole."""
    stage, error = stage_from_ac(frequency, h, weight, poles)
    return Follower(stage.gain, stage.tau_zero, stage.tau_poles), error


# SOURCE IMPEDANCE

def source_from_impedance(frequency, impedance, weight):
    """(Rseries + s Lseries) || Cshunt || Rshunt fitted to a closed-loop output impedance, and its largest weighted
    relative error.

    The series branch is the impedance over the sweep's first decade, where the loop gain holds it low and
    inductive. The shunt conductance and capacitance then take the rest of the admittance by least squares of the
    relative error, weighted by the signal weight."""
    frequency = _frequency(frequency)
    impedance = _response(impedance, frequency, "the output impedance")
    weight = _weight(weight, frequency)
    if np.any(impedance == 0):
        raise ModelError("the output impedance is zero at some frequency")
    omega = 2 * math.pi * frequency

    # the series branch is refined once the shunt is known, since the shunt takes a little even at the low end
    first = frequency <= 10 * frequency[0]
    admittance = 1 / impedance
    conductance, capacitance = 0.0, 0.0
    for _ in range(4):
        series = 1 / (admittance[first] - conductance - 1j * omega[first] * capacitance)
        resistance = float(np.mean(series.real))
        inductance = float(np.mean(series.imag / omega[first]))
        if not resistance > 0 or not inductance > 0:
            raise ModelError(f"the output impedance's first decade gives {resistance:.4g} ohm and {inductance:.4g} H")

        rest = admittance - 1 / (resistance + 1j * omega * inductance)
        scale = weight / np.abs(admittance)
        matrix = np.column_stack([np.ones_like(omega), 1j * omega]) * scale[:, None]
        target = rest * scale
        (conductance, capacitance), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                                         np.concatenate([target.real, target.imag]), rcond=None)
        if not conductance > 0 or not capacitance > 0:
            raise ModelError(f"the output impedance's shunt fit gives {conductance:.4g} S and {capacitance:.4g} F")

    fitted = 1 / (1 / (resistance + 1j * omega * inductance) + conductance + 1j * omega * capacitance)
    error = float(np.max(weight * np.abs(fitted / impedance - 1)))
    return {"series_ohm": resistance, "series_h": inductance, "shunt_f": float(capacitance),
            "shunt_ohm": float(1 / conductance)}, error


# NOISE

def _densities(frequency, psd, basis, transfer, band, name):
    """Rows of the output noise on the log grid (density * transfer * f), scaled to the largest point.

    Fitted as absolute output noise, the white and 1/f forms keep the integrated output noise where the block
    spectra bend away from them. A fit of the relative error weighted by each point's share put the model's ENC 2
    to 3 % above the transistors'."""
    frequency = _frequency(frequency)
    psd = np.asarray(psd, dtype=float) if psd is not None else None
    if psd is None or psd.shape != frequency.shape or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ModelError(f"the {name} density must be positive and finite at every frequency")
    transfer = np.ones_like(frequency) if transfer is None else np.asarray(transfer, dtype=float)
    if transfer.shape != frequency.shape or not np.all(np.isfinite(transfer)) or np.any(transfer < 0):
        raise ModelError(f"the {name} transfer must be finite and not negative at every frequency")
    basis = np.asarray(basis, dtype=float)
    if basis.ndim != 2 or basis.shape[0] != len(frequency) or not np.all(np.isfinite(basis)) or np.any(basis < 0):
        raise ModelError(f"the {name} basis must be finite and not negative at every frequency")

    mask = _in_band(frequency, band, basis.shape[1], name)
    output = psd[mask] * transfer[mask] * frequency[mask]
    if not np.max(output) > 0:
        raise ModelError(f"the {name} transfer is zero over the band")
    scale = transfer[mask] * frequency[mask] / np.max(output)
    return basis[mask] * scale[:, None], psd[mask] * scale


def _nonnegative_fit(rows):
    """Coefficients by non-negative least squares of stacked rows, and the rms error over the rms target."""
    matrix = np.vstack([basis for basis, _ in rows])
    target = np.concatenate([share for _, share in rows])
    sources = matrix.shape[1]
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    scaled = matrix / scale

    # every set of free coefficients, the others held at zero; the best one with none negative is the NNLS answer
    best, best_residual = None, math.inf
    for count in range(1, sources + 1):
        for free in itertools.combinations(range(sources), count):
            solution = np.zeros(sources)
            solution[list(free)] = np.linalg.lstsq(scaled[:, free], target, rcond=None)[0]
            if np.any(solution < 0):
                continue
            residual = float(np.sum((scaled @ solution - target) ** 2))
            if residual < best_residual:
                best, best_residual = solution, residual
    if best is None:
        raise ModelError("the noise fit found no solution with every density positive")
    return best / scale, math.sqrt(best_residual / np.sum(target ** 2))


def preamp_noise_from_spectra(preamp, records, band=NOISE_BAND):
    """Series white and 1/f densities at the gate and parallel white and 1/f densities at the input, from the
    closed-loop preamplifier's input-referred current noise at two or more detectors.

    Referred to the input current, a gate voltage source en gives en * |1/Zf + s (Cdet + Cin)|, which is the
    fitted feedback and input capacitance, and does not depend on the open-loop gain."""
    records = list(records) if records is not None else []
    if len({_field(record, "cdet") for record in records}) < 2:
        raise ModelError("the preamplifier noise fit needs spectra at two detector capacitances")
    rows = []
    for record in records:
        frequency = _frequency(_field(record, "frequency"))
        s = angular(frequency)
        admittance = np.abs(1 / preamp.feedback(s) + s * preamp.total_capacitance(_field(record, "cdet"))) ** 2
        basis = np.column_stack([admittance, admittance / frequency, np.ones_like(frequency), 1 / frequency])
        rows.append(_densities(frequency, _field(record, "psd"), basis, _field(record, "transfer"), band,
                               "preamplifier noise"))
    (white, flicker, parallel, parallel_flicker), error = _nonnegative_fit(rows)
    return {"series_white": white, "series_flicker": flicker, "parallel_white": parallel,
            "parallel_flicker": parallel_flicker}, error


def shaper_noise_from_spectrum(frequency, psd, transfer=None, band=NOISE_BAND):
    """White and 1/f densities at the shaper input, from its output noise referred to its input node."""
    frequency = _frequency(frequency)
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency])
    (white, flicker), error = _nonnegative_fit([_densities(frequency, psd, basis, transfer, band, "shaper noise")])
    return {"shaper_white": white, "shaper_flicker": flicker}, error


def follower_noise_from_spectrum(frequency, psd, transfer=None, band=NOISE_BAND):
    """White and 1/f densities at the follower input, from its output noise referred to its input."""
    frequency = _frequency(frequency)
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency])
    (white, flicker), error = _nonnegative_fit([_densities(frequency, psd, basis, transfer, band, "follower noise")])
    return {"follower_white": white, "follower_flicker": flicker}, error


def _field(record, name):
    if isinstance(record, dict):
        return record.get(name)
    return getattr(record, name, None)
