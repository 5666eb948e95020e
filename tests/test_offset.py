import numpy as np
import pytest

from oshspur import offset

VDD = 1.8


def pulses(time, starts, width):
    """A train of trapezoidal pulses with 20 ps edges."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / 20e-12, 0, 1)
        fall = np.clip((time - start - width) / 20e-12, 0, 1)
        wave += VDD * (rise - fall)
    return wave


# CYCLE BOUNDS

def test_bounds_split_the_gap_before_each_group():
    time = np.arange(0, 60e-9, 1e-12)
    firings = [3e-9 + k * 5e-9 for k in range(12)]  # feedback edges at 0, 20 and 40 ns
    up = pulses(time, firings, 0.3e-9)
    dn = pulses(time, firings, 0.2e-9)
    bounds = offset.cycle_bounds(time, up, dn, [0.0, 20e-9, 40e-9], VDD)
    assert bounds[0] == pytest.approx(3.01e-9 / 2, abs=2e-12)  # from the start to the first rise
    # last fall of the previous group at 18.31 ns (up is the longer), next rise at 23.01 ns
    assert bounds[1] == pytest.approx((18.31e-9 + 23.01e-9) / 2, abs=2e-12)
    assert bounds[2] == pytest.approx((38.31e-9 + 43.01e-9) / 2, abs=2e-12)


def test_bounds_take_the_later_line_either_way():
    time = np.arange(0, 30e-9, 1e-12)
    firings = [3e-9 + k * 5e-9 for k in range(5)]
    first = offset.cycle_bounds(time, pulses(time, firings, 0.6e-9), pulses(time, firings, 0.2e-9), [0.0, 20e-9], VDD)
    second = offset.cycle_bounds(time, pulses(time, firings, 0.2e-9), pulses(time, firings, 0.6e-9), [0.0, 20e-9], VDD)
    assert first[1] == pytest.approx(second[1])
    assert first[1] == pytest.approx((18.61e-9 + 23.01e-9) / 2, abs=2e-12)


def test_bounds_give_a_firing_just_after_the_edge_to_the_cycle_before():
    time = np.arange(0, 60e-9, 1e-12)
    # the fourth firing of the first cycle starts 0.1 ns after the feedback edge at 20 ns
    firings = [3e-9, 8e-9, 13e-9, 20.1e-9, 23e-9, 28e-9, 33e-9, 40.1e-9, 43e-9]
    up = pulses(time, firings, 0.3e-9)
    dn = pulses(time, firings, 0.2e-9)
    bounds = offset.cycle_bounds(time, up, dn, [0.0, 20e-9, 40e-9], VDD, lead=2e-9)
    assert bounds[1] == pytest.approx((20.41e-9 + 23.01e-9) / 2, abs=2e-12)
    assert bounds[2] == pytest.approx((40.41e-9 + 43.01e-9) / 2, abs=2e-12)
    early = offset.cycle_bounds(time, up, dn, [0.0, 20e-9, 40e-9], VDD)
    assert early[1] == pytest.approx((13.31e-9 + 20.11e-9) / 2, abs=2e-12)
    charges = offset.cycle_charges(time, up - dn, bounds)
    assert charges[0] == pytest.approx(4 * 0.1e-9 * VDD, rel=0.01)
    assert charges[1] == pytest.approx(4 * 0.1e-9 * VDD, rel=0.01)


def test_bounds_reject_a_negative_lead():
    time = np.arange(0, 30e-9, 1e-12)
    up = pulses(time, [3e-9, 23e-9], 0.3e-9)
    with pytest.raises(ValueError, match="lead"):
        offset.cycle_bounds(time, up, up, [0.0, 20e-9], VDD, lead=-1e-9)
    with pytest.raises(ValueError, match="lead"):
        offset.cycle_bounds(time, up, up, [0.0, 20e-9], VDD, lead=float("nan"))


def test_bounds_stop_where_the_firings_stop():
    time = np.arange(0, 30e-9, 1e-12)
    up = pulses(time, [3e-9, 8e-9], 0.3e-9)
    assert len(offset.cycle_bounds(time, up, up, [0.0, 20e-9], VDD)) == 1


def test_bounds_reject_a_firing_without_an_end():
    time = np.arange(0, 30e-9, 1e-12)
    up = np.where(time > 10e-9, VDD, 0.0)  # rises at 10 ns and never falls
    dn = pulses(time, [15e-9], 0.3e-9)
    with pytest.raises(ValueError):
        offset.cycle_bounds(time, up, dn, [12e-9], VDD)


def test_bounds_reject_a_cycle_without_firings():
    time = np.arange(0, 60e-9, 1e-12)
    firings = [3e-9, 8e-9, 43e-9, 48e-9]  # nothing after the feedback edge at 20 ns
    up = pulses(time, firings, 0.3e-9)
    with pytest.raises(ValueError, match="no firing"):
        offset.cycle_bounds(time, up, up, [0.0, 20e-9, 40e-9], VDD)


def test_bounds_reject_garbled_input():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        offset.cycle_bounds(time, np.zeros(5), np.zeros_like(time), [1e-9], VDD)
    with pytest.raises(ValueError):
        offset.cycle_bounds(time, np.zeros_like(time), np.zeros_like(time), [2e-9, 1e-9], VDD)


# CYCLE CHARGES

def test_charge_of_known_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    # 24 uA for 250 ps in the first cycle, -12 uA for 500 ps in the second
    current = 24e-6 * ((time >= 5e-9) & (time < 5.25e-9)) - 12e-6 * ((time >= 25e-9) & (time < 25.5e-9))
    charges = offset.cycle_charges(time, current, [0.0, 20e-9, 39e-9])
    assert charges[0] == pytest.approx(6e-15, rel=0.01)
    assert charges[1] == pytest.approx(-6e-15, rel=0.01)


def test_charge_bounds_must_lie_inside_the_waveform():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        offset.cycle_charges(time, np.zeros_like(time), [0.0, 12e-9])
    with pytest.raises(ValueError):
        offset.cycle_charges(time, np.zeros_like(time), [1e-9])
    with pytest.raises(ValueError):
        offset.cycle_charges(time, np.full_like(time, np.nan), [0.0, 5e-9])


# ZERO OFFSET

def test_zero_of_a_straight_line():
    # 24 uA per second of offset, zero at +30 ps
    offsets = np.array([-100e-12, 100e-12])
    charges = -24e-6 * (offsets - 30e-12)
    assert offset.zero_offset(offsets, charges) == pytest.approx(30e-12, abs=1e-15)
    assert offset.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(30e-12, abs=1e-15)


def test_zero_outside_the_points_is_extrapolated():
    offsets = np.array([-100e-12, 0.0])
    charges = -24e-6 * (offsets + 150e-12)
    assert offset.zero_offset(offsets, charges) == pytest.approx(-150e-12, abs=1e-15)


def test_zero_rejects_a_swapped_polarity():
    offsets = np.array([-100e-12, 100e-12])
    with pytest.raises(ValueError, match="polarity"):
        offset.zero_offset(offsets, 24e-6 * offsets)


def test_zero_rejects_a_pump_that_delivers_no_charge():
    offsets = np.array([-48e-12, 70e-12])
    weak = np.array([0.2e-18, 0.1e-18])
    with pytest.raises(ValueError, match="no charge"):
        offset.zero_offset(offsets, weak, min_slope=10e-6)
    charges = -24e-6 * (offsets - 30e-12)
    assert offset.zero_offset(offsets, charges, min_slope=10e-6) == pytest.approx(30e-12, abs=1e-15)
    with pytest.raises(ValueError, match="no charge"):
        offset.zero_offset(offsets, charges, min_slope=48e-6)
    with pytest.raises(ValueError, match="no charge"):
        offset.zero_offset(offsets, weak[::-1], min_slope=10e-6)  # a faint rise is no charge either
    with pytest.raises(ValueError, match="polarity"):
        offset.zero_offset(offsets, -charges, min_slope=10e-6)


def test_zero_rejects_bad_points():
    with pytest.raises(ValueError):
        offset.zero_offset([1e-12, 1e-12], [1e-15, -1e-15])
    with pytest.raises(ValueError):
        offset.zero_offset([1e-12], [1e-15, -1e-15])
    with pytest.raises(ValueError):
        offset.zero_offset([], [])


# WORST

def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert offset.worst([10e-12, -40e-12, 30e-12]) == pytest.approx(-40e-12)
    assert offset.worst([-10e-12, 40e-12, -30e-12]) == pytest.approx(40e-12)


def test_worst_rejects_empty_or_missing():
    with pytest.raises(ValueError):
        offset.worst([])
    with pytest.raises(ValueError):
        offset.worst([1.0, float("nan")])


# PHASE SOURCES

def evaluate(expression, time):
    return eval(expression.replace("{vdd}", str(VDD)), {"tanh": np.tanh, "sin": np.sin, "pi": np.pi, "time": time})


def test_phase_wave_rises_at_its_crossing_and_falls_half_a_period_later():
    period = 1.4e-9
    time = np.arange(0, 5e-9, 0.1e-12)
    wave = evaluate(offset.phase_wave(1.0e-9, period, 12.5), time)
    rises = time[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    falls = time[1:][(wave[:-1] >= VDD / 2) & (wave[1:] < VDD / 2)]
    later = rises[rises > 0.5e-9]
    assert later[0] == pytest.approx(1.0e-9, abs=0.2e-12)
    assert later[1] - later[0] == pytest.approx(period, abs=0.2e-12)
    assert falls[falls > later[0]][0] == pytest.approx(1.0e-9 + period / 2, abs=0.2e-12)
    assert wave.max() == pytest.approx(VDD, rel=1e-6)
    assert wave.min() == pytest.approx(0, abs=1e-6)


def test_phase_wave_edge_follows_the_sharpness():
    period = 1.4e-9
    time = np.arange(0.8e-9, 1.2e-9, 0.05e-12)
    for sharpness in (12.5, 25.0):
        wave = evaluate(offset.phase_wave(1.0e-9, period, sharpness), time)
        low = time[np.argmax(wave >= 0.1 * VDD)]
        high = time[np.argmax(wave >= 0.9 * VDD)]
        expected = 2 * np.arctanh(0.8) / (2 * np.pi * sharpness) * period
        assert high - low == pytest.approx(expected, rel=0.01)


def test_phase_start_sits_in_the_low_half_before_the_crossing():
    period = 1.4e-9
    start = offset.phase_start(1.0e-9, period)
    assert start == pytest.approx(1.0e-9 - period / 4)
    assert evaluate(offset.phase_wave(1.0e-9, period, 12.5), np.array([start]))[0] < 1e-4


def test_phase_sources_reject_bad_input():
    with pytest.raises(ValueError):
        offset.phase_wave(1e-9, 0.0, 12.5)
    with pytest.raises(ValueError):
        offset.phase_wave(1e-9, 1.4e-9, -1)
    with pytest.raises(ValueError):
        offset.phase_wave(float("nan"), 1.4e-9, 12.5)
    with pytest.raises(ValueError):
        offset.phase_start(1e-9, -1.4e-9)


def test_phase_sources_place_four_phases_a_quarter_period_apart():
    import re
    period = 20e-9 / 14
    lines = offset.phase_sources(1.025e-9, period)
    assert [line.split()[0] for line in lines] == ["bph0", "rph0", "bph2", "rph2", "bph4", "rph4", "bph6", "rph6"]
    crossings = [float(re.search(r"time-([0-9.e+-]+)\)", line)[1]) for line in lines[::2]]
    assert np.allclose(np.diff(crossings), period / 4)
    assert crossings[0] == pytest.approx(1.025e-9)
    starts = [float(re.search(r"time > ([0-9.e+-]+) \?", line)[1]) for line in lines[::2]]
    assert np.allclose(np.array(crossings) - starts, period / 4)
