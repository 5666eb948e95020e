#!/usr/bin/env python3
"""Markdown table of every specification row at every corner from a sign-off run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
SOURCES = {"model": "model", "logic": "RTL"}


def specs(config):
    """Rows of the configuration and the lock it includes, in the lock's order first."""
    data = tomllib.loads(Path(config).read_text())
    locked = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) if "include" in data else []
    return locked + list(data.get("spec", []))


def read_values(path):
    """row -> corner -> list of (value, netlist); a sample's corner is read up to its first '/'."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {sorted(missing)}")
        for record in reader:
            corner = record["where"].split("/")[0].split(":")[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has value {record['value']!r}") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record.get("netlist", "")))
    return values


def worst(spec, entries):
    """The entry furthest on the failing side of the row's bounds."""
    low, high = spec.get("min"), spec.get("max")
    numbers = [value for value, _ in entries]
    if high is not None and low is None:
        return max(numbers)
    if low is not None and high is None:
        return min(numbers)
    middle = (low + high) / 2
    return max(numbers, key=lambda value: abs(value - middle))


def met(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if spec.get("min") is not None and spec.get("max") is not None:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif spec.get("max") is not None:
        text = f"at most {spec['max']:g}{unit}"
    else:
        text = f"at least {spec['min']:g}{unit}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(config, values_path):
    values = read_values(values_path)
    lines = ["| Row | Limit | tt | ss | ff | Bench | Source |", "|---|---|---|---|---|---|---|"]
    for spec in specs(config):
        bench = spec["figure"].split(".")[0]
        found = values.get(spec["name"], {})
        cells = []
        for corner in CORNERS:
            if corner not in found:
                cells.append("")
                continue
            value = worst(spec, found[corner])
            mark = "" if met(spec, value) else " (missed)"
            samples = f", worst of {len(found[corner])}" if len(found[corner]) > 1 else ""
            cells.append(f"{value:.4g}{mark}{samples}")
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        netlists = {netlist for entries in found.values() for _, netlist in entries}
        source = SOURCES.get(bench) or ", ".join(sorted(netlists)) or ""
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {' | '.join(cells)} | {bench} | {source} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff/oshspur.toml"))
    parser.add_argument("--values", default=str(ROOT / "build/signoff/oshspur/spec/values.csv"))
    args = parser.parse_args()
    if not Path(args.values).is_file():
        sys.exit(f"no values file {args.values}")
    sys.stdout.write(table(args.config, args.values))


if __name__ == "__main__":
    main()
