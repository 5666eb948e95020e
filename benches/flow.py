#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import sim  # noqa: E402
from oshspur.flowreport import FlowReportError, figures  # noqa: E402

FLOW_MINUTES = 40


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on pll_ctrl, sky130hd, slow and fast corners")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args()

    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")

    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()

    # Every run builds from the RTL: an earlier run's results would let make skip steps.
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    log = work / "flow.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"the flow did not finish within {FLOW_MINUTES} minutes (log {log})")
    if result.returncode != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-40:]))
        fail(f"the flow stopped with exit code {result.returncode} (log {log})")

    try:
        found = figures(work)
    except FlowReportError as error:
        fail(str(error))

    print(f"route_drc = {found['route_drc']}")
    print(f"antenna_nets = {found['antenna_nets']}")
    print(f"design_rule_violations = {found['design_rule_violations']}")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"worst setup slack at the {found['setup_corner']} corner, worst hold slack at the {found['hold_corner']} corner")
    print(f"area_um2 = {found['area_um2']:.0f}")
    print(f"power_mw = {found['power_mw']:.3f}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
