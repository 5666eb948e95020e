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

from oshspur import crossings, lock_error, phase_errors, read_wrdata


def vector(data, name):
    """The named vector, found as given or as v(name)."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise ValueError(f"no vector {name!r} or 'v({name})', the file has {list(data)}")


def main():
    parser = argparse.ArgumentParser(description="Plot vctrl and the phase error of a loop run.")
    parser.add_argument("wrdata", help="wrdata file with time, vctrl, ref and fb")
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--vctrl", default="vctrl")
    parser.add_argument("--level", type=float, help="threshold in V (default: middle of the ref swing)")
    parser.add_argument("--cycles", type=int, default=16, help="reference cycles for lock_error_ps")
    parser.add_argument("--title", help="run named in the title (default: the file name)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock.png"))
    args = parser.parse_args()

    try:
        data = read_wrdata(args.wrdata)
        time = data[next(iter(data))]
        ref, fb, vctrl = (vector(data, name) for name in (args.ref, args.fb, args.vctrl))
        level = args.level if args.level is not None else (ref.min() + ref.max()) / 2
        ref_edges = crossings(time, ref, level, "rise")
        fb_edges = crossings(time, fb, level, "rise")
        errors = phase_errors(ref_edges, fb_edges)
    except (OSError, ValueError) as error:
        sys.exit(f"{args.wrdata}: {error}")

    # Not locked is a result here, not a failure of the plot
    try:
        print(f"lock_error_ps = {lock_error(ref_edges, fb_edges, args.cycles) * 1e12:.1f}")
    except ValueError as error:
        print(f"not locked over the last {args.cycles} reference cycles: {error}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=80, sharex=True)
    top.plot(time * 1e6, vctrl, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref_edges * 1e6, errors * 1e12, marker=".", linewidth=0.8)
    bottom.axhline(0, color="gray", linewidth=0.6)
    bottom.set_ylabel("phase error, fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle(args.title or Path(args.wrdata).name, fontsize=10)
    figure.tight_layout()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
