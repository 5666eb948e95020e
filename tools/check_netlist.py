#!/usr/bin/env python3
"""Assemble the analog top from the cells and check that ngspice reads it and finds its operating point."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur.top import CELLS, PORTS, codes  # noqa: E402
from tools import simrun  # noqa: E402



def subcircuits(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def check_cells():
    """Each cell file defines its own subcircuit first, and no two files define the same name."""
    owner = {}
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"missing cell file {path}")
        text = path.read_text()
        names = subcircuits(text)
        if cell not in names:
            sys.exit(f"{path} does not define .subckt {cell}")
        if re.search(r"(?im)^\s*\.(lib|include|model)\b", text):
            sys.exit(f"{path} loads models or files of its own")
        for name in names:
            if name in owner:
                sys.exit(f".subckt {name} is defined in both {owner[name]} and {path.name}")
            owner[name] = path.name
    return owner


def outside_rails(text, vdd, margin=0.3):
    """Nodes of an ngspice 'print all' listing whose voltage lies beyond either rail by more than margin."""
    found = []
    for name, value in re.findall(r"(?m)^\s*([\w.#\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if "#branch" in name or name.startswith("i("):
            continue
        volts = float(value)
        if volts < -margin or volts > vdd + margin:
            found.append((name, volts))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    check_cells()
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    (folder / "cells.spice").write_text(netlist)
    levels = codes(14, 7) | {"preset": 1, "pump_en": 0}
    sources = "\n".join(f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items())
    deck = "\n".join([
        "oshspur analog top operating point",
        simrun.header(args.corner).rstrip(),
        f'.include "{folder / "cells.spice"}"',
        f'.include "{ROOT / "cells/pll.spice"}"',
        "vsupply vdd 0 {vdd}",
        "vref ref 0 0",
        sources,
        "cload clk_out 0 50f",
        f"xpll {PORTS.replace('vss', '0', 1)} pll",
        ".control", "op", "print v(vctrl) i(vsupply)", "print all", ".endc", ".end", ""])
    (folder / "op.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|singular matrix|no convergence|Timestep too small", text) \
            or "v(vctrl) =" not in text:
        (folder / "op.failed.log").write_text(text)
        sys.exit(f"the analog top did not find its operating point; see {folder / 'op.failed.log'}")
    (folder / "op.log").write_text(text)
    vdd = simrun.CORNERS[args.corner][1]
    strays = outside_rails(text, vdd)
    if strays:
        sys.exit(f"false operating point: {len(strays)} nodes outside the rails, first {strays[:5]}; see {folder / 'op.log'}")
    print(re.search(r"(?m)^v\(vctrl\) = .*", text)[0])


if __name__ == "__main__":
    main()
