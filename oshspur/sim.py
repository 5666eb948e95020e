import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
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
STORED = {}  # decks read from the deck store, by deck name: the run folder that ran them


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
    failed matches raises SimulationError, and the log stays beside the deck. Under signoff a deck
    that another bench of the same sign-off run has already run is read from the deck store.
    """
    folder = Path(folder)
    if text is not None:
        (folder / f"{name}.sp").write_text(text)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    store = store_folder(folder)
    if store is None:
        return _run(folder, name, failed)
    key = deck_key(folder, name)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        entry = store / key
        if (entry / "origin.json").exists():
            return _read_stored(entry, folder, name, failed)
        before = _files(folder)
        log = _run(folder, name, failed)
        _store(entry, folder, name, before)
        return log


def _run(folder, name, failed):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or failed.search(log):
        raise SimulationError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


# DECK STORE
# A bench's decks that another bench of the same sign-off run has run already (the block fits of
# model and loop, the ring preset and the whole loop of loop and inlock at tt) are read from the
# store of that run. The key holds the deck, every subcircuit that it instantiates, the content of
# every other file that it reads and the simulator, so a planted fault reruns exactly the decks that
# hold the faulted cell.

OUTPUT_COMMANDS = {"wrdata", "write", "echo", "print", "eprvcd", "eprint", "wrs2p", "hardcopy"}
STAMPED_SIZE = 8 << 20  # files larger than this are keyed by size and time, not content
INLINE_COMMENT = re.compile(r"(\s\$|;).*$")


def store_folder(folder):
    """The deck store of the sign-off run that a run folder belongs to, or None outside sign-off.

    signoff runs a bench in RUN/spec/BENCH/CORNER, and the rerun of a planted fault in
    MAIN/faults/FAULT/run/spec/BENCH/CORNER, whose store is the main run's.
    """
    if "SIGNOFF_DIR" not in os.environ:
        return None
    bench = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder = Path(folder).resolve()
    if len(bench.parents) < 3 or bench.parents[1].name != "spec" or not (folder == bench or bench in folder.parents):
        return None
    run_root = bench.parents[2]
    if run_root.name == "run" and len(run_root.parents) > 2 and run_root.parents[1].name == "faults":
        run_root = run_root.parents[2]
    return run_root / "decks"


def _digest(path):
    stat = path.stat()
    if stat.st_size > STAMPED_SIZE or _is_kit_file(path):
        return f"{path} {stat.st_size} {stat.st_mtime_ns}"
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _is_kit_file(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and str(Path(path).resolve()).startswith(str(Path(root).resolve()) + os.sep)


def _logical_lines(text):
    """Lines with continuations joined and whole-line comments left out."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.rstrip())
    return lines


def _existing(folder, token):
    token = token.strip().strip("()[],").strip('"').strip("'")
    if not token or len(token) > 4096:
        return None
    path = Path(token) if token.startswith("/") else Path(folder) / token
    try:
        return path.resolve() if path.is_file() else None
    except OSError:
        return None


def deck_key(folder, name):
    """Hash of what a deck's run depends on: its text, its project includes pruned to the subcircuits
    that it instantiates, the size and time of the kit's files, the content of every other file it
    names, the .spiceinit and the simulator."""
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    top, subcircuits, stamps = [], {}, []

    def take(path, depth):
        if depth > 20:
            raise SimulationError(f"{deck}: includes nested too deep at {path}")
        current = None
        for line in _logical_lines(path.read_text(errors="replace")):
            words = INLINE_COMMENT.sub("", line).split()
            if not words:
                continue
            head = words[0].lower()
            if head in (".include", ".inc", ".lib") and len(words) > 1:
                included = _existing(path.parent, words[1]) or _existing(folder, words[1])
                if included is None:
                    raise SimulationError(f"{deck}: no file {words[1]} to include")
                if _is_kit_file(included) or included.stat().st_size > STAMPED_SIZE:
                    stamps.append(" ".join([head, _digest(included)] + words[2:]))
                else:
                    take(included, depth + 1)
            elif head == ".subckt" and len(words) > 1:
                current = words[1].lower()
                subcircuits[current] = [line]
            elif head == ".ends" and current is not None:
                subcircuits[current].append(line)
                current = None
            elif current is not None:
                subcircuits[current].append(line)
            else:
                top.append(line)

    take(deck, 0)

    # Subcircuits reached from the top through instance lines, whose last word without '=' names them
    used, queue = set(), list(top)
    while queue:
        words = INLINE_COMMENT.sub("", queue.pop()).split()
        if len(words) < 2 or not words[0].lower().startswith("x"):
            continue
        target = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
        if target in subcircuits and target not in used:
            used.add(target)
            queue += subcircuits[target][1:]

    # Files the deck reads at run time: compiled models, co-simulation libraries and data
    inputs = []
    for line in top + [line for used_name in used for line in subcircuits[used_name]]:
        words = INLINE_COMMENT.sub("", line).split() if not line.lstrip().startswith(("echo", "shell")) else line.split()
        if not words or words[0].lower() in OUTPUT_COMMANDS:
            continue
        for word in words:
            for token in word.split("="):
                path = _existing(folder, token)
                if path and path != deck:
                    inputs.append(f"{path.name} {_digest(path)}")

    text = "\n".join(top + sorted("\n".join(subcircuits[used_name]) for used_name in used) + sorted(stamps) + sorted(inputs))
    for place, token in ((folder, "@FOLDER@"), (Path(os.environ.get("SIGNOFF_DIR", folder)).resolve(), "@BENCH@"),
                         (Path(__file__).resolve().parent.parent, "@ROOT@")):
        text = text.replace(str(place), token)
    spiceinit = (folder / ".spiceinit").read_text() if (folder / ".spiceinit").exists() else ""
    simulator = shutil.which("ngspice") or "ngspice"
    simulator = f"{simulator} {_digest(Path(simulator))}" if Path(simulator).exists() else simulator
    return hashlib.sha256("\0".join([text, spiceinit, simulator]).encode()).hexdigest()[:32]


def _files(folder):
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns) for path in folder.iterdir() if path.is_file()}


def _store(entry, folder, name, before):
    scratch = entry.with_name(entry.name + f".{os.getpid()}")
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    after = _files(folder)
    written = sorted(file for file, stamp in after.items() if before.get(file) != stamp and file != f"{name}.sp")
    for file in written:
        shutil.copy2(folder / file, scratch / file)
    (scratch / "origin.json").write_text(json.dumps({"folder": str(folder), "name": name, "files": written,
                                                     "cpu_s": CPU_SECONDS.get(name)}))
    scratch.rename(entry)


def _read_stored(entry, folder, name, failed):
    origin = json.loads((entry / "origin.json").read_text())
    for file in origin["files"]:
        target = file.replace(origin["name"], name, 1) if file.startswith(origin["name"] + ".") else file
        shutil.copy2(entry / file, folder / target)
    CPU_SECONDS[name] = 0.0
    STORED[name] = origin["folder"]
    log = (folder / f"{name}.log").read_text()
    if failed.search(log):
        raise SimulationError(f"ngspice failed in {name} (stored run of {origin['folder']}); see {folder / (name + '.log')}")
    return log


def stored_lines():
    """One comment line for each deck that this bench read from the deck store, naming the run folder that ran it."""
    return [f"* deck {name} read from the deck store, run in {origin}" for name, origin in STORED.items()]


def cpu_minutes():
    """CPU time of this process and every finished child, in minutes."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() + children.ru_utime + children.ru_stime) / 60
