#!/usr/bin/env python3
"""Summed bench time of each configuration, from the run folders that signoff leaves in build/signoff."""

import argparse
import sys
from pathlib import Path

LIMIT_S = 480.0
STARTS = ("run.sp", "run.log.cmd", "command.log.cmd")


class TimeError(Exception):
    pass


def run_seconds(folder):
    """Time from a run's deck or command to the last file that the run wrote."""
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in STARTS]
    if not starts:
        return None
    return max(path.stat().st_mtime for path in files) - min(starts)


def config_runs(root, name):
    """Every run folder of a configuration's sign-off, its faults' reruns too, by its path under build/signoff."""
    runs = {}
    for folder in sorted(path for path in (root / name).rglob("*") if path.is_dir()):
        seconds = run_seconds(folder)
        if seconds is not None:
            runs[str(folder.relative_to(root))] = seconds
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default="build/signoff")
    parser.add_argument("names", nargs="+", help="configuration names")
    args = parser.parse_args(argv)
    root = Path(args.root)
    total = 0.0
    for name in args.names:
        runs = config_runs(root, name)
        if not runs:
            raise TimeError(f"{root}: no run folder of {name}")
        longest = max(runs, key=runs.get)
        summed = sum(runs.values())
        total += summed
        print(f"{name}: {len(runs)} runs, {summed / 60:.1f} core-minutes of bench time, longest {runs[longest]:.0f} s ({longest})")
        for run, seconds in sorted(runs.items()):
            if seconds > LIMIT_S:
                print(f"{name}: {run} took {seconds:.0f} s, over the {LIMIT_S:.0f} s that a run may take")
    print(f"all configurations: {total / 60:.1f} core-minutes of bench time")


if __name__ == "__main__":
    try:
        main()
    except TimeError as error:
        sys.exit(f"error: {error}")
