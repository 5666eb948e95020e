from pathlib import Path

import numpy as np
import pytest

from oshspur import measure
from tests import bench_modules

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 20e-9
VDD = 1.8
N = 14
STEP = 2e-12


def bench(name):
    return bench_modules.load(name)


def square(time, rises, width):
    """A 0 to VDD clock high for width after every rise."""
    rises = np.asarray(rises)
    index = np.searchsorted(rises, time, side="right") - 1
    high = (index >= 0) & (time - rises[np.clip(index, 0, None)] < width)
    return np.where(high, VDD, 0.0)


def loop_waves(cycles=10, periods=None, firings=None, error=-0.2e-9, zero_step=-1e-3, vctrl_step=-2e-3, drop_fb=None):
    """A loop run of cycles reference cycles: ph0 periods and firings per cycle, a constant phase error and filter ramps."""
    periods = periods or [N] * (cycles + 2)
    firings = firings or [4] * (cycles + 2)
    start = 5e-9
    ph0, fb = [], []
    t = start
    for count in periods:
        fb.append(t + 100e-12)
        ph0 += list(t + np.arange(count) * REF_PERIOD / N)
        t += count * REF_PERIOD / N
    fb = np.array(fb)
    ref = start + 100e-12 - error + REF_PERIOD * np.arange(len(periods))
    fire = []
    for k, count in enumerate(firings):
        fire += list(ref[k] + 1.5e-9 + np.arange(count) * REF_PERIOD / 4.5)
    if drop_fb is not None:
        fb = np.delete(fb, drop_fb)
    time = np.arange(0, start + (cycles + 1.5) * REF_PERIOD, STEP)
    ramp = np.clip((time - ref[0]) / (cycles * REF_PERIOD), 0, 1)
    return {
        "time": time,
        "v(ref)": square(time, ref, REF_PERIOD / 2),
        "v(fb)": square(time, fb, REF_PERIOD / 2),
        "v(xpll.ph0)": square(time, ph0, REF_PERIOD / N / 2),
        "v(xpll.fire)": square(time, fire, 0.5e-9),
        "v(vctrl)": 0.9 + vctrl_step * ramp,
        "v(xpll.xlpf.zero)": 0.9 + zero_step * ramp,
    }, ref[0] - 50e-12


CAPACITORS = (30e-12, 1.25e-12)


# COUNTS

def test_settled_cycles_count_four_and_n():
    loop = bench("loop")
    waves, t_ref = loop_waves()
    figures = loop.cycle_figures(waves, t_ref, VDD, N, CAPACITORS)
    assert (figures["fire_count_min"], figures["fire_count_max"]) == (4, 4)
    assert (figures["period_count_min"], figures["period_count_max"]) == (N, N)
    assert figures["periods_ok"] == 1
    assert figures["cycles_mean_error_ps"] == pytest.approx(-200, abs=2)


@pytest.mark.parametrize("low, high", [(2, 6), (6, 2)])
def test_fewest_and_most_firings_from_different_cycles(low, high):
    loop = bench("loop")
    firings = [4] * 12
    firings[low], firings[high] = 3, 5
    waves, t_ref = loop_waves(firings=firings)
    figures = loop.cycle_figures(waves, t_ref, VDD, N, CAPACITORS)
    assert (figures["fire_count_min"], figures["fire_count_max"]) == (3, 5)


@pytest.mark.parametrize("short, long", [(1, 7), (7, 1)])
def test_fewest_and_most_periods_from_different_cycles(short, long):
    loop = bench("loop")
    periods = [N] * 12
    periods[short], periods[long] = N - 1, N + 1
    waves, t_ref = loop_waves(periods=periods)
    figures = loop.cycle_figures(waves, t_ref, VDD, N, CAPACITORS)
    assert (figures["period_count_min"], figures["period_count_max"]) == (N - 1, N + 1)
    assert figures["periods_ok"] == 0


def test_counts_read_only_the_first_cycles():
    firings = [4] * 10 + [7, 7]
    waves, t_ref = loop_waves(firings=firings)
    ref = measure.crossings(waves["time"], waves["v(ref)"], VDD / 2, "rise")
    fb = measure.crossings(waves["time"], waves["v(fb)"], VDD / 2, "rise")
    counted, periods = measure.cycle_counts(waves["time"], waves["v(xpll.fire)"], waves["v(xpll.ph0)"], ref, fb, VDD / 2, 10)
    assert counted == [4] * 10 and periods == [N] * 10


@pytest.mark.parametrize("dropped", [0, 4, 10])
def test_missing_feedback_edge_raises(dropped):
    loop = bench("loop")
    waves, t_ref = loop_waves(drop_fb=dropped)
    with pytest.raises(ValueError, match="no feedback edge"):
        loop.cycle_figures(waves, t_ref, VDD, N, CAPACITORS)


def test_too_few_reference_edges_raise():
    waves, _ = loop_waves()
    ref = measure.crossings(waves["time"], waves["v(ref)"], VDD / 2, "rise")
    fb = measure.crossings(waves["time"], waves["v(fb)"], VDD / 2, "rise")
    with pytest.raises(ValueError, match="reference edges"):
        measure.cycle_counts(waves["time"], waves["v(xpll.fire)"], waves["v(xpll.ph0)"], ref[:5], fb, VDD / 2, 10)


# CHARGE SIGN

def test_charge_of_known_size():
    loop = bench("loop")
    waves, t_ref = loop_waves(zero_step=-1e-3, vctrl_step=-2e-3)
    figures = loop.cycle_figures(waves, t_ref, VDD, N, CAPACITORS)
    assert figures["filter_charge_fc"] == pytest.approx(-(30 * 1 + 1.25 * 2), rel=0.01)
    assert figures["charge_sign_ok"] == 1
    figures = loop.cycle_figures(waves, t_ref, VDD, N, (60e-12, 1.25e-12))
    assert figures["filter_charge_fc"] == pytest.approx(-(60 * 1 + 1.25 * 2), rel=0.01)


@pytest.mark.parametrize("error, step, sign_ok", [(-0.2e-9, -1e-3, 1), (-0.2e-9, 1e-3, 0), (0.2e-9, 1e-3, 1), (0.2e-9, -1e-3, 0)])
def test_swapped_charge_sign_fails(error, step, sign_ok):
    loop = bench("loop")
    waves, t_ref = loop_waves(error=error, zero_step=step, vctrl_step=step)
    figures = loop.cycle_figures(waves, t_ref, VDD, N, CAPACITORS)
    assert np.sign(figures["cycles_mean_error_ps"]) == np.sign(error)
    assert figures["charge_sign_ok"] == sign_ok


def test_zero_charge_or_error_has_no_sign():
    assert measure.same_sign(0.0, -1e-12) == 0
    assert measure.same_sign(-1e-15, 0.0) == 0
    assert measure.same_sign(-1e-15, -1e-12) == 1


def test_filter_charge_refuses_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 101)
    flat = np.full(101, 0.9)
    with pytest.raises(ValueError):
        measure.filter_charge(time, flat, flat, 50e-9, 120e-9, *CAPACITORS)
    with pytest.raises(ValueError):
        measure.filter_charge(time, flat, flat, 50e-9, 80e-9, 0.0, 1e-12)
    flat[3] = np.nan
    with pytest.raises(ValueError):
        measure.filter_charge(time, flat, np.full(101, 0.9), 50e-9, 80e-9, *CAPACITORS)


# POWER

def test_power_of_a_known_current():
    time = np.linspace(0, 200e-9, 2001)
    current = -3e-3 - 1e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert measure.mean_power(time, current, 1.8, 40e-9, 200e-9) == pytest.approx(5.4e-3, rel=1e-4)
    assert measure.mean_power(time, current, 0.9, 40e-9, 200e-9) == pytest.approx(2.7e-3, rel=1e-4)
    step = np.where(time < 100e-9, -2e-3, -6e-3)
    assert measure.mean_power(time, step, 1.8, 50e-9, 150e-9) == pytest.approx(7.2e-3, rel=2e-3)


def test_power_refuses_garbled_input():
    time = np.linspace(0, 200e-9, 2001)
    current = np.full(2001, -3e-3)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 1.8, 150e-9, 250e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 0.0, 50e-9, 150e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, current[:-1], 1.8, 50e-9, 150e-9)
    current[7] = np.inf
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 1.8, 50e-9, 150e-9)


# SPURS ON THEIR FLOOR

@pytest.mark.parametrize("levels", [(-75.0, -50.0), (-50.0, -75.0)])
def test_spur_under_its_floor_reads_the_floor(levels):
    inlock = bench("inlock")
    judged = inlock.floor_limited({50e6: levels[0], 200e6: levels[1]}, -65.0)
    expected = {level: ((-65.0, 1) if level < -65 else (level, 0)) for level in levels}
    assert judged == {50e6: expected[levels[0]], 200e6: expected[levels[1]]}


def test_floor_limit_refuses_a_garbled_level():
    inlock = bench("inlock")
    with pytest.raises(ValueError):
        inlock.floor_limited({50e6: float("nan")}, -65.0)
    with pytest.raises(ValueError):
        inlock.floor_limited({50e6: -70.0}, None)


# FILTER CAPACITORS

def plain_filter(tmp_path, c_zero, c_vctrl, cell="lpf"):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {cell} vdd vss vctrl vpre vlo vhi preset preset_sel0 preset_sel1\n"
                       f"r1 vctrl zero 26k\nc1 zero vss {c_zero}\nc2 vctrl vss {c_vctrl}\nrlevel vpre vss 1meg\n.ends {cell}\n")
    return header, netlist


@pytest.mark.parametrize("c_zero, c_vctrl", [(30e-12, 1.25e-12), (1.25e-12, 30e-12)])
def test_filter_capacitors_from_the_cell(tmp_path, c_zero, c_vctrl):
    loop = bench("loop")
    header, netlist = plain_filter(tmp_path, c_zero, c_vctrl)
    assert loop.filter_capacitors(tmp_path, header, netlist) == (pytest.approx(c_zero, rel=1e-3), pytest.approx(c_vctrl, rel=1e-3))


def test_filter_capacitors_need_the_cell(tmp_path):
    loop = bench("loop")
    header, netlist = plain_filter(tmp_path, 30e-12, 1.25e-12, cell="nolpf")
    with pytest.raises(loop.SimulationError):
        loop.filter_capacitors(tmp_path, header, netlist)


# BAND FROM THE FITTED MAP

@pytest.mark.parametrize("target, band", [(700e6, 2), (640e6, 1), (905e6, 3), (100e6, 0)])
def test_fitted_band_nearest_the_target(target, band):
    loop = bench("loop")
    assert loop.fitted_band({"f_mid_hz": [500e6, 620e6, 710e6, 900e6]}, target) == band
