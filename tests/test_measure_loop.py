from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import phase_margin, tian_loop_gain
from measure.wrdata import read_complex

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(0, 9, 361)


def poles(freq, gain, *corners):
    s = 1j * freq
    result = gain * np.ones_like(s)
    for corner in corners:
        result = result / (1 + s / corner)
    return result


def analytic_margin(gain, *corners):
    """Unity-gain frequency and phase margin of gain / prod(1 + s/corner), by bisection."""
    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(poles(np.array([middle]), gain, *corners)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - sum(np.degrees(np.arctan(low / corner)) for corner in corners), low


def probe_runs(y11, y12, y21, y22):
    """Probe quantities of both runs for a two-port seen at the probe pins x and y."""
    runs = []
    for source, current in ((1, 0), (0, 1)):
        # unknowns v(x), v(y), i(vinj)
        matrix = np.array([[y11, y12, 1], [y21, y22, -1], [1, -1, 0]], dtype=complex)
        vx, vy, iv = np.linalg.solve(matrix, [current, 0, source])
        runs += [vx, iv]
    return runs


def test_two_pole_margin():
    margin, crossover = phase_margin(FREQ, poles(FREQ, 100, 1e3, 1e5))
    expected_margin, expected_crossover = analytic_margin(100, 1e3, 1e5)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=1e-2)


def test_unstable_loop_has_negative_margin():
    margin, _ = phase_margin(FREQ, poles(FREQ, 1000, 1e3, 1e4, 1e5))
    expected, _ = analytic_margin(1000, 1e3, 1e4, 1e5)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_unilateral_loop_gives_return_ratio():
    gm, conductance_out, conductance_in = 5e-3, 1e-4, 2e-4
    runs = probe_runs(conductance_out, gm, 0, conductance_in)
    assert tian_loop_gain(*runs) == pytest.approx(gm / (conductance_out + conductance_in))


def test_bilateral_loop_independent_of_orientation():
    generator = np.random.default_rng(3)
    y11, y12, y21, y22 = generator.normal(size=4) + 1j * generator.normal(size=4)
    forward = tian_loop_gain(*probe_runs(y11, y12, y21, y22))
    reverse = tian_loop_gain(*probe_runs(y22, y21, y12, y11))
    assert forward == pytest.approx((y12 + y21) / (y11 + y22))
    assert reverse == pytest.approx(forward)


def test_closed_loop_pole_gives_minus_one():
    y11, y12, y21 = 1 + 2j, -0.5 + 1j, 0.3 - 0.2j
    y22 = -(y11 + y12 + y21)  # closed-loop determinant zero
    assert tian_loop_gain(*probe_runs(y11, y12, y21, y22)) == pytest.approx(-1)


@pytest.mark.parametrize("name", ["loop_two_pole.txt", "loop_two_pole_reversed.txt"])
def test_ngspice_probe(tmp_path, name):
    path = tmp_path / "loop.txt"
    path.write_text("".join((CASES / name).read_text().splitlines(keepends=True)[1:]))
    table = read_complex(path, ["v1", "i1", "v2", "i2"])
    gain = tian_loop_gain(table["v1"], table["i1"], table["v2"], table["i2"])
    margin, crossover = phase_margin(table["frequency"], gain)
    expected_margin, expected_crossover = analytic_margin(100, 1e3, 1e5)
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert crossover == pytest.approx(expected_crossover, rel=1e-2)


def test_never_crossing_fails():
    with pytest.raises(MeasureError, match="stays below"):
        phase_margin(FREQ, poles(FREQ, 0.5, 1e3))
    with pytest.raises(MeasureError, match="stays above"):
        phase_margin(FREQ, poles(FREQ, 1e8, 1e3))


def test_two_crossings_fail():
    gain = poles(FREQ, 2, 1e3, 1e6, 1e6) * (1 + 1j * FREQ / 1e4) ** 2
    magnitude = np.abs(gain)
    assert np.count_nonzero(np.diff(magnitude > 1)) == 3
    with pytest.raises(MeasureError, match="crosses 1 3 times"):
        phase_margin(FREQ, gain)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(FREQ, -poles(FREQ, 100, 1e3, 1e5))
