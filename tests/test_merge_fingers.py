import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers" / "pair.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_of_one_device_merge():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert len(merged) == 3
    pmos = params(merged[0])
    assert merged[0][1:6] == ["VIN", "G", "VOUT", "VIN", "sg13_hv_pmos"]
    assert pmos["ng"] == "2"
    assert float(pmos["w"]) == pytest.approx(20e-6)
    # X1 is turned round, so its source area lands on the VIN side with X0's drain area
    assert float(pmos["ad"]) == pytest.approx(3.8e-12)
    assert float(pmos["as"]) == pytest.approx(5.3e-12)
    assert float(pmos["pd"]) == pytest.approx(20.76e-6)
    assert float(pmos["ps"]) == pytest.approx(31.06e-6)


def test_other_lengths_and_elements_stay():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    merged = devices(lines)
    assert merged[1][5] == "sg13_hv_nmos" and params(merged[1])["ng"] == "1"
    assert params(merged[2])["l"] == "0.5u"
    assert "Cw0 VIN VOUT 1.5e-13" in lines
    assert lines[-1] == ".ends pair"


def test_unknown_size_is_an_error():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G B B sg13_hv_nmos w=1u l=1u ad=1q as=0 pd=0 ps=0"])
