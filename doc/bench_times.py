#!/usr/bin/env python3
"""Run time of every bench in one sign-off run, from the file times of its run folders."""

import argparse
import sys
from pathlib import Path

# A run folder holds the command line that signoff started (run.log.cmd for a deck,
# command.log.cmd for a command bench, written just before it starts) and its log (run.log or
# command.log, written to its last line). Every simulator runs on one thread, so a run's time
# is its CPU time as long as no core ran two.


class TimesError(Exception):
    pass


LOGS = ("run.log", "command.log")


def run_seconds(folder):
    for name in LOGS:
        command = folder / f"{name}.cmd"
        log = folder / name
        if command.is_file():
            break
    if not command.is_file() or not log.is_file():
        raise TimesError(f"{folder}: no log beside its command line")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{folder}: run.log older than its command")
    return seconds


def bench_times(run):
    """Runs and seconds of each bench under a configuration's build folder."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{run}: no spec folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted({path.parent for name in LOGS for path in bench.glob(f"*/{name}.cmd")})
        if not folders:
            raise TimesError(f"{bench}: no run")
        times[bench.name] = (len(folders), sum(run_seconds(folder) for folder in folders))
    if not times:
        raise TimesError(f"{run}: no bench")
    return times


def table(runs):
    lines = ["| Configuration | Bench | Runs | Minutes |", "|---|---|---|---|"]
    total = 0.0
    for run in runs:
        for bench, (count, seconds) in bench_times(run).items():
            lines.append(f"| {Path(run).name} | {bench} | {count} | {seconds/60:.1f} |")
            total += seconds
    lines.append(f"| all | | | {total/60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="build/signoff/NAME folders of one sign-off run")
    arguments = parser.parse_args()
    try:
        print(table(arguments.runs))
    except (OSError, TimesError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
