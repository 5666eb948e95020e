#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from oshspur import read_table, tuning_range
from oshspur.tuning import kvco_over_f

TARGET_MHZ = (600, 800)


def band_map(path):
    """Band number -> (vctrl, f_mhz) arrays sorted by vctrl, from one bench table."""
    table = read_table(path, ["band", "vctrl", "f_mhz"])
    bands = {}
    for band in np.unique(table["band"]):
        rows = table["band"] == band
        order = np.argsort(table["vctrl"][rows])
        bands[int(band)] = (table["vctrl"][rows][order], table["f_mhz"][rows][order])
    return bands


def main():
    parser = argparse.ArgumentParser(description="Plot the oscillator band map at each corner.")
    parser.add_argument("--cases", default=str(ROOT / "tests/cases"), help="folder of vco_bandmap_<corner>.csv")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", default=str(ROOT / "doc/plots/tuning.png"))
    parser.add_argument("--title", default="Oscillator tuning, schematic, vco bench band map")
    args = parser.parse_args()

    paths = {corner: Path(args.cases) / f"vco_bandmap_{corner}.csv" for corner in args.corners}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        sys.exit("band map not found (run the vco bench first): " + ", ".join(missing))

    try:
        maps = {corner: band_map(path) for corner, path in paths.items()}
    except ValueError as error:
        sys.exit(f"bad band map: {error}")

    figure, axes = plt.subplots(2, len(maps), figsize=(8, 6), dpi=64, sharex="col", sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": [2, 1]})
    colors = plt.get_cmap("viridis")
    for column, (corner, bands) in enumerate(maps.items()):
        top, bottom = axes[0][column], axes[1][column]
        for band, (vctrl, f_mhz) in bands.items():
            color = colors(band / max(len(bands) - 1, 1))
            top.plot(vctrl, f_mhz, marker=".", linewidth=1, color=color)
            top.annotate(str(band), (vctrl[-1], f_mhz[-1]), fontsize=6, xytext=(2, 0), textcoords="offset points")
            points, gain = kvco_over_f(vctrl, f_mhz)
            middle = np.interp((points[0] + points[-1]) / 2, points, gain)
            bottom.plot(points, 100 * (gain / middle - 1), linewidth=0.8, color=color)
        for f_mhz in TARGET_MHZ:
            top.axhline(f_mhz, color="red", linestyle="--", linewidth=0.8)
        for limit in (-7, 7):
            bottom.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        low, high = tuning_range({band: list(zip(*points)) for band, points in bands.items()})
        top.set_title(f"{corner}: {low:.0f} to {high:.0f} MHz", fontsize=9)
        bottom.set_xlabel("vctrl (V)")
        top.grid(alpha=0.3)
        bottom.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (MHz)")
    axes[1][0].set_ylabel("Kvco/f from mid (%)")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
