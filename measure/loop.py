import numpy as np

from . import MeasureError

# Tian's method, after Tian et al., "Striving for Small-Signal Stability", IEEE Circuits
# and Devices Magazine, January 2001. The probe (tian_probe.spice) breaks the loop between
# pins x and y with a series source vinj (v(x) - v(y) = vinj) and a shunt source iinj that
# drives current into x. Two AC runs are made:
#   run 1, vinj = 1 and iinj = 0: v1 = v(x), i1 = current through vinj from x to y
#   run 2, vinj = 0 and iinj = 1: v2 = v(x), i2 = current through vinj from x to y
# With K = 2 (i1 v2 - v1 i2) + v1 + i2 the loop gain is T = K / (1 - K). For a network of
# admittances y11, y12, y21, y22 seen at x and y this is (y12 + y21) / (y11 + y22), which
# does not depend on the orientation of the probe, and 1 + T vanishes at the closed-loop
# poles. T is positive at low frequency for negative feedback.


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the four probe quantities of the two AC runs."""
    k = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(k == 1):
        raise MeasureError("loop: probe quantities give an infinite loop gain")
    return k / (1 - k)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where the loop must be negative
    feedback (T with a positive real part), and |T| must cross 1 exactly once, downwards.
    """
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop: loop gain is zero at some frequency")
    if not gain[0].real > 0:
        raise MeasureError(
            f"loop: loop gain at {freq[0]:g} Hz has phase {np.degrees(np.angle(gain[0])):.1f} deg, "
            "the loop is not negative feedback there"
        )

    above = magnitude > 1
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        side = "above" if above[0] else "below"
        raise MeasureError(f"loop: |T| stays {side} 1 from {freq[0]:g} Hz to {freq[-1]:g} Hz")
    if changes.size > 1:
        places = ", ".join(f"{freq[i]:.4g} Hz" for i in changes)
        raise MeasureError(f"loop: |T| crosses 1 {changes.size} times (near {places})")
    i = changes[0]
    if not above[i]:
        raise MeasureError(f"loop: |T| rises through 1 near {freq[i]:.4g} Hz")

    log_magnitude = np.log(magnitude)
    fraction = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
    log_freq = np.log(freq)
    crossover = np.exp(log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at_crossover = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(180 + phase_at_crossover), float(crossover)
