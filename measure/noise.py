import numpy as np

from . import MeasureError

BAND = (1e3, 1e6)


def integrated_noise(freq, density, f_low=BAND[0], f_high=BAND[1]):
    """RMS voltage of a noise density in V/sqrt(Hz), integrated from f_low to f_high.

    The data are log-spaced, so the power density is taken as a power law between
    points, interpolated that way at the band edges and integrated exactly.
    """
    if not f_high > f_low > 0:
        raise MeasureError(f"noise: band {f_low:g} Hz to {f_high:g} Hz is not valid")
    if freq[0] > f_low or freq[-1] < f_high:
        raise MeasureError(
            f"noise: data span {freq[0]:g} Hz to {freq[-1]:g} Hz, which does not cover {f_low:g} Hz to {f_high:g} Hz"
        )
    first = max(np.searchsorted(freq, f_low, side="right") - 1, 0)
    last = np.searchsorted(freq, f_high, side="left")
    if np.any(density[first:last + 1] <= 0):
        raise MeasureError("noise: density is zero or negative inside the band")

    log_freq = np.log(freq[first:last + 1])
    log_power = 2 * np.log(density[first:last + 1])
    inside = (freq > f_low) & (freq < f_high)
    edges = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.exp(np.interp(np.log(edges), log_freq, log_power))

    ratio = edges[1:] / edges[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    total = 0.0
    for f1, p1, r, a in zip(edges[:-1], power[:-1], ratio, slope):
        if abs(a + 1) < 1e-9:
            total += p1 * f1 * np.log(r)
        else:
            total += p1 * f1 * (r ** (a + 1) - 1) / (a + 1)
    return float(np.sqrt(total))
