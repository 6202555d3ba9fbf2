from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import integrated_noise
from measure.wrdata import read_real

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def log_grid(start=100.0, stop=10e6, per_decade=10):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def test_flat_density():
    freq = log_grid()
    rms = integrated_noise(freq, np.full_like(freq, 1e-8))
    assert rms == pytest.approx(1e-8 * np.sqrt(1e6 - 1e3), rel=1e-9)


def test_half_density_halves():
    freq = log_grid()
    assert integrated_noise(freq, np.full_like(freq, 5e-9)) == pytest.approx(5e-9 * np.sqrt(999e3), rel=1e-9)


def test_flicker_density_with_band_edges_off_grid():
    freq = log_grid(start=137.0, stop=3.3e6, per_decade=7)
    density = np.sqrt(1e-12 / freq)
    assert integrated_noise(freq, density) == pytest.approx(np.sqrt(1e-12 * np.log(1000)), rel=1e-9)


def test_short_band_fails():
    freq = log_grid(start=100.0, stop=500e3)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(freq, np.full_like(freq, 1e-8))
    freq = log_grid(start=2e3, stop=10e6)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(freq, np.full_like(freq, 1e-8))


def test_zero_density_fails():
    freq = log_grid()
    density = np.full_like(freq, 1e-8)
    density[20] = 0
    with pytest.raises(MeasureError, match="zero or negative"):
        integrated_noise(freq, density)


def test_ngspice_rc_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join((CASES / "rc_noise.txt").read_text().splitlines(keepends=True)[1:]))
    table = read_real(path, ["onoise_spectrum"], scale="frequency")
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    power = 4 * BOLTZMANN * 300.15 * 1e3 * corner * (np.arctan(1e6 / corner) - np.arctan(1e3 / corner))
    assert integrated_noise(table["frequency"], table["onoise_spectrum"]) == pytest.approx(np.sqrt(power), rel=1e-3)
