#!/usr/bin/env python3
"""Bias cell: start-up, presets and ripple from benches/bias.sp, then the pump reference times R1 at both temperature ends."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import pump, sim  # noqa: E402

DECK = ROOT / "benches/bias.sp"
DESIGN_IR1 = 0.254  # volts, ibn0 times R1 at tt and 27 C
WINDOW_MARGIN = 0.35
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Temperatures at which ibn0 times R1 is checked: the corner's own and the other end of the range
CROSSINGS = {"tt": (27, -40, 125), "ss": (125, -40), "ff": (-40, 125)}


def conditions(corner):
    """Temperatures and resistor end of a locked corner, or of another corner that signoff describes."""
    if corner in CROSSINGS:
        return CROSSINGS[corner], sim.PASSIVES[corner]
    if "SIGNOFF_TEMP" not in os.environ or "SIGNOFF_RES" not in os.environ:
        raise KeyError(f"no temperature ends for corner {corner}")
    temp = float(os.environ["SIGNOFF_TEMP"])
    temp = int(temp) if temp.is_integer() else temp
    end = {"typ": "nom"}.get(os.environ["SIGNOFF_RES"], os.environ["SIGNOFF_RES"])
    return (temp, -40 if temp > 27 else 125), end


def tag(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def measured(temp):
    return ["let current = i(vmeter)", f'echo "ibn0_at_{tag(temp)} = $&current"',
            "let current = i(vr1)", f'echo "r1_current_at_{tag(temp)} = $&current"']


def crossing_deck(header, netlist, temps, end):
    lines = ["bias reference times R1 at both temperature ends", f'.include "{header}"', f'.include "{netlist}"', "",
             "vsupply vdd 0 {vdd}", "ven en 0 {vdd}",
             "xdut vdd 0 en ibn0 ibn1 ibp0 ibvco vpre vlo vhi bias", "",
             "* LOADS, the pump input for ibn0",
             "vmeter ibn0 ibn0_load 0",
             "xload ibn0_load ibn0_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xload1 ibn1 ibn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xloadp ibp0 ibp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xloadv ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58", "",
             "* FILTER RESISTOR REPLICA", "vr1 r1_top 0 0.1",
             "xr1 r1_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={3.56*xhigh_po_temp}", "",
             ".control", "op"] + measured(temps[0]) + [
             "let level = v(vlo)", 'echo "vlo_v = $&level"', "let level = v(vhi)", 'echo "vhi_v = $&level"']
    # ngspice drops the xhigh_po body's temperature coefficient, so the length factor is set for
    # every temperature before the operating point is found again there.
    for temp in temps[1:]:
        factor = sim.xhigh_po_temp(temp, end)
        lines += [f"alterparam xhigh_po_temp = {factor:.5f}", "reset", f"dc temp {temp} {temp} 1"] + measured(temp)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    try:
        return sim.run(folder, name, text)
    except sim.SimulationError as error:
        sys.exit(str(error))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder outside sign-off (default build/run/bias_CORNER)")
    args = parser.parse_args()
    corner = args.corner
    try:
        temps, end = conditions(corner)
    except KeyError as error:
        sys.exit(str(error))

    folder, header, netlist, vdd = sim.bench_setup(corner, args.out, f"bias_{corner}", ["bias"])

    # START-UP, PRESETS AND RIPPLE
    text = DECK.read_text()
    include = re.search(r"(?m)^\.include\s+\S*bias\.spice\s*$", text)
    if not include:
        sys.exit(f"{DECK} has no .include of bias.spice to replace")
    text = text[:include.start()] + f'.include "{header}"\n.include "{netlist}"' + text[include.end():]
    output = run(folder, "bias", text)
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", output):
        print(f"{name} = {value}")

    # CURRENT TIMES R1 AT BOTH ENDS
    output = run(folder, "crossings", crossing_deck(header, netlist, temps, end))
    values = dict(re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", output))
    try:
        currents = [float(values[f"ibn0_at_{tag(temp)}"]) for temp in temps]
        resistances = [0.1 / abs(float(values[f"r1_current_at_{tag(temp)}"])) for temp in temps]
        for temp, current, resistance in zip(temps, currents, resistances):
            print(f"ibn0_ua_at_{tag(temp)} = {current * 1e6:.4f}")
            print(f"r1_kohm_at_{tag(temp)} = {resistance / 1e3:.4f}")
            print(f"ibn0_r1_mv_at_{tag(temp)} = {current * resistance * 1e3:.2f}")
        error = pump.product_error_pct(currents, resistances, DESIGN_IR1)
        vlo, vhi = float(values["vlo_v"]), float(values["vhi_v"])
    except (KeyError, ValueError) as problem:
        sys.exit(f"bias crossing measurement failed: {problem}")
    print(f"ir1_err_signed_pct = {error:.3f}")
    print(f"ir1_err_pct = {abs(error):.3f}")
    print(f"preset_low_v = {vlo:.4f}")
    print(f"preset_high_v = {vhi:.4f}")
    # Each edge level must lie inside the window, and within 60 mV of its edge
    print(f"preset_edge_mv = {max(vlo - WINDOW_MARGIN, vdd - WINDOW_MARGIN - vhi) * 1e3:.1f}")
    print(f"preset_inside = {int(vlo >= WINDOW_MARGIN and vhi <= vdd - WINDOW_MARGIN)}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
