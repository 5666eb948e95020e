#!/usr/bin/env python3
"""Whole transistor loop in lock at tt with the booster engaged and bypassed, each run recorded in doc/runs."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur.top import CELLS  # noqa: E402
from tools.stamp import commit  # noqa: E402

EXTRACTED = ROOT / "build/extracted/booster_conv.spice"
REF_PERIOD_NS = 20
MODES = {"booster": [], "bypassed": ["--bypass"]}

# Figures of the bench copied into the record, under the record's own name
COPIED = {
    "spur50_dbc": "spur50_dbc",
    "spur200_dbc": "spur200_dbc",
    "spur50_raw_dbc": "spur50_raw_dbc",
    "spur200_raw_dbc": "spur200_raw_dbc",
    "spur50_on_floor": "spur50_on_floor",
    "spur200_on_floor": "spur200_on_floor",
    "floor_dbc": "spur_floor_dbc",
    "ripple_spur50_dbc": "vctrl_spur50_dbc",
    "ripple_spur200_dbc": "vctrl_spur200_dbc",
    "spur100_dbc": "spur100_dbc",
    "spur150_dbc": "spur150_dbc",
    "lock_error_ps": "lock_error_ps",
    "mean_error_ps": "mean_error_ps",
    "band": "band",
    "kvco_mhz_per_v": "kvco_mhz_per_v",
    "window_start_ns": "window_start_ns",
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text):
    """Figures of a bench's output, by name. Comment lines starting with '*' are skipped."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"line {number}: not a figure: {line!r}")
        name, value = match[1], match[2]
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ValueError(f"line {number}: {name} is {value}")
        if name in figures and figures[name] != number_value:
            raise ValueError(f"line {number}: {name} given twice, {figures[name]} and {value}")
        figures[name] = number_value
    return figures


def record_lines(figures, steps, cycles):
    """The record's figures from the bench's, every copied figure required."""
    missing = [source for source in COPIED.values() if source not in figures]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    if figures.get("window_cycles") != cycles:
        raise ValueError(f"the bench's window holds {figures.get('window_cycles')} cycles, not {cycles}")
    lines = [f"{name} = {figures[source]:g}" for name, source in COPIED.items()]
    lines += [f"steps_per_cycle = {steps}", f"window_ns = {cycles * REF_PERIOD_NS}"]
    return lines


def netlist(path):
    """Every cell's schematic except booster_conv, whose extraction takes its place."""
    if not EXTRACTED.is_file():
        raise FileNotFoundError(f"no extraction at {EXTRACTED}; run signoff extract signoff/booster_conv.toml booster_conv")
    parts = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS if cell != "booster_conv"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts + [EXTRACTED.read_text()]))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, required=True, help="time steps a VCO cycle")
    parser.add_argument("--settle", type=int, required=True, help="reference cycles from the start to the spur window")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles in the spur window")
    parser.add_argument("--out", default=str(ROOT / "build/run/spurs"), help="folder of both runs")
    parser.add_argument("--records", default=str(ROOT / "doc/runs"), help="folder of spurs_MODE.txt")
    parser.add_argument("--command", default="make spurs", help="command named in the records")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    cells = netlist(out / "cells.spice")
    source = commit()

    # BOTH RUNS, ONE THREAD EACH
    runs = {}
    for mode, options in MODES.items():
        folder = out / mode
        folder.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, str(ROOT / "benches/inlock.py"), "--corner", "tt", "--own-run", "--offset-ps", "0",
                   "--settle", str(args.settle), "--cycles", str(args.cycles), "--steps", str(args.steps),
                   "--netlist", str(cells), "--out", str(folder)] + options
        output = open(folder / "bench.out", "w")
        errors = open(folder / "bench.err", "w")
        runs[mode] = (subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=errors, text=True), (output, errors), command)

    status = 0
    for mode, (process, files, command) in runs.items():
        code = process.wait()
        for file in files:
            file.close()
        text = (out / mode / "bench.out").read_text()
        complaint = (out / mode / "bench.err").read_text().strip().splitlines()
        shown = " ".join(Path(word).relative_to(ROOT).as_posix() if word.startswith(str(ROOT)) else word
                         for word in command[1:])
        lines = [f"# {args.command}: python3 {shown}, commit {source}",
                 "booster = " + ("bypassed" if mode == "bypassed" else "engaged"),
                 "netlist = booster_conv extracted (capacitance only), every other cell schematic with wire estimates"]
        try:
            if code:
                raise RuntimeError(f"the bench stopped with exit code {code}: {complaint[-1] if complaint else 'no message'}")
            figures = read_figures(text)
            lines += record_lines(figures, args.steps, args.cycles)
            lines.append(f"cpu_minutes = {figures['cpu_minutes']:.1f}")
            lines.append("status = finished")
        except (RuntimeError, ValueError, KeyError) as error:
            status = 1
            lines.append(f"status = failed, {error}")
            printed = re.findall(r"(?m)^cpu_minutes = (\S+)$", text)
            lines.append(f"cpu_minutes = {printed[-1] if printed else 'not printed'}")
        record = Path(args.records) / f"spurs_{mode}.txt"
        record.write_text("\n".join(lines) + "\n")
        print(record.read_text(), end="")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    sys.exit(status)


if __name__ == "__main__":
    main()
