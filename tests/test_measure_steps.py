import math

import numpy as np
import pytest

from measure import MeasureError
from measure.steps import disturbance, settling_time

TAU = 0.5e-6


def kicked(t, event, kick, shift):
    """Level 0.4 V; after the event a kick that decays with TAU on top of a lasting shift."""
    y = np.full_like(t, 0.4)
    after = t > event
    y[after] += shift + kick * np.exp(-(t[after] - event) / TAU)
    return y


def test_peak_and_settled_change():
    t = np.linspace(0, 20e-6, 20001)
    result = disturbance(t, kicked(t, 10e-6, 3e-3, 1e-3), 10e-6, 20e-6, 2e-6)
    assert result.peak == pytest.approx(4e-3, rel=5e-3)
    assert result.settled == pytest.approx(1e-3 + 3e-3 * math.exp(-1.95e-6 / TAU), rel=0.05)


def test_negative_peak_keeps_its_sign():
    t = np.linspace(0, 20e-6, 20001)
    result = disturbance(t, kicked(t, 10e-6, -5e-3, 0.5e-3), 10e-6, 20e-6, 2e-6)
    assert result.peak == pytest.approx(-4.5e-3, rel=5e-3)
    assert result.settled == pytest.approx(0.5e-3 - 5e-3 * math.exp(-1.95e-6 / TAU), rel=0.05)


def test_window_before_the_settled_point_fails():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        disturbance(t, kicked(t, 10e-6, 1e-3, 0), 10e-6, 11e-6, 2e-6)


def test_event_outside_data_fails():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        disturbance(t, kicked(t, 10e-6, 1e-3, 0), 30e-6, 40e-6, 2e-6)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 40e-6, 40001)
    y = 0.8 - 0.1 * np.exp(-t / 2e-6)
    assert settling_time(t, y, 1e-3, 5e-6) == pytest.approx(2e-6 * math.log(100), rel=1e-3)


def test_settling_from_above_and_below_alike():
    t = np.linspace(0, 40e-6, 40001)
    rising = settling_time(t, 0.8 - 0.1 * np.exp(-t / 2e-6), 1e-3, 5e-6)
    falling = settling_time(t, 0.8 + 0.1 * np.exp(-t / 2e-6), 1e-3, 5e-6)
    assert rising == pytest.approx(falling, rel=1e-6)


def test_run_too_short_fails():
    t = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasureError, match="too short"):
        settling_time(t, 0.8 - 0.1 * np.exp(-t / 4e-6), 1e-3, 2e-6)
