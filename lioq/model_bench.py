"""Model bench: block runs at one corner give the error model its parameters, then the model meets the transistors."""

import csv
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from lioq import model, trim, trim_bench
from lioq.trim_bench import (CLOAD_F, DISCHARGE_REST_V, LOAD_A, LOGIC_HIGH_V, NRES_NOMINAL_V, SECOND_CODE,
                              BenchError, setting)

DIVIDER_WINDOW = (0.39, 0.45)
NOISE_SWEEP = "dec 20 10 100k"

# Fixed seeds: the amplifier's samples, the divider's samples, the model's draws.
# A full sample's reading at the trim point is a trim-point sample of the same seed,
# so the trim-point seeds are the full samples' and 16 more, each a single short run.
AMPLIFIER_SEEDS = (1, 2, 3, 4)
TRIM_POINT_SEEDS = AMPLIFIER_SEEDS + tuple(range(5, 21))
DIVIDER_SEED = 101
DIVIDER_SAMPLES = 20
DRAWS = 1000
DRAW_SEED = 1

# Transients from rest of the amplifier's loop (step, settling of each point,
# solver, and the operating-point transient or None for a start from rest with
# uic), tried in turn. Each temperature is one transient, which starts at the
# highest supply and steps VIN down to the next point in VIN_EDGE_S, and each
# point is read once its settling time has passed. Only the settled state is
# read, so the first takes 1 us steps: at tt its offset read within 2 uV of
# 200 ns steps. The start from rest can come late and leave the loop still
# moving, so a point counts only once its offset has moved by under SETTLED_V
# over the last SETTLE_S. The first two solve with KLU, the configuration's
# solver. With every leaf drawn the start with uic stopped with 'Timestep too
# small' at some points with every step and both solvers (fast, mismatch sample
# of seed 1, point 3, in the clean-clone run of commit c794af3), where an
# operating-point transient from rest, as the trim bench takes, ran and read the
# same offset with 50 ns steps by KLU and 200 ns steps by Sparse 1.3
# (4.029359 mV). Those two come next, then the Sparse 1.3 starts with uic that
# ran every point of every corner in the clean-clone run of commit 4c2044a.
SPARSE_RUNS = (("1u", "150u", "sparse", None), ("200n", "150u", "sparse", None), ("100n", "150u", "sparse", None),
               ("50n", "150u", "sparse", None), ("1u", "300u", "sparse", None))
AMPLIFIER_RUNS = ((("1u", "150u", "klu", None), ("200n", "150u", "klu", None),
                   ("1u", "150u", "klu", "50n 50u 0"), ("1u", "150u", "sparse", "200n 50u 0"))
                  + SPARSE_RUNS)
SETTLE_S = 50e-6
SETTLED_V = 10e-6
VIN_EDGE_S = 20e-6

# A mismatch sample's temperature starts from the settled state of the nominal
# devices at that temperature, written by the nominal run, in place of a start
# from rest. A start with uic from that state took the solver down to 20 ps steps
# for its first microseconds, so a 2 us operating-point transient from the state
# comes first and the run's own transient then starts from an operating point.
# Only the start changes: each point is read at the same time after it, and must
# have settled as before. At tt, slow and fast every sample ran from its states,
# read each offset within 1.7 uV of the starts from rest in the clean-clone run of
# commit 60491ec and moved the error model's figures by at most 0.0003 %, in 60 to
# 75 % of the samples' CPU time (signoff sim of the model bench at each corner).
# A sample that does not settle from its state runs again from rest.
STATE_RUN = ("1u", "150u", "klu", "100n 2u 0")
# the node of the load's level source, which KLU cannot hold to an initial value
STATE_SKIPPED = ("v(nload)",)

# Operating-point transients of the amplifier's noise run, by Sparse 1.3, tried in
# turn. 200 ns steps come first: 1 us steps stopped with 'Timestep too small' at
# tt and slow after about 55 s, and at fast, where both ran, they read the
# offset within 23 nV of each other.
NOISE_RUNS = tuple(SPARSE_RUNS[index] for index in (1, 0, 2, 3, 4))
# The noise run's transient from rest solves at abstol 1e-12 in place of the
# configuration's 1e-13, at which its Newton steps scarcely converged where picoamperes
# move: at tt the 200 ns and 1 us settings then stopped with 'Timestep too small' after
# 36,917 and 35,451 iterations and the 100 ns one ran in 7,156. At 1e-12 the 200 ns
# setting ran at tt, slow and fast in 5,836, 5,049 and 5,441 iterations, with the
# offset within 1.4 nV of the runs at 1e-13 at slow and fast (scratch copies of the
# bench's decks of the sign-off run of commit 14861eb).
NOISE_ABSTOL = 1e-12

# A start with uic ramps VIN up from 0 V over SUPPLY_RAMP_S. With the supply there
# at once, the start stopped with 'Timestep too small' within its first
# microsecond in 14 of the 24 transients of the four samples at tt, where the ramp
# ran all 24 and read every offset within 5 uV of the earlier bench save one point
# that was still moving (14 uV). The first point of a transient is read
# START_EXTRA_S after the others' settling time, so that the start has settled.
SUPPLY_RAMP_S = 10e-6
START_EXTRA_S = 50e-6

# The bias generator, the one line to edit when its ports change
BIAS_GEN = "xbias vin 0 vbp vbpc vbn vbnc vbps vref hold vout on off bias_gen"

# Noise contributors of the amplifier's loop, by instance
NOISE_GROUPS = {"xbias": "bias_gen", "xea": "error_amp", "xss": "second_stage", "xpw": "power_stage",
                "xos": "overshoot", "xen": "enable", "xcl": "current_limit", "xpg": "power_good",
                "rref": "reference_source", "rin": "supply_source", "ren": "enable_source"}

# PGS's fraction of VSNS in the divider's string (XRT9 split 24.28 um above tap_m8)
PGS_FRACTION = 0.44843


def number(name):
    try:
        return float(setting(name))
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is not a number: {setting(name)!r}") from None


# Decks and runs

def sample_header(header_text, seed, library_path=Path):
    """The corner's header with each kit library switched to its mismatch section, and the seed set."""
    lines, switched = [], 0
    for line in header_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib":
            section = f"{fields[2]}_mismatch"
            text = library_path(fields[1]).read_text()
            if re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", text):
                line, switched = f".lib {fields[1]} {section}", switched + 1
        lines.append(line)
    if not switched:
        raise BenchError("the corner's header has no library with a mismatch section")
    text = "\n".join(lines) + "\n"
    if re.search(r"(?im)^\.option.*\bseed=\d+", text):
        return re.sub(r"(?im)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    return text + f".option seed={seed}\n"


def header_for(seed):
    """The header file of a run: the corner's own for nominal devices, or a mismatch sample."""
    if seed is None:
        return setting("HEADER")
    path = Path(setting("DIR")) / f"header_seed{seed}.spice"
    path.write_text(sample_header(Path(setting("HEADER")).read_text(), seed))
    return str(path)


def run_deck(text, name):
    """One ngspice run in the bench's folder; its log, whatever ngspice did."""
    folder = Path(setting("DIR"))
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log


def printed(log, prefix, name):
    """Every 'prefixNAME = number' line of a log; a value that is not a number fails."""
    found = {}
    for key, value in re.findall(rf"(?m)^({prefix}\w*)\s*=\s*(\S+)\s*$", log):
        try:
            found[key] = float(value)
        except ValueError:
            raise BenchError(f"{name}: {key} is not a number: {value!r}") from None
    return found


def parse_raw(text, name):
    """Vectors of an ngspice ASCII raw file of real values, by name; repeated names keep a list."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{name}: not an ASCII raw file with its header") from None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    if len(names) != count or values_at != start + count + 1:
        raise BenchError(f"{name}: the raw file lists {len(names)} of its {count} variables")
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise BenchError(f"{name}: {len(fields)} values where {points} points of {count} variables need "
                         f"{points * (count + 1)}")
    try:
        table = np.array(fields, float).reshape(points, count + 1)
    except ValueError:
        raise BenchError(f"{name}: a value in the raw file is not a number") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise BenchError(f"{name}: the raw file's points are not numbered in order")
    vectors = {}
    for index, vector in enumerate(names):
        vectors.setdefault(vector, []).append(table[:, index + 1])
    return vectors


def check_noise_sweep(vectors, name):
    if "frequency" not in vectors or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise BenchError(f"{name}: the noise sweep lacks frequency, onoise_spectrum or inoise_spectrum")
    frequency = vectors["frequency"][0]
    if frequency.size < 2 or not np.all(np.isfinite(frequency)):
        raise BenchError(f"{name}: the noise sweep has no usable frequencies")
    return frequency


# Feedback divider

def divider_supplies():
    bits = []
    for bit in range(trim.BITS):
        weight = 2 ** bit
        bits.append(f"bt{bit} trim{bit} 0 v = {LOGIC_HIGH_V}*(floor(v(word)/{weight} + 1e-3) "
                    f"- 2*floor(v(word)/{2 * weight} + 1e-3))")
    return [
        f"vsup vin 0 {setting('VDD')}",
        "vsns vsns 0 dc 1.2 ac 1",
        "vout vout 0 1.2",
        "vword word 0 0",
    ] + bits


def word_code(word):
    """Trim code of the unsigned word TRIM3..TRIM0 that the sweep steps through."""
    return trim.bits_to_code([(word >> bit) & 1 for bit in range(trim.BITS)])


def sweep_lines(label):
    """A DC sweep of the 16 words, printing label_wN = beta and the string current at word 0."""
    # With the kit's reltol of 1e-4, Newton left VFB up to 20 uV off at codes whose
    # level shifters had just flipped, 0.04 mV on a trim step, so the sweep runs tighter.
    lines = ["option reltol=1e-7", "dc vword 0 15 1", f"let {label}_beta = v(vfb)/v(vsns)", f"let {label}_isns = -i(vsns)"]
    lines += [f"let {label}_w{word} = {label}_beta[{word}]" for word in range(16)]
    lines += [f"let {label}_i = {label}_isns[0]"]
    lines += ["print " + " ".join(f"{label}_w{word}" for word in range(16)) + f" {label}_i"]
    return lines


def read_sweep(log, label, name):
    values = printed(log, f"{label}_", name)
    missing = [f"{label}_w{word}" for word in range(16) if f"{label}_w{word}" not in values]
    if missing or f"{label}_i" not in values:
        raise BenchError(f"{name}: the divider sweep printed no {', '.join(missing) or label + '_i'}; see {name}.log")
    ratios = {}
    for word in range(16):
        beta = values[f"{label}_w{word}"]
        if not DIVIDER_WINDOW[0] <= beta <= DIVIDER_WINDOW[1]:
            raise BenchError(f"{name}: V(VFB)/V(VSNS) = {beta:.6f} at code {word_code(word)} is outside "
                             f"{DIVIDER_WINDOW[0]} to {DIVIDER_WINDOW[1]}, so a tap or a level shifter is wrong")
        ratios[word_code(word)] = beta
    return ratios, values[f"{label}_i"]


def divider_nominal(temps):
    """beta(code, T) and the string current at each temperature, and the noise at the tap at the corner."""
    name = "divider"
    lines = ["* Lioq model bench: feedback divider alone at every code, VSNS and VOUT at 1.2 V",
             f'.include "{header_for(None)}"', f'.include "{setting("NETLIST")}"'] + divider_supplies()
    lines += ["xfb vsns 0 vfb vin vout trim0 trim1 trim2 trim3 pgs feedback_divider", ".control"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}"] + sweep_lines(f"t{index}")
    raw = Path(setting("DIR")) / f"{name}_noise.raw"
    # The configuration solves with KLU, which ngspice's noise analysis refuses, so the
    # divider's noise goes back to Sparse 1.3.
    lines += [f"option temp={setting('TEMP')}", "alter vword dc=0", "option sparse", f"noise v(vfb) vsns {NOISE_SWEEP}",
              "setplot previous", "set filetype=ascii", f"write {raw.name} frequency onoise_spectrum inoise_spectrum",
              "rusage all", ".endc", ".end", ""]
    if raw.exists():
        raw.unlink()
    log = run_deck("\n".join(lines), name)

    ratios, currents = {}, {}
    for index, temp in enumerate(temps):
        by_code, currents[temp] = read_sweep(log, f"t{index}", name)
        ratios.update({(code, temp): beta for code, beta in by_code.items()})
    if not raw.exists():
        raise BenchError(f"{name}: the noise analysis wrote no {raw.name}; see {name}.log")
    vectors = parse_raw(raw.read_text(), raw.name)
    frequency = check_noise_sweep(vectors, raw.name)
    tap = model.NoiseSource("feedback_divider", frequency, vectors["onoise_spectrum"][0])
    return model.Divider.from_runs(ratios), currents, tap


def tap(code):
    return "tap_0" if code == 0 else f"tap_{'m' if code < 0 else 'p'}{abs(code)}"


def divider_samples(seed, count, temp):
    """beta at every code of count dividers in one run, each its own mismatch draw.

    The samples read the taps themselves in one operating point. The tree between the
    taps and VFB carries no current, and the nominal sweep through VFB covers it.
    """
    name = f"divider_seed{seed}"
    lines = [f"* Lioq model bench: {count} feedback dividers, mismatch samples of seed {seed}",
             f'.include "{header_for(seed)}"', f'.include "{setting("NETLIST")}"'] + divider_supplies()
    lines += [f"xfb{sample} vsns 0 vfb{sample} vin vout trim0 trim1 trim2 trim3 pgs{sample} feedback_divider" for sample in range(count)]
    raw = Path(setting("DIR")) / f"{name}.raw"
    # the whole plot in one raw file, because a print of every tap took longer than the run
    lines += [".control", "option reltol=1e-7", f"option temp={temp}", "op", "set filetype=ascii", f"write {raw.name}",
              "rusage all", ".endc", ".end", ""]
    if raw.exists():
        raw.unlink()
    run_deck("\n".join(lines), name)
    if not raw.exists():
        raise BenchError(f"{name}: the operating point wrote no {raw.name}; see {name}.log")
    vectors = parse_raw(raw.read_text(), raw.name)

    samples = []
    for sample in range(count):
        ratios = {}
        for code in model.CODES:
            node, supply = vectors.get(f"v(xfb{sample}.{tap(code)})"), vectors.get("v(vsns)")
            if node is None or supply is None:
                raise BenchError(f"{name}: sample {sample} has no tap voltage at code {code}; see {name}.log")
            beta = float(node[0][0] / supply[0][0])
            if not DIVIDER_WINDOW[0] <= beta <= DIVIDER_WINDOW[1]:
                raise BenchError(f"{name}: sample {sample} has a tap ratio of {beta:.6f} at code {code}, outside "
                                 f"{DIVIDER_WINDOW[0]} to {DIVIDER_WINDOW[1]}")
            ratios[(code, temp)] = beta
        samples.append(model.Divider.from_runs(ratios))
    return samples


# Error amplifier in its loop

def amplifier_circuit(header, load_a, supply="vsup vsup 0 3.3"):
    """The amplifier with the bias generator and its real stages, and an ideal divider of VREF / 1.2 V."""
    vref = number("VREF")
    return [
        f'.include "{header}"',
        f'.include "{setting("NETLIST")}"',
        supply,
        "rin vsup vin 1",
        f"vref_src vref_src 0 dc {vref} ac 1",
        "rref vref_src vref 20k",
        "cref vref 0 1p",
        BIAS_GEN,
        "xea vin 0 vref vfb v1 vout vbp vbpc vbn vbnc error_amp",
        "xss vin 0 v1 v2 vbps vout second_stage",
        "xpw vin vout v1 v2 hold on isp imp lift kick power_stage",
        "xos vin vout 0 vbp v1 off on overshoot",
        "xen vin 0 en vout on off enable",
        "ren vin en 10k",
        # last, so that their own devices move none of the mismatch draws of the other blocks
        "xcl vin 0 vout isp imp lift kick on current_limit",
        "xpg vin 0 vout pgs vref vbn hold off pg power_good",
        "cpg pg 0 1p",
        # the divider's place, so VOUT sits at 1.2 V times (1 + Vos / VREF)
        f"efb vfb 0 vout 0 {vref / trim.TARGET_V:.12g}",
        # and power-good's sense point at its place in the string
        f"epgs pgs 0 vout 0 {PGS_FRACTION}",
        f"cl vout 0 {CLOAD_F}",
        f"vload nload 0 {load_a}",
        # the load fades out below 0.3 V, so the transient from rest keeps VOUT above VSS
        "bload vout 0 i = tanh(max(v(vout), 0)/0.1)*v(nload)",
    ]


AMPLIFIER_FIGURES = ("os", "drift", "vout", "nres", "dis", "v1")
AMPLIFIER_SAVE = "save v(vfb) v(vref) v(vout) v(v1) v(xbias.nres) v(xos.ndis)"


def reading_measures(prefix, at):
    """Measures of one settled point at time at, as prefix_NAME: the offset then and SETTLE_S before, and the
    nodes that show the loop regulates. The deck defines wave = v(vfb) - v(vref)."""
    return [f"meas tran {prefix}_os find wave at={at:.6g}",
            f"meas tran {prefix}_before find wave at={at - SETTLE_S:.6g}",
            f"meas tran {prefix}_vout find v(vout) at={at:.6g}",
            f"meas tran {prefix}_nres find v(xbias.nres) at={at:.6g}",
            f"meas tran {prefix}_dis find v(xos.ndis) at={at:.6g}",
            f"meas tran {prefix}_v1 find v(v1) at={at:.6g}"]


def amplifier_groups(points):
    """Indices of the points, one list for each temperature and load, from the highest VIN down."""
    keys = []
    for _, temp, load in points:
        if (temp, load) not in keys:
            keys.append((temp, load))
    return [sorted((index for index, point in enumerate(points) if point[1:] == key), key=lambda index: -points[index][0])
            for key in keys]


def reading_times(count, stop):
    """When each point of a group is read: its settling time after the start, or after its own VIN edge."""
    settle = spice_seconds(stop)
    return [START_EXTRA_S + settle + number * (VIN_EDGE_S + settle) for number in range(count)]


def amplifier_deck(points, groups, seed, step, stop, solver, optran, start=None, raw_prefix=None):
    """The amplifier's transients, one for each group; start is a file of .ic lines that they start from, and
    with raw_prefix every node is kept and each group's transient is written to RAW_PREFIX_N.raw (N its first
    point)."""
    lines = [f"* Lioq model bench: error amplifier at {LOAD_A * 1e3:g} mA with its stages, "
             + ("nominal devices" if seed is None else f"mismatch sample of seed {seed}")]
    lines += amplifier_circuit(header_for(seed), points[groups[0][0]][2], "vsup vsup 0 pwl(0 3.3 1 3.3)")
    if start is not None:
        if len(groups) != 1 or optran is None:
            raise BenchError("a start from a state takes one group and an operating-point transient")
        lines += [f'.include "{start}"']
    lines += [".control", f"option {solver}"] + ([] if raw_prefix else [AMPLIFIER_SAVE])
    uic = "uic"
    if optran is not None:
        lines += [f"optran 0 0 0 {optran}"]
        uic = ""
    for group in groups:
        times = reading_times(len(group), stop)
        corners = [(0.0, points[group[0]][0])] if optran else [(0.0, 0.0), (SUPPLY_RAMP_S, points[group[0]][0])]
        for (before, after), at in zip(zip(group, group[1:]), times):
            corners += [(at, points[before][0]), (at + VIN_EDGE_S, points[after][0])]
        _, temp, load = points[group[0]]
        # no plot of an earlier group is left to read, so a failed group prints nothing
        lines += ["destroy all", f"alter @vsup[pwl] = {trim_bench.pwl(corners + [(times[-1], points[group[-1]][0])])}",
                  f"alter vload dc={load}", f"option temp={temp}",
                  # a step past the last reading, which a measure at the very end of the data missed
                  f"tran {step} {times[-1] + 1e-6:.6g} 0 {step} {uic}".rstrip(), "let wave = v(vfb) - v(vref)"]
        if raw_prefix:
            lines += ["set filetype=binary", f"write {raw_prefix}_{group[0]}.raw"]
        for index, at in zip(group, times):
            lines += reading_measures(f"p{index}", at) + [
                f"let p{index}_drift = p{index}_os - p{index}_before",
                "print " + " ".join(f"p{index}_{figure}" for figure in AMPLIFIER_FIGURES)]
    return "\n".join(lines + ["rusage all", ".endc", ".end", ""])


def spice_seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def complete_points(log, count, name):
    """The points of a run that printed every figure as a finite number and had settled, by index."""
    found = printed(log, "p", name)
    done = {}
    for index in range(count):
        values = [found.get(f"p{index}_{figure}") for figure in AMPLIFIER_FIGURES]
        if not all(value is not None and math.isfinite(value) for value in values):
            continue
        values = dict(zip(AMPLIFIER_FIGURES, values))
        if abs(values["drift"]) < SETTLED_V:
            done[index] = values
        else:
            print(f"model bench: {name} point {index} still moved by {values['drift'] * 1e6:.1f} uV "
                  f"over its last {SETTLE_S * 1e6:g} us, so it runs again", file=sys.stderr)
    return done


def judge_amplifier(values, point, name):
    """The offset of one point, once the bias is alive and the loop regulates."""
    vin, temp, _ = point
    alive = (abs(values["vout"] / trim.TARGET_V - 1) < 0.05 and values["nres"] > NRES_NOMINAL_V / 2
             and values["dis"] < DISCHARGE_REST_V and 0.05 < values["v1"] < vin - 0.05)
    if not alive:
        raise BenchError(f"{name}: not regulating at {vin} V, {temp} C (vout {values['vout']:.4f} V, "
                         f"nres {values['nres'] * 1e3:.1f} mV, discharge gate {values['dis'] * 1e3:.1f} mV, "
                         f"V1 {values['v1']:.3f} V)")
    return values["os"]


def amplifier_offsets(points, seed, name=None, states=None, keep_states=False):
    """Vos at each (vin, temp, load) point: a transient for each temperature, and the points that one did not read
    run again with the next setting.

    states maps a temperature to a file of .ic lines; a group at such a temperature
    first runs alone from that state. With keep_states, the runs from rest write
    their transients, and the states of the settled groups are returned beside
    the offsets as such a map.
    """
    name = name or ("amplifier" if seed is None else f"amplifier_seed{seed}")
    done, kept = {}, {}
    for number, group in enumerate(amplifier_groups(points)):
        temp = points[group[0]][1]
        if states and temp in states:
            deck = f"{name}_state{number}"
            log = run_deck(amplifier_deck(points, [group], seed, *STATE_RUN, start=states[temp]), deck)
            if "KLU mode cannot create a new element" in log:
                raise BenchError(f"{deck}: KLU refused an initial value of the state {states[temp]}; see {deck}.log")
            done.update(complete_points(log, len(points), deck))
    for attempt, run in enumerate(AMPLIFIER_RUNS):
        pending = [[index for index in group if index not in done] for group in amplifier_groups(points)]
        pending = [group for group in pending if group]
        if not pending:
            break
        deck = f"{name}_{attempt}"
        done.update(complete_points(run_deck(amplifier_deck(points, pending, seed, *run,
                                                            raw_prefix=deck if keep_states else None), deck),
                                    len(points), deck))
        if keep_states:
            for group in pending:
                if all(index in done for index in group):
                    kept[points[group[0]][1]] = state_file(Path(setting("DIR")) / f"{deck}_{group[0]}.raw",
                                                           reading_times(len(group), run[1])[0])
    missing = [index for index in range(len(points)) if index not in done]
    if missing:
        raise BenchError(f"ngspice failed or did not settle in {name} at point {missing[0]} with every setting; "
                         f"see {name}_*.log")
    offsets = [judge_amplifier(done[index], point, f"{name} point {index}") for index, point in enumerate(points)]
    return (offsets, kept) if keep_states else offsets


def parse_binary_raw(data, name):
    """Vectors of an ngspice binary raw file of real values, as (names, table with a row for each point)."""
    marker = b"Binary:\n"
    if marker not in data:
        raise BenchError(f"{name}: not a binary raw file")
    head, body = data.split(marker, 1)
    lines = head.decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{name}: the raw file's header lacks its counts, flags or variables") from None
    if "real" not in flags:
        raise BenchError(f"{name}: the raw file is not of real values")
    fields = [line.split() for line in lines[start:start + count]]
    if len(fields) != count or any(len(field) < 3 for field in fields):
        raise BenchError(f"{name}: the raw file lists {len(fields)} of its {count} variables")
    if len(body) < points * count * 8:
        raise BenchError(f"{name}: {len(body)} bytes where {points} points of {count} variables need {points * count * 8}")
    table = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    return [(field[1], field[2]) for field in fields], table


def state_lines(variables, table, at, name):
    """.ic lines that hold every node voltage at its value at the last point at or before time at."""
    if not variables or variables[0] != ("time", "time"):
        raise BenchError(f"{name}: the first variable is not time")
    times = table[:, 0]
    if times.size == 0 or times[0] > at or np.any(np.diff(times) <= 0):
        raise BenchError(f"{name}: no rising time points up to {at:g} s")
    row = table[np.searchsorted(times, at, side="right") - 1]
    if not np.all(np.isfinite(row)):
        raise BenchError(f"{name}: a node is not finite at {row[0]:g} s")
    lines = [f".ic {vector}={value:.12g}" for (vector, kind), value in zip(variables, row)
             if kind == "voltage" and vector.startswith("v(") and vector not in STATE_SKIPPED]
    if not lines:
        raise BenchError(f"{name}: no node voltage to start from")
    return lines


def state_file(raw, at):
    """The .ic file beside a nominal run's transient, with its state at time at."""
    if not raw.exists():
        raise BenchError(f"{raw.name} was not written")
    variables, table = parse_binary_raw(raw.read_bytes(), raw.name)
    path = raw.with_suffix(".ic")
    path.write_text("\n".join([f"* state of {raw.name} at {at:g} s"] + state_lines(variables, table, at, raw.name))
                    + "\n")
    return str(path)


def trim_point_offsets(point, full, states=None):
    """Vos at the trim point for each of TRIM_POINT_SEEDS, where full maps a full sample's seed to its own reading."""
    return [full[seed] if seed in full
            else amplifier_offsets([point], seed, f"amplifier_trim_seed{seed}", states=states)[0]
            for seed in TRIM_POINT_SEEDS]


def amplifier_noise(point):
    """Densities referred to the amplifier's input, one source for each block of the loop."""
    name = "amplifier_noise"
    raw = Path(setting("DIR")) / f"{name}.raw"
    # the noise analysis runs only with Sparse 1.3
    for attempt, (step, stop, _, _) in enumerate(NOISE_RUNS):
        vin, temp, load = point
        lines = [f"* Lioq model bench: noise of the error amplifier's loop at {LOAD_A * 1e3:g} mA"]
        lines += amplifier_circuit(header_for(None), load) + [
            # Sparse 1.3, the one solver that ngspice's noise analysis takes, for this deck
            ".control", "option sparse", f"option abstol={NOISE_ABSTOL}", f"optran 0 0 0 {step} {stop} 0",
            f"alter vsup dc={vin}",
            # the noise analysis keeps the operating point that its transient from rest
            # solved (plot op1), so no separate op repeats that transient
            f"option temp={temp}", "option keepopinfo",
            f"noise v(vout) vref_src {NOISE_SWEEP} 1", "setplot previous", "set filetype=ascii", f"write {raw.name}",
            "setplot op1", "let n_os = v(vfb) - v(vref)", "let n_vout = v(vout)",
            "let n_nres = v(xbias.nres)", "let n_dis = v(xos.ndis)", "let n_v1 = v(v1)",
            "print n_os n_vout n_nres n_dis n_v1",
            "rusage all", ".endc", ".end", ""]
        if raw.exists():
            raw.unlink()
        run = f"{name}_{attempt}"
        found = printed(run_deck("\n".join(lines), run), "n_", run)
        if raw.exists() and all(f"n_{figure}" in found for figure in AMPLIFIER_FIGURES if figure != "drift"):
            judge_amplifier({figure: found.get(f"n_{figure}") for figure in AMPLIFIER_FIGURES}, point, run)
            return noise_sources(parse_raw(raw.read_text(), raw.name), raw.name)
    raise BenchError(f"ngspice failed in {name} with every operating-point setting; see {name}_*.log")


def noise_sources(vectors, name):
    """Each block's share of the output noise, referred back to the input through the loop's own gain."""
    frequency = check_noise_sweep(vectors, name)
    output, referred = vectors["onoise_spectrum"][0], vectors["inoise_spectrum"][0]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise BenchError(f"{name}: a noise density is not positive")
    devices = {vector[len("onoise_"):] for vector in vectors if vector.startswith("onoise_")} - {"spectrum"}
    # a device's parts (its thermal, flicker, ... noise) carry the device's name and a suffix;
    # each is a density in V/rtHz, and they add in power
    totals = sorted(device for device in devices
                    if not any(device[:at] in devices for at, letter in enumerate(device) if letter == "_"))
    if not totals:
        raise BenchError(f"{name}: the noise sweep holds no device contributions")
    groups = {}
    for device in totals:
        if len(vectors[f"onoise_{device}"]) > 1:
            raise BenchError(f"{name}: device {device} is listed twice")
        instance = device.split(".")[1] if "." in device else device
        if instance not in NOISE_GROUPS:
            raise BenchError(f"{name}: noise from {device}, which is in no block of the loop")
        groups.setdefault(NOISE_GROUPS[instance], np.zeros_like(frequency))
        groups[NOISE_GROUPS[instance]] += vectors[f"onoise_{device}"][0] ** 2
    power = sum(groups.values())
    if np.max(np.abs(power / output ** 2 - 1)) > 0.01:
        raise BenchError(f"{name}: the device contributions do not add up to the output noise")
    gain = output / referred
    return [model.NoiseSource(group, frequency, np.sqrt(density) / gain) for group, density in groups.items()]


# Whole regulator

def regulator_points(vin_min, vin_max, temps, temp_trim):
    """Transistor VOUT at the two readings, the trimmed code over supply and temperature, and the range's ends."""
    # the readings as at test, trimmed inside their transient, then every other point in one transient per temperature
    first = [(0, vin_max, temp_trim), (SECOND_CODE, vin_max, temp_trim)]
    extremes = [(vin, temp) for vin in (vin_min, vin_max) for temp in (temps[0], temps[-1])]
    rest = [(trim_bench.TRIMMED, vin, temp) for vin in (vin_min, vin_max) for temp in temps]
    rest += [(code, vin, temp) for code in (model.CODES[0], model.CODES[-1]) for vin, temp in extremes]
    return trim_bench.trim_and_hold(first, rest, "regulator")


# Figures

def cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def write_table(name, columns, rows):
    """A small CSV file in the bench's folder, read by the datasheet's curves."""
    with open(Path(setting("DIR")) / name, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(columns)
        writer.writerows([value if isinstance(value, int) else f"{value:.9g}" for value in row] for row in rows)


def write_curves(regulator, transistors, predicted, sources, beta, temp, vin):
    """The model's VOUT at every code, the transistor points beside the model, and each block's output noise."""
    write_table("model_vout.csv", ("code", "vin_v", "temp_c", "vout_v"),
                [(code, vin, temp, regulator.vout(code, temp, vin)) for code in model.CODES])
    write_table("transistor_vout.csv", ("code", "vin_v", "temp_c", "transistor_v", "model_v"),
                [(code, point_vin, point_temp, transistors[(code, point_vin, point_temp)],
                  predicted[(code, point_vin, point_temp)]) for code, point_vin, point_temp in sorted(transistors)])
    frequency = sources[0].frequency
    if any(not np.array_equal(source.frequency, frequency) for source in sources):
        raise BenchError("the noise sources were swept at different frequencies")
    # densities at VOUT in V/rtHz, each source times the noise gain 1 / beta as the model takes it
    write_table("noise_by_block.csv", ("frequency_hz", *(source.name for source in sources)),
                zip(frequency, *(source.density / beta for source in sources)))


def report(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures)


def main():
    vin_min, vin_max = number("VIN_MIN"), number("VIN_MAX")
    temps = (number("TEMP_MIN"), number("TEMP_TRIM"), number("TEMP_MAX"))
    temp_trim, vref = number("TEMP_TRIM"), number("VREF")
    corner = (number("VDD"), number("TEMP"))
    conditions = [(temp, vin) for vin in (vin_min, vin_max) for temp in temps]

    stages = [("start", cpu_s())]

    # divider: ratio at every code, its string current, its tap noise, its samples
    divider, string_a, tap_noise = divider_nominal(temps)
    dividers = divider_samples(DIVIDER_SEED, DIVIDER_SAMPLES, temp_trim)
    stages.append(("divider runs", cpu_s()))

    # amplifier: offset with the real stages, carrying the load and the string
    points = [(vin, temp, LOAD_A + string_a[temp]) for temp, vin in conditions]
    nominal, states = amplifier_offsets(points, None, keep_states=True)
    offset = model.Offset.from_runs({(temp, vin): vos for (temp, vin), vos in zip(conditions, nominal)})
    stages.append(("amplifier runs", cpu_s()))
    full_samples = {seed: model.Offset.from_runs({(temp, vin): vos for (temp, vin), vos
                                                  in zip(conditions, amplifier_offsets(points, seed, states=states))})
                    for seed in AMPLIFIER_SEEDS}
    stages.append(("amplifier samples", cpu_s()))
    trim_point = points[conditions.index((temp_trim, vin_max))]
    trim_samples = trim_point_offsets(trim_point, {seed: sample.at(temp_trim, vin_max)
                                                   for seed, sample in full_samples.items()}, states)
    stages.append((f"{len(trim_samples) - len(full_samples)} trim-point samples", cpu_s()))
    corner_load = LOAD_A + np.interp(corner[1], temps, [string_a[temp] for temp in temps])
    amplifier_sources = amplifier_noise((corner[0], corner[1], corner_load))
    stages.append(("amplifier noise", cpu_s()))

    regulator = model.Regulator(vref, offset, divider)
    mismatch = model.Mismatch.from_samples(offset, list(full_samples.values()), trim_samples, (temp_trim, vin_max),
                                           divider, dividers, temp_trim)

    # agreement at the transistors' own trimmed code, and at the readings and the range's ends
    result, transistors = regulator_points(vin_min, vin_max, temps, temp_trim)
    stages.append((f"{len(transistors)} regulator points", cpu_s()))
    predicted = {(code, vin, temp): regulator.vout(code, temp, vin) for code, vin, temp in transistors}
    own = model.production_trim(regulator, temp_trim, vin_max, SECOND_CODE)

    # draws, noise, trim step
    spread = model.spread(regulator, mismatch, conditions, (temp_trim, vin_max), SECOND_CODE, DRAWS, DRAW_SEED)
    noise = model.output_noise(amplifier_sources + [tap_noise], divider.ratio(0, corner[1]))

    # curves for the datasheet
    write_curves(regulator, transistors, predicted, amplifier_sources + [tap_noise], divider.ratio(0, corner[1]),
                 temp_trim, vin_max)

    figures = [
        ("vout_error_mv", 1e3 * model.worst_difference(predicted, transistors)),
        ("transistor_code", result.code),
        ("model_code", own.code),
        ("trimmed_error_pct", spread.trimmed_error_pct),
        ("untrimmed_error_pct", spread.untrimmed_error_pct),
        ("untrimmed_sigma_pct", spread.untrimmed_sigma_pct),
        ("offset_mv", 1e3 * offset.at(temp_trim, vin_max)),
        ("offset_sigma_mv", 1e3 * mismatch.trim_sigma),
        ("divider_sigma_pct", 100 * float(np.sqrt(np.mean(mismatch.divider[:, model.CODES.index(0)] ** 2)))),
        ("vout_noise_uvrms", 1e6 * noise.total_v),
    ]
    figures += [(f"noise_{name}_pct", share) for name, share in noise.largest(3)]
    print(report(figures))

    for point in sorted(transistors):
        print(f"model bench: code {point[0]:+d}, {point[1]} V, {point[2]:g} C: transistors {transistors[point]:.6f} V, "
              f"model {predicted[point]:.6f} V", file=sys.stderr)
    for seed, volts in zip(TRIM_POINT_SEEDS, trim_samples):
        print(f"model bench: amplifier seed {seed} at {temp_trim:g} C, {vin_max} V: offset {volts * 1e3:.4f} mV",
              file=sys.stderr)
    for (_, before), (stage, after) in zip(stages, stages[1:]):
        print(f"model bench: {stage}: {after - before:.1f} s of ngspice CPU time", file=sys.stderr)
    print(f"model bench: ngspice CPU time {cpu_s():.1f} s", file=sys.stderr)


def steps():
    """The trim step and range from the divider's own runs, the model bench's short part."""
    temps = (number("TEMP_MIN"), number("TEMP_TRIM"), number("TEMP_MAX"))
    divider, _, _ = divider_nominal(temps)
    low_pct, high_pct = model.trim_range_pct(divider, number("TEMP_TRIM"))
    print(report([
        ("step_deviation_mv", 1e3 * model.worst_step_deviation_v(divider, number("VREF"))),
        ("trim_low_pct", low_pct),
        ("trim_high_pct", high_pct),
    ]))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["steps"]:
            steps()
        elif sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}; give none, or 'steps'")
        else:
            main()
    except Exception as error:
        print(f"model bench: error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
