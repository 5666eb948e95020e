#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

PROC = Path("/proc")


def read_stat(pid, proc=PROC):
    """Command name, parent and CPU clock ticks (user plus system) of one process."""
    text = (Path(proc) / str(pid) / "stat").read_text()
    opened, closed = text.find("("), text.rfind(")")
    if opened < 0 or closed < opened:
        raise ValueError(f"process {pid}: stat has no command name")
    fields = text[closed + 1:].split()
    if len(fields) < 13:
        raise ValueError(f"process {pid}: stat has {len(fields)} fields after the name, expected at least 13")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise ValueError(f"process {pid}: stat fields are not numbers") from None
    return text[opened + 1:closed], parent, user + system


def ngspice_seconds(pid=None, proc=PROC, name="ngspice", ticks=None):
    """CPU seconds of the nearest process named ngspice among pid and its ancestors."""
    pid = os.getppid() if pid is None else pid
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    seen = set()
    while pid > 0 and pid not in seen:
        seen.add(pid)
        command, parent, used = read_stat(pid, proc)
        if command == name:
            return used / ticks
        pid = parent
    raise LookupError(f"no {name} process above this one")


# A deck prints its CPU time with 'shell python3 $ROOT/oshspur/ngspice_cpu.py' as the last line of
# its .control block, because ngspice's own rusage times (analysis and elapsed) are wall-clock.
def main():
    parser = argparse.ArgumentParser(description="CPU time of the ngspice process above this one.")
    parser.add_argument("--name", default="cpu_minutes", help="figure name to print")
    args = parser.parse_args()
    try:
        seconds = ngspice_seconds()
    except (OSError, ValueError, LookupError) as error:
        sys.exit(f"ngspice_cpu: {error}")
    print(f"{args.name} = {seconds / 60:.2f}")


if __name__ == "__main__":
    main()
