import subprocess
import sys

import numpy as np
import pytest

from tools import datasheet, plot_step
from tools.datasheet import (cell_area, estimate, flow_area, key_values, margin_text, markdown_table, pins, power_section,
                             recorded, spur_section)

SPUR_BOOSTER = """make spurs at commit 1a2b3c4, booster engaged
spur50_dbc = -72.5
spur200_dbc = -61.0
floor_dbc = -80.2
ripple_spur50_dbc = -74.1
steps_per_cycle = 50
window_ns = 40
cpu_minutes = 9.5
netlist = build/extracted/booster_conv.spice
"""

SPUR_BYPASSED = SPUR_BOOSTER.replace("-72.5", "-48.25").replace("-61.0", "-79.5").replace("engaged", "bypassed")


def write_spurs(folder, booster=SPUR_BOOSTER, bypassed=SPUR_BYPASSED):
    if booster is not None:
        (folder / "spurs_booster.txt").write_text(booster)
    if bypassed is not None:
        (folder / "spurs_bypassed.txt").write_text(bypassed)


# RECORDED RUNS

def test_recorded_run_is_read_with_its_first_line(tmp_path):
    write_spurs(tmp_path)
    first, values = key_values(tmp_path / "spurs_booster.txt", datasheet.SPUR_KEYS)
    assert first == "make spurs at commit 1a2b3c4, booster engaged"
    assert values["spur50_dbc"] == -72.5 and values["steps_per_cycle"] == 50


@pytest.mark.parametrize("text, message", [
    (SPUR_BOOSTER.replace("spur200_dbc = -61.0\n", ""), "no line for spur200_dbc"),
    (SPUR_BOOSTER.replace("-61.0", "low"), "cannot read"),
    (SPUR_BOOSTER.replace("floor_dbc = -80.2", "floor_dbc -80.2"), "cannot read"),
    (SPUR_BOOSTER.replace("make spurs at commit 1a2b3c4, booster engaged", "make spurs"), "first line"),
    ("spur50_dbc = 1234567\n" + SPUR_BOOSTER, "first line"),
    ("", "first line"),
])
def test_garbled_recorded_run_fails(tmp_path, text, message):
    path = tmp_path / "spurs_booster.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        key_values(path, datasheet.SPUR_KEYS)


def test_recorded_run_that_is_not_there_is_none(tmp_path):
    assert recorded(tmp_path / "spurs_booster.txt", datasheet.SPUR_KEYS) is None


# SPURS

def test_spur_difference_is_booster_minus_bypassed(tmp_path):
    write_spurs(tmp_path)
    text = "\n".join(spur_section(tmp_path))
    assert "moves the 50 MHz spur by -24.2 dB and the 200 MHz spur by +18.5 dB" in text


def test_spur_difference_follows_the_files_not_their_order(tmp_path):
    write_spurs(tmp_path, booster=SPUR_BYPASSED, bypassed=SPUR_BOOSTER)
    assert "moves the 50 MHz spur by +24.2 dB and the 200 MHz spur by -18.5 dB" in "\n".join(spur_section(tmp_path))


def test_spurs_not_run_yet(tmp_path):
    assert any(line.startswith("Not run yet") for line in spur_section(tmp_path))


def test_one_spur_run_recorded_gives_no_difference(tmp_path):
    write_spurs(tmp_path, bypassed=None)
    text = "\n".join(spur_section(tmp_path))
    assert "| bypassed | not run yet |" in text and "moves the" not in text


def test_garbled_spur_run_fails_the_section(tmp_path):
    write_spurs(tmp_path, bypassed="make spurs at commit 1a2b3c4\nthe run stopped\n")
    with pytest.raises(ValueError, match="spurs_bypassed.txt"):
        spur_section(tmp_path)


# POWER

POWER = "make power-blocks at commit 1a2b3c4\n" + "".join(f"{block} = {0.5 + index}\n" for index, block in
                                                      enumerate(datasheet.CELLS)) + "total = 50.0\n"


def fake_run(tmp_path, power="5.5"):
    spec = tmp_path / "run/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(f"row,where,value,unit,netlist\npower,tt,{power},mW,schematic\n")
    return tmp_path / "run"


def test_power_by_block_with_its_sum(tmp_path):
    (tmp_path / "power_blocks.txt").write_text(POWER)
    args = type("Args", (), {"run_name": "run"})
    text = "\n".join(power_section(tmp_path, fake_run(tmp_path), args))
    assert "| vco | 7.5 |" in text and "| total | 50 |" in text and "| sum of the blocks | 50 |" in text
    assert "power row reads 5.5 mW" in text


def test_power_without_a_block_fails(tmp_path):
    (tmp_path / "power_blocks.txt").write_text(POWER.replace("cp = 5.5\n", ""))
    with pytest.raises(ValueError, match="no line for cp"):
        power_section(tmp_path, fake_run(tmp_path), type("Args", (), {"run_name": "run"}))


def test_power_not_run_yet(tmp_path):
    text = "\n".join(power_section(tmp_path, fake_run(tmp_path), type("Args", (), {"run_name": "run"})))
    assert "Not run yet" in text and "5.5 mW" in text


# MARGIN

@pytest.mark.parametrize("row, value, text", [
    ({"max": -35, "unit": "dBc"}, -63.0, "+28 dB"),
    ({"max": 100, "unit": "ps"}, 120.0, "-20 ps"),
    ({"min": 48, "max": 52, "unit": "%"}, 51.5, "+0.5 %"),
    ({"min": 48, "max": 52, "unit": "%"}, 48.25, "+0.25 %"),
    ({"min": 45}, 42.0, "-3"),
])
def test_margin_to_the_nearest_bound(row, value, text):
    assert margin_text(row, value) == text


# DEVICE AREA

NETLIST = """* area test
.subckt leaf a y vdd vss wn=1
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2
.ends
.subckt top a y vdd vss
X1 a m vdd vss leaf wn=2
X2 m y vdd vss leaf m=3
XC y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 100 fF
XR a y vss sky130_fd_pr__res_xhigh_po_0p35
+ l={4*xhigh_po_temp}
CW y vss 5f $ wire estimate
.ends
"""


def test_leaf_area_of_gates_and_diffusion():
    # nfet 1 x 0.5 + 2 x 0.29; pfet two of 2 x 0.15 + 2 x 2 x 0.29
    areas = cell_area(NETLIST, "leaf")
    assert areas["transistor"] == pytest.approx(0.5 + 0.58 + 2 * (0.3 + 1.16))
    assert areas["passive"] == 0


def test_top_area_follows_instance_parameters_and_counts():
    areas = cell_area(NETLIST, "top", {"xhigh_po_temp": 1.0})
    leaf_default = 0.5 + 0.58 + 2.92
    leaf_wide = 1.0 + 1.16 + 2.92
    assert areas["transistor"] == pytest.approx(leaf_wide + 3 * leaf_default)
    assert areas["passive"] == pytest.approx(50 + 0.35 * 4)
    assert estimate(areas) == pytest.approx(10 * (leaf_wide + 3 * leaf_default) + 1.25 * 51.4)


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__diode_pw2nd_05v5"), "no area rule"),
    (("X2 m y vdd vss leaf", "X2 m y vdd vss branch"), "does not define"),
    (("l={4*xhigh_po_temp}", "l={4*corner_factor}"), "unknown parameter"),
    (("w=10 l=5", "w=10"), "without l"),
])
def test_netlist_that_cannot_be_measured_fails(change, message):
    with pytest.raises(ValueError, match=message):
        cell_area(NETLIST.replace(*change), "top", {"xhigh_po_temp": 1.0})


def test_every_cell_of_the_project_has_an_area():
    areas = datasheet.cells_area(datasheet.ROOT / "cells")
    assert set(areas) == set(datasheet.CELLS)
    assert all(area["transistor"] > 0 for area in areas.values())
    assert areas["lpf"]["passive"] > 10000  # C1 of 30 pF


# PINS AND REGISTERS

LOGIC = """# pll_ctrl

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference |
| fb | in | 1 | Divider output |
| gain | out | 3 | Pump gain code |
| tap0 .. tap1 | out | 2 each | Firing compare values |

## Registers

| Address | Register | Bits | Field |
|---|---|---|---|
| 0 | CTRL | 0 | enable [1] |
"""

TOP = ".subckt pll vdd vss ref gain0 gain1 gain2\n+ tap0_0 tap0_1 tap1_0 tap1_1 clk_out fb\nX1 a b c\n.ends pll\n"


def test_pins_take_direction_from_the_logic_side():
    rows = pins(TOP, LOGIC)
    assert rows == [("vdd", "supply", 1, datasheet.ANALOG_PINS["vdd"][1]), ("vss", "ground", 1, datasheet.ANALOG_PINS["vss"][1]),
                    ("ref", "in", 1, "Reference"), ("gain[2:0]", "in", 3, "Pump gain code"),
                    ("tap0[1:0]", "in", 2, "Firing compare values"), ("tap1[1:0]", "in", 2, "Firing compare values"),
                    ("clk_out", "out", 1, datasheet.ANALOG_PINS["clk_out"][1]), ("fb", "out", 1, "Divider output")]


def test_pin_of_no_known_port_fails():
    with pytest.raises(ValueError, match="spare"):
        pins(TOP.replace("clk_out", "spare"), LOGIC)


def test_table_under_a_heading():
    assert markdown_table(LOGIC, "Registers")[2] == ["0", "CTRL", "0", "enable [1]"]
    with pytest.raises(ValueError, match="no heading"):
        markdown_table(LOGIC, "Sequence")


def test_project_pins_all_have_a_function():
    rows = pins((datasheet.ROOT / "cells/pll.spice").read_text(), (datasheet.ROOT / "doc/logic.md").read_text())
    assert ("n[4:0]", "in", 5) == rows[[row[0] for row in rows].index("n[4:0]")][:3]
    assert sum(row[2] for row in rows) == len(datasheet.top_ports((datasheet.ROOT / "cells/pll.spice").read_text()))


# FLOW AREA

def test_flow_area_from_the_run_before_a_recorded_one(tmp_path):
    folder = tmp_path / "run/spec/flow/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("violations = 0\narea_um2 = 4321.5\ncpu_minutes = 3\n")
    (tmp_path / "flow.txt").write_text("flow at commit 1a2b3c4\narea_um2 = 99\n")
    assert flow_area(tmp_path / "run", tmp_path) == (4321.5, "flow bench, spec/flow/tt")
    (folder / "command.log").write_text("violations = 0\n")
    assert flow_area(tmp_path / "run", tmp_path) == (99.0, "doc/runs/flow.txt")
    (tmp_path / "flow.txt").unlink()
    assert flow_area(tmp_path / "run", tmp_path) is None


# RUN COMMIT

def test_run_commit_is_the_holding_repository_head(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "file").write_text("one\n")
    for command in (["add", "file"], ["-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-qm", "one"]):
        subprocess.run(["git", "-C", str(tmp_path), *command], check=True)
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout
    (tmp_path / "build").mkdir()
    assert datasheet.run_commit(tmp_path / "build") == (head.strip(), False)
    (tmp_path / "file").write_text("two\n")
    assert datasheet.run_commit(tmp_path / "build") == (head.strip(), True)


def test_run_outside_a_repository_fails(tmp_path):
    with pytest.raises(ValueError, match="rev-parse"):
        datasheet.run_commit(tmp_path)


# STEP PLOT

def test_phase_errors_and_cycles(tmp_path):
    path = tmp_path / "phase_error.txt"
    edges = 40e-9 + 20e-9 * np.arange(5)
    np.savetxt(path, np.column_stack([edges + 1e-12, [-5e-10, -3e-10, -1e-10, 0, 2e-11]]), header="ref_edge_s phase_error_s")
    found, errors = plot_step.phase_errors(path)
    assert list(plot_step.cycles_after_step(found)) == [0, 1, 2, 3, 4]
    assert errors[0] == pytest.approx(-5e-10)


@pytest.mark.parametrize("text", ["1e-8 -5e-10 3\n2e-8 0 3\n", "2e-8 -5e-10\n1e-8 0\n", "1e-8 -5e-10\n"])
def test_garbled_phase_errors_fail(tmp_path, text):
    path = tmp_path / "phase_error.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_step.phase_errors(path)


# JITTER

def test_jitter_by_source_from_the_model_bench(tmp_path):
    run = tmp_path / "run"
    for corner, value in (("tt", 20.4), ("ss", 22.7)):
        folder = run / "spec/model" / corner
        (folder / "noise").mkdir(parents=True)
        (folder / "command.log").write_text(f"jitter_ps = {value}\ncpu_minutes = 3\n")
    (run / "spec/model/ss/noise/budget.json").write_text('{"by_source": {"ring": 4.5, "ring_bias": 21.9}}')
    text = "\n".join(datasheet.noise_section(run, type("Args", (), {"run_name": "run"})))
    assert "| tt | 20.4 |" in text and "| ss | 22.7 |" in text and "| ff | no figure |" in text
    assert "| ring_bias |  | 21.9 |  |" in text
    assert "make noise-budget" in text  # no budget at tt, so no plot of the run


def write_loop_corner(folder, form, gain=0.5):
    folder.mkdir(parents=True)
    edges = 40e-9 + 20e-9 * np.arange(30)
    errors = -5e-10 * np.exp(-np.arange(30) / 5)
    for name in ("phase_error.txt", "model_phase_error.txt"):
        np.savetxt(folder / name, np.column_stack([edges, errors]), header="ref_edge_s phase_error_s")
    (folder / "command.log").write_text(f"run_{form} = 1\ngain_transistor = {gain}\ngain_model = 0.47\n"
                                        "gain_model_vs_transistor_pct = 6.0\nstep_error_pct = 50.0\n")


def test_step_plot_is_drawn_and_fails_without_a_model_run(tmp_path):
    write_loop_corner(tmp_path / "loop/tt", "whole_loop")
    write_loop_corner(tmp_path / "loop/ss", "settling")
    out = tmp_path / "step.png"
    command = [sys.executable, str(datasheet.ROOT / "tools/plot_step.py"), str(tmp_path / "loop"), "--corners", "tt", "ss",
               "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.stat().st_size > 1000
    (tmp_path / "loop/ss/model_phase_error.txt").unlink()
    out.unlink()
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0 and "model_phase_error.txt" in done.stderr and not out.exists()
