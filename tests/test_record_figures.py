import math

import pytest

from measure import MeasureError
from measure.record_figures import correction, error_pct, judge, loss_db, pooled_sigma, resonance_for_loss, sample_sigma, snr_db


def test_error_reads_low_as_negative():
    assert error_pct(300.0, 322.5) == pytest.approx(-6.9767, abs=1e-4)
    assert error_pct(330.0, 300.0) == pytest.approx(10.0)


def test_correction_takes_figure_to_reference():
    assert correction(300.0, 322.5) == pytest.approx(1.075)
    assert 300.0 * correction(300.0, 322.5) == pytest.approx(322.5)


def test_bad_reference_fails():
    with pytest.raises(MeasureError):
        error_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        correction(0.0, 1.0)


def test_pooled_sigma_is_root_mean_square():
    assert pooled_sigma([59.2, 50.7, 50.1, 58.6]) == pytest.approx(math.sqrt((59.2**2 + 50.7**2 + 50.1**2 + 58.6**2) / 4))
    assert pooled_sigma([30.0, 40.0]) == pytest.approx(math.sqrt(1250))


def test_pooled_sigma_refuses_nothing_or_garbage():
    with pytest.raises(MeasureError):
        pooled_sigma([])
    with pytest.raises(MeasureError):
        pooled_sigma([40.0, float("nan")])
    with pytest.raises(MeasureError):
        pooled_sigma([40.0, -1.0])


def test_sample_sigma_uses_sample_estimate():
    assert sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(MeasureError):
        sample_sigma([1.0])


def test_snr():
    assert snr_db(10e-3, 1e-3) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        snr_db(-1e-3, 1e-3)


def test_judge_both_sides():
    assert judge(-45, maximum=-42)
    assert not judge(-41, maximum=-42)
    assert judge(210, minimum=200)
    assert not judge(190, minimum=200)
    assert not judge(float("nan"), minimum=0)
    with pytest.raises(MeasureError):
        judge(1.0)


def test_loss_sign_and_square_law():
    assert loss_db(0.5, 1.0) == pytest.approx(20 * math.log10(2))
    assert loss_db(2.0, 1.0) == pytest.approx(-20 * math.log10(2))


def test_resonance_interpolates_in_log_frequency():
    resonances = [40e9, 20e9, 10e9]
    losses = [0.0, 0.5, 1.5]
    expected = math.exp(math.log(20e9) + 0.5 * (math.log(10e9) - math.log(20e9)))
    assert resonance_for_loss(resonances, losses) == pytest.approx(expected)
    # the same sweep in the other order
    assert resonance_for_loss(resonances[::-1], losses[::-1]) == pytest.approx(expected)


def test_resonance_not_reached_and_already_lost():
    assert resonance_for_loss([40e9, 20e9], [-0.2, -0.5]) is None
    with pytest.raises(MeasureError):
        resonance_for_loss([40e9, 20e9], [1.2, 2.0])
    with pytest.raises(MeasureError):
        resonance_for_loss([40e9], [0.0])
