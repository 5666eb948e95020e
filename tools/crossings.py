#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings that the supply, temperature and passive ranges allow."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import simrun  # noqa: E402

# name: (process, vdd, temp, resistor and capacitor end)
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40.0, "high"),
    "fast_hot_low_supply": ("ff", 1.71, 125.0, "low"),
    "slow_low_passives": ("ss", 1.71, 125.0, "low"),
    "fast_high_passives": ("ff", 1.89, -40.0, "high"),
}

# block: (deck, post script or None)
BENCHES = {
    "bias": ("benches/bias.sp", None),
    "pfd": ("benches/pfd.sp", None),
    "booster_conv": ("benches/conv.sp", None),
    "booster_fire": ("benches/fire.sp", None),
    "cp": ("benches/cp.sp", None),
    "vco": ("benches/vco.sp", "benches/vco_post.py"),
    "fbdiv": ("benches/divider.sp", None),
    "outbuf": ("benches/outbuf.sp", None),
}

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every 'name = number' line of a run's output, the last value of each name kept."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def rows(config=ROOT / "signoff/oshspur.toml"):
    """Spec rows of the configuration and the lock it includes, as figure -> [(row, min, max)]."""
    found = {}
    data = tomllib.loads(Path(config).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    for spec in specs:
        if spec.get("stretch"):
            continue
        found.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return found


def judge(bench, values, limits):
    """Rows of this bench met or missed by the values, and rows whose figure the run did not print."""
    verdicts = []
    for figure, entries in limits.items():
        name_bench, _, name = figure.partition(".")
        if name_bench != bench:
            continue
        for row, low, high in entries:
            if name not in values:
                verdicts.append((row, None, "not printed"))
                continue
            value = values[name]
            met = (low is None or value >= low) and (high is None or value <= high)
            verdicts.append((row, value, "met" if met else "missed"))
    return verdicts


def run(block, crossing, out):
    deck, post = BENCHES[block]
    process, vdd, temp, end = CROSSINGS[crossing]
    folder = out / f"{block}_{crossing}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "tools/simrun.py"), str(ROOT / deck), "--corner", process,
               "--vdd", str(vdd), "--temp", str(temp), "--passives", end, "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    ok = done.returncode == 0
    if ok and post:
        posted = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, capture_output=True, text=True,
                                env=os.environ | {"SIGNOFF_DIR": str(folder)})
        text += posted.stdout + posted.stderr
        ok = posted.returncode == 0
    return block, crossing, ok, figures(text), text


def bench_of(block):
    return Path(BENCHES[block][0]).stem


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/run/crossings"))
    parser.add_argument("--record", help="write the summary here as well")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--block", action="append", choices=sorted(BENCHES), help="only these blocks")
    args = parser.parse_args()
    out = Path(args.out)
    blocks = args.block or list(BENCHES)
    limits = rows()
    jobs = [(block, crossing) for block in blocks for crossing in CROSSINGS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], out), jobs))

    lines = ["block         crossing              run     rows"]
    failed = 0
    for block, crossing, ok, values, _ in results:
        verdicts = judge(bench_of(block), values, limits)
        missed = [v for v in verdicts if v[2] != "met"]
        failed += (not ok) + len(missed)
        summary = ", ".join(f"{row} {'' if value is None else f'{value:.4g} '}{state}" for row, value, state in verdicts)
        lines.append(f"{block:<13} {crossing:<21} {'ran' if ok else 'FAILED':<7} {summary or 'no rows; figures ' + str(len(values))}")
    process_text = "\n".join(f"  {name}: {p}, {v} V, {t:g} C, passives {e}, xhigh_po_temp {simrun.xhigh_po_temp(t, e):.5f}"
                             for name, (p, v, t, e) in CROSSINGS.items())
    report = "\n".join(["Crossings (schematic, tools/crossings.py)", process_text, "", *lines, "",
                        f"runs failed or rows missed: {failed}", ""])
    print(report)
    if args.record:
        Path(args.record).write_text(report)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
