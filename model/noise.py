#!/usr/bin/env python3
"""Random-jitter estimate of the loop from the ring's impulse sensitivity and simulated device noise."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from oshspur import measure, sim  # noqa: E402
from oshspur.top import CELLS, gain_levels  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSETS = (10e3, 25e6)  # integration band, Hz
GRID = np.logspace(3, 8, 101)  # offsets for curves and plots, Hz
SOURCES = ("ring", "ring_bias", "pump", "filter", "booster", "reference")
LABELS = {"ring": "ring stages", "ring_bias": "ring current feed", "pump": "pump", "filter": "filter R1",
          "booster": "booster kT/C", "reference": "reference (assumed)"}

# N of the transistor benches at each corner, and the band that the search starts from
SETUP = {"tt": {"n": 14, "band": 6}, "ss": {"n": 15, "band": 12}, "ff": {"n": 13, "band": 3}}

# ASSUMED INPUTS
REFERENCE_FLOOR_DBC = -150.0  # 50 MHz crystal reference, white floor
REFERENCE_FLICKER_DBC = -130.0  # at 1 kHz, falling 10 dB a decade
FIRINGS = 4
BASE_UNITS = 7  # always-on DAC units of the ring, whose current goes as BASE_UNITS + band
PUMP_WIDTH_S = 0.2e-9  # each firing in lock lasts about the detector's reset delay
SAMPLE_CAPACITANCE = 100e-15  # booster_conv Cs
HOLD_CAPACITANCE = 100e-15  # booster_conv Ch
CONVERTER_CURRENT = 40e-6  # booster_conv charging source

# RING SENSITIVITY RUN
# Each kick group: node of the ring, kicks, charge per kick, cycles between kicks, cycles left to settle.
# The supply rail of the ring recovers through the band current alone, so its kicks get longer gaps.
KICKS = (("outp", 20, 0.2e-15, 4, 2), ("outn", 6, 0.2e-15, 4, 2), ("ring", 4, 0.5e-15, 6, 4))
KICK_WIDTH_S = 20e-12
STEPS_PER_CYCLE = 200
SETTLE_S = 20e-9
SEARCH_STOP_S = 30e-9
SEARCH_ATTEMPTS = 8
WINDOW_MARGIN = 0.35  # the pump's output window is 0.35 V to vdd - 0.35 V
KVCO_PER_V = 0.25  # starting slope of the search, Kvco/f
SEARCH_TOLERANCE = 2e-3
BIAS_PHASES = 32
NOISE_SWEEP = "dec 5 100 1e10 1"  # a summary at every point is what makes ngspice keep each device's contribution

VCO_PORTS = ("vdd", "vss", "vctrl", "band0", "band1", "band2", "band3", "ibvco", "ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6",
             "ph7", "ck0", "ck4")
LOADS = {"ph0": 20e-15, "ph2": 12e-15, "ph4": 12e-15, "ph6": 12e-15, "ph1": 12e-15, "ph3": 12e-15, "ph5": 12e-15,
         "ph7": 12e-15, "ck0": 20e-15, "ck4": 20e-15}


# INPUT CHECKS

def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _array(name, values, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != ndim or array.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-dimensional array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def loop_values(loop):
    """The loop's parameters as floats, every one present, positive and finite."""
    names = ("icp", "kvco_hz_per_v", "n", "r1", "c1", "c2", "latency_s", "f_ref", "f_vco")
    if not isinstance(loop, dict):
        raise ValueError(f"loop must be a dict, got {type(loop).__name__}")
    missing = [name for name in names if name not in loop]
    if missing:
        raise ValueError(f"loop lacks {missing}")
    values = {name: _positive(name, loop[name]) for name in names if name != "latency_s"}
    latency = float(loop["latency_s"])
    if not np.isfinite(latency) or latency < 0:
        raise ValueError(f"latency_s must be zero or positive, got {loop['latency_s']!r}")
    values["latency_s"] = latency
    if abs(values["f_vco"] / (values["n"] * values["f_ref"]) - 1) > 0.01:
        raise ValueError(f"f_vco {values['f_vco']:.4g} is not n x f_ref ({values['n']:g} x {values['f_ref']:.4g})")
    return values


def nominal_loop(corner):
    n = SETUP[corner]["n"]
    f_vco = n * 50e6
    return {"icp": 24e-6, "kvco_hz_per_v": 0.25 * f_vco, "n": n, "r1": 26e3, "c1": 30e-12, "c2": 1.25e-12,
            "latency_s": 15e-9, "f_ref": 50e6, "f_vco": f_vco}


# LOOP TRANSFER FUNCTIONS

def filter_impedance(frequency, loop):
    """Impedance of R1 in series with C1, in parallel with C2, as the pump sees it."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2 = loop["r1"], loop["c1"], loop["c2"]
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(frequency, loop):
    """Open-loop gain from reference phase to divided feedback phase, booster latency included."""
    loop = loop_values(loop)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector = loop["icp"] / (2 * np.pi)
    oscillator = 2 * np.pi * loop["kvco_hz_per_v"] / s
    return detector * filter_impedance(frequency, loop) * oscillator / loop["n"] * np.exp(-s * loop["latency_s"])


def transfers(frequency, loop):
    """Squared magnitude from each source to the output phase (rad^2 per unit^2 of the source)."""
    loop = loop_values(loop)
    frequency = _array("frequency", frequency)
    gain = open_loop(frequency, loop)
    error = 1 / (1 + gain)
    tracking = gain * error
    s = 2j * np.pi * frequency
    z1 = loop["r1"] + 1 / (s * loop["c1"])
    z2 = 1 / (s * loop["c2"])
    divider = z2 / (z1 + z2)
    return {
        "ring": np.abs(error) ** 2,
        "reference": np.abs(loop["n"] * tracking) ** 2,
        "pump": np.abs(2 * np.pi * loop["n"] / loop["icp"] * tracking) ** 2,
        "filter": np.abs(2 * np.pi * loop["kvco_hz_per_v"] / s * divider * error) ** 2,
        "booster": np.abs(2 * np.pi * loop["f_vco"] * tracking) ** 2,
    }


def loop_figures(loop):
    """Crossover, phase margin, closed-loop -3 dB bandwidth, and the filter's zero and pole."""
    loop = loop_values(loop)
    frequency = np.logspace(3, 9, 6001)
    gain = open_loop(frequency, loop)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    k = below[0]
    levels = np.log(magnitude[[k, k - 1]])
    crossover = np.exp(np.interp(0.0, levels, np.log(frequency[[k, k - 1]])))
    margin = 180 + np.degrees(np.angle(open_loop(crossover, loop)))
    closed = np.abs(gain / (1 + gain))
    outside = np.nonzero((closed < 2 ** -0.5) & (frequency > crossover / 10))[0]
    bandwidth = frequency[outside[0]] if outside.size else float("nan")
    r1, c1, c2 = loop["r1"], loop["c1"], loop["c2"]
    return {"crossover_hz": float(crossover), "margin_deg": float((margin + 180) % 360 - 180), "bandwidth_hz": float(bandwidth),
            "zero_hz": 1 / (2 * np.pi * r1 * c1), "pole_hz": (c1 + c2) / (2 * np.pi * r1 * c1 * c2)}


# SPECTRA AND JITTER

def integrate(frequency, density, start=OFFSETS[0], stop=OFFSETS[1]):
    """Integral of a one-sided density over start..stop, each segment taken as a power law."""
    frequency = _array("frequency", frequency)
    density = _array("density", density)
    if frequency.shape != density.shape:
        raise ValueError(f"frequency and density differ in length ({frequency.size}, {density.size})")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("density must be positive everywhere")
    start, stop = _positive("start", start), _positive("stop", stop)
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise ValueError(f"band {start:.3g} to {stop:.3g} Hz is not inside the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    logf, logd = np.log(frequency), np.log(density)
    edges = np.concatenate([[start], frequency[(frequency > start) & (frequency < stop)], [stop]])
    values = np.exp(np.interp(np.log(edges), logf, logd))
    total = 0.0
    for f1, f2, d1, d2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        slope = np.log(d2 / d1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += d1 * f1 * np.log(f2 / f1)
        else:
            total += d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def jitter(frequency, phase_density, f_vco, start=OFFSETS[0], stop=OFFSETS[1]):
    """Rms jitter in seconds from a one-sided phase density S_phi in rad^2/Hz."""
    return float(np.sqrt(integrate(frequency, phase_density, start, stop)) / (2 * np.pi * _positive("f_vco", f_vco)))


def dbc(phase_density):
    """Single-sideband phase noise L(f) in dBc/Hz from S_phi."""
    return 10 * np.log10(_array("phase_density", phase_density) / 2)


def reference_density(frequency):
    """Assumed S_phi of the 50 MHz reference."""
    frequency = _array("frequency", frequency)
    ssb = 10 ** (REFERENCE_FLOOR_DBC / 10) + 10 ** (REFERENCE_FLICKER_DBC / 10) * 1e3 / frequency
    return 2 * ssb


# IMPULSE SENSITIVITY

def impulse_sensitivity(edges, kicks, charges, settle_cycles):
    """Phase of each kick in the cycle (0..1 after an edge) and the phase shift per charge in rad/C.

    The edge times are fitted as a + i T plus a step at each kick, leaving out the edges that fall
    less than settle_cycles periods after a kick.
    """
    edges = _array("edges", edges)
    kicks = _array("kicks", kicks)
    charges = _array("charges", charges)
    settle = np.broadcast_to(np.asarray(settle_cycles, dtype=float), kicks.shape)
    if charges.shape != kicks.shape:
        raise ValueError("one charge is needed for every kick")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must increase")
    if np.any(charges == 0):
        raise ValueError("a kick of zero charge carries no sensitivity")
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-2]:
        raise ValueError("every kick needs edges before and after it")

    period = np.median(np.diff(edges))
    used = np.ones(edges.size, dtype=bool)
    for kick, cycles in zip(kicks, settle):
        used &= ~((edges > kick) & (edges < kick + cycles * period))
    steps = (edges[:, None] > kicks[None, :]).astype(float)
    segment = steps[used].sum(axis=1)
    for k in range(kicks.size):
        if not np.any(segment == k + 1):
            raise ValueError(f"kick {k} at {kicks[k]:.4e} s has no settled edge before the next kick")
    design = np.column_stack([np.ones(edges.size), np.arange(edges.size), steps])[used]
    solution, *_ = np.linalg.lstsq(design, edges[used], rcond=None)
    period = solution[1]
    shifts = solution[2:]
    residual = float(np.sqrt(np.mean((design @ solution - edges[used]) ** 2)))

    before = np.searchsorted(edges, kicks) - 1
    phases = (kicks - edges[before]) / period
    sensitivity = -2 * np.pi * shifts / period / charges
    return {"phases": phases, "sensitivity": sensitivity, "period": float(period), "residual_s": residual}


def periodic(phases, values, at):
    """Values of a function of phase (period 1) at the given phases, linear between samples."""
    phases = np.mod(_array("phases", phases), 1.0)
    values = _array("values", values)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(at, 1.0), wrapped, extended)


def ring_density(frequency, sensitivity, white, flicker):
    """White and flicker parts of the ring's S_phi from cyclostationary device noise.

    sensitivity[d, x] is the phase shift per charge (rad/C) that device d's channel current sees at
    phase x, white[d, x] its white current density (A^2/Hz) and flicker[d, x, f] its flicker density
    at each offset. White noise folds from every harmonic of the ISF, flicker only through its mean.
    """
    frequency = _array("frequency", frequency)
    sensitivity = _array("sensitivity", sensitivity, 2)
    white = _array("white", white, 2)
    flicker = _array("flicker", flicker, 3)
    if white.shape != sensitivity.shape or flicker.shape != sensitivity.shape + frequency.shape:
        raise ValueError("sensitivity, white and flicker shapes do not agree")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    omega = 2 * np.pi * frequency
    white_part = np.sum(np.mean(sensitivity ** 2 * white, axis=1)) / omega ** 2
    mean = np.mean(sensitivity[:, :, None] * np.sqrt(flicker), axis=1)
    flicker_part = np.sum(mean ** 2, axis=0) / omega ** 2
    return white_part, flicker_part


# NETLIST HANDLING

def _logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt(text, name):
    """Logical lines of one subcircuit, .subckt to .ends."""
    lines = _logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return lines[start:stop + 1]
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"subcircuit {name} not found in the netlist")


def _instance(line):
    words = line.split("$")[0].split()
    params = [word for word in words[1:] if "=" in word]
    nodes = [word for word in words[1:] if "=" not in word]
    return words[0], nodes[:-1], nodes[-1], params


def ring_stage(netlist):
    """First stage of the ring: its nodes by stage port, and the stage's transistors."""
    vco = subckt(netlist, "vco")
    stages = [_instance(line) for line in vco[1:-1] if line.split()[:1] and line.split()[0][0] in "xX"]
    stages = [item for item in stages if item[2].lower() == "vco_stage"]
    if not stages:
        raise ValueError("the vco subcircuit has no vco_stage instance")
    stage = subckt(netlist, "vco_stage")
    ports = stage[0].split()[2:]
    if len(ports) != len(stages[0][1]):
        raise ValueError("vco_stage instance and definition differ in port count")
    nodes = dict(zip(ports, stages[0][1]))
    devices = []
    for line in stage[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        name, terminals, model, params = _instance(line)
        if "fet" not in model or len(terminals) != 4:
            continue
        devices.append({"name": name, "terminals": terminals, "model": model, "params": params})
    if not devices:
        raise ValueError("vco_stage holds no transistor")
    return nodes, devices


def probed_vco(netlist):
    """The vco subcircuit renamed noise_vco, with the first stage's nodes added to its ports."""
    nodes, _ = ring_stage(netlist)
    lines = subckt(netlist, "vco")
    inner = [nodes[port] for port in ("ring", "inp", "inn", "outp", "outn")]
    header = lines[0].split()
    ports = header[2:]
    extra = [node for node in inner if node not in ports]
    return "\n".join([" ".join([".subckt", "noise_vco"] + ports + extra)] + lines[1:-1] + [".ends noise_vco"]) + "\n", ports, nodes


def instance(netlist, cell, name, connections):
    """Instance line of a cell with its nodes in the order of the cell's own ports."""
    ports = subckt(netlist, cell)[0].split()[2:]
    missing = [port for port in ports if port not in connections]
    if missing:
        raise ValueError(f"no connection for port(s) {missing} of {cell}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def _header_values(header):
    vdd = re.search(r"(?mi)^\s*\.param\s+vdd\s*=\s*\{?([0-9.eE+-]+)", header)
    temp = re.search(r"(?mi)^\s*\.temp\s+([0-9.eE+-]+)", header)
    if not vdd or not temp:
        raise ValueError("the header must set .param vdd and .temp")
    return float(vdd[1]), float(temp[1])


def _without_klu(header):
    """The header with KLU taken out of its options, because KLU breaks .noise."""
    return re.sub(r"(?mi)^(\s*\.options?\b.*)$", lambda match: re.sub(r"(?i)\s+klu\b", "", match[1]), header)


# SIMULATION

SINGULAR = re.compile(sim.FAILED.pattern + "|singular matrix", re.M)


def _run(folder, name, text, sparse=False):
    log = sim.run(folder, name, text, SINGULAR)
    if sparse and "Using SPARSE" not in log:
        raise RuntimeError(f"{name} did not run on the sparse solver; see {folder / (name + '.log')}")
    return log


def read_raw(path):
    """Real vectors of an ASCII ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file not found: {path}")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = " ".join(lines[values:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ASCII raw file ({error})") from None
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    data = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {name: data[:, k] for k, name in enumerate(names)}


def _supplies(vdd, band):
    lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0", "ven en_src 0 {vdd}", "ren en_src en 500"]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_src 0 {'{vdd}' if (band >> bit) & 1 else '0'}", f"rband{bit} band{bit}_src band{bit} 1k"]
    return lines


def _bias(netlist):
    # The pump and converter inputs on the bias outputs are stood in for by sources at typical gate voltages.
    nodes = {port: port for port in ("vdd", "vss", "en", "ibn0", "ibn1", "ibp0", "ibvco", "vpre", "vlo", "vhi")}
    return [instance(netlist, "bias", "xbias", nodes), "vloadn0 ibn0 0 0.65", "vloadn1 ibn1 0 0.65", "vloadp0 ibp0 0 1.1"]


def _oscillator(netlist, stage, rail=None):
    nodes = {port: port for port in VCO_PORTS}
    nodes |= {stage[port]: stage[port] for port in ("ring", "inp", "inn", "outp", "outn")}
    if rail:
        nodes[stage["ring"]] = rail
    return [instance(netlist, "noise_vco", "xvco", nodes)] + [f"cload_{name} {name} vss {value:.3g}" for name, value in LOADS.items()]


def ring_deck(title, header, cells, vdd, band, vctrl, stop, step, kicks=(), stage=None, save=()):
    """Ring with its bias cell, vctrl held behind R1 and C2, a start kick, and optional charge kicks."""
    netlist = Path(cells).read_text()
    lines = [title, f'.include "{header}"', f'.include "{cells}"', ""]
    lines += ["* SUPPLIES AND CODES"] + _supplies(vdd, band) + [""]
    lines += ["* BIAS"] + _bias(netlist) + [""]
    lines += ["* CONTROL VOLTAGE", f"vctrl_src vctrl_src 0 {vctrl:.6f}", "rfilter vctrl_src vctrl 26k", "cfilter vctrl vss 1.25p", ""]
    lines += ["* OSCILLATOR"] + _oscillator(netlist, stage)

    # The ring starts from its metastable operating point, so a first kick sets it going.
    points = {stage["outp"]: [(0.1e-9, 50e-6)]}
    for node, when, charge in kicks:
        points.setdefault(stage[node], []).append((when, 2 * charge / KICK_WIDTH_S))
    lines += ["", "* KICKS"]
    for k, (node, pulses) in enumerate(points.items()):
        pwl = ["0 0"]
        for when, peak in sorted(pulses):
            pwl.append(f"{when:.6e} 0 {when + KICK_WIDTH_S / 2:.6e} {peak:.6e} {when + KICK_WIDTH_S:.6e} 0")
        lines.append(f"ikick{k} 0 {node} pwl({' '.join(pwl)})")

    vectors = ["v(ph0)"] + [f"v({name})" for name in save]
    lines += ["", f".tran {step:.4e} {stop:.6e} 0 {step:.4e}", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"wrdata noise_ring.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ring_frequency(waves, vdd, after):
    keep = waves["time"] > after
    edges = measure.crossings(waves["time"][keep], waves["v(ph0)"][keep], vdd / 2, "rise")
    if edges.size < 6:
        raise RuntimeError(f"the ring gave {edges.size} edges after {after * 1e9:.0f} ns")
    half = edges.size // 2
    first = (half - 1) / (edges[half - 1] - edges[0])
    second = (edges.size - half - 1) / (edges[-1] - edges[half])
    if abs(first / second - 1) > 2e-3:
        raise RuntimeError(f"the ring has not settled: {first / 1e6:.2f} then {second / 1e6:.2f} MHz")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _ring_run(folder, header, cells, vdd, band, vctrl, target, stage, name):
    text = ring_deck(f"oshspur {name.replace('_', ' ')}", header, cells, vdd, band, vctrl, SEARCH_STOP_S, 1 / (50 * target), stage=stage)
    _run(folder, name, text)
    return _ring_frequency(measure.read_wrdata(folder / "noise_ring.txt"), vdd, SETTLE_S / 2)


def search_vctrl(folder, header, cells, vdd, band, target, stage):
    """Band and vctrl inside the pump's window that put the ring on target.

    The first run at mid-window moves the band in proportion to the ring current, which is
    BASE_UNITS + band units. A secant search on vctrl follows, and a band is stepped whenever vctrl would leave the window.
    """
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    tried = []
    vctrl = vdd / 2
    frequency = _ring_run(folder, header, cells, vdd, band, vctrl, target, stage, "noise_search1")
    tried.append((band, vctrl, frequency))
    guess = int(np.clip(round((BASE_UNITS + band) * target / frequency - BASE_UNITS), 0, 15))
    if guess != band:
        band = guess
        frequency = _ring_run(folder, header, cells, vdd, band, vctrl, target, stage, "noise_search2")
        tried.append((band, vctrl, frequency))
    slope = KVCO_PER_V * frequency
    while len(tried) < SEARCH_ATTEMPTS:
        if abs(frequency / target - 1) < SEARCH_TOLERANCE:
            return band, vctrl, frequency, tried
        wanted = vctrl + (target - frequency) / slope
        if not low <= wanted <= high:
            step = 1 if wanted > high else -1
            if not 0 <= band + step <= 15:
                break
            band, wanted = band + step, vdd / 2
            slope = KVCO_PER_V * frequency
        previous = (vctrl, frequency)
        vctrl = float(wanted)
        frequency = _ring_run(folder, header, cells, vdd, band, vctrl, target, stage, f"noise_search{len(tried) + 1}")
        if tried[-1][0] == band and vctrl != previous[0]:
            slope = (frequency - previous[1]) / (vctrl - previous[0])
        tried.append((band, vctrl, frequency))
    raise RuntimeError(f"no band reaches {target / 1e6:.1f} MHz inside the window: tried (band, vctrl, MHz) "
                       + ", ".join(f"({b}, {v:.3f}, {f / 1e6:.1f})" for b, v, f in tried))


def kick_plan(period, start):
    """Kick times spread over the cycle, one node group after another."""
    plan = []
    when = start
    for node, count, charge, gap, settle in KICKS:
        for k in range(count):
            plan.append((node, when + (k + 0.5) / count * period, charge, settle))
            when += gap * period
    return plan, when + 4 * period


def sensitivity_run(folder, header, cells, vdd, band, vctrl, frequency, stage):
    """One transient with every kick, and the sensitivity of each kicked node."""
    period = 1 / frequency
    plan, stop = kick_plan(period, SETTLE_S + 3 * period)
    save = [stage[port] for port in ("ring", "inp", "inn", "outp", "outn")]
    text = ring_deck("oshspur noise ring sensitivity", header, cells, vdd, band, vctrl, stop, period / STEPS_PER_CYCLE,
                     [(node, when, charge) for node, when, charge, _ in plan], stage, save)
    _run(folder, "noise_sensitivity", text)
    waves = measure.read_wrdata(folder / "noise_ring.txt")
    edges = measure.crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE_S - period / 2]
    times = np.array([when for _, when, _, _ in plan])
    fit = impulse_sensitivity(edges, times, [charge for _, _, charge, _ in plan], [settle for *_, settle in plan])
    nodes = np.array([node for node, *_ in plan])
    by_node = {node: (fit["phases"][nodes == node], fit["sensitivity"][nodes == node]) for node, *_ in KICKS}

    # Bias points of the first stage over the clean cycle just before the first kick
    first = np.searchsorted(edges, times[0]) - 1
    cycle = edges[first - 1] + np.arange(BIAS_PHASES) / BIAS_PHASES * fit["period"]
    bias = {port: np.interp(cycle, waves["time"], waves[f"v({stage[port]})"]) for port in ("ring", "inp", "inn", "outp", "outn")}
    return by_node, fit, bias


def stage_noise(folder, header, vdd, devices, bias, frequency):
    """White and flicker channel-current densities of every stage transistor at each bias point."""
    voltage = dict(bias, vdd=np.full(BIAS_PHASES, vdd), vss=np.zeros(BIAS_PHASES))
    lines = ["oshspur noise stage devices", f'.include "{header}"', "", "vin in 0 dc 0 ac 1", "rin in 0 1k", ""]
    chain = "0"
    names = []
    for d, device in enumerate(devices):
        for x in range(BIAS_PHASES):
            tag = f"{d}_{x}"
            terminals = []
            for k, port in enumerate(device["terminals"]):
                if port not in voltage:
                    raise ValueError(f"stage device {device['name']} connects to {port}, which is not a stage port")
                node = f"t{k}_{tag}"
                lines.append(f"vt{k}_{tag} {node} 0 {voltage[port][x]:.6f}")
                terminals.append(node)
            lines.append(f"vsense_{tag} {terminals[0]} d_{tag} 0")
            lines.append(f"xdev_{tag} d_{tag} {' '.join(terminals[1:])} {device['model']} {' '.join(device['params'])}")
            lines.append(f"hsum_{tag} s_{tag} {chain} vsense_{tag} 1")
            chain = f"s_{tag}"
            names.append(f"xdev_{tag}")
    lines += ["", ".control", f"noise v({chain}) vin {NOISE_SWEEP}", "setplot noise1", "set filetype=ascii",
              "write stage_noise.raw all", ".endc", ".end"]
    _run(folder, "stage_noise", "\n".join(lines) + "\n", sparse=True)
    return _device_densities(read_raw(folder / "stage_noise.raw"), names, devices, frequency)


def _split(vectors, prefix):
    """Total and flicker density (A^2/Hz) of one device from its noise contributions."""
    total = [name for name in vectors if name.startswith(prefix) and name.count(".") == prefix.count(".")]
    if len(total) != 1 or total[0] + ".1overf" not in vectors:
        raise ValueError(f"no total and flicker noise vectors for {prefix}")
    return vectors[total[0]] ** 2, vectors[total[0] + ".1overf"] ** 2


def _device_densities(vectors, names, devices, frequency):
    sweep = vectors["frequency"]
    white = np.zeros((len(devices), BIAS_PHASES))
    flicker = np.zeros((len(devices), BIAS_PHASES, frequency.size))
    for k, name in enumerate(names):
        d, x = divmod(k, BIAS_PHASES)
        total, pink = _split(vectors, f"onoise.m.{name}.")
        thermal = float(np.median(total - pink))
        if thermal < -1e-3 * np.max(total):
            raise ValueError(f"{name} ({devices[d]['name']} at bias point {x}) has negative white noise ({thermal:.3g} A^2/Hz)")
        white[d, x] = max(thermal, 0.0)
        flicker[d, x] = _loglog(sweep, np.maximum(pink, 1e-60), frequency)
    return white, flicker


def _loglog(x, y, at):
    return np.exp(np.interp(np.log(at), np.log(x), np.log(y)))


def _held_node_noise(folder, name, title, header, body, node, level, frequency, keep, before=()):
    """White and flicker density of the current that a held node draws, from the devices that keep() accepts."""
    lines = [title, f'.include "{header}"', ""] + body
    lines += ["", "* HELD NODE AND CURRENT SENSE", f"vhold hold 0 {level:.6f}", f"vsense hold {node} 0", "hout out 0 vsense 1",
              "vin in 0 dc 0 ac 1", "rin in 0 1k", "", ".control", *before, f"noise v(out) vin {NOISE_SWEEP}", "setplot noise1",
              "set filetype=ascii", f"write {name}.raw all", ".endc", ".end"]
    _run(folder, name, "\n".join(lines) + "\n", sparse=True)
    vectors = read_raw(folder / f"{name}.raw")
    sweep = vectors["frequency"]
    totals = [key for key in device_totals(vectors) if keep(key)]
    if not totals:
        raise ValueError(f"{name}: no device contributes to the held node")
    devices = {}
    for key in totals:
        total = vectors[key] ** 2
        pink = next((vectors[key + mark + "1overf"] ** 2 for mark in "._" if key + mark + "1overf" in vectors), np.zeros_like(sweep))
        # Group by cell and device, so a kit resistor's body, heads and well diodes count as one.
        device = ".".join(key[len("onoise") + 1:].split(".")[1:3])
        white, flicker = devices.get(device, (0.0, 0.0))
        devices[device] = (white + float(np.median(total - pink)), flicker + _loglog(sweep, np.maximum(pink, 1e-60), frequency))
    white = sum(value[0] for value in devices.values())
    if white <= 0:
        raise ValueError(f"{name}: white noise of the held node is not positive ({white:.3g} A^2/Hz)")
    return white, sum(value[1] for value in devices.values()), devices


GENERATORS = ("1overf", "id", "rd", "rs", "rg", "igs", "igd", "igb", "rbpb", "rbps", "rbpd", "rbsb", "rbdb", "thermal")


def device_totals(vectors):
    """Names of the per-device total vectors of a noise plot, without their generator parts.

    Transistors are named onoise.m.PATH with parts PATH.id and so on, resistors and diodes
    onoise_r.PATH and onoise_d.PATH with parts PATH_thermal and so on.
    """
    totals = []
    for key in vectors:
        if not key.startswith(("onoise.", "onoise_")) or key == "onoise_spectrum":
            continue
        if any(key.endswith(mark + part) and key[:-len(mark + part)] in vectors for mark in "._" for part in GENERATORS):
            continue
        totals.append(key)
    return totals


def supply_noise(folder, header, cells, vdd, band, vctrl, stage, rail_level, frequency, span):
    """Current noise that the bias cell and the ring's current DAC put on the ring's supply rail."""
    netlist = Path(cells).read_text()
    body = ["* SUPPLIES AND CODES"] + _supplies(vdd, band) + ["", f'.include "{cells}"', "", "* BIAS"] + _bias(netlist)
    body += ["", "* OSCILLATOR WITH ITS RAIL HELD", f"vctrl vctrl 0 {vctrl:.6f}"] + _oscillator(netlist, stage, "rail")

    # The stages sit at their metastable point here, so only the rail's feed is counted.
    def feed(key):
        return (".xvco." in key or ".xbias." in key) and ".xstage" not in key and ".xrestore" not in key

    # The rail current's slope against vctrl over the span of the search's last two runs, for the check of the rail's sensitivity
    low, high = sorted(span)
    slope = ["set wr_singlescale", "set wr_vecnames", f"dc vctrl {low:.6f} {high:.6f} {high - low:.6f}",
             "wrdata noise_rail_dc.txt i(vsense)"]
    result = _held_node_noise(folder, "supply_noise", "oshspur noise ring supply", header, body, "rail", rail_level, frequency, feed, slope)
    table = measure.read_wrdata(folder / "noise_rail_dc.txt")
    current = -table["i(vsense)"]
    if current.size < 2:
        raise ValueError(f"rail current sweep gave {current.size} points")
    return result + ((current[-1] - current[0]) / (high - low),)


def pump_noise(folder, header, cells, vdd, vctrl, frequency):
    """Output current noise of the pump in quarter mode with both switches on, its bias cell included."""
    netlist = Path(cells).read_text()
    gains = gain_levels()
    pump = {port: port for port in ("vdd", "vss", "up", "dn", "en", "quarter", *gains)}
    pump |= {"vctrl": "pump_out", "ibn": "ibn0"}
    body = ["* SUPPLIES AND CODES", "vsupply vdd 0 {vdd}", "vground vss 0 0", "ven en 0 {vdd}", "vquarter quarter 0 {vdd}",
            "vup up 0 {vdd}", "vdn dn 0 {vdd}"]
    body += [f"v{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in gains.items()]
    body += ["", f'.include "{cells}"', "", "* BIAS"] + _bias(netlist)[:1] + ["vloadn1 ibn1 0 0.65", "vloadp0 ibp0 0 1.1", "vloadv ibvco 0 0.65"]
    body += ["", "* PUMP", instance(netlist, "cp", "xcp", pump)]
    return _held_node_noise(folder, "pump_noise", "oshspur noise pump", header, body, "pump_out", vctrl, frequency,
                            lambda key: ".xcp." in key or ".xbias." in key)


# BUDGET

def booster_timing_variance(temperature_c):
    """Variance (s^2) of the net up minus dn width that the converters replay, from kT/C.

    Each converter's resets and its share onto the hold capacitor leave about 2 kT/(Cs + Ch) on the
    held voltage, whose slope is I/(Cs + Ch). The up and dn converters are independent, and the
    reference ramp is common to both, so it drops out.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    total = SAMPLE_CAPACITANCE + HOLD_CAPACITANCE
    per_converter = 2 * kt * total / CONVERTER_CURRENT ** 2
    return 2 * per_converter


def compose(frequency, loop, ring, ring_bias, pump, temperature_c):
    """Output S_phi of every source through the loop, in rad^2/Hz."""
    loop = loop_values(loop)
    gains = transfers(frequency, loop)
    kt = BOLTZMANN * (temperature_c + 273.15)
    return {
        "ring": ring * gains["ring"],
        "ring_bias": ring_bias * gains["ring"],
        "pump": pump * gains["pump"],
        "filter": 4 * kt * loop["r1"] * gains["filter"],
        "booster": 2 * booster_timing_variance(temperature_c) / loop["f_ref"] * gains["booster"],
        "reference": reference_density(frequency) * gains["reference"],
    }


def _folder(path):
    path = Path(path).resolve()
    path.mkdir(parents=True, exist_ok=True)
    if not (path / ".spiceinit").exists():
        sim.write_spiceinit(path)
    return path


def budget(corner, header, netlist, folder, loop):
    """Jitter estimate at one corner: ring sensitivity and device noise from ngspice, loop from the given values."""
    if corner not in SETUP:
        raise ValueError(f"no setup for corner {corner!r}")
    band = int(loop.get("band", SETUP[corner]["band"])) if isinstance(loop, dict) else SETUP[corner]["band"]
    loop = loop_values(loop)
    folder = _folder(folder)
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    vdd, temperature = _header_values(header_text)
    started = sim.cpu_minutes()

    # DECK INPUTS
    probe, _, stage = probed_vco(netlist_text)
    _, devices = ring_stage(netlist_text)
    cells = folder / "noise_cells.spice"
    cells.write_text(netlist_text + "\n" + probe)
    quiet = folder / "noise_header.spice"
    quiet.write_text(_without_klu(header_text))

    # RING SENSITIVITY
    band, vctrl, frequency_found, tried = search_vctrl(folder, Path(header).resolve(), cells, vdd, band, loop["f_vco"], stage)
    by_node, fit, bias = sensitivity_run(folder, Path(header).resolve(), cells, vdd, band, vctrl, frequency_found, stage)
    isf = {node: periodic(*by_node[node], np.arange(BIAS_PHASES) / BIAS_PHASES) for node in by_node}

    # DEVICE NOISE ALONG THE CYCLE
    white, flicker = stage_noise(folder, quiet, vdd, devices, bias, GRID)
    sensitivity = np.zeros((len(devices), BIAS_PHASES))
    for d, device in enumerate(devices):
        drain, source = device["terminals"][0], device["terminals"][2]
        for port, sign in ((drain, -1), (source, 1)):
            if port in isf:
                sensitivity[d] += sign * isf[port]
    stages = len(ring_stage_count(netlist_text))
    stage_white, stage_flicker = ring_density(GRID, sensitivity, white, flicker)
    stage_white, stage_flicker = stages * stage_white, stages * stage_flicker

    # RING SUPPLY FEED
    rail = float(np.mean(bias["ring"]))
    span = _widest(tried, band)
    span = [span[0][0], span[1][0]] if span else [vctrl - 0.02, vctrl + 0.02]
    supply_white, supply_flicker, supply_devices, rail_slope = supply_noise(folder, quiet, cells, vdd, band, vctrl, stage, rail,
                                                                            GRID, span)
    rail_isf = isf["ring"]
    omega = 2 * np.pi * GRID

    def through_rail(white_density, flicker_density):
        return (np.mean(rail_isf ** 2) * white_density + np.mean(rail_isf) ** 2 * flicker_density) / omega ** 2
    ring_bias = through_rail(supply_white, supply_flicker)

    # PUMP
    pump_white, pump_flicker, _ = pump_noise(folder, quiet, cells, vdd, vctrl, GRID)
    duty = FIRINGS * PUMP_WIDTH_S * loop["f_ref"]
    pump = duty * pump_white + duty ** 2 * pump_flicker

    # THROUGH THE LOOP
    ring = stage_white + stage_flicker
    curves = compose(GRID, loop, ring, ring_bias, pump, temperature)
    total = sum(curves.values())
    by_source = {name: jitter(GRID, curve, loop["f_vco"]) * 1e12 for name, curve in curves.items()}
    cpu = (sim.cpu_minutes() - started) * 60
    corner_hz = _crossing(GRID, stage_white, stage_flicker)
    error = transfers(GRID, loop)["ring"]
    check = _rail_check(tried, band, rail_slope, float(np.mean(rail_isf) / (2 * np.pi)))
    if check is not None and not 0.8 < check < 1.25:
        raise RuntimeError(f"the rail sensitivity from the kicks is {check:.2f} times Kvco over the rail current's slope")
    rail_devices = {name: jitter(GRID, through_rail(*density) * error, loop["f_vco"]) * 1e12 for name, density in supply_devices.items()}
    stage_devices = {}
    for d, device in enumerate(devices):
        white_part, flicker_part = ring_density(GRID, sensitivity[d:d + 1], white[d:d + 1], flicker[d:d + 1])
        stage_devices[device["name"].lower()] = jitter(GRID, stages * (white_part + flicker_part) * error, loop["f_vco"]) * 1e12
    return {
        "jitter_ps": jitter(GRID, total, loop["f_vco"]) * 1e12,
        "by_source": by_source,
        "curves": {"frequency_hz": GRID.tolist(), "total_dbc": dbc(total).tolist(),
                   **{f"{name}_dbc": dbc(curve).tolist() for name, curve in curves.items()},
                   "ring_free_dbc": dbc(ring + ring_bias).tolist()},
        "ring_dbc_1mhz": _at(1e6, ring + ring_bias),
        "ring_stages_dbc_1mhz": _at(1e6, ring),
        "ring_bias_dbc_1mhz": _at(1e6, ring_bias),
        "ring_bias_devices_ps": dict(sorted(rail_devices.items(), key=lambda item: -item[1])),
        "ring_stage_devices_ps": stage_devices,
        "kvco_rail_hz_per_a": float(np.mean(rail_isf) / (2 * np.pi)),
        "rail_check": check,
        "ring_flicker_corner_hz": corner_hz,
        "vctrl": vctrl,
        "band": band,
        "ring_mhz": frequency_found / 1e6,
        "search_runs": len(tried),
        "kicks": int(sum(count for _, count, *_ in KICKS)),
        "fit_residual_ps": fit["residual_s"] * 1e12,
        "isf": {node: {"phase": phases.tolist(), "rad_per_fc": (values * 1e-15).tolist()} for node, (phases, values) in by_node.items()},
        "pump_duty": duty,
        "loop": loop_figures(loop),
        "cpu_minutes": cpu / 60,
        "note": ("estimate: ngspice has no periodic noise analysis, so the figures combine a simulated impulse "
                 "sensitivity with .noise at the cycle's bias points"),
    }


def _widest(tried, band):
    """The two search runs in the band that lie furthest apart in vctrl, as (vctrl, frequency) pairs."""
    points = [(vctrl, frequency) for tried_band, vctrl, frequency in tried if tried_band == band]
    pairs = [(a, b) for k, a in enumerate(points) for b in points[k + 1:] if abs(b[0] - a[0]) > 0.02]
    return max(pairs, key=lambda pair: abs(pair[1][0] - pair[0][0])) if pairs else None


def _rail_check(tried, band, rail_slope, from_kicks):
    """Rail sensitivity from the kicks over the one from Kvco of the search and the rail current's slope."""
    pair = _widest(tried, band)
    if pair is None or rail_slope <= 0:
        return None
    (v_a, f_a), (v_b, f_b) = pair
    return from_kicks / ((f_b - f_a) / (v_b - v_a) / rail_slope)


def _at(frequency, density):
    return float(dbc(np.exp(np.interp(np.log([frequency]), np.log(GRID), np.log(density))))[0])


def ring_stage_count(netlist):
    vco = subckt(netlist, "vco")
    return [line for line in vco if line.split()[:1] and line.split()[0][0] in "xX" and _instance(line)[2].lower() == "vco_stage"]


def _crossing(frequency, white, flicker):
    """Offset where the flicker part falls to the white part (the 1/f^3 corner)."""
    above = np.nonzero(flicker < white)[0]
    if above.size == 0:
        return float("inf")
    if above[0] == 0:
        return float(frequency[0])
    k = above[0]
    ratio = np.log(flicker / white)
    return float(np.exp(np.interp(0.0, [ratio[k], ratio[k - 1]], [np.log(frequency[k]), np.log(frequency[k - 1])])))


# PLOT

def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = result["curves"]
    frequency = np.array(curves["frequency_hz"])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axes.semilogx(frequency, curves["total_dbc"], color="0.6", lw=4, label=f"total ({result['jitter_ps']:.2f} ps rms)")
    for name in SOURCES:
        axes.semilogx(frequency, curves[f"{name}_dbc"], lw=1, label=f"{LABELS[name]} ({result['by_source'][name]:.2f} ps)")
    axes.semilogx(frequency, curves["ring_free_dbc"], "k:", lw=1, label="ring alone, open loop")
    axes.axvspan(frequency[0], OFFSETS[0], color="0.92")
    axes.axvspan(OFFSETS[1], frequency[-1], color="0.92")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6.5, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(SETUP))
    parser.add_argument("--out", help="run folder (default build/run/noise/CORNER)")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--json", help="write the whole result here")
    parser.add_argument("--netlist", help="cells to simulate in place of cells/*.spice")
    for name, value in nominal_loop("tt").items():
        if name not in ("n", "f_vco", "kvco_hz_per_v"):
            parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=value)
    parser.add_argument("--kvco-per-v", type=float, default=0.25, help="Kvco/f, per volt")
    args = parser.parse_args()

    folder = _folder(Path(args.out).resolve() if args.out else ROOT / "build/run/noise" / args.corner)
    loop = nominal_loop(args.corner)
    loop.update({name: getattr(args, name) for name in ("icp", "r1", "c1", "c2", "latency_s", "f_ref")})
    loop["f_vco"] = loop["n"] * loop["f_ref"]
    loop["kvco_hz_per_v"] = args.kvco_per_v * loop["f_vco"]
    header = folder / "header.spice"
    header.write_text(sim.header(args.corner))
    netlist = folder / "cells.spice"
    cells = [Path(args.netlist)] if args.netlist else [ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    netlist.write_text("\n".join(path.read_text() for path in cells))

    result = budget(args.corner, header, netlist, folder, loop)
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=1))
    if args.plot:
        n = loop["n"]
        plot(result, args.plot, f"Phase noise estimate, {args.corner}, N = {n}, {loop['f_vco'] / 1e6:.0f} MHz, schematic cells, "
             f"nominal loop\npython3 model/noise.py --corner {args.corner}")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name, value in result["by_source"].items():
        print(f"jitter_{name}_ps = {value:.4g}")
    print(f"ring_dbc_1mhz = {result['ring_dbc_1mhz']:.2f}")
    print(f"ring_stages_dbc_1mhz = {result['ring_stages_dbc_1mhz']:.2f}")
    print(f"ring_bias_dbc_1mhz = {result['ring_bias_dbc_1mhz']:.2f}")
    print(f"ring_flicker_corner_mhz = {result['ring_flicker_corner_hz'] / 1e6:.3g}")
    print(f"kvco_rail_mhz_per_ua = {result['kvco_rail_hz_per_a'] * 1e-12:.3f}")
    if result["rail_check"] is not None:
        print(f"rail_check = {result['rail_check']:.3f}")
    for name, value in list(result["ring_bias_devices_ps"].items())[:4]:
        print(f"# ring bias device {name}: {value:.3g} ps")
    print(f"bandwidth_mhz = {result['loop']['bandwidth_hz'] / 1e6:.3f}")
    print(f"margin_deg = {result['loop']['margin_deg']:.1f}")
    print(f"band = {result['band']}")
    print(f"vctrl = {result['vctrl']:.4f}")
    print(f"fit_residual_ps = {result['fit_residual_ps']:.3g}")
    print(f"cpu_minutes = {result['cpu_minutes']:.2f}")


if __name__ == "__main__":
    main()
