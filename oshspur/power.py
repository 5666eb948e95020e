"""Supply power of each analog block of the top, through a zero-volt source on every block's vdd pin."""

import re

import numpy as np

from oshspur import measure
from oshspur.top import CELLS, joined_lines

SPLIT_NAME = "pll_supplies"
TOTAL_TOLERANCE = 0.01


def supply_net(cell):
    return f"vdd_{cell}"


def source_name(cell):
    return f"vblock_{cell}"


def vectors(cells=CELLS):
    return [f"i({source_name(cell)})" for cell in cells]


def supply_top(text, cells=CELLS, name=SPLIT_NAME):
    """The analog top's text as subcircuit NAME, with one extra port a block that feeds that block's vdd pin.

    Every block must be placed exactly once with vdd on its first port, and nothing else inside may
    touch vdd, so the block currents add up to the macro's.
    """
    header, body, found = None, [], {}
    for line in joined_lines(text):
        words = re.sub(r"\s\$.*$", "", line).split()
        if not words or words[0].startswith("*"):
            if header is not None:
                body.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise ValueError("the top holds more than one subcircuit")
            header = words
            continue
        if head == ".ends":
            continue
        if head.startswith("x") and words[-1] in cells:
            cell = words[-1]
            if cell in found:
                raise ValueError(f"{cell} is placed twice, as {found[cell]} and {words[0]}")
            if words[1] != "vdd":
                raise ValueError(f"{words[0]} ({cell}) has {words[1]!r} on its supply pin, not vdd")
            found[cell] = words[0]
            words[1] = supply_net(cell)
            line = " ".join(words)
            words = words[:1] + words[2:]
        if "vdd" in words[1:]:
            raise ValueError(f"{words[0]} is tied to vdd outside the block supplies")
        body.append(line)
    if header is None:
        raise ValueError("the top holds no subcircuit")
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ValueError(f"the top places no {', '.join(missing)}")
    ports = header[2:] + [supply_net(cell) for cell in cells]
    return "\n".join([f".subckt {name} " + " ".join(ports)] + body + [f".ends {name}"]) + "\n"


def supply_deck(deck, top, split, cells=CELLS, name=SPLIT_NAME):
    """A top deck with the split top included in place of the top, its instance on the block supplies,
    and a zero-volt source from vdd to each of them.

    Each source's positive terminal is the block side, so its current reads negative while the
    block draws power, as the macro's supply does.
    """
    lines = deck.split("\n")

    def only(pattern, what):
        hits = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line)]
        if len(hits) != 1:
            raise ValueError(f"the deck holds {len(hits)} {what}, not one")
        return hits[0]

    include = only(rf'\.include\s+"?{re.escape(str(top))}"?\s*', f"includes of {top}")
    lines[include] = f'.include "{split}"'
    instance = only(r"xpll\s.*\spll\s*", "instances of pll")
    lines[instance] = re.sub(r"\spll\s*$", "", lines[instance]) + " " + " ".join(supply_net(cell) for cell in cells) + f" {name}"
    supply = only(r"vsupply\s+vdd\s+0\s.*", "macro supplies")
    lines[supply + 1:supply + 1] = [f"{source_name(cell)} {supply_net(cell)} vdd 0" for cell in cells]
    return "\n".join(lines)


def block_powers(waves, vdd, window, cells=CELLS):
    """Mean power (W) that each block's source delivers over the window."""
    powers = {}
    for cell in cells:
        vector = f"i({source_name(cell)})"
        if vector not in waves:
            raise KeyError(f"no current {vector} in the run")
        powers[cell] = measure.mean_power(waves["time"], waves[vector], vdd, *window)
    return powers


def check_total(powers, macro, tolerance=TOTAL_TOLERANCE):
    """The sum of the block powers, which must agree with the macro's own supply within the tolerance."""
    macro = measure._scalar("macro power", macro)
    total = float(sum(powers.values()))
    if not np.isfinite(total) or macro <= 0 or abs(total / macro - 1) > tolerance:
        raise ValueError(f"the blocks add up to {total * 1e3:.4f} mW, the macro's supply gives {macro * 1e3:.4f} mW")
    return total


def record(title, powers, total, extra=()):
    """Text of the power table: the title line, each block and the total in mW, then further figures as given."""
    lines = [f"# {title}"] + [f"{cell} = {value * 1e3:.4f}" for cell, value in powers.items()]
    lines.append(f"total = {total * 1e3:.4f}")
    lines += [f"{key} = {value}" for key, value in extra]
    return "\n".join(lines) + "\n"
