#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings that the supply, temperature and passive ranges allow."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import sim  # noqa: E402

# name: (process, vdd, temp, resistor and capacitor end)
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40.0, "high"),
    "fast_hot_low_supply": ("ff", 1.71, 125.0, "low"),
    "slow_low_passives": ("ss", 1.71, 125.0, "low"),
    "fast_high_passives": ("ff", 1.89, -40.0, "high"),
}


@dataclass(frozen=True)
class Bench:
    name: str  # the sign-off bench whose rows judge the figures
    deck: str = None
    post: str = None
    command: str = None
    cell: str = None  # the netlist a command bench includes


BENCHES = {
    "bias": Bench("bias", command="benches/bias.py", cell="bias"),
    "pfd": Bench("pfd", deck="benches/pfd.sp"),
    "booster_conv": Bench("conv", deck="benches/conv.sp"),
    "booster_fire": Bench("fire", deck="benches/fire.sp"),
    "cp": Bench("pump", command="benches/pump.py", cell="cp"),
    "lpf": Bench("preset", deck="benches/preset.sp"),
    "vco": Bench("vco", deck="benches/vco.sp", post="benches/vco_post.py"),
    "fbdiv": Bench("divider", deck="benches/divider.sp"),
    "outbuf": Bench("outbuf", deck="benches/outbuf.sp"),
}

# Rows set at the typical corner by the specification's own terms. Their figures are shown, not judged.
TYPICAL_ONLY = {"power", "outbuf_power"}

# DETECTOR AND FILTER CHECKS
# The detector and the filter have no sign-off rows of their own, so a crossing holds them to
# checks of ours: every width printed, a detector whose up minus dn width follows the input
# offset with a slope near one, and a filter that reaches each preset level within 10 mV after
# 2 us, 1 % of the span from vlo to vhi that the loop-gain trim counts across. The settling
# after 320 ns is shown only, since it misses at every corner (doc/notes/trim-ladder-settling.md).
PFD_OFFSETS_PS = {"m1000": -1000, "m500": -500, "m100": -100, "0": 0, "p100": 100, "p500": 500, "p1000": 1000}
OWN_ROWS = {
    "pfd.widths": [("crossing_pfd_widths", 14, 14)],
    "pfd.reset_delay_ps": [("crossing_pfd_reset", 0, None)],
    "pfd.transfer_slope": [("crossing_pfd_slope", 0.9, 1.1)],
    "preset.preset_error_mv": [("crossing_lpf_preset", None, 10)],
    "preset.settle_low_mv": [("crossing_lpf_settle_low", None, None)],
    "preset.settle_high_mv": [("crossing_lpf_settle_high", None, None)],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


def figures(text):
    """Every value printed as 'name = number', in order, under its name."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def configuration(config=ROOT / "signoff/oshspur.toml"):
    """Binding rows as figure -> [(row, min, max)], and the figures that benches list as printed."""
    data = tomllib.loads(Path(config).read_text())
    specs = list(data.get("spec", []))
    benches = list(data.get("bench", []))
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text())
        specs += included.get("spec", [])
        benches += included.get("bench", [])
    limits = {}
    for spec in specs:
        if spec.get("stretch"):
            continue
        if spec.get("min") is None and spec.get("max") is None:
            raise ValueError(f"row {spec['name']} has no limit")
        limits.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    printed = {f"{bench['name']}.{name}" for bench in benches for name in bench.get("as_printed", [])}
    return limits, printed


def judge(bench, values, limits, as_printed=frozenset()):
    """Rows of this bench met or missed by the worst value printed, and rows whose figure was not printed.

    As in sign-off, every value printed under a figure's name is judged, and a value that meets a
    lone maximum only by being negative fails unless the bench lists the figure as printed.
    """
    verdicts = []
    for figure, entries in limits.items():
        name_bench, _, name = figure.partition(".")
        if name_bench != bench:
            continue
        for row, low, high in entries:
            found = values.get(name) or []
            if not found:
                verdicts.append((row, None, "not printed"))
                continue
            if row in TYPICAL_ONLY:
                verdicts.append((row, found[-1], "typical row"))
                continue

            def margin(value):
                if low is None and high is None:
                    return np.inf
                if low is None and value < 0 and figure not in as_printed:
                    return -np.inf
                return min(np.inf if low is None else value - low, np.inf if high is None else high - value)

            worst = min(found, key=margin)
            state = "shown" if low is None and high is None else "met" if margin(worst) >= 0 else "missed"
            verdicts.append((row, worst, state))
    return verdicts


def derived(bench, values):
    """Figures that our own detector checks need, from the widths the detector bench prints."""
    if bench != "pfd":
        return {}
    widths = {}
    for tag, offset in PFD_OFFSETS_PS.items():
        up, dn = values.get(f"up_width_ps_{tag}"), values.get(f"dn_width_ps_{tag}")
        if up and dn:
            widths[offset] = up[-1] - dn[-1]
    found = {"widths": [2.0 * len(widths)]}
    if len(widths) == len(PFD_OFFSETS_PS):
        offsets = np.array(sorted(widths), dtype=float)
        found["transfer_slope"] = [float(np.polyfit(offsets, [widths[offset] for offset in sorted(widths)], 1)[0])]
    return found


def bias_at(temp):
    """The bias bench with ibn0 times R1 taken at the header's own temperature alone.

    At a crossing the temperature and resistor end differ from the corner's, so the bench's second
    temperature, whose length factor it takes from the corner's own resistor end, would be wrong.
    """
    spec = importlib.util.spec_from_file_location("bias_bench", ROOT / "benches/bias.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    corner = os.environ["SIGNOFF_CORNER"]
    bench.CROSSINGS = {corner: (int(temp) if float(temp).is_integer() else temp,)}
    sys.argv = [str(ROOT / "benches/bias.py")]
    bench.main()


def measured(command, folder, name, env=None):
    """Run a command with its output kept in the folder, and return its exit code, output and CPU seconds."""
    with open(folder / f"{name}.out", "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, text=True,
                                   env=env or os.environ.copy())
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / f"{name}.out").read_text(), usage.ru_utime + usage.ru_stime


def plan(block, crossing, folder):
    """The command that runs a block's bench at a crossing, and its environment."""
    bench = BENCHES[block]
    process, vdd, temp, end = CROSSINGS[crossing]
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": process, "SIGNOFF_PROCESS": process,
                        "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
                        "SIGNOFF_XHIGH_PO_TEMP": f"{sim.xhigh_po_temp(temp, end):.5f}"}
    if bench.deck:
        command = [sys.executable, str(ROOT / "tools/sim.py"), str(ROOT / bench.deck), "--corner", process,
                   "--vdd", str(vdd), "--temp", str(temp), "--passives", end, "--out", str(folder)]
        return command, env
    header = folder / "header.spice"
    header.write_text(sim.header(process, vdd, temp, end))
    sim.write_spiceinit(folder)
    env |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(ROOT / f"cells/{bench.cell}.spice")}
    if block == "bias":
        return [sys.executable, str(ROOT / "tools/crossings.py"), f"--bias-at={temp}"], env
    return [sys.executable, str(ROOT / bench.command)], env


def run(block, crossing, out):
    folder = (out / f"{block}_{crossing}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command, env = plan(block, crossing, folder)
    code, text, seconds = measured(command, folder, "bench", env)
    ok = code == 0
    post = BENCHES[block].post
    if ok and post:
        code, posted, more = measured([sys.executable, str(ROOT / post)], folder, "post", env)
        text += posted
        seconds += more
        ok = code == 0
    return block, crossing, ok, figures(text), seconds


def summary_line(block, crossing, ok, verdicts, count, seconds):
    shown = ", ".join(f"{row} {'' if value is None else f'{value:.4g} '}{state}" for row, value, state in verdicts)
    return (f"{block:<13} {crossing:<21} {'ran' if ok else 'FAILED':<7} {seconds / 60:5.2f}  "
            f"{shown or 'no rows; figures ' + str(count)}")


cpu_minutes = sim.cpu_minutes


def print_figures(results):
    """Every figure of every run under its crossing's name, and 1 if a run failed."""
    failed = 0
    for block, crossing, ok, values, _ in results:
        if not ok:
            print(f"{block} at {crossing}: the run failed", file=sys.stderr)
            failed = 1
        for name, found in values.items():
            for value in found:
                print(f"{name}_{crossing} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/run/crossings"))
    parser.add_argument("--record", help="write the summary here as well")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--block", action="append", choices=sorted(BENCHES), help="only these blocks")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="only these crossings")
    parser.add_argument("--figures", action="store_true",
                        help="print each run's figures as NAME_CROSSING = value, for a command bench of sign-off")
    parser.add_argument("--bias-at", type=float, help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.bias_at is not None:
        bias_at(args.bias_at)
        return

    out = Path(os.environ["SIGNOFF_DIR"]) if args.figures and "SIGNOFF_DIR" in os.environ else Path(args.out)
    limits, as_printed = configuration()
    limits = limits | OWN_ROWS
    jobs = [(block, crossing) for block in args.block or list(BENCHES) for crossing in args.crossing or list(CROSSINGS)]
    started = time.time()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], out), jobs))
    if args.figures:
        sys.exit(print_figures(results))

    lines = ["block         crossing              run     cpu_min  rows"]
    failed = 0
    total = 0.0
    for block, crossing, ok, values, seconds in results:
        bench = BENCHES[block].name
        values = values | derived(bench, values)
        verdicts = judge(bench, values, limits, as_printed)
        failed += (not ok) + sum(state in ("missed", "not printed") for _, _, state in verdicts)
        total += seconds
        lines.append(summary_line(block, crossing, ok, verdicts, len(values), seconds))
    conditions = "\n".join(f"  {name}: {p}, {v} V, {t:g} C, passives {e}, xhigh_po_temp {sim.xhigh_po_temp(t, e):.5f}"
                           for name, (p, v, t, e) in CROSSINGS.items())
    report = "\n".join(["Crossings (schematic, tools/crossings.py)", conditions, "", *lines, "",
                        f"cpu_minutes = {cpu_minutes():.1f} (runs {total / 60:.1f})", f"wall_minutes = {(time.time() - started) / 60:.1f}",
                        f"runs failed or rows missed: {failed}", ""])
    print(report)
    if args.record:
        Path(args.record).write_text(report)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
