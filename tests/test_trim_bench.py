"""Schedule, reading and judging of the trim bench's transients, on data written by the tests."""

import json

import pytest

from lioq import trim_bench
from lioq.trim_bench import BenchError, worst_pct

POINTS = [(0, 3.3, 27.0), (-8, 3.3, 27.0), (0, 1.6, -20.0), (0, 1.6, 27.0)]
VOUTS = {(0, 3.3, 27.0): 1.2031, (-8, 3.3, 27.0): 1.161, (0, 1.6, -20.0): 1.188, (0, 1.6, 27.0): 1.2022}
HEADER = "time " + " ".join(trim_bench.NODES)


def row(time, vout, nres=0.0825, pgoff=1e-4, dis=0.015):
    return f"{time:.9e} {vout:.9e} {nres:.9e} {0.5 + pgoff:.9e} {0.5:.9e} {dis:.9e}"


def data(points, vouts=VOUTS, changes=None, drift=0.0, pause_at=None, code=None):
    """What ngspice would write for a run of points: each point's VOUT held over its two windows.

    changes maps a point to other node values, and drift is added to VOUT over each second window.
    A point at the trimmed code reads as the point at code.
    """
    windows = trim_bench.schedule(points, pause_at)[0]
    lines = [HEADER]
    for point, (first, second, end) in zip(points, windows):
        point = trim_bench.resolved(point, code)
        values = (changes or {}).get(point, {})
        vout = vouts[point]
        lines += [row(first, vout, **values), row(second, vout, **values), row(end, vout + drift, **values)]
    return "\n".join(lines) + "\n"


def flat(pairs):
    return [value for pair in pairs for value in pair]


def fake_deck(calls, make=data):
    """run_deck() with each run's data from make; a run that wrote nothing had tried both of its settings."""
    def run_deck(runs, name, settings):
        assert len(settings) == len(runs)
        calls.append((name, settings, runs))
        texts = [make(points) for points in runs]
        log = "\n".join(trim_bench.setting_used(number, start + (text is None))
                        for number, (start, text) in enumerate(zip(settings, texts)))
        return texts, log
    return run_deck


# Schedule

def test_points_run_by_temperature_from_the_highest_supply_down():
    points = [(0, 1.6, 27.0), (0, 3.3, -20.0), (3, 3.3, 27.0), (3, 1.6, -20.0), (0, 3.3, 27.0)]
    assert trim_bench.groups(points) == [[2, 4, 0], [1, 3]]


def test_lower_supply_starts_at_the_last_code():
    points = [(0, 3.3, 27.0), (0, 1.6, 27.0), (-2, 1.6, 27.0), (-2, 3.3, 27.0)]
    assert trim_bench.groups(points) == [[0, 3, 2, 1]]


def test_schedule_steps_the_code_then_the_supply():
    windows, vin, pins, stop = trim_bench.schedule([(0, 3.3, 27.0), (-8, 3.3, 27.0), (-8, 1.6, 27.0)])
    start, window, edge = trim_bench.START_SETTLE_S, trim_bench.WINDOW_S, trim_bench.VIN_EDGE_S
    code_at = start + 2 * window
    code_read = code_at + trim_bench.CODE_EDGE_S + trim_bench.CODE_SETTLE_S
    vin_at = code_read + 2 * window
    vin_read = vin_at + edge + trim_bench.VIN_SETTLE_S
    assert flat(windows) == pytest.approx(flat([(start, start + window, start + 2 * window),
                                                (code_read, code_read + window, code_read + 2 * window),
                                                (vin_read, vin_read + window, vin_read + 2 * window)]))
    assert flat(vin) == pytest.approx(flat([(0, 3.3), (vin_at, 3.3), (vin_at + edge, 1.6), (stop, 1.6)]))
    # code -8 is TRIM3 alone
    assert flat(pins[3]) == pytest.approx(flat([(0, 0), (code_at, 0), (code_at + trim_bench.CODE_EDGE_S, 1.2),
                                                (stop, 1.2)]))
    assert flat(pins[0]) == pytest.approx(flat([(0, 0), (stop, 0)]))
    assert stop == pytest.approx(vin_read + 2 * window)


def test_supply_and_code_that_move_together_wait_for_the_supply():
    windows, vin, pins, _ = trim_bench.schedule([(-1, 3.3, 27.0), (0, 1.6, 27.0)])
    at = windows[0][2]
    assert windows[1][0] == pytest.approx(at + trim_bench.VIN_EDGE_S + trim_bench.VIN_SETTLE_S)
    # code -1 is every pin high, and each falls at the start of the supply's edge
    assert all(corners[1] == pytest.approx((at, 1.2)) for corners in pins)
    assert vin[1] == pytest.approx((at, 3.3))


def test_repeated_point_is_read_again_without_an_edge():
    windows = trim_bench.schedule([(0, 3.3, 27.0), (0, 3.3, 27.0)])[0]
    assert windows[1][0] == pytest.approx(windows[0][2])


def test_deck_clears_the_last_plot_before_each_transient(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.5")
    runs = [[(0, 3.3, 27.0), (-8, 3.3, 27.0)], [(0, 1.6, -20.0)]]
    lines = trim_bench.deck_text(runs, "header.spice", "cells.spice", data="case").splitlines()
    trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    # each run once with its setting and once more with the next
    assert len(trans) == 4
    for number in trans:
        assert "destroy all" in lines[number - 7:number]
    assert "option temp=-20.0" in lines[trans[1]:trans[2]]
    assert lines[trans[3] + 1:trans[3] + 3] == ["end", "wrdata case_1.txt " + " ".join(trim_bench.NODES)]


def test_transient_whose_operating_point_failed_tries_the_next_setting_in_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.5")
    settings = trim_bench.OPTRAN_SETTINGS
    lines = trim_bench.deck_text([[(0, 3.3, 85.0)]], "header.spice", "cells.spice", [1], "case").splitlines()
    first = lines.index("echo trim bench: run 0 with setting 1")
    assert lines[first - 2:first] == [f"option {settings[1][1]}", f"optran 0 0 0 {settings[1][0]}"]
    after = [number for number, line in enumerate(lines) if line.startswith("tran ")][0] + 1
    assert lines[after:after + 5] == ["if length(time) > 1", "else", f"option {settings[2][1]}",
                                      f"optran 0 0 0 {settings[2][0]}", "echo trim bench: run 0 with setting 2"]
    # the last setting has none after it
    last = len(settings) - 1
    lines = trim_bench.deck_text([[(0, 3.3, 85.0)]], "header.spice", "cells.spice", [last], "case").splitlines()
    assert "else" not in lines and sum(line.startswith("tran ") for line in lines) == 1


def test_settings_tried_come_from_the_log():
    log = "\n".join(["trim bench: run 1 with setting 0", "Error: Transient op failed, timestep too small",
                     "trim bench: run 1 with setting 1", "trim bench: run 0 with setting 3"])
    assert trim_bench.last_setting(log, 1) == 1
    assert trim_bench.last_setting(log, 0) == 3
    assert trim_bench.tried_after(log, 1, 0) == 2
    assert trim_bench.tried_after(log, 0, 3) == 4
    # a run that never started has still used up the setting that it was given
    assert trim_bench.last_setting(log, 2) is None
    assert trim_bench.tried_after(log, 2, 5) == 6
    assert trim_bench.last_setting("trim bench: run 10 with setting 4", 1) is None


# Reading

def test_mean_of_a_ramp_is_its_middle():
    rows = [[0.0, 0.0], [1.0, 2.0], [3.0, 2.0]]
    assert trim_bench.mean(rows, 1, 0.5, 1.0) == pytest.approx(1.5)
    assert trim_bench.mean(rows, 1, 0.0, 3.0) == pytest.approx(5.0 / 3)
    assert trim_bench.mean(rows, 1, 2.0, 3.0) == pytest.approx(2.0)


def test_readings_take_the_second_window_and_keep_the_first():
    points = POINTS[:2]
    text = data(points, changes={points[1]: {"nres": 0.08, "pgoff": -3e-3, "dis": 0.02}}, drift=1e-5)
    windows = trim_bench.schedule(points)[0]
    first, second = trim_bench.readings(text, windows, "case")
    assert first == pytest.approx([1.2031, 1.2031 + 5e-6, 0.0825, 1e-4, 0.015])
    assert second == pytest.approx([1.161, 1.161 + 5e-6, 0.08, -3e-3, 0.02])


def test_data_that_ends_early_leaves_the_later_points_unread():
    points = POINTS[:2]
    text = "\n".join(data(points).splitlines()[:-2]) + "\n"
    values = trim_bench.readings(text, trim_bench.schedule(points)[0], "case")
    assert values[0] is not None and values[1] is None


def test_data_that_diverges_ends_there():
    points = POINTS[:2]
    lines = data(points).splitlines()
    lines[4] = lines[4].replace(lines[4].split()[1], "nan", 1)
    values = trim_bench.readings("\n".join(lines), trim_bench.schedule(points)[0], "case")
    assert values[0] is not None and values[1] is None


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("e+00", "x+00", 1), "line 2 is not numbers"),
    (lambda text: text.replace("v(vout)", "v(out)"), "the header is not"),
    (lambda text: "", "the header is not"),
    (lambda text: text.replace("e-02\n", "e-02 1.0\n", 1), "line 2 holds 7 values"),
])
def test_garbled_data_fails(change, message):
    points = POINTS[:2]
    with pytest.raises(BenchError, match=message):
        trim_bench.readings(change(data(points)), trim_bench.schedule(points)[0], "case")


# Simulation

def test_reads_every_point_in_its_own_order(monkeypatch):
    calls = []
    monkeypatch.setattr(trim_bench, "run_deck", fake_deck(calls))
    assert trim_bench.simulate(POINTS, "case") == pytest.approx([1.2031, 1.161, 1.188, 1.2022])
    assert len(calls) == 1
    name, settings, runs = calls[0]
    assert (name, settings) == ("case_0", [0, 0])
    assert runs == [[POINTS[0], POINTS[1], POINTS[3]], [POINTS[2]]]


def test_points_not_reached_run_again_with_the_next_setting(monkeypatch):
    calls = []

    def make(points):
        if len(calls) == 1 and len(points) == 3:
            # the first transient at 27 C stops after its first point
            return "\n".join(data(points).splitlines()[:4]) + "\n"
        return data(points)

    monkeypatch.setattr(trim_bench, "run_deck", fake_deck(calls, make))
    assert trim_bench.simulate(POINTS, "case") == pytest.approx([1.2031, 1.161, 1.188, 1.2022])
    # the first try got through its start, so the deck did not try the next setting itself
    assert [(name, settings) for name, settings, _ in calls] == [("case_0", [0, 0]), ("case_1", [1])]
    assert calls[1][2] == [[POINTS[1], POINTS[3]]]


def test_each_temperature_moves_to_its_next_setting_alone(monkeypatch):
    calls = []

    def make(points):
        if len(calls) == 1 and points[0][2] == -20.0 or len(calls) == 2:
            return None
        return data(points)

    monkeypatch.setattr(trim_bench, "run_deck", fake_deck(calls, make))
    # 27 C has tried the first setting already, -20 C none
    assert trim_bench.simulate(POINTS, "case", {27.0: 1}) == pytest.approx([1.2031, 1.161, 1.188, 1.2022])
    # -20 C wrote nothing with settings 0 and 1 in the first deck, and with 2 and 3 in the second
    assert [settings for _, settings, _ in calls] == [[1, 0], [2], [4]]
    assert calls[1][2] == calls[2][2] == [[POINTS[2]]]


def test_temperature_out_of_settings_fails_while_another_runs(monkeypatch):
    last = len(trim_bench.OPTRAN_SETTINGS) - 1
    calls = []
    monkeypatch.setattr(trim_bench, "run_deck",
                        fake_deck(calls, lambda points: None if points[0][2] == -20.0 else data(points)))
    with pytest.raises(BenchError, match="at point 2 with every operating-point setting"):
        trim_bench.simulate(POINTS, "case", {-20.0: last})
    assert len(calls) == 1


def test_transient_that_wrote_nothing_runs_again(monkeypatch):
    calls = []

    def run_deck(runs, name, settings):
        calls.append(name)
        return [None if name == "case_0" else data(points) for points in runs], ""

    monkeypatch.setattr(trim_bench, "run_deck", run_deck)
    assert trim_bench.simulate(POINTS, "case") == pytest.approx([1.2031, 1.161, 1.188, 1.2022])
    assert calls == ["case_0", "case_1"]


def test_point_that_fails_every_setting_fails(monkeypatch):
    monkeypatch.setattr(trim_bench, "run_deck", lambda runs, name, settings: ([None for _ in runs], ""))
    with pytest.raises(BenchError, match="at point 0 with every operating-point setting"):
        trim_bench.simulate(POINTS, "case")


def test_garbled_data_in_a_run_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(trim_bench, "run_deck", fake_deck(calls, lambda points: data(points).replace("e-02", "e-0x")))
    with pytest.raises(BenchError, match="is not numbers"):
        trim_bench.simulate(POINTS, "case")


@pytest.mark.parametrize("point, change, message", [
    # a dead bias reference
    (POINTS[2], {"nres": 0.03}, "not regulating at code 0, 1.6 V, -20.0 C"),
    (POINTS[1], {"pgoff": 0.012}, "pull-down gate offset 12.0 mV"),
    (POINTS[1], {"dis": 0.4}, "discharge gate 400.0 mV"),
])
def test_point_that_does_not_regulate_fails_without_a_rerun(monkeypatch, point, change, message):
    calls = []
    monkeypatch.setattr(trim_bench, "run_deck", fake_deck(calls, lambda points: data(points, changes={point: change})))
    with pytest.raises(BenchError, match=message):
        trim_bench.simulate(POINTS, "case")
    assert len(calls) == 1


def test_output_off_its_target_fails(monkeypatch):
    # code -8 targets 1.152 V, so 1.26 V is 9 % high
    vouts = dict(VOUTS)
    vouts[POINTS[1]] = 1.26
    monkeypatch.setattr(trim_bench, "run_deck", fake_deck([], lambda points: data(points, vouts)))
    with pytest.raises(BenchError, match="not regulating at code -8"):
        trim_bench.simulate(POINTS, "case")


@pytest.mark.parametrize("drift", [3e-5, -3e-5])
def test_point_still_moving_fails(monkeypatch, drift):
    # the second window's mean is drift/2 away from the first
    monkeypatch.setattr(trim_bench, "run_deck", fake_deck([], lambda points: data(points, drift=2 * drift)))
    with pytest.raises(BenchError, match="not settled at code 0, 3.3 V"):
        trim_bench.simulate(POINTS, "case")


def test_point_within_the_settling_bound_passes(monkeypatch):
    monkeypatch.setattr(trim_bench, "run_deck", fake_deck([], lambda points: data(points, drift=2e-5)))
    assert trim_bench.simulate(POINTS, "case") == pytest.approx([1.2031, 1.161, 1.188, 1.2022], abs=2e-5)


# Figures

def test_targets_follow_the_code():
    assert trim_bench.target_v(0) == pytest.approx(1.2)
    assert trim_bench.target_v(-8) == pytest.approx(1.152)
    assert trim_bench.target_v(7) == pytest.approx(1.242)


def test_worst_error_takes_either_sign():
    assert worst_pct([1.2031, 1.188]) == pytest.approx(1.0)
    assert worst_pct([1.188, 1.2031]) == pytest.approx(1.0)
    assert worst_pct([1.2, 1.212]) == pytest.approx(1.0)


# Trim inside the transient

TRIMMED = trim_bench.TRIMMED
FIRST = [(0, 3.3, 27.0), (-8, 3.3, 27.0)]
HELD = [(vin, temp) for vin in (1.6, 3.3) for temp in (-20.0, 27.0, 85.0)]
REST = [(0, vin, temp) for vin, temp in HELD] + [(TRIMMED, vin, temp) for vin, temp in HELD]


def line_vout(point):
    """1 % high at code 0, 6 mV a code, and 0.8 % more at 1.6 V and 85 C."""
    code, vin, temp = point
    return 1.212 + 0.006 * code + (0.0096 if (vin, temp) == (1.6, 85.0) else 0.0)


class Vouts(dict):
    def __missing__(self, point):
        return line_vout(point)


def test_trim_run_reads_first_then_holds_each_temperature_in_turn():
    runs = trim_bench.trim_runs(FIRST, REST)
    # -20 C runs backwards, so that it starts at the supply and code where 27 C ends
    assert runs == [[
        FIRST[0], FIRST[1], (TRIMMED, 3.3, 27.0), (TRIMMED, 1.6, 27.0), (0, 1.6, 27.0),
        (0, 1.6, -20.0), (TRIMMED, 1.6, -20.0), (TRIMMED, 3.3, -20.0), (0, 3.3, -20.0),
        (0, 3.3, 85.0), (TRIMMED, 3.3, 85.0), (TRIMMED, 1.6, 85.0), (0, 1.6, 85.0),
    ]]


def test_temperature_moves_alone_and_waits_for_the_circuit():
    points = [(0, 3.3, 27.0), (0, 3.3, -20.0), (-8, 1.6, 85.0)]
    windows, vin, pins, _ = trim_bench.schedule(points)
    step = windows[0][2] + trim_bench.TRIM_PAUSE_S
    assert windows[1][0] == pytest.approx(step + trim_bench.TEMP_SETTLE_S)
    # the supply and code that move with a temperature start after the pause and wait for the slower
    later = windows[1][2] + trim_bench.TRIM_PAUSE_S
    assert vin[1] == pytest.approx((later, 3.3))
    assert windows[2][0] == pytest.approx(later + max(trim_bench.TEMP_SETTLE_S,
                                                      trim_bench.VIN_EDGE_S + trim_bench.VIN_SETTLE_S))
    steps = trim_bench.temperature_steps(points, [points[0]])
    assert steps == [(pytest.approx(windows[0][2]), -20.0), (pytest.approx(windows[1][2]), 85.0)]


NETLIST = """* leaves
.subckt leaf a b
X1 a b a b sg13_hv_nmos w=1u
+ l=2u
X2 a b b rhigh l=10u w=0.5u
X3 a b cap_cmim l=6u w=6u
.ends leaf
.subckt pair a b
xone a b leaf
X4 a b a b sg13_hv_pmos w=1u l=1u
.ends pair
"""


def write_netlist(folder, top="xin vin 0 pair\nxwire vin 0 wiring"):
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "wiring.spice").write_text(".subckt wiring a b\nC1 a b 1f\n.ends wiring\n")
    (folder / "top.spice").write_text(f'.include "wiring.spice"\n.subckt lioq_ldo vin vss\n{top}\n.ends lioq_ldo\n')
    return trim_bench.netlist_files(folder / "cells.spice") + trim_bench.netlist_files(folder / "top.spice")


def test_every_kit_device_gets_its_temperature_parameter(tmp_path):
    paths = write_netlist(tmp_path)
    assert [path.name for path in paths] == ["cells.spice", "top.spice", "wiring.spice"]
    assert trim_bench.temperature_devices(paths) == [
        ("n.xdut.xin.xone.x1.nsg13_hv_nmos", "dta", "xdut.xin.xone.x1:sg13g2_hv_nmos_psp"),
        ("n.xdut.xin.xone.x2.nr1", "trise", None),
        ("n.xdut.xin.x4.nsg13_hv_pmos", "dta", "xdut.xin.x4:sg13g2_hv_pmos_psp"),
    ]


@pytest.mark.parametrize("top, message", [
    ("xin vin 0 nocell", "subcircuit nocell of lioq_ldo is neither"),
    ("xin w=1u", "no subcircuit in"),
])
def test_netlist_with_an_unknown_subcircuit_fails(tmp_path, top, message):
    with pytest.raises(BenchError, match=message):
        trim_bench.temperature_devices(write_netlist(tmp_path, top))


def test_netlist_without_the_top_fails(tmp_path):
    with pytest.raises(BenchError, match="no subcircuit lioq_ldo"):
        trim_bench.temperature_devices(write_netlist(tmp_path)[:1])


def test_temperature_lines_offset_every_device_and_set_up_each_transistor_again():
    devices = [("n.xdut.x1.nsg13_hv_nmos", "dta", "xdut.x1:sg13g2_hv_nmos_psp"), ("n.xdut.x2.nr1", "trise", None)]
    assert trim_bench.temperature_lines(devices, -47.0) == [
        "alter @n.xdut.x1.nsg13_hv_nmos[dta] = -47", "alter @n.xdut.x2.nr1[trise] = -47",
        "altermod @xdut.x1:sg13g2_hv_nmos_psp[tr] = 27"]
    assert trim_bench.temperature_lines(devices, 58.0)[1] == "alter @n.xdut.x2.nr1[trise] = 58"


def test_readings_that_do_not_open_their_run_fail():
    with pytest.raises(BenchError, match="must open the transient"):
        trim_bench.trim_runs([(0, 1.6, 27.0), (-8, 1.6, 27.0)], [(0, 3.3, 27.0)])


def test_trimmed_code_moves_every_pin_and_waits_for_them():
    points = [(-8, 3.3, 27.0), (TRIMMED, 3.3, 27.0), (TRIMMED, 1.6, 27.0)]
    windows, vin, pins, _ = trim_bench.schedule(points)
    at = windows[0][2]
    assert windows[1][0] == pytest.approx(at + trim_bench.CODE_EDGE_S + trim_bench.CODE_SETTLE_S)
    # every pin has its edge, whatever the code turns out to be, and none at the supply's edge
    assert all(len(corners) == 4 for corners in pins)
    assert all(corners[2][1] == TRIMMED for corners in pins)
    for code in (-8, 3):
        levels = trim_bench.pin_levels(code)
        assert flat(corners[2] for corners in trim_bench.filled(pins, code)) == pytest.approx(
            flat((at + trim_bench.CODE_EDGE_S, level) for level in levels))
    assert vin[1] == pytest.approx((windows[1][2], 3.3))


def test_pause_delays_the_point_after_the_readings():
    points = FIRST + [(TRIMMED, 3.3, 27.0)]
    plain = trim_bench.schedule(points)[0]
    paused = trim_bench.schedule(points, pause_at=2)[0]
    assert paused[:2] == plain[:2]
    assert paused[2][0] == pytest.approx(plain[2][0] + trim_bench.TRIM_PAUSE_S)


def test_trim_deck_pauses_after_the_readings_and_at_each_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.5")
    settings = trim_bench.OPTRAN_SETTINGS
    devices = [("n.xdut.x1.nsg13_hv_nmos", "dta", "xdut.x1:sg13g2_hv_nmos_psp"), ("n.xdut.x2.nr1", "trise", None)]
    lines = trim_bench.trim_deck_text(FIRST, REST, "header.spice", "cells.spice", [1], "case", devices).splitlines()
    ready = trim_bench.schedule(FIRST)[3]
    stop = lines.index(f"stop when time > {ready:.9g}")
    assert lines[stop + 1].startswith("tran ") and lines[stop + 2] == "if length(time) > 1"
    end = lines.index("end", stop)
    assert lines[end - 1].startswith("tran ")
    assert lines[end + 1].startswith("wrdata case_0_trim.txt")
    assert lines[end + 2].endswith("-m lioq.trim_bench resume case_plan.json")
    # at -20 and then at 85 C, each offset from the transient's 27 C
    save = "save " + " ".join(trim_bench.NODES)
    first_step, second = [time for time, _ in trim_bench.temperature_steps(trim_bench.trim_runs(FIRST, REST)[0], FIRST)]
    assert lines[end + 3:] == [
        "source case_resume.cir", f"if time[length(time) - 1] > {first_step:.9g}",
        "alter @n.xdut.x1.nsg13_hv_nmos[dta] = -47", "alter @n.xdut.x2.nr1[trise] = -47",
        "altermod @xdut.x1:sg13g2_hv_nmos_psp[tr] = 27", "delete all", save, f"stop when time > {second:.9g}", "resume",
        "end", f"if time[length(time) - 1] > {second:.9g}",
        "alter @n.xdut.x1.nsg13_hv_nmos[dta] = 58", "alter @n.xdut.x2.nr1[trise] = 58",
        "altermod @xdut.x1:sg13g2_hv_nmos_psp[tr] = 27", "delete all", save, "resume", "end",
        "wrdata case_0.txt " + " ".join(trim_bench.NODES), "rusage all", ".endc", ".end"]
    # the second try sets its own stop, with the save list that delete takes
    retry = lines[lines.index("else"):end]
    assert retry[-4:] == ["delete all", save, f"stop when time > {ready:.9g}", lines[end - 1]]
    # one start from rest, and its second try
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert lines[stop - 10:stop - 7] == [f"option {settings[1][1]}", f"optran 0 0 0 {settings[1][0]}",
                                         "echo trim bench: run 0 with setting 1"]
    # before the step, the trimmed points hold the levels of code 0
    assert "trimmed" not in "\n".join(lines)


def write_plan(folder, name="case"):
    (folder / f"{name}_plan.json").write_text(json.dumps({"name": name, "first": FIRST, "rest": REST}))
    return folder / f"{name}_plan.json"


def test_resume_writes_each_run_at_the_code_that_the_readings_give(tmp_path):
    plan = write_plan(tmp_path)
    (tmp_path / "case_0_trim.txt").write_text(data(FIRST, Vouts()))
    trim_bench.resume(plan)
    # 1 % high with 6 mV a code: code -2
    assert (tmp_path / "case_code.txt").read_text() == "-2\n"
    script = (tmp_path / "case_resume.cir").read_text().splitlines()
    assert script[0] == "*ng_script" and script[-1] == "resume"
    assert "echo trim bench: run 0 at code -2" in script
    pins = trim_bench.filled(trim_bench.run_schedule(trim_bench.trim_runs(FIRST, REST)[0], 0, FIRST)[2], -2)
    assert script[1:5] == [f"alter @vtrim{bit}[pwl] = {trim_bench.pwl(corners)}" for bit, corners in enumerate(pins)]
    # the next pause, for the first change of temperature
    step = trim_bench.temperature_steps(trim_bench.trim_runs(FIRST, REST)[0], FIRST)[0][0]
    assert script[-4:] == ["delete all", "save " + " ".join(trim_bench.NODES), f"stop when time > {step:.9g}", "resume"]
    assert sorted(path.name for path in tmp_path.glob("*.cir")) == ["case_resume.cir"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text, None),
    (lambda text: "\n".join(text.splitlines()[:-2]) + "\n", "ends before the trim readings"),
    (lambda text: text.replace("8.250000000e-02", "3.000000000e-02"), "not regulating"),
])
def test_resume_ends_the_run_without_good_readings(tmp_path, change, message):
    plan = write_plan(tmp_path)
    (tmp_path / "case_0_trim.txt").write_text(change(data(FIRST, Vouts())))
    if message is None:
        trim_bench.resume(plan)
        assert (tmp_path / "case_code.txt").exists()
        return
    with pytest.raises(BenchError, match=message):
        trim_bench.resume(plan)
    # no code and no pins: the script prints ngspice's counts and ends the run
    assert (tmp_path / "case_resume.cir").read_text().splitlines() == ["*ng_script", "rusage all", "quit"]
    assert not (tmp_path / "case_code.txt").exists()


def test_resume_ends_the_run_without_the_pause_data(tmp_path):
    plan = write_plan(tmp_path)
    with pytest.raises(BenchError, match="was not written"):
        trim_bench.resume(plan)
    assert (tmp_path / "case_resume.cir").read_text().splitlines()[-1] == "quit"


def trim_deck(calls, code=-2, echo=True, cut=None, stepped=None):
    """run_trim_deck() for trim_and_hold(): every run's data at the code, or cut short where cut says."""
    def run_trim_deck(first, rest, name, optrans):
        calls.append((name, optrans))
        texts = []
        for number, points in enumerate(trim_bench.trim_runs(first, rest)):
            text = data(points, Vouts(), pause_at=2 if number == 0 else None, code=code)
            if cut is not None and (len(calls), number) in cut:
                text = "\n".join(text.splitlines()[:cut[(len(calls), number)]]) + "\n"
            texts.append(text)
        log = "\n".join(f"trim bench: run {number} at code {code}" for number in range(len(texts))) if echo else ""
        return texts + [texts[0]], f"{code if stepped is None else stepped}\n", log
    return run_trim_deck


def test_trim_and_hold_reads_every_point_at_its_code(monkeypatch):
    calls = []
    monkeypatch.setattr(trim_bench, "run_trim_deck", trim_deck(calls))
    result, values = trim_bench.trim_and_hold(FIRST, REST, "case")
    assert result.code == -2 and len(calls) == 1
    expected = {trim_bench.resolved(point, -2) for point in FIRST + REST}
    assert set(values) == expected
    assert all(values[point] == pytest.approx(line_vout(point)) for point in expected)


def test_readings_not_reached_run_the_deck_again(monkeypatch):
    calls = []
    monkeypatch.setattr(trim_bench, "run_trim_deck", trim_deck(calls, cut={(1, 0): 3}))
    result, _ = trim_bench.trim_and_hold(FIRST, REST, "case")
    assert result.code == -2
    # the runs at -20 and 85 C did not run, so they keep the first setting
    assert calls == [("case_0", [0]), ("case_1", [1])]


def test_readings_that_both_settings_of_a_deck_missed_start_after_them(monkeypatch):
    calls = []

    def run_trim_deck(first, rest, name, settings):
        calls.append(settings)
        if len(calls) == 1:
            # the first setting failed its operating point, and the second, tried in the deck,
            # stopped before the readings
            log = "trim bench: run 0 with setting 0\ntrim bench: run 0 with setting 1"
            return [None] * 4, None, log
        return trim_deck([])(first, rest, name, settings)

    monkeypatch.setattr(trim_bench, "run_trim_deck", run_trim_deck)
    assert trim_bench.trim_and_hold(FIRST, REST, "case")[0].code == -2
    assert calls == [[0], [2]]


def test_points_after_the_trim_not_reached_run_again_with_the_next_setting(monkeypatch):
    calls, rerun = [], []

    def simulate(points, name, tried=None):
        rerun.append((points, name, tried))
        return [line_vout(point) for point in points]

    # the transient ended inside its first point at 85 C, the tenth: header and three rows a point
    monkeypatch.setattr(trim_bench, "run_trim_deck", trim_deck(calls, cut={(1, 0): 1 + 3 * 9 + 1}))
    monkeypatch.setattr(trim_bench, "simulate", simulate)
    _, values = trim_bench.trim_and_hold(FIRST, REST, "case")
    # 85 C starts from rest with the first setting, as 27 C has used up one
    assert rerun == [([(0, 3.3, 85.0), (-2, 3.3, 85.0), (-2, 1.6, 85.0), (0, 1.6, 85.0)], "case_rest", {27.0: 1})]
    assert values[(-2, 1.6, 85.0)] == pytest.approx(line_vout((-2, 1.6, 85.0)))


@pytest.mark.parametrize("options, message", [
    ({"stepped": ""}, "set code "),
    ({"stepped": "3"}, "set code 3, where the readings give -2"),
    ({"echo": False}, "without its trim pins set"),
])
def test_trim_step_that_did_not_hold_fails(monkeypatch, options, message):
    monkeypatch.setattr(trim_bench, "run_trim_deck", trim_deck([], **options))
    with pytest.raises(BenchError, match=message):
        trim_bench.trim_and_hold(FIRST, REST, "case")


def test_transient_run_again_from_rest_at_a_resume_fails(monkeypatch):
    def run_trim_deck(first, rest, name, settings):
        texts, code, log = trim_deck([])(first, rest, name, settings)
        return texts, code, log + "\n" + trim_bench.RESTART_NOTE

    monkeypatch.setattr(trim_bench, "run_trim_deck", run_trim_deck)
    with pytest.raises(BenchError, match="started again from rest"):
        trim_bench.trim_and_hold(FIRST, REST, "case")


def test_trim_step_that_wrote_no_code_fails(monkeypatch):
    def run_trim_deck(first, rest, name, optrans):
        # ngspice stops where the step's script is missing, after the pause's data
        texts, _, log = trim_deck([])(first, rest, name, optrans)
        return [None] * (len(texts) - 1) + [texts[0]], None, log

    monkeypatch.setattr(trim_bench, "run_trim_deck", run_trim_deck)
    with pytest.raises(BenchError, match="did not finish"):
        trim_bench.trim_and_hold(FIRST, REST, "case")


def test_readings_that_do_not_regulate_at_the_pause_fail_without_a_rerun(monkeypatch):
    calls = []

    def run_trim_deck(first, rest, name, optrans):
        calls.append(name)
        paused = data(first, Vouts(), changes={first[1]: {"nres": 0.03}})
        return [None, None, None, paused], None, ""

    monkeypatch.setattr(trim_bench, "run_trim_deck", run_trim_deck)
    with pytest.raises(BenchError, match="not regulating at code -8"):
        trim_bench.trim_and_hold(FIRST, REST, "case")
    assert calls == ["case_0"]


def test_deck_that_never_reaches_the_readings_fails(monkeypatch):
    monkeypatch.setattr(trim_bench, "run_trim_deck", lambda first, rest, name, optrans: ([None] * 4, None, ""))
    with pytest.raises(BenchError, match="before the trim readings with every operating-point setting"):
        trim_bench.trim_and_hold(FIRST, REST, "case")


@pytest.fixture
def corner(monkeypatch):
    for name, value in (("VIN_MIN", "1.6"), ("VIN_MAX", "3.3"), ("TEMP_MIN", "-20"), ("TEMP_MAX", "85"),
                        ("TEMP_TRIM", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_main_prints_the_trim_and_both_spreads(monkeypatch, capsys, corner):
    monkeypatch.setattr(trim_bench, "run_trim_deck", trim_deck([]))
    trim_bench.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["code"]) == -2
    assert float(figures["predicted_error_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["untrimmed_error_pct"]) == pytest.approx(1.8)
    assert float(figures["trimmed_error_pct"]) == pytest.approx(0.8)


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        trim_bench.setting("DIR")
