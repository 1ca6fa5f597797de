#!/usr/bin/env python3
import sys
from collections import defaultdict
from pathlib import Path


# written by benches/command_bench.py beside a command that used shared runs
SHARED_LIST = "shared_runs.txt"


class RunError(Exception):
    pass


def run_seconds(folder):
    """Seconds from writing run.sp to the last write of run.log, for every ngspice run under a folder.

    A command bench keeps its own runs in sub-folders, and a command with no
    ngspice run (the flow, the logic) is timed from its command line to its log.
    """
    seconds = []
    for deck in sorted(folder.rglob("run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise RunError(f"{deck} has no run.log beside it")
        seconds.append(log.stat().st_mtime - deck.stat().st_mtime)
    if not seconds and (folder / SHARED_LIST).is_file():
        # every run of the command is shared, and counted once under spec/shared
        return []
    if not seconds:
        command, log = folder / "command.log.cmd", folder / "command.log"
        if not (command.is_file() and log.is_file()):
            raise RunError(f"{folder} holds neither an ngspice run nor a command log")
        seconds.append(log.stat().st_mtime - command.stat().st_mtime)
    if any(value < 0 for value in seconds):
        raise RunError(f"{folder} has a log older than its deck")
    return seconds


def bench_times(spec):
    """Runs and summed run time in minutes of each bench folder under spec/."""
    if not spec.is_dir():
        raise RunError(f"no folder {spec}")
    times = defaultdict(lambda: [0, 0.0])
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in sorted(bench.iterdir()) if path.is_dir()]
        if not runs:
            raise RunError(f"bench folder {bench} holds no run")
        for run in runs:
            seconds = run_seconds(run)
            times[bench.name][0] += len(seconds)
            times[bench.name][1] += sum(seconds) / 60
    if not times:
        raise RunError(f"no bench folder under {spec}")
    return dict(times)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: bench_time.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        times = bench_times(Path(argv[0]))
    except RunError as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1

    print(f"run time of each bench in {argv[0]}, summed over its simulator runs (one thread each)")
    print(f"{'bench':<16} {'runs':>5} {'minutes':>8}")
    for name, (runs, minutes) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{name:<16} {runs:>5} {minutes:>8.1f}")
    print(f"{'all':<16} {sum(r for r, _ in times.values()):>5} {sum(m for _, m in times.values()):>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
