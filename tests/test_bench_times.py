import pytest

import bench_times
from test_bench_measures import run_deck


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


def test_command_seconds_reads_each_form():
    log = "flow: 72 s wall, 86.11 s CPU\nreset_rtl CPU time: 0.11 s\nCPU time of the bench: 43.5 s\n"
    assert bench_times.command_seconds(log) == pytest.approx(129.72)


def test_command_without_a_time_fails(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_error_db = 0.028\n")
    with pytest.raises(ValueError):
        bench_times.bench_seconds(str(tmp_path))


def test_sleep_bench_reports_both_runs():
    _, output = run_deck("sleep_known.sp")
    lines = output.splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("Initial Transient Solution")]
    times = [index for index, line in enumerate(lines) if bench_times.ANALYSIS_TIME.match(line)]
    assert len(runs) == 2
    assert len(times) == 2
    assert runs[0] < times[0] < runs[1] < times[1]
    seconds = [float(bench_times.ANALYSIS_TIME.match(lines[index]).group(1)) for index in times]
    assert bench_times.run_seconds(output) == pytest.approx(sum(seconds))


def test_finger_benches_report_their_cpu_time_in_the_form_read():
    from bench_common import cpu_report
    line = cpu_report()
    assert bench_times.command_seconds(line) >= 0.0
    assert line.startswith("CPU time of the bench: ") and line.endswith(" s")
