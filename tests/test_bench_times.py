import importlib.util
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_times", Path(__file__).parents[1] / "doc" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def write_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("post.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_runs_summed_per_bench(tmp_path):
    write_run(tmp_path / "ac" / "tt", 1000, 1010)
    write_run(tmp_path / "detector" / "tt", 1000, 1150)
    write_run(tmp_path / "detector" / "ss_hot_sample_1", 2000, 2090)
    times = bench_times.bench_times(tmp_path)
    assert times["ac"] == (1, 10, 10)
    assert times["detector"] == (2, 240, 150)
    text = bench_times.table(times)
    assert text.index("| detector |") < text.index("| ac |")


def test_longest_run_in_either_order(tmp_path):
    write_run(tmp_path / "noise" / "a", 0, 30)
    write_run(tmp_path / "noise" / "b", 0, 70)
    write_run(tmp_path / "twotone" / "a", 0, 70)
    write_run(tmp_path / "twotone" / "b", 0, 30)
    times = bench_times.bench_times(tmp_path)
    assert times["noise"][2] == times["twotone"][2] == 70


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "absent")
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    assert bench_times.main([str(tmp_path / "absent")]) == 1
