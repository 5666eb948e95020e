import os
import re
import resource
import subprocess
import time
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
FAILED = re.compile(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small")

CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 125), "ff": ("ff", 1.89, -40)}
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
SHEET_OHMS = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}

# At ff and -40 C gmin and source stepping fail on the whole top, because the booster's switched
# capacitors leave nodes that only leakage defines. ngspice's default transient operating point
# (10 us with the ring free) then runs for hours, and 2 ns left a TSPC node bootstrapped above the
# rail, so the .control block of a whole-top deck bounds it to 20 ns in 100 ps steps.
OPERATING_POINT = "optran 0 1 1 100p 20n 0"

CPU_SECONDS = {}  # ngspice CPU of each deck run, by deck name


class SimulationError(RuntimeError):
    pass


# KIT MODELS

def kit_library():
    """The kit's combined model library under $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no sky130A model library at {path}")
    return path


def xhigh_po_temp(temp, end="nom"):
    """Length factor that stands in for the xhigh_po body's temperature coefficient, which ngspice drops.

    The kit gives tc1 = -1.47e-3 - 5e-7 * rs and tc2 = 2.7e-6 per K about 25 C, rs being the sheet
    resistance at the resistor end.
    """
    rs = SHEET_OHMS[end]
    delta = temp - 25.0
    return 1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta**2


def models(corner, end=None):
    """The kit's section for the corner's transistors, with its resistors and capacitors at the corner's own end or the one given."""
    library = kit_library()
    section = re.search(rf"(?ms)^\.lib {CORNERS[corner][0]}[ \t]*$(.*?)^\.endl", library.read_text())[1]
    lines = []
    for line in section.split("\n"):
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith(".lib"):
            lines.append(f".lib {library.parent / words[1]} {words[2]}")
        elif line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    end = end or PASSIVES[corner]
    if end not in SHEET_OHMS:
        raise KeyError(f"no resistor and capacitor end {end!r}")
    if end != "nom":
        body = body.replace("res_nom", f"res_{end}").replace("cap_nom", f"cap_{end}")
        body = body.replace("res_typical__cap_typical", f"res_{end}__cap_{end}")
    return body + "\n"


def header(corner, vdd=None, temp=None, end=None):
    _, nominal_vdd, nominal_temp = CORNERS[corner]
    vdd = nominal_vdd if vdd is None else vdd
    temp = nominal_temp if temp is None else temp
    end = end or PASSIVES[corner]
    factor = xhigh_po_temp(temp, end)
    return models(corner, end) + f".temp {temp}\n.param vdd={vdd}\n.param xhigh_po_temp={factor:.5f}\n" \
        + ".option method=trap klu noopiter\n"


# RUN FOLDERS

def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def bench_setup(corner, out, default, cells):
    """Run folder, model header, cell netlist and supply of a bench.

    Under signoff they come from its environment. A hand run writes the corner's header, the
    named cells and the .spiceinit into out, or into build/run/DEFAULT.
    """
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    root = Path(__file__).resolve().parent.parent
    folder = write_spiceinit(Path(out).resolve() if out else root / "build/run" / default)
    head = folder / "header.spice"
    head.write_text(header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(Path(cell).read_text() if "/" in str(cell) else (root / "cells" / f"{cell}.spice").read_text()
                                 for cell in cells))
    return folder, head, netlist, CORNERS[corner][1]


# NGSPICE

def run(folder, name, text=None, failed=FAILED):
    """Run NAME.sp in folder with ngspice in batch mode and return its log.

    The deck is written first when its text is given. A non-zero exit or a line of the log that
    failed matches raises SimulationError, and the log stays beside the deck.
    """
    folder = Path(folder)
    if text is not None:
        (folder / f"{name}.sp").write_text(text)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or failed.search(log):
        raise SimulationError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


def cpu_minutes():
    """CPU time of this process and every finished child, in minutes."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() + children.ru_utime + children.ru_stime) / 60
