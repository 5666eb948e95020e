#!/usr/bin/env python3
"""Whole transistor top started in lock: spurs on clk_out from both edges, their floor, and the macro's power."""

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

SETTLE = 100e-9
CYCLES = 16
TONES = [50e6, 100e6, 150e6, 200e6]
DRIFT_ORDER = 4  # polynomial phase wander fitted beside the tones
VECTORS = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.ph0)", "v(vctrl)", "i(vsupply)"]


def edges(t, value, level, window):
    rising = measure.crossings(t, value, level, "rise")
    falling = measure.crossings(t, value, level, "fall")
    inside = lambda times: times[(times >= window[0]) & (times < window[1])]  # noqa: E731
    return inside(rising), inside(falling)


def clock_spurs(t, value, level, window, drift_order=DRIFT_ORDER):
    rising, falling = edges(t, value, level, window)
    return spur.timing_spurs_dbc(rising, falling, TONES, drift_order)


def in_lock_figures(waves, t_ref, window, vdd, kvco):
    """Phase error, spurs from the clock edges and from vctrl, and supply power over the window."""
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    start_error = measure.phase_errors(ref_edges[ref_edges > t_ref - 1e-9][:1], fb_edges)[0]
    ref_edges = ref_edges[(ref_edges > window[0] - loop.REF_PERIOD / 2) & (ref_edges < window[1])]
    errors = measure.phase_errors(ref_edges, fb_edges)
    spurs = clock_spurs(t, waves["v(clk_out)"], vdd / 2, window)
    phase_spurs = clock_spurs(t, waves["v(xpll.ph0)"], vdd / 2, window)
    plain = clock_spurs(t, waves["v(clk_out)"], vdd / 2, window, drift_order=0)
    inside = (t >= window[0]) & (t <= window[1])
    power = -np.trapezoid(waves["i(vsupply)"][inside], t[inside]) / (window[1] - window[0]) * vdd

    # The loop's own settling is taken off vctrl before its tones, as for the edges.
    scaled = 2 * (t - window[0]) / (window[1] - window[0]) - 1
    settling = np.polyfit(scaled[inside], waves["v(vctrl)"][inside], DRIFT_ORDER)
    ripple = {f: spectrum.tone_pp(t, waves["v(vctrl)"] - np.polyval(settling, scaled), f, *window) for f in (50e6, 200e6)}

    figures = {
        "first_error_ps": start_error * 1e12,
        "lock_error_ps": np.max(np.abs(errors)) * 1e12,
        "mean_error_ps": np.mean(errors) * 1e12,
        "spur50_dbc": spurs[50e6],
        "spur200_dbc": spurs[200e6],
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
    figures["power_mw"] = power * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--steps", type=int, help="time steps a VCO cycle (default: the loop bench's for the corner)")
    parser.add_argument("--netlist", help="cells to simulate in place of cells/*.spice, outside sign-off")
    parser.add_argument("--out", help="run folder outside sign-off")
    args = parser.parse_args()
    corner = args.corner
    if corner not in loop.SETUP:
        sys.exit(f"no setup for corner {corner}")
    n = loop.SETUP[corner]["n"]
    steps = args.steps or loop.RING_STEPS[corner]
    folder, header, netlist, vdd = loop.prepare(corner, args.out, args.netlist, "inlock")

    try:
        # RING-ONLY PRESET
        # Every deck takes the same step, so the in-lock run repeats the timing run up to the release.
        preset = loop.ring_preset(folder, header, netlist, corner, vdd, log=lambda text: print(f"* {text}"), steps=steps)

        # IN-LOCK RUN
        fb, top_frequency = loop.timing_run(folder, header, netlist, corner, vdd, preset, steps)
        t_ref, t_pump = loop.reference_start(fb, 0.0)
        window = (t_ref + SETTLE, t_ref + SETTLE + CYCLES * loop.REF_PERIOD)
        deck = loop.top_deck(header, netlist, corner, vdd, preset, t_pump, t_ref, window[1] + 1e-9,
                             f"oshspur in lock {corner}", VECTORS, steps=steps)
        waves = loop.run(folder, deck, "inlock")
        figures = in_lock_figures(waves, t_ref, window, vdd, preset["kvco"])

        # FLOOR: the ring and output buffer alone, vctrl held, same time step and reference breakpoints.
        # Its window opens once the ring has settled: with nothing to lock it needs no loop settling.
        floor_window = (loop.RING_SETTLED, loop.RING_SETTLED + CYCLES * loop.REF_PERIOD)
        floor_deck = loop.ring_deck(header, netlist, [(preset["band"], preset["vctrl"])], n, floor_window[1] + 1e-9,
                                    f"oshspur spur floor {corner}", output=True, ref=True, steps=steps)
        floor_waves = loop.run(folder, floor_deck, "floor")
        floor = clock_spurs(floor_waves["time"], floor_waves["v(clk_out_0)"], vdd / 2, floor_window)
    except (loop.SimulationError, ValueError) as error:
        print(f"cpu_minutes = {loop.cpu_minutes():.1f}")
        sys.exit(str(error))

    print(f"n = {n}")
    print(f"band = {preset['band']}")
    print(f"preset_vctrl = {preset['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {preset['kvco'] / 1e6:.1f}")
    print(f"top_preset_error_pct = {(top_frequency * loop.REF_PERIOD / n - 1) * 100:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"spur_floor_dbc = {max(floor.values()):.2f}")
    print(f"cpu_minutes = {loop.cpu_minutes():.1f}")


if __name__ == "__main__":
    main()
