import json
import math

import pytest

from measure import MeasureError
from measure.model_records import PARAMETERS, main, model_card, read_levels, read_parameters

CASE = "tests/cases/model_parameters_readme.json"


def expected_envelope(parameters, pin_dbm, fin):
    """out - vref of the model's equations, settled, for a 50 ohm source of pin_dbm."""
    p = dict(parameters, fin=fin)
    emf = math.sqrt(0.4 * 10 ** (pin_dbm / 10))
    detuning = p["fin"] / p["drive_f0"] - p["drive_f0"] / p["fin"]
    drive = p["drive_cal"] * p["drive_peak"] * emf / math.sqrt(1 + (p["drive_q"] * detuning) ** 2)
    rectified = p["conv_gain"] * drive ** 2 / math.sqrt(1 + (drive / p["conv_knee"]) ** 2)
    return p["offset"] + p["out_swing"] * math.tanh(p["chain_gain"] * rectified / p["out_swing"])


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines() if " = " in line)}


def run(record, folder, monkeypatch, capsys, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main([record, "--parameters", CASE, *extra])
    text = capsys.readouterr()
    assert status == 0, text.err
    assert f"test input {CASE}" in text.out
    return figures(text.out)


def test_parameters_are_read_and_checked(tmp_path):
    parameters = read_parameters(CASE)
    assert set(parameters) == set(PARAMETERS)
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
    assert len(card) == len(PARAMETERS) + 1


def test_levels_need_the_whole_sweep(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" v-sweep v(out) v(vref)\n 0 0.41 0.4\n 0.5 0.42 0.4\n")
    with pytest.raises(MeasureError, match="not 0, 0.5 and 1"):
        read_levels(path)
    path.write_text(" v-sweep v(out) v(vref)\n 0 0.41 0.4\n 0.5 0.42 0.4\n 1 0.45 0.4\n")
    assert read_levels(path) == pytest.approx((0.01, 0.05))


def test_transfer_follows_the_model_equations(tmp_path, monkeypatch, capsys):
    parameters = read_parameters(CASE)
    result = run("transfer", tmp_path, monkeypatch, capsys)
    assert result["offset_mv"] == pytest.approx(parameters["offset"] * 1e3, abs=1e-6)
    for power in (-60, -42, -35, -15):
        assert result[f"out_vref_{abs(power)}dbm_mv"] == pytest.approx(expected_envelope(parameters, power, 3.3e9) * 1e3, rel=1e-4)
    assert result["step_35dbm_mv"] == pytest.approx(result["out_vref_35dbm_mv"] - result["offset_mv"], rel=1e-9)
    assert result["foldback_mv"] == 0


def test_sensitivity_follows_the_model_equations(tmp_path, monkeypatch, capsys):
    parameters = read_parameters(CASE)
    result = run("sensitivity", tmp_path, monkeypatch, capsys, "--start", "2.7e9", "--stop", "3.9e9", "--step", "0.6e9")
    # white and 1/f noise behind the single pole, integrated over 1 kHz to 1 MHz
    corner = 1 / (2 * math.pi * parameters["tau"])
    white = parameters["noise_white"] * corner * (math.atan(1e6 / corner) - math.atan(1e3 / corner))
    flicker = parameters["noise_flicker"] * 0.5 * math.log((1e12 / (1 + (1e6 / corner) ** 2)) / (1e6 / (1 + (1e3 / corner) ** 2)))
    rms = math.sqrt(white + flicker)
    for fin in (2.7e9, 3.3e9, 3.9e9):
        step = expected_envelope(parameters, -42, fin) - parameters["offset"]
        expected = -42 + 10 * math.log10(math.sqrt(10) * rms / step)
        assert result[f"sensitivity_dbm_{fin / 1e9:.1f}".replace(".", "p") + "g"] == pytest.approx(expected, abs=0.01)
    assert result["band_worst_dbm"] == max(result[name] for name in ("sensitivity_dbm_2p7g", "sensitivity_dbm_3p3g", "sensitivity_dbm_3p9g"))


def test_fit_is_needed_outside_tests(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert main(["transfer", "--parameters", CASE]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
