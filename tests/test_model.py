import json
import math
import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.model import (
    ModelParameters, chain_output, conversion, drive_gain, emf_amplitude, fit_chain, fit_conversion, fit_drive,
    fit_noise, fit_time_constant, largest_drop, model_noise_rms, model_rise, percent_error,
)
from measure.model_bench import OSDI, settled_value, step_deck, Runner

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def parameters(**changes):
    values = dict(
        fin=3.3e9, drive_peak=5.0, drive_f0=3.3e9, drive_q=4.0, drive_tilt=-0.45, drive_cal=1.0,
        conv_gain=-15.0, conv_knee=0.3, conv_order=2.0, chain_gain=-6.0, out_swing=1.4, out_order=8.0, tau=0.5e-6,
        vref_dc=0.39, offset=0.006, noise_white=1e-11, noise_flicker=2e-7,
    )
    values.update(changes)
    return ModelParameters(**values)


# SOURCE AND EQUATIONS
def test_emf_of_a_50_ohm_source():
    assert emf_amplitude(-35) == pytest.approx(math.sqrt(400 * 10 ** -6.5))
    assert emf_amplitude(-32) / emf_amplitude(-35) == pytest.approx(10 ** (3 / 20))


def test_drive_peaks_at_f0_and_tilts():
    assert drive_gain(3.3e9, 5.0, 3.3e9, 4.0, -0.45) == pytest.approx(5.0)
    low, high = drive_gain([2.7e9, 3.9e9], 5.0, 3.3e9, 4.0, 0.0)
    assert drive_gain(3.3e9 ** 2 / 2.7e9, 5.0, 3.3e9, 4.0, 0.0) == pytest.approx(low)
    assert drive_gain(3.9e9, 5.0, 3.3e9, 4.0, -0.45) < high


def test_conversion_is_square_law_below_the_knee_and_saturates():
    small = conversion([1e-3, 2e-3], -15.0, 0.3, 2.0)
    assert small[1] / small[0] == pytest.approx(4, rel=1e-4)
    assert small[0] == pytest.approx(-15e-6, rel=1e-4)
    drive = np.linspace(0.01, 3, 3000)
    large = conversion(drive, -15.0, 0.3, 2.0)
    assert np.all(np.diff(large) < 0)
    assert large[-1] == pytest.approx(-15.0 * 0.09, rel=1e-3)
    below, above = conversion([0.3 * (1 - 1e-9), 0.3 * (1 + 1e-9)], -15.0, 0.3, 2.0)
    assert above - below == pytest.approx(0, abs=1e-8)


def test_clip_is_smooth_and_monotonic():
    difference = -np.linspace(0, 2, 2001)
    rise = chain_output(difference, -6.0, 1.4, 8.0)
    assert np.all(np.diff(rise) > 0)
    assert rise[-1] == pytest.approx(1.4, rel=1e-3)
    knee = 1.4 / 6.0
    below, above = chain_output([-knee * (1 - 1e-9), -knee * (1 + 1e-9)], -6.0, 1.4, 8.0)
    assert above - below == pytest.approx(0, abs=1e-8)
    assert chain_output(-0.01, -6.0, 1.4, 8.0) == pytest.approx(0.06, rel=1e-6)


def test_model_rise_through_the_whole_chain():
    p = parameters(drive_tilt=0.0)
    emf = emf_amplitude(-42)
    drive = 5.0 * emf
    expected = 6.0 * 15.0 * drive ** 2 / math.sqrt(1 + (drive / 0.3) ** 4)
    assert model_rise(p, emf, 3.3e9) == pytest.approx(expected, rel=1e-6)
    assert model_rise(p, emf, 3.3e9, drive_cal=0.5) == pytest.approx(model_rise(p, emf / 2, 3.3e9), rel=1e-12)


# FITS
def test_drive_fit_finds_the_resonance():
    freq = np.linspace(2.5e9, 4.1e9, 33)
    fit = fit_drive(freq, drive_gain(freq, 5.08, 3.31e9, 4.15, -0.45))
    assert (fit.peak, fit.f0, fit.q, fit.tilt) == pytest.approx((5.08, 3.31e9, 4.15, -0.45), rel=1e-4)
    doubled = fit_drive(freq, 2 * drive_gain(freq, 5.08, 3.31e9, 4.15, -0.45))
    assert doubled.peak == pytest.approx(10.16, rel=1e-4)


def test_drive_fit_refuses_a_curve_of_another_shape():
    freq = np.linspace(2.5e9, 4.1e9, 33)
    drive = drive_gain(freq, 5.0, 3.3e9, 4.0, 0.0) * (1 + 0.2 * np.sin(freq / 1e8))
    with pytest.raises(MeasureError, match="misses"):
        fit_drive(freq, drive)
    with pytest.raises(MeasureError, match="positive"):
        fit_drive(freq, -drive)
    with pytest.raises(MeasureError, match="at least 5"):
        fit_drive(freq[:3], drive[:3])


def test_conversion_fit_keeps_the_sign():
    drive = np.array([0.01, 0.025, 0.057, 0.128, 0.288, 0.5])
    fit = fit_conversion(drive, conversion(drive, -15.0, 0.3, 1.5))
    assert (fit.gain, fit.knee, fit.order) == pytest.approx((-15.0, 0.3, 1.5), rel=1e-3)
    rising = fit_conversion(drive, conversion(drive, 30.0, 0.3, 1.5))
    assert rising.gain == pytest.approx(30.0, rel=1e-3)


def test_conversion_fit_refuses_mixed_signs_and_other_laws():
    drive = np.array([0.01, 0.025, 0.057, 0.128])
    with pytest.raises(MeasureError, match="sign"):
        fit_conversion(drive, [-1e-3, 2e-3, -4e-3, -8e-3])
    with pytest.raises(MeasureError, match="at least 4"):
        fit_conversion(drive[:3], [-1e-3, -2e-3, -3e-3])
    with pytest.raises(MeasureError, match="misses"):
        fit_conversion(drive, -drive ** 4 * [1, 1.5, 1, 1.5])


def test_chain_fit_finds_gain_swing_and_order():
    difference = -np.linspace(0, 0.5, 201)
    rise = chain_output(difference, -6.0, 1.4, 8.0)
    fit = fit_chain(difference, rise)
    assert fit.gain == pytest.approx(-6.0, rel=2e-3)
    assert fit.swing == pytest.approx(1.4, rel=1e-2)
    assert fit.order == pytest.approx(8.0, rel=0.1)
    assert fit_chain(difference, 2 * rise).gain == pytest.approx(-12.0, rel=2e-3)


def test_chain_fit_refuses_a_dead_output():
    with pytest.raises(MeasureError, match="does not move"):
        fit_chain(np.linspace(0, -0.5, 20), np.zeros(20))


def test_time_constant_matches_the_rise_time():
    t = np.linspace(0, 6e-6, 6001)
    rise = 0.1 + 0.06 * (1 - np.exp(-np.clip(t - 20e-9, 0, None) / 0.5e-6))
    assert fit_time_constant(t, rise, 20e-9) == pytest.approx(0.5e-6, rel=2e-3)
    falling = 0.1 - 0.06 * (1 - np.exp(-np.clip(t - 20e-9, 0, None) / 0.25e-6))
    assert fit_time_constant(t, falling, 20e-9) == pytest.approx(0.25e-6, rel=2e-3)


def test_time_constant_refuses_an_unsettled_run():
    t = np.linspace(0, 1e-6, 1001)
    rise = 1 - np.exp(-np.clip(t - 20e-9, 0, None) / 0.5e-6)
    with pytest.raises(MeasureError, match="still moves"):
        fit_time_constant(t, rise, 20e-9)


def test_noise_fit_and_its_integral():
    freq = np.logspace(2, 7, 101)
    tau = 0.5e-6
    density = np.sqrt((1e-11 + 2e-7 / freq) / (1 + (2 * np.pi * freq * tau) ** 2))
    white, flicker = fit_noise(freq, density, tau)
    assert (white, flicker) == pytest.approx((1e-11, 2e-7), rel=1e-3)
    band = np.logspace(3, 6, 20001)
    numeric = np.sqrt(np.trapezoid((1e-11 + 2e-7 / band) / (1 + (2 * np.pi * band * tau) ** 2), band))
    assert model_noise_rms(1e-11, 2e-7, tau) == pytest.approx(numeric, rel=1e-4)
    assert fit_noise(freq, 2 * density, tau)[0] == pytest.approx(4e-11, rel=1e-3)


def test_noise_fit_keeps_the_band_noise_of_a_sharper_roll_off():
    freq = np.logspace(2, 7, 101)
    tau = 0.5e-6
    density = np.sqrt((1e-11 + 2e-7 / freq) / (1 + (2 * np.pi * freq * tau) ** 2) ** 2)
    white, flicker = fit_noise(freq, density, tau)
    from measure.noise import integrated_noise
    assert model_noise_rms(white, flicker, tau) == pytest.approx(integrated_noise(freq, density), rel=1e-3)


def test_noise_fit_refuses_missing_band():
    with pytest.raises(MeasureError, match="fewer than 4"):
        fit_noise(np.array([1e7, 2e7]), np.array([1e-7, 1e-7]), 0.5e-6)


# READINGS
def test_settled_value_of_first_order_windows():
    final, tau, width = -0.05, 40e-9, 10e-9
    ends = np.array([40e-9, 50e-9, 60e-9])
    means = [final * (1 - tau / width * (np.exp(-(end - width) / tau) - np.exp(-end / tau))) for end in ends]
    assert settled_value(means, "level") == pytest.approx(final, rel=1e-9)


def test_settled_value_refuses_a_growing_move():
    with pytest.raises(MeasureError, match="no first-order"):
        settled_value([-0.01, -0.02, -0.04], "level")
    with pytest.raises(MeasureError, match="no first-order"):
        settled_value([-0.01, -0.02, -0.015], "level")


def test_largest_drop_in_both_orders():
    assert largest_drop([0.1, 0.3, 0.25, 0.5, 0.48]) == pytest.approx(0.05)
    assert largest_drop([0.5, 0.48, 0.3, 0.1]) == pytest.approx(0.2)
    assert largest_drop([0.1, 0.2, 0.3]) == 0.0


def test_percent_error():
    assert percent_error(0.33, 0.30) == pytest.approx(10.0)
    assert percent_error(0.27, 0.30) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        percent_error(0.1, 0.0)


def test_parameters_round_trip_and_refuse_missing():
    p = parameters(ci_drive_cal={3.3e9: 0.97})
    again = ModelParameters.from_json(json.loads(json.dumps(p.to_json())))
    assert again == p
    data = p.to_json()
    del data["tau"]
    with pytest.raises(MeasureError, match="tau"):
        ModelParameters.from_json(data)
    data = p.to_json()
    data["conv_gain"] = "nan"
    with pytest.raises(MeasureError, match="conv_gain"):
        ModelParameters.from_json(data)


def test_step_deck_refuses_a_changed_step_bench(tmp_path):
    garbled = tmp_path / "step.sp"
    garbled.write_text("step\n.control\nsave all\ntran 15p 2.9u\nwrdata tran.txt v(out)\n.endc\n.end\n")
    runner = Runner(tmp_path, "header.spice", "cells.spice")
    with pytest.raises(MeasureError, match="expected one"):
        step_deck(runner, garbled)
    deck = step_deck(runner)
    assert "save v(out) v(xdut.inp) v(xdut.inn)" in deck and "wrdata gate.txt" in deck


# COMPILED MODEL
def test_compiled_model_settles_where_its_equations_say(tmp_path):
    assert OSDI.is_file(), "build the model first (make model)"
    p = parameters()
    deck = "\n".join([
        "model equations check",
        ".option reltol=1e-7 vntol=1e-10",
        p.model_line("detector"),
        "venv env 0 dc 0",
        "nmodel env out vref 0 detector",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc venv 0 0.2 0.01",
        "wrdata sweep.txt v(out) v(vref)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "check.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    from measure.wrdata import read_real
    table = read_real(tmp_path / "sweep.txt", ("v(out)", "v(vref)"), scale="v-sweep")
    expected = p.vref_dc + p.offset + model_rise(p, table["v-sweep"], p.fin)
    assert table["v(out)"] == pytest.approx(expected, abs=1e-7)
    assert table["v(vref)"] == pytest.approx(p.vref_dc)
    assert np.all(np.diff(table["v(out)"]) > -1e-6), [float(x) for x in np.diff(table["v(out)"]) if x <= -1e-6]


# NODE-A READINGS FROM A WRDATA FILE
def write_levels(path, settled, drives, carrier=3.3e9, tau=40e-9):
    """A - B and the gate of a staircase whose levels settle with one time constant."""
    from measure import model_bench
    step = 1 / (carrier * 20)
    t = np.arange(0, model_bench.BASE_TIME + len(settled) * model_bench.LEVEL_TIME + step / 2, step)
    difference = np.zeros_like(t)
    amplitude = np.zeros_like(t)
    previous = 0.0
    for index, (level, drive) in enumerate(zip(settled, drives)):
        start = model_bench.BASE_TIME + index * model_bench.LEVEL_TIME
        inside = t >= start
        difference[inside] += (level - previous) * (1 - np.exp(-(t[inside] - start) / tau))
        amplitude[inside] = drive
        previous = level
    a = 1.3 + difference
    rows = np.column_stack((t, a, np.full_like(t, 1.3), 0.7 + amplitude / 2 * np.sin(2 * np.pi * carrier * t),
                            0.7 - amplitude / 2 * np.sin(2 * np.pi * carrier * t)))
    header = "time " + " ".join(model_bench.node_columns(""))
    np.savetxt(path, rows, header=header, comments="")


def test_staircase_levels_are_read_settled(tmp_path):
    from measure import model_bench
    settled = [-1.7e-3, -10e-3, -50e-3, -0.25, -0.87, -0.95]
    drives = [0.010, 0.025, 0.057, 0.128, 0.288, 0.576]
    write_levels(tmp_path / "staircase.txt", settled, drives)
    levels = model_bench.read_levels(tmp_path / "staircase.txt", "", 3.3e9, model_bench.level_ends())
    assert [level.difference for level in levels] == pytest.approx(settled, rel=2e-3)
    assert [level.drive for level in levels] == pytest.approx(drives, rel=1e-3)


def test_staircase_refuses_a_missing_or_garbled_file(tmp_path):
    from measure import model_bench
    with pytest.raises(MeasureError, match="not found"):
        model_bench.read_levels(tmp_path / "staircase.txt", "", 3.3e9, model_bench.level_ends())
    (tmp_path / "staircase.txt").write_text("time v(xbody.a) v(xbody.b)\n0 1.3 1.3\n1e-9 1.3 nan\n")
    with pytest.raises(MeasureError):
        model_bench.read_levels(tmp_path / "staircase.txt", "", 3.3e9, model_bench.level_ends())


def test_staircase_envelope_steps_by_power():
    from measure import model_bench
    text, stop = model_bench.staircase_envelope()
    values = [float(word) for word in text.split()[1::2]]
    assert values[:2] == [0.0, 0.0]
    assert values[2] == pytest.approx(emf_amplitude(model_bench.LEVELS_DBM[0]) / emf_amplitude(0))
    assert values[-1] == pytest.approx(emf_amplitude(model_bench.LEVELS_DBM[-1]) / emf_amplitude(0))
    assert stop == pytest.approx(model_bench.BASE_TIME + len(model_bench.LEVELS_DBM) * model_bench.LEVEL_TIME)
