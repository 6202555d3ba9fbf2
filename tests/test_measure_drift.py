import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import step_drift, step_levels

ON = 1e-6
END = 5e-6
SLOPE = 1e4  # V/s after the on edge


def drift(t, out, span, off=None):
    return step_drift(t, out, step_levels(t, out, ON, off), ON, span, off)


def ramp(start_level, slope):
    t = np.linspace(0, END, 50001)
    out = np.where(t <= ON, 0.4, start_level + slope * (t - ON))
    return t, out


def test_rising_ramp():
    # Window means sit at their centres on a ramp: 0.3 us of slope over a step read 0.2 us before the end.
    t, out = ramp(0.4, SLOPE)
    expected = 0.3e-6 / (END - ON - 0.05 * (END - ON))
    assert drift(t, out, 0.3e-6) == pytest.approx(expected, rel=1e-3)


def test_falling_overshoot_reads_negative():
    t, out = ramp(0.6, -SLOPE)
    step = 0.2 - SLOPE * (END - ON - 0.05 * (END - ON))
    assert drift(t, out, 0.3e-6) == pytest.approx(-SLOPE * 0.3e-6 / step, rel=1e-3)


def test_span_scales_the_drift():
    t, out = ramp(0.4, SLOPE)
    assert drift(t, out, 0.6e-6) == pytest.approx(2 * drift(t, out, 0.3e-6), rel=1e-3)


def test_settled_step_reads_zero():
    t, out = ramp(0.5, 0.0)
    assert drift(t, out, 0.3e-6) == pytest.approx(0.0, abs=1e-9)


def test_off_edge_ends_the_reading():
    t, out = ramp(0.4, SLOPE)
    out = np.where(t > 3e-6, 0.4, out)  # burst ends at 3 us
    expected = 0.3e-6 / (3e-6 - ON - 0.05 * (3e-6 - ON))
    assert drift(t, out, 0.3e-6, off=3e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("span", [0.0, -1e-7, 4e-6])
def test_bad_span_fails(span):
    t, out = ramp(0.4, SLOPE)
    with pytest.raises(MeasureError):
        drift(t, out, span)


def test_zero_step_fails():
    t = np.linspace(0, END, 501)
    with pytest.raises(MeasureError):
        drift(t, np.full_like(t, 0.4), 0.3e-6)
