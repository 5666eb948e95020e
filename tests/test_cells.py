import re
from pathlib import Path

import pytest

from oshspur.top import BOOSTER_LINKS, BOOSTER_WIRES, booster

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
    assert {"bias", "cp", "vco", "outbuf", "booster_conv", "booster_seq"} <= names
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


# THE BOOSTER'S TWO CELLS

SPICE_FILES = CELL_FILES + DECKS
DECK_BUILDERS = [path for folder in ("benches", "model", "tools", "oshspur", "crossings")
                 for path in sorted((ROOT / folder).glob("*.py"))]
BOOSTER_CALL = re.compile(r"""(?im)^[ \t]*(?:.*["'])?(x\S*[ \t][^"'$;\n]*[ \t]booster_conv)(?=[ \t]*(?:["'$;]|$))""")


def subcircuit_ports(text, name):
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return tuple(word for word in words[2:] if "=" not in word)
    raise AssertionError(f"no subcircuit {name}")


def booster_faults(text, builder=False):
    """Placements of booster_conv that the shared lines of oshspur.top do not give.

    A SPICE file must hold those lines for its own ground and supply nets, and a deck builder
    must take them from booster() rather than spell out an instance.
    """
    faults = []
    for match in BOOSTER_CALL.finditer(text):
        words = match.group(1).split()
        if builder or len(words) != 6 + len(BOOSTER_LINKS):
            faults.append(f"placed by hand: {match.group(1).strip()}")
            continue
        lines = booster(words[2], words[3], words[4])
        if lines[0] != " ".join(words) or not all(line in text for line in lines):
            faults.append(f"without the shared lines: {match.group(1).strip()}")
    return faults


def test_the_two_cells_meet_on_the_shared_nets():
    core = subcircuit_ports((ROOT / "cells/booster_conv.spice").read_text(), "booster_conv")
    sequence = subcircuit_ports((ROOT / "cells/booster_seq.spice").read_text(), "booster_seq")
    assert core == ("vdd", "vss", "vbp", "vbn") + BOOSTER_LINKS
    assert sequence == ("vdd", "vss", "up", "dn", "fire", "bypass", "up4", "dn4") + BOOSTER_LINKS
    assert {net for _, net, _, _ in BOOSTER_WIRES} <= set(BOOSTER_LINKS)


def test_each_cell_keeps_its_own_subcircuits():
    core = (ROOT / "cells/booster_conv.spice").read_text()
    sequence = (ROOT / "cells/booster_seq.spice").read_text()
    assert "booster_seq_" not in core and "booster_conv_" not in sequence
    assert re.search(r"(?m)^X\S+ .* booster_conv_cmp$", core)
    assert re.search(r"(?m)^X\S+ .* booster_seq_stretch ", sequence)


def test_the_top_places_both_cells():
    top = (ROOT / "cells/pll.spice").read_text()
    assert "\n".join(booster("vss", "ibp0", "ibn1")) in top
    assert booster_faults(top) == []


@pytest.mark.parametrize("path", SPICE_FILES, ids=lambda path: path.name)
def test_no_deck_places_the_one_cell_booster(path):
    assert booster_faults(path.read_text()) == []


def test_no_deck_builder_places_the_booster_by_hand():
    faults = [f"{path.name}: {fault}" for path in DECK_BUILDERS if path.name != "top.py"
              for fault in booster_faults(path.read_text(), builder=True)]
    assert faults == []


def test_the_conv_bench_places_both_cells():
    assert "\n".join(booster("0", "vbp", "vbn")) in (ROOT / "benches/conv.sp").read_text()


def test_the_one_cell_booster_is_caught():
    old = "XDUT vdd 0 up dn fire bypass vbp vbn up4 dn4 booster_conv\n"
    assert booster_faults(old) == ["placed by hand: XDUT vdd 0 up dn fire bypass vbp vbn up4 dn4 booster_conv"]
    assert len(booster_faults(f'    lines = ["{old.strip()}",\n')) == 1


def test_a_placement_without_its_wires_is_caught():
    lines = booster("0", "vbp", "vbn")
    assert booster_faults("\n".join(lines) + "\n") == []
    assert len(booster_faults("\n".join(lines[:-1]) + "\n")) == 1
    assert len(booster_faults("\n".join(lines), builder=True)) == 1
    swapped = lines[0].replace("kup kdn", "kdn kup")
    assert len(booster_faults("\n".join([swapped] + lines[1:]) + "\n")) == 1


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
