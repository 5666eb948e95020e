#!/usr/bin/env python3
"""Assemble the analog top from the cells, and check that it and the pump alone find operating points inside the rails."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur.top import CELLS, PORTS, codes  # noqa: E402
from oshspur import sim  # noqa: E402



STEPPING = sim.OPERATING_POINT

# Where the transient operating point fails too, the check repeats it with a 1 Tohm shunt on
# every node. The shunt is not the first try, because it let the poly resistor's model settle on
# a false solution at tt, and either try must keep every node inside the rails.
SHUNT = ".option rshunt=1e12"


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
        sim.header(args.corner).rstrip(),
        f'.include "{folder / "cells.spice"}"',
        f'.include "{ROOT / "cells/pll.spice"}"',
        "vsupply vdd 0 {vdd}",
        "vref ref 0 0",
        sources,
        "cload clk_out 0 50f",
        f"xpll {PORTS.replace('vss', '0', 1)} pll",
        ".control", STEPPING, "op", "print v(vctrl) i(vsupply)", "print all", ".endc", ".end", ""])
    sim.write_spiceinit(folder)
    vdd = sim.CORNERS[args.corner][1]

    # The pump alone, fed from a 10 uA stand-in through a PMOS mirror like the bias cell's output.
    # Its reference once settled on a false solution that the top hid.
    pump = "\n".join([
        "oshspur pump operating point",
        sim.header(args.corner).rstrip(),
        f'.include "{ROOT / "cells/cp.spice"}"',
        "vsupply vdd 0 {vdd}",
        "iref gate 0 10u",
        "xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "xmirror ibn gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "ven en 0 {vdd}", "vquarter quarter 0 {vdd}", "vup up 0 0", "vdn dn 0 0",
        "vgain0 gain0 0 0", "vgain1 gain1 0 0", "vgain2 gain2 0 {vdd}", "vgain3 gain3 0 {vdd}",
        "vhold vctrl 0 {vdd/2}",
        "xcp vdd 0 up dn en quarter gain0 gain1 gain2 gain3 vctrl ibn cp",
        ".control", STEPPING, "op", "print v(ibn) i(vhold)", "print all", ".endc", ".end", ""])
    text = operating_point(folder, "cp_op", pump, "the pump alone", vdd)
    print(re.search(r"(?m)^v\(ibn\) = .*", text)[0])

    # The top's log is written last, because make takes it as the sign that both checks passed
    text = operating_point(folder, "op", deck, "the analog top", vdd)
    print(re.search(r"(?m)^v\(vctrl\) = .*", text)[0])


NOT_CONVERGED = re.compile(r"(?m)^\s*(Error|ERROR)\b|singular matrix|no convergence|Timestep too small")


def attempt(folder, name, deck):
    """The log of an operating-point run, or None where it did not converge or printed no node."""
    try:
        text = sim.run(folder, name, deck, NOT_CONVERGED)
    except sim.SimulationError:
        (folder / f"{name}.log").replace(folder / f"{name}.failed.log")
        return None
    return text if re.search(r"(?m)^v\(\w+\) = ", text) else None


def operating_point(folder, name, deck, what, vdd):
    """Run an operating-point deck, once more with the shunt if it does not converge, and fail on any node outside the rails."""
    text = attempt(folder, name, deck)
    if text is None:
        text = attempt(folder, f"{name}_shunt", deck.replace(".control", SHUNT + "\n.control", 1))
        if text is None:
            sys.exit(f"{what} did not find its operating point, with or without the shunt; see {folder / (name + '.failed.log')}")
        print(f"{what}: converged with the 1 Tohm shunt only")
        (folder / f"{name}.log").write_text(text)
    strays = outside_rails(text, vdd)
    if strays:
        sys.exit(f"false operating point of {what}: {len(strays)} nodes outside the rails, first {strays[:5]}; see {folder / (name + '.log')}")
    return text

if __name__ == "__main__":
    main()
