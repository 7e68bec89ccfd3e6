"""Parsing and judging of the trim bench's operating points, on logs written by hand."""

from pathlib import Path

import pytest

from lioq import trim_bench
from lioq.trim_bench import BenchError, worst_pct

CASES = Path(__file__).parent / "cases" / "trim_bench"
POINTS = [(0, 3.3, 27.0), (-8, 3.3, 27.0), (0, 1.6, -20.0)]
FAILED_RUN = "Error: Transient op failed, timestep too small\n"


def log():
    return (CASES / "three_points.log").read_text()


def simulate_group_log(monkeypatch, text):
    """simulate() on a group run that printed text, where every run of a point alone fails."""
    monkeypatch.setattr(trim_bench, "run_deck", lambda points, name, optran: text if len(points) > 1 else FAILED_RUN)
    return trim_bench.simulate(POINTS, "case")


def test_reads_every_point_in_order(monkeypatch):
    assert simulate_group_log(monkeypatch, log()) == [1.2031, 1.161, 1.188]


def test_targets_follow_the_code():
    assert trim_bench.target_v(0) == pytest.approx(1.2)
    assert trim_bench.target_v(-8) == pytest.approx(1.152)
    assert trim_bench.target_v(7) == pytest.approx(1.242)


def test_worst_error_takes_either_sign():
    assert worst_pct([1.2031, 1.188]) == pytest.approx(1.0)
    assert worst_pct([1.188, 1.2031]) == pytest.approx(1.0)
    assert worst_pct([1.2, 1.212]) == pytest.approx(1.0)


def test_missing_point_that_never_runs_fails(monkeypatch):
    with pytest.raises(BenchError, match="at point 2 with every operating-point setting"):
        simulate_group_log(monkeypatch, log().replace("p2_vout", "p9_vout"))


def test_garbled_value_fails(monkeypatch):
    with pytest.raises(BenchError, match="case_0: p1_vout is not a number"):
        simulate_group_log(monkeypatch, log().replace("1.161000e+00", "1.16x"))


def test_nan_that_never_runs_fails(monkeypatch):
    with pytest.raises(BenchError, match="at point 1 with every operating-point setting"):
        simulate_group_log(monkeypatch, log().replace("1.161000e+00", "nan"))


@pytest.mark.parametrize("old, new, message", [
    # a dead bias reference
    ("6.900000e-02", "3.000000e-02", "not regulating at code 0, 1.6 V"),
    # code -8 targets 1.152 V, so 1.26 V is 9 % high
    ("1.161000e+00", "1.260000e+00", "not regulating at code -8"),
    ("-2.000000e-06", "1.200000e-02", "pull-down gate offset 12.0 mV"),
    ("p1_dis = 1.500000e-02", "p1_dis = 4.000000e-01", "discharge gate 400.0 mV"),
])
def test_point_that_does_not_regulate_fails(monkeypatch, old, new, message):
    with pytest.raises(BenchError, match=message):
        simulate_group_log(monkeypatch, log().replace(old, new))


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        trim_bench.setting("DIR")


def point_log(index, point):
    """The lines that a one-point deck prints, taken from the three-point case."""
    lines = [line for line in log().splitlines() if line.startswith(f"p{index}_")]
    return "\n".join(line.replace(f"p{index}_", "p0_") for line in lines) + "\n"


def test_failed_point_alone_runs_again_with_the_next_settings(monkeypatch):
    # the group printed points 0 and 2; point 1 alone fails once more, then runs
    calls = []
    group = (CASES / "failed_point.log").read_text()

    def fake_run(points, name, optran):
        calls.append((name, optran))
        if len(points) > 1:
            return group
        index = POINTS.index(points[0])
        if optran == trim_bench.OPTRAN_SETTINGS[1]:
            return FAILED_RUN
        return point_log(index, points[0])

    monkeypatch.setattr(trim_bench, "run_deck", fake_run)
    assert trim_bench.simulate(POINTS, "case") == [1.2031, 1.161, 1.188]
    assert calls == [("case_0", trim_bench.OPTRAN_SETTINGS[0]), ("case_p1_1", trim_bench.OPTRAN_SETTINGS[1]),
                     ("case_p1_2", trim_bench.OPTRAN_SETTINGS[2])]


def test_group_that_printed_nothing_runs_every_point_alone(monkeypatch):
    calls = []

    def fake_run(points, name, optran):
        calls.append(name)
        if len(points) > 1:
            return "Error: incomplete or empty netlist\n"
        return point_log(POINTS.index(points[0]), points[0])

    monkeypatch.setattr(trim_bench, "run_deck", fake_run)
    assert trim_bench.simulate(POINTS, "case") == [1.2031, 1.161, 1.188]
    assert calls == ["case_0", "case_p0_1", "case_p1_1", "case_p2_1"]


def test_point_printed_as_nan_runs_again(monkeypatch):
    calls = []

    def fake_run(points, name, optran):
        calls.append(name)
        if len(points) > 1:
            return log().replace("1.161000e+00", "nan")
        return point_log(POINTS.index(points[0]), points[0])

    monkeypatch.setattr(trim_bench, "run_deck", fake_run)
    assert trim_bench.simulate(POINTS, "case") == [1.2031, 1.161, 1.188]
    assert calls == ["case_0", "case_p1_1"]


def test_printed_point_that_does_not_regulate_fails_without_a_rerun(monkeypatch):
    calls = []

    def fake_run(points, name, optran):
        calls.append(name)
        return log().replace("6.900000e-02", "3.000000e-02")

    monkeypatch.setattr(trim_bench, "run_deck", fake_run)
    with pytest.raises(BenchError, match="case point 2: not regulating at code 0, 1.6 V"):
        trim_bench.simulate(POINTS, "case")
    assert calls == ["case_0"]


def test_point_that_fails_every_setting_fails(monkeypatch):
    monkeypatch.setattr(trim_bench, "run_deck", lambda points, name, optran: FAILED_RUN)
    with pytest.raises(BenchError, match="at point 0 with every operating-point setting"):
        trim_bench.simulate(POINTS, "case")


def test_garbled_value_in_a_group_fails(monkeypatch):
    monkeypatch.setattr(trim_bench, "run_deck", lambda points, name, optran: log().replace("1.161000e+00", "1.16x"))
    with pytest.raises(BenchError, match="p1_vout is not a number"):
        trim_bench.simulate(POINTS, "case")


def test_deck_clears_the_last_plot_before_each_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.5")
    text = trim_bench.deck_text(POINTS, "header.spice", "cells.spice")
    lines = text.splitlines()
    ops = [i for i, line in enumerate(lines) if line == "op"]
    assert len(ops) == len(POINTS)
    for i in ops:
        assert "destroy all" in lines[i - 7:i]
