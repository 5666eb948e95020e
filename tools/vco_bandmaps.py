#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["cells/vco.spice", "cells/bias.spice"]
RUNS = ROOT / "build/signoff/oshspur.sim.vco/spec/vco"


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.strip()


def cells_commit():
    """Last commit of the ring's cells, which must match the files that the bench simulates."""
    watched = CELLS + ["benches/vco.sp"]
    if git("status", "--porcelain", "--", *watched):
        raise RuntimeError(f"{', '.join(watched)} differ from the last commit, so the map could not name its cells")
    return git("log", "-1", "--format=%h", "--", *CELLS)


def main():
    parser = argparse.ArgumentParser(description="Run the vco bench at each corner and copy its band map into tests/cases.")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"], help="default: tt, ss and ff")
    parser.add_argument("--keep", default=str(ROOT / "build/bandmaps"), help="where each corner's run folder is kept")
    args = parser.parse_args()

    try:
        commit = cells_commit()
    except RuntimeError as error:
        sys.exit(f"vco_bandmaps: {error}")

    # signoff sim empties its output folder on every call, so each corner's run is kept before the next starts.
    for corner in args.corner or ["tt", "ss", "ff"]:
        # A missed row also ends signoff sim non-zero, so the map is judged by vco_post's own checks.
        command = ["signoff", "sim", "signoff/oshspur.toml", "vco", "--corner", corner]
        subprocess.run(command, cwd=ROOT)
        kept = Path(args.keep) / corner
        shutil.rmtree(kept, ignore_errors=True)
        shutil.copytree(RUNS / corner, kept)

        source = (f"vco bench at {corner}, schematic, cells vco and bias at commit {commit}, "
                  f"from {' '.join(command)} and tools/vco_bandmaps.py")
        target = ROOT / f"tests/cases/vco_bandmap_{corner}.csv"
        post = [sys.executable, str(ROOT / "benches/vco_post.py"), "--csv", str(target), "--source", source]
        if subprocess.run(post, cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(kept)}).returncode:
            sys.exit(f"vco_bandmaps: no band map from {kept}")
        print(f"{target.relative_to(ROOT)} from {kept}")


if __name__ == "__main__":
    main()
