import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import burst_edges, step_levels
from measure.wrdata import read_real

CASES = Path(__file__).parent / "cases"
LN9 = math.log(9)


def burst(step=0.1, rise=1e-6, fall=2e-6, on=5e-6, off=15e-6, end=30e-6, baseline=0.4):
    """First-order envelope whose 10% to 90% times are exactly rise and fall."""
    t = np.linspace(0, end, 3001)
    out = np.full_like(t, baseline)
    charging = (t >= on) & (t < off)
    out[charging] += step * (1 - np.exp(-(t[charging] - on) / (rise / LN9)))
    peak = step * (1 - math.exp(-(off - on) / (rise / LN9)))
    discharging = t >= off
    out[discharging] += peak * np.exp(-(t[discharging] - off) / (fall / LN9))
    return t, out


def test_rise_and_fall_not_swapped():
    t, out = burst(rise=1e-6, fall=2e-6)
    edges = burst_edges(t, out, 5e-6, 15e-6)
    assert edges.rise == pytest.approx(1e-6, rel=1e-3)
    assert edges.fall == pytest.approx(2e-6, rel=1e-3)

    t, out = burst(rise=2e-6, fall=1e-6)
    edges = burst_edges(t, out, 5e-6, 15e-6)
    assert edges.rise == pytest.approx(2e-6, rel=1e-3)
    assert edges.fall == pytest.approx(1e-6, rel=1e-3)


def test_step_and_half_step():
    t, out = burst(step=0.1)
    levels = step_levels(t, out, 5e-6, 15e-6)
    assert levels.baseline == pytest.approx(0.4, abs=1e-9)
    assert levels.step == pytest.approx(0.1, rel=1e-6)
    t, out = burst(step=0.05)
    assert step_levels(t, out, 5e-6, 15e-6).step == pytest.approx(0.05, rel=1e-6)


def test_edges_scale_free_of_step():
    t, out = burst(step=0.005)
    assert burst_edges(t, out, 5e-6, 15e-6).rise == pytest.approx(1e-6, rel=1e-3)


def test_step_to_end_of_data():
    t, out = burst(off=30e-6)
    assert step_levels(t, out, 5e-6).step == pytest.approx(0.1, rel=1e-6)


def test_falling_output_fails():
    t, out = burst(step=-0.1)
    with pytest.raises(MeasureError, match="does not exceed baseline"):
        burst_edges(t, out, 5e-6, 15e-6)


def test_no_crossing_fails():
    t, out = burst(fall=50e-6)
    with pytest.raises(MeasureError, match="no falling crossing"):
        burst_edges(t, out, 5e-6, 15e-6)


def test_window_outside_data_fails():
    t, out = burst()
    with pytest.raises(MeasureError, match="outside the data"):
        step_levels(t, out, 5e-6, 15e-6, base_width=6e-6)
    with pytest.raises(MeasureError, match="outside the data"):
        step_levels(t, out, 5e-6, 31e-6)


def test_ngspice_rc_edges(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("".join((CASES / "rc_tran.txt").read_text().splitlines(keepends=True)[1:]))
    table = read_real(path, ["v(out)"])
    t, out = table["time"], table["v(out)"]
    edges = burst_edges(t, out, 2e-6, 22e-6)
    assert edges.rise == pytest.approx(1e-6 * LN9, rel=2e-3)  # tau = 1 us
    assert edges.fall == pytest.approx(1e-6 * LN9, rel=2e-3)
    assert step_levels(t, out, 2e-6, 22e-6).step == pytest.approx(0.1, rel=1e-4)
