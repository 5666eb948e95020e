#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oshspur.measure import band_overlap, read_table, tuning_range  # noqa: E402
from oshspur.tuning import band_kvco, kvco_spread, target_band  # noqa: E402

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
    """Run time that ngspice's 'rusage all' printed, in minutes."""
    text = Path(log).read_text()
    found = re.findall(r"Total (?:CPU|elapsed) time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"{log}: no run time from rusage all")
    return float(found[-1]) / 60


def write_csv(path, table, folder):
    corner = os.environ.get("SIGNOFF_CORNER") or Path(folder).name
    command = f"signoff sim signoff/oshspur.toml vco --corner {corner}, then benches/vco_post.py --csv on its run folder"
    lines = [f"# written by {command}, from the schematic", "band,vctrl,f_mhz"]
    for band in sorted(table):
        lines += [f"{band},{vctrl:.4f},{f_mhz:.2f}" for vctrl, f_mhz in sorted(table[band])]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Figures of the band map, or the run time alone.")
    parser.add_argument("--time-only", action="store_true", help="print cpu_minutes from the deck's log and nothing else")
    parser.add_argument("--csv", help="write the band map to this file instead of printing figures")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vco_post: SIGNOFF_DIR is not set")
    try:
        minutes = cpu_minutes(Path(folder) / "run.log")
        if args.time_only:
            print(f"cpu_minutes = {minutes:.2f}")
            return
        table = load(Path(folder) / "vco_freq.txt")
        if args.csv:
            write_csv(args.csv, table, folder)
            return
        f_min, f_max = tuning_range(table)
        overlap, _ = band_overlap(table)
        spread, worst = kvco_spread(table)
        gains = band_kvco(table)
        middle = gains[target_band(table)][0]
    except (OSError, ValueError) as error:
        sys.exit(f"vco_post: {error}")

    print(f"f_min_mhz = {f_min:.1f}")
    print(f"f_max_mhz = {f_max:.1f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"kvco_spread_pct = {spread:.1f}")
    print(f"kvco_spread_band = {worst}")
    print(f"kvco_mid_per_v = {middle:.3f}")
    print(f"kvco_mid_min_per_v = {min(gain for gain, _ in gains.values()):.3f}")
    print(f"kvco_mid_max_per_v = {max(gain for gain, _ in gains.values()):.3f}")
    print(f"cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
