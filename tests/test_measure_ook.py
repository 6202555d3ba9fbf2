import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import bit_levels, ook_steps
from measure.sensitivity import snr_db


def pattern(levels, lead=2e-6, bit=10e-6, settle=0.5e-6):
    """Idle lead at levels[0], then one bit per further level, joined by first-order transitions."""
    t = np.linspace(0, lead + bit * (len(levels) - 1), 4001)
    out = np.full_like(t, levels[0])
    for k in range(1, len(levels)):
        edge = lead + (k - 1) * bit
        after = t >= edge
        out[after] += (levels[k] - levels[k - 1]) * (1 - np.exp(-(t[after] - edge) / settle))
    return t, out


def test_levels():
    t, out = pattern([0.40, 0.45, 0.41, 0.47])
    assert np.allclose(bit_levels(t, out, 2e-6, 10e-6), [0.40, 0.45, 0.41, 0.47], atol=1e-6)


def test_short_lead_and_bits():
    t, out = pattern([0.40, 0.466, 0.401, 0.465], lead=0.3e-6, bit=2.5e-6, settle=0.2e-6)
    assert np.allclose(ook_steps(t, out, 0.3e-6, 2.5e-6), [0.066, 0.065, 0.064], atol=2e-5)


def test_old_pattern_reads_as_lead_of_one_bit():
    t, out = pattern([0.40, 0.46, 0.40, 0.46], lead=4e-6, bit=4e-6, settle=0.3e-6)
    assert np.allclose(ook_steps(t, out, 4e-6, 4e-6), [0.06, 0.06, 0.06], atol=1e-5)


@pytest.mark.parametrize("levels, smallest", [([0.40, 0.43, 0.38, 0.44], 0.03), ([0.40, 0.46, 0.41, 0.44], 0.03)])
def test_smallest_step_in_either_place(levels, smallest):
    t, out = pattern(levels)
    steps = ook_steps(t, out, 2e-6, 10e-6)
    assert len(steps) == 3
    assert steps.min() == pytest.approx(smallest, abs=1e-6)


def test_step_against_the_pattern_is_negative():
    t, out = pattern([0.40, 0.36, 0.41, 0.44])
    steps = ook_steps(t, out, 2e-6, 10e-6)
    assert steps[0] == pytest.approx(-0.04, abs=1e-6)
    assert steps[1] == pytest.approx(-0.05, abs=1e-6)
    with pytest.raises(MeasureError, match="positive"):
        snr_db(steps.min(), 1e-4)


def test_unsettled_bit_reads_short():
    t, out = pattern([0.40, 0.46, 0.40, 0.46], bit=2e-6, settle=1e-6)
    assert ook_steps(t, out, 2e-6, 2e-6).min() < 0.06 * 0.9


def test_snr():
    assert snr_db(0.01, 1e-4) == pytest.approx(40.0)
    assert snr_db(0.005, 1e-4) == pytest.approx(40.0 - 20 * np.log10(2))


def test_pattern_past_data_fails():
    t, out = pattern([0.40, 0.45, 0.41, 0.47])
    with pytest.raises(MeasureError, match="outside the data"):
        ook_steps(t, out, 3e-6, 10e-6)


def test_lead_shorter_than_window_fails():
    t, out = pattern([0.40, 0.45, 0.41, 0.47])
    with pytest.raises(MeasureError, match="lead"):
        ook_steps(t, out, 0.5e-6, 10e-6)


def test_constant_pattern_fails():
    t, out = pattern([0.40, 0.45, 0.41, 0.47])
    with pytest.raises(MeasureError, match="change"):
        ook_steps(t, out, 2e-6, 10e-6, pattern=(1, 1, 0))
