# ==============================================================================
# test_run_times.py   Known answers for the bench time table
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import run_times  # noqa: E402


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def test_runs_are_timed_from_first_to_last_file(tmp_path):
    touch(tmp_path / "loop" / "a" / "run.sp", 1000)
    touch(tmp_path / "loop" / "a" / "run.log", 1300)
    touch(tmp_path / "loop" / "b" / "run.sp", 2000)
    touch(tmp_path / "loop" / "b" / "inner" / "wave.txt", 2100)
    touch(tmp_path / "swing" / "a" / "run.sp", 50)
    touch(tmp_path / "swing" / "a" / "run.log", 60)
    assert run_times.bench_times(str(tmp_path)) == {"loop": [300, 100], "swing": [10]}


def test_table_puts_the_longest_bench_first_in_either_order(tmp_path):
    for benches in ({"swing": [10.0], "loop": [300.0, 100.0]}, {"loop": [300.0, 100.0], "swing": [10.0]}):
        lines = run_times.table(benches).splitlines()
        assert lines[2] == "| loop | 2 | 200 s | 400 s |"
        assert lines[3] == "| swing | 1 | 10 s | 10 s |"
        assert lines[4] == "| all | 3 | | 410 s |"


def test_a_run_with_one_file_fails(tmp_path):
    touch(tmp_path / "loop" / "a" / "run.sp", 1000)
    with pytest.raises(ValueError):
        run_times.bench_times(str(tmp_path))
    assert run_times.main([str(tmp_path)]) == 1


def test_an_empty_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
    assert run_times.main([str(tmp_path / "missing")]) == 1
