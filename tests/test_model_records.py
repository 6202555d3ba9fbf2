import json
import math

import pytest

from measure import MeasureError
from measure.model_records import main, model_card, model_parameter_names, read_levels, read_parameters

CASE = "tests/cases/model_parameters_readme.json"


# Knee and swing far above any level of the records, so that the model's compression, whatever
# its form, moves these figures by under 1e-5.
LINEAR = {"conv_knee": 100.0, "out_swing": 1e4}


def linear_case(folder):
    values = json.loads(open(CASE).read())
    values.update(LINEAR)
    path = folder / "linear.json"
    path.write_text(json.dumps(values))
    return str(path), read_parameters(path)


def expected_envelope(parameters, pin_dbm, fin):
    """out - vref, settled, of a square-law detector with the model's drive, for a 50 ohm source of pin_dbm."""
    p = parameters
    emf = math.sqrt(0.4 * 10 ** (pin_dbm / 10))
    detuning = fin / p["drive_f0"] - p["drive_f0"] / fin
    drive = p["drive_cal"] * p["drive_peak"] * emf / math.sqrt(1 + (p["drive_q"] * detuning) ** 2)
    return p["offset"] + p["chain_gain"] * p["conv_gain"] * drive ** 2


def white_and_flicker_rms(parameters):
    """rms of white and 1/f noise behind the model's single pole, from 1 kHz to 1 MHz."""
    corner = 1 / (2 * math.pi * parameters["tau"])
    white = parameters["noise_white"] * corner * (math.atan(1e6 / corner) - math.atan(1e3 / corner))
    flicker = parameters["noise_flicker"] * 0.5 * math.log((1e12 / (1 + (1e6 / corner) ** 2)) / (1e6 / (1 + (1e3 / corner) ** 2)))
    return math.sqrt(white + flicker)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines() if " = " in line)}


def run(record, folder, case, monkeypatch, capsys, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main([record, "--parameters", case, *extra])
    text = capsys.readouterr()
    assert status == 0, text.err
    assert f"test input {case}" in text.out
    return figures(text.out)


def test_parameter_names_come_from_the_model_source(tmp_path):
    names = model_parameter_names()
    assert names[0] == "fin" and "noise_flicker" in names and "tau" in names
    path = tmp_path / "empty.va"
    path.write_text("module empty(a);\nendmodule\n")
    with pytest.raises(MeasureError, match="declares no parameter"):
        model_parameter_names(path)


def test_parameters_are_read_and_checked(tmp_path):
    parameters = read_parameters(CASE)
    assert set(parameters) == set(model_parameter_names())
    values = json.loads(open(CASE).read())
    del values["tau"]
    (tmp_path / "short.json").write_text(json.dumps(values))
    with pytest.raises(MeasureError, match="no parameter tau"):
        read_parameters(tmp_path / "short.json")
    values["tau"] = "0.6u"
    (tmp_path / "text.json").write_text(json.dumps(values))
    with pytest.raises(MeasureError, match="not a finite number"):
        read_parameters(tmp_path / "text.json")
    (tmp_path / "garbled.json").write_text("{\"tau\": 6e-7,")
    with pytest.raises(MeasureError):
        read_parameters(tmp_path / "garbled.json")
    with pytest.raises(MeasureError, match="no parameter file"):
        read_parameters(tmp_path / "absent.json")


def test_model_card_takes_the_record_carrier():
    card = model_card(read_parameters(CASE), 2.7e9)
    assert card[0] == ".model detector envelope_detector_model"
    assert "+ fin=2700000000" in card
    assert len(card) == len(model_parameter_names()) + 1


def test_levels_need_the_whole_sweep(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" v-sweep v(out) v(vref)\n 0 0.41 0.4\n 0.5 0.42 0.4\n")
    with pytest.raises(MeasureError, match="not 0, 0.5 and 1"):
        read_levels(path)
    path.write_text(" v-sweep v(out) v(vref)\n 0 0.41 0.4\n 0.5 0.42 0.4\n 1 0.45 0.4\n")
    assert read_levels(path) == pytest.approx((0.01, 0.05))


def test_transfer_follows_the_model_equations(tmp_path, monkeypatch, capsys):
    case, parameters = linear_case(tmp_path)
    result = run("transfer", tmp_path, case, monkeypatch, capsys)
    assert result["offset_mv"] == pytest.approx(parameters["offset"] * 1e3, abs=1e-6)
    for power in (-60, -42, -35, -15):
        assert result[f"out_vref_{abs(power)}dbm_mv"] == pytest.approx(expected_envelope(parameters, power, 3.3e9) * 1e3, rel=1e-4)
    assert result["step_35dbm_mv"] == pytest.approx(result["out_vref_35dbm_mv"] - result["offset_mv"], rel=1e-9)
    assert result["foldback_mv"] == 0


def test_sensitivity_follows_the_model_equations(tmp_path, monkeypatch, capsys):
    case, parameters = linear_case(tmp_path)
    result = run("sensitivity", tmp_path, case, monkeypatch, capsys, "--start", "2.7e9", "--stop", "3.9e9", "--step", "0.6e9")
    rms = white_and_flicker_rms(parameters)
    for fin in (2.7e9, 3.3e9, 3.9e9):
        step = expected_envelope(parameters, -42, fin) - parameters["offset"]
        expected = -42 + 10 * math.log10(math.sqrt(10) * rms / step)
        assert result[f"sensitivity_dbm_{fin / 1e9:.1f}".replace(".", "p") + "g"] == pytest.approx(expected, abs=0.01)
    assert result["band_worst_dbm"] == max(result[name] for name in ("sensitivity_dbm_2p7g", "sensitivity_dbm_3p3g", "sensitivity_dbm_3p9g"))


def test_fit_is_needed_outside_tests(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert main(["transfer", "--parameters", CASE]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_ook_train_levels_threshold_and_noise(tmp_path, monkeypatch, capsys):
    case, parameters = linear_case(tmp_path)
    result = run("ook", tmp_path, case, monkeypatch, capsys, "--fin", "3.9e9", "--noise-step", "2e-7")
    high = expected_envelope(parameters, -42, 3.9e9)
    assert result["bits"] == 1000
    assert result["low_mv"] == pytest.approx(parameters["offset"] * 1e3, abs=1e-6)
    assert result["high_mv"] == pytest.approx(high * 1e3, rel=1e-4)
    assert result["threshold_mv"] == pytest.approx((parameters["offset"] + high) / 2 * 1e3, rel=1e-4)
    assert result["noise_uv"] == pytest.approx(white_and_flicker_rms(parameters) * 1e6, rel=1e-3)
    assert result["noise_source_uv"] == pytest.approx(result["noise_uv"], rel=2e-2)
    assert abs(result["noise_shape_db"]) < 0.05
    assert result["missed_bits_noiseless"] == 0
    assert result["snr_db"] == pytest.approx(20 * math.log10((high - parameters["offset"]) / white_and_flicker_rms(parameters)), abs=0.01)


def test_ook_record_too_short_for_the_noise_band_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ook", "--parameters", CASE, "--fin", "3.9e9", "--bits", "100"]) == 1
    assert "too short" in capsys.readouterr().err
