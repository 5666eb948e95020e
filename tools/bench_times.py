#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

PRINTED = re.compile(r"(?m)^\s*cpu_minutes\s*=\s*(\S+)\s*$")

# A post script's figure includes the deck's, and a command bench has no run.log.
LOGS = ("post.log", "command.log", "run.log")


class MissingTime(ValueError):
    pass


def span_seconds(folders):
    """Seconds from the oldest to the newest file in the folders, or None with fewer than two files."""
    times = [path.stat().st_mtime for folder in folders for path in Path(folder).rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else None


def run_cpu(folder):
    """CPU seconds of one run, from the last cpu_minutes line of its first log that prints one."""
    folder = Path(folder)
    for name in LOGS:
        log = folder / name
        if not log.is_file():
            continue
        found = PRINTED.findall(log.read_text(errors="replace"))
        if not found:
            continue
        try:
            minutes = float(found[-1])
        except ValueError:
            raise MissingTime(f"{log}: cpu_minutes is '{found[-1]}', not a number") from None
        if not minutes >= 0:
            raise MissingTime(f"{log}: cpu_minutes is {found[-1]}")
        return minutes * 60
    raise MissingTime(f"{folder}: no cpu_minutes line in {', '.join(LOGS)}")


def runs(spec_folder):
    """(bench, run, folder) of every run folder under a spec folder."""
    return [(run.parent.name, run.name, run) for run in sorted(Path(spec_folder).glob("*/*")) if run.is_dir()]


def fault_runs(faults_folder):
    """(fault, bench and run, folder) of every rerun of the planted faults."""
    found = []
    for spec in sorted(Path(faults_folder).glob("*/run/spec")):
        found += [(spec.parent.parent.name, f"{bench} {point}", folder) for bench, point, folder in runs(spec)]
    return found


def table(rows):
    """Rows of (group, run, cpu seconds or None, wall seconds or None), group lines, and the failures."""
    lines, failures, groups = [], [], {}
    for group, point, folder in rows:
        try:
            cpu = run_cpu(folder)
        except MissingTime as error:
            cpu = None
            failures.append(str(error))
        lines.append((group, point, cpu, span_seconds([folder])))
        groups.setdefault(group, []).append((cpu, folder))
    totals = []
    for group, entries in groups.items():
        cpu = None if any(seconds is None for seconds, _ in entries) else sum(seconds for seconds, _ in entries)
        totals.append((group, "all runs", cpu, span_seconds([folder for _, folder in entries])))
    return lines, totals, failures


def minutes(seconds):
    return "none" if seconds is None else f"{seconds / 60:.1f}"


def show(title, rows, width):
    lines, totals, failures = table(rows)
    print(f"{title:<{width}} {'run':<28} {'cpu_min':>8} {'wall_min':>9}")
    for group, point, cpu, wall in lines:
        print(f"{group:<{width}} {point:<28} {minutes(cpu):>8} {minutes(wall):>9}")
    print()
    for group, point, cpu, wall in totals:
        print(f"{group:<{width}} {point:<28} {minutes(cpu):>8} {minutes(wall):>9}")
    cpu = None if failures else sum(seconds for _, _, seconds, _ in lines)
    wall = span_seconds([folder for _, _, folder in rows])
    print(f"{'all':<{width}} {'':<28} {minutes(cpu):>8} {minutes(wall):>9}")
    return cpu, failures


def main():
    parser = argparse.ArgumentParser(description="CPU time of every bench run and fault rerun of a sign-off run.")
    parser.add_argument("folder", nargs="?", default="build/signoff/oshspur/spec")
    parser.add_argument("--faults", help="the run's faults folder, whose reruns count towards the total")
    args = parser.parse_args()

    benches = runs(args.folder)
    if not benches:
        sys.exit(f"no bench runs under {args.folder}")
    faults = []
    if args.faults is not None:
        faults = fault_runs(args.faults)
        if not faults:
            sys.exit(f"no fault runs under {args.faults}")

    # The wall column is the span of each run's files, so runs that overlapped are not added up.
    bench_cpu, failures = show("bench", benches, 10)
    fault_cpu = 0.0
    if faults:
        print()
        fault_cpu, more = show("fault", faults, max(len(fault) for fault, _, _ in faults))
        failures += more

    if failures:
        sys.exit("runs with no CPU figure, so the total is not given:\n" + "\n".join(failures))
    print()
    print(f"sign-off CPU minutes, benches and fault reruns: {(bench_cpu + fault_cpu) / 60:.1f}")
    everything = [folder for _, _, folder in benches + faults]
    print(f"sign-off wall minutes, span of every run folder: {minutes(span_seconds(everything))}")


if __name__ == "__main__":
    main()
