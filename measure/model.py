import math
from dataclasses import asdict, dataclass, field, fields

import numpy as np
from scipy.optimize import least_squares, nnls

from . import MeasureError
from .noise import integrated_noise

SOURCE_RESISTANCE = 50.0


def emf_amplitude(pin_dbm):
    """Open-circuit EMF in volts peak of a 50 ohm source whose available power is pin_dbm."""
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (pin_dbm / 10))


@dataclass
class ModelParameters:
    fin: float
    drive_peak: float
    drive_f0: float
    drive_q: float
    drive_tilt: float
    drive_cal: float
    conv_gain: float
    conv_knee: float
    conv_order: float
    chain_gain: float
    out_swing: float
    out_order: float
    tau: float
    vref_dc: float
    offset: float
    noise_white: float
    noise_flicker: float
    ci_drive_cal: dict = field(default_factory=dict)  # carrier (Hz) to CI's transient drive over the AC drive

    def model_line(self, name, **changes):
        """A .model line for the compiled model, with some parameters changed."""
        values = {item.name: getattr(self, item.name) for item in fields(self) if item.name != "ci_drive_cal"}
        values.update(changes)
        return f".model {name} envelope_detector_model " + " ".join(f"{key}={value:.10g}" for key, value in values.items())

    def to_json(self):
        data = asdict(self)
        data["ci_drive_cal"] = {f"{carrier:.6g}": value for carrier, value in self.ci_drive_cal.items()}
        return data

    @classmethod
    def from_json(cls, data):
        names = {item.name for item in fields(cls)}
        missing = names - set(data)
        if missing:
            raise MeasureError(f"model parameters: {', '.join(sorted(missing))} missing")
        values = {name: data[name] for name in names}
        for name, value in values.items():
            if name != "ci_drive_cal" and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise MeasureError(f"model parameters: {name} = {value!r} is not a finite number")
        values["ci_drive_cal"] = {float(carrier): float(value) for carrier, value in data["ci_drive_cal"].items()}
        return cls(**values)


# EQUATIONS OF model/envelope_detector.va
def drive_gain(freq, peak, f0, q, tilt):
    """Gate drive |inp - inn| per volt of EMF: one resonance, tilted by a power of f/f0."""
    ratio = np.asarray(freq, dtype=float) / f0
    return peak * ratio ** tilt / np.sqrt(1 + (q * (ratio - 1 / ratio)) ** 2)


def conversion(drive, gain, knee, order):
    """A - B for a gate drive amplitude: a square law that saturates at gain * knee^2."""
    squared = (np.asarray(drive, dtype=float) / knee) ** 2
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        low = squared / (1 + squared ** order) ** (1 / order)
        high = 1 / (1 + squared ** -order) ** (1 / order)
    return gain * knee ** 2 * np.where(squared < 1, low, high)


def chain_output(difference, gain, swing, order):
    """Settled rise of out above its baseline for a change of A - B, clipped smoothly at swing."""
    linear = gain * np.asarray(difference, dtype=float)
    ratio = np.abs(linear) / swing
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        low = linear / (1 + ratio ** order) ** (1 / order)
        high = linear / (ratio * (1 + ratio ** -order) ** (1 / order))
    return np.where(ratio < 1, low, high)


def model_difference(parameters, emf, fin, drive_cal=None):
    """The model's A - B for an EMF amplitude at carrier fin."""
    cal = parameters.drive_cal if drive_cal is None else drive_cal
    gain = drive_gain(fin, parameters.drive_peak, parameters.drive_f0, parameters.drive_q, parameters.drive_tilt)
    drive = cal * gain * np.asarray(emf, dtype=float)
    return conversion(drive, parameters.conv_gain, parameters.conv_knee, parameters.conv_order)


def model_rise(parameters, emf, fin, drive_cal=None):
    """The model's settled out - vref - offset."""
    difference = model_difference(parameters, emf, fin, drive_cal)
    return chain_output(difference, parameters.chain_gain, parameters.out_swing, parameters.out_order)


# FITS
DRIVE_TOLERANCE = 0.03  # largest relative error of the drive fit over the swept band


@dataclass
class DriveFit:
    peak: float
    f0: float
    q: float
    tilt: float
    worst_error: float  # largest relative error over the sweep


def fit_drive(freq, drive):
    """Fit of the gate drive per volt of EMF against frequency: a resonance tilted by (f/f0)^tilt.

    The lattice into the rectifier's gates falls faster above its resonance than below, which
    a plain resonance misses by about 6%. The fit is in log drive, so every frequency counts
    by its relative error, and a fit worse than DRIVE_TOLERANCE anywhere in the sweep fails.
    """
    freq, drive = np.asarray(freq, dtype=float), np.asarray(drive, dtype=float)
    if freq.size < 5 or freq.size != drive.size:
        raise MeasureError(f"drive fit: {freq.size} frequencies and {drive.size} drive values, at least 5 of each needed")
    if np.any(drive <= 0) or not np.all(np.isfinite(drive)):
        raise MeasureError("drive fit: the drive must be positive and finite")
    top = int(np.argmax(drive))
    start = [np.log(drive[top]), np.log(freq[top]), np.log(4.0), 0.0]

    def residual(values):
        peak, f0, q = np.exp(values[:3])
        return np.log(drive_gain(freq, peak, f0, q, values[3])) - np.log(drive)

    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"drive fit: {result.message}")
    peak, f0, q = np.exp(result.x[:3])
    worst = float(np.max(np.abs(np.expm1(residual(result.x)))))
    if worst > DRIVE_TOLERANCE:
        raise MeasureError(f"drive fit: the tilted resonance misses the sweep by {worst:.1%}, more than {DRIVE_TOLERANCE:.0%}")
    return DriveFit(float(peak), float(f0), float(q), float(result.x[3]), worst)


@dataclass
class ConversionFit:
    gain: float
    knee: float
    order: float
    worst_error: float


CONVERSION_TOLERANCE = 0.10
CONVERSION_ORDER_RANGE = (1.0, 20.0)  # below 1 the bend has an infinite slope at zero drive


def fit_conversion(drive, difference):
    """Saturating square law through (gate drive, A - B) points, by relative error.

    The sign of the gain is that of the points, which must all share it. Node A runs out of
    headroom abruptly, so the order of the bend is fitted too.
    """
    drive, difference = np.asarray(drive, dtype=float), np.asarray(difference, dtype=float)
    if drive.size < 4 or drive.size != difference.size:
        raise MeasureError(f"conversion fit: {drive.size} drive and {difference.size} A - B values, at least 4 of each needed")
    if np.any(drive <= 0):
        raise MeasureError("conversion fit: gate drive must be positive")
    sign = np.sign(difference)
    if np.any(sign == 0) or np.any(sign != sign[0]):
        raise MeasureError("conversion fit: A - B changes sign between levels, so no square law fits")
    magnitude = np.abs(difference)
    square = float(np.median(magnitude / drive ** 2))
    start = [np.log(square), np.log(np.max(drive)), 2.0]

    def residual(values):
        return conversion(drive, np.exp(values[0]), np.exp(values[1]), values[2]) / magnitude - 1

    bounds = ([-np.inf, -np.inf, CONVERSION_ORDER_RANGE[0]], [np.inf, np.inf, CONVERSION_ORDER_RANGE[1]])
    result = least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise MeasureError(f"conversion fit: {result.message}")
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > CONVERSION_TOLERANCE:
        raise MeasureError(f"conversion fit: misses a level by {worst:.1%}, more than {CONVERSION_TOLERANCE:.0%}")
    return ConversionFit(float(sign[0] * np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2]), worst)


@dataclass
class ChainFit:
    gain: float
    swing: float
    order: float


LINEAR_SHARE = 0.1   # points whose output rise stays below this share of the largest are taken as linear
ORDER_RANGE = (1.0, 40.0)


def fit_chain(difference, rise):
    """Gain and clip of the chain from a DC sweep: out - vref - offset against A - B.

    The small-signal gain comes from a line through the origin over the points that stay
    below a tenth of the largest rise, and the swing and order of the clip from a fit of
    every point with that gain held. The order is kept within ORDER_RANGE, so that the
    clip stays smooth where the op-amp's is abrupt.
    """
    difference, rise = np.asarray(difference, dtype=float), np.asarray(rise, dtype=float)
    if difference.size < 5 or difference.size != rise.size:
        raise MeasureError("chain fit: at least 5 points of A - B and output are needed")
    largest = float(np.max(np.abs(rise)))
    if not largest > 0:
        raise MeasureError("chain fit: the output does not move")
    linear = (np.abs(rise) <= LINEAR_SHARE * largest) & (difference != 0)
    if np.count_nonzero(linear) < 2:
        raise MeasureError("chain fit: fewer than 2 points in the linear range; the sweep is too coarse")
    gain = float(np.dot(difference[linear], rise[linear]) / np.dot(difference[linear], difference[linear]))
    if gain == 0:
        raise MeasureError("chain fit: zero gain")

    def residual(values):
        return chain_output(difference, gain, np.exp(values[0]), values[1]) - rise

    result = least_squares(residual, [np.log(largest), 4.0], bounds=([-np.inf, ORDER_RANGE[0]], [np.inf, ORDER_RANGE[1]]))
    if not result.success:
        raise MeasureError(f"chain fit: {result.message}")
    swing = float(np.exp(result.x[0]))
    if swing < 0.5 * largest:
        raise MeasureError(f"chain fit: swing {swing:.3g} V is below half the largest rise {largest:.3g} V")
    return ChainFit(gain, swing, float(result.x[1]))


def fit_time_constant(t, rise, on):
    """Time constant of the single pole whose 10-90% rise equals that of a step response from on.

    The chain's response has more than one pole, so a least-squares pole would leave the model
    settling long after the chain has. Matching the rise time keeps the rise and fall figures,
    and the model settles within about 1% where the chain is read.
    """
    t, rise = np.asarray(t, dtype=float), np.asarray(rise, dtype=float)
    if not t[0] < on < t[-1]:
        raise MeasureError(f"time constant: step at {on:g} s lies outside the data")
    before = t <= on
    if not np.any(before):
        raise MeasureError("time constant: no data before the step")
    base = float(np.mean(rise[before]))
    tail = t >= t[-1] - 0.1 * (t[-1] - on)
    final = float(np.mean(rise[tail])) - base
    if not abs(final) > 0:
        raise MeasureError("time constant: the output does not move")
    normalised = (rise - base) / final
    late = normalised[t >= t[-1] - 0.2 * (t[-1] - on)]
    if np.ptp(late) > 0.02:
        raise MeasureError("time constant: the response still moves by more than 2% over the last fifth of the run")
    after = t > on
    times, values = t[after], normalised[after]
    crossings = []
    for level in (0.1, 0.9):
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
        if hits.size == 0:
            raise MeasureError(f"time constant: the response never crosses {level:.0%}")
        i = hits[0]
        crossings.append(times[i] + (level - values[i]) / (values[i + 1] - values[i]) * (times[i + 1] - times[i]))
    return float((crossings[1] - crossings[0]) / math.log(9))


NOISE_FIT_BAND = (1e3, 1e6)


def fit_noise(freq, density, tau, band=NOISE_FIT_BAND):
    """White plateau (V^2/Hz) and 1/f coefficient (V^2) at out, seen through one pole tau.

    The output density in V/sqrt(Hz) is squared and divided by the pole's response, and the
    two coefficients, which may not be negative, are fitted by relative error. The chain rolls
    off more sharply than one pole, so both are then scaled together until the model's noise
    integrated over the band equals the chain's.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"noise fit: fewer than 4 points from {band[0]:g} to {band[1]:g} Hz")
    if np.any(density[inside] <= 0) or not np.all(np.isfinite(density[inside])):
        raise MeasureError("noise fit: the density must be positive and finite")
    points, values = freq[inside], density[inside]
    unshaped = values ** 2 * (1 + (2 * np.pi * points * tau) ** 2)
    basis = np.column_stack((1 / unshaped, 1 / (points * unshaped)))
    scale = basis.max(axis=0)
    solution, _ = nnls(basis / scale, np.ones_like(points))
    white, flicker = solution / scale
    if not white > 0:
        raise MeasureError("noise fit: no white plateau")
    share = (integrated_noise(freq, density, *band) / model_noise_rms(white, flicker, tau, *band)) ** 2
    return float(white * share), float(flicker * share)


def model_noise_rms(white, flicker, tau, f_low=1e3, f_high=1e6):
    """RMS of the model's output noise from f_low to f_high, in closed form."""
    pole = 1 / (2 * math.pi * tau)
    white_part = white * pole * (math.atan(f_high / pole) - math.atan(f_low / pole))
    flicker_part = flicker * 0.5 * math.log((f_high ** 2 * (1 + (f_low / pole) ** 2)) / (f_low ** 2 * (1 + (f_high / pole) ** 2)))
    return math.sqrt(white_part + flicker_part)


# FOLD-BACK
def largest_drop(levels):
    """Largest fall between successive settled levels, 0 when they never fall."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise MeasureError("fold-back: at least two levels are needed")
    return float(max(0.0, np.max(-np.diff(levels))))


def percent_error(model, reference):
    if reference == 0:
        raise MeasureError("error: the transistor figure is zero")
    return abs(model - reference) / abs(reference) * 100
