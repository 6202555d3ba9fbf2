import os

import pytest

from measure import MeasureError
from measure.walltime import bench_times, main


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    for name, stamp in (("run.log.cmd", start), ("run.log", start + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def make_command_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("command.log.cmd", start), ("command.log", start + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_totals_and_longest(tmp_path):
    make_run(tmp_path / "step" / "tt", 1000, 30)
    make_run(tmp_path / "step" / "ss_cold", 1000, 90)
    make_run(tmp_path / "loop" / "tt", 2000, 5)
    times = bench_times(tmp_path)
    assert times["step"] == (2, 120, 90)
    assert times["loop"] == (1, 5, 5)


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path / "ook" / "a", 1000, 200)
    make_run(tmp_path / "ook" / "b", 1000, 50)
    make_run(tmp_path / "burst" / "a", 1000, 50)
    make_run(tmp_path / "burst" / "b", 1000, 200)
    times = bench_times(tmp_path)
    assert times["ook"][2] == 200 and times["burst"][2] == 200


@pytest.mark.parametrize("missing", ["run.log", "run.log.cmd"])
def test_missing_file_fails(tmp_path, missing):
    make_run(tmp_path / "step" / "tt", 1000, 30)
    (tmp_path / "step" / "tt" / missing).unlink()
    with pytest.raises(MeasureError, match=missing):
        bench_times(tmp_path)


def test_reversed_stamps_fail(tmp_path):
    make_run(tmp_path / "step" / "tt", 1000, -5)
    with pytest.raises(MeasureError, match="older"):
        bench_times(tmp_path)


def test_fault_runs_count_under_their_bench(tmp_path, capsys):
    make_run(tmp_path / "spec" / "tail_injection" / "tt", 1000, 100)
    make_run(tmp_path / "faults" / "wrong_tails" / "run" / "spec" / "tail_injection" / "tt", 3000, 40)
    for name, stamp in (("run.log.cmd", 2990), ("run.log", 3060)):
        path = tmp_path / "faults" / "wrong_tails" / name
        path.write_text("signoff run of the fault\n")
        os.utime(path, (stamp, stamp))
    make_run(tmp_path / "spec" / "loop" / "tt", 1000, 5)
    times = bench_times(tmp_path)
    assert times["tail_injection"] == (2, 140, 100)
    assert "wrong_tails" not in times
    assert main([str(tmp_path)]) == 0
    assert "ngspice run time in all: 145 s" in capsys.readouterr().out


def test_empty_folders_fail(tmp_path, capsys):
    (tmp_path / "step").mkdir()
    assert main([str(tmp_path)]) == 1
    assert main([str(tmp_path / "absent")]) == 1
    assert main([]) == 1


def test_command_bench_counts(tmp_path):
    make_command_run(tmp_path / "spec" / "model" / "tt", 1000, 500)
    make_command_run(tmp_path / "spec" / "model" / "ff_hot", 1000, 300)
    make_run(tmp_path / "spec" / "loop" / "tt", 1000, 5)
    times = bench_times(tmp_path)
    assert times["model"] == (2, 800, 500)
    assert times["loop"] == (1, 5, 5)


def test_command_bench_without_log_fails(tmp_path):
    make_command_run(tmp_path / "spec" / "model" / "tt", 1000, 500)
    (tmp_path / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(MeasureError, match="command.log"):
        bench_times(tmp_path)
