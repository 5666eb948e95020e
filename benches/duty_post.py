#!/usr/bin/env python3
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oshspur import duty  # noqa: E402
from oshspur.measure import read_wrdata  # noqa: E402

TARGETS_MHZ = (600, 800)
FREQUENCY_TOLERANCE = 0.02
ANALYSIS = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)")
# ngspice's analysis time is wall-clock, so the deck prints its own CPU from /proc (oshspur/ngspice_cpu.py).
NGSPICE_CPU = re.compile(r"(?m)^ngspice_cpu_minutes = (\S+)$")


def figures(folder):
    """Figures of every target the deck trimmed, and the reasons for those it could not."""
    log = (folder / "run.log").read_text(errors="replace")
    if not ANALYSIS.search(log):
        raise ValueError("run.log holds no analysis time, so the transient did not finish")
    cpu = NGSPICE_CPU.findall(log)
    if not cpu:
        raise ValueError("run.log holds no ngspice_cpu_minutes line, so the deck's CPU time is unknown")
    try:
        ngspice_minutes = float(cpu[-1])
    except ValueError:
        raise ValueError(f"ngspice_cpu_minutes is {cpu[-1]!r}, not a number") from None

    search = duty.read_search(folder / "duty_search.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines, failures = [], []
    waves = None
    for target in TARGETS_MHZ:
        if target not in search:
            raise ValueError(f"no search result for {target} MHz")
        found = search[target]
        failure = duty.search_failure(target, found, FREQUENCY_TOLERANCE)
        if failure:
            failures.append(failure)
            continue

        missing = {"code_straight", "code_chopped", "trim", "power_mw", "probes", "trial_ns"} - set(found)
        if missing:
            raise ValueError(f"{target} MHz: {sorted(missing)} missing from the search results")

        # The deck rounds the chopped mean itself. A different code here means that the
        # two disagree on the rule, and the figure would not be the logic's.
        kept = duty.chopped_mean(int(found["code_straight"]), int(found["code_chopped"]))
        if kept != found["trim"]:
            raise ValueError(f"{target} MHz: deck kept code {found['trim']:g}, the chopped mean is {kept}")

        if waves is None:
            windows = duty.read_windows(folder / "duty_windows.txt")
            waves = read_wrdata(folder / "duty_out.txt")
        if target not in windows:
            raise ValueError(f"no measurement window for {target} MHz")
        start, stop = windows[target]
        percent = duty.duty_cycle(waves["time"], waves["v(out)"], vdd / 2, start, stop)
        lines += [f"duty{target}_pct = {percent:.3f}",
                  f"trim{target} = {kept}",
                  f"code_straight{target} = {int(found['code_straight'])}",
                  f"code_chopped{target} = {int(found['code_chopped'])}",
                  f"band{target} = {int(found['band'])}",
                  f"vctrl{target}_v = {found['vctrl']:.3f}",
                  f"f{target}_mhz = {found['f_mhz']:.1f}",
                  f"probes{target} = {int(found['probes'])}",
                  f"trial{target}_ns = {found['trial_ns']:.1f}",
                  f"outbuf_power{target}_mw = {found['power_mw']:.3f}"]

    lines.append(f"cpu_minutes = {ngspice_minutes + time.process_time() / 60:.2f}")
    return lines, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_VDD"):
        sys.exit("duty_post: SIGNOFF_DIR or SIGNOFF_VDD is not set")
    try:
        lines, failures = figures(Path(folder))
    except (OSError, ValueError) as error:
        sys.exit(f"duty_post: {error}")

    # The figures of a reached target are printed for the record even when the other one
    # fails, and the run still fails as a whole.
    print("\n".join(lines))
    if failures:
        sys.exit("duty_post: " + "; ".join(failures))


if __name__ == "__main__":
    main()
