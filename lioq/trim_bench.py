"""Trim bench: one mismatch sample trimmed once at 27 C and 1 mA, then held over supply and temperature."""

import math
import os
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
SETTLE_TOLERANCE_V = 2e-5

# Schedule of one transient. Each point is read as the mean over two windows in
# turn, and the two must agree. VIN moves in 20 us because a fast fall can leave
# the bias reference in its dead state. The trim pins move in 10 ns: with 1 us
# edges the transient stopped with 'timestep too small' where a level shifter
# flipped inside the edge, and so it did with steps of 5 us. The first point is
# read 200 us after the operating point. After 100 us one point's VOUT still moved
# by 20.4 uV between its windows (tt sample 5, code 2, 3.3 V, 27 C, clean-clone
# run of commit c794af3), against the 20 uV that a settled point may move, and
# after 120 us eight samples' first points at -20 C moved by 20.1 to 29.5 uV, all
# of them runs whose operating point had stopped at 50 us (that of commit 56c9537).
START_SETTLE_S = 200e-6
WINDOW_S = 10e-6
CODE_EDGE_S = 10e-9
CODE_SETTLE_S = 40e-6
VIN_EDGE_S = 20e-6
VIN_SETTLE_S = 80e-6
MAX_STEP_S = 1e-6

# Transient operating points from rest (step, stop, supply ramp) and the solver,
# tried in turn. Each can stop with 'timestep too small' in some sample. The
# points that a transient did not reach are run again with the next. The first
# two stop once the start-up is over, and the transient settles the rest in its
# longer steps. With bias_gen and enable drawn the first stopped at 85 C in most
# samples; the second, with 50 ns steps, then ran such a sample's two runs in 55 s
# against 72 s with 100 ns steps over 150 us, and read VOUT within 22 uV of them
# after the first 100 us (tt sample 1). Both solve with KLU, the configuration's
# solver, which stopped at the start more often than Sparse 1.3, so the later
# settings are the Sparse 1.3 ones that ran every sample of every corner in the
# clean-clone run of commit 4c2044a. Newton stays at the configuration's reltol of
# 1e-4: at 1e-3 an untrimmed run took 3,453 iterations against 5,478 (tt sample 2),
# but at fast the first settings failed more often, and the 20 samples took as
# long as before.
OPTRAN_SETTINGS = (("200n 50u 0", "klu"), ("50n 50u 0", "klu"), ("200n 50u 0", "sparse"), ("100n 150u 0", "sparse"),
                   ("50n 150u 0", "sparse"), ("100n 150u 10u", "sparse"), ("20n 100u 0", "sparse"))

# Nodes written for each transient, in this order after the time column
NODES = ("v(vout)", "v(xdut.xbias.nres)", "v(xdut.xos.npg)", "v(xdut.xos.nbd)", "v(xdut.xos.ndis)")


class BenchError(RuntimeError):
    """A simulation that failed, or a point where the regulator was not alive or not settled."""


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def target_v(code):
    return trim.TARGET_V * (1 + 0.005 * code)


def pin_levels(code):
    return [LOGIC_HIGH_V * bit for bit in trim.code_to_bits(code)]


def groups(points):
    """Indices of the points, one list per temperature, run from the highest VIN down.

    At each lower VIN the points at the last code come first, so that the
    supply and the code seldom have to move twice.
    """
    temperatures = []
    for _, _, temp in points:
        if temp not in temperatures:
            temperatures.append(temp)
    result = []
    for temp in temperatures:
        indices = [index for index, point in enumerate(points) if point[2] == temp]
        order = []
        for vin in sorted({points[index][1] for index in indices}, reverse=True):
            level = [index for index in indices if points[index][1] == vin]
            if order:
                last_code = points[order[-1]][0]
                level.sort(key=lambda index: points[index][0] != last_code)
            order += level
        result.append(order)
    return result


def schedule(points):
    """Reading windows of each point and the corners of the VIN and trim pin sources.

    The first point is read START_SETTLE_S after the transient operating point.
    Each later point begins with its edges, which start together, and is read
    once the slower of them has settled.
    """
    windows = []
    vin_corners = [(0.0, points[0][1])]
    pin_corners = [[(0.0, level)] for level in pin_levels(points[0][0])]
    time = START_SETTLE_S
    for number, (code, vin, _) in enumerate(points):
        if number:
            last_code, last_vin, _ = points[number - 1]
            wait = 0.0
            for corners, old, new in zip(pin_corners, pin_levels(last_code), pin_levels(code)):
                if old != new:
                    corners += [(time, old), (time + CODE_EDGE_S, new)]
                    wait = CODE_EDGE_S + CODE_SETTLE_S
            if vin != last_vin:
                vin_corners += [(time, last_vin), (time + VIN_EDGE_S, vin)]
                wait = VIN_EDGE_S + VIN_SETTLE_S
            time += wait
        windows.append((time, time + WINDOW_S, time + 2 * WINDOW_S))
        time += 2 * WINDOW_S
    vin_corners.append((time, points[-1][1]))
    for corners, level in zip(pin_corners, pin_levels(points[-1][0])):
        corners.append((time, level))
    return windows, vin_corners, pin_corners, time


def pwl(corners):
    return "[ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in corners) + " ]"


def deck_text(runs, header, netlist, optran=OPTRAN_SETTINGS[0], data="data"):
    """One deck with a transient for each run of points; run k writes its nodes to DATA_k.txt."""
    lines = [
        "* Lioq trim bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "lioq_ldo.spice"}"',
        "vsup vsup 0 pwl(0 3.3 1 3.3)",
        "rin vsup vin 1",
        f"vref_src vref_src 0 {setting('VREF')}",
        "rref vref_src vref 20k",
        "cref vref 0 1p",
    ]
    for bit in range(trim.BITS):
        lines += [f"vtrim{bit} trim{bit}_src 0 pwl(0 0 1 0)", f"rtrim{bit} trim{bit}_src trim{bit} 10k"]
    lines += [
        "ren vin en 10k",
        "xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en lioq_ldo",
        f"cl vout 0 {CLOAD_F}",
        # a current sink that fades out below 0.3 V, so the operating point from rest stays above VSS
        f"bload vout 0 i = tanh(max(v(vout), 0)/0.1)*{LOAD_A}",
        ".control",
        "option noinit",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(NODES),
        f"option {optran[1]}",
        f"optran 0 0 0 {optran[0]}",
    ]
    for number, points in enumerate(runs):
        _, vin_corners, pin_corners, stop = schedule(points)
        # no plot of an earlier run is left to write, so a run whose operating
        # point fails writes no data rather than the last run's
        lines += ["destroy all", f"option temp={points[0][2]}", f"alter @vsup[pwl] = {pwl(vin_corners)}"]
        lines += [f"alter @vtrim{bit}[pwl] = {pwl(corners)}" for bit, corners in enumerate(pin_corners)]
        lines += [f"tran 1u {stop:.9g} 0 {MAX_STEP_S:.9g}", f"wrdata {data}_{number}.txt " + " ".join(NODES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(runs, name, optran):
    """One ngspice run of groups of points: the text that each run wrote, None where it wrote nothing."""
    folder = Path(setting("DIR"))
    files = [folder / f"{name}_{number}.txt" for number in range(len(runs))]
    for path in files:
        path.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(runs, setting("HEADER"), setting("NETLIST"), optran, name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return [path.read_text() if path.exists() else None for path in files]


def simulate(points, name):
    """VOUT at each (code, vin, temp) point, judged as settled and regulating.

    The points of each temperature are one transient from rest, stepped from point
    to point, and every temperature is a transient of the same deck. The points
    that a transient did not reach, because it stopped early, are run again with
    the next operating-point setting. A point that was read is judged as read, so
    one that does not regulate fails the bench rather than being run again.
    """
    done = {}
    pending = list(range(len(points)))
    for attempt, optran in enumerate(OPTRAN_SETTINGS):
        if not pending:
            break
        grouped = [[pending[index] for index in group] for group in groups([points[index] for index in pending])]
        runs = [[points[index] for index in group] for group in grouped]
        deck = f"{name}_{attempt}"
        for number, (group, text) in enumerate(zip(grouped, run_deck(runs, deck, optran))):
            if text is None:
                continue
            windows = schedule(runs[number])[0]
            for index, values in zip(group, readings(text, windows, f"{deck}_{number}.txt")):
                if values is not None:
                    done[index] = values
        pending = [index for index in pending if index not in done]
    if pending:
        raise BenchError(f"ngspice failed in {name} at point {pending[0]} with every operating-point setting; "
                         f"see {name}_*.log")
    return [judge(done[index], points[index], f"{name} point {index}") for index in range(len(points))]


def table(text, name):
    """Rows of a data file as [time, nodes...], up to the first row that is not finite.

    A transient that diverged ends its usable data there; a line that is not
    numbers at all is a garbled file, and fails.
    """
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time", *NODES]:
        raise BenchError(f"{name}: the header is not 'time {' '.join(NODES)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{name}: line {number} is not numbers: {line.strip()!r}") from None
        if len(row) != 1 + len(NODES):
            raise BenchError(f"{name}: line {number} holds {len(row)} values, not {1 + len(NODES)}")
        if not all(math.isfinite(value) for value in row):
            break
        if rows and row[0] <= rows[-1][0]:
            raise BenchError(f"{name}: time does not rise at line {number}")
        rows.append(row)
    return rows


def mean(rows, column, start, end):
    """Mean of one column from start to end, trapezoidal, with the ends interpolated."""
    def value_at(time):
        for before, after in zip(rows, rows[1:]):
            if before[0] <= time <= after[0]:
                return before[column] + (after[column] - before[column]) * (time - before[0]) / (after[0] - before[0])
        raise BenchError(f"time {time:g} s is outside the data")

    inside = [(row[0], row[column]) for row in rows if start < row[0] < end]
    samples = [(start, value_at(start))] + inside + [(end, value_at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(samples, samples[1:]))
    return area / (end - start)


def readings(text, windows, name):
    """Figures (vout_a, vout, nres, pgoff, dis) of each point's windows, None where the data ends first.

    vout_a is the mean over the first window, the others over the second.
    """
    rows = table(text, name)
    figures = []
    for first, second, end in windows:
        if len(rows) < 2 or rows[-1][0] < end * (1 - 1e-9):
            figures.append(None)
            continue
        end = min(end, rows[-1][0])
        vout, nres, npg, nbd, dis = (mean(rows, column, second, end) for column in range(1, 1 + len(NODES)))
        figures.append([mean(rows, 1, first, second), vout, nres, npg - nbd, dis])
    return figures


def judge(values, point, name):
    """VOUT of one point, checked as settled and regulating."""
    code, vin, temp = point
    vout_a, vout, nres, pgoff, dis = values
    if abs(vout - vout_a) > SETTLE_TOLERANCE_V:
        raise BenchError(f"{name}: not settled at code {code}, {vin} V, {temp} C "
                         f"(vout moved by {(vout - vout_a) * 1e6:.1f} uV between its two windows)")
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
    temps = (float(setting("TEMP_MIN")), temp_trim, float(setting("TEMP_MAX")))
    held = [(vin, temp) for vin in (vin_min, vin_max) for temp in temps]

    # trim readings; the first is also the untrimmed output at the trim's own supply and temperature
    first = simulate([(0, vin_max, temp_trim), (SECOND_CODE, vin_max, temp_trim)], "untrimmed")
    result = trim.trim(0, first[0], SECOND_CODE, first[1])

    # untrimmed and trimmed output over the same conditions, with the code 0
    # reading at the trim's own conditions repeated to show the draw is the same
    second = [(0, vin_max, temp_trim)] + [(0, vin, temp) for vin, temp in held if (vin, temp) != (vin_max, temp_trim)]
    second += [(result.code, vin, temp) for vin, temp in held]
    values = simulate(second, "held")
    if abs(values[0] - first[0]) > REPEAT_TOLERANCE_V:
        raise BenchError(f"the repeated code 0 point moved by {1e3 * (values[0] - first[0]):.3f} mV between runs")
    untrimmed = first[:1] + values[1:len(held)]
    trimmed = values[len(held):]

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
