from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .noise import BAND

EDGE = 20e-9  # envelope rise and fall, as the RF benches' generator


# BITS AND ENVELOPE
def seeded_bits(count, seed):
    """count equiprobable bits from numpy's PCG64 generator with a fixed seed."""
    if count < 1:
        raise MeasureError(f"bit train: {count} bits asked for")
    return np.random.default_rng(seed).integers(0, 2, count)


def envelope_corners(bits, lead, bit_time, amplitude, edge=EDGE):
    """PWL corners (time, level) of the keyed envelope: zero over the lead, then amplitude for each 1."""
    if not 0 < edge < bit_time:
        raise MeasureError(f"bit train: edge {edge:g} s does not fit a bit of {bit_time:g} s")
    if not lead > 0:
        raise MeasureError("bit train: the idle lead must be positive")
    times, levels = [0.0], [0.0]
    previous = 0
    for index, bit in enumerate(bits):
        if bit == previous:
            continue
        start = lead + index * bit_time
        times += [start, start + edge]
        levels += [previous * amplitude, bit * amplitude]
        previous = bit
    end = lead + len(bits) * bit_time
    times.append(end)
    levels.append(previous * amplitude)
    return np.array(times), np.array(levels)


def decision_times(count, lead, bit_time):
    """Each bit is read at its own end, just as the next bit's edge starts."""
    return lead + bit_time * np.arange(1, count + 1)


# NOISE SOURCE
def density_at(freq, table_freq, table_density):
    """A noise density in V/sqrt(Hz) from a .noise table, interpolated on log scales."""
    if np.any(np.diff(table_freq) <= 0):
        raise MeasureError("noise table: frequencies do not rise")
    if np.any(table_density <= 0):
        raise MeasureError("noise table: density is zero or negative")
    if freq.min() < table_freq[0] or freq.max() > table_freq[-1]:
        raise MeasureError(
            f"noise table spans {table_freq[0]:g} to {table_freq[-1]:g} Hz, "
            f"the source needs {freq.min():g} to {freq.max():g} Hz"
        )
    return np.exp(np.interp(np.log(freq), np.log(table_freq), np.log(table_density)))


def noise_samples(table_freq, table_density, samples, step, seed):
    """Samples, step seconds apart, of a noise whose one-sided spectrum is the .noise table.

    Each FFT bin from 1/(samples step) to just below the Nyquist frequency carries a sine of
    the table's power and a seeded random phase. A Gaussian amplitude per bin would leave
    the low-frequency bins of one record several dB off the table, so only the phase is
    random; with thousands of bins the sum is Gaussian all the same.
    """
    if samples < 4 or samples % 2:
        raise MeasureError(f"noise source: {samples} samples, an even count of at least 4 is needed")
    if not step > 0:
        raise MeasureError("noise source: step must be positive")
    duration = samples * step
    freq = np.arange(1, samples // 2) / duration
    density = density_at(freq, table_freq, table_density)
    amplitude = np.sqrt(2 * density ** 2 / duration)
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, freq.size)
    spectrum = np.zeros(samples // 2 + 1, complex)
    spectrum[1:-1] = samples / 2 * amplitude * np.exp(1j * phase)
    return np.fft.irfft(spectrum, samples)


def periodogram(values, step):
    """One-sided power density (V^2/Hz) of a whole record, from the first bin to below Nyquist."""
    samples = len(values)
    if samples < 4 or samples % 2:
        raise MeasureError(f"periodogram: {samples} samples, an even count of at least 4 is needed")
    duration = samples * step
    spectrum = np.fft.rfft(values - np.mean(values))[1:-1]
    freq = np.arange(1, samples // 2) / duration
    return freq, 2 * np.abs(spectrum / samples) ** 2 * duration


def resample(t, y, start, step, samples):
    """y at start + k step, k = 0 .. samples - 1, read linearly from an uneven transient."""
    grid = start + step * np.arange(samples)
    tolerance = 1e-6 * step
    if grid[0] < t[0] - tolerance or grid[-1] > t[-1] + tolerance:
        raise MeasureError(f"resample: {grid[0]:g} to {grid[-1]:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(grid, t, y)


@dataclass
class SpectrumCheck:
    worst_db: float     # largest band error, source against table
    worst_hz: float     # centre of that band
    source_rms: float   # source noise integrated over the band, V
    table_rms: float    # table noise integrated over the same bins, V


def spectrum_check(values, step, table_freq, table_density, band=BAND, per_decade=10):
    """Source spectrum against the .noise table in bands of a tenth of a decade over the band."""
    freq, power = periodogram(values, step)
    target = density_at(freq, table_freq, table_density) ** 2
    edges = band[0] * 10 ** (np.arange(0, np.log10(band[1] / band[0]) * per_decade + 0.5) / per_decade)
    if len(edges) < 2:
        raise MeasureError(f"spectrum check: band {band[0]:g} to {band[1]:g} Hz holds no bands")
    worst, where = 0.0, edges[0]
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (freq >= low) & (freq < high)
        if not inside.any():
            raise MeasureError(f"spectrum check: no bin from {low:g} to {high:g} Hz; the record is too short")
        error = 10 * np.log10(power[inside].sum() / target[inside].sum())
        if abs(error) > abs(worst):
            worst, where = float(error), float(np.sqrt(low * high))
    inside = (freq >= band[0]) & (freq < band[1])
    width = 1 / (len(values) * step)
    return SpectrumCheck(worst, where, float(np.sqrt(power[inside].sum() * width)), float(np.sqrt(target[inside].sum() * width)))


# DECISIONS
@dataclass
class Decisions:
    threshold: float
    decided: np.ndarray
    missed: int
    closest: float  # smallest distance of a bit's reading beyond the threshold on its own side, negative if missed


def decide(t, y, times, sent, low, high):
    """Each bit read at its time against a threshold halfway between the settled low and high levels.

    The levels set the sense, so an envelope that falls with input power is read the right way.
    """
    sent = np.asarray(sent)
    if len(times) != len(sent):
        raise MeasureError(f"decisions: {len(times)} reading times for {len(sent)} bits")
    if not set(np.unique(sent)) <= {0, 1}:
        raise MeasureError("decisions: bits must be 0 or 1")
    if high == low:
        raise MeasureError(f"decisions: the levels are equal ({low:g} V), so no threshold lies between them")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"decisions: reading times {times[0]:g} to {times[-1]:g} s lie outside the data ({t[0]:g} to {t[-1]:g} s)")
    threshold = (low + high) / 2
    sense = np.sign(high - low)
    above = sense * (np.interp(times, t, y) - threshold)
    decided = (above > 0).astype(int)
    margin = np.where(sent == 1, above, -above)
    return Decisions(threshold, decided, int(np.count_nonzero(decided != sent)), float(margin.min()))
