import math

import numpy as np
import pytest

from measure.record_post import main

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
