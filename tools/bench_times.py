#!/usr/bin/env python3
"""CPU time of every bench run in a sign-off output folder, and the total."""

import argparse
import re
import sys
from pathlib import Path

PRINTED = re.compile(r"(?m)^\s*cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$")
ANALYSIS = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)")


def run_seconds(folder):
    """Seconds from the oldest to the newest file in one run folder, or None for a folder with fewer than two files."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else None


def run_cpu(folder):
    """CPU seconds of one run and where the figure comes from.

    A command bench prints cpu_minutes itself (command.log). A plain deck leaves ngspice's
    analysis times in run.log. A run with neither is timed by the span of its files, which equals its CPU time only
    while every run has a core of its own, so it is marked wall.
    """
    logs = [Path(folder) / name for name in ("command.log", "run.log", "post.log")]
    text = "".join(log.read_text(errors="replace") for log in logs if log.is_file())
    log = Path(folder)
    printed = PRINTED.findall(text)
    if not printed and re.search(r"(?m)^\s*cpu_minutes\b", text):
        raise ValueError(f"{log}: a cpu_minutes line that is not a number")
    if printed:
        return float(printed[-1]) * 60, "cpu"
    analyses = ANALYSIS.findall(text)
    if analyses:
        return sum(float(value) for value in analyses), "cpu"
    seconds = run_seconds(folder)
    return seconds, "wall"


def table(spec_folder):
    rows = []
    for run in sorted(Path(spec_folder).glob("*/*")):
        if run.is_dir():
            seconds, source = run_cpu(run)
            rows.append((run.parent.name, run.name, seconds, source))
    return rows


def fault_rows(faults_folder):
    """Runs of every planted fault, each a copy of the project that reruns the benches of its row."""
    rows = []
    for spec in sorted(Path(faults_folder).glob("*/run/spec")):
        for bench, point, seconds, source in table(spec):
            rows.append((spec.parent.parent.name, f"{bench} {point}", seconds, source))
    return rows


def print_rows(rows, first):
    total = 0.0
    per_group = {}
    for group, point, seconds, source in rows:
        minutes = None if seconds is None else seconds / 60
        print(f"{group:<{first}} {point:<28} {'none' if minutes is None else f'{minutes:.1f}':>8}  {source}")
        if minutes is not None:
            total += minutes
            per_group[group] = per_group.get(group, 0.0) + minutes
    print()
    for group, minutes in per_group.items():
        print(f"{group:<{first}} {'all runs':<28} {minutes:>8.1f}")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/oshspur/spec")
    parser.add_argument("--faults", help="the run's faults folder, whose reruns count towards the total")
    args = parser.parse_args()
    rows = table(args.folder)
    if not rows:
        sys.exit(f"no bench runs under {args.folder}")
    print(f"{'bench':<10} {'run':<28} {'minutes':>8}  source")
    total = print_rows(rows, 10)
    print(f"{'total':<10} {'':<28} {total:>8.1f}")
    if args.faults is None:
        return
    faults = fault_rows(args.faults)
    if not faults:
        sys.exit(f"no fault runs under {args.faults}")
    width = max(len(row[0]) for row in faults)
    print()
    print(f"{'fault':<{width}} {'run':<28} {'minutes':>8}  source")
    fault_total = print_rows(faults, width)
    print(f"{'faults':<{width}} {'':<28} {fault_total:>8.1f}")
    print(f"sign-off CPU minutes, benches and faults: {total + fault_total:.1f}")


if __name__ == "__main__":
    main()
