"""Parsing and judging of the trim bench's operating points, on logs written by hand."""

from pathlib import Path

import pytest

from lioq import trim_bench
from lioq.trim_bench import BenchError, parse_points, worst_pct

CASES = Path(__file__).parent / "cases" / "trim_bench"
POINTS = [(0, 3.3, 27.0), (-8, 3.3, 27.0), (0, 1.6, -20.0)]


def log():
    return (CASES / "three_points.log").read_text()


def test_reads_every_point_in_order():
    assert parse_points(log(), POINTS, "case") == [1.2031, 1.161, 1.188]


def test_targets_follow_the_code():
    assert trim_bench.target_v(0) == pytest.approx(1.2)
    assert trim_bench.target_v(-8) == pytest.approx(1.152)
    assert trim_bench.target_v(7) == pytest.approx(1.242)


def test_worst_error_takes_either_sign():
    assert worst_pct([1.2031, 1.188]) == pytest.approx(1.0)
    assert worst_pct([1.188, 1.2031]) == pytest.approx(1.0)
    assert worst_pct([1.2, 1.212]) == pytest.approx(1.0)


def test_missing_point_fails():
    with pytest.raises(BenchError, match="point 2 printed no result"):
        parse_points(log().replace("p2_vout", "p9_vout"), POINTS, "case")


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        parse_points(log().replace("1.161000e+00", "1.16x"), POINTS, "case")


def test_nan_fails():
    with pytest.raises(BenchError, match="point 1 is not a number"):
        parse_points(log().replace("1.161000e+00", "nan"), POINTS, "case")


def test_dead_bias_is_not_regulating():
    with pytest.raises(BenchError, match="not regulating at code 0, 1.6 V"):
        parse_points(log().replace("6.900000e-02", "3.000000e-02"), POINTS, "case")


def test_output_off_target_is_not_regulating():
    # code -8 targets 1.152 V, so 1.26 V is 9 % high
    with pytest.raises(BenchError, match="not regulating at code -8"):
        parse_points(log().replace("1.161000e+00", "1.260000e+00"), POINTS, "case")


def test_charged_pulldown_gate_is_not_regulating():
    with pytest.raises(BenchError, match="pull-down gate offset 12.0 mV"):
        parse_points(log().replace("-2.000000e-06", "1.200000e-02"), POINTS, "case")


def test_discharge_on_at_rest_is_not_regulating():
    log_text = log().replace("p1_dis = 1.500000e-02", "p1_dis = 4.000000e-01")
    with pytest.raises(BenchError, match="discharge gate 400.0 mV"):
        parse_points(log_text, POINTS, "case")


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
            return "Error: Transient op failed, timestep too small\n"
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
    monkeypatch.setattr(trim_bench, "run_deck",
                        lambda points, name, optran: "Error: Transient op failed, timestep too small\n")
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
