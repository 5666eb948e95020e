#!/usr/bin/env python3
"""Run benches of crossings/crossings.toml at its crossings and print every figure under NAME_CROSSING."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import sim  # noqa: E402

CONFIG = ROOT / "crossings/crossings.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


def figures(text):
    """Every value printed as 'name = number', in order, under its name."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def configuration(path=CONFIG):
    """Crossings as name -> (process, vdd, temp, passive end), and benches by name."""
    data = tomllib.loads(Path(path).read_text())
    crossings = {}
    for corner in data.get("corner", []):
        if corner.get("res") != corner.get("cap"):
            raise ValueError(f"{path}: crossing {corner['name']} mixes resistor and capacitor ends")
        end = {None: "nom", "typ": "nom"}.get(corner.get("res"), corner.get("res"))
        crossings[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]), end)
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    if not crossings or not benches:
        raise ValueError(f"{path}: no [[corner]] or no [[bench]]")
    return crossings, benches


def measured(command, folder, name, env=None):
    """Run a command with its output kept in the folder, and return its exit code, output and CPU seconds."""
    with open(folder / f"{name}.out", "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, text=True,
                                   env=env or os.environ.copy())
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), (folder / f"{name}.out").read_text(), usage.ru_utime + usage.ru_stime


def plan(bench, crossing, conditions, folder):
    """The command that runs a bench at a crossing, and its environment, as signoff would set them."""
    process, vdd, temp, end = conditions
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": process,
                        "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_RES": end, "SIGNOFF_CAP": end,
                        "SIGNOFF_XHIGH_PO_TEMP": f"{sim.xhigh_po_temp(temp, end):.5f}"}
    if "deck" in bench:
        command = [sys.executable, str(ROOT / "tools/simrun.py"), str(ROOT / bench["deck"]), "--corner", process,
                   "--vdd", str(vdd), "--temp", str(temp), "--passives", end, "--out", str(folder)]
        return command, env
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(sim.header(process, vdd, temp, end))
    netlist.write_text("\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in bench.get("cell", [])))
    sim.write_spiceinit(folder)
    env |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return ["bash", "-e", "-o", "pipefail", "-c", bench["command"]], env


def run(bench, crossing, conditions, out):
    """(ok, figures) of one bench at one crossing; a deck's post script runs after it, as in signoff."""
    folder = (out / f"{bench['name']}_{crossing}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command, env = plan(bench, crossing, conditions, folder)
    code, text, _ = measured(command, folder, "bench", env)
    if code == 0 and "post" in bench:
        code, posted, _ = measured(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], folder, "post", env)
        text += posted
    return code == 0, figures(text)


def print_figures(results):
    """Every figure of every run under its crossing's name, and 1 if a run failed."""
    failed = 0
    for bench, crossing, ok, values in results:
        if not ok:
            print(f"{bench} at {crossing}: the run failed", file=sys.stderr)
            failed = 1
        for name, found in values.items():
            if name == "cpu_minutes":
                continue
            for value in found:
                print(f"{name}_{crossing} = {value:.6g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/run/crossings)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--bench", action="append", required=True, help="a bench of the crossing configuration")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    args = parser.parse_args()

    crossings, benches = configuration()
    unknown = [name for name in args.bench if name not in benches] + [name for name in args.crossing or [] if name not in crossings]
    if unknown:
        sys.exit(f"not in {CONFIG.relative_to(ROOT)}: {', '.join(unknown)}")
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/run/crossings")
    jobs = [(name, crossing) for name in args.bench for crossing in args.crossing or list(crossings)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: (job[0], job[1], *run(benches[job[0]], job[1], crossings[job[1]], out)), jobs))
    sys.exit(print_figures(results))


if __name__ == "__main__":
    main()
