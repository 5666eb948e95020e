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

from tools.results_table import logged_values, run_form

REF_PERIOD = 20e-9
RUN_NAMES = {"whole_loop": "whole transistor loop", "settling": "settling run, fitted ring"}


def phase_errors(path):
    """Reference edge and phase error columns of a loop bench's phase error file, in s."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ValueError(f"{path}: expected two columns and at least two edges")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: edges must be finite and rising")
    return table[:, 0], table[:, 1]


def cycles_after_step(edges):
    """Reference cycle count of each edge, the first edge being cycle 0."""
    return np.round((edges - edges[0]) / REF_PERIOD).astype(int)


def corner_run(folder):
    """Transistor and model responses of one corner and the figures the loop bench printed."""
    responses = {name: phase_errors(folder / file) for name, file in
                 (("transistors", "phase_error.txt"), ("model", "model_phase_error.txt"))}
    figures = {}
    for name in ("gain_transistor", "gain_model", "gain_model_vs_transistor_pct", "step_error_pct"):
        found = logged_values(folder, name)
        if not found:
            raise ValueError(f"{folder}: no line '{name} = number' in its logs")
        figures[name] = found[-1]
    return responses, figures, run_form(folder)


def main():
    parser = argparse.ArgumentParser(description="Plot the loop's phase-step response, transistors against the model.")
    parser.add_argument("loop", help="the loop bench's folder of a sign-off run (spec/loop)")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--title", default="Phase step, loop bench")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/step_response.png"))
    args = parser.parse_args()

    try:
        runs = {corner: corner_run(Path(args.loop) / corner) for corner in args.corners}
    except (OSError, ValueError) as error:
        sys.exit(f"plot_step: {error}")

    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.2), dpi=72, sharey=True, squeeze=False)
    for axis, (corner, (responses, figures, form)) in zip(axes[0], runs.items()):
        for (name, (edges, errors)), style in zip(responses.items(), ("-", "--")):
            axis.plot(cycles_after_step(edges), errors * 1e12, style, marker=".", markersize=3, linewidth=1, label=name)
        axis.axhline(0, color="gray", linewidth=0.6)
        axis.set_title(f"{corner}, {RUN_NAMES[form]}\nmodel gain {figures['gain_model_vs_transistor_pct']:.1f} % "
                       f"off the transistors'", fontsize=8)
        axis.set_xlabel("reference cycles after the step")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("phase error, fb - ref (ps)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
