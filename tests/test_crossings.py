import pytest

from tools.crossings import CROSSINGS, figures, judge


def test_figures_keep_the_last_value():
    text = "x = 1\nnoise\nlinearity_ps = 2.5e1\n  linearity_ps = 3\nratio = -4e-3\nnot a = figure\n"
    assert figures(text) == {"x": 1.0, "linearity_ps": 3.0, "ratio": -4e-3}


def test_garbled_line_is_not_a_figure():
    assert figures("gain = 1.0.2\nwidth = nan\n") == {}


@pytest.mark.parametrize("value, state", [(24.9, "met"), (25.1, "missed")])
def test_max_row(value, state):
    limits = {"conv.linearity_ps": [("conv_linear", None, 25)]}
    assert judge("conv", {"linearity_ps": value}, limits) == [("conv_linear", value, state)]


@pytest.mark.parametrize("value, state", [(0.31, "met"), (0.29, "missed")])
def test_min_row(value, state):
    limits = {"transfer.share_margin_ns": [("share", 0.3, None)]}
    assert judge("transfer", {"share_margin_ns": value}, limits) == [("share", value, state)]


def test_missing_figure_is_not_met():
    limits = {"conv.linearity_ps": [("conv_linear", None, 25)], "fire.firings": [("count", 4, 4)]}
    assert judge("conv", {}, limits) == [("conv_linear", None, "not printed")]


def test_crossings_carry_their_own_factor():
    assert CROSSINGS["slow_cold"][2] == -40 and CROSSINGS["fast_hot_low_supply"][1] == 1.71
