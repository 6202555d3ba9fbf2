import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.budget import (Matching, device_noise, drive_error_db, group_power, matching, read_groups, term_power,
                            waterfall)
from measure.sensitivity import sensitivity_dbm

CASES = Path(__file__).resolve().parent / "cases"
DEVICES = (CASES / "budget_devices.txt").read_text()
GROUPS = read_groups(CASES / "budget_groups.toml")


# DEVICE NOISE
def test_device_totals_only():
    devices, total = device_noise(DEVICES)
    assert total == pytest.approx(5e-4)
    assert devices == pytest.approx({
        "m.xdut.xbody.xcore.xma1.msky130_fd_pr__nfet_01v8": 3e-4,
        "m.xdut.xbody.xcore.xmc1.msky130_fd_pr__nfet_01v8": 3e-4,
        "m.xdut.xbody.xamp.xm1.msky130_fd_pr__nfet_01v8": 2e-4,
        "r.xdut.xbody.xnetwork.xr1a.rbody": 1e-4,
        "r.xdut.xbody.xnetwork.xr1a.rhead": 0.0,
        "rsource": 1e-4,
    })


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not a number"):
        device_noise(DEVICES.replace("= 2.000000e-04\nonoise_total_r", "= 2.0e-04x\nonoise_total_r"))
    with pytest.raises(MeasureError, match="NAME = VALUE"):
        device_noise(DEVICES + "onoise_total.m.x9 2e-4\n")


def test_missing_total_or_devices_fails():
    with pytest.raises(MeasureError, match="no onoise_total"):
        device_noise("\n".join(line for line in DEVICES.splitlines() if not line.startswith("onoise_total =")))
    with pytest.raises(MeasureError, match="no device noise"):
        device_noise("onoise_total = 1e-4\n")
    with pytest.raises(MeasureError, match="no onoise_total"):
        device_noise("")


def test_not_finite_noise_fails():
    with pytest.raises(MeasureError, match="is not a noise"):
        device_noise(DEVICES + "onoise_total.m.xdut.x9.mnfet = nan\n")


# GROUPS
def test_first_group_takes_a_device():
    devices, _ = device_noise(DEVICES)
    power = group_power(devices, GROUPS)
    assert power == pytest.approx({"main pairs": 9e-8, "replica pairs": 9e-8, "amplifier": 5e-8, "bench": 1e-8})
    assert "whole core" not in power
    assert term_power(power, GROUPS) == pytest.approx({"rectifier": 9e-8, "replica": 9e-8, "amplifier": 5e-8, "source": 1e-8})


def test_device_in_no_group_fails():
    devices, _ = device_noise(DEVICES + "onoise_total.m.xdut.xbody.xbias.xmn0.mnfet = 1e-5\n")
    with pytest.raises(MeasureError, match="1 devices in no group"):
        group_power(devices, GROUPS)


def test_unknown_term_fails(tmp_path):
    path = tmp_path / "groups.toml"
    path.write_text('[[group]]\nname = "x"\nterm = "lna"\ndevices = ["*"]\n')
    with pytest.raises(MeasureError, match="not one of"):
        read_groups(path)
    with pytest.raises(MeasureError, match="no such group file"):
        read_groups(tmp_path / "missing.toml")


# MATCHING
def balance(load_ohms=50.0, inductor_share=0.5, feed_share=0.0, emf=-1.0):
    """Complex amplitudes of a source of EMF emf into a real load, a share of whose power the resistors take."""
    current = emf / (50.0 + load_ohms)
    voltage = current * load_ohms
    into = 0.5 * abs(voltage * current)
    inductor_current = 1e-3 + 1e-3j
    inductor_drop = inductor_current * (inductor_share * into) / (0.5 * abs(inductor_current) ** 2) / 2
    feed_current = 1e-6 - 2e-6j
    feed_drop = feed_current * (feed_share * into) / (0.5 * abs(feed_current) ** 2) / 2
    return {
        "into_rfin": voltage, "into_current": current,
        "l1_drop": inductor_drop, "l1_current": inductor_current, "l2_drop": inductor_drop, "l2_current": inductor_current,
        "feed_p": feed_drop, "feed_p_current": feed_current, "feed_n": feed_drop, "feed_n_current": feed_current,
    }


def test_matched_load_half_lost_in_inductors():
    result = matching(balance())
    assert result.mismatch_db == pytest.approx(0.0, abs=1e-9)
    assert result.inductor_db == pytest.approx(10 * math.log10(2))
    assert result.feed_db == pytest.approx(0.0, abs=1e-12)
    assert result.total_db == pytest.approx(10 * math.log10(2))


def test_mismatch_of_a_150_ohm_load():
    # |S11| = 0.5, so 1 - 0.25 of the available power enters
    result = matching(balance(load_ohms=150.0, inductor_share=0.0, feed_share=0.25))
    assert result.mismatch_db == pytest.approx(-10 * math.log10(0.75))
    assert result.inductor_db == pytest.approx(0.0, abs=1e-12)
    assert result.feed_db == pytest.approx(-10 * math.log10(0.75))


def test_reversed_current_fails():
    table = balance()
    table["into_current"] = -table["into_current"]
    with pytest.raises(MeasureError, match="into rfin"):
        matching(table)
    table = balance()
    table["l1_current"] = -table["l1_current"]
    with pytest.raises(MeasureError, match="a resistor cannot"):
        matching(table)


def test_losses_that_take_everything_fail():
    with pytest.raises(MeasureError, match="take all"):
        matching(balance(inductor_share=0.5, feed_share=0.5))


# WATERFALL
LOSSLESS = Matching(available=1.0, into_rfin=1.0, inductors=0.0, feed=0.0)


def test_waterfall_adds_up_to_the_sensitivity():
    terms = {"rectifier": 4e-6, "replica": 4e-6, "amplifier": 8e-6}
    result = waterfall(-42.0, 10e-3, 4e-3, terms, Matching(1.0, 0.5, 0.25, 0.0))
    steps = dict(result.steps)
    assert steps["mismatch"] == pytest.approx(10 * math.log10(2))
    assert steps["inductor"] == pytest.approx(10 * math.log10(2))
    assert steps["replica_noise"] == pytest.approx(5 * math.log10(2))
    assert steps["amplifier_noise"] == pytest.approx(5 * math.log10(2))
    assert result.sensitivity == pytest.approx(sensitivity_dbm(-42.0, 10e-3, 4e-3))
    assert result.ideal == pytest.approx(sensitivity_dbm(-42.0, 10e-3, 2e-3) - 20 * math.log10(2))
    assert result.closure == pytest.approx(0.0, abs=1e-9)


def test_waterfall_order_is_fixed_whatever_the_input_order():
    small, large = {"replica": 1e-6}, {"amplifier": 3e-6}
    first = waterfall(-42.0, 1e-2, 2.236e-3, {"rectifier": 1e-6, **small, **large}, LOSSLESS)
    second = waterfall(-42.0, 1e-2, 2.236e-3, {**large, **small, "rectifier": 1e-6}, LOSSLESS)
    assert first.steps == second.steps
    assert dict(first.steps)["replica_noise"] == pytest.approx(5 * math.log10(2))
    assert dict(first.steps)["amplifier_noise"] == pytest.approx(5 * math.log10(5 / 2))


def test_missing_device_shows_in_the_closure():
    terms = {"rectifier": 1e-6, "amplifier": 1e-6}
    result = waterfall(-42.0, 1e-2, 2e-3, terms, LOSSLESS)
    assert result.closure == pytest.approx(5 * math.log10(2 / 4))


def test_extracted_core_is_the_ideal_noise():
    result = waterfall(-42.0, 1e-2, 1e-3, {"core": 1e-6}, LOSSLESS)
    assert result.ideal == pytest.approx(result.sensitivity)
    assert [label for label, _ in result.steps] == ["mismatch", "inductor", "feed"]


def test_waterfall_without_ideal_noise_fails():
    with pytest.raises(MeasureError, match="no noise of its own"):
        waterfall(-42.0, 1e-2, 1e-3, {"amplifier": 1e-6}, LOSSLESS)
    with pytest.raises(MeasureError, match="unknown term"):
        waterfall(-42.0, 1e-2, 1e-3, {"rectifier": 1e-6, "lna": 1e-6}, LOSSLESS)


def test_drive_error_sign_and_size():
    assert drive_error_db(0.01, 0.02) == pytest.approx(20 * math.log10(2))
    assert drive_error_db(0.02, 0.01) == pytest.approx(-20 * math.log10(2))
    with pytest.raises(MeasureError):
        drive_error_db(0.0, 0.01)
