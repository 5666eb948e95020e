#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from oshspur.measure import _scalar, _waveform, read_wrdata

REF_PERIOD = 20e-9
SAMPLE = 0.5e-12  # uniform resampling of the simulator's points
# A Kaiser window of beta 18 keeps every sidelobe from 7 bins out under -148 dB. Over eight
# reference cycles the 50 MHz sidebands sit 8 bins from the carrier, past its main lobe of 5.8,
# where a Blackman-Harris window's sidelobes near -92 dBc would cover spurs of -100 dBc.
KAISER_BETA = 18
CARRIER_BAND = (400e6, 1000e6)


# SPECTRUM

def clock_spectrum(time, value, t_from, t_to, sample=SAMPLE, pad=4):
    """Frequencies (Hz) and amplitudes of a clock voltage over a window, Kaiser weighted.

    The window should hold whole reference cycles, so that the carrier and every reference
    sideband fall on a bin and read without scalloping. Zero padding by a whole factor keeps
    them on bins and draws the skirts between.
    """
    time, value = _waveform(time, value)
    t_from, t_to, sample = _scalar("t_from", t_from), _scalar("t_to", t_to), _scalar("sample", sample)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"window {t_from:.6g} to {t_to:.6g} s is not inside the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
    count = int(round((t_to - t_from) / sample))
    if count < 64:
        raise ValueError(f"window of {t_to - t_from:.4g} s holds only {count} samples of {sample:.4g} s")
    uniform = t_from + np.arange(count) * sample
    samples = np.interp(uniform, time, value)
    window = np.kaiser(count + 1, KAISER_BETA)[:-1]
    if not isinstance(pad, int) or pad < 1:
        raise ValueError(f"pad must be a positive integer, got {pad!r}")
    amplitude = np.abs(np.fft.rfft((samples - samples.mean()) * window, pad * count))
    return np.fft.rfftfreq(pad * count, sample), amplitude


def relative_dbc(frequency, amplitude, band=CARRIER_BAND):
    """Carrier frequency (the largest bin inside band) and every bin in dB against it."""
    frequency, amplitude = _waveform(frequency, amplitude)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise ValueError(f"no bin between {band[0]:.4g} and {band[1]:.4g} Hz")
    carrier = int(np.flatnonzero(inside)[np.argmax(amplitude[inside])])
    if amplitude[carrier] <= 0:
        raise ValueError("the carrier has no amplitude")
    return frequency[carrier], 20 * np.log10(np.maximum(amplitude, 1e-30) / amplitude[carrier])


def sideband_dbc(frequency, level, carrier, offset):
    """Levels (dBc) of the bins at the carrier minus and plus offset; each must lie within a tenth of a bin."""
    frequency, level = _waveform(frequency, level)
    spacing = frequency[1] - frequency[0]
    found = []
    for target in (carrier - offset, carrier + offset):
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] - target) > 0.1 * spacing:
            raise ValueError(f"no bin at {target:.6g} Hz; the bins are {spacing:.4g} Hz apart")
        found.append(float(level[index]))
    return tuple(found)


# RUN FOLDERS

def bench_figures(path):
    """key = value lines of a bench's output; other lines are skipped."""
    if not path.is_file():
        raise FileNotFoundError(f"no bench output at {path}")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", path.read_text())}


def record_source(path):
    """Commit and time steps a VCO cycle that a record of make spurs names."""
    text = path.read_text()
    commit = re.search(r"(?m)\A# .*, commit (\w+)", text)
    steps = re.search(r"(?m)^steps_per_cycle = (\d+)$", text)
    if not commit or not steps:
        raise ValueError(f"{path} names no commit on its first line or no steps_per_cycle")
    return commit[1], int(steps[1])


def run_spectrum(folder):
    """Spectrum of clk_out over the spur window of an in-lock run, and the bench's edge figures."""
    folder = Path(folder)
    figures = bench_figures(folder / "bench.out")
    for name in ("window_start_ns", "window_cycles", "spur50_raw_dbc", "spur_floor_dbc"):
        if name not in figures:
            raise ValueError(f"{folder / 'bench.out'} has no {name}")
    start = {}
    for line in (folder / "inlock.start").read_text().splitlines():
        if "=" in line:
            name, value = line.split("=")
            start[name.strip()] = float(value)
    if "t_ref" not in start:
        raise ValueError(f"{folder / 'inlock.start'} has no t_ref")
    waves = read_wrdata(folder / "inlock.txt")
    t_from = start["t_ref"] + figures["window_start_ns"] * 1e-9
    t_to = t_from + figures["window_cycles"] * REF_PERIOD
    frequency, amplitude = clock_spectrum(waves["time"], waves["v(clk_out)"], t_from, t_to)
    carrier, level = relative_dbc(frequency, amplitude)
    return carrier, frequency, level, figures


def main():
    parser = argparse.ArgumentParser(description="Plot the clk_out spectra of the in-lock runs with the booster engaged and bypassed.")
    parser.add_argument("--booster", default=str(ROOT / "build/run/spurs/booster"), help="run folder, booster engaged")
    parser.add_argument("--bypassed", default=str(ROOT / "build/run/spurs/bypassed"), help="run folder, booster bypassed")
    parser.add_argument("--records", default=str(ROOT / "doc/runs"), help="folder of spurs_booster.txt and spurs_bypassed.txt")
    parser.add_argument("--span", type=float, default=300e6, help="offset from the carrier shown each side (Hz)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/spur_spectrum.png"))
    args = parser.parse_args()

    try:
        runs = {label: run_spectrum(folder) for label, folder in (("booster engaged", args.booster),
                                                                   ("booster bypassed", args.bypassed))}
        sources = {record_source(Path(args.records) / f"spurs_{mode}.txt") for mode in ("booster", "bypassed")}
    except (OSError, ValueError, KeyError) as error:
        sys.exit(str(error))
    if len(sources) != 1:
        sys.exit(f"the two records name different runs: {sorted(sources)}")
    commit, steps = sources.pop()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5))
    for (label, (carrier, frequency, level, figures)), colour in zip(runs.items(), ("tab:blue", "tab:red")):
        shown = np.abs(frequency - carrier) <= args.span
        lower, upper = sideband_dbc(frequency, level, carrier, 1 / REF_PERIOD)
        axes.plot((frequency[shown] - carrier) / 1e6, level[shown], color=colour, lw=0.9,
                  label=f"{label}: FFT at -50 / +50 MHz {lower:.1f} / {upper:.1f} dBc, edge fit {figures['spur50_raw_dbc']:.1f} dBc")
        axes.axhline(figures["spur_floor_dbc"], color=colour, ls=":", lw=0.8)
    axes.set_xlabel(f"offset from the carrier ({carrier / 1e6:.1f} MHz), MHz")
    axes.set_ylabel("clk_out, dBc")
    axes.set_ylim(-130, 5)
    axes.set_xlim(-args.span / 1e6, args.span / 1e6)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    cycles = int(figures["window_cycles"])
    axes.set_title(f"clk_out in lock at tt, N = 14, {cycles} reference cycles, Kaiser window (beta {KAISER_BETA})\n"
                   f"schematic with booster_conv extracted, make spurs at {commit}, {steps} steps a VCO cycle\n"
                   "dotted: floor of each run's edge fit",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
