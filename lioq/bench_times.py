"""The benches of one sign-off run that took the most time, read from the times of their run folders."""

import argparse
import sys
from pathlib import Path

SHOWN = 10


class TimesError(RuntimeError):
    """A sign-off folder without the run folders that the report reads."""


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
    """Seconds and run count of each bench, its planted faults' reruns and builds apart, by name, and the run
    folders that held no file."""
    root = Path(signoff_folder)
    spec = root / "spec"
    if not spec.is_dir():
        raise TimesError(f"{root} has no spec folder; was it written by signoff run?")
    totals, empty = {}, []

    def add(name, seconds):
        total, count = totals.get(name, (0.0, 0))
        totals[name] = (total + seconds, count + 1)

    def add_run(name, run):
        seconds = folder_seconds(run)
        if seconds is None:
            empty.append(run)
        else:
            add(name, seconds)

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
    everything = sum(seconds for seconds, _ in totals.values())
    lines = [f"benches of {Path(signoff_folder).name} by the time of their run folders "
             f"(the {min(shown, len(ranked))} largest of {len(ranked)}, {everything:.0f} s in all):"]
    lines += [f"  {seconds:8.0f} s  {count:3d} runs  {name}" for name, (seconds, count) in ranked[:shown]]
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
