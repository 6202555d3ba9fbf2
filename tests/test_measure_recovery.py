import numpy as np
import pytest

from measure import MeasureError
from measure.recovery import main, recovery, running_mean

END = 4.1e-6
BAND = 7e-3
AVERAGE = 5e-9


def envelope(dips=(-0.030,), baseline=0.02, stop=10e-6, points=20001):
    """out - vref: a burst, a linear fall through each dip after END, and a linear return to the baseline.

    Each dip takes 1 us to reach and 2 us to leave, so the last dip's return crosses
    the band at a time that is known exactly.
    """
    t = np.linspace(0, stop, points)
    level = np.full_like(t, baseline)
    level[(t > 1e-6) & (t <= END)] += 0.5
    knots_t, knots_y = [END], [0.5]
    for dip in dips:
        knots_t += [knots_t[-1] + 1e-6, knots_t[-1] + 3e-6]
        knots_y += [dip, 0.0]
    after = t > END
    level[after] += np.interp(t[after], knots_t, knots_y)
    return t, level


def entry_time(dip, start):
    """Where a return from dip to zero over 2 us, starting at start, enters the band."""
    return start + 2e-6 * (abs(dip) - BAND) / abs(dip) + AVERAGE / 2 - END


def measured(t, level, **kwargs):
    options = dict(burst_end=END, base_width=0.5e-6, band=BAND, average=AVERAGE, hold=0.5e-6)
    options.update(kwargs)
    return recovery(t, level, **options)


def test_known_dip_and_settling():
    t, level = envelope(dips=(-0.030,))
    result = measured(t, level)
    assert result.baseline == pytest.approx(0.02, abs=1e-9)
    assert result.undershoot == pytest.approx(0.030, abs=1e-4)
    assert result.settling == pytest.approx(entry_time(-0.030, END + 1e-6), rel=1e-3)


def test_double_dip_reads_double():
    t, level = envelope(dips=(-0.060,))
    result = measured(t, level)
    assert result.undershoot == pytest.approx(0.060, abs=1e-4)
    assert result.settling == pytest.approx(entry_time(-0.060, END + 1e-6), rel=1e-3)


def test_deeper_dip_found_in_either_order():
    t, level = envelope(dips=(-0.030, -0.020), stop=12e-6, points=24001)
    first = measured(t, level)
    t, level = envelope(dips=(-0.020, -0.030), stop=12e-6, points=24001)
    second = measured(t, level)
    assert first.undershoot == pytest.approx(0.030, abs=1e-4)
    assert second.undershoot == pytest.approx(0.030, abs=1e-4)
    assert first.settling == pytest.approx(entry_time(-0.020, END + 4e-6), rel=1e-3)
    assert second.settling == pytest.approx(entry_time(-0.030, END + 4e-6), rel=1e-3)


def test_overshoot_is_no_undershoot():
    t, level = envelope(dips=(0.030,))
    result = measured(t, level)
    assert result.undershoot == pytest.approx(0.0, abs=1e-9)
    assert result.settling == pytest.approx(entry_time(0.030, END + 1e-6), rel=1e-3)


def test_baseline_is_taken_before_the_burst():
    t, level = envelope(baseline=-0.1)
    result = measured(t, level)
    assert result.baseline == pytest.approx(-0.1, abs=1e-9)
    assert result.undershoot == pytest.approx(0.030, abs=1e-4)


def test_settling_counts_from_the_burst_end():
    t, level = envelope()
    early = measured(t, level, burst_end=END - 1e-6)
    assert early.settling == pytest.approx(entry_time(-0.030, END + 1e-6) + 1e-6, rel=1e-3)


def test_carrier_ripple_is_averaged_out():
    t = np.linspace(0, 10e-6, 400001)
    _, level = envelope(points=t.size)
    ripple = 0.02 * np.sin(2 * np.pi * 2e9 * t)
    result = measured(t, level + ripple)
    assert result.undershoot == pytest.approx(0.030, rel=0.02)


def test_running_mean_of_a_ramp_lags_half_the_window():
    t = np.linspace(0, 1e-6, 1001)
    mean = running_mean(t, t.copy(), 10e-9)
    assert mean[500] == pytest.approx(t[500] - 5e-9, rel=1e-9)


def test_run_ending_outside_the_band_fails():
    t, level = envelope(stop=6e-6, points=12001)
    with pytest.raises(MeasureError, match="end of the run"):
        measured(t, level)


def test_too_little_time_inside_the_band_fails():
    t, level = envelope(stop=6.9e-6, points=13801)
    with pytest.raises(MeasureError, match="less than"):
        measured(t, level)


def test_burst_end_outside_the_data_fails():
    t, level = envelope()
    with pytest.raises(MeasureError, match="window"):
        measured(t, level, burst_end=11e-6)


def write_run(folder, t, out, vref, header="time v(out) v(vref)"):
    lines = [header] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, out, vref)]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    t, level = envelope(points=2001)
    write_run(tmp_path, t, level + 0.4, np.full_like(t, 0.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--burst-end", str(END), "--base-width", "5e-7"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["undershoot_mv"]) == pytest.approx(30.0, rel=1e-2)
    assert float(printed["settling_us"]) == pytest.approx(entry_time(-0.030, END + 1e-6) * 1e6, rel=1e-2)


def test_missing_vref_column_fails(tmp_path, monkeypatch, capsys):
    t, level = envelope(points=2001)
    write_run(tmp_path, t, level, level, header="time v(out) v(a)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--burst-end", str(END), "--base-width", "5e-7"]) == 1
    assert "no column 'v(vref)'" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    t, level = envelope(points=2001)
    write_run(tmp_path, t, level, np.zeros_like(t))
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--burst-end", str(END), "--base-width", "5e-7"]) == 1
    assert "non-numeric" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--burst-end", str(END), "--base-width", "5e-7"]) == 1
    assert "file not found" in capsys.readouterr().err
