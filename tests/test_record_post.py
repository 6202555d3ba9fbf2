import math

import numpy as np
import pytest

from measure import MeasureError
from measure.record_post import loss_db, main, resonance_for_loss

TAU = 0.3e-6


def write(path, t, columns):
    names = ["time", *columns]
    rows = [" " + " ".join(f"{name:<20}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.column_stack([t, *columns.values()])]
    path.write_text("\n".join(rows) + "\n")


def steps_run(folder):
    t = np.linspace(0, 20e-6, 20001)
    out = np.full_like(t, 0.41)
    kicks = [(5e-6, 3e-3, 0.5e-3), (12e-6, -2e-3, -0.5e-3)]
    for event, kick, shift in kicks:
        after = t > event
        out[after] += shift + kick * np.exp(-(t[after] - event) / TAU)
    write(folder / "tran.txt", t, {"v(out)": out, "v(vref)": np.full_like(t, 0.4)})


def test_supply_steps_prints_peak_and_settled(tmp_path, monkeypatch, capsys):
    steps_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["supply_steps", "--event", "up=5e-6", "--event", "down=12e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["up_peak_mv"]) == pytest.approx(3.5, rel=5e-3)
    assert float(printed["up_settled_mv"]) == pytest.approx(0.5, abs=0.01)
    # the second step is taken against the level just before it, the first one's shift included
    assert float(printed["down_peak_mv"]) == pytest.approx(-2.5, rel=5e-3)
    assert float(printed["down_settled_mv"]) == pytest.approx(-0.5, abs=0.01)


def test_power_up_prints_settling(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 60e-6, 6001)
    write(tmp_path / "tran.txt", t, {"v(a)": 1.3 - 0.5 * np.exp(-t / 3e-6), "v(out)": np.full_like(t, 0.4), "v(vref)": np.full_like(t, 0.4)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["power_up", "--signal", "a=v(a)", "--signal", "out_vref=v(out)-v(vref)"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["a_settle_us"]) == pytest.approx(3 * math.log(500), rel=2e-3)
    assert float(printed["out_vref_settle_us"]) == 0


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["supply_steps", "--event", "up=5e-6"]) == 1
    (tmp_path / "tran.txt").write_text(" time v(out) v(vref)\n 0 0.4\n")
    assert main(["supply_steps", "--event", "up=5e-6"]) == 1


def test_no_event_fails(tmp_path, monkeypatch):
    steps_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["supply_steps"]) == 1


def test_loss_sign_and_square_law():
    assert loss_db(0.5, 1.0) == pytest.approx(20 * math.log10(2))
    assert loss_db(2.0, 1.0) == pytest.approx(-20 * math.log10(2))


def test_resonance_interpolates_in_log_frequency():
    resonances = [40e9, 20e9, 10e9]
    losses = [0.0, 0.5, 1.5]
    expected = math.exp(math.log(20e9) + 0.5 * (math.log(10e9) - math.log(20e9)))
    assert resonance_for_loss(resonances, losses) == pytest.approx(expected)
    # the same sweep in the other order
    assert resonance_for_loss(resonances[::-1], losses[::-1]) == pytest.approx(expected)


def test_resonance_not_reached_and_already_lost():
    assert resonance_for_loss([40e9, 20e9], [-0.2, -0.5]) is None
    with pytest.raises(MeasureError):
        resonance_for_loss([40e9, 20e9], [1.2, 2.0])
    with pytest.raises(MeasureError):
        resonance_for_loss([40e9], [0.0])


def sweep_file(folder, rows):
    lines = ["srf c1 c2 drive_2p7 drive_3p3 drive_3p9"] + [" ".join(f"{value:g}" for value in row) for row in rows]
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")


def test_balun_srf_needs_the_worst_carrier(tmp_path, monkeypatch, capsys):
    # 3.9 GHz loses 1 dB half way (in log) between 20 and 10 GHz, 3.3 GHz five sixths of the way
    drop = 10 ** (-1.2 / 20)
    sweep_file(tmp_path, [(10e9, 0, 0, 1.0, drop, 10 ** (-2 / 20)), (20e9, 0, 0, 1.0, 1.0, 1.0), (1e30, 0, 0, 1.0, 1.0, 1.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["balun_srf"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["srf_1db_ghz_3p9"]) == pytest.approx(math.sqrt(200), rel=1e-5)
    assert float(printed["srf_1db_ghz_3p3"]) == pytest.approx(20 * 0.5 ** (1 / 1.2), rel=1e-5)
    assert "srf_1db_ghz_2p7" not in printed
    assert float(printed["srf_needed_ghz"]) == pytest.approx(math.sqrt(200), rel=1e-5)


def test_balun_srf_refuses_a_sweep_without_its_reference_or_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["balun_srf"]) == 1
    sweep_file(tmp_path, [(10e9, 0, 0, 1.0, 0.5, 0.5), (20e9, 0, 0, 1.0, 1.0, 1.0), (30e9, 0, 0, 1.0, 1.0, 1.0)])
    assert main(["balun_srf"]) == 1


def test_balun_srf_fails_where_no_carrier_loses_enough(tmp_path, monkeypatch):
    sweep_file(tmp_path, [(10e9, 0, 0, 1.0, 0.99, 0.99), (20e9, 0, 0, 1.0, 1.0, 1.0), (1e30, 0, 0, 1.0, 1.0, 1.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["balun_srf"]) == 1
