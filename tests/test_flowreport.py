import shutil
from pathlib import Path

import pytest

from oshspur.flowreport import (FlowReportError, antenna_count, corner_figures, design_rule_count, figures,
                                route_drc_count)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_corner_lines(text, first, second):
    return text.replace(first, "@@").replace(second, first).replace("@@", second)


# ROUTE DRC
def test_route_drc_counts_violations():
    assert route_drc_count(case("flow_route_drc.rpt")) == 2


def test_route_drc_empty_report_is_clean():
    assert route_drc_count("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n",
    "violation type: Short\n\tsrcs: net:a\n",
    "violation type: Short\n\tbbox = (0, 0) - (1, 1) on Layer met1\n",
    "3 violations\n",
    "violation type: Short\nviolation type: Short\n\tsrcs: net:a\n\tbbox = (0, 0) - (1, 1) on Layer met1\n",
])
def test_route_drc_garbled(text):
    with pytest.raises(FlowReportError):
        route_drc_count(text)


# ANTENNAS
def test_antenna_takes_last_check():
    assert antenna_count(case("flow_route.log")) == 1


def test_antenna_missing_check():
    with pytest.raises(FlowReportError):
        antenna_count("[INFO DRT-0198] Complete detail routing.\n")


# DESIGN RULES
def test_design_rules_sum_of_three_counts():
    assert design_rule_count(case("flow_finish.rpt")) == 3


@pytest.mark.parametrize("old, new", [
    ("max fanout violation count 2", ""),
    ("max cap violation count 1", "max cap violation count one"),
    ("max slew violation count 0", "max slew violation count -1"),
    ("max slew violation count 0", "max slew violation count 0\nmax slew violation count 0"),
])
def test_design_rules_missing_or_garbled(old, new):
    with pytest.raises(FlowReportError):
        design_rule_count(case("flow_finish.rpt").replace(old, new))


# CORNERS
def test_corner_figures_known_answers():
    corners, area = corner_figures(case("flow_corners.rpt"))
    assert corners["slow"] == {"setup_ns": 0.8712, "hold_ns": 0.3669, "power_w": 2.73e-3}
    assert corners["fast"] == {"setup_ns": 3.3363, "hold_ns": 0.1022, "power_w": 3.96e-3}
    assert area == 29563


def test_corner_figures_missing_corner():
    slow_only = case("flow_corners.rpt").split("Corner: fast")[0] + "Design area 29563 u^2 42% utilization.\n"
    with pytest.raises(FlowReportError):
        corner_figures(slow_only)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1022\n", ""),
    ("worst slack max 0.8712", "worst slack max nan"),
    ("worst slack max 0.8712", "worst slack max 0.8712\nworst slack max 0.5"),
    ("Total                  2.73e-03   1.23e-03   7.31e-07   3.96e-03 100.0%\n", ""),
    ("Total                  2.73e-03   1.23e-03   7.31e-07   3.96e-03 100.0%", "Total                  n/a"),
    ("Design area 29563 u^2 42% utilization.\n", ""),
    ("Corner: fast", "Corner: slow"),
])
def test_corner_figures_missing_or_garbled(old, new):
    text = case("flow_corners.rpt")
    assert old in text
    with pytest.raises(FlowReportError):
        corner_figures(text.replace(old, new))


# WHOLE RUN
def run_folder(root, corners_text):
    reports = root / "reports/sky130hd/pll_ctrl/base"
    logs = root / "logs/sky130hd/pll_ctrl/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    (reports / "6_corners.rpt").write_text(corners_text)
    return root


def test_figures_worst_of_each_corner(tmp_path):
    found = figures(run_folder(tmp_path, case("flow_corners.rpt")))
    assert found["violations"] == 2 + 1 + 3
    assert found["setup_slack_ns"] == 0.8712 and found["setup_corner"] == "slow"
    assert found["hold_slack_ns"] == 0.1022 and found["hold_corner"] == "fast"
    assert found["area_um2"] == 29563
    assert found["power_mw"] == pytest.approx(3.96)


def test_figures_worst_in_the_other_order(tmp_path):
    text = case("flow_corners.rpt")
    text = swap_corner_lines(text, "worst slack max 0.8712", "worst slack max 3.3363")
    text = swap_corner_lines(text, "worst slack min 0.3669", "worst slack min 0.1022")
    text = swap_corner_lines(text, "2.73e-03 100.0%", "3.96e-03 100.0%")
    found = figures(run_folder(tmp_path, text))
    assert found["setup_slack_ns"] == 0.8712 and found["setup_corner"] == "fast"
    assert found["hold_slack_ns"] == 0.1022 and found["hold_corner"] == "slow"
    assert found["power_mw"] == pytest.approx(3.96)


def test_figures_negative_slack_kept(tmp_path):
    text = case("flow_corners.rpt").replace("worst slack max 3.3363", "worst slack max -1.4852")
    found = figures(run_folder(tmp_path, text))
    assert found["setup_slack_ns"] == -1.4852


@pytest.mark.parametrize("missing", [
    "reports/sky130hd/pll_ctrl/base/5_route_drc.rpt",
    "reports/sky130hd/pll_ctrl/base/6_finish.rpt",
    "reports/sky130hd/pll_ctrl/base/6_corners.rpt",
    "logs/sky130hd/pll_ctrl/base/5_2_route.log",
])
def test_figures_missing_report(tmp_path, missing):
    root = run_folder(tmp_path, case("flow_corners.rpt"))
    (root / missing).unlink()
    with pytest.raises(FlowReportError):
        figures(root)
