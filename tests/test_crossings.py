import sys

import pytest

from tools import crossings
from tools.crossings import BENCHES, CROSSINGS, configuration, derived, figures, judge, measured, plan


# FIGURES

def test_figures_keep_every_value_in_order():
    text = "x = 1\nnoise\nlinearity_ps = 2.5e1\n  linearity_ps = 3\nratio = -4e-3\nnot a = figure\n"
    assert figures(text) == {"x": [1.0], "linearity_ps": [25.0, 3.0], "ratio": [-4e-3]}


def test_garbled_line_is_not_a_figure():
    assert figures("gain = 1.0.2\nwidth = nan\nup_width_ps_0 failed\n") == {}


# JUDGING

@pytest.mark.parametrize("value, state", [(24.9, "met"), (25.1, "missed")])
def test_max_row(value, state):
    limits = {"conv.linearity_ps": [("conv_linear", None, 25)]}
    assert judge("conv", {"linearity_ps": [value]}, limits) == [("conv_linear", value, state)]


@pytest.mark.parametrize("value, state", [(0.31, "met"), (0.29, "missed")])
def test_min_row(value, state):
    limits = {"transfer.share_margin_ns": [("share", 0.3, None)]}
    assert judge("transfer", {"share_margin_ns": [value]}, limits) == [("share", value, state)]


@pytest.mark.parametrize("values", [[1.0, 1.05], [1.05, 1.0]])
def test_every_printed_value_is_judged(values):
    limits = {"conv.gain_up": [("conv_gain_up", 0.97, 1.03)]}
    assert judge("conv", {"gain_up": values}, limits) == [("conv_gain_up", 1.05, "missed")]


@pytest.mark.parametrize("values", [[0.98, 1.02], [1.02, 0.98]])
def test_worst_is_the_value_nearest_a_limit(values):
    limits = {"conv.gain_up": [("conv_gain_up", 0.97, 1.0 + 0.05)]}
    assert judge("conv", {"gain_up": values}, limits) == [("conv_gain_up", 0.98, "met")]


def test_negative_value_against_a_lone_max_fails():
    limits = {"loop.band_ripple_uv": [("band_bias_ripple", None, 40)]}
    assert judge("loop", {"band_ripple_uv": [-5.0]}, limits) == [("band_bias_ripple", -5.0, "missed")]
    printed = {"loop.band_ripple_uv"}
    assert judge("loop", {"band_ripple_uv": [-5.0]}, limits, printed) == [("band_bias_ripple", -5.0, "met")]


def test_missing_figure_is_not_met():
    limits = {"conv.linearity_ps": [("conv_linear", None, 25)], "fire.firings": [("count", 4, 4)]}
    assert judge("conv", {}, limits) == [("conv_linear", None, "not printed")]


def test_typical_row_is_shown_not_judged():
    limits = {"outbuf.power_mw": [("outbuf_power", None, 1.5)]}
    assert judge("outbuf", {"power_mw": [2.0]}, limits) == [("outbuf_power", 2.0, "typical row")]


def test_row_without_limit_is_shown():
    limits = {"preset.settle_low_mv": [("crossing_lpf_settle_low", None, None)]}
    assert judge("preset", {"settle_low_mv": [8.4]}, limits) == [("crossing_lpf_settle_low", 8.4, "shown")]


# CONFIGURATION

def test_configuration_reads_the_include(tmp_path):
    lock = tmp_path / "lock.toml"
    lock.write_text('[[spec]]\nname = "a"\nfigure = "conv.x"\nmax = 1\n'
                    '[[spec]]\nname = "a_stretch"\nfigure = "conv.x"\nmax = 0.5\nstretch = true\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{lock}"\n[[bench]]\nname = "conv"\nas_printed = ["x"]\n'
                      '[[spec]]\nname = "b"\nfigure = "conv.x"\nmin = -1\n')
    limits, printed = configuration(config)
    assert limits == {"conv.x": [("b", -1, None), ("a", None, 1)]}
    assert printed == {"conv.x"}


def test_row_without_limit_in_configuration_raises(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "b"\nfigure = "conv.x"\n')
    with pytest.raises(ValueError, match="no limit"):
        configuration(config)


def test_every_bench_with_rows_finds_them_in_the_project():
    limits, _ = configuration()
    judged = {figure.partition(".")[0] for figure in limits}
    for block, bench in BENCHES.items():
        if block in ("pfd", "lpf"):
            continue
        assert bench.name in judged, f"{block} is judged by bench {bench.name}, which has no rows"


# DETECTOR CHECKS

def detector_widths(sign=1, skip=None):
    values = {}
    for tag, offset in crossings.PFD_OFFSETS_PS.items():
        if tag == skip:
            continue
        values[f"up_width_ps_{tag}"] = [200 + max(sign * offset, 0)]
        values[f"dn_width_ps_{tag}"] = [200 + max(-sign * offset, 0)]
    return values


def test_detector_slope_of_a_known_transfer():
    found = derived("pfd", detector_widths())
    assert found["widths"] == [14.0]
    assert found["transfer_slope"][0] == pytest.approx(1.0)


def test_detector_with_swapped_outputs_fails_its_check():
    found = derived("pfd", detector_widths(sign=-1))
    assert found["transfer_slope"][0] == pytest.approx(-1.0)
    verdicts = judge("pfd", found, crossings.OWN_ROWS)
    assert ("crossing_pfd_slope", pytest.approx(-1.0), "missed") in verdicts


def test_detector_with_a_missing_width_fails_its_check():
    found = derived("pfd", detector_widths(skip="p500"))
    assert "transfer_slope" not in found
    verdicts = judge("pfd", found, crossings.OWN_ROWS)
    assert ("crossing_pfd_widths", 12.0, "missed") in verdicts
    assert ("crossing_pfd_slope", None, "not printed") in verdicts


def test_other_benches_derive_nothing():
    assert derived("conv", {"gain_up": [1.0]}) == {}


# CONDITIONS OF EACH CROSSING

@pytest.mark.parametrize("crossing, factor", [("slow_cold", 1.18171), ("fast_hot_low_supply", 0.79500),
                                              ("slow_low_passives", 0.79500), ("fast_high_passives", 1.18171)])
def test_command_bench_header_carries_the_crossing(tmp_path, crossing, factor):
    process, vdd, temp, end = CROSSINGS[crossing]
    command, env = plan("cp", crossing, tmp_path)
    header = (tmp_path / "header.spice").read_text()
    assert f"parameters_fet_{process}.spice" in header
    assert f"parameters_res_{end}.spice" in header and f"parameters_cap_{end}.spice" in header
    assert f"res_{end}__cap_{end}.spice" in header
    assert f".temp {temp}\n" in header and f".param vdd={vdd}\n" in header
    assert f".param xhigh_po_temp={factor:.5f}\n" in header
    assert env["SIGNOFF_VDD"] == str(vdd) and env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert env["SIGNOFF_NETLIST"].endswith("cells/cp.spice") and command[-1].endswith("benches/pump.py")


def test_deck_bench_passes_the_crossing_to_simrun(tmp_path):
    command, env = plan("pfd", "fast_hot_low_supply", tmp_path)
    assert command[command.index("--corner") + 1] == "ff"
    assert command[command.index("--vdd") + 1] == "1.71"
    assert command[command.index("--temp") + 1] == "125.0"
    assert command[command.index("--passives") + 1] == "low"
    assert env["SIGNOFF_DIR"] == str(tmp_path)


def test_bias_takes_its_product_at_the_crossing_temperature(tmp_path):
    command, _ = plan("bias", "slow_cold", tmp_path)
    assert command[-1] == "--bias-at=-40.0"


def test_crossings_lie_outside_the_corners():
    assert CROSSINGS["slow_cold"][2] == -40 and CROSSINGS["fast_hot_low_supply"][1] == 1.71
    corners = {("ss", 1.71, 125.0, "high"), ("ff", 1.89, -40.0, "low")}
    assert not corners & set(CROSSINGS.values())


# RUNS

def test_measured_keeps_exit_code_and_output(tmp_path):
    code, text, seconds = measured([sys.executable, "-c", "import sys; print('x = 1'); sys.exit(3)"], tmp_path, "probe")
    assert code == 3 and figures(text) == {"x": [1.0]} and seconds >= 0


def test_printed_figures_carry_the_crossing_and_a_failed_run_fails(capsys):
    results = [("bias", "slow_cold", True, {"ripple_uv": [12.5]}, 30.0),
               ("bias", "fast_hot_low_supply", False, {"ripple_uv": [45.6]}, 30.0)]
    assert crossings.print_figures(results) == 1
    out, err = capsys.readouterr()
    assert "ripple_uv_slow_cold = 12.5\n" in out and "ripple_uv_fast_hot_low_supply = 45.6\n" in out
    assert "cpu_minutes = " in out and "fast_hot_low_supply: the run failed" in err
    assert crossings.print_figures(results[:1]) == 0


@pytest.mark.parametrize("error, state", [(8.2, "met"), (212.2, "missed")])
def test_filter_preset_error_is_held_to_ten_millivolts(error, state):
    verdicts = judge("preset", {"preset_error_mv": [error], "settle_low_mv": [24.1]}, crossings.OWN_ROWS)
    assert ("crossing_lpf_preset", error, state) in verdicts
    assert ("crossing_lpf_settle_high", None, "not printed") in verdicts
