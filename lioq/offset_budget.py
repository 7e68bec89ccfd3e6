"""Input offset budget of the error amplifier by device group, from mismatch samples of its loop at the trim point."""

import argparse
import contextlib
import csv
import dataclasses
import hashlib
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from lioq import model_bench
from lioq.model_bench import SETTLE_S, SETTLED_V, SUPPLY_RAMP_S, BenchError
from lioq.trim_bench import LOAD_A, ROOT, logical_lines

CONFIG = ROOT / "signoff" / "lioq.toml"
LIMITS = ROOT / "signoff" / "lioq.limits.toml"
FOLDER = ROOT / "build" / "offset_budget"
AMPLIFIER = "error_amp"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_DEVICES = MOS + ("rhigh", "cap_cmim")
NETLISTS = ("extracted", "schematic")

# The divider's string current rides on the 1 mA load, as in the model bench.
STRING_A = 0.9e-6
STOP_S = 200e-6

# Transients of one sample (step, solver, operating-point transient or None for a
# start from rest with uic), tried in turn until one settles and regulates. The
# first reads the nominal tt offset in 6 s; the optran starts hold the supply at
# its full value from the operating point on. The schematic loop stopped with
# 'Timestep too small' 3.8 us into the supply ramp with 1 us, 200 ns and 100 ns
# steps and with both optran starts (tt, nominal devices), and ran with 50 ns
# steps by KLU and 20 ns steps by Sparse 1.3, to the same offset within 0.1 uV.
RUNS = (("1u", "klu", None), ("200n", "klu", None), ("50n", "klu", None), ("1u", "klu", "50n 50u 0"),
        ("200n", "sparse", "200n 50u 0"), ("20n", "sparse", None))

FIGURES = ("os", "before", "vout", "nres", "dis", "v1")
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|unknown model type|too (few|many) parameters for subcircuit")

# Device groups of the amplifier, by schematic instance
ALL = None
GROUPS = {
    "dynamic_sinks": ("dynamic sinks with their diode", {AMPLIFIER: ("XMsad", "XMsbd", "XMnd")}),
    "mirror_loads": ("mirror loads", {AMPLIFIER: ("XMla", "XMlb")}),
    "input_pair": ("input pair", {AMPLIFIER: ("XM1", "XM2")}),
    "static_sinks": ("static sinks", {AMPLIFIER: ("XMsa", "XMsb")}),
    "cascodes": ("cascodes", {AMPLIFIER: ("XMca", "XMcb")}),
    "tail": ("tail and dynamic bias", {AMPLIFIER: ("XMt", "XMtd", "XMpd", "XMnt", "XMcc", "XMcp")}),
    "error_amp": ("every error_amp device", {AMPLIFIER: ALL}),
    "other_blocks": ("every block except error_amp", {}),
    "everything": ("everything on", {}),
}
PARTS = ("dynamic_sinks", "mirror_loads", "input_pair", "static_sinks", "cascodes", "tail")


class Usage(Exception):
    pass


# Netlists

@dataclasses.dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    line: int


def parse_instance(line, index):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise BenchError(f"can't read the instance line {line!r}")
    return Instance(words[0], tuple(plain[:-1]), plain[-1].lower(), index)


def subcircuits(lines):
    """{name: [Instance]} of the kit devices inside each subcircuit of a netlist's logical lines."""
    found, current = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            instance = parse_instance(line, index)
            if instance.model not in KIT_DEVICES:
                raise BenchError(f"{current} places {instance.name} of {instance.model}, whose mismatch the budget "
                                 f"can't switch; it knows {', '.join(KIT_DEVICES)}")
            found[current].append(instance)
    return found


def signature(instance):
    """What ties an extracted device to its schematic one: its kind and nets, with a MOS's channel unordered."""
    nets = tuple(net.lower() for net in instance.nets)
    if instance.model in MOS:
        if len(nets) != 4:
            raise BenchError(f"{instance.name}: a MOS has four terminals, not {len(nets)}")
        drain, gate, source, bulk = nets
        return instance.model, gate, frozenset((drain, source)), bulk
    return instance.model, frozenset(nets)


def is_dummy(instance):
    return len({net.lower() for net in instance.nets}) == 1


def schematic_names(drawn, schematic):
    """{drawn instance: schematic instance, or None for a dummy}, matched by signature; any doubt fails."""
    by_signature = {}
    for instance in schematic:
        key = signature(instance)
        if key in by_signature:
            raise BenchError(f"{instance.name} and {by_signature[key]} share terminals and gate, so the extracted "
                             "devices can't be told apart")
        by_signature[key] = instance.name
    names, taken = {}, set()
    for instance in drawn:
        if is_dummy(instance):
            names[instance.name] = None
            continue
        name = by_signature.get(signature(instance))
        if name is None:
            raise BenchError(f"extracted {instance.name} ({' '.join(instance.nets)} {instance.model}) matches no "
                             "schematic device")
        if name in taken:
            raise BenchError(f"two extracted devices match schematic {name}")
        names[instance.name], taken = name, taken | {name}
    missing = sorted(set(by_signature.values()) - taken)
    if missing:
        raise BenchError(f"schematic devices with no extracted match: {', '.join(missing)}")
    return names


def without_mismatch(lines, cell, keep):
    """The cell's lines with mm_ok=0 on each kit device for which keep(instance) is false."""
    devices = subcircuits(lines).get(cell.lower())
    if devices is None:
        raise BenchError(f"the netlist of {cell} has no subcircuit {cell}")
    lines = list(lines)
    for instance in devices:
        if not keep(instance):
            line = re.sub(r"(?i)\s+mm_ok\s*=\s*\S+", "", lines[instance.line])
            lines[instance.line] = f"{line} mm_ok=0"
    return lines


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read {path.relative_to(ROOT)}: {error}") from None


def corners():
    return {corner["name"]: corner for corner in read_toml(LIMITS).get("corner", [])}


def loop_cells():
    """The subcircuits that the amplifier's loop instantiates, in its order."""
    with circuit_settings("0.5", "cells.spice"):
        lines = model_bench.amplifier_circuit("header.spice", LOAD_A)
    return [line.split()[-1] for line in lines if line.lower().startswith("x")]


@dataclasses.dataclass
class Netlist:
    label: str
    text: str

    @property
    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()[:12]


def read_netlist(path, revision=None):
    """A file of the tree, or a schematic as a commit holds it."""
    relative = path.relative_to(ROOT)
    if revision is None:
        if not path.is_file():
            raise BenchError(f"no netlist at {relative}")
        return Netlist(str(relative), path.read_text())
    done = subprocess.run(["git", "show", f"{revision}:{relative}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"commit {revision} holds no {relative}")
    return Netlist(f"{relative} at {revision}", done.stdout)


def netlists_of(netlists, revision):
    """{cell: Netlist} of the loop's cells, drawn ones from their merged extraction as the sign-off takes them."""
    config = read_toml(CONFIG)
    schematic = config.get("library", {}).get("schematic", "cells/{cell}.spice")
    drawn = {entry["name"]: entry.get("extracted") for entry in config.get("cell", [])}
    found = {}
    for cell in loop_cells():
        path = drawn.get(cell) if netlists == "extracted" else None
        try:
            found[cell] = (read_netlist(ROOT / path) if path
                           else read_netlist(ROOT / schematic.format(cell=cell), revision))
        except BenchError as error:
            raise BenchError(f"{cell}: {error}" + (" (run make extracted first)" if path else "")) from None
    return found


def models(corner, kit):
    folder = f"{kit}/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return ([f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
            + [f".include {folder}/sg13g2_bondpad.lib"])


def nominal_header(name, corner, kit, options, temp):
    lines = [f"* {name} at the trim point"] + models(corner, kit)
    lines += [f".option seed=1 {options}".rstrip(), f".temp {temp:g}"]
    return "\n".join(lines) + "\n"


@contextlib.contextmanager
def circuit_settings(vref, netlist):
    """The model bench's circuit reads VREF and the netlist from the sign-off's settings, so they are lent here."""
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_VREF", "SIGNOFF_NETLIST")}
    os.environ.update(SIGNOFF_VREF=str(vref), SIGNOFF_NETLIST=str(netlist))
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


# Arguments

def seed_range(text):
    """'N' for seeds 1 to N, or 'A-B' for A to B."""
    match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", text)
    if not match:
        raise Usage(f"seeds {text!r}: give a count (20) or a range (21-40)")
    first, last = (1, int(match[1])) if match[2] is None else (int(match[1]), int(match[2]))
    if first < 1 or last < first:
        raise Usage(f"seeds {text!r}: seeds start at 1, and a range runs upward")
    return tuple(range(first, last + 1))


def group_request(text, default):
    """'name' or 'name:seeds', as (name, seeds)."""
    name, _, seeds = text.partition(":")
    if name not in GROUPS:
        raise Usage(f"unknown group {name!r}; the groups are {', '.join(GROUPS)}")
    return name, seed_range(seeds) if seeds else default


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lioq.offset_budget",
                                     description="Error amplifier offset by device group, Monte Carlo over fixed seeds")
    parser.add_argument("--corner", default="tt", help="a corner of signoff/lioq.limits.toml (tt)")
    parser.add_argument("--netlists", default="extracted", help="extracted (the sign-off's) or schematic")
    parser.add_argument("--seeds", default="10", help="seeds of a group that names none: N or A-B (10)")
    parser.add_argument("--groups", nargs="+", default=list(GROUPS), metavar="GROUP[:SEEDS]",
                        help=f"some of {', '.join(GROUPS)} (all)")
    parser.add_argument("--revision", help="take the schematics from this commit (the working tree)")
    parser.add_argument("-j", "--jobs", default="1", help="ngspice runs at once (1)")
    parser.add_argument("--out", help="the table (build/offset_budget/CORNER_NETLISTS.md)")
    arguments = parser.parse_args(argv)
    try:
        known = corners()
        if arguments.corner not in known:
            raise Usage(f"unknown corner {arguments.corner!r}; the corners are {', '.join(known)}")
        if arguments.netlists not in NETLISTS:
            raise Usage(f"netlists {arguments.netlists!r}: give {' or '.join(NETLISTS)}")
        default = seed_range(arguments.seeds)
        arguments.groups = [group_request(text, default) for text in arguments.groups]
        if len(set(arguments.groups)) != len(arguments.groups):
            raise Usage("a group is asked for twice with the same seeds")
        if not re.fullmatch(r"[1-9]\d*", arguments.jobs):
            raise Usage(f"jobs {arguments.jobs!r}: give a whole number of 1 or more")
        arguments.jobs = int(arguments.jobs)
        if arguments.revision is not None:
            commit = git("rev-parse", "--short", "--verify", "--quiet", f"{arguments.revision}^{{commit}}").strip()
            if not commit:
                raise Usage(f"revision {arguments.revision!r}: git knows no such commit")
            arguments.revision = commit
    except (Usage, BenchError) as error:
        parser.error(str(error))
    arguments.corner_settings = known[arguments.corner]
    arguments.out = Path(arguments.out or FOLDER / f"{arguments.corner}_{arguments.netlists}.md").resolve()
    return arguments


# Runs

@dataclasses.dataclass
class Sample:
    group: str
    seed: object
    offset: float = math.nan
    setting: str = ""
    reasons: list = dataclasses.field(default_factory=list)
    cpu_s: float = 0.0

    @property
    def ran(self):
        return math.isfinite(self.offset)


def setting_label(step, solver, optran):
    start = f"optran {optran}" if optran else "uic from a supply ramp"
    return f"{step} steps, {solver}, {start}"


def deck(cells, header, title, step, solver, optran, vref, vin):
    supply = f"vsup vsup 0 {vin:g}" if optran else f"vsup vsup 0 pwl(0 0 {SUPPLY_RAMP_S:g} {vin:g})"
    with circuit_settings(vref, cells):
        lines = [f"* {title}"] + model_bench.amplifier_circuit(header, LOAD_A + STRING_A, supply)
    lines += [".control", f"option {solver}", model_bench.AMPLIFIER_SAVE]
    if optran:
        lines.append(f"optran 0 0 0 {optran}")
    lines += [f"tran {step} {STOP_S:g} 0 {step}" + ("" if optran else " uic"), "let wave = v(vfb) - v(vref)"]
    lines += model_bench.reading_measures("budget", STOP_S)
    lines += ["print " + " ".join(f"budget_{figure}" for figure in FIGURES), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading(log, vin, temp, name):
    """The offset that a run's log gives, or BenchError with the reason it gives none."""
    errors = [match.group(0).strip() for match in ERRORS.finditer(log)]
    found = {key.removeprefix("budget_"): value for key, value in model_bench.printed(log, "budget_", name).items()}
    missing = [figure for figure in FIGURES if not math.isfinite(found.get(figure, math.nan))]
    if errors or missing:
        raise BenchError(f"{name}: ngspice gave no reading ({'; '.join(errors[:2]) or 'missing ' + ', '.join(missing)})")
    drift = found["os"] - found["before"]
    if abs(drift) >= SETTLED_V:
        raise BenchError(f"{name}: not settled, the offset moved {drift * 1e6:.1f} uV over the last "
                         f"{SETTLE_S * 1e6:g} us")
    return model_bench.judge_amplifier(found, (vin, temp, LOAD_A), name)


def ngspice(folder, name, environment):
    """One batch run; its log and its CPU time."""
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode:
        text += f"\nError: ngspice exit code {process.returncode}\n"
    return text, usage.ru_utime + usage.ru_stime


def run_sample(plan, group, seed):
    header = plan.header(seed)
    sample = Sample(group, seed)
    for attempt, (step, solver, optran) in enumerate(RUNS):
        name = f"{group}_{attempt}" if seed is None else f"{group}_seed{seed}_{attempt}"
        title = f"offset budget: {GROUPS.get(group, (group,))[0]}, {plan.corner_name}, " + \
                ("nominal devices" if seed is None else f"seed {seed}")
        (plan.folder / f"{name}.sp").write_text(deck(plan.cells[group], header, title, step, solver, optran,
                                                      plan.vref, plan.vin))
        log, cpu = ngspice(plan.folder, name, plan.environment)
        sample.cpu_s += cpu
        try:
            sample.offset = reading(log, plan.vin, plan.temp, name)
            sample.setting = setting_label(step, solver, optran)
            return sample
        except BenchError as error:
            sample.reasons.append(str(error).removeprefix(f"{name}: "))
    return sample


class Plan:
    """The run folder, its netlists and headers, for one corner and netlist set."""

    def __init__(self, arguments):
        corner = arguments.corner_settings
        params = corner.get("params", {})
        self.corner_name = arguments.corner
        self.vref, self.vin, self.temp = params["vref"], params["vin_max"], params["temp_trim"]
        self.folder = arguments.out.with_suffix("")
        self.folder.mkdir(parents=True, exist_ok=True)
        kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=kit_root, SPICE_USERINIT_DIR=str(self.folder))
        osdi = sorted(Path(kit_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise BenchError(f"no OSDI models under {kit_root}/ihp-sg13g2")
        (self.folder / ".spiceinit").write_text("\n".join(
            ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
            + [f"osdi {path}" for path in osdi]) + "\n")
        options = read_toml(CONFIG).get("spice", {}).get("options", "")
        self.nominal = nominal_header(arguments.corner, corner, f"{kit_root}/ihp-sg13g2", options, self.temp)
        (self.folder / "header_nominal.spice").write_text(self.nominal)

        self.commit = git("rev-parse", "--short", "HEAD").strip() or "unknown (no git)"
        self.changed = [line[3:] for line in
                        git("status", "--porcelain", "--", "cells", "lioq", "signoff", "layout").splitlines()]
        self.revision = arguments.revision
        self.netlists = netlists_of(arguments.netlists, self.revision)
        self.texts = {cell: logical_lines(netlist.text) for cell, netlist in self.netlists.items()}
        reference = read_netlist(ROOT / "cells" / f"{AMPLIFIER}.spice", self.revision)
        schematic = subcircuits(logical_lines(reference.text)).get(AMPLIFIER)
        drawn = subcircuits(self.texts[AMPLIFIER]).get(AMPLIFIER)
        if schematic is None or drawn is None:
            raise BenchError(f"{reference.label} or {self.netlists[AMPLIFIER].label} holds no subcircuit {AMPLIFIER}")
        try:
            self.names = schematic_names(drawn, schematic)
        except BenchError as error:
            raise BenchError(f"{self.netlists[AMPLIFIER].label} against {reference.label}: {error}") from None
        known = {instance.name for instance in schematic}
        for group, _ in arguments.groups:
            lost = [name for name in GROUPS[group][1].get(AMPLIFIER) or () if name not in known]
            if lost:
                raise BenchError(f"group {group} names {', '.join(lost)}, which {reference.label} does not hold")
        self.cells = {}
        for group in {name for name, _ in arguments.groups} | {"control"}:
            path = self.folder / f"cells_{group}.spice"
            path.write_text(self.netlist(group))
            self.cells[group] = path
        self.cells["nominal"] = self.cells["control"]

    def kept(self, group, cell, instance):
        if group == "everything":
            return True
        if group == "other_blocks":
            return cell != AMPLIFIER
        members = GROUPS.get(group, ("", {}))[1]
        if cell not in members:
            return False
        return members[cell] is ALL or self.names.get(instance.name, instance.name) in members[cell]

    def netlist(self, group):
        lines = []
        for cell, text in self.texts.items():
            lines += [f"* {cell}, {self.netlists[cell].label}"]
            lines += without_mismatch(text, cell, lambda instance, cell=cell: self.kept(group, cell, instance))
        return "\n".join(lines) + "\n"

    def header(self, seed):
        if seed is None:
            return self.folder / "header_nominal.spice"
        path = self.folder / f"header_seed{seed}.spice"
        if not path.exists():
            path.write_text(model_bench.sample_header(self.nominal, seed))
        return path


# Statistics

@dataclasses.dataclass
class Spread:
    count: int
    rms: float
    std: float
    mean: float


def spread(offsets, nominal):
    """Deviations of the samples from the nominal run: their root mean square, standard deviation and mean."""
    deviations = np.asarray([value for value in offsets if math.isfinite(value)], dtype=float) - nominal
    if not deviations.size:
        return Spread(0, math.nan, math.nan, math.nan)
    std = float(np.std(deviations, ddof=1)) if deviations.size > 1 else math.nan
    return Spread(int(deviations.size), float(np.sqrt(np.mean(deviations ** 2))), std, float(np.mean(deviations)))


def interval(rms, count, level=0.9):
    """Bounds on the true sigma from a root mean square of count Gaussian deviations about a known centre."""
    if not count:
        return math.nan, math.nan
    return (rms * math.sqrt(count / chi2.ppf((1 + level) / 2, count)),
            rms * math.sqrt(count / chi2.ppf((1 - level) / 2, count)))


def root_sum_square(values):
    return float(math.sqrt(sum(value ** 2 for value in values)))


def seed_text(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]}" if len(seeds) == 1 else f"{seeds[0]}-{seeds[-1]}"
    return ",".join(map(str, seeds))


# Table

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else ""


def provenance(arguments, plan):
    corner = arguments.corner_settings
    source = f"commit {plan.revision}" if plan.revision else "the working tree"
    lines = [f"Made by `{shlex.join(['python3', '-m', 'lioq.offset_budget', *sys.argv[1:]])}` at commit {plan.commit}"
             + (f", with uncommitted changes in {', '.join(plan.changed)}." if plan.changed
                else ", with no uncommitted changes in cells, lioq, signoff or layout.")
             + f" The schematics, and the error_amp schematic that names the extracted devices, come from {source}.",
             "",
             f"The loop is the model bench's amplifier circuit at corner {arguments.corner} (mos_{corner['process']}, "
             f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}, hbt {corner.get('hbt', 'typ')}, "
             f"each in its mismatch section), held at the trim point of {plan.temp:g} C and {plan.vin:g} V, with "
             f"VREF at {plan.vref:g} V behind 20 kohm, an ideal divider and {(LOAD_A + STRING_A) * 1e3:.4f} mA on "
             "100 pF. The offset is V(vfb) - V(vref) after 200 us. A sample counts only when its offset moved by less "
             f"than {SETTLED_V * 1e6:g} uV over the last {SETTLE_S * 1e6:g} us, VOUT is within 5 % of 1.2 V and V1 "
             "is within its rails, and a run that fails is tried again with the next setting "
             f"({'; '.join(setting_label(*run) for run in RUNS)}).",
             "",
             "Sigma is the root mean square of each seed's deviation from the nominal run. Its 90 % interval "
             "takes the deviations as Gaussian about the nominal (chi-square with one degree of freedom a "
             "sample), and shows how far a sigma from 10 or 20 seeds can stray. The standard deviation "
             "(over n - 1) and the mean of the same deviations stand beside it. Every device outside "
             "the group has mm_ok=0. Because the kit draws in netlist order, a seed of one group is a different "
             "sample from the same seed of another group.",
             "",
             "| cell | netlist | sha256 |", "|---|---|---|"]
    for cell, netlist in plan.netlists.items():
        lines.append(f"| {cell} | {netlist.label} | {netlist.digest} |")
    return lines


def table(arguments, plan, nominal, control, results):
    title = f"# Error amplifier offset budget, {arguments.corner}, {arguments.netlists} netlists"
    lines = [title, ""] + provenance(arguments, plan) + [""]
    lines += [f"The nominal run reads {nominal.offset * 1e3:.4f} mV ({nominal.setting}). With the mismatch "
              f"sections loaded and mm_ok=0 on every device (seed 1) it reads {control.offset * 1e3:.4f} mV.", ""]
    lines += ["| group | seeds | samples | sigma (mV) | 90 % interval (mV) | std dev (mV) | mean (mV) | CPU (s) |",
              "|---|---|---|---|---|---|---|---|"]
    figures = {}
    for (group, seeds), samples in results:
        found = spread([sample.offset for sample in samples], nominal.offset)
        figures.setdefault(group, found)
        cpu = sum(sample.cpu_s for sample in samples)
        low, high = interval(found.rms, found.count)
        lines.append(f"| {GROUPS[group][0]} | {seed_text(seeds)} | {found.count} of {len(seeds)} | "
                     f"{found.rms * 1e3:.3f} | {low * 1e3:.2f} to {high * 1e3:.2f} | {found.std * 1e3:.3f} | "
                     f"{found.mean * 1e3:+.3f} | {cpu:.0f} |")
    lines += [""] + sums(figures) + [""] + failures(results)
    return "\n".join(lines) + "\n"


def sums(figures):
    lines = []
    parts = [group for group in PARTS if group in figures and figures[group].count]
    if parts:
        total = root_sum_square(figures[group].rms for group in parts)
        whole = figures.get("error_amp")
        beside = (f", against {whole.rms * 1e3:.3f} mV for every error_amp device at once"
                  if whole and whole.count else "")
        left = [GROUPS[group][0] for group in PARTS if group not in parts]
        lines.append(f"The root-sum-square of the error_amp groups is {total * 1e3:.3f} mV{beside}. The groups "
                     "hold the amplifier's 18 transistors, and its two cap_cmim count only in every error_amp device."
                     + (f" It leaves out {', '.join(left)}, which were not run or gave no sample." if left else ""))
    pieces = [figures.get(group) for group in ("error_amp", "other_blocks", "everything")]
    if all(piece and piece.count for piece in pieces):
        lines.append(f"error_amp and the other blocks give {root_sum_square(p.rms for p in pieces[:2]) * 1e3:.3f} mV "
                     f"in root-sum-square, against {pieces[2].rms * 1e3:.3f} mV with everything on.")
    return lines


def failures(results):
    samples = list({(sample.group, sample.seed): sample for _, row in results for sample in row}.values())
    first = setting_label(*RUNS[0])
    later = [sample for sample in samples if sample.ran and sample.setting != first]
    failed = [sample for sample in samples if not sample.ran]
    lines = []
    if later:
        lines += ["These samples ran only with a later setting.", "",
                  "| group | seed | setting | settings failed before | first failure |", "|---|---|---|---|---|"]
        lines += [f"| {GROUPS[sample.group][0]} | {sample.seed} | {sample.setting} | {len(sample.reasons)} | "
                  f"{sample.reasons[0]} |" for sample in later] + [""]
    if not failed:
        return lines + ["Every sample settled and regulated."]
    lines += ["These samples failed with every setting and are left out of their sigma.", "",
              "| group | seed | reason with each setting in turn |", "|---|---|---|"]
    return lines + [f"| {GROUPS[sample.group][0]} | {sample.seed} | {'; '.join(sample.reasons)} |" for sample in failed]


def write_samples(path, samples):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("group", "seed", "offset_mv", "setting", "failures"))
        for sample in samples:
            writer.writerow((sample.group, "" if sample.seed is None else sample.seed,
                             f"{sample.offset * 1e3:.6f}" if sample.ran else "", sample.setting,
                             " | ".join(sample.reasons)))


def main(argv):
    arguments = parse_arguments(argv)
    plan = Plan(arguments)

    nominal = run_sample(plan, "nominal", None)
    if not nominal.ran:
        raise BenchError(f"the nominal run failed with every setting: {'; '.join(nominal.reasons)}")
    print(f"offset budget: nominal {nominal.offset * 1e3:.4f} mV", file=sys.stderr)

    # The control run must read the nominal offset, or mm_ok=0 does not switch a device's mismatch off. At tt
    # it read 0.4 uV under the nominal.
    control = run_sample(plan, "control", 1)
    if not control.ran or abs(control.offset - nominal.offset) > SETTLED_V:
        raise BenchError(f"with mm_ok=0 everywhere seed 1 reads {control.offset * 1e3:.4f} mV against the nominal "
                         f"{nominal.offset * 1e3:.4f} mV {'; '.join(control.reasons)}".rstrip())

    tasks = list(dict.fromkeys((group, seed) for group, seeds in arguments.groups for seed in seeds))
    for seed in sorted({seed for _, seed in tasks}):
        plan.header(seed)
    done = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for future in as_completed([pool.submit(run_sample, plan, *task) for task in tasks]):
            sample = future.result()
            done[(sample.group, sample.seed)] = sample
            state = f"{sample.offset * 1e3:+.4f} mV" if sample.ran else f"failed: {'; '.join(sample.reasons)}"
            print(f"offset budget: {sample.group} seed {sample.seed}: {state}", file=sys.stderr)

    results = [((group, seeds), [done[(group, seed)] for seed in seeds]) for group, seeds in arguments.groups]
    arguments.out.write_text(table(arguments, plan, nominal, control, results))
    write_samples(arguments.out.with_suffix(".csv"), [nominal, control] + list(done.values()))
    for (group, seeds), samples in results:
        print(f"CPU time of {group} seeds {seed_text(seeds)}: {sum(sample.cpu_s for sample in samples):.1f} s")
    print(f"CPU time of the nominal and control runs: {nominal.cpu_s + control.cpu_s:.1f} s")
    print(f"CPU time in all: {nominal.cpu_s + control.cpu_s + sum(sample.cpu_s for sample in done.values()):.1f} s")
    print(f"offset budget: table in {arguments.out}, samples in {arguments.out.with_suffix('.csv')}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"offset budget: error: {error}", file=sys.stderr)
        sys.exit(1)
