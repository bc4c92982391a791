#!/usr/bin/env python3
"""Summed run time of a sign-off: every tool run under the given folders, timed from its command file to
its log, and what the same work would take on fewer cores."""

import argparse
import sys
from pathlib import Path

COMMAND_SUFFIX = ".cmd"


class TimesError(Exception):
    pass


def run_seconds(log, command):
    """A finished run's time in seconds, from its command file to its log."""
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{log} is older than its command file")
    return seconds


def run_times(folders):
    """(path of the log, seconds) for every log that has a command file beside it, longest first."""
    times = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise TimesError(f"{folder} is not a folder")
        for command in sorted(folder.rglob("*.log" + COMMAND_SUFFIX)):
            log = command.with_name(command.name[:-len(COMMAND_SUFFIX)])
            if not log.is_file():
                raise TimesError(f"{command} has no log beside it, so that run did not finish")
            times.append((log, run_seconds(log, command)))
    if not times:
        raise TimesError("no run was found under " + ", ".join(str(folder) for folder in folders))
    return sorted(times, key=lambda item: -item[1])


def cores_estimate(wall_s, summed_s, cores_run, cores_wanted):
    """Wall time on cores_wanted, from a run that took wall_s on cores_run.
    Everything outside the runs is taken as serial, and the runs as spread evenly over the cores in both
    cases. Even spreading is the best that the runs can do on cores_run, so the serial share comes out at
    its largest and the estimate errs long."""
    if cores_run < 1 or cores_wanted < 1:
        raise TimesError("the core counts must be at least 1")
    if wall_s <= 0 or summed_s < 0:
        raise TimesError("the wall time must be positive and the summed time not negative")
    serial = max(wall_s - summed_s / cores_run, 0.0)
    return serial + summed_s / cores_wanted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="run folders, such as build/signoff")
    parser.add_argument("--wall", type=float, help="wall time of the whole run in seconds")
    parser.add_argument("--cores", type=int, default=8, help="cores that the run had")
    parser.add_argument("--estimate", type=int, default=2, help="cores to estimate the wall time for")
    args = parser.parse_args(argv)
    try:
        times = run_times(args.folders)
        summed = sum(seconds for _, seconds in times)
        print(f"runs = {len(times)}")
        print(f"summed_run_time_s = {summed:.0f}")
        print(f"longest_run_s = {times[0][1]:.0f} ({times[0][0]})")
        if args.wall is not None:
            estimate = cores_estimate(args.wall, summed, args.cores, args.estimate)
            print(f"wall_time_{args.estimate}_cores_s = {estimate:.0f}")
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
