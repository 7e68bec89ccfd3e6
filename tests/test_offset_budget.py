"""The offset budget's netlist reading, arguments, log reading and statistics, on inputs written for the tests."""

import math
import re
from pathlib import Path

import pytest

from lioq import offset_budget
from lioq.offset_budget import BenchError, Usage

CASES = Path(__file__).parent / "cases" / "offset_budget"


def cell(name):
    lines = offset_budget.logical_lines((CASES / name).read_text())
    return lines, offset_budget.subcircuits(lines)["pair"]


def log(os=0.4e-3, before=None, vout=1.2004, nres=0.0825, dis=0.0004, v1=2.43, extra=""):
    """What the deck's print line writes."""
    before = os if before is None else before
    values = {"os": os, "before": before, "vout": vout, "nres": nres, "dis": dis, "v1": v1}
    return extra + "".join(f"budget_{key} = {value:.10e}\n" for key, value in values.items())


# Netlists

def test_continuations_join_and_comments_drop():
    lines, devices = cell("pair.spice")
    assert "XM2 OUT INP tail VIN sg13_hv_pmos w=8u l=2u" in [" ".join(line.split()) for line in lines]
    assert not any("$" in line or line.startswith("*") for line in lines)
    assert [device.name for device in devices] == ["XMt", "XM1", "XM2", "XMa", "XMb", "XRb", "XCc"]


def test_instance_reads_nets_and_model():
    instance = offset_budget.parse_instance("X4 OUT nm VSS VSS sg13_hv_nmos w=4e-06 mm_ok=1", 3)
    assert (instance.nets, instance.model, instance.line) == (("OUT", "nm", "VSS", "VSS"), "sg13_hv_nmos", 3)


def test_plain_capacitors_are_not_kit_devices():
    _, devices = cell("pair.merged.spice")
    assert "Cw0" not in [device.name for device in devices]


def test_a_device_of_another_kind_fails():
    lines = [".subckt pair A B", "X1 A B other_cell", ".ends pair"]
    with pytest.raises(BenchError, match="X1 of other_cell"):
        offset_budget.subcircuits(lines)


def test_extracted_devices_map_to_schematic_names_with_drain_and_source_swapped():
    _, schematic = cell("pair.spice")
    _, drawn = cell("pair.merged.spice")
    assert offset_budget.schematic_names(drawn, schematic) == {
        "X0": "XMa", "X1": "XM2", "X2": None, "X3": "XMt", "X4": "XMb", "X5": "XM1", "X6": "XRb", "X7": "XCc"}


def test_a_device_off_the_schematic_fails():
    _, schematic = cell("pair.spice")
    _, drawn = cell("pair.merged.spice")
    drawn[1].nets = ("tail", "INN", "OUT", "VIN")
    with pytest.raises(BenchError, match="X1 .* matches no schematic device"):
        offset_budget.schematic_names(drawn, schematic)


def test_a_missing_device_fails():
    _, schematic = cell("pair.spice")
    _, drawn = cell("pair.merged.spice")
    with pytest.raises(BenchError, match="no extracted match: XMt"):
        offset_budget.schematic_names([device for device in drawn if device.name != "X3"], schematic)


def test_twin_schematic_devices_fail():
    _, schematic = cell("pair.spice")
    twin = offset_budget.parse_instance("XMc nm nm VSS VSS sg13_hv_nmos w=2u l=4u", 0)
    with pytest.raises(BenchError, match="XMc and XMa share"):
        offset_budget.schematic_names([], schematic + [twin])


def test_mismatch_switched_off_outside_the_kept_devices():
    lines, _ = cell("pair.merged.spice")
    changed = offset_budget.without_mismatch(lines, "pair", lambda instance: instance.name in ("X1", "X5"))
    off = [line.split()[0] for line in changed if line.endswith(" mm_ok=0")]
    assert off == ["X0", "X2", "X3", "X4", "X6", "X7"]
    assert sum("mm_ok" in line for line in changed) == 6
    assert changed[lines.index(next(line for line in lines if line.startswith("X1 ")))].startswith("X1 ")
    assert next(line for line in changed if line.startswith("Cw0")) == "Cw0 OUT VSS 1.2e-15"


def test_a_schematic_missing_from_a_commit_fails():
    with pytest.raises(BenchError, match="holds no cells/nothing.spice"):
        offset_budget.read_netlist(offset_budget.ROOT / "cells" / "nothing.spice", "HEAD")


def test_a_netlist_without_the_cell_fails():
    lines, _ = cell("pair.spice")
    with pytest.raises(BenchError, match="no subcircuit error_amp"):
        offset_budget.without_mismatch(lines, "error_amp", lambda instance: True)


# Arguments

@pytest.mark.parametrize("text, seeds", [("3", (1, 2, 3)), ("21-23", (21, 22, 23)), (" 5 - 5 ", (5,))])
def test_seed_ranges(text, seeds):
    assert offset_budget.seed_range(text) == seeds


@pytest.mark.parametrize("text", ["0", "4-2", "0-3", "a", "1,2", "-3", ""])
def test_bad_seed_ranges(text):
    with pytest.raises(Usage):
        offset_budget.seed_range(text)


def test_group_takes_its_own_seeds_or_the_default():
    assert offset_budget.group_request("tail", (1, 2)) == ("tail", (1, 2))
    assert offset_budget.group_request("mirror_loads:3", (1,)) == ("mirror_loads", (1, 2, 3))
    with pytest.raises(Usage, match="unknown group 'mirrors'"):
        offset_budget.group_request("mirrors:3", (1,))


def test_bad_arguments_stop_with_a_message(capsys):
    for argv in (["--corner", "nokit"], ["--netlists", "layout"], ["-j", "0"], ["--groups", "tail:2", "tail:1-2"],
                 ["--revision", "nokit"]):
        with pytest.raises(SystemExit) as stop:
            offset_budget.parse_arguments(argv)
        assert stop.value.code == 2
        assert "error:" in capsys.readouterr().err


def test_groups_of_the_parts_cover_the_amplifier_transistors_once():
    names = [name for group in offset_budget.PARTS for name in offset_budget.GROUPS[group][1]["error_amp"]]
    schematic = (offset_budget.ROOT / "cells" / "error_amp.spice").read_text()
    transistors = re.findall(r"(?m)^(XM\w+)\s.*\bsg13_hv_[np]mos\b", schematic)
    assert len(names) == len(set(names))
    assert sorted(names) == sorted(transistors)


# Log reading

def test_settled_regulating_run_gives_its_offset():
    assert offset_budget.reading(log(os=-0.903e-3), 3.3, 27.0, "run") == pytest.approx(-0.903e-3)


def test_unsettled_run_fails():
    with pytest.raises(BenchError, match="not settled, the offset moved 12.0 uV"):
        offset_budget.reading(log(os=1e-3, before=0.988e-3), 3.3, 27.0, "run")


def test_run_that_does_not_regulate_fails():
    with pytest.raises(BenchError, match="not regulating"):
        offset_budget.reading(log(vout=1.05), 3.3, 27.0, "run")
    with pytest.raises(BenchError, match="not regulating"):
        offset_budget.reading(log(v1=3.28), 3.3, 27.0, "run")


def test_timestep_too_small_fails_whatever_was_printed():
    with pytest.raises(BenchError, match="Timestep too small"):
        offset_budget.reading(log(extra="doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n"), 3.3, 27.0, "run")


def test_missing_figure_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("budget_nres"))
    with pytest.raises(BenchError, match="missing nres"):
        offset_budget.reading(text, 3.3, 27.0, "run")


# Statistics

def test_spread_about_the_nominal():
    found = offset_budget.spread([1.0, 3.0, -1.0, 5.0], 1.0)
    assert found.count == 4
    assert found.rms == pytest.approx(math.sqrt((0 + 4 + 4 + 16) / 4))
    assert found.std == pytest.approx(math.sqrt((1 + 1 + 9 + 9) / 3))
    assert found.mean == pytest.approx(1.0)


def test_failed_samples_are_left_out_not_zero():
    assert offset_budget.spread([2.0, math.nan, -2.0], 0.0).count == 2
    assert offset_budget.spread([2.0, math.nan, -2.0], 0.0).rms == pytest.approx(2.0)


def test_empty_and_single_spreads():
    assert offset_budget.spread([math.nan], 0.0).count == 0
    assert math.isnan(offset_budget.spread([math.nan], 0.0).rms)
    single = offset_budget.spread([3.0], 1.0)
    assert (single.rms, math.isnan(single.std)) == (2.0, True)


def test_root_sum_square_and_seed_text():
    assert offset_budget.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert offset_budget.seed_text(range(21, 41)) == "21-40"
    assert offset_budget.seed_text([4]) == "4"
    assert offset_budget.seed_text([1, 3, 4]) == "1,3,4"


def test_interval_of_a_sigma_widens_with_fewer_seeds():
    assert offset_budget.interval(1.0, 20) == pytest.approx((0.7980, 1.3576), abs=1e-4)
    assert offset_budget.interval(2.0, 10) == pytest.approx((1.4782, 3.1861), abs=1e-4)
    assert all(math.isnan(bound) for bound in offset_budget.interval(math.nan, 0))
