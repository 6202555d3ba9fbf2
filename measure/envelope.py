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


DRIFT_WINDOW = 50e-9  # averaging window at each end of a drift reading, s
MIN_DRIFT_STEP = 1e-6  # V


def step_drift(t, out, levels, on, span, off=None):
    """Change of the output over the last span seconds of the on-time, as a share of the step.

    levels is the step_levels reading of the same on-time. Each end is the mean of a
    DRIFT_WINDOW just before it, so positive means still rising.
    """
    if not span > 0:
        raise MeasureError(f"drift: span {span:g} s is not positive")
    if not abs(levels.step) > MIN_DRIFT_STEP:
        raise MeasureError(f"drift: a step of {levels.step:.3g} V is too small to read a drift against")
    end = float(t[-1]) if off is None else off
    early = end - span
    if not early - DRIFT_WINDOW > on:
        raise MeasureError(f"drift: span {span:g} s reaches before the on edge at {on:g} s")
    late_level = window_mean(t, out, end - DRIFT_WINDOW, end, "drift, late")
    early_level = window_mean(t, out, early - DRIFT_WINDOW, early, "drift, early")
    return (late_level - early_level) / levels.step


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


OOK_PATTERN = (1, 0, 1)  # bits after the idle lead


def bit_levels(t, out, lead, bit_time, count=len(OOK_PATTERN)):
    """Settled level at the end of the idle lead and at the end of each of count bits, in volts.

    Every window is the last tenth of a bit time, the lead's included.
    """
    if not bit_time > 0:
        raise MeasureError("ook: bit time must be positive")
    if not lead >= SETTLED_SHARE * bit_time:
        raise MeasureError(f"ook: lead {lead:g} s is shorter than the settled window of a {bit_time:g} s bit")
    ends = lead + bit_time * np.arange(count + 1)
    return np.array([window_mean(t, out, end - SETTLED_SHARE * bit_time, end, f"bit {k}") for k, end in enumerate(ends)])


def ook_steps(t, out, lead, bit_time, pattern=OOK_PATTERN):
    """Level change at each bit end in the direction the pattern expects, in volts.

    A change against the pattern's direction comes out negative.
    """
    levels = bit_levels(t, out, lead, bit_time, len(pattern))
    bits = np.array((0, *pattern))
    expected = np.diff(bits)
    if np.any(expected == 0):
        raise MeasureError("ook: the pattern must change at every bit")
    return np.diff(levels) * expected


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
