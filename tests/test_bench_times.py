import os

import pytest

from meas import bench_times


def make_run(root, bench, case, seconds, start=1_000_000.0, kind="run"):
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    for name, stamp in ((f"{kind}.log.cmd", start), (f"{kind}.log", start + seconds)):
        path = folder / name
        path.write_text("")
        os.utime(path, (stamp, stamp))
    return folder


def test_bench_times_sum_and_longest(tmp_path, capsys):
    make_run(tmp_path, "loop150", "tt", 300)
    make_run(tmp_path, "loop150", "slow", 500)
    make_run(tmp_path, "bias", "tt", 2, kind="command")
    make_run(tmp_path, "setpoint", "tt_sample_1", 100)
    make_run(tmp_path, "setpoint", "tt_sample_2", 120)
    assert bench_times.bench_times(tmp_path) == [("loop150", 2, 800, 500), ("setpoint", 2, 220, 120),
                                                 ("bias", 1, 2, 2)]
    assert bench_times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| loop150 | 2 | 800 | 500 |"
    assert lines[-1] == "| all | 5 | 1,022 | 500 |"


def test_bench_times_run_without_log_fails(tmp_path, capsys):
    folder = make_run(tmp_path, "loop150", "tt", 300)
    (folder / "run.log").unlink()
    assert bench_times.main([str(tmp_path)]) == 1
    assert "run.log: no such file" in capsys.readouterr().err


def test_bench_times_empty_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no bench folders" in capsys.readouterr().err
