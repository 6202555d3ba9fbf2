import math

import numpy as np

from . import MeasureError


def error_pct(figure, reference):
    """Error of a figure against its reference, in percent; negative reads low."""
    if not reference > 0:
        raise MeasureError(f"reference {reference:g} is not positive")
    return 100.0 * (figure - reference) / reference


def correction(figure, reference):
    """Factor that takes a figure to its reference."""
    if not figure > 0:
        raise MeasureError(f"figure {figure:g} is not positive")
    return reference / figure


def pooled_sigma(sigmas):
    """Root mean square of sigmas of equal sample counts."""
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0:
        raise MeasureError("pooled sigma: no sigma")
    if np.any(~np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("pooled sigma: a sigma is negative or not finite")
    return float(np.sqrt(np.mean(values ** 2)))


def sample_sigma(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasureError("sigma: fewer than two samples")
    return float(np.std(values, ddof=1))


def snr_db(step, noise):
    if not (step > 0 and noise > 0):
        raise MeasureError(f"snr: step {step:g} and noise {noise:g} must be positive")
    return 20 * math.log10(step / noise)


def judge(value, minimum=None, maximum=None):
    """True where a figure meets its limits; a limit of None is not applied."""
    if minimum is None and maximum is None:
        raise MeasureError("judge: no limit given")
    if not math.isfinite(value):
        return False
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def loss_db(drive, reference):
    """Loss of sensitivity in dB when the gate drive falls from reference to drive (square law)."""
    if not (drive > 0 and reference > 0):
        raise MeasureError("loss: drive must be positive")
    return 20 * math.log10(reference / drive)


def resonance_for_loss(resonances, losses, limit=1.0):
    """Highest self-resonance at which the loss reaches limit, interpolated in log frequency.

    The sweep may come in any order; it is read from the highest resonance down. None means
    that the loss stays below the limit over the whole sweep. A sweep that starts at or
    above the limit cannot place the point and is refused.
    """
    pairs = sorted(zip(resonances, losses), key=lambda pair: -pair[0])
    if len(pairs) < 2:
        raise MeasureError("resonance sweep: fewer than two points")
    if pairs[0][1] >= limit:
        raise MeasureError(f"resonance sweep: already {pairs[0][1]:.3g} dB lost at the highest resonance {pairs[0][0]:g} Hz")
    for (high, high_loss), (low, low_loss) in zip(pairs, pairs[1:]):
        if low_loss >= limit:
            fraction = (limit - high_loss) / (low_loss - high_loss)
            return float(math.exp(math.log(high) + fraction * (math.log(low) - math.log(high))))
    return None
