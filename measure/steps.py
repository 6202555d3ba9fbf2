from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waveform import _check_window, window_mean


@dataclass
class Disturbance:
    peak: float     # largest excursion from the level before the event, with its sign
    settled: float  # change of the level a set time after the event


def disturbance(t, y, event, end, settle_after, average=100e-9):
    """Peak and settled change of y after an event at time event, up to time end.

    The level before the event is the mean over the preceding average seconds; the
    settled level is the mean over average seconds ending settle_after after the event.
    """
    if not end > event + settle_after:
        raise MeasureError(f"step at {event:g} s: the window ends at {end:g} s, before the settled point")
    before = window_mean(t, y, event - average, event, f"level before {event:g} s")
    settled = window_mean(t, y, event + settle_after - average, event + settle_after, f"settled level after {event:g} s")
    start, stop = _check_window(t, event, end, f"window after {event:g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"step at {event:g} s: fewer than two points in the window")
    excursion = y[inside] - before
    peak = float(excursion[np.argmax(np.abs(excursion))])
    return Disturbance(peak, settled - before)


def settling_time(t, y, tolerance, final_width):
    """Time after which y stays within tolerance of its final level, the mean of the last final_width seconds.

    The run must end flat: if y leaves the band inside the final window itself, the
    final level is not known and the run is refused as too short.
    """
    if not tolerance > 0:
        raise MeasureError("settling: tolerance must be positive")
    final_start = t[-1] - final_width
    final = window_mean(t, y, final_start, t[-1], "final level")
    outside = np.abs(y - final) > tolerance
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    if t[last] >= final_start:
        raise MeasureError(
            f"settling: still {abs(y[last] - final) * 1e3:.3g} mV from the final level at {t[last]:g} s, "
            f"inside the final window from {final_start:g} s; the run is too short"
        )
    if last + 1 >= len(t):
        raise MeasureError("settling: no point after the last excursion")
    # interpolate the crossing back into the band
    inner, outer = y[last + 1] - final, y[last] - final
    bound = np.sign(outer) * tolerance
    fraction = (bound - outer) / (inner - outer) if inner != outer else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]))
