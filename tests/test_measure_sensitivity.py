import numpy as np
import pytest

from measure import MeasureError
from measure.sensitivity import detuning_db, sensitivity_dbm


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
