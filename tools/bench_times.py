#!/usr/bin/env python3
"""Wall time of every bench run in a sign-off output folder, from the first and last file that the run wrote."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the oldest to the newest file in one run folder, or None for a folder with fewer than two files."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else None


def table(spec_folder):
    return [(run.parent.name, run.name, run_seconds(run)) for run in sorted(Path(spec_folder).glob("*/*")) if run.is_dir()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/oshspur/spec")
    args = parser.parse_args()
    rows = table(args.folder)
    if not rows:
        sys.exit(f"no bench runs under {args.folder}")
    print(f"{'bench':<10} {'run':<24} {'minutes':>8}")
    for bench, point, seconds in rows:
        print(f"{bench:<10} {point:<24} {'none' if seconds is None else f'{seconds / 60:.1f}':>8}")


if __name__ == "__main__":
    main()
