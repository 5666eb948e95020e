import sys
from pathlib import Path

import numpy as np
import pytest

from oshspur import power
from oshspur.top import CELLS

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/pll.spice"

SMALL = """* small top
.subckt pll vdd vss a b
xone vdd vss a one
xtwo vdd vss a
+ b two
cw a vss 2f $ wire
.ends pll
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("x")}


# SPLIT TOP

def test_every_block_of_the_top_gets_its_own_supply():
    split = power.supply_top(TOP.read_text())
    placed = instances(split)
    assert len(placed) == len(CELLS)
    assert sorted(words[1] for words in placed.values()) == sorted(f"vdd_{cell}" for cell in CELLS)
    assert all(words[1] == f"vdd_{words[-1]}" for words in placed.values())
    header = split.split("\n")[0].split()
    assert header[:2] == [".subckt", power.SPLIT_NAME]
    assert header[-len(CELLS):] == [f"vdd_{cell}" for cell in CELLS]


def test_small_top_with_a_continued_line():
    split = power.supply_top(SMALL, cells=("one", "two"))
    assert instances(split)["xtwo"] == ["xtwo", "vdd_two", "vss", "a", "b", "two"]
    assert split.split("\n")[0] == ".subckt pll_supplies vdd vss a b vdd_one vdd_two"
    assert "cw a vss 2f $ wire" in split


def test_a_block_missing_from_the_top_fails():
    with pytest.raises(ValueError, match="no two"):
        power.supply_top(SMALL.replace("xtwo", "* xtwo"), cells=("one", "two"))


def test_a_block_placed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        power.supply_top(SMALL.replace("xtwo vdd vss a\n+ b two", "xtwo vdd vss a one"), cells=("one", "two"))


def test_vdd_outside_the_block_supplies_fails():
    with pytest.raises(ValueError, match="outside"):
        power.supply_top(SMALL.replace("cw a vss", "cw a vdd"), cells=("one", "two"))
    with pytest.raises(ValueError, match="outside"):
        power.supply_top(SMALL.replace("xone vdd vss a", "xone vdd vss vdd"), cells=("one", "two"))
    with pytest.raises(ValueError, match="supply pin"):
        power.supply_top(SMALL.replace("xone vdd vss", "xone vss vdd"), cells=("one", "two"))


# DECK

def test_deck_changes_only_the_include_the_instance_and_the_sources():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    preset = {"band": 4, "vctrl": 0.81}
    deck = loop.release_deck("header.spice", "cells.spice", "tt", 1.8, preset, loop.PHASE_STEP, loop.LOOP_RUN["tt"],
                             "oshspur loop loop tt", loop.TOP_VECTORS + power.vectors())
    split = power.supply_deck(deck, TOP, "/run/pll_supplies.spice")
    before, after = deck.split("\n"), split.split("\n")
    added = [line for line in after if line.startswith("vblock_")]
    assert added == [f"vblock_{cell} vdd_{cell} vdd 0" for cell in CELLS]
    kept = [line for line in after if not line.startswith("vblock_")]
    changed = [(old, new) for old, new in zip(before, kept) if old != new]
    assert len(kept) == len(before) and len(changed) == 2
    assert changed[0] == (f'.include "{TOP}"', '.include "/run/pll_supplies.spice"')
    assert changed[1][1] == changed[1][0][:-len(" pll")] + " " + " ".join(f"vdd_{cell}" for cell in CELLS) + " pll_supplies"


def test_deck_without_the_top_fails():
    deck = '.include "/elsewhere/pll.spice"\nvsupply vdd 0 {vdd}\nxpll vdd 0 a pll\n'
    with pytest.raises(ValueError, match="includes"):
        power.supply_deck(deck, TOP, "split.spice")
    with pytest.raises(ValueError, match="instances"):
        power.supply_deck(deck.replace("/elsewhere", str(TOP.parent)).replace("xpll", "* xpll"), TOP, "split.spice")


# POWER

def waves_of(currents, period=20e-9, cycles=4, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = 2 * np.pi * time / period
    waves = {"time": time}
    for name, (mean, swing) in currents.items():
        waves[f"i(vblock_{name})"] = -(mean + swing * (np.sin(phase) + 2 * np.cos(2 * phase)))
    return waves


def test_known_currents_give_known_powers():
    waves = waves_of({"one": (1e-3, 0.0), "two": (2.5e-3, 1e-3)})
    powers = power.block_powers(waves, 1.8, (20e-9, 60e-9), cells=("one", "two"))
    assert powers["one"] == pytest.approx(1.8e-3, rel=1e-6)
    assert powers["two"] == pytest.approx(4.5e-3, rel=1e-4)


def test_a_block_that_returns_current_reads_negative():
    waves = waves_of({"one": (-0.5e-3, 0.0)})
    assert power.block_powers(waves, 1.8, (0, 40e-9), cells=("one",))["one"] == pytest.approx(-0.9e-3)


def test_a_missing_source_fails():
    waves = waves_of({"one": (1e-3, 0.0)})
    with pytest.raises(KeyError, match="vblock_two"):
        power.block_powers(waves, 1.8, (0, 40e-9), cells=("one", "two"))


def test_window_outside_the_run_fails():
    waves = waves_of({"one": (1e-3, 0.0)})
    with pytest.raises(ValueError, match="not inside"):
        power.block_powers(waves, 1.8, (60e-9, 100e-9), cells=("one",))


@pytest.mark.parametrize("powers", [{"one": 1e-3, "two": 4e-3}, {"one": 4e-3, "two": 1e-3}])
def test_total_against_the_macro(powers):
    assert power.check_total(powers, 5.04e-3) == pytest.approx(5e-3)
    with pytest.raises(ValueError, match="add up"):
        power.check_total(powers, 5.06e-3)
    with pytest.raises(ValueError, match="add up"):
        power.check_total(powers, 2.5e-3)
    with pytest.raises(ValueError):
        power.check_total(powers, float("nan"))


def test_record_lists_every_block_then_the_total():
    text = power.record("make power-blocks, commit abc", {"one": 1.25e-3, "two": 0.5e-3}, 1.75e-3, [("macro", "1.7500")])
    assert text.split("\n") == ["# make power-blocks, commit abc", "one = 1.2500", "two = 0.5000", "total = 1.7500",
                                "macro = 1.7500", ""]
