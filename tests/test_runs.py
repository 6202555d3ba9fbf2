import json

import pytest

from measure import MeasureError
from measure.runs import Run, collect, load_results, parse_figures, ran


def test_figures_are_read_from_name_equals_number_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nstep_mv = 290.86\n  noise_uv = 1.5e2\nvsupply#branch  -1e-5\n"
    assert parse_figures(text, "log") == {"step_mv": 290.86, "noise_uv": 150.0}


def test_non_finite_figure_fails():
    with pytest.raises(MeasureError, match="not a finite"):
        parse_figures("step_mv = nan\n", "log")


def test_run_folders_are_collected(tmp_path):
    for name, value in (("tt_fin_2.7g", 1.0), ("tt_fin_3.9g", 2.0)):
        folder = tmp_path / "spec" / "step" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("noise\n")
        (folder / "post.log").write_text(f"step_mv = {value}\n")
    assert collect(tmp_path, "step") == {"tt_fin_2.7g": {"step_mv": 1.0}, "tt_fin_3.9g": {"step_mv": 2.0}}


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run folder"):
        collect(tmp_path, "step")


def test_a_missed_row_is_a_run_that_ran():
    assert ran(0, "step tt: step_mv=290\n")
    assert ran(1, "row offset_sigma, missed on the schematic: 83 mV (at most 60)\n")


def test_errors_fail_whatever_the_exit_status():
    assert not ran(0, "headroom tt: ngspice: Error: no such device\n")
    assert not ran(1, "offset_budget tt: the command of bench offset_budget exited with 1: ...\n")
    assert not ran(2, "SIGNOFF ERROR\n")
    assert not ran(1, "something went wrong\n")


def test_command_line_of_a_run():
    run = Run("a", "offset", "tt", {"fin": "3.3g"}, samples=50, seed=2)
    assert run.command("out") == ["signoff", "sim", "records/records.toml", "offset", "--corner", "tt", "-j", "1", "--out", "out",
                                  "--at", "fin=3.3g", "--samples", "50", "--seed", "2"]
    assert "--schematic" in Run("b", "offset_budget", "tt", schematic=True).command("out")


def test_results_file(tmp_path):
    path = tmp_path / "results.json"
    with pytest.raises(MeasureError, match="no results"):
        load_results(path)
    path.write_text("{not json")
    with pytest.raises(MeasureError, match="not readable"):
        load_results(path)
    path.write_text(json.dumps([{"name": "a", "status": "ok"}]))
    assert load_results(path) == {"a": {"name": "a", "status": "ok"}}
