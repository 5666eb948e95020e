#!/usr/bin/env python3
"""Pump currents over the output window, gain codes and pulse charge, from benches/cp.sp."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import measure, pump, sim  # noqa: E402
from oshspur.top import GAIN_CODES  # noqa: E402

DECK = ROOT / "benches/cp.sp"
WINDOW_MARGIN = 0.35
FULL, QUARTER = 24e-6, 6e-6
POINTS = ("low", "mid", "high")


def deck(header, netlist):
    text = DECK.read_text()
    include = re.search(r"(?m)^\.include\s+\S*cp\.spice\s*$", text)
    if not include:
        sys.exit(f"{DECK} has no .include of cp.spice to replace")
    return text[:include.start()] + f'.include "{header}"\n.include "{netlist}"' + text[include.end():]


def echoed(text, pattern):
    """Values of the 'name = number' lines whose name matches pattern, in the order printed."""
    return [(match[1], float(match[2])) for match in re.finditer(rf"(?m)^({pattern})\s*=\s*([-+0-9.eE]+)\s*$", text)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder outside sign-off (default build/run/pump_CORNER)")
    args = parser.parse_args()

    try:
        folder, header, netlist, vdd = sim.bench_setup(args.corner, args.out, f"pump_{args.corner}", ["cp"])
        text = sim.run(folder, "pump", deck(header, netlist))
    except sim.SimulationError as error:
        sys.exit(str(error))

    try:
        window = measure.read_wrdata(folder / "window.txt")
        idle = measure.read_wrdata(folder / "idle.txt")
        low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
        sweep = window["v-sweep"]
        curves = {"up": window["dc2.iup_full"], "dn": window["dc3.idn_full"],
                  "up_quarter": window["dc5.iup_quarter"], "dn_quarter": window["dc4.idn_quarter"]}
        figures = {}
        for name, current in curves.items():
            figures[f"i{name}_ua"] = np.interp(vdd / 2, sweep, current) * 1e6
        for name, current in curves.items():
            figures[f"window_{name}_pct"] = pump.window_deviation_pct(sweep, current, low, high)
        figures["window_pct"] = max(figures[f"window_{name}_pct"] for name in curves)
        figures["mismatch_pct"] = pump.mismatch_pct(sweep, curves["up"], curves["dn"], low, high)
        figures["mismatch_quarter_pct"] = pump.mismatch_pct(sweep, curves["up_quarter"], curves["dn_quarter"], low, high)
        inside = (idle["v-sweep"] >= low - 1e-9) & (idle["v-sweep"] <= high + 1e-9)
        figures["dummy_error_mv"] = float(np.max(np.abs(idle["dummy_error_mv"][inside])))

        codes = echoed(text, r"gain_code\d+")
        if [name for name, _ in codes] != [f"gain_code{code}" for code in range(GAIN_CODES)]:
            raise ValueError(f"gain codes printed: {[name for name, _ in codes]}")
        currents = np.array([value for _, value in codes]) * 1e-6
        for code, current in enumerate(currents):
            figures[f"gain_code{code}_ua"] = current * 1e6
        steps = pump.gain_steps_pct(currents)
        figures["gain_step_min_pct"], figures["gain_step_max_pct"] = steps.min(), steps.max()

        # Pulse charge over the current of one firing, as an offset in time
        for mode, current in (("", FULL), ("_quarter", QUARTER)):
            charges = echoed(text, rf"pulse_charge{mode}_fc_at_[0-9.]+")
            if len(charges) != len(POINTS):
                raise ValueError(f"{len(charges)} pulse charges{mode.replace('_', ' ')} printed, {len(POINTS)} expected")
            for point, (_, charge) in zip(POINTS, charges):
                figures[f"pulse{mode}_{point}_ps"] = charge * 1e-15 / current * 1e12
        figures["disabled_na"] = dict(echoed(text, "disabled_na"))["disabled_na"]
    except (ValueError, KeyError) as error:
        sys.exit(f"pump measurement failed: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
