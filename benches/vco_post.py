#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oshspur.measure import band_overlap, read_table, tuning_range  # noqa: E402
from oshspur.tuning import band_kvco, kvco_spread, map_difference, target_band  # noqa: E402

BANDS = 16
POINTS = 7


def load(path, points=POINTS):
    columns = read_table(path, ["band", "vctrl", "f_mhz"])
    rows = list(zip(columns["band"], columns["vctrl"], columns["f_mhz"]))
    if len(rows) != BANDS * points:
        raise ValueError(f"{path}: {len(rows)} points, expected {BANDS * points}")

    table = {}
    for band, vctrl, f_mhz in rows:
        if not band.is_integer() or not 0 <= band < BANDS:
            raise ValueError(f"{path}: band {band:g} is not a band number")
        if f_mhz <= 0:
            raise ValueError(f"{path}: band {band:g} at vctrl {vctrl:g} V did not oscillate or was not measured")
        table.setdefault(int(band), []).append((vctrl, f_mhz))

    short = [band for band in range(BANDS) if len(table.get(band, [])) != points]
    if short:
        raise ValueError(f"{path}: band(s) {short} do not have {points} points")
    return table


def cpu_minutes(log):
    """CPU minutes of the deck, as oshspur/ngspice_cpu.py printed them, and of this script."""
    found = re.findall(r"(?m)^ngspice_cpu_minutes = (\S+)$", Path(log).read_text())
    if not found:
        raise ValueError(f"{log}: no ngspice_cpu_minutes line, so the deck's CPU time is unknown")
    try:
        minutes = float(found[-1])
    except ValueError:
        raise ValueError(f"{log}: ngspice_cpu_minutes is '{found[-1]}', not a number") from None
    return minutes + time.process_time() / 60


def write_csv(path, table, source):
    lines = [f"# generated file, do not edit: {source}", "band,vctrl,f_mhz"]
    for band in sorted(table):
        lines += [f"{band},{vctrl:.4f},{f_mhz:.2f}" for vctrl, f_mhz in sorted(table[band])]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Figures of the band map, or the run time alone.")
    parser.add_argument("--time-only", action="store_true", help="print cpu_minutes and nothing else")
    parser.add_argument("--csv", help="write the band map to this file instead of printing figures")
    parser.add_argument("--source", help="the run that made the map, for the first line of --csv")
    parser.add_argument("--against", help="band map of another run: print the largest difference per point")
    args = parser.parse_args()
    if args.csv and not args.source:
        parser.error("--csv needs --source")

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vco_post: SIGNOFF_DIR is not set")
    try:
        if args.time_only:
            print(f"cpu_minutes = {cpu_minutes(Path(folder) / 'run.log'):.2f}")
            return
        table = load(Path(folder) / "vco_freq.txt")
        if args.csv:
            write_csv(args.csv, table, args.source)
            return
        lines = [f"f_min_mhz = {tuning_range(table)[0]:.1f}",
                 f"f_max_mhz = {tuning_range(table)[1]:.1f}",
                 f"overlap_pct = {band_overlap(table)[0]:.1f}"]
        spread, worst = kvco_spread(table)
        gains = band_kvco(table)
        lines += [f"kvco_spread_pct = {spread:.1f}",
                  f"kvco_spread_band = {worst}",
                  f"kvco_mid_per_v = {gains[target_band(table)][0]:.3f}",
                  f"kvco_mid_min_per_v = {min(gain for gain, _ in gains.values()):.3f}",
                  f"kvco_mid_max_per_v = {max(gain for gain, _ in gains.values()):.3f}"]
        if args.against:
            difference, (band, vctrl) = map_difference(table, load(args.against))
            lines += [f"map_difference_pct = {difference:.3f}", f"map_difference_band = {band}",
                      f"map_difference_vctrl = {vctrl:.4f}"]
        lines.append(f"cpu_minutes = {cpu_minutes(Path(folder) / 'run.log'):.2f}")
    except (OSError, ValueError) as error:
        sys.exit(f"vco_post: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
