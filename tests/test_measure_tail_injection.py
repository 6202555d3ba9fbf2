import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import tone_amplitude

CARRIER = 3.3e9


def test_amplitude_with_offset_and_phase():
    t = np.arange(0, 5e-9, 10e-12)
    y = 0.6 + 0.025 * np.sin(2 * np.pi * CARRIER * t + 0.7)
    assert tone_amplitude(t, y, CARRIER, 1.03e-9, 4.4e-9) == pytest.approx(0.025, rel=1e-9)


def test_uneven_steps_and_harmonic():
    generator = np.random.default_rng(7)
    t = np.cumsum(generator.uniform(2e-12, 18e-12, 800))
    y = 0.6 + 0.01 * np.cos(2 * np.pi * CARRIER * t) + 0.004 * np.cos(4 * np.pi * CARRIER * t)
    start = 1e-9
    stop = start + 10 / CARRIER
    assert tone_amplitude(t, y, CARRIER, start, stop) == pytest.approx(0.01, rel=1e-2)


def test_other_frequency_rejected():
    t = np.arange(0, 5e-9, 5e-12)
    y = 0.01 * np.sin(2 * np.pi * CARRIER * t) + 0.02 * np.sin(2 * np.pi * 2.0e9 * t)
    start = 0.5e-9
    assert tone_amplitude(t, y, CARRIER, start, start + 13 / CARRIER) == pytest.approx(0.01, rel=0.1)


def test_sparse_samples_fail():
    t = np.arange(0, 5e-9, 100e-12)
    with pytest.raises(MeasureError, match="per period"):
        tone_amplitude(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 1e-9, 4e-9)


def test_short_window_fails():
    t = np.arange(0, 5e-9, 10e-12)
    with pytest.raises(MeasureError, match="periods"):
        tone_amplitude(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 1e-9, 1.2e-9)
