from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waveform import crossing_time, window_mean

SETTLED_SHARE = 0.1  # last share of an on-time or bit that counts as settled


@dataclass
class Step:
    baseline: float
    high: float

    @property
    def step(self):
        return self.high - self.baseline


@dataclass
class Edges:
    rise: float
    fall: float


def step_levels(t, out, on, off=None, base_width=None):
    """Baseline just before the on edge and settled level at the end of the on-time, in volts.

    off defaults to the end of the data. base_width defaults to the settled window,
    which is the last tenth of the on-time.
    """
    if off is None:
        off = float(t[-1])
    if not off > on:
        raise MeasureError(f"burst: off time {off:g} s is not after on time {on:g} s")
    settled = SETTLED_SHARE * (off - on)
    if base_width is None:
        base_width = settled
    baseline = window_mean(t, out, on - base_width, on, "baseline")
    high = window_mean(t, out, off - settled, off, "high level")
    return Step(baseline, high)


def burst_edges(t, out, on, off, base_width=None):
    """10% to 90% rise after the on edge and 90% to 10% fall after the off edge, in seconds."""
    levels = step_levels(t, out, on, off, base_width)
    if not levels.step > 0:
        raise MeasureError(
            f"burst: high level {levels.high:.6g} V does not exceed baseline {levels.baseline:.6g} V"
        )
    low_mark = levels.baseline + 0.1 * levels.step
    high_mark = levels.baseline + 0.9 * levels.step
    end = float(t[-1])

    # RISE
    rise_low = crossing_time(t, out, low_mark, on, off, True, "rise 10%")
    rise_high = crossing_time(t, out, high_mark, on, off, True, "rise 90%")
    if rise_high < rise_low:
        raise MeasureError("burst: 90% crossing precedes the 10% crossing on the rising edge")

    # FALL
    if not end > off:
        raise MeasureError(f"burst: data end at {end:g} s, nothing after the off edge at {off:g} s")
    fall_high = crossing_time(t, out, high_mark, off, end, False, "fall 90%")
    fall_low = crossing_time(t, out, low_mark, off, end, False, "fall 10%")
    if fall_low < fall_high:
        raise MeasureError("burst: 10% crossing precedes the 90% crossing on the falling edge")

    return Edges(rise_high - rise_low, fall_low - fall_high)


def bit_levels(t, out, start, bit_time, count=4):
    """Settled level at the end of each of count bits, in volts."""
    if not bit_time > 0:
        raise MeasureError("ook: bit time must be positive")
    ends = start + bit_time * np.arange(1, count + 1)
    return np.array([window_mean(t, out, end - SETTLED_SHARE * bit_time, end, f"bit {k}") for k, end in enumerate(ends)])


def ook_steps(t, out, start, bit_time, count=4):
    """Absolute level changes between consecutive bit ends, in volts."""
    return np.abs(np.diff(bit_levels(t, out, start, bit_time, count)))


RAIL_MARGIN = 0.05


def output_offset(t, out, vbase, vdd):
    """Mean of out - vbase over the last tenth of the run, in volts.

    A mean output within 50 mV of either rail is refused, because a clipped output
    would read as a falsely small offset.
    """
    start = t[-1] - SETTLED_SHARE * (t[-1] - t[0])
    level = window_mean(t, out, start, t[-1], "offset")
    if level < RAIL_MARGIN or level > vdd - RAIL_MARGIN:
        raise MeasureError(
            f"offset: mean output {level:.4f} V is within {RAIL_MARGIN * 1e3:.0f} mV of a rail (0 V, {vdd:g} V), "
            "so the offset cannot be trusted"
        )
    return window_mean(t, out - vbase, start, t[-1], "offset")
