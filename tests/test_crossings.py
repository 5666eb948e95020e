import sys
import tomllib

import pytest

from oshspur import sim
from tools import crossings
from tools.crossings import ROOT, configuration, figures, measured, plan

CROSSINGS, BENCHES = configuration()


def rows_of(path):
    data = tomllib.loads((ROOT / path).read_text())
    return {row["name"]: row for row in data.get("spec", [])}


# FIGURES

def test_figures_keep_every_value_in_order():
    text = "x = 1\nnoise\nlinearity_ps = 2.5e1\n  linearity_ps = 3\nratio = -4e-3\nnot a = figure\n"
    assert figures(text) == {"x": [1.0], "linearity_ps": [25.0, 3.0], "ratio": [-4e-3]}


def test_garbled_line_is_not_a_figure():
    assert figures("gain = 1.0.2\nwidth = nan\nup_width_ps_0 failed\n") == {}


# CONFIGURATION

def test_the_five_crossings():
    assert CROSSINGS == {"slow_cold": ("ss", 1.71, -40.0, "high"), "fast_hot_low_supply": ("ff", 1.71, 125.0, "low"),
                         "fast_hot_high_supply": ("ff", 1.89, 125.0, "low"),
                         "slow_low_passives": ("ss", 1.71, 125.0, "low"), "fast_high_passives": ("ff", 1.89, -40.0, "high")}


def test_each_crossing_sets_xhigh_po_temp_for_its_temperature_and_resistor_end():
    corners = tomllib.loads(crossings.CONFIG.read_text())["corner"]
    for corner in corners:
        expected = sim.xhigh_po_temp(corner["temp"], corner["res"])
        assert corner["params"]["xhigh_po_temp"] == pytest.approx(expected, abs=5e-6), corner["name"]


def test_rows_copied_from_the_specification_keep_their_limits():
    copied = rows_of("signoff/oshspur.limits.toml") | rows_of("signoff/oshspur.toml")
    own = {"pfd_widths", "pfd_slope", "lpf_preset"}
    for name, row in rows_of("crossings/crossings.toml").items():
        if name in own:
            continue
        assert name in copied, name
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == copied[name].get(key), (name, key)
        assert row.get("stretch", False) == (name == "outbuf_power"), name


def test_every_bench_has_a_binding_row():
    judged = {row["figure"].partition(".")[0] for row in rows_of("crossings/crossings.toml").values() if not row.get("stretch")}
    assert judged == set(BENCHES)


def test_mixed_passive_ends_are_refused(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.7\ntemp = 0\nres = "high"\ncap = "low"\n'
                    '[[bench]]\nname = "b"\ndeck = "d.sp"\n')
    with pytest.raises(ValueError, match="mixes"):
        configuration(path)


def test_configuration_without_crossings_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[bench]]\nname = "b"\ndeck = "d.sp"\n')
    with pytest.raises(ValueError):
        configuration(path)


# PLANS

@pytest.mark.parametrize("crossing, factor", [("slow_cold", 1.18171), ("fast_hot_low_supply", 0.79500),
                                              ("fast_hot_high_supply", 0.79500), ("slow_low_passives", 0.79500),
                                              ("fast_high_passives", 1.18171)])
def test_command_bench_header_carries_the_crossing(tmp_path, crossing, factor):
    process, vdd, temp, end = CROSSINGS[crossing]
    command, env = plan(BENCHES["pump"], crossing, CROSSINGS[crossing], tmp_path)
    header = (tmp_path / "header.spice").read_text()
    assert f"parameters_fet_{process}.spice" in header
    assert f"parameters_res_{end}.spice" in header and f"parameters_cap_{end}.spice" in header
    assert f".temp {temp}\n" in header and f".param vdd={vdd}\n" in header
    assert f".param xhigh_po_temp={factor:.5f}\n" in header
    assert env["SIGNOFF_CORNER"] == crossing and env["SIGNOFF_TEMP"] == str(temp) and env["SIGNOFF_RES"] == end
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert ".subckt cp " in (tmp_path / "cells.spice").read_text()
    assert command[-1] == "python3 benches/pump.py"


def test_deck_bench_passes_the_crossing_to_simrun(tmp_path):
    command, env = plan(BENCHES["pfd"], "fast_hot_low_supply", CROSSINGS["fast_hot_low_supply"], tmp_path)
    assert command[1].endswith("tools/simrun.py") and command[2].endswith("benches/pfd.sp")
    assert command[command.index("--corner") + 1] == "ff"
    assert command[command.index("--vdd") + 1] == "1.71"
    assert command[command.index("--temp") + 1] == "125.0"
    assert command[command.index("--passives") + 1] == "low"
    assert env["SIGNOFF_DIR"] == str(tmp_path)


# RUNS

def test_measured_keeps_exit_code_and_output(tmp_path):
    code, text, seconds = measured([sys.executable, "-c", "import sys; print('x = 1'); sys.exit(3)"], tmp_path, "probe")
    assert code == 3 and figures(text) == {"x": [1.0]} and seconds >= 0


def test_failed_command_fails_its_run(tmp_path):
    bench = {"name": "probe", "command": "echo 'ripple_uv = 3'; exit 2"}
    ok, values = crossings.run(bench, "slow_cold", CROSSINGS["slow_cold"], tmp_path)
    assert not ok and values == {"ripple_uv": [3.0]}


def test_post_runs_only_after_a_good_run(tmp_path):
    bench = {"name": "probe", "command": "echo 'a = 1'", "post": "echo 'b = 2'"}
    ok, values = crossings.run(bench, "slow_cold", CROSSINGS["slow_cold"], tmp_path)
    assert ok and values == {"a": [1.0], "b": [2.0]}


def test_printed_figures_carry_the_crossing_and_a_failed_run_fails(capsys):
    results = [("bias", "slow_cold", True, {"ripple_uv": [12.5], "cpu_minutes": [0.6]}),
               ("bias", "fast_hot_low_supply", False, {"ripple_uv": [45.6]})]
    assert crossings.print_figures(results) == 1
    out, err = capsys.readouterr()
    assert "ripple_uv_slow_cold = 12.5\n" in out and "ripple_uv_fast_hot_low_supply = 45.6\n" in out
    assert "cpu_minutes_slow_cold" not in out and out.rstrip().split("\n")[-1].startswith("cpu_minutes = ")
    assert "fast_hot_low_supply: the run failed" in err
    assert crossings.print_figures(results[:1]) == 0
