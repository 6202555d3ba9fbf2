import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import output_offset


def run(out_level, vbase_level=0.4, end=10e-6):
    t = np.linspace(0, end, 1001)
    out = out_level + 0.2 * np.exp(-t / 0.5e-6)  # settles well before the last tenth
    return t, out, np.full_like(t, vbase_level)


@pytest.mark.parametrize("out_level, expected", [(0.403, 3e-3), (0.395, -5e-3)])
def test_offset_sign(out_level, expected):
    assert output_offset(*run(out_level), vdd=1.8) == pytest.approx(expected, abs=1e-7)


def test_only_last_tenth_counts():
    t, out, vbase = run(0.41)
    out[t < 8.9e-6] = 1.0
    assert output_offset(t, out, vbase, 1.8) == pytest.approx(0.01, abs=1e-7)


@pytest.mark.parametrize("out_level, vdd", [(0.03, 1.8), (1.77, 1.8), (1.6, 1.62)])
def test_near_rail_fails(out_level, vdd):
    with pytest.raises(MeasureError, match="rail"):
        output_offset(*run(out_level, vbase_level=out_level), vdd=vdd)
