#!/usr/bin/env python3
"""Detector, booster converters, firing timing and divider from a reference at set phase errors."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import measure, offset, sim, transfer  # noqa: E402
from oshspur.top import booster, firing_codes  # noqa: E402

CELLS = ("pfd", "booster_conv", "booster_seq", "booster_fire", "fbdiv", "cp")
REF_PERIOD = 20e-9
PHASE_START = 1e-9
STEP = 20e-12

# Each error is one reference edge against its feedback edge (ns, positive for a late
# reference). The last one only brings the hold reset that ends the cycle before it, and
# comes early enough to be the worst case for the trip margin.
# Sign-off runs the ends of the range at ss and the corner's own N elsewhere, each with
# ERRORS. --rest runs the other cases for the record, and the longer SWEEP at the corner's N.
SETUP = {"tt": 14, "ss": 15, "ff": 13}
ERRORS = (1.0, -1.0, 0.0)
SWEEP = (1.0, -1.0, 0.0, 0.5, -0.5, 0.0)
ENDS = (12, 16)
ENDS_IN_SIGNOFF = ("ss",)

# Feedback edge after the ph0 edge that clocks it, at each corner. The errors are measured
# in the run, so this only places the reference edges.
FB_DELAY = {"tt": 0.289e-9, "ss": 0.362e-9, "ff": 0.24e-9}
ERROR_TOLERANCE = 0.1e-9

PROBES = {
    "ref": "v(ref)", "fb": "v(fb)", "up": "v(up)", "dn": "v(dn)", "up4": "v(up4)", "dn4": "v(dn4)",
    "fire": "v(fire)", "share": "v(share)", "chreset": "v(chreset)", "ramp": "v(xconv.ramp)",
    "vh_ref": "v(xconv.vh_ref)", "kup": "v(kup)", "kdn": "v(kdn)",
}


def deck(header, netlist, n, errors, fb_delay, title):
    period = REF_PERIOD / n
    taps, selects = firing_codes(n)
    levels = {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    for k in range(4):
        levels |= {f"tap{k}_{bit}": (taps[k] >> bit) & 1 for bit in range(4)}
        levels |= {f"sel{k}_{bit}": (selects[k] >> bit) & 1 for bit in range(2)}
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* SUPPLY AND BIAS", "vsupply vdd 0 {vdd}", "ibn 0 vbn 10u", "ibp vbp 0 10u",
              "cwvbn vbn 0 15f", "cwvbp vbp 0 15f", ""]

    lines += ["* RING PHASES, 40 ps edges through 200 ohm"] + offset.phase_sources(PHASE_START + 25e-12, period)

    lines += ["", "* STATIC CODES AND ENABLES, each through a driver's output resistance"]
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {'{vdd}' if level else '0'}")
        lines.append(f"r{name} {name}_src {name} 500")
    lines += [f"ven en_src 0 pulse(0 {{vdd}} {PHASE_START + 100e-12:.4e} 100p 100p 1 2)", "ren en_src en 500",
              "vpfden pfden_src 0 {vdd}", "rpfden pfden_src pfd_en 500",
              "vbypass bypass_src 0 0", "rbypass bypass_src bypass 500"]

    # en rises just after ph0 edge 0, so edge 1 is the first to count and the first feedback
    # edge follows edge N - 1.
    lines += ["", "* REFERENCE, 100 ps edges through 200 ohm"]
    points = ["0 0"]
    for cycle, error in enumerate(errors):
        edge = PHASE_START + 25e-12 + (n - 1) * period + fb_delay + cycle * REF_PERIOD + error * 1e-9
        start = edge - 50e-12
        points += [f"{start:.5e} 0", f"{start + 100e-12:.5e} {{vdd}}",
                   f"{start + REF_PERIOD / 2:.5e} {{vdd}}", f"{start + REF_PERIOD / 2 + 100e-12:.5e} 0"]
    lines.append(f"vref ref_src 0 pwl({' '.join(points)})")
    lines += ["rref ref_src ref 200", "cpadref ref 0 50f", ""]

    lines += ["* BLOCKS",
              "xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd"]
    lines += booster("0", "vbp", "vbn")
    lines += ["xfire vdd 0 ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3",
              "+ " + " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(4)),
              "+ " + " ".join(f"sel{k}_{bit}" for k in range(4) for bit in range(2)) + " fire booster_fire",
              "xdiv vdd 0 ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3 fbdiv", ""]

    lines += ["* WIRE LOADS, as in the analog top",
              "cwup up 0 8f", "cwupb upb 0 8f", "cwdn dn 0 8f", "cwdnb dnb 0 8f",
              "cwup4 up4 0 10f", "cwdn4 dn4 0 10f", "cwfire fire 0 16f", "cwfb fb 0 20f",
              "cwcnt0 cnt0 0 8f", "cwcnt1 cnt1 0 8f", "cwcnt2 cnt2 0 8f", "cwcnt3 cnt3 0 8f",
              "cwph0 ph0 0 10f", "cwph2 ph2 0 8f", "cwph4 ph4 0 8f", "cwph6 ph6 0 8f", ""]
    lines += ["* PUMP SWITCH DRIVES AS THE LOAD OF UP4 AND DN4, THE PUMP ENABLED",
              "xdu up4 vdd upt upc vdd 0 cp_drive", "xdd dn4 vdd dnt dnc vdd 0 cp_drive",
              "cupt upt 0 10f", "cupc upc 0 10f", "cdnt dnt 0 10f", "cdnc dnc 0 10f", ""]

    stop = PHASE_START + (n - 1) * period + (len(errors) - 1) * REF_PERIOD + 3e-9
    probes = " ".join(PROBES.values())
    lines += [f".tran {STEP:.3e} {stop:.5e} 0 {STEP:.3e}", f".save {probes}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata transfer.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    try:
        sim.run(folder, name, text)
    except sim.SimulationError as error:
        sys.exit(str(error))
    data = measure.read_wrdata(folder / "transfer.txt")
    (folder / "transfer.txt").rename(folder / f"{name}.txt")
    return {"time": data["time"]} | {key: data[probe] for key, probe in PROBES.items()}


def check_errors(results, errors, n):
    planned = errors[:len(results)]
    if len(results) != len(errors) - 1:
        sys.exit(f"N = {n}: {len(results)} cycles measured, {len(errors) - 1} planned")
    for cycle, error in zip(results, planned):
        if abs(cycle["error"] - error * 1e-9) > ERROR_TOLERANCE:
            sys.exit(f"N = {n}: phase error {cycle['error'] * 1e9:.3f} ns where {error} ns was planned")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rest", action="store_true", help="run the cases that sign-off leaves out at this corner")
    parser.add_argument("--only", type=int, help="run this N alone, outside sign-off")
    parser.add_argument("--out", help="run folder outside sign-off (default build/run/transfer_CORNER)")
    args = parser.parse_args()
    corner = args.corner
    if corner not in SETUP:
        sys.exit(f"no transfer setup for corner {corner}")

    try:
        folder, header, netlist, vdd = sim.bench_setup(corner, args.out, f"transfer_{corner}", CELLS)
    except sim.SimulationError as error:
        sys.exit(str(error))

    ends = [(n, ERRORS) for n in ENDS]
    cases = ends if corner in ENDS_IN_SIGNOFF else [(SETUP[corner], ERRORS)]
    if args.rest:
        cases = [(SETUP[corner], SWEEP)] if corner in ENDS_IN_SIGNOFF else ends + [(SETUP[corner], SWEEP)]
    if args.only:
        cases = [(args.only, ERRORS)]

    every = []
    for n, errors in cases:
        title = f"oshspur booster transfer {corner} N = {n}"
        waves = simulate(folder, f"transfer_n{n}", deck(header, netlist, n, errors, FB_DELAY[corner], title))
        results = transfer.cycles(waves, vdd)
        check_errors(results, errors, n)
        every += results
        for name, value in transfer.figures(results).items():
            print(f"{name}_n{n} = {value:.5g}")
        for cycle in results:
            firings = " ".join(f"{diff * 1e12:.1f}" for diff in cycle["firings"])
            print(f"N {n}, error {cycle['error'] * 1e9:+.3f} ns: detector {cycle['detector'] * 1e12:.1f} ps, "
                  f"firings {firings} ps, share margin {cycle['share_margin'] * 1e9:.3f} ns, "
                  f"trip margin {cycle['trip_margin'] * 1e9:.3f} ns")

    for name, value in transfer.figures(every).items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
