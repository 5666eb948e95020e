import re
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_RULE_COUNTS = ("max slew violation count", "max fanout violation count", "max cap violation count")

_NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(ValueError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def route_drc_count(text):
    """Violations in the detailed router's DRC report, which it leaves empty when clean."""
    count = 0
    expect_detail = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if expect_detail:
                raise FlowReportError(f"route DRC line {number}: violation without its sources and box")
            count += 1
            expect_detail = 2
        elif expect_detail == 2 and line.strip().startswith("srcs:"):
            expect_detail = 1
        elif expect_detail == 1 and line.strip().startswith("bbox ="):
            expect_detail = 0
        else:
            raise FlowReportError(f"route DRC line {number} not understood: {line.strip()!r}")
    if expect_detail:
        raise FlowReportError("route DRC report ends inside a violation")
    return count


def antenna_count(log_text):
    """Nets that break the antenna rule in the last check_antennas of the routing log."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log_text, re.MULTILINE)
    if not found:
        raise FlowReportError("routing log holds no antenna check")
    return int(found[-1])


def design_rule_count(finish_text):
    """Slew, fanout and capacitance violators of the final report, each section required."""
    total = 0
    for name in DESIGN_RULE_COUNTS:
        found = re.findall(rf"^{name} (\S+)$", finish_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"final report holds {len(found)} lines '{name}'")
        if not found[0].isdigit():
            raise FlowReportError(f"{name} is not a count: {found[0]!r}")
        total += int(found[0])
    return total


def corner_figures(text, corners=CORNERS):
    """Setup and hold slack (ns) and total power (W) of each corner, and the design area (um2)."""
    sections = {}
    current = None
    area = None
    for line in text.splitlines():
        match = re.match(r"^Corner: (\S+)$", line)
        if match:
            current = match.group(1)
            if current in sections:
                raise FlowReportError(f"corner {current} is reported twice")
            sections[current] = {}
            continue
        match = re.match(r"^Design area (\d+(?:\.\d+)?) u\^2 \d+% utilization\.$", line)
        if match:
            if area is not None:
                raise FlowReportError("design area is reported twice")
            area = float(match.group(1))
            continue
        if current is None:
            continue
        figures = sections[current]
        match = re.match(rf"^worst slack (max|min) {_NUMBER}$", line)
        if match:
            key = "setup_ns" if match.group(1) == "max" else "hold_ns"
            if key in figures:
                raise FlowReportError(f"corner {current}: worst slack {match.group(1)} twice")
            figures[key] = float(match.group(2))
            continue
        if line.startswith("Total "):
            fields = line.split()
            try:
                figures["power_w"] = float(fields[4])
            except (IndexError, ValueError):
                raise FlowReportError(f"corner {current}: power total not understood: {line!r}") from None
            continue
        if line.startswith("worst slack"):
            raise FlowReportError(f"corner {current}: slack line not understood: {line!r}")

    for corner in corners:
        if corner not in sections:
            raise FlowReportError(f"corner {corner} is not reported")
        for key in ("setup_ns", "hold_ns", "power_w"):
            if key not in sections[corner]:
                raise FlowReportError(f"corner {corner} has no {key}")
    if area is None:
        raise FlowReportError("design area is not reported")
    return {corner: sections[corner] for corner in corners}, area


def figures(run_folder, platform="sky130hd", design="pll_ctrl", variant="base"):
    """Figures of one flow run, from its reports and its routing log."""
    run_folder = Path(run_folder)
    reports = run_folder / "reports" / platform / design / variant
    logs = run_folder / "logs" / platform / design / variant

    drc = route_drc_count(_read(reports / "5_route_drc.rpt"))
    antennas = antenna_count(_read(logs / "5_2_route.log"))
    design_rules = design_rule_count(_read(reports / "6_finish.rpt"))
    corners, area = corner_figures(_read(reports / "6_corners.rpt"))

    return {
        "violations": drc + antennas + design_rules,
        "route_drc": drc,
        "antenna_nets": antennas,
        "design_rule_violations": design_rules,
        "setup_slack_ns": min(corners[corner]["setup_ns"] for corner in CORNERS),
        "hold_slack_ns": min(corners[corner]["hold_ns"] for corner in CORNERS),
        "setup_corner": min(CORNERS, key=lambda corner: corners[corner]["setup_ns"]),
        "hold_corner": min(CORNERS, key=lambda corner: corners[corner]["hold_ns"]),
        "area_um2": area,
        "power_mw": 1e3 * max(corners[corner]["power_w"] for corner in CORNERS),
    }
