from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .model import emf_amplitude  # noqa: F401, the records take it from here
from .sensitivity import sensitivity_dbm

FREQUENCY_MATCH = 1e-6  # share of the grid step within which a frequency counts as on the grid


def grid(start, stop, step):
    """start, start + step, ... up to stop, counted in whole steps so that stop is hit exactly."""
    if not step > 0:
        raise MeasureError("grid: step must be positive")
    count = (stop - start) / step
    if count < 0 or abs(count - round(count)) > 1e-9 * max(1.0, abs(count)):
        raise MeasureError(f"grid: {start:g} to {stop:g} is not a whole number of {step:g} steps")
    return start + step * np.arange(round(count) + 1)


def sweep_sensitivity(steps, noise_rms, pin_dbm):
    """Sensitivity at each point of a sweep from its step at pin_dbm and its output noise."""
    if len(steps) != len(noise_rms):
        raise MeasureError(f"sensitivity sweep: {len(steps)} steps for {len(noise_rms)} noise figures")
    return np.array([sensitivity_dbm(pin_dbm, step, rms) for step, rms in zip(steps, noise_rms)])


@dataclass
class Worst:
    value: float
    where: float


def worst(where, values, low=None, high=None):
    """The highest value (the poorest sensitivity) and where it lies, within [low, high] if given."""
    where, values = np.asarray(where, float), np.asarray(values, float)
    if where.shape != values.shape or where.size == 0:
        raise MeasureError(f"worst: {where.size} points against {values.size} values")
    inside = np.ones(where.size, bool)
    if low is not None:
        inside &= where >= low * (1 - 1e-12)
    if high is not None:
        inside &= where <= high * (1 + 1e-12)
    if not inside.any():
        raise MeasureError(f"worst: no point from {low:g} to {high:g}")
    index = np.nonzero(inside)[0][np.argmax(values[inside])]
    return Worst(float(values[index]), float(where[index]))


def value_at(where, values, point):
    """The value at a grid point, refused if the grid does not hold it."""
    where = np.asarray(where, float)
    if where.size < 2:
        raise MeasureError("value_at: fewer than two grid points")
    index = int(np.argmin(np.abs(where - point)))
    if abs(where[index] - point) > FREQUENCY_MATCH * abs(where[1] - where[0]):
        raise MeasureError(f"value_at: {point:g} is not a point of the grid")
    return float(values[index])


def foldback(levels):
    """Largest fall of the output between neighbouring points of a rising input, zero if it never falls."""
    levels = np.asarray(levels, float)
    if levels.size < 2:
        raise MeasureError("foldback: fewer than two levels")
    return float(max(0.0, -np.diff(levels).min()))
