import re
from pathlib import Path

import numpy as np
import pytest

from tests import bench_modules

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
STEP = 2e-12


def bench():
    return bench_modules.load("offset")


OFFSET = bench()


def edges(time, rises, width):
    """A 0 to VDD wave high for width after every rise, with 20 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - rise - width) / 20e-12, 0, 1)
    return VDD * wave


def waves(fb_edges, ref_edges, up_width, dn_width, stop, first=True):
    """Feedback, reference and four firings after each feedback edge, the last one 19 ns after it.

    The pump current is 6 uA while up4 is high and -6 uA while dn4 is high. With first False
    the first cycle has no firing.
    """
    time = np.arange(0, stop, STEP)
    firings = [edge + delay for edge in fb_edges[0 if first else 1:] for delay in (4e-9, 9e-9, 14e-9, 19e-9)]
    firings = [fb_edges[0] - 1e-9] + [firing for firing in firings if firing < stop - 1e-9]
    up = edges(time, firings, up_width)
    dn = edges(time, firings, dn_width)
    current = 6e-6 * (up - dn) / VDD
    data = {"time": time, "v(ref)": edges(time, ref_edges, 10e-9), "v(fb)": edges(time, fb_edges, 2e-9),
            "v(up4)": up, "v(dn4)": dn}
    return data | {f"i(vhold_{name})": current for name in OFFSET.POINTS}


# FEEDBACK PLAN

def test_plan_starts_after_ph0_edge_1():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 3)
    first = OFFSET.PHASE_START + 25e-12 + 20e-9 / 14 + 0.29e-9
    assert plan[0] == pytest.approx(first, abs=1e-15)
    assert np.diff(plan) == pytest.approx([20e-9, 20e-9], abs=1e-15)


# DECK

def deck_text(n):
    return OFFSET.deck("header.spice", "cells.spice", n, (0.35, 0.9, 1.45), 0.29e-9, "title")


@pytest.mark.parametrize("n, bits", [(14, "1100"), (15, "1101"), (13, "1011")])
def test_divider_starts_two_counts_short(n, bits):
    line = next(line for line in deck_text(n).splitlines() if line.startswith(".ic v(xdiv."))
    for bit, value in enumerate(reversed(bits)):
        assert f"v(xdiv.c{bit}b)={'0' if value == '1' else '{vdd}'}" in line
    assert "v(xdiv.tcb)={vdd}" in line and "v(xdiv.fbb)={vdd}" in line


def test_deck_starts_without_firing_and_with_the_detector_reset():
    text = deck_text(14)
    assert ".ic v(xfire.fire0)=0 v(xfire.fire1)=0 v(xfire.fire2)=0 v(xfire.fire3)=0" in text
    assert re.search(r"^vpfd_en pfd_en_src 0 pwl\(0 0 ", text, re.M)
    assert "xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd" in text
    assert text.count(" pump_en quarter ") == 3
    assert "ven en_src 0 {vdd}" in text


def test_deck_places_the_reference_and_the_stop_from_the_plan():
    text = deck_text(14)
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    points = re.search(r"^vref ref_src 0 pwl\((.*)\)$", text, re.M)[1].split()
    times = [float(value) for value in points[0::2]]
    assert len(times) == 1 + 4 * len(OFFSET.OFFSETS)
    for cycle, shift in enumerate(OFFSET.OFFSETS):
        assert times[1 + 4 * cycle] == pytest.approx(plan[cycle] + shift * 1e-12 - 50e-12, abs=1e-13)
    stop = float(re.search(r"^\.tran \S+ (\S+) ", text, re.M)[1])
    assert stop == pytest.approx(plan[3] + OFFSET.FIRST_FIRING, abs=1e-13)


def test_failures_include_an_ignored_initial_condition():
    assert OFFSET.FAILED.search("Warning : IC on non-existent node - xdiv.c0b, ignored")
    assert OFFSET.FAILED.search("Error: no such vector")
    assert not OFFSET.FAILED.search("Note: Starting dynamic gmin stepping")


# CYCLES

def test_cycles_leave_out_the_first():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    ref = plan[:3] + np.array([-30e-12, -30e-12, 90e-12])
    data = waves(plan + 5e-12, ref, 0.3e-9, 0.2e-9, plan[3] + OFFSET.FIRST_FIRING)
    extra = (data["time"] > plan[0] + 10e-9) & (data["time"] < plan[0] + 11e-9)
    for name in OFFSET.POINTS:
        data[f"i(vhold_{name})"] = data[f"i(vhold_{name})"] + 1e-6 * extra  # 1 fC in the first cycle only
    shifts, charges = OFFSET.cycles(data, VDD, plan)
    assert shifts == pytest.approx([-35e-12, 85e-12], abs=0.5e-12)
    for name in OFFSET.POINTS:
        assert charges[name] == pytest.approx([4 * 6e-6 * 0.1e-9] * 2, rel=0.02)


def test_cycles_need_no_firing_in_the_first():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    data = waves(plan, plan[:3], 0.3e-9, 0.2e-9, plan[3] + OFFSET.FIRST_FIRING, first=False)
    _, charges = OFFSET.cycles(data, VDD, plan)
    assert charges["low"] == pytest.approx([4 * 6e-6 * 0.1e-9] * 2, rel=0.02)


def test_cycles_keep_the_sign_of_the_charge():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    data = waves(plan, plan[:3], 0.2e-9, 0.5e-9, plan[3] + OFFSET.FIRST_FIRING)
    _, charges = OFFSET.cycles(data, VDD, plan)
    assert charges["mid"] == pytest.approx([-4 * 6e-6 * 0.3e-9] * 2, rel=0.02)


def test_cycles_reject_a_divider_that_started_elsewhere():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    late = plan + 20e-9 / 14
    data = waves(late, late[:3], 0.3e-9, 0.2e-9, late[3] + OFFSET.FIRST_FIRING)
    with pytest.raises(ValueError, match="did not start"):
        OFFSET.cycles(data, VDD, plan)


def test_cycles_reject_a_run_without_the_closing_firing():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    data = waves(plan, plan[:3], 0.3e-9, 0.2e-9, plan[3] + 3e-9)
    with pytest.raises(ValueError, match="bounds"):
        OFFSET.cycles(data, VDD, plan)


def test_cycles_reject_a_missing_feedback_edge():
    plan = OFFSET.feedback_plan(14, 0.29e-9, 4)
    data = waves(plan[:3], plan[:3], 0.3e-9, 0.2e-9, plan[3] + OFFSET.FIRST_FIRING)
    with pytest.raises(ValueError, match="feedback edges"):
        OFFSET.cycles(data, VDD, plan)
