#!/usr/bin/env python3
"""Run a bench deck by hand at one corner, with the kit's models and the cells it includes."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import sim  # noqa: E402


def wrap(deck_text, corner, vdd=None, temp=None, root=ROOT, end=None):
    """The deck with its title kept, the models and conditions added, and $ROOT resolved."""
    lines = deck_text.replace("$ROOT", str(root)).split("\n")
    return lines[0] + "\n" + sim.header(corner, vdd, temp, end) + "\n".join(lines[1:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--passives", choices=sorted(sim.SHEET_OHMS), help="resistor and capacitor end (default: the corner's own)")
    parser.add_argument("--out", help="run folder (default build/run/DECK_CORNER)")
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    folder = Path(args.out or ROOT / "build/run" / f"{deck.stem}_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    text = wrap(deck.read_text(), args.corner, args.vdd, args.temp, end=args.passives)
    text = re.sub(r"(?m)^(\.include\s+)(?![/$])(\S+)", lambda m: m[1] + str((deck.parent / m[2]).resolve()), text)
    (folder / "deck.sp").write_text(text)
    sim.write_spiceinit(folder)
    try:
        sim.run(folder, "deck")
    except sim.SimulationError as error:
        sys.exit(str(error))
    finally:
        log = (folder / "deck.log").read_text()
        (folder / "run.log").write_text(log)
        sys.stdout.write(log)


if __name__ == "__main__":
    main()
