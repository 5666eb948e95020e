import json

import pytest

from tools import results_table
from tools.results_table import END, START, into_readme, plain_cell, read_values, sample_cell, table, worst

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[bench]]
name = "duty"
deck = "benches/duty.sp"

[[bench]]
name = "offset"
command = "python3 benches/offset.py"
cell = ["cp"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["cp", "vco"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["cp"]

[[spec]]
name = "duty_800m"
figure = "duty.duty800_pct"
min = 48
max = 52
unit = "%"
samples = 3
corners = ["tt", "ss"]

[[spec]]
name = "static_phase"
figure = "offset.static_phase_ps"
max = 100
unit = "ps"
samples = 3
corners = ["tt", "ss"]

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 150
unit = "ps"

[[spec]]
name = "phase_margin"
figure = "model.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
"""

STATUSES = {"duty_800m": "met on the schematic", "static_phase": "not measured", "lock": "met on the schematic",
            "phase_margin": "met on the schematic", "flow_hold": "not measured"}

VALUES = """row,where,value,unit,netlist
duty_800m,tt sample 1,49.76,%,schematic
duty_800m,tt sample 2,50.07,%,schematic
duty_800m,tt sample 3,49.9,%,schematic
duty_800m,ss sample 1,49.66,%,schematic
duty_800m,ss sample 2,50.39,%,schematic
duty_800m,ss sample 3,50.1,%,schematic
lock,tt,9.149,ps,schematic
lock,ss,25.66,ps,schematic
phase_margin,tt,61.12,deg,schematic
phase_margin,ss,61.06,deg,schematic
"""


def write_run(tmp_path, values=VALUES, statuses=STATUSES, phases=None, fault=None, items=(), notes=()):
    """A sign-off run folder: values.csv, table.md, report.json and the run folders the table reads."""
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "run/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    lines += [f"| {name} | x | 1 | u | tt | 1 | 1 | {status} |" for name, status in statuses.items()]
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    for corner, form in (("tt", "whole_loop"), ("ss", "settling")):
        (spec / "loop" / corner).mkdir(parents=True)
        (spec / "loop" / corner / "command.log").write_text(f"n = 14\nrun_{form} = 1\nlock_error_ps = 9.1\n")
    phases = phases if phases is not None else {("tt", 1): 12.0, ("tt", 2): 216.5, ("tt", 3): -30.0,
                                                 ("ss", 1): None, ("ss", 2): 48.1, ("ss", 3): 60.0}
    for (corner, sample), value in phases.items():
        folder = spec / "offset" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("* sample\n" + ("" if value is None else f"static_phase_ps = {value}\n")
                                            + "cpu_minutes = 1.2\n")
    missing = sum(value is None for value in phases.values())
    text = fault or f"{missing} of {len(phases)} runs gave no value: at ss sample 1, no line 'static_phase_ps = number'"
    items = [{"name": "static_phase", "status": "fail", "text": text},
             {"name": "flow_hold", "status": "fail", "text": "there is no [[bench]] named flow yet"}, *items]
    spec_check = {"status": "fail", "items": items, "notes": list(notes)}
    (tmp_path / "run/report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {"spec": spec_check}}))
    return config, tmp_path / "run"


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


# WORST AND CELLS

@pytest.mark.parametrize("values", [[40.0, 120.0], [120.0, 40.0]])
def test_plain_cell_picks_the_worst_of_a_max_row_in_both_orders(values):
    assert plain_cell({"max": 100}, values) == "120 (missed), worst of 2"


@pytest.mark.parametrize("values", [[49.0, 52.5], [52.5, 49.0]])
def test_worst_of_a_band_row_is_the_one_outside(values):
    assert worst({"min": 48, "max": 52}, values) == 52.5


@pytest.mark.parametrize("values", [[61.0, 44.0], [44.0, 61.0]])
def test_worst_of_a_min_row_in_both_orders(values):
    assert worst({"min": 45}, values) == 44.0


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_sample_cell_with_a_sample_outside_the_limit_in_both_orders(order):
    figures = {1: [49.8], 2: [47.2], 3: [50.1]}
    by_sample = {sample: figures[sample] for sample in order}
    assert sample_cell({"min": 48, "max": 52}, by_sample, 3) == "47.2 to 50.1 in 3 of 3 samples (missed)"


def test_sample_cell_counts_a_sample_without_a_figure():
    cell = sample_cell({"min": 48, "max": 52}, {1: [49.78], 2: [], 3: [49.93]}, 3)
    assert cell == "49.78 to 49.93 in 2 of 3 samples; 1 without a figure (missed)"


def test_sample_cell_counts_samples_that_never_ran():
    assert sample_cell({"max": 100}, {1: [12.0]}, 3) == "12 in 1 of 3 samples; 2 without a figure (missed)"


# WHOLE TABLE

def test_complete_sample_row(tmp_path):
    text = table(*write_run(tmp_path))
    assert line_of(text, "duty_800m") == ("| duty_800m | 48 to 52 % | 49.76 to 50.07 in 3 of 3 samples | "
                                          "49.66 to 50.39 in 3 of 3 samples | duty | schematic |")


def test_row_with_a_failed_sample_is_read_from_each_sample_folder(tmp_path):
    text = table(*write_run(tmp_path))
    assert line_of(text, "static_phase") == ("| static_phase | at most 100 ps | -30 to 216.5 in 3 of 3 samples (missed) | "
                                             "48.1 to 60 in 2 of 3 samples; 1 without a figure (missed) | offset | schematic |")


def test_sample_that_printed_but_that_sign_off_names_as_failed_has_no_figure(tmp_path):
    phases = {("tt", 1): 12.0, ("tt", 2): 16.5, ("tt", 3): 30.0, ("ss", 1): 49.7, ("ss", 2): 48.1, ("ss", 3): 60.0}
    fault = "1 of 6 runs gave no value: at ss sample 1, the post of bench offset printed: error"
    text = table(*write_run(tmp_path, phases=phases, fault=fault))
    assert "| 12 to 30 in 3 of 3 samples | 48.1 to 60 in 2 of 3 samples; 1 without a figure (missed) |" in line_of(text, "static_phase")


def test_runs_that_sign_off_voided_but_the_logs_cannot_name_are_said(tmp_path):
    phases = {("tt", 1): 12.0, ("tt", 2): 16.5, ("tt", 3): 30.0, ("ss", 1): None, ("ss", 2): 48.1, ("ss", 3): 60.0}
    fault = "2 of 6 runs gave no value: at ss sample 1, no line"
    line = line_of(table(*write_run(tmp_path, phases=phases, fault=fault)), "static_phase")
    assert "12 to 30 in 3 of 3 samples; sign-off took no figure from 1 of 6 runs of the row (missed)" in line


def test_logs_that_lack_more_figures_than_sign_off_counts_fail(tmp_path):
    with pytest.raises(ValueError, match="where sign-off counts 0"):
        table(*write_run(tmp_path, fault="0 of 6 runs gave no value: at tt, none"))


def test_plain_row_that_failed_at_one_corner_keeps_the_others(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("lock,")) + "\n"
    fault = {"name": "lock", "status": "fail", "text": "1 of 2 runs gave no value: at ss, the command of bench loop exited with 1"}
    text = table(*write_run(tmp_path, values=values, statuses=STATUSES | {"lock": "not measured"}, items=[fault]))
    assert line_of(text, "lock") == "| lock | at most 150 ps | 9.1 | no figure (missed) | loop | schematic |"


def test_stretch_row_without_a_value_is_read_from_the_notes(tmp_path):
    config, run = write_run(tmp_path, notes=["stretch row lock, not measured: 1 of 2 runs gave no value: at tt, none"])
    (config).write_text(CONFIG.replace('max = 150\nunit = "ps"', 'max = 150\nunit = "ps"\nstretch = true'))
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("lock,")) + "\n"
    (run / "spec/values.csv").write_text(values)
    lines = (run / "spec/table.md").read_text().replace("| lock | x | 1 | u | tt | 1 | 1 | met on the schematic |",
                                                        "| lock | x | 1 | u | tt | 1 | 1 | not measured (stretch) |")
    (run / "spec/table.md").write_text(lines)
    assert line_of(table(config, run), "lock").startswith("| lock | at most 150 ps (stretch) | no figure (missed) | 9.1 | loop |")


def test_row_with_no_bench_reads_not_run(tmp_path):
    assert line_of(table(*write_run(tmp_path)), "flow_hold") == "| flow_hold | at least 0 ns | not run |  | flow |  |"


def test_flow_rows_name_the_routed_logic():
    benches = {"flow": {"name": "flow", "command": "python3 benches/flow.py"}}
    assert results_table.source({"figure": "flow.hold_slack_ns"}, [], benches, set(), {"configured"}, None) == "routed logic (stock flow)"


def test_settling_run_is_named_in_the_source(tmp_path):
    text = table(*write_run(tmp_path))
    assert line_of(text, "lock").endswith("| 9.149 | 25.66 | loop | schematic, fitted ring at ss |")
    assert line_of(text, "phase_margin").endswith("| model | model |")


def test_drawn_cell_of_a_schematic_bench_is_named(tmp_path):
    config, run = write_run(tmp_path)
    config.write_text("[[cell]]\nname = \"vco\"\nlayout = \"build/vco.gds\"\n" + config.read_text())
    assert line_of(table(config, run), "lock").endswith("| loop | schematic with vco extracted, fitted ring at ss |")
    # a bench without the drawn cell keeps the plain source
    assert line_of(table(config, run), "static_phase").endswith("| offset | schematic |")


def test_drawn_cell_of_a_row_without_values_is_named(tmp_path):
    # static_phase has no value in values.csv here, so its source comes from the bench's cells
    config, run = write_run(tmp_path)
    values = "\n".join(line for line in (run / "spec/values.csv").read_text().splitlines()
                       if not line.startswith("static_phase,")) + "\n"
    (run / "spec/values.csv").write_text(values)
    config.write_text(config.read_text().replace('cell = ["cp"]\n\n[[bench]]\nname = "loop"',
                                                 'cell = ["cp", "vco"]\n\n[[bench]]\nname = "loop"'))
    config.write_text("[[cell]]\nname = \"vco\"\nlayout = \"build/vco.gds\"\n" + config.read_text())
    assert line_of(table(config, run), "static_phase").endswith("| offset | schematic with vco extracted |")
    config.write_text(config.read_text().replace('cell = ["cp", "vco"]\n\n[[bench]]\nname = "loop"',
                                                 'cell = ["vco"]\n\n[[bench]]\nname = "loop"'))
    assert line_of(table(config, run), "static_phase").endswith("| offset | extracted layout |")


def test_loop_log_without_its_run_form_fails(tmp_path):
    config, run = write_run(tmp_path)
    (run / "spec/loop/ss/command.log").write_text("lock_error_ps = 25.66\n")
    with pytest.raises(ValueError, match="run forms"):
        table(config, run)


# BROKEN INPUTS

def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlock,tt,fast,ps,schematic\n")
    with pytest.raises(ValueError):
        read_values(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nlock,3\n")
    with pytest.raises(ValueError):
        read_values(path)


def test_table_md_without_a_row_fails(tmp_path):
    statuses = {name: status for name, status in STATUSES.items() if name != "lock"}
    with pytest.raises(ValueError, match="no line for row lock"):
        table(*write_run(tmp_path, statuses=statuses))


def test_status_that_disagrees_with_values_fails(tmp_path):
    with pytest.raises(ValueError, match="table.md says"):
        table(*write_run(tmp_path, statuses=STATUSES | {"lock": "not measured"}))


def test_missing_report_fails(tmp_path):
    config, run = write_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(OSError):
        table(config, run)


def test_unknown_netlist_fails(tmp_path):
    values = VALUES.replace("lock,ss,25.66,ps,schematic", "lock,ss,25.66,ps,configured")
    with pytest.raises(ValueError, match="configured"):
        table(*write_run(tmp_path, values=values))


# README

def test_readme_part_between_the_markers_is_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\nText.\n\n{START}\n| old |\n{END}\n\nMore.\n")
    assert into_readme(readme, "| new |\n") == f"# Title\n\nText.\n\n{START}\n| new |\n{END}\n\nMore.\n"


@pytest.mark.parametrize("content", ["no markers\n", f"{END}\n{START}\n", f"{START}\n{START}\n{END}\n"])
def test_readme_without_its_markers_fails(tmp_path, content):
    readme = tmp_path / "README.md"
    readme.write_text(content)
    with pytest.raises(ValueError):
        into_readme(readme, "| new |\n")


def test_project_configuration_has_its_corners_and_rows():
    rows, corners, benches, _ = results_table.configuration(results_table.ROOT / "signoff/oshspur.toml")
    assert corners == ["tt", "ss", "ff"]
    assert {"static_phase", "lock", "crossing_preset_cold"} <= {row["name"] for row in rows}
    assert "loop" in benches and "crossings" in benches


def test_deck_cells_come_from_its_includes(tmp_path):
    deck = tmp_path / "conv.sp"
    deck.write_text("title\n.include ../cells/booster_conv.spice\n.INCLUDE ../cells/booster_seq.spice\n"
                    ".include firing_codes.spice\n* .include ../cells/vco.spice\n")
    assert results_table.deck_cells(deck) == ["booster_conv", "booster_seq"]
    with pytest.raises(OSError):
        results_table.deck_cells(tmp_path / "missing.sp")


# ENTRIES FOR THE DATASHEET

def test_entries_give_the_worst_figure_source_and_run_of_each_corner(tmp_path):
    found, corners = results_table.entries(*write_run(tmp_path))
    by_name = {entry["row"]["name"]: entry for entry in found}
    assert corners == ["tt", "ss"]
    assert by_name["duty_800m"]["worst"] == {"tt": 49.76, "ss": 50.39}
    assert by_name["duty_800m"]["runs"]["ss"] == "spec/duty/ss_sample_1..3"
    assert by_name["lock"]["sources"] == {"tt": "schematic", "ss": "schematic, fitted ring at ss"}
    assert by_name["lock"]["runs"] == {"tt": "spec/loop/tt", "ss": "spec/loop/ss"}
    assert by_name["flow_hold"]["worst"] == {} and by_name["flow_hold"]["runs"] == {}


def test_entries_of_a_row_read_from_its_logs_give_the_worst_sample(tmp_path):
    found, _ = results_table.entries(*write_run(tmp_path))
    static_phase = next(entry for entry in found if entry["row"]["name"] == "static_phase")
    assert static_phase["worst"] == {"tt": 216.5, "ss": 60.0}


def test_rows_name_the_file_that_holds_them(tmp_path):
    config, run = write_run(tmp_path)
    found, _ = results_table.entries(config, run)
    assert {entry["row"]["file"] for entry in found} == {str(config)}


def test_every_command_bench_without_cells_has_its_own_source():
    _, _, benches, _ = results_table.configuration(results_table.ROOT / "signoff/oshspur.toml")
    bare = {name for name, bench in benches.items() if "command" in bench and not bench.get("cell")}
    assert bare <= set(results_table.OWN_SOURCES), sorted(bare - set(results_table.OWN_SOURCES))
