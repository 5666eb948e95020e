#!/usr/bin/env python3
"""Supply power of every analog block in lock at tt, from the in-lock bench's whole transistor loop with a zero-volt source on each block's vdd pin."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import inlock  # noqa: E402
import loop  # noqa: E402
from oshspur import measure, power, sim  # noqa: E402
from oshspur.top import CELLS  # noqa: E402
from tools.stamp import commit  # noqa: E402

CORNER = "tt"
EXTRACTED = ROOT / "build/extracted/booster_conv.spice"
TOP = ROOT / "cells/pll.spice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/run/power_blocks"), help="run folder")
    parser.add_argument("--record", help="file for the power table, written whether the run passes or not")
    parser.add_argument("--command", help="command named on the table's first line (default: this script's own)")
    parser.add_argument("--cycles", type=int, default=inlock.CYCLES, help="whole reference cycles averaged, ending where the in-lock window ends")
    args = parser.parse_args()
    command = args.command or " ".join(["python3", "tools/power_blocks.py"] + sys.argv[1:])
    stamp = commit(unknown=None)
    source = f"commit {stamp}" if stamp else "unknown commit"
    title = (f"{command}, {source}, {CORNER}, schematic cells with booster_conv extracted, "
             "power in mW, pll_ctrl not in the analog deck")
    stop = loop.LOOP_RUN[CORNER]
    settled = int((stop - 1e-9) / loop.REF_PERIOD)

    try:
        if not 1 <= args.cycles <= settled - loop.CYCLES:
            raise ValueError(f"the window must hold 1 to {settled - loop.CYCLES} cycles")
        if not EXTRACTED.is_file():
            raise FileNotFoundError(f"no extraction at {EXTRACTED}; run signoff extract signoff/booster_conv.toml booster_conv")

        # CELLS AND SPLIT TOP
        cells = [EXTRACTED] + [cell for cell in CELLS if cell != "booster_conv"]
        folder, header, netlist, vdd = sim.bench_setup(CORNER, args.out, "power_blocks", cells)
        split = folder / f"{power.SPLIT_NAME}.spice"
        split.write_text(power.supply_top(TOP.read_text()))

        # RING-ONLY PRESET
        preset = loop.ring_preset(folder, header, netlist, CORNER, vdd, log=lambda text: print(f"* {text}"))

        # WHOLE LOOP WITH THE BLOCK SOURCES
        # The deck is the loop bench's tt deck, which the in-lock bench reads at tt, with the split
        # top put in by text so that the deck of the sign-off path stays as it is.
        vectors = loop.TOP_VECTORS + power.vectors()
        deck = loop.release_deck(header, netlist, CORNER, vdd, preset, loop.PHASE_STEP, stop, f"oshspur loop loop {CORNER}", vectors)
        waves = loop.run(folder, power.supply_deck(deck, TOP, split), "loop")
        start = loop.read_start(folder / "loop.start")
        loop.check_start(start, waves, vdd, loop.PHASE_STEP, stop)
        t_ref = start["t_ref"]

        # POWER OVER WHOLE CYCLES IN LOCK
        window = (t_ref + (settled - args.cycles) * loop.REF_PERIOD, t_ref + settled * loop.REF_PERIOD)
        figures = inlock.in_lock_figures(waves, t_ref, window, vdd, preset["kvco"])
        powers = power.block_powers(waves, vdd, window)
        macro = measure.mean_power(waves["time"], waves["i(vsupply)"], vdd, *window)
        total = power.check_total(powers, macro)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        cpu = sim.cpu_minutes()
        if args.record:
            Path(args.record).write_text(f"# {title}\nfailed = {error}\ncpu_minutes = {cpu:.1f}\n")
        print(f"cpu_minutes = {cpu:.1f}")
        sys.exit(str(error))

    cpu = sim.cpu_minutes()
    extra = [("macro", f"{macro * 1e3:.4f}"), ("window_ns", f"{(settled - args.cycles) * loop.REF_PERIOD * 1e9:.0f} to {settled * loop.REF_PERIOD * 1e9:.0f}"),
             ("lock_error_ps", f"{figures['lock_error_ps']:.1f}"), ("cpu_minutes", f"{cpu:.1f}")]
    text = power.record(title, powers, total, extra)
    if args.record:
        Path(args.record).write_text(text)
    print(f"band = {preset['band']}")
    print(f"preset_vctrl = {preset['vctrl']:.4f}")
    loop.print_figures(figures)
    print("* deck cpu_s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in sim.CPU_SECONDS.items()))
    print(text, end="")


if __name__ == "__main__":
    main()
