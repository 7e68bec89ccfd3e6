"""The benches of one sign-off run that took the most time, from the times of their run folders and the
solver counts in their ngspice logs."""

import argparse
import re
import sys
from pathlib import Path

SHOWN = 10

# ngspice's own counts, printed by 'rusage all' at the end of every deck; each is a
# running total over the analyses of the run, so the last report of a log holds it
ITERATIONS = "Total iterations"
ACCEPTED = "Accepted timepoints"


class TimesError(RuntimeError):
    """A sign-off folder without the run folders that the report reads."""


class CountsError(TimesError):
    """An ngspice log without readable solver counts."""


def log_counts(text, name="log"):
    """Newton iterations and accepted time points of one ngspice log, from its last rusage report."""
    found = {}
    for line in text.splitlines():
        for label in (ITERATIONS, ACCEPTED):
            if line.startswith(label):
                match = re.fullmatch(rf"{label} = (\d+)\s*", line)
                if not match:
                    raise CountsError(f"{name}: unreadable count {line.strip()!r}")
                found[label] = int(match.group(1))
    for label in (ITERATIONS, ACCEPTED):
        if label not in found:
            raise CountsError(f"{name}: no '{label}' line; does the deck end with 'rusage all'?")
    return found[ITERATIONS], found[ACCEPTED]


def folder_counts(folder):
    """Newton iterations and accepted time points summed over the ngspice runs of a run folder.

    A log is an ngspice run's where its deck (the same name ending in .sp) lies beside
    it; a bench's command writes its own log, which holds no counts.
    """
    logs = sorted(path for path in Path(folder).rglob("*.log") if path.with_suffix(".sp").is_file())
    if not logs:
        raise CountsError(f"{folder} holds no ngspice log beside its deck")
    iterations = accepted = 0
    for log in logs:
        more_iterations, more_accepted = log_counts(log.read_text(errors="replace"), log)
        iterations += more_iterations
        accepted += more_accepted
    return iterations, accepted


def folder_seconds(folder):
    """Time from the first file written in a run folder to the last, in seconds; None for a folder with no file.

    signoff writes a run's deck first and its log last, and runs one simulator in
    each folder, so this is close to the CPU time of that run.
    """
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        return None
    return max(times) - min(times)


def run_folders(spec):
    """(bench, run folder) for every run under a spec folder: spec/BENCH/RUN."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run


def bench_times(signoff_folder):
    """Seconds, run count, Newton iterations and accepted time points of each bench, its planted faults' reruns
    and builds apart, by name, and the run folders that held no file."""
    root = Path(signoff_folder)
    spec = root / "spec"
    if not spec.is_dir():
        raise TimesError(f"{root} has no spec folder; was it written by signoff run?")
    totals, empty = {}, []

    def add(name, seconds, iterations=0, accepted=0):
        total, count, total_iterations, total_accepted = totals.get(name, (0.0, 0, 0, 0))
        totals[name] = (total + seconds, count + 1, total_iterations + iterations, total_accepted + accepted)

    def add_run(name, run):
        seconds = folder_seconds(run)
        if seconds is None:
            empty.append(run)
        else:
            add(name, seconds, *folder_counts(run))

    for bench, run in run_folders(spec):
        add_run(bench, run)
    faults = root / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            build = [fault / name for name in ("build.log.cmd", "build.log") if (fault / name).is_file()]
            if len(build) == 2:
                add(f"{fault.name} (build)", build[1].stat().st_mtime - build[0].stat().st_mtime)
            rerun = fault / "run" / "spec"
            if rerun.is_dir():
                for bench, run in run_folders(rerun):
                    add_run(f"{fault.name}: {bench}", run)
    if not totals:
        raise TimesError(f"{spec} holds no run folder with a file in it")
    return totals, empty


def report(signoff_folder, shown=SHOWN):
    """The lines of the report: the benches that took the most time, largest first."""
    totals, empty = bench_times(signoff_folder)
    ranked = sorted(totals.items(), key=lambda item: (-item[1][0], item[0]))
    seconds_all, _, iterations_all, accepted_all = (sum(column) for column in zip(*totals.values()))
    lines = [f"benches of {Path(signoff_folder).name} by the time of their run folders "
             f"(the {min(shown, len(ranked))} largest of {len(ranked)}; {seconds_all:.0f} s, "
             f"{iterations_all} Newton iterations and {accepted_all} accepted time points in all):"]
    lines += [f"  {seconds:8.0f} s  {count:3d} runs  {iterations:9d} iterations  {accepted:8d} time points  {name}"
              for name, (seconds, count, iterations, accepted) in ranked[:shown]]
    if empty:
        lines.append(f"  not counted: {len(empty)} run folders that hold no file, the first "
                     f"{empty[0].relative_to(signoff_folder)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/lioq")
    parser.add_argument("--shown", type=int, default=SHOWN, help="how many benches to list")
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(report(arguments.folder, arguments.shown)))
    except (TimesError, OSError) as error:
        print(f"bench times: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
