import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICE = re.compile(r"(?i)^sky130_fd_pr__\w+$")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


# NETLIST READING

def statements(text):
    """Lines of a SPICE netlist with continuations joined and comments removed."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def kit_instances(text):
    """(instance, model, parameters) of every subcircuit call of a kit device."""
    found = []
    for line in statements(text):
        if not line[0] in "xX":
            continue
        parameters = {name.lower(): value for name, value in PARAMETER.findall(line)}
        words = PARAMETER.sub(" ", line).split()
        if len(words) > 1 and KIT_DEVICE.match(words[-1]):
            found.append((words[0], words[-1], parameters))
    return found


def number(value):
    try:
        return float(value)
    except ValueError:
        return None


def mult_faults(text):
    """Kit devices whose m is above 1 (or an expression) and whose mult is missing or differs."""
    faults = []
    for instance, model, parameters in kit_instances(text):
        if "m" not in parameters:
            continue
        fingers = number(parameters["m"])
        if fingers is not None and fingers <= 1:
            continue
        mult = parameters.get("mult")
        if mult is None:
            faults.append(f"{instance} ({model}) has m={parameters['m']} and no mult")
        elif mult != parameters["m"] and (fingers is None or number(mult) != fingers):
            faults.append(f"{instance} ({model}) has m={parameters['m']} and mult={mult}")
    return faults


# THE CELLS AND BENCH DECKS

CELL_FILES = sorted((ROOT / "cells").glob("*.spice"))
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.spice"))


def test_cells_are_there():
    names = {path.stem for path in CELL_FILES}
    assert {"bias", "cp", "vco", "outbuf", "booster_conv"} <= names
    assert sum(len(kit_instances(path.read_text())) for path in CELL_FILES) > 500


@pytest.mark.parametrize("path", CELL_FILES + DECKS, ids=lambda path: path.name)
def test_every_finger_carries_its_mismatch(path):
    assert mult_faults(path.read_text()) == []


def test_deck_builders():
    """Kit devices written as one string literal by the scripts that build decks."""
    faults = []
    for folder in ("benches", "model", "tools", "oshspur"):
        for path in sorted((ROOT / folder).glob("*.py")):
            for line in path.read_text().splitlines():
                for literal in re.findall(r"\"([^\"]*sky130_fd_pr__[^\"]*)\"", line):
                    faults += [f"{path.name}: {fault}" for fault in mult_faults(literal)]
    assert faults == []


# THE READER ITSELF

def test_missing_mult_is_caught():
    assert mult_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.9 m=4") == \
        ["XM1 (sky130_fd_pr__nfet_01v8) has m=4 and no mult"]


def test_unequal_mult_is_caught():
    assert mult_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.9 mult=2 m=4") == \
        ["XM1 (sky130_fd_pr__nfet_01v8) has m=4 and mult=2"]
    assert len(mult_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.9 mult=4 m=2")) == 1


def test_single_devices_pass():
    assert mult_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.9 m=1") == []
    assert mult_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.9") == []
    assert mult_faults("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=16 m=16") == []
    assert mult_faults("XM1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=8.0 m=8") == []


def test_continuation_spacing_and_comments():
    text = "XM1 d g s b\n+ sky130_fd_pr__pfet_01v8 w=3 l=0.5\n+ m = 8 $ eight fingers\n"
    assert mult_faults(text) == ["XM1 (sky130_fd_pr__pfet_01v8) has m=8 and no mult"]
    assert mult_faults("XM1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=0.5 $ m=8\n") == []
    assert mult_faults("* XM1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8\n") == []


def test_expression_multiplier_needs_the_same_mult():
    assert len(mult_faults("XM1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=0.5 m={fingers}")) == 1
    assert mult_faults("XM1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult={fingers} m={fingers}") == []


def test_own_subcircuits_are_not_kit_devices():
    assert mult_faults("Xstage1 vdd vss ring a b c d vco_stage m=4") == []
    assert kit_instances("XM1 d g s b sky130_fd_pr__nfet_01v8 m=2")[0][:2] == ("XM1", "sky130_fd_pr__nfet_01v8")
