#!/usr/bin/env python3
"""Whole transistor top started off lock: counts and charge sign over its first ten cycles, then spurs, their floor and the macro's power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from oshspur import measure, spectrum, spur  # noqa: E402

SETTLE_CYCLES = 18  # first reference edge to the spur window
CYCLES = 2  # spur window
TONES = [50e6, 100e6, 150e6, 200e6]
DRIFT_ORDER = 4  # polynomial phase wander fitted beside the tones
VECTORS = loop.TOP_VECTORS

# At tt the loop bench runs the whole transistor loop from a 0.5 ns step, which settles well inside
# its 0.75 us. The in-lock figures there come from that run, read from the deck store, and the spur
# window holds its last whole cycles.
WHOLE_LOOP_CORNERS = ("tt",)


def edges(t, value, level, window):
    rising = measure.crossings(t, value, level, "rise")
    falling = measure.crossings(t, value, level, "fall")
    inside = lambda times: times[(times >= window[0]) & (times < window[1])]  # noqa: E731
    return inside(rising), inside(falling)


def clock_spurs(t, value, level, window, drift_order=DRIFT_ORDER):
    rising, falling = edges(t, value, level, window)
    return spur.timing_spurs_dbc(rising, falling, TONES, drift_order)


def floor_limited(spurs, floor):
    """Each spur as judged, the larger of the spur and the floor of its run, and whether the floor set it."""
    floor = measure._scalar("floor", floor)
    judged = {}
    for frequency, level in spurs.items():
        level = measure._scalar(f"spur at {frequency:g} Hz", level)
        judged[frequency] = (max(level, floor), int(level <= floor))
    return judged


def in_lock_figures(waves, t_ref, window, vdd, kvco):
    """Phase error, spurs from the clock edges and from vctrl, band-bias ripple and supply power over the window."""
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    start_error = measure.phase_errors(ref_edges[ref_edges > t_ref - 1e-9][:1], fb_edges)[0]
    ref_edges = ref_edges[(ref_edges > window[0] - loop.REF_PERIOD / 2) & (ref_edges < window[1])]
    errors = measure.phase_errors(ref_edges, fb_edges)
    spurs = clock_spurs(t, waves["v(clk_out)"], vdd / 2, window)
    phase_spurs = clock_spurs(t, waves["v(xpll.ph0)"], vdd / 2, window)
    plain = clock_spurs(t, waves["v(clk_out)"], vdd / 2, window, drift_order=0)
    ripple = spectrum.tones_pp(t, waves["v(vctrl)"], [50e6, 200e6], *window, drift_order=DRIFT_ORDER)
    band_ripple = spectrum.tones_pp(t, waves["v(xpll.ibvco)"], [50e6], *window, drift_order=DRIFT_ORDER)[50e6]

    figures = {
        "first_error_ps": start_error * 1e12,
        "lock_error_ps": np.max(np.abs(errors)) * 1e12,
        "mean_error_ps": np.mean(errors) * 1e12,
        "spur50_raw_dbc": spurs[50e6],
        "spur200_raw_dbc": spurs[200e6],
        "spur100_dbc": spurs[100e6],
        "spur150_dbc": spurs[150e6],
        "spur50_plain_dbc": plain[50e6],
        "spur200_plain_dbc": plain[200e6],
        "ph0_spur50_dbc": phase_spurs[50e6],
        "ph0_spur200_dbc": phase_spurs[200e6],
    }
    for f, pp in ripple.items():
        figures[f"vctrl_ripple{f / 1e6:.0f}_uv"] = pp * 1e6
        figures[f"vctrl_spur{f / 1e6:.0f}_dbc"] = spur.ripple_spur_dbc(pp, kvco, f)
    figures["band_ripple_uv"] = band_ripple * 1e6
    figures["power_mw"] = measure.mean_power(t, waves["i(vsupply)"], vdd, *window) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--steps", type=int, help="time steps a VCO cycle (default: the loop bench's for the corner)")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="reference cycles before the spur window (ss and ff)")
    parser.add_argument("--own-run", action="store_true", help="at tt too, run from 0.2 ns off lock in place of the loop bench's whole loop")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles in the spur window")
    parser.add_argument("--offset-ps", type=float,
                        help="with --own-run, reference start after the feedback edge (default: 200 ps off lock)")
    parser.add_argument("--bypass", action="store_true", help="booster bypassed, the detector driving the pump at full current")
    parser.add_argument("--netlist", help="cells to simulate in place of cells/*.spice, outside sign-off")
    parser.add_argument("--out", help="run folder outside sign-off")
    args = parser.parse_args()
    corner = args.corner
    if corner not in loop.SETUP:
        sys.exit(f"no setup for corner {corner}")
    if args.settle < loop.CYCLES or args.cycles < 1:
        sys.exit(f"the spur window must follow the {loop.CYCLES} counted cycles and hold at least one cycle")
    if (args.offset_ps is not None or args.bypass) and corner in WHOLE_LOOP_CORNERS and not args.own_run:
        sys.exit(f"--offset-ps and --bypass need --own-run at {corner}, whose whole loop is the loop bench's")
    n = loop.SETUP[corner]["n"]
    steps = args.steps or loop.RING_STEPS[corner]
    folder, header, netlist, vdd = loop.prepare(corner, args.out, args.netlist, "inlock")

    try:
        # RING-ONLY PRESET
        preset = loop.ring_preset(folder, header, netlist, corner, vdd, log=lambda text: print(f"* {text}"), steps=steps)
        capacitors = loop.filter_capacitors(folder, header, netlist)

        # IN-LOCK RUN
        # The reference starts 0.2 ns after a feedback edge (0.5 ns in the whole loop at tt), so the
        # first ten cycles must correct a known error, and the spur window opens once the loop has
        # settled from it.
        if corner in WHOLE_LOOP_CORNERS and not args.own_run:
            stop = loop.LOOP_RUN[corner]
            waves, t_ref, top_frequency = loop.whole_loop(folder, header, netlist, corner, vdd, preset, loop.PHASE_STEP,
                                                          stop, "loop", steps)
            settle = int((stop - 1e-9) / loop.REF_PERIOD) - args.cycles
            start_step = loop.PHASE_STEP
        else:
            settle = args.settle
            start_step = loop.CYCLES_STEP if args.offset_ps is None else args.offset_ps * 1e-12
            title = f"oshspur in lock {corner}" + (" booster bypassed" if args.bypass else "")
            waves, t_ref, top_frequency = loop.released_run(folder, header, netlist, corner, vdd, preset, start_step,
                                                            (settle + args.cycles) * loop.REF_PERIOD + 1e-9, "inlock",
                                                            title, VECTORS, steps, args.bypass)
        window = (t_ref + settle * loop.REF_PERIOD, t_ref + (settle + args.cycles) * loop.REF_PERIOD)
        cycles = loop.cycle_figures(waves, t_ref, vdd, n, capacitors)
        figures = in_lock_figures(waves, t_ref, window, vdd, preset["kvco"])

        # FLOOR: the ring and output buffer alone, vctrl held, same time step and reference breakpoints.
        # Its window opens once the ring has settled: with nothing to lock it needs no loop settling.
        floor_window = (loop.RING_SETTLED, loop.RING_SETTLED + args.cycles * loop.REF_PERIOD)
        floor_deck = loop.ring_deck(header, netlist, [(preset["band"], preset["vctrl"])], n, floor_window[1] + 1e-9,
                                    f"oshspur spur floor {corner}", output=True, ref=True, steps=steps)
        floor_waves = loop.run(folder, floor_deck, "floor")
        floor = max(clock_spurs(floor_waves["time"], floor_waves["v(clk_out_0)"], vdd / 2, floor_window).values())
        judged = floor_limited({50e6: figures["spur50_raw_dbc"], 200e6: figures["spur200_raw_dbc"]}, floor)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu_minutes = {loop.cpu_minutes():.1f}")
        sys.exit(str(error))

    print(f"n = {n}")
    print(f"band = {preset['band']}")
    print(f"preset_vctrl = {preset['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {preset['kvco'] / 1e6:.1f}")
    print(f"top_preset_error_pct = {(top_frequency * loop.REF_PERIOD / n - 1) * 100:.3f}")
    print(f"filter_c1_pf = {capacitors[0] * 1e12:.3f}")
    print(f"filter_c2_pf = {capacitors[1] * 1e12:.4f}")
    loop.print_figures(cycles)
    print(f"start_step_ps = {start_step * 1e12:.0f}")
    print(f"window_start_ns = {settle * loop.REF_PERIOD * 1e9:.0f}")
    print(f"window_cycles = {args.cycles}")
    loop.print_figures(figures)
    print(f"spur_floor_dbc = {floor:.2f}")
    for frequency, (level, on_floor) in judged.items():
        print(f"spur{frequency / 1e6:.0f}_dbc = {level:.2f}")
        print(f"spur{frequency / 1e6:.0f}_on_floor = {on_floor}")
    print("* deck cpu_s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in loop.sim.CPU_SECONDS.items()))
    for line in loop.sim.stored_lines():
        print(line)
    print(f"cpu_minutes = {loop.cpu_minutes():.1f}")


if __name__ == "__main__":
    main()
