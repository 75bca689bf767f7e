import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_times  # noqa: E402


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    for name, stamp in ((f"{log}.cmd", start), (log, end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (stamp, stamp))


# KNOWN ANSWER
def test_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "settle" / "tt", 1000, 1420)
    make_run(tmp_path / "spec" / "settle" / "slow", 1000, 1060)
    make_run(tmp_path / "spec" / "idd" / "tt", 2000, 2030)
    assert bench_times.bench_times(tmp_path) == {"idd": (1, 30), "settle": (2, 480)}


def test_command_bench_logs(tmp_path):
    make_run(tmp_path / "spec" / "trim" / "tt_sample_1", 1000, 1090, log="command.log")
    make_run(tmp_path / "spec" / "trim" / "tt_sample_2", 1000, 1030, log="command.log")
    assert bench_times.bench_times(tmp_path) == {"trim": (2, 120)}


def test_table_gives_minutes(tmp_path):
    make_run(tmp_path / "fraquil" / "spec" / "settle" / "tt", 1000, 1600)
    text = bench_times.table([tmp_path / "fraquil"])
    assert "| fraquil | settle | 1 | 10.0 |" in text
    assert text.splitlines()[-1] == "| all | | | 10.0 |"


# MISSING OR GARBLED INPUT
def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path / "spec" / "settle" / "tt", 1600, 1000)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "spec" / "settle" / "tt", 1000, 1060)
    (tmp_path / "spec" / "settle" / "tt" / "run.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "settle").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)
