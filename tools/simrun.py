#!/usr/bin/env python3
"""Run a bench deck by hand at one corner, with the kit's models and the cells it includes."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 125), "ff": ("ff", 1.89, -40)}
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
SHEET_OHMS = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}

# At ff and -40 C gmin and source stepping fail on the whole top, because the booster's switched
# capacitors leave nodes that only leakage defines. ngspice's default transient operating point
# (10 us with the ring free) then runs for hours, and 2 ns left a TSPC node bootstrapped above the
# rail, so the .control block of a whole-top deck bounds it to 20 ns in 100 ps steps.
OPERATING_POINT = "optran 0 1 1 100p 20n 0"


def xhigh_po_temp(temp, end="nom"):
    """Length factor that stands in for the xhigh_po body's temperature coefficient, which ngspice drops.

    The kit gives tc1 = -1.47e-3 - 5e-7 * rs and tc2 = 2.7e-6 per K about 25 C, rs being the sheet
    resistance at the resistor end.
    """
    rs = SHEET_OHMS[end]
    delta = temp - 25.0
    return 1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta**2


def models(corner, end=None):
    """The kit's section for the corner's transistors, with its resistors and capacitors at the corner's own end or the one given."""
    text = LIB.read_text()
    section = re.search(rf"(?ms)^\.lib {CORNERS[corner][0]}[ \t]*$(.*?)^\.endl", text)[1]
    lines = []
    for line in section.split("\n"):
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {LIB.parent / words[1]}")
        elif line.startswith(".lib"):
            lines.append(f".lib {LIB.parent / words[1]} {words[2]}")
        elif line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    end = end or PASSIVES[corner]
    if end not in SHEET_OHMS:
        raise KeyError(f"no resistor and capacitor end {end!r}")
    if end != "nom":
        body = body.replace("res_nom", f"res_{end}").replace("cap_nom", f"cap_{end}")
        body = body.replace("res_typical__cap_typical", f"res_{end}__cap_{end}")
    return body + "\n"


def header(corner, vdd=None, temp=None, end=None):
    _, nominal_vdd, nominal_temp = CORNERS[corner]
    vdd = nominal_vdd if vdd is None else vdd
    temp = nominal_temp if temp is None else temp
    end = end or PASSIVES[corner]
    factor = xhigh_po_temp(temp, end)
    return models(corner, end) + f".temp {temp}\n.param vdd={vdd}\n.param xhigh_po_temp={factor:.5f}\n" \
        + ".option method=trap klu noopiter\n"


def wrap(deck_text, corner, vdd=None, temp=None, root=ROOT, end=None):
    """The deck with its title kept, the models and conditions added, and $ROOT resolved."""
    lines = deck_text.replace("$ROOT", str(root)).split("\n")
    return lines[0] + "\n" + header(corner, vdd, temp, end) + "\n".join(lines[1:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--passives", choices=sorted(SHEET_OHMS), help="resistor and capacitor end (default: the corner's own)")
    parser.add_argument("--out", help="run folder (default build/run/DECK_CORNER)")
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    folder = Path(args.out or ROOT / "build/run" / f"{deck.stem}_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    text = wrap(deck.read_text(), args.corner, args.vdd, args.temp, end=args.passives)
    text = re.sub(r"(?m)^(\.include\s+)(?![/$])(\S+)", lambda m: m[1] + str((deck.parent / m[2]).resolve()), text)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", done.stdout + done.stderr):
        sys.exit(f"ngspice failed; see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
