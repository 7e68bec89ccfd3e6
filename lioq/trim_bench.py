"""Trim bench: one mismatch sample trimmed once at 27 C and 1 mA, then held over supply and temperature."""

import json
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
# Steps of up to 2 us between the edges: against 1 us every sample at every corner
# kept its code, the trimmed errors moved by at most 0.00002 % and the untrimmed sigma
# by under 1e-6 %, in 552,013 Newton iterations for the 60 samples against 610,605
# (signoff sim of this bench at tt, slow and fast, against the sign-off run of commit
# 14861eb).
MAX_STEP_S = 2e-6

# The first point after a change of temperature inside the transient waits this
# long. At fast sample 3, code 0 and 3.3 V, VOUT was 5.5 uV off 20 us after a step
# from 27 to -20 C and read the 1.2004427 V of a start from rest at -20 C after
# 50 us (a scratch deck on the netlists of the clean-clone run of commit 60491ec,
# every leaf extracted).
TEMP_SETTLE_S = 100e-6

# Kit devices whose temperature an instance parameter offsets from the
# simulator's: the subcircuit, its device inside, and the parameter
TEMPERATURE_DEVICES = {"sg13_hv_nmos": ("n", "nsg13_hv_nmos", "dta", "sg13g2_hv_nmos_psp"),
                       "sg13_hv_pmos": ("n", "nsg13_hv_pmos", "dta", "sg13g2_hv_pmos_psp"),
                       "rhigh": ("n", "nr1", "trise", None)}

# The first point at the trimmed code waits this long after the two readings. The
# transient pauses at the first time point past the readings, up to a step later,
# and the trim pins must not move before it resumes with the code set.
TRIM_PAUSE_S = 5e-6
TRIMMED = "trimmed"

# What ngspice prints where a resume finds no paused transient and runs the last again
RESTART_NOTE = "Note: run starting"

# Transient operating points from rest (step, stop, supply ramp) and the solver.
# Each can stop with 'timestep too small' in some sample, most often inside the
# transient operating point, once every node has turned to NaN (at fast sample 8,
# 27 C, the first setting stopped so after 2.9 s and 2,473 iterations). A
# transient whose operating point failed tries the next setting at once in the
# same deck, which spares a new ngspice run and its parse of the kit's models
# (0.7 s). The trim bench starts from rest once a sample, at 27 C, and steps the
# temperature inside that transient, where every start at -20 and 85 C had been
# another try of these settings (at fast, 7 of the 28 such starts with the first
# setting stopped in the clean-clone run of commit 60491ec). Points that a
# transient did not reach run again from rest, each temperature from its next
# setting. The first two settings stop once the start-up is over, and the
# transient settles the rest in its longer steps. The second, with 50 ns steps,
# ran a sample's two runs in 55 s against 72 s with 100 ns steps over 150 us, and
# read VOUT within 22 uV of them after the first 100 us (tt sample 1). Both solve
# with KLU, the configuration's solver, which stopped at the start more often than
# Sparse 1.3, so the later settings are the Sparse 1.3 ones that ran every sample
# of every corner in the clean-clone run of commit 4c2044a. Newton stays at the
# configuration's reltol of 1e-4: at 1e-3 an untrimmed run took 3,453 iterations
# against 5,478 (tt sample 2), but at fast the first settings failed more often,
# and the 20 samples took as long as before.
OPTRAN_SETTINGS = (("200n 50u 0", "klu"), ("50n 50u 0", "klu"), ("200n 50u 0", "sparse"), ("100n 150u 0", "sparse"),
                   ("50n 150u 0", "sparse"), ("100n 150u 10u", "sparse"), ("20n 100u 0", "sparse"))

# Nodes written for each transient, in this order after the time column
NODES = ("v(vout)", "v(xdut.xbias.nres)", "v(xdut.xos.npg)", "v(xdut.xos.nbd)", "v(xdut.xos.ndis)")


class BenchError(RuntimeError):
    """A simulation that failed, or a point where the regulator was not alive or not settled."""


# what the bench and its step report as a failure rather than a crash
FAILURES = (BenchError, trim.TrimError, OSError, ValueError)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def target_v(code):
    return trim.TARGET_V * (1 + 0.005 * code)


def pin_levels(code):
    """The trim pins' levels for a code; for the trimmed code, not yet known, TRIMMED in their place."""
    if code == TRIMMED:
        return [TRIMMED] * trim.BITS
    return [LOGIC_HIGH_V * bit for bit in trim.code_to_bits(code)]


def filled(pin_corners, code):
    """Pin corners with the levels of code in place of TRIMMED."""
    levels = pin_levels(code)
    return [[(time, levels[bit] if value == TRIMMED else value) for time, value in corners]
            for bit, corners in enumerate(pin_corners)]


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


def schedule(points, pause_at=None):
    """Reading windows of each point and the corners of the VIN and trim pin sources.

    The first point is read START_SETTLE_S after the transient operating point.
    Each later point begins with its edges, which start together, and is read
    once the slower of them has settled. The point pause_at begins TRIM_PAUSE_S
    after the one before it ends, and so does a point at another temperature than
    the one before it, which is read TEMP_SETTLE_S after that at the earliest.
    """
    windows = []
    vin_corners = [(0.0, points[0][1])]
    pin_corners = [[(0.0, level)] for level in pin_levels(points[0][0])]
    time = START_SETTLE_S
    for number, (code, vin, temp) in enumerate(points):
        moved = number and temp != points[number - 1][2]
        if number == pause_at or moved:
            time += TRIM_PAUSE_S
        if number:
            last_code, last_vin, _ = points[number - 1]
            wait = TEMP_SETTLE_S if moved else 0.0
            for corners, old, new in zip(pin_corners, pin_levels(last_code), pin_levels(code)):
                if old != new:
                    corners += [(time, old), (time + CODE_EDGE_S, new)]
                    wait = max(wait, CODE_EDGE_S + CODE_SETTLE_S)
            if vin != last_vin:
                vin_corners += [(time, last_vin), (time + VIN_EDGE_S, vin)]
                wait = max(wait, VIN_EDGE_S + VIN_SETTLE_S)
            time += wait
        windows.append((time, time + WINDOW_S, time + 2 * WINDOW_S))
        time += 2 * WINDOW_S
    vin_corners.append((time, points[-1][1]))
    for corners, level in zip(pin_corners, pin_levels(points[-1][0])):
        corners.append((time, level))
    return windows, vin_corners, pin_corners, time


def pwl(corners):
    return "[ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in corners) + " ]"


def circuit_lines(header, netlist):
    """The regulator with its sources, load and capacitor, and the start of the control section."""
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
        "xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en pg lioq_ldo",
        "cpg pg 0 1p",
        f"cl vout 0 {CLOAD_F}",
        # a current sink that fades out below 0.3 V, so the operating point from rest stays above VSS
        f"bload vout 0 i = tanh(max(v(vout), 0)/0.1)*{LOAD_A}",
        ".control",
        "option noinit",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(NODES),
    ]
    return lines


def source_lines(vin_corners, pin_corners):
    return ([f"alter @vsup[pwl] = {pwl(vin_corners)}"]
            + [f"alter @vtrim{bit}[pwl] = {pwl(corners)}" for bit, corners in enumerate(pin_corners)])


def start_lines(optran):
    """The solver and the transient operating point of the next transient."""
    return [f"option {optran[1]}", f"optran 0 0 0 {optran[0]}"]


def setting_used(number, index):
    """The line that a deck echoes as run number starts with the setting numbered index."""
    return f"trim bench: run {number} with setting {index}"


def last_setting(log, number):
    """The last setting that run number started with, from a deck's log; None if it never started."""
    found = [int(line.rsplit(" ", 1)[1]) for line in log.splitlines()
             if line.startswith(f"trim bench: run {number} with setting ")]
    return max(found) if found else None


def attempt_lines(number, index, body, again=None):
    """Run number's transient with the setting numbered index, and with the next if its operating point failed.

    A transient whose operating point failed leaves a plot without time points,
    and the deck then runs the transient again with the next setting (again in
    place of body, if given). A transient that stops later keeps what it wrote.
    """
    lines = [*start_lines(OPTRAN_SETTINGS[index]), f"echo {setting_used(number, index)}", *body]
    if index + 1 < len(OPTRAN_SETTINGS):
        lines += ["if length(time) > 1", "else", *start_lines(OPTRAN_SETTINGS[index + 1]),
                  f"echo {setting_used(number, index + 1)}", *(body if again is None else again), "end"]
    return lines


def run_lines(points, data, index=0, number=0):
    """One transient for a run of points at one temperature, its nodes written to DATA."""
    _, vin_corners, pin_corners, stop = schedule(points)
    # no plot of an earlier run is left to write, so a run whose operating
    # point fails writes no data rather than the last run's
    body = (["destroy all", f"option temp={points[0][2]}"] + source_lines(vin_corners, pin_corners)
            + [f"tran 1u {stop:.9g} 0 {MAX_STEP_S:.9g}"])
    return attempt_lines(number, index, body) + [f"wrdata {data} " + " ".join(NODES)]


def deck_text(runs, header, netlist, settings=None, data="data"):
    """One deck with a transient for each run of points, each from its own setting; run k writes DATA_k.txt."""
    settings = settings or [0] * len(runs)
    lines = circuit_lines(header, netlist)
    for number, (points, index) in enumerate(zip(runs, settings)):
        lines += run_lines(points, f"{data}_{number}.txt", index, number)
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(runs, name, settings):
    """One ngspice run of groups of points: the text that each run wrote (None where it wrote nothing), and the log."""
    folder = Path(setting("DIR"))
    files = [folder / f"{name}_{number}.txt" for number in range(len(runs))]
    for path in files:
        path.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(runs, setting("HEADER"), setting("NETLIST"), settings, name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return [path.read_text() if path.exists() else None for path in files], log


def tried_after(log, number, index):
    """How many settings run number has tried, once a deck that started it from index has run."""
    last = last_setting(log, number)
    return index + 1 if last is None else last + 1


def simulate(points, name, tried=None):
    """VOUT at each (code, vin, temp) point, judged as settled and regulating.

    The points of each temperature are one transient from rest, stepped from point
    to point, and every temperature is a transient of the same deck. Each
    temperature goes through OPTRAN_SETTINGS on its own, from the first that it
    has not tried (tried maps a temperature to that count): the points that a
    transient did not reach, because it stopped early, are run again from that
    temperature's next setting, and the other temperatures keep theirs. A point
    that was read is judged as read, so one that does not regulate fails the
    bench rather than being run again.
    """
    settings = dict(tried or {})
    done = {}
    pending = list(range(len(points)))
    attempt = 0
    while pending:
        grouped = [[pending[index] for index in group] for group in groups([points[index] for index in pending])]
        runs = [[points[index] for index in group] for group in grouped]
        starts = [settings.get(run[0][2], 0) for run in runs]
        for group, start in zip(grouped, starts):
            if start >= len(OPTRAN_SETTINGS):
                raise BenchError(f"ngspice failed in {name} at point {group[0]} with every operating-point setting; "
                                 f"see {name}_*.log")
        deck = f"{name}_{attempt}"
        attempt += 1
        texts, log = run_deck(runs, deck, starts)
        for number, (group, run, start, text) in enumerate(zip(grouped, runs, starts, texts)):
            values = readings(text, schedule(run)[0], f"{deck}_{number}.txt") if text is not None else [None] * len(run)
            for index, value in zip(group, values):
                if value is not None:
                    done[index] = value
            if any(value is None for value in values):
                settings[run[0][2]] = tried_after(log, number, start)
        pending = [index for index in pending if index not in done]
    return [judge(done[index], points[index], f"{name} point {index}") for index in range(len(points))]


# Trim inside the transient

def unique(points):
    result = []
    for point in points:
        if point not in result:
            result.append(point)
    return result


def trim_runs(first, rest):
    """The run of a trim deck, the readings first; TRIMMED stands for the code to come.

    Every temperature is one stretch of the same transient, in the order of
    groups(). A stretch that ends at the supply and code where the one before it
    ended runs backwards, so that the temperature moves alone.
    """
    points = unique(list(first) + list(rest))
    stretches = [[points[index] for index in group] for group in groups(points)]
    if stretches[0][:len(first)] != list(first):
        raise BenchError("the trim readings must open the transient at the trim's own temperature and supply")
    run = list(stretches[0])
    for stretch in stretches[1:]:
        if stretch[-1][:2] == run[-1][:2]:
            stretch = stretch[::-1]
        run += stretch
    return [run]


def temperature_steps(points, first):
    """(time, temperature) of each change of temperature in a trim deck's run, at the end of the point before it."""
    windows = run_schedule(points, 0, first)[0]
    return [(windows[number - 1][2], points[number][2]) for number in range(1, len(points))
            if points[number][2] != points[number - 1][2]]


def logical_lines(text):
    """A netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].split("\t$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def netlist_files(path, seen=None):
    """A netlist and the files that it includes, in order."""
    seen = [] if seen is None else seen
    path = Path(path)
    seen.append(path)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = path.parent / words[1].strip('"')
            if included not in seen:
                netlist_files(included, seen)
    return seen


def temperature_devices(paths, top="lioq_ldo", path="xdut"):
    """Each kit device of the top as (device, parameter, model), from the subcircuits of paths.

    The model is the device's own copy of its model card, None where it needs none.
    """
    cells, name = {}, None
    for file in paths:
        for line in logical_lines(Path(file).read_text()):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                cells[name] = []
            elif key == ".ends":
                name = None
            elif name is not None and key.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                if not nets:
                    raise BenchError(f"{file}: no subcircuit in {line.strip()!r}")
                cells[name].append((key, nets[-1].lower()))
    if top not in cells:
        raise BenchError(f"no subcircuit {top} in {', '.join(str(file) for file in paths)}")

    def walk(cell, prefix):
        for instance, child in cells[cell]:
            if child in TEMPERATURE_DEVICES:
                kind, inner, parameter, model = TEMPERATURE_DEVICES[child]
                yield (f"{kind}.{prefix}.{instance}.{inner}", parameter,
                       None if model is None else f"{prefix}.{instance}:{model}")
            elif child in cells:
                yield from walk(child, f"{prefix}.{instance}")
            elif child != "cap_cmim":
                raise BenchError(f"subcircuit {child} of {cell} is neither a kit device nor defined")

    return list(walk(top, path))


def temperature_lines(devices, offset):
    """Every kit device set offset kelvin from the simulator's temperature, in a paused transient.

    The PSP transistors take a changed dta only once their model is set up again,
    and an altermod of any of its parameters does that. The capacitors' own
    temperature coefficients (TC1 of 3.6 ppm/K) are left, as no point reads a
    capacitance.
    """
    lines = [f"alter @{device}[{parameter}] = {offset:.9g}" for device, parameter, _ in devices]
    return lines + [f"altermod @{model}[tr] = 27" for _, _, model in devices if model is not None]


def resolved(point, code):
    return (code if point[0] == TRIMMED else point[0], point[1], point[2])


def run_schedule(points, number, first):
    """The schedule of run number of a trim deck; run 0 pauses after the readings."""
    return schedule(points, pause_at=len(first) if number == 0 else None)


def trim_code(text, first, name):
    """The trim picked from a run's first two points, and their VOUT; (None, None) if the data ends before them."""
    values = readings(text, schedule(first)[0], name)
    if any(value is None for value in values):
        return None, None
    vouts = [judge(value, point, f"{name} point {index}") for index, (value, point) in enumerate(zip(values, first))]
    return trim.trim(first[0][0], vouts[0], first[1][0], vouts[1]), vouts


def script_file(name, number):
    """The script that the step writes for run number of a trim deck, which resumes it."""
    return f"{name}_resume.cir"


def pins_set(number, code):
    """The line that a script echoes once it has set run number's trim pins to code."""
    return f"trim bench: run {number} at code {code}"


def trim_files(name, count):
    """What a trim deck's run writes: the data of each run, then the pause's data, scripts and code."""
    return ([f"{name}_{number}.txt" for number in range(count)] + [f"{name}_0_trim.txt"]
            + [script_file(name, number) for number in range(count)] + [f"{name}_code.txt"])


def trim_deck_text(first, rest, header, netlist, settings, name, devices=()):
    """A deck that trims inside its transient at the trim's temperature, then holds the code over the others.

    The transient pauses once the two readings are in. ngspice then runs the step
    below (resume), which picks the code with the production trim and writes the
    trim pins' sources for the rest of the transient. Every schedule is fixed
    before the code is known, with the trim pins' corners in place and only their
    levels left to set: a source altered to new corners at the pause stopped the
    resumed transient with 'Timestep too small', where the same corners with new
    levels ran as the transient without a pause (tt sample 2). The transient then
    pauses at each change of temperature, where every kit device in devices is
    offset from the transient's own temperature, which stays the trim's: an
    option temp at a pause does not take.
    """
    points, = trim_runs(first, rest)
    index, = settings
    nodes = " ".join(NODES)
    _, vin_corners, pin_corners, stop = run_schedule(points, 0, first)
    body = ["destroy all", f"option temp={points[0][2]}", *source_lines(vin_corners, filled(pin_corners, 0))]
    pause = [f"stop when time > {schedule(first)[3]:.9g}", f"tran 1u {stop:.9g} 0 {MAX_STEP_S:.9g}"]
    lines = circuit_lines(header, netlist)
    lines += attempt_lines(0, index, body + pause, body + ["delete all", f"save {nodes}"] + pause)
    lines += [f"wrdata {name}_0_trim.txt {nodes}",
              f"shell {sys.executable} -m lioq.trim_bench resume {name}_plan.json", f"source {script_file(name, 0)}"]
    # resume after a transient that has stopped runs it again from rest, so each
    # step goes only where the transient is paused at its time
    steps = temperature_steps(points, first)
    for step, (time, temp) in enumerate(steps):
        lines += [f"if time[length(time) - 1] > {time:.9g}", *temperature_lines(devices, temp - points[0][2]),
                  "delete all", f"save {nodes}"]
        lines += [f"stop when time > {steps[step + 1][0]:.9g}"] if step + 1 < len(steps) else []
        lines += ["resume", "end"]
    lines += [f"wrdata {name}_0.txt {nodes}", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def resume(plan_path):
    """The step at the pause: the code from the readings, and the trim pins' sources that carry on with it.

    A step that fails writes a script that ends the run instead, after ngspice has
    printed its counts, so nothing runs at an unknown code.
    """
    plan_path = Path(plan_path)
    folder = plan_path.parent
    plan = json.loads(plan_path.read_text())
    name = plan["name"]
    try:
        trim_step(folder, plan, name)
    except FAILURES:
        (folder / script_file(name, 0)).write_text("*ng_script\nrusage all\nquit\n")
        raise


def trim_step(folder, plan, name):
    first = [tuple(point) for point in plan["first"]]
    rest = [tuple(point) for point in plan["rest"]]
    data = folder / f"{name}_0_trim.txt"
    if not data.exists():
        raise BenchError(f"{data.name} was not written")
    result, _ = trim_code(data.read_text(), first, data.name)
    if result is None:
        raise BenchError(f"{data.name} ends before the trim readings")
    points, = trim_runs(first, rest)
    pins = filled(run_schedule(points, 0, first)[2], result.code)
    script = ["*ng_script"] + [f"alter @vtrim{bit}[pwl] = {pwl(corners)}" for bit, corners in enumerate(pins)]
    # delete takes the pause's stop and the save list, so the save is given again, and the next pause
    steps = temperature_steps(points, first)
    script += [f"echo {pins_set(0, result.code)}", "delete all", "save " + " ".join(NODES)]
    script += [f"stop when time > {steps[0][0]:.9g}"] if steps else []
    (folder / script_file(name, 0)).write_text("\n".join(script + ["resume"]) + "\n")
    (folder / f"{name}_code.txt").write_text(f"{result.code}\n")


def run_trim_deck(first, rest, name, settings):
    """One ngspice run of a trim deck: the text that each run wrote and then what run 0 wrote at its pause (None
    where nothing was written), the code that its step set (None if the step did not finish), and the log.

    A step that failed ends the run with its script, so it leaves the pause's data
    and nothing after it.
    """
    folder = Path(setting("DIR"))
    count = len(trim_runs(first, rest))
    for file in trim_files(name, count):
        (folder / file).unlink(missing_ok=True)
    (folder / f"{name}_plan.json").write_text(json.dumps({"name": name, "first": first, "rest": rest}))
    deck = folder / f"{name}.sp"
    devices = temperature_devices(netlist_files(setting("NETLIST")) + netlist_files(ROOT / "cells" / "lioq_ldo.spice"))
    deck.write_text(trim_deck_text(first, rest, setting("HEADER"), setting("NETLIST"), settings, name, devices))
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    texts = [path.read_text() if path.exists() else None
             for path in [folder / f"{name}_{number}.txt" for number in range(count)] + [folder / f"{name}_0_trim.txt"]]
    code = folder / f"{name}_code.txt"
    return texts, code.read_text() if code.exists() else None, log


def trim_and_hold(first, rest, name):
    """The trim from the two readings of first, and VOUT at every point of first and rest, by point.

    The points of rest whose code is TRIMMED take the code that the trim picks.
    Every point is in one transient from rest at the trim's temperature, which the
    deck's step trims while it is paused, so the trim costs no start of its own,
    and which moves to each other temperature at a pause of its own. A transient
    whose operating point failed tries the next setting of OPTRAN_SETTINGS in the
    deck, and one that stops before the readings runs the deck again from the
    first setting untried. The points that the transient stopped before, once the
    code is known, run again from rest as simulate() runs them, one transient per
    temperature.
    """
    runs = trim_runs(first, rest)
    tried = {points[0][2]: 0 for points in runs}
    readings_temp = first[0][2]
    attempt = 0
    while tried[readings_temp] < len(OPTRAN_SETTINGS):
        deck = f"{name}_{attempt}"
        attempt += 1
        starts = [tried[points[0][2]] for points in runs]
        texts, stepped, log = run_trim_deck(first, rest, deck, starts)
        if RESTART_NOTE in log:
            raise BenchError(f"{deck}: a transient started again from rest at a resume; see {deck}.log")
        *texts, paused = texts
        read = texts[0] or paused
        result, vouts = (None, None) if read is None else trim_code(
            read, first, f"{deck}_0.txt" if texts[0] else f"{deck}_0_trim.txt")
        if result is None:
            tried[readings_temp] = tried_after(log, 0, starts[0])
            continue
        if stepped is None:
            raise BenchError(f"{deck}: the trim step in the transient did not finish; see {deck}.log")
        if stepped.strip() != str(result.code):
            raise BenchError(f"{deck}: the trim step in the transient set code {stepped.strip()}, "
                             f"where the readings give {result.code}")
        values = dict(zip(first, vouts))
        for number, (points, text) in enumerate(zip(runs, texts)):
            if text is None:
                tried[points[0][2]] = tried_after(log, number, starts[number])
                continue
            if pins_set(number, result.code) not in log:
                raise BenchError(f"{deck}: run {number} wrote data without its trim pins set; see {deck}.log")
            windows = run_schedule(points, number, first)[0]
            read_all = True
            for index, (point, value) in enumerate(zip(points, readings(text, windows, f"{deck}_{number}.txt"))):
                point = resolved(point, result.code)
                if value is None:
                    read_all = False
                elif point not in values:
                    values[point] = judge(value, point, f"{deck} run {number} point {index}")
            if not read_all:
                tried[points[0][2]] = tried_after(log, number, starts[number])
        pending = unique(resolved(point, result.code) for points in runs for point in points)
        pending = [point for point in pending if point not in values]
        if pending:
            values.update(zip(pending, simulate(pending, f"{name}_rest", tried)))
        return result, values
    raise BenchError(f"ngspice failed in {name} before the trim readings with every operating-point setting; "
                     f"see {name}_*.log")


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


def error_pct(value):
    """Signed output error against 1.2 V, in percent."""
    return 100 * (value / trim.TARGET_V - 1)


def worst_pct(values):
    """Worst output error against 1.2 V, in percent."""
    return max(abs(error_pct(value)) for value in values)


def main():
    vin_min, vin_max = float(setting("VIN_MIN")), float(setting("VIN_MAX"))
    temp_trim = float(setting("TEMP_TRIM"))
    temps = (float(setting("TEMP_MIN")), temp_trim, float(setting("TEMP_MAX")))
    held = [(vin, temp) for vin in (vin_min, vin_max) for temp in temps]

    # trim readings, the first also the untrimmed output at the trim's own supply and
    # temperature; then code 0 and the trimmed code over the same conditions
    first = [(0, vin_max, temp_trim), (SECOND_CODE, vin_max, temp_trim)]
    rest = [(0, vin, temp) for vin, temp in held] + [(TRIMMED, vin, temp) for vin, temp in held]
    result, values = trim_and_hold(first, rest, "trim")
    untrimmed = [values[(0, vin, temp)] for vin, temp in held]
    trimmed = [values[(result.code, vin, temp)] for vin, temp in held]

    print(f"code = {result.code}")
    print(f"predicted_error_pct = {result.predicted_error_pct:.6g}")
    print(f"trim_point_error_pct = {error_pct(values[(0, vin_max, temp_trim)]):.6g}")
    print(f"untrimmed_error_pct = {worst_pct(untrimmed):.6g}")
    print(f"trimmed_error_pct = {worst_pct(trimmed):.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["resume"] and len(sys.argv) == 3:
            resume(sys.argv[2])
        elif sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}; give none, or 'resume PLAN'")
        else:
            main()
    except FAILURES as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        sys.exit(1)
