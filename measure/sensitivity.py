from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waveform import window_mean

TARGET_SNR_DB = 10.0


def snr_db(step, noise_rms):
    """Output SNR of a step against an rms noise, in dB."""
    if not noise_rms > 0:
        raise MeasureError("snr: noise rms must be positive")
    if not step > 0:
        raise MeasureError("snr: step must be positive")
    return float(20 * np.log10(step / noise_rms))


def sensitivity_dbm(pin_dbm, step, noise_rms):
    """Input power for 10 dB output SNR, from the step measured at pin_dbm.

    In the square-law region the output step scales with input power, so the measured
    step is scaled in power to the one that stands sqrt(10) above the noise rms.
    """
    if not step > 0:
        raise MeasureError(f"sensitivity: output step {step * 1e3:.6g} mV is not positive")
    if not noise_rms > 0:
        raise MeasureError("sensitivity: noise rms must be positive")
    ratio = 10 ** (TARGET_SNR_DB / 20) * noise_rms / step
    return float(pin_dbm + 10 * np.log10(ratio))


def detuning_db(drive_with, drive_without):
    """Share of the injection gain from the changed gate drive, in dB of input power.

    The output goes as the square of the gate drive and the sensitivity in power as its
    inverse, hence 20 log10 of the drive ratio.
    """
    if not (drive_with > 0 and drive_without > 0):
        raise MeasureError("tail injection: gate drive amplitude must be positive")
    return float(20 * np.log10(drive_with / drive_without))


# PROBE-SCALED STEP
SETTLED_SHARE = 0.002  # largest move of the probe's output over its last two windows, as a share of its step


@dataclass
class ProbeScaledStep:
    rectified: float     # change of A - B under RF over the read window
    probe: float         # change of A - B under the probe current over the same window
    probe_output: float  # settled change of out - vref under the probe current

    @property
    def step(self):
        return self.rectified / self.probe * self.probe_output


def level_change(t, y, on, start, stop, what):
    """Mean of y over [start, stop] less its mean from the start of the run to on."""
    if not start >= on:
        raise MeasureError(f"{what}: window from {start:g} s starts before the step at {on:g} s")
    before = window_mean(t, y, t[0], on, f"{what} before {on:g} s")
    return window_mean(t, y, start, stop, what) - before


def settled_change(t, y, on, width, what):
    """Change of y over the last width seconds of the run, refused if it still moves."""
    end = t[-1]
    last = level_change(t, y, on, end - width, end, what)
    previous = level_change(t, y, on, end - 2 * width, end - width, what)
    if not abs(last - previous) <= SETTLED_SHARE * abs(last):
        raise MeasureError(
            f"{what}: moved {abs(last - previous) * 1e3:.3g} mV between its last two {width:g} s windows, "
            f"more than {SETTLED_SHARE:.1%} of its {last * 1e3:.4g} mV change; the run is too short"
        )
    return last


def probe_scaled_step(rf, probe, on, read_from, read_to, settle_width):
    """Output step that the rectified current would settle to, from a short RF run.

    rf holds (time, A - B) of the RF run, and probe holds (time, A - B, out - vref) of the run
    with the probe current and no RF. Both start at on. The chain from A to out is linear,
    so the RF run's change of A - B over the read window, divided by the probe's over the
    same window, scales the probe's settled output.
    """
    rectified = level_change(*rf, on, read_from, read_to, "A - B under RF")
    time, difference, output = probe
    moved = level_change(time, difference, on, read_from, read_to, "A - B under the probe")
    if not abs(moved) > 0:
        raise MeasureError("probe: A - B did not move, so the rectified signal cannot be scaled")
    settled = settled_change(time, output, on, settle_width, "out - vref under the probe")
    estimate = ProbeScaledStep(rectified, moved, settled)
    if not estimate.step > 0:
        raise MeasureError(
            f"the rectified signal moves A - B by {rectified * 1e3:.4g} mV, against the probe's {moved * 1e3:.4g} mV "
            f"that moves out - vref by {settled * 1e3:.4g} mV"
        )
    return estimate
