import numpy as np
import pytest

from measure import MeasureError
from measure.model_figures import emf_amplitude, foldback, grid, sweep_sensitivity, value_at, worst


def test_emf_of_a_known_power():
    # -42 dBm is 63.1 nW, so V^2 / 400 W gives 5.02 mV peak
    assert emf_amplitude(-42) == pytest.approx(5.0238e-3, rel=1e-4)
    assert emf_amplitude(-36) / emf_amplitude(-42) == pytest.approx(np.sqrt(10 ** 0.6), rel=1e-9)


def test_grid_hits_its_ends_and_refuses_a_partial_step():
    carriers = grid(2.5e9, 4.1e9, 10e6)
    assert len(carriers) == 161
    assert carriers[-1] == pytest.approx(4.1e9, rel=1e-12)
    assert len(grid(-60, -15, 1)) == 46
    with pytest.raises(MeasureError, match="whole number"):
        grid(2.5e9, 4.1e9, 30e6)
    with pytest.raises(MeasureError, match="positive"):
        grid(0, 1, 0)


def test_sensitivity_of_a_known_step_and_its_double():
    # a step sqrt(10) times the noise at -42 dBm is exactly 10 dB SNR
    base = sweep_sensitivity([np.sqrt(10) * 1e-3], [1e-3], -42)
    assert base[0] == pytest.approx(-42, abs=1e-9)
    doubled = sweep_sensitivity([2 * np.sqrt(10) * 1e-3], [1e-3], -42)
    assert doubled[0] == pytest.approx(-42 - 10 * np.log10(2), abs=1e-9)


def test_sensitivity_refuses_a_swapped_sign_or_unequal_lengths():
    with pytest.raises(MeasureError, match="not positive"):
        sweep_sensitivity([-1e-3], [1e-4], -42)
    with pytest.raises(MeasureError, match="noise figures"):
        sweep_sensitivity([1e-3, 2e-3], [1e-4], -42)


def test_worst_is_the_highest_in_either_order_and_inside_its_band():
    carriers = np.array([2.5e9, 2.7e9, 3.3e9, 3.9e9, 4.1e9])
    values = np.array([-40.0, -45.0, -52.0, -46.0, -41.0])
    assert worst(carriers, values) == worst(carriers[::-1], values[::-1])
    assert worst(carriers, values).where == 2.5e9
    band = worst(carriers, values, 2.7e9, 3.9e9)
    assert (band.value, band.where) == (-45.0, 2.7e9)
    swapped = worst(carriers, values[[0, 3, 2, 1, 4]], 2.7e9, 3.9e9)
    assert (swapped.value, swapped.where) == (-45.0, 3.9e9)


def test_worst_refuses_an_empty_band_or_mismatched_input():
    with pytest.raises(MeasureError, match="no point"):
        worst([2.5e9, 2.6e9], [-40.0, -41.0], 3e9, 4e9)
    with pytest.raises(MeasureError, match="points against"):
        worst([2.5e9, 2.6e9], [-40.0])


def test_value_at_a_grid_point_only():
    carriers = grid(2.5e9, 4.1e9, 10e6)
    values = carriers / 1e9
    assert value_at(carriers, values, 3.3e9) == pytest.approx(3.3)
    with pytest.raises(MeasureError, match="not a point"):
        value_at(carriers, values, 3.305e9)


def test_foldback_finds_the_largest_fall_in_either_place():
    rising = [0.0, 0.1, 0.3, 0.6, 0.9]
    assert foldback(rising) == 0
    assert foldback([0.0, 0.5, 0.48, 0.6, 0.58, 0.55]) == pytest.approx(0.03)
    assert foldback([0.0, 0.5, 0.47, 0.6, 0.59]) == pytest.approx(0.03)
    with pytest.raises(MeasureError, match="fewer than two"):
        foldback([0.4])
