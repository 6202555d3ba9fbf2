import pytest

from measure import MeasureError
from measure.model_plot import read_columns, read_train, read_transistor_points


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("fin_hz,step_v,sensitivity_dbm\n2.7e9,0.06,-47.5\n3.3e9,0.08,-52.0\n")
    columns = read_columns(path, ("sensitivity_dbm", "fin_hz"))
    assert list(columns["fin_hz"]) == [2.7e9, 3.3e9]
    assert list(columns["sensitivity_dbm"]) == [-47.5, -52.0]


def test_missing_or_garbled_columns_fail(tmp_path):
    path = tmp_path / "sweep.csv"
    with pytest.raises(MeasureError, match="no such file"):
        read_columns(path, ("fin_hz",))
    path.write_text("fin_hz,step_v\n2.7e9,0.06\n3.3e9,0.08\n")
    with pytest.raises(MeasureError, match="no column sensitivity_dbm"):
        read_columns(path, ("fin_hz", "sensitivity_dbm"))
    path.write_text("fin_hz,step_v\n2.7e9,0.06\n3.3e9,nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_columns(path, ("step_v",))
    path.write_text("fin_hz,step_v\n2.7e9,0.06\n3.3e9\n")
    with pytest.raises(MeasureError, match="fields"):
        read_columns(path, ("step_v",))


def test_transistor_points_name_their_run(tmp_path):
    run, points = read_transistor_points("records/ci_sensitivity.toml")
    assert "c561bc2" in run
    assert sorted(points) == ["ff_hot", "ss_cold", "tt"]
    assert (2.7, -45.85) in points["ff_hot"]
    path = tmp_path / "points.toml"
    path.write_text('[[point]]\ncorner = "tt"\nfin_ghz = 3.3\nsensitivity_dbm = -52\n')
    with pytest.raises(MeasureError, match="needs a run"):
        read_transistor_points(path)
    path.write_text('run = "x"\n[[point]]\ncorner = "tt"\nfin_ghz = 3.3\n')
    with pytest.raises(MeasureError, match="needs corner"):
        read_transistor_points(path)


def test_train_needs_its_threshold(tmp_path):
    path = tmp_path / "train.json"
    path.write_text('{"lead_s": 4e-6, "bit_s": 4e-6, "threshold_v": 0.03}')
    assert read_train(path)["threshold_v"] == 0.03
    path.write_text('{"lead_s": 4e-6, "bit_s": 4e-6}')
    with pytest.raises(MeasureError, match="threshold_v"):
        read_train(path)
