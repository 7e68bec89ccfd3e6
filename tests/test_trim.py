import subprocess
import sys
from pathlib import Path

import pytest

from lioq import trim
from lioq.trim import Reading, TrimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"


def run_file(name, **options):
    path = CASES / name
    return trim.trim_readings(trim.read_readings(path), source=str(path), **options)


# Code and pins

@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0)),
    (1, (1, 0, 0, 0)),
    (6, (0, 1, 1, 0)),
    (7, (1, 1, 1, 0)),
    (-1, (1, 1, 1, 1)),
    (-4, (0, 0, 1, 1)),
    (-8, (0, 0, 0, 1)),
])
def test_code_bits(code, bits):
    assert trim.code_to_bits(code) == bits
    assert trim.bits_to_code(bits) == code


def test_code_bits_round_trip():
    codes = [trim.bits_to_code(trim.code_to_bits(code)) for code in range(-8, 8)]
    assert codes == list(range(-8, 8))
    assert len({trim.code_to_bits(code) for code in range(-8, 8)}) == 16


@pytest.mark.parametrize("code", [8, -9, 1.0, True])
def test_code_outside_pins(code):
    with pytest.raises(TrimError):
        trim.code_to_bits(code)


# Known divider errors

def test_offset_high():
    # V0 = 1.2 x 1.018 = 1.2216 V, k = 6 mV, read at -4 and +3:
    # 1.2216 - 0.024 = 1.1976 V and 1.2216 + 0.018 = 1.2396 V.
    # Ideal code (1.2 - 1.2216) / 0.006 = -3.6, so code -4 (bits 0011).
    # VOUT(-4) = 1.1976 V, error (1.1976 - 1.2) / 1.2 = -0.2 %.
    result = run_file("high_1p8.txt")
    assert result.step_v == pytest.approx(0.006, abs=1e-9)
    assert result.intercept_v == pytest.approx(1.2216, abs=1e-9)
    assert result.ideal_code == pytest.approx(-3.6, abs=1e-6)
    assert result.code == -4
    assert result.bits == (0, 0, 1, 1)
    assert not result.clamped
    assert result.predicted_vout == pytest.approx(1.1976, abs=1e-9)
    assert result.predicted_error_pct == pytest.approx(-0.2, abs=1e-6)


def test_offset_low_step_low():
    # V0 = 1.2 x 0.973 = 1.1676 V, k = 0.97 x 6 mV = 5.82 mV, read at -8 and +7:
    # 1.1676 - 0.04656 = 1.12104 V and 1.1676 + 0.04074 = 1.20834 V.
    # Ideal code (1.2 - 1.1676) / 0.00582 = 5.567, so code 6 (bits 0110).
    # VOUT(6) = 1.1676 + 0.03492 = 1.20252 V, error 0.00252 / 1.2 = +0.21 %.
    result = run_file("low_2p7.txt")
    assert result.step_v == pytest.approx(0.00582, abs=1e-9)
    assert result.intercept_v == pytest.approx(1.1676, abs=1e-9)
    assert result.ideal_code == pytest.approx(0.0324 / 0.00582, abs=1e-6)
    assert result.code == 6
    assert result.bits == (0, 1, 1, 0)
    assert result.predicted_vout == pytest.approx(1.20252, abs=1e-9)
    assert result.predicted_error_pct == pytest.approx(0.21, abs=1e-6)


def test_bench_call_matches_file():
    from_numbers = trim.trim(-8, 1.12104, 7, 1.20834)
    assert from_numbers == run_file("low_2p7.txt")


def test_other_target():
    # Same chip aimed at 1.23 V: ideal code (1.23 - 1.2216) / 0.006 = 1.4, so code 1.
    # VOUT(1) = 1.2276 V, error -0.0024 / 1.23 = -0.19512 %.
    result = run_file("high_1p8.txt", target=1.23)
    assert result.code == 1
    assert result.predicted_error_pct == pytest.approx(-0.24 / 1.23, abs=1e-6)


# Order of the readings

def test_line_order_does_not_matter():
    assert run_file("high_1p8.txt") == run_file("high_1p8_swapped.txt")
    assert trim.trim(3, 1.2396, -4, 1.1976) == trim.trim(-4, 1.1976, 3, 1.2396)


def test_swapped_codes_reverse_the_step():
    _, step = trim.fit_line(Reading(-4, 1.1976), Reading(3, 1.2396))
    _, reversed_step = trim.fit_line(Reading(-4, 1.2396), Reading(3, 1.1976))
    assert step == pytest.approx(0.006, abs=1e-9)
    assert reversed_step == pytest.approx(-0.006, abs=1e-9)
    with pytest.raises(TrimError, match=r"lines 2 and 3: step of -6\.0000 mV .*wrong sign"):
        run_file("bad_codes_swapped.txt")


# Clamping

@pytest.mark.parametrize("name, code, ideal, vout, error_pct", [
    # V0 = 1.26 V: ideal (1.2 - 1.26) / 0.006 = -10, clamped to -8.
    # VOUT(-8) = 1.26 - 0.048 = 1.212 V, error +1.0 %.
    ("high_5.txt", -8, -10.0, 1.212, 1.0),
    # V0 = 1.14 V: ideal (1.2 - 1.14) / 0.006 = +10, clamped to 7.
    # VOUT(7) = 1.14 + 0.042 = 1.182 V, error -1.5 %.
    ("low_5.txt", 7, 10.0, 1.182, -1.5),
])
def test_clamped(name, code, ideal, vout, error_pct):
    result = run_file(name)
    assert result.clamped
    assert result.code == code
    assert result.ideal_code == pytest.approx(ideal, abs=1e-6)
    assert result.predicted_vout == pytest.approx(vout, abs=1e-9)
    assert result.predicted_error_pct == pytest.approx(error_pct, abs=1e-6)


# Bad readings

@pytest.mark.parametrize("name, message", [
    ("bad_one_reading.txt", r"1 reading\(s\) \(line 2\), two codes are needed"),
    ("bad_empty.txt", r"0 reading\(s\) \(none\), two codes are needed"),
    ("bad_not_number.txt", r"line 2: voltage '1\.23g6' is not a number"),
    ("bad_nan.txt", r"line 1: voltage nan is not a finite number"),
    ("bad_inf.txt", r"line 2: voltage inf is not a finite number"),
    ("bad_three_fields.txt", r"line 1: expected 'code volts', got 3 fields"),
    ("bad_one_field.txt", r"line 2: expected 'code volts', got 1 fields"),
    ("bad_code_fraction.txt", r"line 2: code '2\.5' is not an integer"),
    ("bad_code_range.txt", r"line 2: code 8 is outside -8\.\.7"),
    ("bad_same_code.txt", r"line 2: code 3 is read again \(first at line 1\)"),
    ("bad_dead.txt", r"line 2: 0\.0123 V at code -4 is outside 0\.6 to 2 V"),
    ("bad_dropout.txt", r"line 2: 3\.299 V at code -4 is outside 0\.6 to 2 V"),
    ("bad_equal.txt", r"lines 1 and 2: both readings are equal"),
    ("bad_step_large.txt", r"lines 2 and 3: step of 20\.0000 mV per code is outside 1\.5 to 12 mV"),
    ("bad_step_small.txt", r"lines 2 and 3: step of 1\.0000 mV per code is outside 1\.5 to 12 mV"),
])
def test_bad_file(name, message):
    with pytest.raises(TrimError, match=message) as caught:
        run_file(name)
    assert str(caught.value).startswith(str(CASES / name))


def test_third_reading():
    text = "-4 1.1976\n3 1.2396\n0 1.2216\n"
    with pytest.raises(TrimError, match=r"line 3: a third reading"):
        trim.trim_readings(trim.parse_readings(text))


@pytest.mark.parametrize("arguments", [
    (0, 1.2, 0, 1.21),
    (0, float("nan"), 3, 1.2),
    (-9, 1.2, 3, 1.218),
    (-4, 1.2, 3, 1.2),
    (-4, 1.1976, 3, 1.2396, float("inf")),
])
def test_bad_bench_call(arguments):
    with pytest.raises(TrimError):
        trim.trim(*arguments)


# Command line

def command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "lioq.trim", *arguments],
        cwd=ROOT, capture_output=True, text=True, check=False)


def test_command_good_file():
    finished = command(str(CASES / "low_2p7.txt"))
    assert finished.returncode == 0, finished.stderr
    values = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert values["code"] == "6"
    assert float(values["predicted_vout"]) == pytest.approx(1.20252, abs=1e-6)
    assert float(values["predicted_error_pct"]) == pytest.approx(0.21, abs=1e-4)
    assert float(values["step_mv"]) == pytest.approx(5.82, abs=1e-4)
    assert values["clamped"] == "0"
    assert [values[f"trim{index}"] for index in range(4)] == ["0", "1", "1", "0"]
    assert finished.stderr == ""


def test_command_clamped_file():
    finished = command(str(CASES / "high_5.txt"))
    assert finished.returncode == 0, finished.stderr
    assert "code = -8\n" in finished.stdout
    assert "clamped = 1\n" in finished.stdout
    assert "clamped to -8" in finished.stderr


def test_command_bad_file():
    path = CASES / "bad_not_number.txt"
    finished = command(str(path))
    assert finished.returncode == 1
    assert finished.stdout == ""
    assert finished.stderr == (
        f"lioq.trim: error: {path}: line 2: voltage '1.23g6' is not a number\n")


def test_command_missing_file():
    finished = command(str(CASES / "absent.txt"))
    assert finished.returncode == 1
    assert finished.stderr.startswith("lioq.trim: error: ")
    assert "cannot be read" in finished.stderr
    assert len(finished.stderr.splitlines()) == 1
