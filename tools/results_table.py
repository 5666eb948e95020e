#!/usr/bin/env python3
"""Results table of every row at every corner, written from a sign-off run folder."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results table: written by tools/results_table.py -->"
END = "<!-- end of results table -->"

# Benches whose figures are not a simulation of the cells they hold
OWN_SOURCES = {"model": "model", "logic": "RTL", "crossings": "schematic", "crossing_vco": "schematic", "flow": "routed logic (stock flow)"}
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}

# The loop bench at ss and ff takes these from its settling run, whose ring, divider and taps are
# the behavioural model fitted at the corner. Its log says which run it made.
SETTLING = {"loop.lock_error_ps", "loop.step_error_pct", "loop.peak_error_ns"}
RUN_FORMS = re.compile(r"(?m)^\s*run_(settling|whole_loop)\s*=\s*1\s*$")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUNS_WITHOUT_VALUE = re.compile(r"^(\d+) of (\d+) runs gave no value: at ([^\s,]+)(?: sample (\d+))?")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), not measured: (.*)$", re.S)


# CONFIGURATION

def configuration(config):
    """Rows, corner names, benches and cells with a layout, the included file's first."""
    data = tomllib.loads(Path(config).read_text())
    parts = [data]
    if "include" in data:
        parts.insert(0, tomllib.loads((ROOT / data["include"]).read_text()))
    files = [ROOT / data["include"], Path(config)] if "include" in data else [Path(config)]
    rows = [dict(row, file=str(file)) for part, file in zip(parts, files) for row in part.get("spec", [])]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    for bench in benches.values():
        if "deck" in bench and "cell" not in bench:
            bench["cell"] = deck_cells(ROOT / bench["deck"])
    laid_out = {cell["name"] for part in parts for cell in part.get("cell", []) if "layout" in cell or "extracted" in cell}
    if not rows or not corners:
        raise ValueError(f"{config}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners, benches, laid_out


def deck_cells(deck):
    """Cells a deck bench reads, from its .include lines of the cells folder."""
    return re.findall(r"(?im)^\.include\s+\S*cells/(\w+)\.spice\s*$", Path(deck).read_text())


# RUN FOLDER

def read_values(path):
    """row -> corner -> list of (sample or None, value, netlist)."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {sorted(missing)}")
        for record in reader:
            where = (record["where"] or "").split()
            sample = re.search(r" sample (\d+)$", record["where"] or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has value {record['value']!r}") from None
            if not where or not record["row"]:
                raise ValueError(f"{path}: a line with row {record['row']!r} and where {record['where']!r}")
            sample = int(sample[1]) if sample else None
            values.setdefault(record["row"], {}).setdefault(where[0], []).append((sample, value, record["netlist"]))
    return values


def read_statuses(path):
    """Status column of table.md under each row's about text, in the order written."""
    statuses = {}
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[1].startswith("|---"):
        raise ValueError(f"{path}: no table")
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"{path}: a line of {len(cells)} cells: {line}")
        statuses.setdefault(cells[0], []).append(cells[7])
    return statuses


def read_faults(path):
    """Why each row has no value, by row: the failed spec items of report.json, and its notes on stretch rows."""
    spec = json.loads(Path(path).read_text())["checks"]["spec"]
    faults = {item["name"]: item.get("text", "") for item in spec["items"] if item.get("status") != "pass"}
    for note in spec.get("notes", []):
        if found := STRETCH_NOTE.match(note):
            faults[found[1]] = found[2]
    return faults


def point_folder(name):
    return re.sub(r"[^\w.+-]", "_", name)


def logged_values(folder, quantity):
    """Values printed as 'quantity = number' in a run folder's logs, or None for a folder that is not there."""
    if not folder.is_dir():
        return None
    text = "".join((folder / log).read_text(errors="replace") for log in ("command.log", "run.log", "post.log")
                   if (folder / log).is_file())
    return [float(value) for value in re.findall(rf"(?im)^\s*{re.escape(quantity)}\s*=\s*({NUMBER})(?:\s|$)", text)]


def run_form(folder):
    """settling or whole_loop, as the loop bench printed it."""
    log = folder / "command.log"
    forms = set(RUN_FORMS.findall(log.read_text(errors="replace"))) if log.is_file() else set()
    if len(forms) != 1:
        raise ValueError(f"{folder}: the loop log names {len(forms)} run forms")
    return forms.pop()


# FIGURES

def margin(row, value):
    """Distance inside the row's nearest bound; negative outside."""
    sides = [value - row["min"]] if row.get("min") is not None else []
    sides += [row["max"] - value] if row.get("max") is not None else []
    return min(sides, default=0.0)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("min") is not None and row.get("max") is not None:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif row.get("max") is not None:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = f"at least {row['min']:g}{unit}"
    return text + " (stretch)" * bool(row.get("stretch"))


def plain_cell(row, values):
    if not values:
        return "no figure (missed)"
    value = worst(row, values)
    text = f"{value:.4g}" + " (missed)" * (margin(row, value) < 0)
    return text + f", worst of {len(values)}" * (len(values) > 1)


def sample_cell(row, by_sample, count):
    """Range of the samples that gave a figure, and how many did not."""
    found = [worst(row, values) for values in by_sample.values() if values]
    lacking = count - len(found)
    if not found:
        return f"no figure in {count} samples (missed)"
    low, high = min(found), max(found)
    text = (f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}") + f" in {len(found)} of {count} samples"
    text += " (missed)" * (margin(row, worst(row, found)) < 0)
    if lacking:
        text += f"; {lacking} without a figure (missed)"
    return text


def sample_folders(bench_folder, corner):
    """Sample number -> run folder of each mismatch sample at a corner."""
    found = {}
    for folder in bench_folder.glob(f"{point_folder(corner)}_sample_*"):
        number = re.fullmatch(r".*_sample_(\d+)", folder.name)
        if number and folder.is_dir():
            found[int(number[1])] = folder
    return found


def logged_cells(row, corners, spec, fault):
    """Cells of a row that values.csv leaves out, from each point's logs and the run's count of runs without a value.

    Returns the cells, the corners with a figure and the worst figure at each of them.
    """
    bench, _, quantity = row["figure"].partition(".")
    if not (spec / bench).is_dir():
        return {corners[0]: "not run"}, [], {}
    counted = RUNS_WITHOUT_VALUE.match(fault)
    named = (counted[3], int(counted[4]) if counted[4] else None) if counted else None
    points = {}
    for corner in corners:
        if row.get("samples"):
            folders = sample_folders(spec / bench, corner)
            if len(folders) > row["samples"]:
                raise ValueError(f"{spec / bench}: {len(folders)} sample folders at {corner} for {row['samples']} samples")
        else:
            folders = {None: spec / bench / point_folder(corner)}
        for sample, folder in folders.items():
            values = logged_values(folder, quantity)
            points[corner, sample] = values if counted and (corner, sample) != named and values else []
        for sample in range(len(folders), row.get("samples", 0)):
            points[corner, f"missing {sample}"] = []
    lacking = sum(not values for values in points.values())
    voided = int(counted[1]) - lacking if counted else 0
    if voided < 0:
        raise ValueError(f"row {row['name']}: {lacking} runs without a figure in their logs, where sign-off counts {counted[1]}")
    note = f"; sign-off took no figure from {voided} of {counted[2]} runs of the row (missed)" if voided else ""
    cells, worsts = {}, {}
    for corner in corners:
        mine = {sample: values for (place, sample), values in points.items() if place == corner}
        found = [value for values in mine.values() for value in values]
        if found:
            worsts[corner] = worst(row, found)
        if row.get("samples"):
            cells[corner] = sample_cell(row, mine, row["samples"])
        else:
            cells[corner] = plain_cell(row, mine[None])
        if any(mine.values()):
            cells[corner] += note
    return cells, list(worsts), worsts


def source(row, figured, benches, laid_out, netlists, spec):
    """Where the row's figures come from, by its bench in the configuration and the run's own logs."""
    bench = row["figure"].partition(".")[0]
    if bench not in benches:
        return ""
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    if netlists - set(NETLISTS):
        raise ValueError(f"bench {bench} gives netlist {sorted(netlists - set(NETLISTS))}, whose source the table does not know")
    drawn = sorted(set(benches[bench].get("cell", [])) & laid_out)
    if netlists:
        text = ", ".join(NETLISTS[netlist] for netlist in sorted(netlists))
        # signoff names a bench's netlist "schematic" while any of its cells is one
        if drawn and "layout" not in netlists:
            text += f" with {', '.join(drawn)} extracted"
    elif drawn and set(drawn) == set(benches[bench].get("cell", [])):
        text = "extracted layout"
    else:
        text = f"schematic with {', '.join(drawn)} extracted" if drawn else "schematic"
    if row["figure"] in SETTLING:
        fitted = [corner for corner in figured if run_form(spec / bench / point_folder(corner)) == "settling"]
        if fitted:
            text += f", fitted ring at {' and '.join(fitted)}"
    return text


def run_folders(row, corner, spec):
    """Run folders of a row at a corner, relative to the sign-off run."""
    bench = row["figure"].partition(".")[0]
    if row.get("samples"):
        return f"spec/{bench}/{point_folder(corner)}_sample_1..{row['samples']}"
    return f"spec/{bench}/{point_folder(corner)}"


def entries(config, run):
    """Each row with its limit, the text and worst figure at each corner, its bench, source and run folders."""
    rows, all_corners, benches, laid_out = configuration(config)
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv")
    statuses = read_statuses(spec / "table.md")
    faults = None
    found_rows = []
    for row in rows:
        listed = statuses.get(row.get("about") or row["name"])
        if not listed:
            raise ValueError(f"{spec / 'table.md'}: no line for row {row['name']}")
        status = listed.pop(0)
        corners = row.get("corners") or all_corners
        found = values.get(row["name"], {})
        if status.startswith("not measured") == bool(found):
            raise ValueError(f"row {row['name']}: table.md says {status!r}, values.csv holds {len(found)} corners")
        if found:
            cells, worsts = {}, {}
            for corner, entries_at in found.items():
                worsts[corner] = worst(row, [value for _, value, _ in entries_at])
                if row.get("samples"):
                    by_sample = {}
                    for sample, value, _ in entries_at:
                        by_sample.setdefault(sample, []).append(value)
                    cells[corner] = sample_cell(row, by_sample, row["samples"])
                else:
                    cells[corner] = plain_cell(row, [value for _, value, _ in entries_at])
            figured = list(found)
        else:
            if faults is None:
                faults = read_faults(Path(run) / "report.json")
            cells, figured, worsts = logged_cells(row, corners, spec, faults.get(row["name"], ""))
        netlists = {netlist for entries_at in found.values() for _, _, netlist in entries_at}
        found_rows.append({"row": row, "corners": corners, "cells": cells, "worst": worsts,
                           "bench": row["figure"].partition(".")[0],
                           "source": source(row, figured, benches, laid_out, netlists, spec),
                           "sources": {corner: source(row, [corner], benches, laid_out, netlists, spec) for corner in figured},
                           "runs": {corner: run_folders(row, corner, spec) for corner in figured}})
    return found_rows, all_corners


def table(config, run):
    found_rows, all_corners = entries(config, run)
    lines = [f"| Row | Limit | {' | '.join(all_corners)} | Bench | Source |", "|---" * (len(all_corners) + 4) + "|"]
    for entry in found_rows:
        row = entry["row"]
        shown = " | ".join(entry["cells"].get(corner, "") for corner in all_corners)
        lines.append(f"| {row['name']} | {limit_text(row)} | {shown} | {entry['bench']} | {entry['source']} |")
    return "\n".join(lines) + "\n"


def into_readme(readme, text):
    """README text with the part between the two marker lines replaced."""
    content = Path(readme).read_text()
    if content.count(START) != 1 or content.count(END) != 1 or content.index(START) > content.index(END):
        raise ValueError(f"{readme}: needs the line {START} once, and later the line {END} once")
    head, rest = content.split(START, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{START}\n{text}{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff/oshspur.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/signoff/oshspur"), help="the sign-off run folder")
    parser.add_argument("--readme", help="write the table into this file between its marker lines")
    args = parser.parse_args()
    try:
        text = table(args.config, args.run)
        if args.readme:
            Path(args.readme).write_text(into_readme(args.readme, text))
        else:
            sys.stdout.write(text)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
