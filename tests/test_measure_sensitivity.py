import numpy as np
import pytest

from measure import MeasureError
from measure.sensitivity import detuning_db, probe_scaled_step, sensitivity_dbm


def test_step_at_ten_db_snr_gives_input_power():
    noise = 1e-6
    assert sensitivity_dbm(-42.0, np.sqrt(10) * noise, noise) == pytest.approx(-42.0)


def test_half_step_costs_three_db():
    noise = 1e-6
    full = sensitivity_dbm(-42.0, 1e-3, noise)
    assert sensitivity_dbm(-42.0, 0.5e-3, noise) - full == pytest.approx(10 * np.log10(2))
    assert full == pytest.approx(-42.0 + 10 * np.log10(np.sqrt(10) * 1e-3))


def test_double_noise_costs_three_db():
    assert sensitivity_dbm(-42.0, 1e-3, 2e-6) - sensitivity_dbm(-42.0, 1e-3, 1e-6) == pytest.approx(10 * np.log10(2))


def test_no_step_fails():
    with pytest.raises(MeasureError, match="not positive"):
        sensitivity_dbm(-42.0, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        sensitivity_dbm(-42.0, -1e-3, 1e-6)


def test_detuning_sign():
    assert detuning_db(0.02, 0.01) == pytest.approx(20 * np.log10(2))
    assert detuning_db(0.01, 0.02) == pytest.approx(-20 * np.log10(2))


# PROBE-SCALED STEP
ON = 20e-9
LOAD = 0.6e6       # ohm, A - B per current into the chain
GAIN = 3.0e6       # ohm, settled out - vref per probe current
PROBE = 20e-9


def chain(t, current, tau_out=0.4e-6):
    """A - B and out - vref of a linear chain for a current step at ON."""
    late = np.clip(t - ON, 0, None)
    difference = LOAD * current * (1 - np.exp(-late / 150e-9) * (1 + 0.3 * np.sin(late / 90e-9)))
    output = GAIN * current * (1 - np.exp(-late / tau_out))
    return difference, output


def runs(ratio, tau_out=0.4e-6, rf_sign=1):
    rf_time = np.arange(0, 0.6e-6 + 1e-12, 1e-9)
    probe_time = np.arange(0, 8e-6 + 1e-12, 10e-9)
    rf_difference, _ = chain(rf_time, rf_sign * ratio * PROBE)
    probe_difference, probe_output = chain(probe_time, PROBE, tau_out=tau_out)
    return (rf_time, rf_difference), (probe_time, probe_difference, probe_output)


def estimate(rf, probe, **timing):
    window = {"on": ON, "read_from": 0.5e-6, "read_to": 0.6e-6, "settle_width": 0.2e-6, **timing}
    return probe_scaled_step(rf, probe, **window)


@pytest.mark.parametrize("ratio", [1.05, 2.1])
def test_probe_scales_to_settled_output(ratio):
    result = estimate(*runs(ratio))
    assert result.step == pytest.approx(ratio * GAIN * PROBE, rel=1e-4)
    assert result.probe_output == pytest.approx(GAIN * PROBE, rel=1e-6)
    assert result.rectified / result.probe == pytest.approx(ratio, rel=1e-4)


def test_read_window_before_on_fails():
    with pytest.raises(MeasureError, match="starts before"):
        estimate(*runs(1.0), read_from=10e-9)


def test_rectified_signal_against_probe_fails():
    with pytest.raises(MeasureError, match="against"):
        estimate(*runs(1.0, rf_sign=-1))


def test_probe_that_does_not_move_fails():
    rf, (time, _, output) = runs(1.0)
    with pytest.raises(MeasureError, match="did not move"):
        estimate(rf, (time, np.zeros_like(time), output))


def test_unsettled_probe_output_fails():
    with pytest.raises(MeasureError, match="too short"):
        estimate(*runs(1.0, tau_out=3e-6))
