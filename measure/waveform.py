import numpy as np

from . import MeasureError


EDGE_TOLERANCE = 1e-9  # share of the data span


def _check_window(t, start, stop, what):
    """Check a window against the data and return it.

    A window edge that misses the data by rounding only (a run ending exactly at
    t0 + 4 T, say) is moved onto the data.
    """
    if not stop > start:
        raise MeasureError(f"{what}: window {start:g} s to {stop:g} s is empty")
    slack = EDGE_TOLERANCE * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"{what}: window {start:g} s to {stop:g} s lies outside the data ({t[0]:g} s to {t[-1]:g} s)")
    return max(start, t[0]), min(stop, t[-1])


def _clip(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def window_mean(t, y, start, stop, what="mean"):
    """Time-weighted mean of y over [start, stop], because transient steps are not uniform."""
    start, stop = _check_window(t, start, stop, what)
    times, values = _clip(t, y, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def crossing_time(t, y, level, start, stop, rising, what="crossing"):
    """First time in [start, stop] at which y crosses level in the given direction."""
    start, stop = _check_window(t, start, stop, what)
    times, values = _clip(t, y, start, stop)
    if rising:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{what}: no {direction} crossing of {level:g} V between {start:g} s and {stop:g} s")
    i = hits[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]))


MIN_SAMPLES_PER_PERIOD = 8


def tone_amplitude(t, y, freq, start, stop, what="tone"):
    """Peak amplitude of the component of y at freq, fitted over [start, stop].

    The fit is a weighted least squares on sine, cosine and a constant. Each sample is
    weighted by the time it stands for, so that a variable transient step does not favour
    the finely stepped parts of the window.
    """
    start, stop = _check_window(t, start, stop, what)
    if freq <= 0:
        raise MeasureError(f"{what}: frequency must be positive")
    periods = (stop - start) * freq
    if periods < 1:
        raise MeasureError(f"{what}: window holds {periods:.2f} periods of {freq:g} Hz, at least one is needed")
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], y[inside]
    if times.size < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(
            f"{what}: {times.size} samples for {periods:.1f} periods, at least {MIN_SAMPLES_PER_PERIOD} per period are needed"
        )

    steps = np.diff(times)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    phase = 2 * np.pi * freq * (times - start)
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    root = np.sqrt(weights)
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))
