#!/usr/bin/env python3
"""Static phase error of detector, booster, divider and pump with the pump output held."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import measure, offset, sim  # noqa: E402
from oshspur.top import booster, firing_codes, gain_levels  # noqa: E402

CELLS = ("pfd", "booster_conv", "booster_seq", "booster_fire", "fbdiv", "cp")
POINTS = ("low", "mid", "high")
REF_PERIOD = 20e-9
PHASE_START = 1e-9
WINDOW_MARGIN = 0.35
SETUP = {"tt": 14, "ss": 15, "ff": 13}
POINTS_PER_PERIOD = 50
MIN_SLOPE = 10e-6  # C/s, a seventh of the nominal tt fall of the charge with the offset

# Reference edge against its feedback edge in each cycle, ps. A pump's charge depends on the
# firings of the cycle before (doc/notes/offset-bench-start.md), so the first cycle is not
# measured and repeats the second, as a cycle in lock does. The two measured cycles bracket the
# zero closely, because the charge is not linear in the offset once one pulse is a runt.
OFFSETS = (-30, -30, 90)

# Feedback edge after the ph0 edge that clocks it. The offsets are measured in the run, so
# this only places the reference edges.
FB_DELAY = {"tt": 0.29e-9, "ss": 0.35e-9, "ff": 0.24e-9}

# The divider starts two counts short of N, so that its first feedback edge follows ph0 edge 1
# rather than edge N - 1, with no firing before it.
START_SHORT = 2
PLAN_TOLERANCE = 0.1e-9

# The firings of a cycle start 3.9 to 5.0 ns after its feedback edge, and the last firing of the
# cycle before can start just after that edge (ss), so cycles are split from 2 ns after it on.
FIRING_LEAD = 2e-9
FIRST_FIRING = 6e-9

# An initial condition on a node that the netlist lacks is only a warning in ngspice
FAILED = re.compile(sim.FAILED.pattern + r"|IC on non-existent node")


def feedback_plan(n, fb_delay, count):
    """Planned times of the first count feedback edges."""
    period = REF_PERIOD / n
    first = PHASE_START + 25e-12 + (START_SHORT - 1) * period + fb_delay
    return first + REF_PERIOD * np.arange(count)


def deck(header, netlist, n, levels_v, fb_delay, title, points_per_period=POINTS_PER_PERIOD, offsets=OFFSETS):
    period = REF_PERIOD / n
    taps, selects = firing_codes(n)
    levels = {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    for k in range(4):
        levels |= {f"tap{k}_{bit}": (taps[k] >> bit) & 1 for bit in range(4)}
        levels |= {f"sel{k}_{bit}": (selects[k] >> bit) & 1 for bit in range(2)}
    levels |= gain_levels() | {"quarter": 1, "bypass": 0, "pump_en": 1, "en": 1}
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* SUPPLY", "vsupply vdd 0 {vdd}", ""]

    lines += ["* RING PHASES, 40 ps edges through 200 ohm"] + offset.phase_sources(PHASE_START + 25e-12, period)

    lines += ["", "* STATIC CODES, each through a driver's output resistance"]
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {'{vdd}' if level else '0'}")
        lines.append(f"r{name} {name}_src {name} 500")

    # The detector is held in reset until the phases run. One of its flip-flops can settle set in
    # the operating point and then holds up or dn high until the first feedback edge, which
    # saturated the first replays in five of the eighteen mismatch samples.
    lines += ["", "* DETECTOR ENABLE"]
    rise = PHASE_START + 100e-12
    lines += [f"vpfd_en pfd_en_src 0 pwl(0 0 {rise:.4e} 0 {rise + 100e-12:.4e} {{vdd}})", "rpfd_en pfd_en_src pfd_en 500"]

    # The divider's flops and the firing retiming flops are clocked by the phases, which are low
    # in the operating point, so their outputs float there and hold these values until their
    # first clock edge. Left floating, the retiming flops settled high and held fire on, with the
    # ramp at the rail, until the first count wrap. The count registers hold the complement.
    start = n - START_SHORT
    lines += ["", f"* DIVIDER FROM COUNT {start}, NO FIRING"]
    states = [f"v(xdiv.c{bit}b)={0 if (start >> bit) & 1 else '{vdd}'}" for bit in range(4)]
    lines += [".ic " + " ".join(states) + " v(xdiv.tcb)={vdd} v(xdiv.fbb)={vdd}"]
    lines += [".ic " + " ".join(f"v(xfire.fire{k})=0" for k in range(4))]

    lines += ["", "* REFERENCE, 100 ps edges through 200 ohm"]
    points = ["0 0"]
    for edge, shift in zip(feedback_plan(n, fb_delay, len(offsets)), offsets):
        start = edge + shift * 1e-12 - 50e-12
        points += [f"{start:.5e} 0", f"{start + 100e-12:.5e} {{vdd}}",
                   f"{start + REF_PERIOD / 2:.5e} {{vdd}}", f"{start + REF_PERIOD / 2 + 100e-12:.5e} 0"]
    lines.append(f"vref ref_src 0 pwl({' '.join(points)})")
    lines += ["rref ref_src ref 200", "cpadref ref 0 50f", ""]

    # One pump for each held output level, all driven by up4 and dn4. The two extra pump inputs
    # add about 5 fF to the 10 fF wire load of each line, the same on both.
    lines += ["* HELD PUMP OUTPUTS"]
    lines += [f"vhold_{name} vctrl_{name} 0 {value:.4f}" for name, value in zip(POINTS, levels_v)]
    lines += ["", "* REFERENCE CURRENTS",
              "* A 10 uA stand-in for the bias cell's summing node, through mirrors like the bias cell's outputs",
              "iref ref_gate 0 10u",
              "xref_diode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58",
              "xref_conv ibn1 ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58"]
    lines += [f"xref_{name} ibn_{name} ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58" for name in POINTS]
    lines += ["iref_sink 0 ref_sink 10u",
              "xsink_diode ref_sink ref_sink 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xsink_conv ibp0 ref_sink 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58", ""]

    lines += ["* BLOCKS",
              "xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd"]
    lines += booster("0", "ibp0", "ibn1")
    lines += ["xfire vdd 0 ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3",
              "+ " + " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(4)),
              "+ " + " ".join(f"sel{k}_{bit}" for k in range(4) for bit in range(2)) + " fire booster_fire",
              "xdiv vdd 0 ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3 fbdiv"]
    lines += [f"xcp_{name} vdd 0 up4 dn4 pump_en quarter gain0 gain1 gain2 gain3 vctrl_{name} ibn_{name} cp" for name in POINTS]
    lines += [f"cwibn_{name} ibn_{name} 0 15f" for name in POINTS]
    lines += [f"cwvctrl_{name} vctrl_{name} 0 20f" for name in POINTS]
    lines += [""]

    lines += ["* WIRE LOADS, as in the analog top",
              "cwup up 0 8f", "cwupb upb 0 8f", "cwdn dn 0 8f", "cwdnb dnb 0 8f",
              "cwup4 up4 0 10f", "cwdn4 dn4 0 10f", "cwfire fire 0 16f", "cwfb fb 0 20f",
              "cwcnt0 cnt0 0 8f", "cwcnt1 cnt1 0 8f", "cwcnt2 cnt2 0 8f", "cwcnt3 cnt3 0 8f",
              "cwph0 ph0 0 10f", "cwph2 ph2 0 8f", "cwph4 ph4 0 8f", "cwph6 ph6 0 8f",
              "cwibn1 ibn1 0 15f", "cwibp0 ibp0 0 15f", ""]

    # The run ends once the first firing after the last cycle has started, so that its bound exists
    stop = feedback_plan(n, fb_delay, len(offsets) + 1)[-1] + FIRST_FIRING
    # A fiftieth of the period moved the static phase by 1.6 ps at most against a hundredth
    # (nominal tt, 29.2 against 27.9 ps), at three quarters of the CPU time.
    step = period / points_per_period
    probes = "v(ref) v(fb) v(up4) v(dn4) " + " ".join(f"i(vhold_{name})" for name in POINTS)
    lines += [f".tran {step:.3e} {stop:.5e} 0 {step:.3e}", f".save {probes}",
              ".control", "run", "rusage totalcputime", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"wrdata offset.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fail(message):
    """Stop the run with its CPU time printed, so that a failed sample still counts in the budget."""
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    sys.exit(message)


def simulate(folder, name, text):
    try:
        sim.run(folder, name, text, FAILED)
    except sim.SimulationError as error:
        fail(str(error))
    data = measure.read_wrdata(folder / "offset.txt")
    (folder / "offset.txt").rename(folder / f"{name}.txt")
    return data


def cycles(waves, vdd, plan, offsets=OFFSETS):
    """Measured reference-to-feedback offset and charge of every cycle after the first, at each held level.

    plan holds the planned feedback edges, one more than there are cycles.
    """
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    count = len(offsets)
    if len(fb_edges) < count + 1 or len(ref_edges) < count:
        raise ValueError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges, {count} and {count + 1} needed")
    fb_edges = fb_edges[:count + 1]
    late = np.abs(fb_edges - plan[:count + 1])
    if np.max(late) > PLAN_TOLERANCE:
        raise ValueError(f"feedback edge {np.argmax(late)} lies {np.max(late) * 1e12:.0f} ps off its plan: the divider did not start at its set count")
    bounds = offset.cycle_bounds(t, waves["v(up4)"], waves["v(dn4)"], fb_edges[1:], vdd, FIRING_LEAD)
    if len(bounds) != count:
        raise ValueError(f"{len(bounds)} cycle bounds found, {count} needed")
    shifts = ref_edges[1:count] - fb_edges[1:count]
    charges = {name: offset.cycle_charges(t, waves[f"i(vhold_{name})"], bounds) for name in POINTS}
    return shifts, charges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder outside sign-off (default build/run/offset_CORNER)")
    parser.add_argument("--points", type=int, default=POINTS_PER_PERIOD, help="largest time steps in one VCO period")
    args = parser.parse_args()
    corner = args.corner
    if args.points < 1:
        sys.exit(f"--points must be positive, got {args.points}")
    if corner not in SETUP:
        sys.exit(f"no offset setup for corner {corner}")

    try:
        folder, header, netlist, vdd = sim.bench_setup(corner, args.out, f"offset_{corner}", CELLS)
    except sim.SimulationError as error:
        sys.exit(str(error))

    n = SETUP[corner]
    levels_v = (WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN)
    title = f"oshspur offset {corner} N = {n}, pump outputs held at " + ", ".join(f"{value:.3f}" for value in levels_v) + " V"
    waves = simulate(folder, "offset", deck(header, netlist, n, levels_v, FB_DELAY[corner], title, args.points))
    try:
        shifts, charges = cycles(waves, vdd, feedback_plan(n, FB_DELAY[corner], len(OFFSETS) + 1))
        errors = []
        for name, value in zip(POINTS, levels_v):
            for shift, charge in zip(shifts, charges[name]):
                print(f"# {name} ({value:.3f} V): offset {shift * 1e12:.1f} ps, charge {charge * 1e15:.4f} fC")
            errors.append(offset.zero_offset(shifts, charges[name], MIN_SLOPE))
            print(f"static_phase_{name}_ps = {errors[-1] * 1e12:.2f}")
        print(f"static_phase_ps = {abs(offset.worst(errors)) * 1e12:.2f}")
    except ValueError as error:
        fail(f"offset measurement failed: {error}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
