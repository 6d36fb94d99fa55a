import os

import pytest

from kilonotch.benchtime import bench_table, run_seconds


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    cmd, log = folder / "run.log.cmd", folder / "run.log"
    cmd.write_text("ngspice")
    log.write_text("done")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_seconds_and_counts(tmp_path):
    make_run(tmp_path / "long" / "tt", 1000.0, 1300.0)
    make_run(tmp_path / "long" / "ss_hot", 2000.0, 2100.0)
    make_run(tmp_path / "short" / "tt", 500.0, 507.0)
    assert run_seconds(tmp_path / "long" / "tt") == pytest.approx(300.0)
    table = bench_table(tmp_path)
    assert table["long"][0] == 2 and table["long"][1] == pytest.approx(400.0)
    assert table["short"] == (1, pytest.approx(7.0))


def test_run_with_one_file_fails(tmp_path):
    (tmp_path / "b" / "tt").mkdir(parents=True)
    (tmp_path / "b" / "tt" / "run.log").write_text("x")
    with pytest.raises(ValueError):
        bench_table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_table(tmp_path)
