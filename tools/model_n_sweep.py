#!/usr/bin/env python3
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import behaviour, linear  # noqa: E402
from oshspur import measure, sim  # noqa: E402
from tools.stamp import commit  # noqa: E402

N_VALUES = (12, 13, 14, 15, 16)
LOCK_RUN = 40e-6
FINAL_WINDOW = 1e-6  # the model bench's settled window, at the end of the run
FIT_KEYS = ("corner", "vdd", "vpre", "vlo", "vhi", "r1", "c1", "c2", "latency_s")


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_fit(path, corner):
    """A model bench's fitted blocks from its model_fit.json, which must be of the corner named."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no fit file {path}")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if fit["corner"] != corner:
        raise ValueError(f"{path} holds the fit of {fit['corner']}, not of {corner}")
    return fit


def final_errors(edges, t_stop, window=FINAL_WINDOW):
    """Mean and largest |fb - ref| (s) over the reference edges of the last window of a run."""
    ref, fb = edges.get("ref_d"), edges.get("fb_d")
    if ref is None or fb is None or len(fb) == 0:
        raise ValueError("the run recorded no reference or feedback edges")
    ref = np.asarray(ref, float)
    ref = ref[ref > t_stop - window]
    if ref.size < 10:
        raise ValueError(f"only {ref.size} reference edges in the last {window * 1e6:g} us")
    errors = measure.phase_errors(ref[:-1], np.asarray(fb, float))
    return float(np.mean(errors)), float(np.max(np.abs(errors)))


def span_figures(rows, n):
    """Bandwidth at both ends of N's reachable span (Hz) and the smaller phase margin, from linear.analyse rows."""
    own = [row for row in rows if row["n"] == n]
    ends = {row["end"]: row for row in own}
    if len(own) != 2 or set(ends) != {"low", "high"}:
        raise ValueError(f"N = {n}: expected one low and one high row, got {[row['end'] for row in own]}")
    return {"bw_low_hz": ends["low"]["bw_hz"], "bw_high_hz": ends["high"]["bw_hz"],
            "pm_deg": min(row["pm_deg"] for row in own), "band": ends["low"]["band"], "code": ends["low"]["code"]}


def sweep_corner(bench, corner, fit, folder, n_values=N_VALUES):
    """One line of figures for each N, and the reasons of the runs that failed."""
    rows = linear.analyse(fit, n_values)
    lines, failed = [], []
    for n in n_values:
        figures = span_figures(rows, n)
        run_folder = Path(folder) / corner / f"lock_n{n}"
        edges, _, _ = behaviour.lock_run(fit, n, run_folder, LOCK_RUN)
        t_stop = max(max(times) for times in edges.values() if len(times))
        lock_time, _ = bench.lock_figures(edges, t_stop)
        if lock_time is None:
            failed.append(f"{corner} N = {n}: the logic never asserted lock in {LOCK_RUN * 1e6:.0f} us")
            lines.append(row_text(corner, n, figures, None, None, None, None))
            continue
        codes = bench.codes_at(run_folder / "edges.vcd", lock_time + behaviour.RESET_RELEASE)
        mean, largest = final_errors(edges, t_stop)
        if largest > bench.SETTLED_ERROR:
            failed.append(f"{corner} N = {n}: largest final phase error {largest * 1e12:.1f} ps over "
                          f"{bench.SETTLED_ERROR * 1e12:.0f} ps")
        lines.append(row_text(corner, n, figures, lock_time, codes, mean, largest))
    return lines, failed


def row_text(corner, n, figures, lock_time, codes, mean, largest):
    logic = f"{codes['band']} | {codes['gain']}" if codes else "none | none"
    lock = f"{lock_time * 1e6:.2f}" if lock_time is not None else "no lock"
    final = f"{mean * 1e12:.1f} | {largest * 1e12:.1f}" if largest is not None else "none | none"
    return (f"| {corner} | {n} | {figures['band']} | {figures['code']} | {logic} | {lock} | "
            f"{figures['bw_low_hz'] / 1e6:.3f} | {figures['bw_high_hz'] / 1e6:.3f} | {figures['pm_deg']:.1f} | {final} |")


def main():
    parser = argparse.ArgumentParser(description="Behavioural model's lock from reset at N = 12 to 16 from each corner's fitted blocks")
    parser.add_argument("--fit", action="append", required=True, metavar="CORNER=FILE",
                        help="model_fit.json of the model bench at a corner (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "build/run/model_n_sweep"), help="run folder")
    args = parser.parse_args()

    fits = {}
    try:
        for item in args.fit:
            corner, separator, file = item.partition("=")
            if not separator or corner not in sim.CORNERS:
                raise ValueError(f"--fit {item!r} is not CORNER=FILE with a corner of {', '.join(sim.CORNERS)}")
            fits[corner] = (file, read_fit(file, corner))
    except ValueError as error:
        sys.exit(str(error))

    bench = load_model_bench()
    print(f"* commit {commit(('model', 'cells', 'rtl', 'tools'), unknown='')}")
    for corner, (file, _) in fits.items():
        print(f"* fit {corner} from {file}")
    print("")
    print("| Corner | N | Band (rule) | Gain code (rule) | Band (logic) | Gain code (logic) | Lock (us) | "
          "Bandwidth, low end (MHz) | Bandwidth, high end (MHz) | Phase margin (deg) | Final mean error (ps) | Final largest error (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = []
    try:
        for corner, (_, fit) in fits.items():
            lines, reasons = sweep_corner(bench, corner, fit, args.out)
            for line in lines:
                print(line, flush=True)
            failed += reasons
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
        sys.exit(str(error))
    print("")
    for reason in failed:
        print(f"* failed: {reason}")
    print(f"lock_runs_failed = {len(failed)}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
