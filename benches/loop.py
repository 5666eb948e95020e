#!/usr/bin/env python3
"""Transistor loop from a ring-only preset, released with a 0.5 ns phase error, and its comparison with the model."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import behaviour, linear  # noqa: E402
from model import fit as blocks  # noqa: E402
from oshspur import loopgain, measure, sim, spectrum  # noqa: E402
from oshspur.top import CELLS, PORTS, codes, joined_lines  # noqa: E402

REF_PERIOD = 20e-9
PHASE_STEP = 0.5e-9
CYCLES_STEP = 0.2e-9  # start of the ten transistor cycles of the in-lock run
CYCLES = 10
LOOP_RUN = {"tt": 0.75e-6, "ss": 0.9e-6, "ff": 0.9e-6}
LAST_CYCLES = 16
STEPS_PER_CYCLE = 50
# Decks with the transistor ring take twice the steps at ff. At -40 C the ring's restore latches
# regenerate within about half a 31 ps step, and Newton then needed about 11 iterations a point
# and rejected one point in seven; at 15 ps the ff top ran in 0.62 of the CPU and a preset deck in
# 0.65 (doc/notes/ff-cold-time-step.md). At tt and ss the finer step cost 1.5 to 1.7 times more.
RING_STEPS = {"tt": STEPS_PER_CYCLE, "ss": STEPS_PER_CYCLE, "ff": 2 * STEPS_PER_CYCLE}

# Release from the top's own feedback edges
RELEASE_AFTER = 20e-9  # the first edge after this enables the pump, the next one places the reference
RELEASE_LIMIT = 60e-9  # holds both edges wherever the ring's start puts them
PUMP_DELAY = 3e-9

# Ring-only preset
RING_SETTLED = 40e-9  # band DAC and ring settled after start, for the floor window
# The preset decks measure 35 ns after 20 ns. From 15 ns on, a ring alone reads within 0.003 % of
# its frequency from 40 to 75 ns at every corner (doc/notes/ring-preset-single-decks.md).
PRESET_SETTLED = 20e-9
RING_RUN = PRESET_SETTLED + 35e-9
SCAN_BANDS = 3
KVCO_PER_F = 0.25  # nominal Kvco/f, per volt
PRESET_TOLERANCE = 1e-3
PRESET_ATTEMPTS = 4

# N per corner, and the band at which the scan of the ring starts
SETUP = {
    "tt": {"n": 14, "band": 4},
    "ss": {"n": 15, "band": 8},
    "ff": {"n": 13, "band": 1},
}


# RUNNING NGSPICE

SimulationError = sim.SimulationError


def cell_sources(netlist_file=None, replacements=()):
    """The netlist file of each cell of a hand run: cells/CELL.spice unless a CELL=FILE replacement names another."""
    if netlist_file:
        if replacements:
            raise ValueError("--netlist holds every cell, so it takes no --cell replacement")
        return {cell: Path(netlist_file).resolve() for cell in CELLS}
    sources = {cell: ROOT / "cells" / f"{cell}.spice" for cell in CELLS}
    for replacement in replacements:
        cell, separator, file = replacement.partition("=")
        if not separator or not file:
            raise ValueError(f"cell replacement {replacement!r} is not CELL=FILE")
        if cell not in sources:
            raise ValueError(f"no cell {cell!r} in the top")
        path = Path(file).resolve()
        if not path.is_file():
            raise ValueError(f"no netlist {file} for cell {cell}")
        if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", path.read_text()):
            raise ValueError(f"{file} defines no subcircuit {cell}")
        sources[cell] = path
    return sources


def prepare(corner, out=None, netlist_file=None, name="loop", replacements=()):
    """Run folder, model header, cell netlist and supply, from signoff's environment or for a hand run."""
    sources = cell_sources(netlist_file, replacements)
    cells = [Path(netlist_file).resolve()] if netlist_file else list(sources.values())
    return sim.bench_setup(corner, out, f"loop/{name}_{corner}", cells)


def run(folder, text, name):
    """Run one deck in the folder and read the vectors that it writes to NAME.txt."""
    log = sim.run(folder, name, text.replace("@DATA@", f"{name}.txt").replace("@START@", f"{name}.start"))
    outside = start_outside(log)
    if outside:
        shown = ", ".join(f"{node} {value:.3g} V" for node, value in outside[:4])
        raise SimulationError(f"{name} starts from an operating point outside the rails ({shown}); see {folder / (name + '.log')}")
    return measure.read_wrdata(folder / f"{name}.txt")


# The kit's xhigh_po body is an expression of its own voltage that turns negative a few volts
# beyond the rails, so a DC solution can hold a node at tens of volts: the outbuf's pgate read
# -58 V with its input at mid-rail (doc/notes/outbuf-false-operating-point.md).
START_BOUNDS = (-0.5, 2.5)


def start_outside(log, bounds=START_BOUNDS):
    """Nodes of the initial transient solution that a run's log prints outside the bounds, in volts."""
    table = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n[- ]+\n(.*?)(?:\n\s*\n|\Z)", log, re.S)
    if not table:
        raise SimulationError("the log has no initial transient solution to check")
    outside = []
    for line in table[1].split("\n"):
        words = line.split()
        try:
            node, value = words
            value = float(value)
        except ValueError:
            raise SimulationError(f"unreadable line in the initial transient solution: {line!r}") from None
        if node.endswith("#branch"):
            continue
        if not bounds[0] <= value <= bounds[1]:
            outside.append((node, value))
    return sorted(outside, key=lambda item: -abs(item[1]))


cpu_minutes = sim.cpu_minutes
OPERATING_POINT = sim.OPERATING_POINT


def control(vectors, step, t_stop):
    return ["", f".tran {step:.4e} {t_stop:.5e} 0 {step:.4e}", ".save " + " ".join(vectors),
            ".control", OPERATING_POINT, "run", "rusage all", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            "wrdata @DATA@ " + " ".join(vectors), ".endc", ".end"]


def time_step(n, steps=STEPS_PER_CYCLE):
    return 1 / (steps * n / REF_PERIOD)


# RING-ONLY PRESET

def static_sources(levels, suffix=""):
    """One source behind 500 ohm for every static code."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}{suffix} {name}{suffix}_src 0 {'{vdd}' if level else '0'}")
        lines.append(f"r{name}{suffix} {name}{suffix}_src {name}{suffix} 500")
    return lines


def ring_deck(header, netlist, rings, n, t_stop, title, output=False, ref=False, steps=STEPS_PER_CYCLE):
    """Deck of independent rings, each with its own bias cell, band code and held vctrl.

    With output set, each ring drives an output buffer at the nominal trim, and with ref set a
    50 MHz pulse drives a dummy load, so the time steps match a run of the whole top.
    """
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', "", "vsupply vdd 0 {vdd}", "ven en_src 0 {vdd}",
             "ren en_src en 500", ""]
    saves = []
    for index, (band, vctrl) in enumerate(rings):
        s = f"_{index}"
        lines.append(f"* RING {index}, BAND {band}, VCTRL {vctrl:.5f}")
        lines.append(f"vhold{s} vctrl{s} 0 {vctrl:.6f}")
        band_codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        lines += static_sources(band_codes, s)
        lines.append(f"xbias{s} vdd 0 en ibn0{s} ibn1{s} ibp0{s} ibvco{s} vpre{s} vlo{s} vhi{s} bias")
        phases = " ".join(f"ph{k}{s}" for k in range(8))
        lines.append(f"xvco{s} vdd 0 vctrl{s} " + " ".join(f"band{bit}{s}" for bit in range(4))
                     + f" ibvco{s} {phases} ck0{s} ck4{s} vco")
        for net, farads in WIRE_LOADS.items():
            lines.append(f"cw{net}{s} {net}{s} 0 {farads}")
        for net in ("ibn0", "ibn1", "ibp0", "vpre", "vlo", "vhi"):
            lines.append(f"cw{net}{s} {net}{s} 0 15f")
        if output:
            trim = {f"trim{bit}": (16 >> bit) & 1 for bit in range(5)} | {"chop": 0}
            lines += static_sources(trim, s)
            # The buffer's inputs are held low and high over the first ns, as in the top (preset_hold).
            lines += [f"sholdck0{s} ck0{s} 0 hold_on 0 benchswitch", f"sholdck4{s} ck4{s} vdd hold_on 0 benchswitch"]
            lines.append(f"xout{s} vdd 0 ck0{s} ck4{s} " + " ".join(f"trim{bit}{s}" for bit in range(5))
                         + f" chop{s} clk_out{s} dutyc{s} outbuf")
            lines += [f"cwclk{s} clk_out{s} 0 10f", f"cload{s} clk_out{s} 0 50f", f"cdutyc{s} dutyc{s} 0 5f"]
            saves.append(f"v(clk_out{s})")
        saves.append(f"v(ph0{s})")
        lines.append("")
    if output:
        lines += bench_hold() + [""]
    if ref:
        lines += ["vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)", "rref ref_src ref 200", "cpadref ref 0 50f"]
    return "\n".join(lines + control(saves, time_step(n, steps), t_stop)) + "\n"


# Top-level wire loads of the ring's nets, as in cells/pll.spice
WIRE_LOADS = {"ph0": "10f", "ph1": "4f", "ph2": "8f", "ph3": "4f", "ph4": "8f", "ph5": "4f", "ph6": "8f", "ph7": "4f",
              "ck0": "8f", "ck4": "8f", "vctrl": "20f", "ibvco": "20f"}


def ring_frequencies(folder, header, netlist, rings, n, vdd, name, steps=STEPS_PER_CYCLE):
    """Frequency of each ring, one deck a ring.

    Three rings in one deck took 2.3 times the CPU of three decks of one ring each (ff, 25 ns:
    55 s against 24 s). The Newton iterations were about the same in number, but each one took
    6.3 times as long for three times the devices; doc/notes/ring-preset-single-decks.md.
    """
    found = []
    for index, ring in enumerate(rings):
        label = f"{name}_{index}" if len(rings) > 1 else name
        waves = run(folder, ring_deck(header, netlist, [ring], n, RING_RUN, f"oshspur ring preset {label}", steps=steps), label)
        settled = waves["time"] > PRESET_SETTLED
        found.append(measure.frequency(waves["time"][settled], waves["v(ph0_0)"][settled], vdd / 2, skip=1))
    return found


def ring_preset(folder, header, netlist, corner, vdd, log=print, steps=None):
    """Band nearest mid window for the target, vctrl at the target and the local Kvco, from runs of the ring alone."""
    n = SETUP[corner]["n"]
    target = n / REF_PERIOD
    middle = vdd / 2
    steps = steps or RING_STEPS[corner]

    # Band scan at mid window
    # Each scan is centred on the band that a straight line through the bands scanned so far
    # puts at the target, so a ring whose map has moved is found in two or three scans.
    first = SETUP[corner]["band"]
    scanned = {}
    for attempt in range(4):
        low = int(np.clip(first - SCAN_BANDS // 2, 0, 16 - SCAN_BANDS))
        bands = [band for band in range(low, low + SCAN_BANDS) if band not in scanned]
        if not bands:
            break
        found = ring_frequencies(folder, header, netlist, [(band, middle) for band in bands], n, vdd,
                                 f"ring_scan{attempt + 1}", steps)
        scanned |= dict(zip(bands, found))
        band = min(scanned, key=lambda b: abs(np.log(target / scanned[b])))
        if band not in (min(scanned), max(scanned)) or band in (0, 15):
            break
        slope, offset = np.polyfit(list(scanned), list(scanned.values()), 1)
        first = int(np.clip(round((target - offset) / slope), 0, 15)) if slope > 0 else band
    else:
        raise SimulationError(f"no band scanned puts {target / 1e6:.0f} MHz near mid window: {scanned}")
    log(f"band scan at {middle:.3f} V: " + ", ".join(f"{b}: {f / 1e6:.1f} MHz" for b, f in sorted(scanned.items())))

    # vctrl at the target, then the local slope
    estimate = middle + np.log(target / scanned[band]) / KVCO_PER_F
    offsets = np.array([-0.06, 0.0, 0.06])
    points = np.clip(estimate + offsets, 0.2, vdd - 0.2)
    found = np.array(ring_frequencies(folder, header, netlist, [(band, v) for v in points], n, vdd, "ring_tune", steps))
    fit = np.polyfit(points, found - target, 2)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and points[0] - 0.2 < r.real < points[-1] + 0.2]
    if not roots:
        raise SimulationError(f"band {band} does not reach {target / 1e6:.0f} MHz near {estimate:.3f} V: {found / 1e6}")
    vctrl = float(min(roots, key=lambda r: abs(r - estimate)))
    for attempt in range(PRESET_ATTEMPTS):
        low, at, high = ring_frequencies(folder, header, netlist, [(band, vctrl - 0.03), (band, vctrl), (band, vctrl + 0.03)],
                                         n, vdd, f"ring_check{attempt + 1}", steps)
        kvco = (high - low) / 0.06
        if abs(at / target - 1) < PRESET_TOLERANCE:
            break
        vctrl += (target - at) / kvco
    else:
        raise SimulationError(f"ring preset ends {(at / target - 1) * 100:.3f} % off the target at {vctrl:.4f} V")
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "frequency": at, "scan": scanned}


# WHOLE TRANSISTOR TOP

PRESET_HOLD = 1e-9


def bench_hold():
    """The control hold_on, high until PRESET_HOLD, and the switch model that bench holds close with."""
    return ["vholdon hold_on 0 pwl(0 1 {0:.4e} 1 {1:.4e} 0)".format(PRESET_HOLD, PRESET_HOLD + 100e-12),
            ".model benchswitch sw vt=0.5 vh=0 ron=1 roff=1e14"]


def preset_hold(vctrl):
    """Bench switches that hold vctrl and the filter zero at the preset, and fire low, until PRESET_HOLD.

    At ff the DC operating point of the whole top fails with fire free: booster_fire's output
    sits mid-rail with the ring at its DC point and the fire stretch of booster_conv has no
    single solution there. ngspice then falls back on its transient operating point, which
    drops the .ic values and leaves slow nodes of the ring's feed unsettled. With fire held
    low the DC operating point converges.

    The output buffer's inputs ck0 and ck4 are held low and high as well. With the ring at its
    DC point they sit mid-rail, and the buffer's DC solution can then hold its gate nodes at
    tens of volts (doc/notes/outbuf-false-operating-point.md).
    """
    return [f"vhold hold_src 0 {vctrl:.6f}", *bench_hold(),
            "shold vctrl hold_src hold_on 0 benchswitch", "sholdzero xpll.xlpf.zero hold_src hold_on 0 benchswitch",
            "sholdfire xpll.fire 0 hold_on 0 benchswitch",
            "sholdck0 xpll.ck0 0 hold_on 0 benchswitch", "sholdck4 xpll.ck4 vdd hold_on 0 benchswitch"]


def top_circuit(header, netlist, corner, preset, title, pump, reference, bypass=False):
    """The analog top at the preset band and vctrl, with the source lines of the pump enable and the reference.

    With bypass set the detector drives the pump straight, at full current, as the logic's
    bypass mode does (bypass high, quarter low).
    """
    static = codes(SETUP[corner]["n"], preset["band"])
    if bypass:
        static |= {"bypass": 1, "quarter": 0}
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/cells/pll.spice"', ""]
    lines += ["* SUPPLY", "vsupply vdd 0 {vdd}", ""]
    lines += ["* PRESET FILTER VOLTAGE", f".ic v(vctrl)={preset['vctrl']:.6f} v(xpll.xlpf.zero)={preset['vctrl']:.6f}"]
    lines += preset_hold(preset["vctrl"]) + [""]
    lines += ["* STATIC CODES"] + static_sources(static)
    lines += ["", "* PUMP ENABLE", "vpreset preset_src 0 0", "rpreset preset_src preset 500", pump, "rpump pump_src pump_en 500"]
    lines += ["", "* REFERENCE, 100 ps edges through 200 ohm", reference, "rref ref_src ref 200", "cpadref ref 0 50f", ""]
    lines += ["* LOADS", "cload clk_out 0 50f", "cdutyc dutyc 0 5f", ""]
    lines.append(f"xpll {PORTS.replace('vss', '0', 1)} pll")
    return lines


def top_deck(header, netlist, corner, vdd, preset, t_pump, t_ref, t_stop, title, vectors, steps=None):
    """The analog top at the preset band and vctrl, pump enabled at t_pump and the reference starting at t_ref."""
    pump = f"vpump pump_src 0 pwl(0 0 {t_pump:.5e} 0 {t_pump + 100e-12:.5e} {{vdd}})"
    reference = f"vref ref_src 0 pulse(0 {{vdd}} {t_ref:.6e} 100p 100p 9.9n 20n)"
    lines = top_circuit(header, netlist, corner, preset, title, pump, reference)
    step = time_step(SETUP[corner]["n"], steps or RING_STEPS[corner])
    return "\n".join(lines + control(vectors, step, t_stop)) + "\n"


# RELEASE FROM THE TOP'S OWN FEEDBACK EDGES

START_TIMES = ("fb_first", "fb_second", "t_pump", "t_ref")


def release_control(vectors, step, vdd, offset, stop):
    """.control block that runs to the feedback edges, places the pump enable and the reference from them and runs on.

    ngspice arms a source's next breakpoint only once the last one has passed, so the pump and the
    reference are plain DC sources until they are altered: a pulse or PWL given in the deck would
    keep its far first corner and the new edges would get no time point.
    """
    half = f"{vdd / 2:.6g}"
    level = f"{vdd:.6g}"
    limit = f"{RELEASE_LIMIT:.4e}"

    def to_edge(condition, start="resume"):
        return ["delete all", f"stop when {condition}", f"stop when time gt {limit}", start,
                f"if time[length(time) - 1] gt {limit}",
                f'echo "Error: no feedback edge between {RELEASE_AFTER * 1e9:.0f} and {RELEASE_LIMIT * 1e9:.0f} ns"',
                "quit", "end"]

    def crossing(name):
        return ["let last = length(time) - 1",
                f"let {name} = time[last - 1] + ({half} - v(fb)[last - 1]) * (time[last] - time[last - 1])"
                " / (v(fb)[last] - v(fb)[last - 1])"]

    def wave(source, kind, name, values):
        return [f"let {name} = vector({len(values)})"] + [f"let {name}[{index}] = {value}" for index, value in enumerate(values)] \
            + [f"alter @{source}[{kind}] = {name}"]

    lines = ["", f".tran {step:.4e} {RELEASE_LIMIT + offset + stop:.5e} 0 {step:.4e}", ".save " + " ".join(vectors),
             ".control", OPERATING_POINT]

    # First feedback edge, pump enable
    lines += to_edge(f"time gt {RELEASE_AFTER:.4e} when v(fb) lt {half}", "run") + to_edge(f"v(fb) ge {half}")
    lines += crossing("fb_first") + [f"let t_pump = fb_first + {PUMP_DELAY:.4e}"]
    lines += wave("vpump", "pwl", "pump_wave", ["t_pump", "0", "t_pump + 100p", level])

    # Next feedback edge, reference and end
    # The pulse's 100 ps edge crosses half supply 50 ps after its start. The preset source, low
    # throughout, gets a PWL whose first corner puts a time point on the end.
    lines += to_edge(f"v(fb) lt {half}") + to_edge(f"v(fb) ge {half}") + crossing("fb_second")
    lines += [f"let t_ref = fb_second + {offset - 50e-12:.6e}"]
    lines += wave("vref", "pulse", "ref_wave", ["0", level, "t_ref", "100p", "100p", "9.9n", "20n"])
    lines += [f"let t_end = t_ref + {stop:.6e}"]
    lines += wave("vpreset", "pwl", "end_wave", ["t_end", "0", "t_end + 1n", "0"])

    # The end's breakpoint can land an ulp early, so the last stop allows 1 fs. ngspice turns a stop
    # on time into a breakpoint of its own, which it reads only from a number, so time goes second.
    lines += ["delete all", "let t_last = t_end - 1f", "stop when t_last le time", "resume"]
    lines += ["rusage all", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "wrdata @DATA@ " + " ".join(vectors), "print " + " ".join(START_TIMES) + " > @START@", ".endc", ".end"]
    return lines


def release_deck(header, netlist, corner, vdd, preset, offset, stop, title, vectors, steps=None, bypass=False):
    """The analog top released from its own feedback edges: the pump 3 ns after the first one after 20 ns,
    the reference offset after the next one, and the run ending stop after the reference starts."""
    lines = top_circuit(header, netlist, corner, preset, title, "vpump pump_src 0 0", "vref ref_src 0 0", bypass)
    step = time_step(SETUP[corner]["n"], steps or RING_STEPS[corner])
    return "\n".join(lines + release_control(vectors, step, vdd, offset, stop)) + "\n"


def read_start(path):
    """Feedback edges and source starts that a released deck printed, in seconds by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no start times at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise ValueError(f"{path}:{number}: unreadable start time {line.strip()!r}")
        if match[1] in found:
            raise ValueError(f"{path}:{number}: {match[1]} given twice")
        found[match[1]] = value
    missing = [name for name in START_TIMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in START_TIMES}


def check_start(start, waves, vdd, offset, stop):
    """The start times against the feedback edges of the run's own waveform, and the ring's frequency between them.

    The pump must rise PUMP_DELAY after the first feedback edge after RELEASE_AFTER, the reference
    must cross half supply offset after the next one, and the run must end stop after the reference
    starts, each to 1 ps.
    """
    t = waves["time"]
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE_AFTER]
    if len(fb) < 2 or fb[1] > RELEASE_LIMIT:
        raise SimulationError(f"the top gave {len(fb)} feedback edges after {RELEASE_AFTER * 1e9:.0f} ns, "
                              f"the second at {fb[1] * 1e9 if len(fb) > 1 else float('nan'):.2f} ns")
    expected = {"fb_first": fb[0], "fb_second": fb[1], "t_pump": fb[0] + PUMP_DELAY, "t_ref": fb[1] + offset - 50e-12}
    for name, value in expected.items():
        if abs(start[name] - value) > 1e-12:
            raise SimulationError(f"the deck placed {name} at {start[name] * 1e9:.4f} ns, its waveform says {value * 1e9:.4f} ns")
    if abs(t[-1] - (start["t_ref"] + stop)) > 1e-12:
        raise SimulationError(f"the run ends at {t[-1] * 1e9:.4f} ns, not {stop * 1e9:.1f} ns after the reference start")
    between = (t > fb[0]) & (t < fb[1])
    return measure.frequency(t[between], waves["v(xpll.ph0)"][between], vdd / 2, skip=1)


def released_run(folder, header, netlist, corner, vdd, preset, offset, stop, name, title, vectors=None, steps=None,
                 bypass=False):
    """Waves of a released deck, the reference start and the ring's frequency before the release."""
    vectors = vectors or TOP_VECTORS
    waves = run(folder, release_deck(header, netlist, corner, vdd, preset, offset, stop, title, vectors, steps, bypass), name)
    start = read_start(Path(folder) / f"{name}.start")
    frequency = check_start(start, waves, vdd, offset, stop)
    return waves, start["t_ref"], frequency


# FILTER CAPACITORS

FILTER_PROBE = 1e6


def filter_capacitor_deck(header, netlist):
    """The lpf cell alone, both capacitor nodes driven by one AC source each at mid supply, preset off."""
    lines = ["oshspur filter capacitors", f'.include "{header}"', f'.include "{netlist}"', "",
             "vsupply vdd 0 {vdd}", "vpre vpre 0 {vdd/2}", "vlo vlo 0 {vdd/4}", "vhi vhi 0 {3*vdd/4}",
             "vpreset preset 0 0", "vsel0 preset_sel0 0 0", "vsel1 preset_sel1 0 0",
             "xlpf vdd 0 vctrl vpre vlo vhi preset preset_sel0 preset_sel1 lpf", "",
             "* Both nodes swing together, so no AC current flows through R1.",
             "vzero xlpf.zero 0 dc {vdd/2} ac 1", "vvctrl vctrl 0 dc {vdd/2} ac 1", "",
             ".control", f"ac lin 1 {FILTER_PROBE:g} {FILTER_PROBE:g}",
             f"let c_zero = -imag(i(vzero)) / (2 * pi * {FILTER_PROBE:g})",
             f"let c_vctrl = -imag(i(vvctrl)) / (2 * pi * {FILTER_PROBE:g})",
             'echo "c_zero c_vctrl" > @DATA@', 'echo "$&c_zero $&c_vctrl" >> @DATA@', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_capacitors(folder, header, netlist, name="filter_caps"):
    """Capacitance (F) of the filter cell on its inner node (C1 side) and on vctrl (C2 side), from the netlist at the corner."""
    sim.run(folder, name, filter_capacitor_deck(header, netlist).replace("@DATA@", f"{name}.txt"))
    table = measure.read_table(folder / f"{name}.txt", ["c_zero", "c_vctrl"])
    c_zero, c_vctrl = float(table["c_zero"][0]), float(table["c_vctrl"][0])
    if not (c_zero > 0 and c_vctrl > 0):
        raise SimulationError(f"the filter cell reads {c_zero:.4g} and {c_vctrl:.4g} F on its capacitor nodes")
    return c_zero, c_vctrl


def loop_figures(waves, t_ref, vdd):
    """Lock figures of a loop run, with the band-bias ripple and the power over its last cycles."""
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_ref - 1e-9]
    errors = measure.phase_errors(ref_edges, fb_edges)
    window = (t[-1] - LAST_CYCLES * REF_PERIOD, t[-1])
    tail = t >= window[0]
    figures = {
        "first_error_ps": errors[0] * 1e12,
        "peak_error_ns": np.max(np.abs(errors)) * 1e9,
        "lock_error_ps": measure.lock_error(ref_edges, fb_edges, LAST_CYCLES) * 1e12,
        "vctrl_end": np.mean(waves["v(vctrl)"][tail]),
        "band_ripple_uv": spectrum.tone_pp(t, waves["v(xpll.ibvco)"], 1 / REF_PERIOD, *window) * 1e6,
        "loop_power_mw": measure.mean_power(t, waves["i(vsupply)"], vdd, *window) * 1e3,
    }
    return figures, errors, ref_edges


def cycle_figures(waves, t_ref, vdd, n, capacitors, cycles=CYCLES):
    """Counts of firings and VCO periods in every cycle, and the sign of the filter charge against the phase error."""
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_ref - 1e-9]
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    firings, periods = measure.cycle_counts(t, waves["v(xpll.fire)"], waves["v(xpll.ph0)"], ref_edges, fb_edges,
                                            vdd / 2, cycles)
    errors = measure.phase_errors(ref_edges[:cycles], fb_edges)
    charge = measure.filter_charge(t, waves["v(vctrl)"], waves["v(xpll.xlpf.zero)"], ref_edges[0] - 1e-9,
                                   ref_edges[cycles] - 1e-9, *capacitors)
    mean_error = float(np.mean(errors))
    return {
        "fire_count_min": min(firings),
        "fire_count_max": max(firings),
        "period_count_min": min(periods),
        "period_count_max": max(periods),
        "periods_ok": int(all(count == n for count in periods)),
        "cycles_mean_error_ps": mean_error * 1e12,
        "filter_charge_fc": charge * 1e15,
        "charge_sign_ok": measure.same_sign(charge, mean_error),
    }


# The in-lock bench reads its tt figures from this same run, so both benches write the same vectors
TOP_VECTORS = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.ph0)", "v(xpll.fire)", "v(vctrl)", "v(xpll.xlpf.zero)",
               "v(xpll.ibvco)", "i(vsupply)"]


def whole_loop(folder, header, netlist, corner, vdd, preset, offset, stop, name, steps=None):
    """The whole transistor top, released with the reference offset after a feedback edge."""
    return released_run(folder, header, netlist, corner, vdd, preset, offset, stop, name, f"oshspur loop {name} {corner}",
                        steps=steps)


# SETTLING RUN WITH THE FITTED RING

BEHAVIOURAL = ("xvco", "xdiv", "xfire", "xout")
SETTLING_PORTS = "vdd vss ref en pump_en preset preset_sel0 preset_sel1 bypass quarter gain0 gain1 gain2 gain3 vctrl fb"


def settling_top(ring="ring_model"):
    """cells/pll.spice with the ring, divider, firing taps and output buffer taken out and the fitted ring put in.

    Wire loads on nets that no block drives any more are dropped with them.
    """
    body, nets = [], {"vctrl", "ibvco", "fb", "fire", "vdd", "vss"}
    for line in joined_lines((ROOT / "cells/pll.spice").read_text()):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith((".subckt", ".ends")):
            continue
        if words[0].lower() in BEHAVIOURAL:
            continue
        if words[0].lower().startswith("x"):
            nets |= set(words[1:-1])
        body.append(line)
    kept = [line for line in body if not line.split()[0].lower().startswith("c") or line.split()[1] in nets]
    missing = set(SETTLING_PORTS.split()) - nets - {"ref", "en", "pump_en", "preset", "bypass", "quarter"}
    if missing:
        raise SimulationError(f"cells/pll.spice no longer connects {sorted(missing)}")
    return "\n".join([f".subckt pll_settling {SETTLING_PORTS}"] + kept
                     + [f"xring vdd vss vctrl ibvco fb fire {ring}", ".ends pll_settling"]) + "\n"


def model_vctrl(fit, band, target):
    """vctrl at which the fitted ring runs at the target, by bisection over the window."""
    from model import fit as blocks
    low, high = 0.2, fit["vdd"] - 0.2
    if not (blocks.frequency(fit, band, low) - target) * (blocks.frequency(fit, band, high) - target) < 0:
        raise SimulationError(f"the fitted band {band} does not reach {target / 1e6:.0f} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if (blocks.frequency(fit, band, middle) - target) * (blocks.frequency(fit, band, low) - target) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def settling_deck(header, netlist, corner, vdd, fit, band, vctrl, t_fb, stop, title):
    from model import behaviour
    n = SETUP[corner]["n"]
    static = {name: level for name, level in codes(n, band).items()
              if name.startswith(("gain", "preset_sel")) or name in ("bypass", "quarter", "en")}
    t_pump, t_ref = t_fb - REF_PERIOD + 3e-9, t_fb + PHASE_STEP - 50e-12
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += [behaviour.ring_subcircuit(fit, n, band), settling_top()]
    lines += ["* SUPPLY", "vsupply vdd 0 {vdd}", ""]
    lines += ["* PRESET", f".ic v(vctrl)={vctrl:.6f} v(xpll.xlpf.zero)={vctrl:.6f}",
              behaviour.ring_initial("xpll.xring.", fit, n, band, vctrl, t_fb), ""]
    lines += ["* STATIC CODES"] + static_sources(static)
    lines += ["", "* PUMP ENABLE", "vpreset preset_src 0 0", "rpreset preset_src preset 500"]
    lines.append(f"vpump pump_src 0 pwl(0 0 {t_pump:.5e} 0 {t_pump + 100e-12:.5e} {{vdd}})")
    lines.append("rpump pump_src pump_en 500")
    lines += ["", "* REFERENCE, 100 ps edges through 200 ohm"]
    lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {t_ref:.6e} 100p 100p 9.9n 20n)")
    lines += ["rref ref_src ref 200", "cpadref ref 0 50f", ""]
    lines.append(f"xpll {SETTLING_PORTS.replace('vss', '0', 1)} pll_settling")
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xpll.ibvco)", "i(vsupply)"]
    tail = control(vectors, time_step(n), t_ref + stop)
    tail[tail.index("run"):tail.index("run")] = behaviour.osdi_control()
    return "\n".join(lines + tail) + "\n", t_ref


# Both transistor decks raise pump_en 3 ns after the fb edge before the stepped one.
PUMP_LEAD = REF_PERIOD - PUMP_DELAY


def model_step(errors):
    """The transistor run's own first phase error, as a step for the model (s, positive for a late reference).

    The ref node follows its source through 200 ohm and the pad about 10 ps late, so the first
    error misses PHASE_STEP by that much, which the model would otherwise carry through every cycle.
    """
    if len(errors) == 0:
        raise ValueError("the transistor run has no phase error to start the model from")
    step = -float(errors[0])
    if not 0.8 * PHASE_STEP < step < 1.2 * PHASE_STEP:
        raise ValueError(f"the transistor run starts {step * 1e12:.0f} ps off lock, not near the {PHASE_STEP * 1e12:.0f} ps step")
    return step


def step_error(transistor, model):
    """Largest difference of the fitted loop gains in percent: model against transistors, and each against the linear loop."""
    return max(loopgain.gain_differences(transistor, model).values())


def compare_model(behaviour, fit, n, band, ref_edges, errors, folder):
    """The model's response to the transistor run's own step, written beside the run, and the loop gain fitted to each run."""
    step = model_step(errors)
    span = ref_edges[-1] - ref_edges[0] + REF_PERIOD
    vctrl = model_vctrl(fit, band, n / REF_PERIOD)
    model_ref, model_errors = behaviour.step_response(fit, n, band, vctrl, step, span, folder / "model_step", pump_lead=PUMP_LEAD)
    np.savetxt(folder / "model_phase_error.txt", np.column_stack([model_ref, model_errors]), header="ref_edge_s phase_error_s")
    print(f"model_step_ps = {step * 1e12:.1f}")

    # LOOP GAIN FITTED TO EACH RUN
    loop = linear.step_loop(fit, n, band, vctrl)
    fitted = {"transistor": loopgain.fit_gain(loop, ref_edges, errors, PHASE_STEP),
              "model": loopgain.fit_gain(loop, model_ref, model_errors, PHASE_STEP)}
    print(f"linear_icp_ua = {loop['icp'] * 1e6:.2f}")
    print(f"linear_kvco_mhz_per_v = {loop['kvco'] / 1e6:.1f}")
    for name, result in fitted.items():
        print(f"gain_{name} = {result['gain']:.4f}")
        print(f"settled_{name}_ps = {result['settled_s'] * 1e12:.1f}")
        print(f"fit_residual_{name}_ps = {result['residual_s'] * 1e12:.1f}")
    gains = fitted["transistor"]["gain"], fitted["model"]["gain"]
    for name, value in loopgain.gain_differences(*gains).items():
        print(f"gain_{name}_pct = {value:.2f}")
    print(f"step_error_pct = {step_error(*gains):.2f}")


def compare_stored(corner, run, band, folder):
    """The step comparison alone, against the transistor phase errors and the cells that a finished run left in its folder."""
    run, folder = run.resolve(), folder.resolve()
    try:
        if corner not in SETUP or band is None or not 0 <= band < 16:
            raise ValueError("a stored comparison needs a known corner and the run's band")
        stored = np.loadtxt(run / "phase_error.txt", ndmin=2)
        if stored.shape[1] != 2:
            raise ValueError(f"{run / 'phase_error.txt'} does not hold two columns")
        n = SETUP[corner]["n"]
        fit = blocks.fit_blocks(corner, run / "header.spice", run / "cells.spice", folder / "fit", n=n)
        compare_model(behaviour, fit, n, band, stored[:, 0], stored[:, 1], folder)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu_minutes = {cpu_minutes():.1f}")
        sys.exit(str(error))
    print(f"cpu_minutes = {cpu_minutes():.1f}")


def print_figures(figures, digits=5):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def model_api():
    """The model's block fit and behavioural loop."""
    return blocks, behaviour


def fitted_band(fit, target):
    """Band whose fitted mid-window frequency is nearest the target, as the ring preset picks it."""
    middle = np.asarray(fit["f_mid_hz"], float)
    return int(np.argmin(np.abs(np.log(target / middle))))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stop", type=float, help="seconds of loop run after the first reference edge")
    parser.add_argument("--full", action="store_true", help="whole transistor loop at any corner, 2 us")
    parser.add_argument("--no-model", action="store_true", help="skip the step comparison with the model (tt, hand runs)")
    parser.add_argument("--netlist", help="cells to simulate in place of cells/*.spice, outside sign-off")
    parser.add_argument("--cell", action="append", default=[], metavar="CELL=FILE",
                        help="netlist of one cell in place of cells/CELL.spice, outside sign-off (repeatable)")
    parser.add_argument("--out", help="run folder outside sign-off")
    parser.add_argument("--compare", help="finished run folder: compare the model with its phase_error.txt, run nothing else")
    parser.add_argument("--band", type=int, help="band of that run, with --compare")
    args = parser.parse_args()
    corner = args.corner
    if args.compare:
        compare_stored(corner, Path(args.compare), args.band, Path(args.out or Path(args.compare) / "compare"))
        return
    if corner not in SETUP:
        sys.exit(f"no loop setup for corner {corner}")
    n = SETUP[corner]["n"]
    target = n / REF_PERIOD
    whole = corner == "tt" or args.full
    if "SIGNOFF_NETLIST" in os.environ:
        if args.netlist or args.cell:
            sys.exit("under signoff the cells come from its netlist, so --netlist and --cell are refused")
    else:
        try:
            sources = cell_sources(args.netlist, args.cell)
        except ValueError as error:
            sys.exit(str(error))
        for cell, path in sources.items():
            print(f"* cell {cell} from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    folder, header, netlist, vdd = prepare(corner, args.out, args.netlist, "loop_full" if args.full else "loop", args.cell)
    api = None if args.no_model else model_api()

    try:
        print(f"n = {n}")

        # WHOLE TRANSISTOR LOOP FROM THE RING-ONLY PRESET
        if whole:
            preset = ring_preset(folder, header, netlist, corner, vdd, log=lambda text: print(f"* {text}"))
            band = preset["band"]
            print(f"band = {band}")
            print(f"preset_vctrl = {preset['vctrl']:.4f}")
            print(f"preset_mhz = {preset['frequency'] / 1e6:.3f}")
            print(f"kvco_mhz_per_v = {preset['kvco'] / 1e6:.1f}")
            stop = args.stop or (2e-6 if args.full else LOOP_RUN[corner])
            waves, t_ref, top_frequency = whole_loop(folder, header, netlist, corner, vdd, preset, PHASE_STEP, stop, "loop")
            figures, errors, ref_edges = loop_figures(waves, t_ref, vdd)
            # For information. The rows read the counts and the charge sign from the in-lock bench.
            figures |= cycle_figures(waves, t_ref, vdd, n, filter_capacitors(folder, header, netlist))
            np.savetxt(folder / "phase_error.txt", np.column_stack([ref_edges[:len(errors)], errors]), header="ref_edge_s phase_error_s")
            print("run_whole_loop = 1")
            print(f"top_preset_error_pct = {(top_frequency * REF_PERIOD / n - 1) * 100:.3f}")
            print_figures(figures)

        # SETTLING RUN, FITTED RING, DIVIDER AND TAPS
        else:
            if api is None:
                raise SimulationError("the settling run needs the model, which --no-model leaves out")
            blocks, behaviour = api
            fit = blocks.fit_blocks(corner, header, netlist, folder / "fit", vdd, n)
            band = fitted_band(fit, target)
            vctrl = model_vctrl(fit, band, target)
            deck, t_ref = settling_deck(header, netlist, corner, vdd, fit, band, vctrl, 25e-9,
                                        args.stop or LOOP_RUN[corner], f"oshspur loop settling {corner}")
            waves = run(folder, deck, "settling")
            figures, errors, ref_edges = loop_figures(waves, t_ref, vdd)
            np.savetxt(folder / "phase_error.txt", np.column_stack([ref_edges[:len(errors)], errors]), header="ref_edge_s phase_error_s")
            print("run_settling = 1")
            print(f"band = {band}")
            print(f"model_vctrl = {vctrl:.4f}")
            print(f"model_kvco_mhz_per_v = {blocks.kvco(fit, band, vctrl) / 1e6:.1f}")
            print_figures({name: figures[name] for name in ("first_error_ps", "peak_error_ns", "lock_error_ps", "vctrl_end")})

        # STEP COMPARISON WITH THE MODEL
        if api is not None:
            blocks, behaviour = api
            if whole:
                fit = blocks.fit_blocks(corner, header, netlist, folder / "fit", vdd, n)
            compare_model(behaviour, fit, n, band, ref_edges[:len(errors)], errors, folder)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu_minutes = {cpu_minutes():.1f}")
        sys.exit(str(error))
    for line in sim.stored_lines():
        print(line)
    print(f"cpu_minutes = {cpu_minutes():.1f}")


if __name__ == "__main__":
    main()
