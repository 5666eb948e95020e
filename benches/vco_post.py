#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oshspur.measure import band_overlap, read_table, tuning_range  # noqa: E402

BANDS = 16
POINTS = 5


def load(path):
    columns = read_table(path, ["band", "vctrl", "f_mhz"])
    rows = list(zip(columns["band"], columns["vctrl"], columns["f_mhz"]))
    if len(rows) != BANDS * POINTS:
        raise ValueError(f"{path}: {len(rows)} points, expected {BANDS * POINTS}")

    table = {}
    for band, vctrl, f_mhz in rows:
        if not band.is_integer() or not 0 <= band < BANDS:
            raise ValueError(f"{path}: band {band:g} is not a band number")
        if f_mhz <= 0:
            raise ValueError(f"{path}: band {band:g} at vctrl {vctrl:g} V did not oscillate or was not measured")
        table.setdefault(int(band), []).append((vctrl, f_mhz))

    short = [band for band in range(BANDS) if len(table.get(band, [])) != POINTS]
    if short:
        raise ValueError(f"{path}: band(s) {short} do not have {POINTS} points")
    return table


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vco_post: SIGNOFF_DIR is not set")
    try:
        table = load(Path(folder) / "vco_freq.txt")
        f_min, f_max = tuning_range(table)
        overlap, _ = band_overlap(table)
    except (OSError, ValueError) as error:
        sys.exit(f"vco_post: {error}")

    print(f"f_min_mhz = {f_min:.1f}")
    print(f"f_max_mhz = {f_max:.1f}")
    print(f"overlap_pct = {overlap:.1f}")


if __name__ == "__main__":
    main()
