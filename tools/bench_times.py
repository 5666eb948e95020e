#!/usr/bin/env python3
"""Simulator time of every bench run in a sign-off output folder, from ngspice's own logs."""

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = +([0-9.]+)")


def run_seconds(folder):
    """Seconds of ngspice time over every log in one run folder, or None where no log gives one."""
    found = [float(value) for log in sorted(Path(folder).glob("*.log")) for value in ELAPSED.findall(log.read_text(errors="replace"))]
    return sum(found) if found else None


def table(spec_folder):
    rows = []
    for run in sorted(Path(spec_folder).glob("*/*")):
        if run.is_dir():
            rows.append((run.parent.name, run.name, run_seconds(run)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/oshspur/spec")
    args = parser.parse_args()
    rows = table(args.folder)
    if not rows:
        sys.exit(f"no bench runs under {args.folder}")
    print(f"{'bench':<10} {'run':<24} {'ngspice s':>10}")
    for bench, point, seconds in rows:
        print(f"{bench:<10} {point:<24} {'none' if seconds is None else f'{seconds:.0f}':>10}")


if __name__ == "__main__":
    main()
