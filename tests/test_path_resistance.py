import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "path_resistance" / "stack.tcl"

def run(current_ma, max_ohms, extra=""):
    script = f"""
source {ROOT / 'layout' / 'path_resistance.tcl'}
source {CASE}
{extra}
puts "cuts [path::cuts $pieces]"
puts "ohms [path::resistance $pieces]"
if {{[catch {{path::check case $pieces {current_ma} {max_ohms}}} message]}} {{
    puts stderr $message
    exit 1
}}
"""
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True)


def figures(stdout):
    lines = dict(line.split(" ", 1) for line in stdout.splitlines() if line.startswith(("cuts ", "ohms ")))
    words = lines["cuts"].split()
    return dict(zip(words[::2], map(int, words[1::2]))), float(lines["ohms"])


def test_cuts_and_resistance():
    result = run(10, 1.0)
    assert result.returncode == 0, result.stderr
    cuts, ohms = figures(result.stdout)
    assert cuts == {"TopVia1": 50, "Via4": 100, "Via3": 120, "Via2": 150, "Via1": 200}

    # 0.018 ohm/sq over 5 squares, the cuts at 2.2 and 9 ohm, and twenty 0.5 um stripes fed from one end
    expected = (0.018 * 20 / 4 + 2.2 / 50 + 9 / 100 + 9 / 120 + 9 / 150
                + 0.088 * 10 / 0.5 / 20 / 3 + 9 / 200)
    assert ohms == pytest.approx(expected, rel=1e-9)
    # the stripes carry 0.5 mA each against 2 mA/um over 0.5 um
    assert "densest piece at 50 %" in result.stdout


def test_over_resistance_fails():
    result = run(10, 0.3)
    assert result.returncode != 0
    assert "over 0.3 ohm" in result.stderr


def test_over_current_rule_fails():
    # 20 Via1 cuts carry 0.5 mA each against 0.4 mA
    result = run(10, 1.0, extra="lset pieces end {via Via1 20}")
    assert result.returncode != 0
    assert "over the current rule in: Via1 x20" in result.stderr
