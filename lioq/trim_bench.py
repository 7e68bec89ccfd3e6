"""Trim bench: one mismatch sample trimmed once at 27 C and 1 mA, then held over supply and temperature."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lioq import trim

ROOT = Path(__file__).resolve().parents[1]
LOAD_A = 1e-3
CLOAD_F = 100e-12
SECOND_CODE = -8
LOGIC_HIGH_V = 1.2
NRES_NOMINAL_V = 0.0825
DISCHARGE_REST_V = 0.1
REPEAT_TOLERANCE_V = 1e-4

# Transient operating points from rest (step, stop, supply ramp), tried in turn.
# Each can stop with 'timestep too small' at some point of some sample. A group
# of points runs on the first; a point of it that printed nothing is run again
# alone with the others in turn, so one hard point costs only its own retries.
OPTRAN_SETTINGS = ("200n 150u 0", "100n 150u 0", "50n 150u 0", "100n 150u 10u", "20n 100u 0")


class BenchError(RuntimeError):
    """A simulation that failed, or a point where the regulator was not alive."""


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def target_v(code):
    return trim.TARGET_V * (1 + 0.005 * code)


def deck_text(points, header, netlist, optran=OPTRAN_SETTINGS[0]):
    lines = [
        "* Lioq trim bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "lioq_ldo.spice"}"',
        "vsup vsup 0 3.3",
        "rin vsup vin 1",
        f"vref_src vref_src 0 {setting('VREF')}",
        "rref vref_src vref 20k",
        "cref vref 0 1p",
    ]
    for bit in range(trim.BITS):
        lines += [f"vtrim{bit} trim{bit}_src 0 0", f"rtrim{bit} trim{bit}_src trim{bit} 10k"]
    lines += [
        "xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 lioq_ldo",
        f"cl vout 0 {CLOAD_F}",
        # a current sink that fades out below 0.3 V, so the operating point from rest stays above VSS
        f"bload vout 0 i = tanh(max(v(vout), 0)/0.1)*{LOAD_A}",
        ".control",
        # Each point is its own transient operating point from rest, since
        # Newton steps from the last point fall into singular matrices.
        f"optran 0 0 0 {optran}",
    ]
    for index, (code, vin, temp) in enumerate(points):
        # no plot of an earlier point is left to read, so a point whose operating
        # point fails prints nothing rather than the last point's values
        lines += ["destroy all", f"alter vsup dc={vin}", f"option temp={temp}"]
        lines += [f"alter vtrim{bit} dc={LOGIC_HIGH_V * level}" for bit, level in enumerate(trim.code_to_bits(code))]
        lines += [
            "op",
            f"let p{index}_vout = v(vout)",
            f"let p{index}_nres = v(xdut.xbias.nres)",
            f"let p{index}_pgoff = v(xdut.xos.npg) - v(xdut.xos.nbd)",
            f"let p{index}_dis = v(xdut.xos.ndis)",
            f"print p{index}_vout p{index}_nres p{index}_pgoff p{index}_dis",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(points, name, optran):
    """One ngspice run of a group of points; its log, whatever ngspice did."""
    folder = Path(setting("DIR"))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(points, setting("HEADER"), setting("NETLIST"), optran))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log


def simulate(points, name):
    """VOUT at each point: the group in one run, then each point that printed no figures alone.

    A point's operating point that stops with 'timestep too small' prints nothing, and
    the points after it still run. Only those points are run again, one at a time, with
    the other settings in turn. A point that printed its figures is judged as printed, so
    a point that does not regulate fails the bench rather than being run again.
    """
    group = f"{name}_0"
    done = printed(run_deck(points, group, OPTRAN_SETTINGS[0]), len(points), group)
    results = []
    for index, point in enumerate(points):
        for attempt, optran in enumerate(OPTRAN_SETTINGS[1:], start=1):
            if index in done:
                break
            alone = f"{name}_p{index}_{attempt}"
            run = printed(run_deck([point], alone, optran), 1, alone)
            if 0 in run:
                done[index] = run[0]
        if index not in done:
            raise BenchError(f"ngspice failed in {name} at point {index} with every operating-point setting; "
                             f"see {group}.log and {name}_p{index}_*.log")
        results.append(judge(done[index], point, f"{name} point {index}"))
    return results


FIGURES = ("vout", "nres", "pgoff", "dis")


def printed(log, count, name):
    """The points of a run that printed all their figures as finite numbers, by index.

    A value that is not a number at all is a garbled log, and fails.
    """
    found = {}
    for key, value in re.findall(r"(?m)^(p\d+_\w+)\s*=\s*(\S+)", log):
        try:
            found[key] = float(value)
        except ValueError:
            raise BenchError(f"{name}: {key} is not a number: {value!r}") from None
    done = {}
    for index in range(count):
        values = [found.get(f"p{index}_{part}") for part in FIGURES]
        if all(value is not None and math.isfinite(value) for value in values):
            done[index] = values
    return done


def judge(values, point, name):
    """VOUT of one point, checked as regulating."""
    code, vin, temp = point
    vout, nres, pgoff, dis = values
    alive = (abs(vout / target_v(code) - 1) < 0.05 and nres > NRES_NOMINAL_V / 2 and abs(pgoff) < 0.01
             and dis < DISCHARGE_REST_V)
    if not alive:
        raise BenchError(f"{name}: not regulating at code {code}, {vin} V, {temp} C "
                         f"(vout {vout:.4f} V, nres {nres * 1e3:.1f} mV, pull-down gate offset {pgoff * 1e3:.1f} mV, "
                         f"discharge gate {dis * 1e3:.1f} mV)")
    return vout


def worst_pct(values):
    """Worst output error against 1.2 V, in percent."""
    return max(100 * abs(value / trim.TARGET_V - 1) for value in values)


def main():
    vin_min, vin_max = float(setting("VIN_MIN")), float(setting("VIN_MAX"))
    temp_trim = float(setting("TEMP_TRIM"))
    held = [(vin, temp) for vin in (vin_min, vin_max)
            for temp in (float(setting("TEMP_MIN")), temp_trim, float(setting("TEMP_MAX")))]

    # trim readings, then the untrimmed output over the same conditions; the first
    # reading is also the untrimmed output at the trim's own supply and temperature
    first = [(0, vin_max, temp_trim), (SECOND_CODE, vin_max, temp_trim)]
    first += [(0, vin, temp) for vin, temp in held if (vin, temp) != (vin_max, temp_trim)]
    readings = simulate(first, "untrimmed")
    result = trim.trim(0, readings[0], SECOND_CODE, readings[1])
    untrimmed = readings[:1] + readings[2:]

    # trimmed output, with the code 0 reading repeated to show the draw is the same
    second = [(0, vin_max, temp_trim)] + [(result.code, vin, temp) for vin, temp in held]
    trimmed = simulate(second, "trimmed")
    if abs(trimmed[0] - readings[0]) > REPEAT_TOLERANCE_V:
        raise BenchError(f"the repeated code 0 point moved by {1e3 * (trimmed[0] - readings[0]):.3f} mV between runs")
    trimmed = trimmed[1:]

    print(f"code = {result.code}")
    print(f"predicted_error_pct = {result.predicted_error_pct:.6g}")
    print(f"untrimmed_error_pct = {worst_pct(untrimmed):.6g}")
    print(f"trimmed_error_pct = {worst_pct(trimmed):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        sys.exit(1)
