"""The report of the benches that took the most time, on sign-off folders written by the tests."""

import os
from pathlib import Path

import pytest

from lioq import bench_times
from lioq.bench_times import CountsError, TimesError

START = 1_800_000_000.0
CASES = Path(__file__).parent / "cases" / "bench_times"


def counts_log(iterations=100, accepted=40):
    return f"Circuit: * deck\nTotal iterations = {iterations}\nAccepted timepoints = {accepted}\n"


def run_folder(root, bench, run, seconds, first=START, log_text=None):
    """A run folder whose deck was written at first and whose log seconds later."""
    folder = root / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text(counts_log() if log_text is None else log_text)
    os.utime(deck, (first, first))
    os.utime(log, (first + seconds, first + seconds))
    return folder


def test_folder_time_runs_from_the_first_file_to_the_last(tmp_path):
    folder = run_folder(tmp_path, "loop", "tt", 67.0)
    middle = folder / "data.txt"
    middle.write_text("1\n")
    os.utime(middle, (START + 30, START + 30))
    assert bench_times.folder_seconds(folder) == pytest.approx(67.0)


def test_runs_of_a_bench_add_up(tmp_path):
    run_folder(tmp_path / "spec", "loop", "tt_a", 60.0)
    run_folder(tmp_path / "spec", "loop", "tt_b", 75.0, START + 500)
    run_folder(tmp_path / "spec", "wake", "tt", 100.0)
    totals, empty = bench_times.bench_times(tmp_path)
    assert not empty
    assert totals["loop"] == (pytest.approx(135.0), 2, 200, 80)
    assert totals["wake"] == (pytest.approx(100.0), 1, 100, 40)


@pytest.mark.parametrize("first, second", [(300.0, 20.0), (20.0, 300.0)])
def test_largest_bench_comes_first_in_either_order(tmp_path, first, second):
    run_folder(tmp_path / "spec", "alpha", "tt", first)
    run_folder(tmp_path / "spec", "beta", "tt", second)
    lines = bench_times.report(tmp_path)
    names = [line.split()[-1] for line in lines[1:]]
    assert names == (["alpha", "beta"] if first > second else ["beta", "alpha"])
    assert "320 s, 200 Newton iterations and 80 accepted time points in all" in lines[0]


def test_only_the_largest_are_shown(tmp_path):
    for number in range(12):
        run_folder(tmp_path / "spec", f"bench{number:02d}", "tt", 10.0 + number)
    lines = bench_times.report(tmp_path)
    assert len(lines) == 1 + bench_times.SHOWN
    assert lines[1].split()[-1] == "bench11"
    assert "the 10 largest of 12" in lines[0]


def test_fault_reruns_and_builds_are_listed_apart(tmp_path):
    run_folder(tmp_path / "spec", "quiescent", "tt", 12.0)
    fault = tmp_path / "faults" / "pulldown_short"
    run_folder(fault / "run" / "spec", "quiescent", "tt", 14.0)
    command, log = fault / "build.log.cmd", fault / "build.log"
    command.write_text("make cell-extracted CELL=overshoot\n")
    log.write_text("built\n")
    os.utime(command, (START, START))
    os.utime(log, (START + 6, START + 6))
    totals, _ = bench_times.bench_times(tmp_path)
    assert totals["quiescent"][0] == pytest.approx(12.0)
    assert totals["pulldown_short: quiescent"][0] == pytest.approx(14.0)
    assert totals["pulldown_short (build)"][0] == pytest.approx(6.0)


def test_a_folder_without_spec_fails(tmp_path):
    with pytest.raises(TimesError, match="no spec folder"):
        bench_times.bench_times(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1


def test_a_spec_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "loop").mkdir(parents=True)
    with pytest.raises(TimesError, match="no run folder"):
        bench_times.bench_times(tmp_path)


def test_only_empty_run_folders_fail(tmp_path):
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(TimesError, match="no run folder with a file"):
        bench_times.bench_times(tmp_path)


def test_an_empty_run_folder_is_named_and_not_counted(tmp_path):
    run_folder(tmp_path / "spec", "loop", "tt", 50.0)
    (tmp_path / "faults" / "short" / "run" / "spec" / "shutdown" / "tt").mkdir(parents=True)
    lines = bench_times.report(tmp_path)
    assert "50 s, 100 Newton iterations" in lines[0]
    assert lines[-1] == "  not counted: 1 run folders that hold no file, the first faults/short/run/spec/shutdown/tt"


def test_counts_come_from_the_last_report_of_a_log():
    text = (CASES / "loop_point.log").read_text()
    assert bench_times.log_counts(text) == (14494, 1292)


def test_counts_of_the_runs_of_a_bench_add_up(tmp_path):
    run_folder(tmp_path / "spec", "loop", "tt_a", 60.0, log_text=(CASES / "loop_point.log").read_text())
    run_folder(tmp_path / "spec", "loop", "tt_b", 75.0, log_text=counts_log(506, 8))
    totals, _ = bench_times.bench_times(tmp_path)
    assert totals["loop"][2:] == (15000, 1300)
    line = bench_times.report(tmp_path)[1]
    assert line.split()[4:9] == ["15000", "iterations", "1300", "time", "points"]


def test_a_command_bench_sums_its_ngspice_logs_and_skips_its_own(tmp_path):
    folder = run_folder(tmp_path / "spec", "trim", "tt_1", 40.0, log_text=counts_log(10, 1))
    (folder / "run.sp").unlink()
    (folder / "run.log").write_text("trim bench: sample 1\n")
    for name, iterations in (("untrimmed", 3000), ("trimmed", 4000)):
        (folder / f"{name}.sp").write_text("* deck\n")
        (folder / f"{name}.log").write_text(counts_log(iterations, iterations // 10))
    assert bench_times.folder_counts(folder) == (7000, 700)


@pytest.mark.parametrize("case", ["no_counts.log", "garbled_counts.log", "no_accepted.log"])
def test_a_log_without_readable_counts_fails(tmp_path, case):
    run_folder(tmp_path / "spec", "loop", "tt", 60.0, log_text=(CASES / case).read_text())
    with pytest.raises(CountsError):
        bench_times.bench_times(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1


def test_a_run_folder_without_an_ngspice_log_fails(tmp_path):
    folder = run_folder(tmp_path / "spec", "loop", "tt", 60.0)
    (folder / "run.sp").unlink()
    with pytest.raises(CountsError, match="no ngspice log"):
        bench_times.bench_times(tmp_path)
