#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oshspur import sim  # noqa: E402
from oshspur.logicbench import figures  # noqa: E402
from oshspur.top import FIRING_OFFSETS  # noqa: E402

RTL = ["pll_pkg", "pll_sync", "pll_reset_sync", "pll_xfer", "pll_fb", "pll_seq", "pll_lock", "pll_dcc",
       "pll_firing", "pll_regs", "pll_ctrl"]
BUILD_JOBS = 2


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, cwd=None, timeout=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def main():
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run/logic/bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]

    # VERILATOR BENCH
    objects = work / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    code, log = run(["verilator", "--cc", "--exe", "--build", "-j", str(BUILD_JOBS), "-Wno-fatal", "-Wno-lint",
                     "-Wno-style", "--top-module", "pll_ctrl", "-Mdir", str(objects), "-o", "pll_ctrl_tb",
                     *sources, str(ROOT / "tb/pll_ctrl_tb.cpp")])
    (work / "verilator_build.log").write_text(log)
    if code != 0:
        print(log[-3000:])
        fail("the Verilator bench did not build")

    # The firing offsets come from the table that the circuits use, so the RTL must match it.
    offsets = ",".join(str(FIRING_OFFSETS[n]) for n in range(12, 17))
    code, log = run([str(objects / "pll_ctrl_tb"), str(ROOT / "tests/cases"), offsets])
    (work / "verilator_run.log").write_text(log)
    for line in log.splitlines():
        if " = " not in line:
            print(line)
    if code != 0:
        fail(f"the Verilator bench stopped with exit code {code}")
    bench = figures(log, ["cases", "failures"])

    # ICARUS RESET TEST
    image = work / "reset.vvp"
    code, log = run(["iverilog", "-g2012", "-o", str(image), *sources, str(ROOT / "tb/pll_ctrl_reset_tb.sv")])
    (work / "icarus_build.log").write_text(log)
    if code != 0:
        print(log[-3000:])
        fail("the Icarus reset test did not build")
    code, log = run(["vvp", "-n", str(image)])
    (work / "icarus_run.log").write_text(log)
    if code != 0:
        print(log[-3000:])
        fail(f"the Icarus reset test stopped with exit code {code}")
    reset = figures(log, ["unknown_outputs"])

    cpu_minutes = sim.cpu_minutes()
    print(f"cases = {bench['cases']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")


if __name__ == "__main__":
    main()
