import numpy as np

from . import MeasureError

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
