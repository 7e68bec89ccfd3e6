"""Production trim of Lioq at 27 C, from a readings file of `code volts` lines (one reading a line, `#` starts a comment).

The tester measures VOUT at two trim codes. Because the divider's taps are
graded for equal steps, VOUT(c) = V0 + k c, so the two readings give k and V0,
and we pick the code whose predicted output is nearest the target.
"""

import argparse
import math
import sys
from dataclasses import dataclass

TARGET_V = 1.2
NOMINAL_STEP_V = 0.005 * TARGET_V
STEP_MIN_V = 0.25 * NOMINAL_STEP_V
STEP_MAX_V = 2.0 * NOMINAL_STEP_V
LIVE_MIN_V = 0.6
LIVE_MAX_V = 2.0
CODE_MIN = -8
CODE_MAX = 7
BITS = 4


class TrimError(ValueError):
    """Readings that the trim cannot use."""


@dataclass(frozen=True)
class Reading:
    code: int
    vout: float
    line: int | None = None


@dataclass(frozen=True)
class TrimResult:
    code: int
    bits: tuple[int, int, int, int]
    intercept_v: float
    step_v: float
    ideal_code: float
    clamped: bool
    predicted_vout: float
    predicted_error_pct: float


# Code and pins

def code_to_bits(code):
    """Return (TRIM0, TRIM1, TRIM2, TRIM3) for a code in -8..7."""
    if not isinstance(code, int) or isinstance(code, bool):
        raise TrimError(f"code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    word = code % (1 << BITS)
    return tuple((word >> index) & 1 for index in range(BITS))


def bits_to_code(bits):
    """Return the code of (TRIM0, TRIM1, TRIM2, TRIM3), TRIM3 being the sign."""
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise TrimError(f"bits {tuple(bits)!r} are not four values of 0 or 1")
    word = sum(bit << index for index, bit in enumerate(bits))
    return word - (1 << BITS) if bits[BITS - 1] else word


# Arithmetic

def check_reading(code, vout):
    code_to_bits(code)
    if not isinstance(vout, (int, float)) or not math.isfinite(vout):
        raise TrimError(f"voltage {vout!r} is not a finite number")
    if not LIVE_MIN_V <= vout <= LIVE_MAX_V:
        raise TrimError(
            f"{vout:g} V at code {code} is outside {LIVE_MIN_V:g} to "
            f"{LIVE_MAX_V:g} V, so the regulator is not running")


def fit_line(first, second):
    """Return (V0, k) of the line through two readings, in volts and volts per code."""
    if first.code == second.code:
        raise TrimError(f"code {first.code} is read twice, two codes are needed")
    low, high = sorted((first, second), key=lambda reading: reading.code)
    step = (high.vout - low.vout) / (high.code - low.code)
    intercept = low.vout - step * low.code
    return intercept, step


def check_step(step):
    if step == 0:
        raise TrimError("both readings are equal, so there is no step")
    if step < 0:
        raise TrimError(
            f"step of {step * 1e3:.4f} mV per code has the wrong sign "
            "(VOUT must rise with the code)")
    if not STEP_MIN_V <= step <= STEP_MAX_V:
        raise TrimError(
            f"step of {step * 1e3:.4f} mV per code is outside "
            f"{STEP_MIN_V * 1e3:g} to {STEP_MAX_V * 1e3:g} mV")


def choose_code(intercept, step, target=TARGET_V):
    ideal = (target - intercept) / step
    nearest = math.floor(ideal + 0.5)
    code = min(max(nearest, CODE_MIN), CODE_MAX)
    vout = intercept + step * code
    return TrimResult(
        code=code,
        bits=code_to_bits(code),
        intercept_v=intercept,
        step_v=step,
        ideal_code=ideal,
        clamped=code != nearest,
        predicted_vout=vout,
        predicted_error_pct=100.0 * (vout - target) / target,
    )


def check_target(target):
    if not isinstance(target, (int, float)) or not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite number")
    if not LIVE_MIN_V <= target <= LIVE_MAX_V:
        raise TrimError(
            f"target {target:g} V is outside {LIVE_MIN_V:g} to {LIVE_MAX_V:g} V")


def trim(code_a, vout_a, code_b, vout_b, target=TARGET_V):
    """Trim from two readings given as numbers, as the simulation bench calls it."""
    check_target(target)
    check_reading(code_a, vout_a)
    check_reading(code_b, vout_b)
    intercept, step = fit_line(Reading(code_a, vout_a), Reading(code_b, vout_b))
    check_step(step)
    return choose_code(intercept, step, target)


# Readings file

def parse_readings(text, source="readings"):
    readings = []
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{source}: line {number}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimError(f"{where}: expected 'code volts', got {len(fields)} fields")
        try:
            code = int(fields[0])
        except ValueError:
            raise TrimError(f"{where}: code {fields[0]!r} is not an integer") from None
        try:
            vout = float(fields[1])
        except ValueError:
            raise TrimError(f"{where}: voltage {fields[1]!r} is not a number") from None
        try:
            check_reading(code, vout)
        except TrimError as error:
            raise TrimError(f"{where}: {error}") from None
        for earlier in readings:
            if earlier.code == code:
                raise TrimError(
                    f"{where}: code {code} is read again (first at line {earlier.line})")
        readings.append(Reading(code, vout, number))
    return readings


def trim_readings(readings, target=TARGET_V, source="readings"):
    if len(readings) < 2:
        found = ", ".join(f"line {reading.line}" for reading in readings) or "none"
        raise TrimError(
            f"{source}: {len(readings)} reading(s) ({found}), two codes are needed")
    if len(readings) > 2:
        raise TrimError(
            f"{source}: line {readings[2].line}: a third reading, the trim takes exactly two")
    check_target(target)
    first, second = readings
    try:
        return trim(first.code, first.vout, second.code, second.vout, target)
    except TrimError as error:
        raise TrimError(f"{source}: lines {first.line} and {second.line}: {error}") from None


def read_readings(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot be read ({error})") from None
    return parse_readings(text, str(path))


# Command line

def report(result):
    lines = [
        f"code = {result.code}",
        f"predicted_vout = {result.predicted_vout:.6f}",
        f"predicted_error_pct = {result.predicted_error_pct:.4f}",
        f"step_mv = {result.step_v * 1e3:.4f}",
        f"intercept_v = {result.intercept_v:.6f}",
        f"clamped = {int(result.clamped)}",
    ]
    lines += [f"trim{index} = {bit}" for index, bit in enumerate(result.bits)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lioq.trim",
        description="Pick the trim code of Lioq from two VOUT readings.")
    parser.add_argument("readings", help="file of 'code volts' lines, # starts a comment")
    parser.add_argument("--target", type=float, default=TARGET_V, help="target VOUT in volts")
    arguments = parser.parse_args(argv)

    try:
        readings = read_readings(arguments.readings)
        result = trim_readings(readings, arguments.target, arguments.readings)
    except TrimError as error:
        print(f"lioq.trim: error: {error}", file=sys.stderr)
        return 1

    print(report(result))
    if result.clamped:
        print(
            f"lioq.trim: note: code clamped to {result.code}, "
            f"the ideal code is {result.ideal_code:.2f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
