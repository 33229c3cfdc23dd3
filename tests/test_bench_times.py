import pytest

import bench_times


def test_run_seconds_adds_runs_separated_by_reset():
    log = "x\nTotal analysis time (seconds) = 1.5\nreset\nTotal analysis time (seconds) = 2.25\n"
    assert bench_times.run_seconds(log) == pytest.approx(3.75)


def test_run_seconds_without_a_time_fails():
    with pytest.raises(ValueError):
        bench_times.run_seconds("No. of Data Rows : 1\n")


def test_bench_seconds_groups_runs(tmp_path):
    for bench, corner, seconds in [("gain", "tt", 1.0), ("gain", "ss_cold", 2.0), ("wake", "tt", 5.0)]:
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert bench_times.bench_seconds(str(tmp_path)) == {"gain": (2, 3.0), "wake": (1, 5.0)}
