import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import bit_levels, ook_steps
from measure.sensitivity import snr_db


def pattern(levels, start=2e-6, bit=10e-6, settle=0.5e-6):
    """Bit levels joined by first-order transitions of time constant settle."""
    t = np.linspace(0, start + bit * len(levels), 4001)
    out = np.full_like(t, levels[0])
    for k in range(1, len(levels)):
        edge = start + k * bit
        after = t >= edge
        out[after] += (levels[k] - levels[k - 1]) * (1 - np.exp(-(t[after] - edge) / settle))
    return t, out


def test_levels():
    t, out = pattern([0.40, 0.45, 0.41, 0.47])
    assert np.allclose(bit_levels(t, out, 2e-6, 10e-6), [0.40, 0.45, 0.41, 0.47], atol=1e-6)


@pytest.mark.parametrize("levels, smallest", [([0.40, 0.43, 0.38, 0.44], 0.03), ([0.40, 0.46, 0.41, 0.44], 0.03)])
def test_smallest_step_in_either_place(levels, smallest):
    t, out = pattern(levels)
    steps = ook_steps(t, out, 2e-6, 10e-6)
    assert len(steps) == 3
    assert steps.min() == pytest.approx(smallest, abs=1e-6)


def test_snr():
    assert snr_db(0.01, 1e-4) == pytest.approx(40.0)
    assert snr_db(0.005, 1e-4) == pytest.approx(40.0 - 20 * np.log10(2))


def test_pattern_past_data_fails():
    t, out = pattern([0.40, 0.45, 0.41, 0.47])
    with pytest.raises(MeasureError, match="outside the data"):
        ook_steps(t, out, 3e-6, 10e-6)
