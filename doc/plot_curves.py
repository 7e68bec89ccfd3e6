"""Typical curves of the datasheet: signoff sim runs into build/plots, PNG files into doc/plots.

plot_curves.py [-j JOBS] [PLOT ...] draws the named plots (loop, load_step, overload, ...), or all of them.
"""

import csv
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator, MultipleLocator

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
CONFIG = "signoff/lioq.toml"
CORES = 2
WIDTH_IN = 6.4
DPI = 100
EXTRACTED = "netlist with every leaf extracted and the drawn top's wiring"
GENERATOR = "doc/plot_curves.py"

QUIESCENT_VIN = ("1.6", "1.8", "2.0", "2.2", "2.4", "2.6", "2.8", "3.0", "3.3")
QUIESCENT_TEMP = ("-20", "27", "85")
LOADS = ("0", "1m", "10m")
CAPS = ("0", "100p")
CORNERS = ("tt", "slow", "fast")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(RuntimeError):
    """A run that failed, or a data file that is missing, stale or garbled."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# Runs

@dataclass
class Run:
    name: str
    bench: str
    options: tuple
    points: int
    header: str = "run.sp"
    started: float = None

    @property
    def folder(self):
        return RUNS / self.name

    @property
    def jobs(self):
        return min(self.points, CORES)

    def command(self):
        return ("signoff", "sim", CONFIG, self.bench, *self.options, "--out", str(self.folder.relative_to(ROOT)))

    def caption_command(self):
        return " ".join(self.command())


def at(name, values):
    return ("--at", f"{name}={','.join(values)}")


RUN_LIST = [
    Run("loop", "loop", ("--corner", "tt", *at("iload", LOADS), *at("cload", CAPS), *at("vdd", ["3.3"])), 6),
    Run("quiescent", "quiescent", ("--corner", "tt", *at("vdd", QUIESCENT_VIN), *at("temp", QUIESCENT_TEMP),
                                   "--samples", "0"), len(QUIESCENT_VIN) * len(QUIESCENT_TEMP)),
    Run("line_step", "line_step", ("--corner", "tt", *at("iload", ["0", "10m"])), 2),
    Run("model", "model", ("--corner", "tt"), 1, header="header.spice"),
    *[Run(f"load_step_{corner}", "load_step", ("--corner", corner), 1) for corner in CORNERS],
    Run("startup", "startup", ("--corner", "tt"), 1),
    *[Run(f"wake_{corner}", "wake", ("--corner", corner), 1) for corner in CORNERS],
    Run("noise", "noise", ("--corner", "tt"), 1),
    *[Run(f"overload_{corner}", "overload", ("--corner", corner), 1) for corner in CORNERS],
]
RUN_BY_NAME = {run.name: run for run in RUN_LIST}


def start(run):
    shutil.rmtree(run.folder, ignore_errors=True)
    if run.folder.exists():
        raise PlotError(f"build/plots/{run.name} could not be removed before its run")
    RUNS.mkdir(parents=True, exist_ok=True)
    log = open(RUNS / f"{run.name}.log", "w")
    command = [*run.command(), "-j", str(run.jobs)]
    print(f"plot_curves: {' '.join(command)}", flush=True)
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log


def run_all(runs):
    """Every run, with at most CORES ngspice processes at once."""
    waiting, active, failed = list(runs), [], []
    while waiting or active:
        while waiting and sum(run.jobs for run, _, _ in active) + waiting[0].jobs <= CORES:
            run = waiting.pop(0)
            run.started = time.time()
            active.append((run, *start(run)))
        for entry in list(active):
            run, process, log = entry
            if process.poll() is not None:
                log.close()
                active.remove(entry)
                if process.returncode != 0:
                    failed.append(f"{run.caption_command()} exited with {process.returncode}; "
                                  f"see build/plots/{run.name}.log")
        time.sleep(1)
    if failed:
        raise PlotError("\n".join(failed))


# Reading the runs

def fresh(path, run):
    """path, once it is there and was written by this run of run."""
    if run.started is None:
        raise PlotError(f"{run.caption_command()} was not run")
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    if path.stat().st_mtime < run.started:
        raise PlotError(f"{path.relative_to(ROOT)} is older than its run")
    return path


def point_folders(run):
    """Each point's folder with its parameters, from the .temp and .param lines of the header signoff wrote.

    In a deck (run.sp) the header ends where the cells are included, and the
    deck's own .param lines after it are not the point's.
    """
    folders = sorted(path.parent for path in (run.folder / "spec" / run.bench).glob(f"*/{run.header}"))
    if len(folders) != run.points:
        raise PlotError(f"build/plots/{run.name} holds {len(folders)} points of {run.bench}, not {run.points}")
    points = []
    for folder in folders:
        params = {}
        for line in fresh(folder / run.header, run).read_text().splitlines():
            fields = line.split()
            if [field.lower() for field in fields] == [".include", "cells.spice"]:
                break
            if len(fields) == 2 and fields[0].lower() == ".temp":
                params["temp"] = spice_number(fields[1])
            elif len(fields) == 2 and fields[0].lower() == ".param" and "=" in fields[1]:
                key, value = fields[1].split("=", 1)
                params.setdefault(key.lower(), spice_number(value))
        for key in ("temp", "vdd"):
            if key not in params:
                raise PlotError(f"{folder.relative_to(ROOT)}/{run.header} gives no {key}")
        points.append((folder, params))
    return points


def matches(params, wanted):
    return all(key in params and np.isclose(params[key], value, rtol=1e-9, atol=1e-15) for key, value in wanted.items())


def find_point(run, **wanted):
    found = [point for point in point_folders(run) if matches(point[1], wanted)]
    if len(found) != 1:
        raise PlotError(f"build/plots/{run.name} holds {len(found)} points at {wanted}, not one")
    return found[0]


def numbers(records, columns, name, rows):
    """A table of finite numbers, exactly one for each column in every record, and at least rows of them."""
    table = []
    for number, record in enumerate(records, start=2):
        try:
            values = [float(field) for field in record]
        except ValueError:
            raise PlotError(f"{name}: line {number} is not numbers") from None
        if len(values) != len(columns) or not all(np.isfinite(values)):
            raise PlotError(f"{name}: line {number} does not hold {len(columns)} finite numbers")
        table.append(values)
    if len(table) < rows:
        raise PlotError(f"{name}: {len(table)} lines of numbers, where at least {rows} are needed")
    table = np.array(table)
    return {column: table[:, index] for index, column in enumerate(columns)}


def wrdata(path, columns, run, rows=10):
    """Columns of an ngspice wrdata file with one scale, checked against its header."""
    lines = fresh(path, run).read_text().splitlines()
    name = path.relative_to(ROOT)
    if not lines or lines[0].split() != list(columns):
        raise PlotError(f"{name}: the header is not '{' '.join(columns)}'")
    data = numbers([line.split() for line in lines[1:]], columns, name, rows)
    if np.any(np.diff(data[columns[0]]) <= 0):
        raise PlotError(f"{name}: {columns[0]} does not rise")
    return data


def csv_table(path, columns, run, rows=1):
    """Columns of a CSV file of numbers, checked against its header."""
    name = path.relative_to(ROOT)
    with open(fresh(path, run), newline="") as file:
        records = list(csv.reader(file))
    if not records or tuple(records[0]) != tuple(columns):
        raise PlotError(f"{name}: the header is not {','.join(columns)}")
    return numbers(records[1:], columns, name, rows)


def csv_header(path, run):
    with open(fresh(path, run), newline="") as file:
        return next(csv.reader(file), [])


def row_value(run, row, **wanted):
    """The value of a row at one point, from the run's spec/values.csv.

    A bench prints its figures only once the circuit regulates, so a point
    without its row did not regulate, and fails here.
    """
    return row_values(run, row, 1, **wanted)[0]


def row_values(run, row, count, **wanted):
    """The count values of a row at one point, for a bench that prints one a case."""
    path = fresh(run.folder / "spec" / "values.csv", run)
    found = []
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            if record.get("row") != row:
                continue
            try:
                fields = record["where"].split()
                params = {key: spice_number(value) for key, value in (field.split("=", 1) for field in fields[1:])}
                value = float(record["value"])
            except (AttributeError, KeyError, ValueError, PlotError):
                raise PlotError(f"build/plots/{run.name}/spec/values.csv: unreadable line {record}") from None
            if matches(params, wanted) and np.isfinite(value):
                found.append(value)
    if len(found) != count:
        raise PlotError(f"build/plots/{run.name}/spec/values.csv holds {len(found)} values of {row} at {wanted}, "
                        f"not {count}")
    return found


# Drawing

def figure(rows=1, columns=1, height=3.6, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, height), dpi=DPI, **options)


def save(fig, name, caption, runs, source):
    """The PNG, with its runs and its source in small print below the plot."""
    lines = [run.caption_command() for run in runs] + [f"{source}; drawn by {GENERATOR}"]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (len(lines) + 1), 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    fig.savefig(path, dpi=DPI, metadata={"Title": caption, "Software": f"generated by {GENERATOR}"})
    plt.close(fig)
    return path, caption


def window(axis, data, column, start_s, stop_s, **style):
    inside = (data["time"] >= start_s) & (data["time"] <= stop_s)
    axis.plot(1e6 * data["time"][inside], data[column][inside], **style)
    axis.set_xlim(1e6 * start_s, 1e6 * stop_s)
    axis.xaxis.set_major_locator(MultipleLocator(2 if stop_s - start_s < 20e-6 else 10))


def corner_label(corner, params):
    return f"{corner}, {params['vdd']:g} V, {params['temp']:g} C"


def grid(*axes):
    for axis in axes:
        axis.grid(True, which="both", lw=0.3)


def single(axis, xlabel, ylabel, title, legend_at):
    """Labels, title, legend and grid of a plot with one axis."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, loc=legend_at)
    grid(axis)


def loop_plot():
    run = RUN_BY_NAME["loop"]
    fig, (gain_axis, phase_axis) = figure(2, 1, height=4.8, sharex=True)
    for color, load in zip(("C0", "C1", "C2"), LOADS):
        for style, cap in zip(("-", "--"), CAPS):
            wanted = {"iload": spice_number(load), "cload": spice_number(cap), "vdd": 3.3}
            folder, _ = find_point(run, **wanted)
            data = wrdata(folder / "loop_gain.txt", ("frequency", "sns_db", "sns_deg"), run)
            margin = row_value(run, "phase_margin", **wanted)
            crossing = np.flatnonzero((data["sns_db"][:-1] > 0) & (data["sns_db"][1:] <= 0))
            if crossing.size == 0:
                raise PlotError(f"{folder.relative_to(ROOT)}/loop_gain.txt never falls through 0 dB")
            # the bench's own wrap, which puts the phase at the unity-gain frequency in (-360, 0]
            phase = data["sns_deg"] - 360 * np.ceil(data["sns_deg"][crossing[0]] / 360)
            label = (f"{1e3 * spice_number(load):g} mA, {1e12 * spice_number(cap):g} pF, "
                     f"margin {margin:.0f} deg")
            gain_axis.semilogx(data["frequency"], data["sns_db"], style, color=color, lw=1.2, label=label)
            phase_axis.semilogx(data["frequency"], phase, style, color=color, lw=1.2)
    gain_axis.axhline(0, color="0.4", lw=0.7)
    phase_axis.axhline(-180, color="0.4", lw=0.7)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_yticks(range(-360, 1, 90))
    phase_axis.set_xlim(data["frequency"][0], data["frequency"][-1])
    gain_axis.set_title("Loop gain at the sense pin, tt, 3.3 V, 27 C", fontsize=10)
    gain_axis.legend(fontsize=7, ncol=2, loc="lower left")
    grid(gain_axis, phase_axis)
    caption = ("Loop gain and phase at the sense pin at 0, 1 and 10 mA with 0 and 100 pF, tt, 3.3 V, 27 C, "
               f"from {run.caption_command()}, on the {EXTRACTED}.")
    return save(fig, "loop_gain.png", caption, [run], EXTRACTED)


def load_step_plot():
    runs = [RUN_BY_NAME[f"load_step_{corner}"] for corner in CORNERS]
    fig, axes = figure(1, 2, height=3.6, sharey=True)
    for color, corner, run in zip(("C0", "C3", "C2"), CORNERS, runs):
        row_value(run, "load_undershoot")
        [(folder, params)] = point_folders(run)
        data = wrdata(folder / "load_step.txt", ("time", "v(vout)", "v(pg)"), run)
        for axis, edge in zip(axes, (150e-6, 200e-6)):
            window(axis, data, "v(vout)", edge - 2e-6, edge + 12e-6, color=color, lw=1.2,
                   label=corner_label(corner, params))
    axes[0].set_title("0 to 10 mA at 150 us", fontsize=9)
    axes[1].set_title("10 to 0 mA at 200 us", fontsize=9)
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time (us)")
    axes[1].legend(fontsize=7, loc="lower right")
    grid(*axes)
    fig.suptitle("Load step with 1 us edges and 100 pF", fontsize=10)
    caption = ("VOUT during a 0 to 10 mA load step and back with 1 us edges and 100 pF at tt, slow and fast, "
               f"from {'; '.join(run.caption_command() for run in runs)}, on the {EXTRACTED}.")
    return save(fig, "load_step.png", caption, runs, EXTRACTED)


def startup_plot():
    run = RUN_BY_NAME["startup"]
    row_value(run, "startup")
    [(folder, params)] = point_folders(run)
    data = wrdata(folder / "startup.txt", ("time", "v(vin)", "v(vout)", "v(xdut.xbias.nres)", "v(pg)", "v(vref)"), run)
    data["nres_mv"] = 1e3 * data["v(xdut.xbias.nres)"]
    fig, (voltage_axis, reference_axis) = figure(2, 1, height=4.4, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    stop = 60e-6
    window(voltage_axis, data, "v(vin)", 0, stop, color="C0", lw=1.2, label="VIN")
    window(voltage_axis, data, "v(vout)", 0, stop, color="C3", lw=1.2, label="VOUT")
    window(reference_axis, data, "nres_mv", 0, stop, color="C2", lw=1.2)
    voltage_axis.set_ylabel("voltage (V)")
    reference_axis.set_ylabel("bias reference (mV)")
    reference_axis.set_xlabel("time (us)")
    voltage_axis.legend(fontsize=7, loc="lower right")
    voltage_axis.set_title(f"Start-up from a 10 us supply ramp, no load, 100 pF, {corner_label('tt', params)}",
                           fontsize=10)
    grid(voltage_axis, reference_axis)
    caption = ("VIN, VOUT and the bias generator's reference across its degeneration resistor after a 10 us "
               f"supply ramp to 3.3 V at no load with 100 pF, tt, 27 C, from {run.caption_command()}, "
               f"on the {EXTRACTED}.")
    return save(fig, "startup.png", caption, [run], EXTRACTED)


def wake_plot():
    runs = [RUN_BY_NAME[f"wake_{corner}"] for corner in CORNERS]
    columns = ("time", "v(en_src)", "v(vout)", "v(xdut.xbias.nres)", "v(pg)")
    fig, (voltage_axis, reference_axis) = figure(2, 1, height=4.4, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    start, stop = 1170e-6, 1240e-6
    for color, corner, run in zip(("C0", "C3", "C2"), CORNERS, runs):
        # one value for each of the four loads and capacitances, each printed once that case regulates
        row_values(run, "wake_settling", 4)
        [(folder, params)] = point_folders(run)
        # the 10 mA, 100 pF case of the four that the bench runs in turn
        data = wrdata(folder / "wake_10m_100p.txt", columns, run)
        data["nres_mv"] = 1e3 * data["v(xdut.xbias.nres)"]
        if corner == "tt":
            window(voltage_axis, data, "v(en_src)", start, stop, color="0.3", lw=1.0, ls="--", label="EN")
        window(voltage_axis, data, "v(vout)", start, stop, color=color, lw=1.2,
               label=f"VOUT, {corner_label(corner, params)}")
        window(reference_axis, data, "nres_mv", start, stop, color=color, lw=1.2)
    voltage_axis.set_ylabel("voltage (V)")
    reference_axis.set_ylabel("bias reference (mV)")
    reference_axis.set_xlabel("time (us)")
    voltage_axis.legend(fontsize=7, loc="lower right")
    voltage_axis.set_title("Wake-up after 1 ms off, EN to 0.9 V in 1 us, 10 mA, 100 pF", fontsize=10)
    grid(voltage_axis, reference_axis)
    caption = ("EN, VOUT and the bias generator's reference across its degeneration resistor as EN rises to 0.9 V "
               "in 1 us after 1 ms off, 10 mA, 100 pF, at tt, slow and fast, "
               f"from {'; '.join(run.caption_command() for run in runs)}, on the {EXTRACTED}.")
    return save(fig, "wake.png", caption, runs, EXTRACTED)


def line_step_plot():
    run = RUN_BY_NAME["line_step"]
    fig, axes = figure(2, 2, height=4.6, sharex="col", sharey="row", gridspec_kw={"height_ratios": (1, 2)})
    for color, load, label in (("C0", "0", "no load"), ("C2", "10m", "10 mA")):
        row_value(run, "line_step_peak", iload=spice_number(load))
        folder, _ = find_point(run, iload=spice_number(load))
        data = wrdata(folder / "line_step.txt", ("time", "v(vin)", "v(vout)"), run)
        for column, edge in enumerate((250e-6, 300e-6)):
            if load == "0":
                window(axes[0, column], data, "v(vin)", edge - 2e-6, edge + 12e-6, color="0.3", lw=1.2)
            window(axes[1, column], data, "v(vout)", edge - 2e-6, edge + 12e-6, color=color, lw=1.2, label=label)
    axes[0, 0].set_title("VIN 3.3 to 2.0 V at 250 us", fontsize=9)
    axes[0, 1].set_title("VIN 2.0 to 3.3 V at 300 us", fontsize=9)
    axes[0, 0].set_ylabel("VIN (V)")
    axes[1, 0].set_ylabel("VOUT (V)")
    for axis in axes[1]:
        axis.set_xlabel("time (us)")
    axes[1, 1].legend(fontsize=7, loc="upper right")
    grid(*axes.flat)
    fig.suptitle("Line transient with 1 us edges and 100 pF, tt, 27 C", fontsize=10)
    caption = ("VIN and VOUT while VIN falls from 3.3 to 2.0 V and rises back with 1 us edges, at no load and "
               f"10 mA with 100 pF, tt, 27 C, from {run.caption_command()}, on the {EXTRACTED}.")
    return save(fig, "line_step.png", caption, [run], EXTRACTED)


def trim_plot():
    run = RUN_BY_NAME["model"]
    row_value(run, "model_agreement")
    [(folder, _)] = point_folders(run)
    model = csv_table(folder / "model_vout.csv", ("code", "vin_v", "temp_c", "vout_v"), run, rows=16)
    points = csv_table(folder / "transistor_vout.csv", ("code", "vin_v", "temp_c", "transistor_v", "model_v"), run)
    if not (np.array_equal(model["code"], np.arange(-8, 8)) and np.allclose(model["vin_v"], 3.3)
            and np.allclose(model["temp_c"], 27)):
        raise PlotError(f"{folder.relative_to(ROOT)}/model_vout.csv does not hold the codes -8 to 7 in order "
                        "at 3.3 V and 27 C")
    here = np.isclose(points["vin_v"], 3.3) & np.isclose(points["temp_c"], 27)
    if not np.any(here):
        raise PlotError(f"{folder.relative_to(ROOT)}/transistor_vout.csv has no point at 3.3 V and 27 C")
    codes, transistors = points["code"][here], points["transistor_v"][here]
    difference = 1e6 * (transistors - points["model_v"][here])

    fig, (vout_axis, error_axis) = figure(2, 1, height=4.4, sharex=True, gridspec_kw={"height_ratios": (3, 1)})
    vout_axis.plot(model["code"], model["vout_v"], "o-", color="C0", ms=4, lw=1, label="model, every code")
    vout_axis.plot(codes, transistors, "s", color="C3", ms=9, mfc="none", mew=1.5,
                   label="transistors, at the codes that the model bench simulates")
    vout_axis.axhline(1.2, color="0.4", lw=0.7)
    error_axis.plot(codes, difference, "s", color="C3", ms=6, mfc="none", mew=1.5)
    error_axis.axhline(0, color="0.4", lw=0.7)
    limit = max(10.0, 1.5 * float(np.max(np.abs(difference))))
    error_axis.set_ylim(-limit, limit)
    vout_axis.set_ylabel("VOUT (V)")
    error_axis.set_ylabel("transistors\nminus model (uV)")
    error_axis.set_xlabel("trim code")
    error_axis.set_xticks(range(-8, 8))
    vout_axis.legend(fontsize=7, loc="upper left")
    vout_axis.set_title("VOUT against trim code at 1 mA, tt, 3.3 V, 27 C", fontsize=10)
    grid(vout_axis, error_axis)
    caption = ("VOUT against trim code at 1 mA, 3.3 V, 27 C and tt, from the error model at every code, with the "
               f"transistors at the codes that the model bench simulates there, from {run.caption_command()}; "
               f"the line is the model, the squares are the regulator on the {EXTRACTED}.")
    return save(fig, "trim.png", caption, [run], f"line from the model, squares on the {EXTRACTED}")


def noise_plot():
    noise_run, model_run = RUN_BY_NAME["noise"], RUN_BY_NAME["model"]
    total = row_value(noise_run, "output_noise")
    [(folder, _)] = point_folders(noise_run)
    bench = wrdata(folder / "noise_spectrum.txt", ("frequency", "onoise_spectrum"), noise_run)
    [(model_folder, _)] = point_folders(model_run)
    path = model_folder / "noise_by_block.csv"
    names = {"error_amp": "model, error amplifier", "feedback_divider": "model, divider",
             "reference_source": "model, reference source (20 kohm)"}
    header = csv_header(path, model_run)
    if header[:1] != ["frequency_hz"] or any(block not in header for block in names):
        raise PlotError(f"{path.relative_to(ROOT)}: the header lacks frequency_hz or one of {', '.join(names)}")
    model = csv_table(path, tuple(header), model_run, rows=10)
    if model["frequency_hz"].shape != bench["frequency"].shape or \
            not np.allclose(model["frequency_hz"], bench["frequency"], rtol=1e-6):
        raise PlotError("the model's noise sweep and the noise bench's are at different frequencies")
    model_total = np.sqrt(sum(model[block] ** 2 for block in header[1:]))

    fig, axis = figure(height=4.0)
    axis.loglog(bench["frequency"], 1e9 * bench["onoise_spectrum"], color="0.6", lw=3.5,
                label=f"regulator, transistors ({total:.0f} uVrms from 10 Hz to 100 kHz)")
    axis.loglog(model["frequency_hz"], 1e9 * model_total, "--", color="k", lw=1.2, label="model, every block")
    for color, (block, label) in zip(("C0", "C2", "C1"), names.items()):
        axis.loglog(model["frequency_hz"], 1e9 * model[block], color=color, lw=1.2, label=label)
    axis.set_xlim(bench["frequency"][0], bench["frequency"][-1])
    single(axis, "frequency (Hz)", "output noise (nV/rtHz)", "Output noise density at 1 mA and 100 pF, tt, 3.3 V, 27 C",
           "upper right")
    caption = ("Output noise density at 1 mA and 100 pF, tt, 3.3 V, 27 C, of the regulator from "
               f"{noise_run.caption_command()} on the {EXTRACTED}, with the model's contributors "
               "(error amplifier, divider, reference source) from the block .noise runs of "
               f"{model_run.caption_command()}.")
    source = f"regulator on the {EXTRACTED}; contributors from the model"
    return save(fig, "noise.png", caption, [noise_run, model_run], source)


def quiescent_plot():
    run = RUN_BY_NAME["quiescent"]
    vins = [float(vin) for vin in QUIESCENT_VIN]
    fig, axis = figure(height=3.6)
    for color, temp in zip(("C0", "C2", "C3"), QUIESCENT_TEMP):
        current = [row_value(run, "quiescent_current", vdd=vin, temp=float(temp)) for vin in vins]
        axis.plot(vins, current, "o-", color=color, ms=4, lw=1.2, label=f"{temp} C")
    axis.axhline(4, color="0.4", lw=0.8, ls=":")
    axis.text(vins[0], 4.05, "limit at 3.3 V and 27 C", fontsize=7, color="0.35", va="bottom")
    axis.set_ylim(0, 4.6)
    axis.set_xticks(vins)
    single(axis, "VIN (V)", "input current (uA)", "No-load input current, divider included, tt", "lower right")
    caption = ("No-load input current, divider included, from a settled transient, against VIN at -20, 27 and 85 C, "
               f"tt, from {run.caption_command()}, on the {EXTRACTED}.")
    return save(fig, "quiescent.png", caption, [run], EXTRACTED)


def overload_plot():
    runs = [RUN_BY_NAME[f"overload_{corner}"] for corner in CORNERS]
    fig, (knee_axis, short_axis) = figure(1, 2, height=3.6)
    current_axis = short_axis.twinx()
    columns = ("time", "v(vout)", "i(vmeas)", "i(vsup)", "v(pg)")
    for color, corner, run in zip(("C0", "C3", "C2"), CORNERS, runs):
        row_value(run, "overload_knee")
        [(folder, params)] = point_folders(run)
        data = wrdata(folder / "overload_100p.txt", columns, run)
        sweep = (data["time"] >= 150e-6) & (data["time"] <= 400e-6)
        knee_axis.plot(1e3 * data["i(vmeas)"][sweep], data["v(vout)"][sweep], color=color, lw=1.2,
                       label=corner_label(corner, params))
        window(short_axis, data, "v(vout)", 495e-6, 615e-6, color=color, lw=1.2)
        inside = (data["time"] >= 495e-6) & (data["time"] <= 615e-6)
        current_axis.plot(1e6 * data["time"][inside], 1e3 * data["i(vmeas)"][inside], color=color, lw=0.8, ls="--")
    short_axis.xaxis.set_major_locator(MultipleLocator(20))
    knee_axis.set_xlabel("output current (mA)")
    knee_axis.set_ylabel("VOUT (V)")
    knee_axis.set_title("load conductance rising on 10 mA", fontsize=9)
    knee_axis.legend(fontsize=7, loc="lower left")
    short_axis.set_xlabel("time (us)")
    short_axis.set_ylabel("VOUT (V), solid")
    current_axis.set_ylabel("output current (mA), dashed")
    short_axis.set_title("1 ohm short from 500 to 600 us", fontsize=9)
    grid(knee_axis, short_axis)
    fig.suptitle("Current limit, 100 pF", fontsize=10)
    caption = ("VOUT against the output current as the load conductance rises, and VOUT and the current through a "
               f"1 ohm short held for 100 us, 100 pF, at tt, slow and fast, from "
               f"{'; '.join(run.caption_command() for run in runs)}, on the {EXTRACTED}.")
    return save(fig, "overload.png", caption, runs, EXTRACTED)


def power_good_plot():
    runs = [RUN_BY_NAME[name] for name in ("startup", "load_step_tt", "overload_tt", "wake_tt")]
    start, step, short, wake = runs
    row_value(start, "startup_pg_high")
    row_value(step, "load_step_pg")
    row_value(short, "overload_pg_back")
    row_values(wake, "wake_pg_high", 4)
    folders = [point_folders(run)[0][0] for run in runs]
    traces = (
        (wrdata(folders[0] / "startup.txt", ("time", "v(vin)", "v(vout)", "v(xdut.xbias.nres)", "v(pg)", "v(vref)"), start), "v(vin)", "VIN",
         0, 60e-6, "start-up, no load"),
        (wrdata(folders[1] / "load_step.txt", ("time", "v(vout)", "v(pg)"), step), None, None,
         145e-6, 165e-6, "0 to 10 mA in 1 us"),
        (wrdata(folders[2] / "overload_100p.txt", ("time", "v(vout)", "i(vmeas)", "i(vsup)", "v(pg)"), short), None, None,
         490e-6, 640e-6, "1 ohm short, 500 to 600 us"),
        (wrdata(folders[3] / "wake_10m_100p.txt", ("time", "v(en_src)", "v(vout)", "v(xdut.xbias.nres)", "v(pg)"), wake), "v(en_src)", "EN",
         170e-6, 230e-6, "EN low at 175 us, 10 mA"),
    )
    fig, grid_axes = figure(2, 2, height=4.8, sharey=True)
    axes = grid_axes.flatten()
    for axis, (data, extra, label, first, last, title) in zip(axes, traces):
        if extra:
            window(axis, data, extra, first, last, color="0.3", lw=1.0, ls="--", label=label)
        window(axis, data, "v(vout)", first, last, color="C3", lw=1.2, label="VOUT")
        window(axis, data, "v(pg)", first, last, color="C0", lw=1.2, label="PG")
        axis.set_title(title, fontsize=8)
        axis.xaxis.set_major_locator(MaxNLocator(5))
        axis.legend(fontsize=6, loc="center right")
    for axis in axes[2:]:
        axis.set_xlabel("time (us)")
    for axis in axes[::2]:
        axis.set_ylabel("voltage (V)")
    axes[0].set_ylim(-0.1, 3.5)
    grid(*axes)
    fig.suptitle("PG, 1 pF, with 100 pF on VOUT, tt", fontsize=10)
    caption = ("VIN or EN, VOUT and PG through a start-up, a 0 to 10 mA load step, a 1 ohm short held for 100 us and "
               f"EN falling at 10 mA, all at tt with 100 pF, from {'; '.join(run.caption_command() for run in runs)}, "
               f"on the {EXTRACTED}.")
    return save(fig, "power_good.png", caption, runs, EXTRACTED)


PLOTTERS = (loop_plot, load_step_plot, startup_plot, wake_plot, line_step_plot, trim_plot, noise_plot,
            quiescent_plot, overload_plot, power_good_plot)
PLOT_RUNS = {"loop_plot": ("loop",), "load_step_plot": tuple(f"load_step_{c}" for c in CORNERS),
             "startup_plot": ("startup",), "wake_plot": tuple(f"wake_{c}" for c in CORNERS),
             "line_step_plot": ("line_step",), "trim_plot": ("model",), "noise_plot": ("noise", "model"),
             "quiescent_plot": ("quiescent",), "overload_plot": tuple(f"overload_{c}" for c in CORNERS),
             "power_good_plot": ("startup", "load_step_tt", "overload_tt", "wake_tt")}


def draw(plotters):
    drawn = [plotter() for plotter in plotters]
    print("\n| plot | caption |\n|---|---|")
    for path, caption in drawn:
        size = path.stat().st_size
        if size > 100_000:
            raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over 100 kB")
        print(f"| {path.relative_to(ROOT)} | {caption} |")


def main():
    global CORES
    arguments = sys.argv[1:]
    if arguments[:1] == ["-j"]:
        if len(arguments) < 2 or not arguments[1].isdigit() or int(arguments[1]) < 1:
            raise PlotError("usage: plot_curves.py [-j JOBS] [PLOT ...]")
        CORES = int(arguments[1])
        arguments = arguments[2:]
    by_name = {plotter.__name__.removesuffix("_plot"): plotter for plotter in PLOTTERS}
    unknown = [name for name in arguments if name not in by_name]
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}; the plots are {', '.join(by_name)}")
    plotters = [by_name[name] for name in arguments] if arguments else list(PLOTTERS)
    wanted = {run for plotter in plotters for run in PLOT_RUNS[plotter.__name__]}
    run_all([run for run in RUN_LIST if run.name in wanted])
    draw(plotters)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\nplot_curves: CPU time of the runs {used.ru_utime + used.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot_curves: error: {error}", file=sys.stderr)
        sys.exit(1)
