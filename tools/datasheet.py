#!/usr/bin/env python3
"""Datasheet of the macro and the README's results table, written from a sign-off run folder."""

import argparse
import ast
import json
import math
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import bench_times, results_table  # noqa: E402
from tools.results_table import NUMBER, limit_text, logged_values, margin, point_folder  # noqa: E402

CELLS = ["bias", "pfd", "booster_conv", "booster_seq", "booster_fire", "cp", "lpf", "vco", "fbdiv", "outbuf"]
CORNERS = ["tt", "ss", "ff"]
DEFAULT_RUN = "build/signoff/oshspur"

# Drawn area over device area, assumed: transistors with their contacts, wells and local wiring, and MIM plates
# and resistor bodies with their enclosures and spacing
OVERHEAD = {"transistor": 10.0, "passive": 1.25}

# Diffusion length beside each gate where a device gives no ad or as, as the cells write it (w * 0.29)
DIFFUSION_UM = 0.29

SPURS = {"booster": "spurs_booster.txt", "bypassed": "spurs_bypassed.txt"}
SPUR_KEYS = ("spur50_dbc", "spur200_dbc", "floor_dbc", "ripple_spur50_dbc", "steps_per_cycle", "cpu_minutes")
POWER_KEYS = (*CELLS, "total")

# Pins of the analog top that pll_ctrl does not drive or read
ANALOG_PINS = {
    "vdd": ("supply", "1.8 V supply of every block"),
    "vss": ("ground", "Ground of every block"),
    "clk_out": ("out", "Output clock, 600 to 800 MHz, after the duty corrector"),
    "vctrl": ("analog", "Control voltage of the ring, at the loop filter"),
}

COMMIT_LINE = re.compile(r"\b[0-9a-f]{7,40}\b")


# RECORDED RUNS

def key_values(path, keys):
    """First line (command and commit) and the numeric 'key = value' lines of a recorded run.

    A missing key, a value that is not a number or a line of another form fails.
    """
    lines = Path(path).read_text().splitlines()
    if not lines or not COMMIT_LINE.search(lines[0]) or re.fullmatch(rf"\s*\w+\s*=\s*{NUMBER}\s*", lines[0]):
        raise ValueError(f"{path}: the first line must name the command and the commit")
    values = {}
    for line in lines[1:]:
        if not line.strip() or line.lstrip().startswith(("#", "*")):
            continue
        found = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not found:
            if re.fullmatch(r"\s*\w+\s*=.*", line) and line.split("=")[0].strip() not in keys:
                continue
            raise ValueError(f"{path}: cannot read the line {line!r}")
        values[found[1]] = float(found[2])
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    return lines[0].strip().lstrip("#*").strip(), values


def recorded(path, keys):
    """key_values of a recorded run, or None when it has not been run."""
    return key_values(path, keys) if Path(path).is_file() else None


# DEVICE AREA

def _number(text, scope):
    """A netlist value: a number with an optional SPICE scale, or a braced expression of parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return _evaluate(ast.parse(text[1:-1], mode="eval").body, scope)
    found = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?", text, re.I)
    if not found:
        if text in scope:
            return scope[text]
        raise ValueError(f"cannot read the value {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(found[1]) * scale.get((found[2] or "").lower(), 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _evaluate(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in scope:
            raise ValueError(f"unknown parameter {node.id}")
        return scope[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, scope), _evaluate(node.right, scope))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, scope)
    raise ValueError(f"cannot evaluate {ast.unparse(node)}")


def subcircuits(text):
    """Subcircuit name -> (default parameters, instance lines), from SPICE text."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1]] = (defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current[1].append(words[1:])
    return found


def device_area(model, parameters, scope):
    """Kind and area in um2 of one kit device: gate and diffusion of a transistor, or a MIM plate or resistor body."""
    def value(name, default=None):
        if name in parameters:
            return _number(parameters[name], scope)
        if default is None:
            raise ValueError(f"{model} without {name}")
        return default

    count = value("m", 1.0)
    if re.search(r"__[np]fet_", model):
        width, length = value("w"), value("l")
        diffusion = value("ad", width * DIFFUSION_UM) + value("as", width * DIFFUSION_UM)
        return "transistor", count * (width * length + diffusion)
    if "__cap_mim_" in model:
        return "passive", count * value("w") * value("l")
    if "__res_" in model:
        width = re.search(r"_(\d+)p(\d+)$", model)
        width = float(f"{width[1]}.{width[2]}") if width else value("w")
        return "passive", count * width * value("l")
    raise ValueError(f"no area rule for {model}")


def cell_area(text, name, scope=None, _depth=0):
    """Device area in um2 by kind of a subcircuit and every subcircuit it instantiates."""
    blocks = subcircuits(text)
    if name not in blocks:
        raise ValueError(f"no subcircuit {name}")
    if _depth > 20:
        raise ValueError(f"subcircuit {name} nests too deep")
    defaults, instances = blocks[name]
    scope = dict(scope or {})
    for key, default in defaults.items():
        scope.setdefault(key, _number(default, scope))
    total = dict.fromkeys(OVERHEAD, 0.0)
    for words in instances:
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        target = [word for word in words if "=" not in word][-1]
        if target.startswith("sky130_fd_pr__"):
            kind, area = device_area(target, parameters, scope)
            total[kind] += area
        elif target in blocks:
            inner = {key: _number(value, scope) for key, value in parameters.items() if key != "m"}
            count = _number(parameters["m"], scope) if "m" in parameters else 1.0
            for kind, area in cell_area(text, target, inner, _depth + 1).items():
                total[kind] += count * area
        else:
            raise ValueError(f"subcircuit {name} instantiates {target}, which the text does not define")
    return total


def estimate(areas):
    return sum(OVERHEAD[kind] * area for kind, area in areas.items())


def cells_area(folder, names=CELLS):
    # The resistor lengths read the corner factor xhigh_po_temp, taken here at 1
    return {name: cell_area((Path(folder) / f"{name}.spice").read_text(), name, {"xhigh_po_temp": 1.0}) for name in names}


# PINS AND REGISTERS

def markdown_table(text, heading):
    """Rows of the first table under a heading of a Markdown text, as lists of cells."""
    section = re.search(rf"(?ms)^#+ {re.escape(heading)}\s*$(.*?)(?=^#+ |\Z)", text)
    if not section:
        raise ValueError(f"no heading {heading}")
    lines = [line for line in section[1].splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise ValueError(f"no table under {heading}")
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]


def top_ports(text, name="pll"):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ValueError(f"no subcircuit {name}")


def pins(spice_text, logic_text):
    """Pin rows of the analog top: name with its bit range, direction, width and function.

    Direction and function come from pll_ctrl's port table, seen from the macro's side.
    """
    logic = {}
    for cells in markdown_table(logic_text, "Ports")[2:]:
        names = re.fullmatch(r"(\w+?)(\d+) \.\. (\w+?)(\d+)", cells[0])
        expanded = [f"{names[1]}{k}" for k in range(int(names[2]), int(names[4]) + 1)] if names else [cells[0]]
        for port in expanded:
            logic[port] = cells[1], cells[3]
    groups = {}
    for port in top_ports(spice_text):
        bus = re.fullmatch(r"(\w+?)_?(\d+)", port)
        base = port if port in logic or port in ANALOG_PINS or not bus else bus[1]
        groups.setdefault(base, []).append(port)
    rows = []
    for base, members in groups.items():
        width = len(members)
        shown = base if width == 1 and members[0] == base else f"{base}[{width - 1}:0]"
        if base in ANALOG_PINS:
            direction, function = ANALOG_PINS[base]
        elif base == "ref" and "ref_clk" in logic:
            direction, function = "in", logic["ref_clk"][1]
        elif base in logic:
            direction = {"out": "in", "in": "out"}[logic[base][0]]
            function = logic[base][1]
        else:
            raise ValueError(f"pin {shown} of the analog top is neither a port of pll_ctrl nor a known analog pin")
        rows.append((shown, direction, width, function))
    return rows


# FIGURES OF THE RUN

def run_commit(folder):
    """Commit and state of the repository that holds the run folder, read now."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
        if done.returncode:
            raise ValueError(f"git {' '.join(arguments)} in {folder}: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    return commit, dirty


def report(run):
    data = json.loads((Path(run) / "report.json").read_text())
    if "verdict" not in data or "checks" not in data:
        raise ValueError(f"{run}/report.json has no verdict or checks")
    return data


def bench_figure(run, bench, corner, name):
    """Last 'name = number' that a bench printed at a corner, or None."""
    found = logged_values(Path(run) / "spec" / bench / point_folder(corner), name)
    return found[-1] if found else None


def flow_area(run, runs_folder):
    """Logic area from the flow bench of the run, else from a recorded flow run, else None."""
    flow = Path(run) / "spec/flow"
    for folder in sorted(flow.glob("*")) if flow.is_dir() else []:
        found = logged_values(folder, "area_um2")
        if found:
            return found[-1], f"flow bench, {folder.relative_to(Path(run))}"
    recorded_flow = Path(runs_folder) / "flow.txt"
    if recorded_flow.is_file():
        found = re.findall(rf"(?m)^\s*area_um2\s*=\s*({NUMBER})\s*$", recorded_flow.read_text())
        if found:
            return float(found[-1]), "doc/runs/flow.txt"
    return None


# TEXT

def number(value, digits=4):
    return f"{value:.{digits}g}"


def table_lines(header, rows):
    return [f"| {' | '.join(header)} |", "|---" * len(header) + "|"] + [f"| {' | '.join(map(str, row))} |" for row in rows]


def margin_text(row, value):
    """Margin of a figure to the row's limit in the row's unit, a level in dB for a row in dBc."""
    unit = {"dBc": "dB"}.get(row.get("unit"), row.get("unit"))
    return f"{margin(row, value):+.4g}" + (f" {unit}" if unit else "")


def results_section(entries, group):
    rows = []
    for entry in entries:
        row = entry["row"]
        for corner in entry["corners"]:
            text = entry["cells"].get(corner)
            if text is None:
                continue
            worst = entry["worst"].get(corner)
            rows.append((row["name"], corner, text, limit_text(row), "" if worst is None else margin_text(row, worst),
                         entry["sources"].get(corner, "").replace(f" at {corner}", ""), entry["runs"].get(corner, "")))
    return [f"### {group}", ""] + table_lines(["Row", "Corner", "Figure", "Limit", "Margin", "Source", "Run"], rows) + [""]


def write(args):
    run, conv_run = Path(args.run), Path(args.layout_run)
    commit, dirty = run_commit(run)
    verdict = report(run)["verdict"]
    lines = ["# oshspur datasheet", "",
             f"Generated by `make datasheet{'' if args.run_name == DEFAULT_RUN else f' RUN={args.run_name}'}`, which "
             f"runs tools/datasheet.py, from the sign-off run folder {args.run_name} (verdict SIGNOFF {verdict}) and, for "
             f"booster_conv's layout, {args.layout_run_name}. "
             f"The run folder does not record its commit, so the commit named here, {commit}"
             + (" with uncommitted changes" if dirty else "")
             + ", is the HEAD of the repository that held the run when this file was written. Edit the script, not this file.",
             ""]

    lines += ["oshspur is a 600 to 800 MHz integer-N charge-pump PLL on SKY130 for the clock of a DRAM interface. "
              "It multiplies a 50 MHz reference by N = 12 to 16. A spur-frequency booster between the detector and the pump "
              "samples each detector pulse and replays it four times a reference cycle at a quarter of the pump current, so "
              "the pump ripple moves from 50 MHz to 200 MHz. Every analog block is a hand-written transistor netlist, "
              "booster_conv is drawn, and pll_ctrl is synthesisable SystemVerilog.", ""]

    # PINS AND REGISTERS
    logic_text = (ROOT / "doc/logic.md").read_text()
    lines += ["## Pins", "",
              "Pins of the analog top (cells/pll.spice). Direction and function of the pins that pll_ctrl drives or reads "
              "come from its port table in doc/logic.md.", ""]
    lines += table_lines(["Pin", "Direction", "Width", "Function"], pins((ROOT / "cells/pll.spice").read_text(), logic_text))
    registers = markdown_table(logic_text, "Registers")
    lines += ["", "## Registers", "",
              "pll_ctrl's registers, from doc/logic.md. Reset values are in brackets.", ""]
    lines += [f"| {' | '.join(cells)} |" for cells in registers] + [""]

    # RESULTS
    entries, _ = results_table.entries(args.config, run)
    lines += ["## Results", "",
              "Every row at every corner it is judged at, with the worst figure's margin to its limit (negative outside it). "
              "A row with mismatch samples gives the range over its samples, and its margin is that of the worst sample. "
              "Source names the netlists that made the figure: the model, the schematic with booster_conv extracted "
              "(capacitance only), or the extracted layout alone. At ss and ff the loop rows come from the settling run, "
              "whose ring, divider and firing taps are the model's fitted ring. Run is the bench's folder in the run folder.", ""]
    by_file = {}
    for entry in entries:
        by_file.setdefault(Path(entry["row"]["file"]).name, []).append(entry)
    names = {"oshspur.limits.toml": "Rows of the specification", "oshspur.toml": "Rows of the project"}
    for name, group in by_file.items():
        lines += results_section(group, names.get(name, f"Rows of {name}"))
    layout_entries, _ = results_table.entries(ROOT / "signoff/booster_conv.toml", conv_run)
    lines += results_section(layout_entries, f"Rows of booster_conv alone, in {args.layout_run_name} "
                                             f"(verdict SIGNOFF {report(conv_run)['verdict']})")

    # BAND MAP
    lines += ["## Band map", "",
              f"![Band map](plots/bandmap.png)", "",
              f"The ring's sixteen bands over the pump's output window at tt, ss and ff, drawn by `tools/plot_tuning.py` "
              f"from the vco bench's band maps in {args.run_name}/spec/vco (schematic). The lower panels give Kvco/f "
              f"against its mid-window value.", ""]
    band_rows = []
    for corner in CORNERS:
        low, high = (bench_figure(run, "vco", corner, name) for name in ("f_min_mhz", "f_max_mhz"))
        overlap = bench_figure(run, "vco", corner, "overlap_pct")
        if None in (low, high, overlap):
            raise ValueError(f"{run}/spec/vco/{corner}: no f_min_mhz, f_max_mhz or overlap_pct")
        band_rows.append((corner, number(low), number(high), number(overlap)))
    lines += table_lines(["Corner", "Lowest (MHz)", "Highest (MHz)", "Least band overlap (%)"], band_rows) + [""]

    # STEP RESPONSE
    step_rows = []
    for corner in CORNERS:
        folder = run / "spec/loop" / corner
        figures = [bench_figure(run, "loop", corner, name) for name in
                   ("n", "lock_error_ps", "gain_transistor", "gain_model", "gain_model_vs_transistor_pct", "step_error_pct")]
        if None in figures:
            raise ValueError(f"{folder}: the loop bench's step figures are not all there")
        form = results_table.run_form(folder)
        step_rows.append((corner, "whole transistor loop" if form == "whole_loop" else "settling run, fitted ring",
                          *(number(value) for value in figures)))
    lines += ["## Step response", "",
              "![Phase step](plots/step_response.png)", "",
              f"The loop's response to a 0.5 ns phase step, transistors against the behavioural model, drawn by `tools/plot_step.py` from the loop bench's phase_error.txt and "
              f"model_phase_error.txt in {args.run_name}/spec/loop. At tt the transistor curve is the whole transistor loop "
              f"with booster_conv extracted. At ss and ff it is the settling run, whose ring, divider and firing taps are "
              f"the model's fitted ring. Each gain is the factor on the linear loop's gain that best fits that run's "
              f"response, and step_error is the largest difference among the model, the transistors and the linear "
              f"loop.", ""]
    lines += table_lines(["Corner", "Run", "N", "Lock error (ps)", "Gain, transistors", "Gain, model",
                          "Model against transistors (%)", "step_error (%)"], step_rows) + [""]

    # SPURS
    lines += spur_section(Path(args.runs)) + noise_section(run, args) + area_section(run, conv_run, args)
    lines += power_section(Path(args.runs), run, args) + time_section(run, args)

    text = "\n".join(lines).rstrip() + "\n"
    Path(args.out).write_text(text)
    if args.readme:
        opening = (f"From the sign-off run in {args.run_name}, verdict SIGNOFF {verdict}, at commit {commit}"
                + (" with uncommitted changes" if dirty else "") + ". doc/datasheet.md gives each figure's margin and run.\n\n")
        Path(args.readme).write_text(results_table.into_readme(args.readme, opening + results_table.table(args.config, run)))


def spur_section(runs):
    found = {mode: recorded(runs / file, SPUR_KEYS) for mode, file in SPURS.items()}
    lines = ["## Spurs, booster engaged and bypassed", ""]
    if not any(found.values()):
        return lines + ["Not run yet: doc/runs/spurs_booster.txt and doc/runs/spurs_bypassed.txt are not there.", ""]
    if (ROOT / "doc/plots/spur_spectrum.png").is_file():
        lines += ["![Spur spectrum](plots/spur_spectrum.png)", ""]
    rows = []
    for mode, result in found.items():
        if result is None:
            rows.append((mode, "not run yet", "", "", "", "", "", ""))
            continue
        first, values = result
        rows.append((mode, *(number(values[key]) for key in SPUR_KEYS), first))
    lines += [f"The in-lock transistor run at tt with booster_conv extracted, recorded in doc/runs/ (first line of each "
              f"file in the last column).", ""]
    lines += table_lines(["Booster", "50 MHz (dBc)", "200 MHz (dBc)", "Floor (dBc)", "50 MHz from vctrl ripple (dBc)",
                          "Steps a VCO cycle", "CPU (min)", "Run"], rows) + [""]
    if all(found.values()):
        booster, bypassed = found["booster"][1], found["bypassed"][1]
        lines += [f"Engaging the booster moves the 50 MHz spur by {booster['spur50_dbc'] - bypassed['spur50_dbc']:+.1f} dB "
                  f"and the 200 MHz spur by {booster['spur200_dbc'] - bypassed['spur200_dbc']:+.1f} dB. A spur at or "
                  f"near its run's floor is bounded by the floor, so its difference is too.", ""]
    return lines


def noise_section(run, args):
    rows = []
    for corner in CORNERS:
        value = bench_figure(run, "model", corner, "jitter_ps")
        rows.append((corner, number(value) if value is not None else "no figure"))
    lines = ["## Jitter estimate", "",
             "Random jitter from 10 kHz to 25 MHz is an estimate, from the ring's impulse sensitivity in transient runs and "
             "the device noise of `.noise` runs of the run's cells, through the linear loop (model/noise.py). ngspice "
             "has no periodic noise analysis, and no run here gives a random jitter. The model bench of the run computes "
             "it with the loop fitted at each corner.", ""]
    lines += table_lines(["Corner", "Jitter (ps rms)"], rows) + [""]
    budgets = {corner: Path(run) / "spec/model" / corner / "noise/budget.json" for corner in CORNERS}
    results = {corner: json.loads(path.read_text()) for corner, path in budgets.items() if path.is_file()}
    if results:
        sources = list(next(iter(results.values()))["by_source"])
        rows = [(name, *(number(results[corner]["by_source"][name]) if corner in results else "" for corner in CORNERS))
                for name in sources]
        lines += ["By source, from the model bench's budget (noise/budget.json of each corner's run):", ""]
        lines += table_lines(["Source", *(f"{corner} (ps rms)" for corner in CORNERS)], rows) + [""]
    if "tt" in results:
        from model import noise
        noise.plot(results["tt"], ROOT / "doc/plots/jitter_budget.png",
                   f"Phase noise estimate by source, tt, model bench of {args.run_name} (booster_conv extracted), fitted loop")
        lines += ["![Phase noise by source](plots/jitter_budget.png)", ""]
    else:
        drawn = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", "doc/plots/phase_noise.png"],
                               capture_output=True, text=True).stdout.strip() or "not committed"
        lines += [f"The run's model bench did not keep its budget by source ({args.run_name}/spec/model/tt/noise has no "
                  f"budget.json). The plot below is `make noise-budget` at tt with the nominal loop values, outside "
                  f"sign-off, as last committed ({drawn}), and names its own total.", "",
                  "![Phase noise by source](plots/phase_noise.png)", ""]
    return lines


def area_section(run, conv_run, args):
    figures = report(conv_run).get("figures", {})
    drawn = figures.get("booster_conv.area_um2")
    if drawn is None:
        raise ValueError(f"{conv_run}/report.json has no figure booster_conv.area_um2")
    devices = cells_area(ROOT / "cells")
    rows = []
    for cell in CELLS:
        area = drawn if cell == "booster_conv" else estimate(devices[cell])
        rows.append((cell, f"{area:,.0f}", f"{devices[cell]['transistor']:,.0f}", f"{devices[cell]['passive']:,.0f}",
                     "drawn layout" if cell == "booster_conv" else "estimate"))
    analog = drawn + sum(estimate(devices[cell]) for cell in CELLS if cell != "booster_conv")
    rows.append(("analog blocks", f"{analog:,.0f}", "", "", "drawn booster_conv and estimates"))
    flow = flow_area(run, args.runs)
    rows.append(("pll_ctrl", f"{flow[0]:,.0f}" if flow else "not run yet", "", "", flow[1] if flow else "stock OpenROAD flow"))
    own = estimate(devices["booster_conv"])
    lines = ["## Area", "",
             f"booster_conv's area is that of its drawn layout ({args.layout_run_name}, figure booster_conv.area_um2). "
             f"The other blocks are not drawn, and their area is an estimate from each cell's schematic (cells/): the "
             f"gate and diffusion area of its transistors times {OVERHEAD['transistor']:g}, and its MIM plates and "
             f"kit resistor bodies times {OVERHEAD['passive']:g}. Both factors are assumed, not fitted. The same estimate "
             f"gives booster_conv {own:,.0f} um2, {drawn / own:.1f} times less than its drawn area, so the other "
             f"blocks' estimates are likely low as well.", ""]
    lines += table_lines(["Block", "Area (um2)", "Transistors (um2)", "MIM and resistors (um2)", "Source"], rows) + [""]
    return lines


def power_section(runs, run, args):
    lines = ["## Power by block", ""]
    found = recorded(runs / "power_blocks.txt", POWER_KEYS)
    total = results_table.read_values(Path(run) / "spec/values.csv").get("power", {}).get("tt")
    total_text = f"{total[0][1]:.4g} mW" if total else "no figure"
    if found is None:
        return lines + [f"Not run yet: doc/runs/power_blocks.txt is not there. The whole macro draws {total_text} in lock "
                        f"at tt (row power of {args.run_name}).", ""]
    first, values = found
    rows = [(block, number(values[block])) for block in POWER_KEYS]
    rows.append(("sum of the blocks", number(sum(values[block] for block in CELLS))))
    lines += [f"Supply power of each analog block in lock at tt, recorded in doc/runs/power_blocks.txt ({first}). "
              f"pll_ctrl is not in the analog deck and is left out. The sign-off run's power row reads {total_text}.", ""]
    return lines + table_lines(["Block", "Power (mW)"], rows) + [""]


def time_section(run, args):
    """CPU of every bench and of the planted faults' reruns, from the cpu_minutes lines of the run's logs."""
    benches = bench_times.runs(Path(run) / "spec")
    faults = bench_times.fault_runs(Path(run) / "faults")
    if not benches:
        raise ValueError(f"{run}/spec holds no bench runs")
    rows, missing = [], []
    for title, group in (("bench", benches), ("fault rerun", faults)):
        _, totals, failures = bench_times.table(group)
        missing += failures
        rows += [(f"{name} ({title})", len([1 for member, _, _ in group if member == name]), bench_times.minutes(cpu))
                 for name, _, cpu, _ in totals]
    lines = ["## Sign-off run time", "",
             f"CPU of each bench over its corners and samples, and of each planted fault's reruns, from the cpu_minutes "
             f"line that every run of {args.run_name} prints (tools/bench_times.py). A run that reads a deck from the deck "
             f"store does not count that deck's CPU again.", ""]
    lines += table_lines(["Bench or fault", "Runs", "CPU (min)"], rows) + [""]
    if missing:
        return lines + [f"{len(missing)} runs print no CPU figure, so no total is given: {'; '.join(missing)}", ""]
    total = sum(bench_times.run_cpu(folder) for _, _, folder in benches + faults) / 60
    return lines + [f"In all {total:.1f} CPU minutes, against the sign-off budget of 150.", ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff/oshspur.toml"))
    parser.add_argument("--run", default=str(ROOT / DEFAULT_RUN), help="the sign-off run folder")
    parser.add_argument("--layout-run", default=None, help="booster_conv's sign-off run folder (default beside --run)")
    parser.add_argument("--runs", default=str(ROOT / "doc/runs"), help="recorded runs outside sign-off")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--readme", help="also write the results table into this file between its marker lines")
    args = parser.parse_args()
    args.layout_run = args.layout_run or str(Path(args.run).parent / "booster_conv")
    args.run_name, args.layout_run_name = (os.path.relpath(path, ROOT) if Path(path).resolve().is_relative_to(ROOT)
                                           else str(path) for path in (args.run, args.layout_run))
    try:
        write(args)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
