#!/usr/bin/env python3
"""Whole transistor loop from a preset band and vctrl, released with a 0.5 ns phase error."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import measure, spectrum  # noqa: E402
from oshspur.top import CELLS, PORTS, codes  # noqa: E402
from tools import simrun  # noqa: E402

REF_PERIOD = 20e-9
PHASE_STEP = 0.5e-9
SETTLE_END = 100e-9  # preset run: ring started and counting
SETTLED = 40e-9  # band DAC and ring settled after start
LOCK_RUN = 2e-6
LAST_CYCLES = 16
PRESET_ATTEMPTS = 4
PRESET_TOLERANCE = 2e-3

# Preset band per corner: the band of the corner's band map (benches/vco.sp) that holds the
# target nearest the middle of the pump's window, N as the plan sets for each corner.
SETUP = {
    "tt": {"n": 14, "band": 6},
    "ss": {"n": 15, "band": 12},
    "ff": {"n": 13, "band": 3},
}


def deck(header, netlist, corner, vdd, vctrl, t_start, t_ref, t_stop, title):
    setup = SETUP[corner]
    static = codes(setup["n"], setup["band"])
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/cells/pll.spice"', ""]
    lines += ["* SUPPLY", "vsupply vdd 0 {vdd}", ""]
    lines += ["* PRESET FILTER VOLTAGE", f".ic v(vctrl)={vctrl:.5f}", ""]

    lines += ["* STATIC CODES, each through a driver's output resistance"]
    for name, level in static.items():
        lines.append(f"v{name} {name}_src 0 {'{vdd}' if level else '0'}")
        lines.append(f"r{name} {name}_src {name} 500")

    lines += ["", "* PUMP ENABLE, just after a feedback edge", "vpreset preset_src 0 0", "rpreset preset_src preset 500"]
    lines.append(f"vpump pump_src 0 pwl(0 0 {t_start:.4e} 0 {t_start + 100e-12:.4e} {{vdd}})")
    lines.append("rpump pump_src pump_en 500")

    lines += ["", "* REFERENCE, 50 MHz with 100 ps edges through 200 ohm"]
    lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {t_ref:.5e} 100p 100p 9.9n 20n)")
    lines.append("rref ref_src ref 200")
    lines.append("cpadref ref 0 50f")

    lines += ["", "* LOADS", "cload clk_out 0 50f", "cdutyc dutyc 0 5f", ""]
    lines.append(f"xpll {PORTS.replace('vss', '0', 1)} pll")
    step = 1 / (50 * 50e6 * SETUP[corner]["n"])
    lines += ["", f".tran {step:.3e} {t_stop:.5e} 0 {step:.3e}",
              ".save v(ref) v(fb) v(xpll.ph0) v(vctrl) v(xpll.ibvco) i(vsupply)",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata loop.txt v(ref) v(fb) v(xpll.ph0) v(vctrl) v(xpll.ibvco) i(vsupply)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_figures(waves, t_ref, vdd):
    """Lock figures of a loop run: phase error per reference edge, the last cycles, band-bias ripple and supply power."""
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_ref - 1e-9]
    errors = measure.phase_errors(ref_edges, fb_edges)
    window = (t[-1] - LAST_CYCLES * REF_PERIOD, t[-1])
    tail = t >= window[0]
    ripple = spectrum.tone_pp(t, waves["v(xpll.ibvco)"], 1 / REF_PERIOD, *window)
    power = -np.trapezoid(waves["i(vsupply)"][tail], t[tail]) / (t[tail][-1] - t[tail][0]) * vdd
    figures = {
        "first_error_ps": errors[0] * 1e12,
        "peak_error_ns": np.max(np.abs(errors)) * 1e9,
        "lock_error_ps": measure.lock_error(ref_edges, fb_edges, LAST_CYCLES) * 1e12,
        "vctrl_end": np.mean(waves["v(vctrl)"][tail]),
        "band_ripple_uv": ripple * 1e6,
        "loop_power_mw": power * 1e3,
    }
    return figures, errors, ref_edges


def run(folder, text, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", done.stdout + done.stderr):
        sys.exit(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return measure.read_wrdata(folder / "loop.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stop", type=float, default=LOCK_RUN, help="seconds of loop run after the first reference edge")
    parser.add_argument("--netlist", help="cells to simulate in place of cells/*.spice, outside sign-off")
    parser.add_argument("--out", help="run folder outside sign-off (default build/run/loop_CORNER)")
    args = parser.parse_args()
    corner = args.corner
    if corner not in SETUP:
        sys.exit(f"no loop setup for corner {corner}")

    if "SIGNOFF_HEADER" in os.environ:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(args.out).resolve() if args.out else ROOT / "build/run" / f"loop_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        vdd = simrun.CORNERS[corner][1]
        header = folder / "header.spice"
        header.write_text(simrun.header(corner))
        netlist = folder / "cells.spice"
        cells = [Path(args.netlist)] if args.netlist else [ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
        netlist.write_text("\n".join(path.read_text() for path in cells))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    started = time.time()

    # PRESET RUNS
    # The ring runs open loop from a held vctrl. A secant search on vctrl, started from the middle
    # of the window with the nominal Kvco/f of 0.25 per volt, brings it to the target frequency.
    target = SETUP[corner]["n"] / REF_PERIOD
    never = SETTLE_END * 10
    tried = []
    vctrl = vdd / 2
    for attempt in range(PRESET_ATTEMPTS):
        waves = run(folder, deck(header, netlist, corner, vdd, vctrl, never, never, SETTLE_END, f"oshspur loop preset {corner}"), f"preset{attempt + 1}")
        fb_edges = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
        fb_edges = fb_edges[fb_edges > SETTLED]
        if len(fb_edges) < 2:
            sys.exit(f"the ring and divider gave {len(fb_edges)} feedback edges after {SETTLED * 1e9:.0f} ns of the preset run")
        ring = waves["time"] > SETTLED
        frequency = measure.frequency(waves["time"][ring], waves["v(xpll.ph0)"][ring], vdd / 2, skip=1)
        counted = SETUP[corner]["n"] / np.mean(np.diff(fb_edges)) if len(fb_edges) > 2 else frequency
        if abs(counted / frequency - 1) > 1e-3:
            sys.exit(f"the divider counts {counted / 1e6:.2f} MHz against the ring's {frequency / 1e6:.2f} MHz")
        tried.append((vctrl, frequency))
        if abs(frequency / target - 1) < PRESET_TOLERANCE or attempt == PRESET_ATTEMPTS - 1:
            break
        if len(tried) == 1:
            slope = 0.25 * frequency
        else:
            (v_a, f_a), (v_b, f_b) = tried[-2:]
            slope = (f_b - f_a) / (v_b - v_a)
        vctrl = float(np.clip(vctrl + (target - frequency) / slope, 0.3, vdd - 0.3))
    t_start = fb_edges[-2] + 3e-9
    t_ref = fb_edges[-1] + PHASE_STEP - 50e-12  # the source's 100 ps edge crosses half supply 50 ps in
    preset_mhz = frequency / 1e6

    # LOOP RUN
    t_stop = t_ref + args.stop
    waves = run(folder, deck(header, netlist, corner, vdd, vctrl, t_start, t_ref, t_stop, f"oshspur loop {corner}"), "loop")
    figures, errors, ref_edges = loop_figures(waves, t_ref, vdd)
    np.savetxt(folder / "phase_error.txt", np.column_stack([ref_edges[:len(errors)], errors]), header="ref_edge_s phase_error_s")
    print(f"n = {SETUP[corner]['n']}")
    print(f"band = {SETUP[corner]['band']}")
    print(f"preset_mhz = {preset_mhz:.2f}")
    print(f"preset_vctrl = {vctrl:.4f}")
    print(f"preset_runs = {len(tried)}")
    print(f"preset_error_pct = {(frequency / target - 1) * 100:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"run_minutes = {(time.time() - started) / 60:.1f}")


if __name__ == "__main__":
    main()
