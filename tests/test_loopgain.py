import math

import numpy as np
import pytest

from oshspur import loopgain

PERIOD = 20e-9
STEP = 0.5e-9

# The tt loop of the budget: 24 uA, 187 MHz/V at 700 MHz, 26 kohm, 30 pF and 1.25 pF, firings 4.15 ns after the edge
LOOP = {"icp": 24e-6, "kvco": 187e6, "n": 14, "r1": 26e3, "c1": 30e-12, "c2": 1.25e-12,
        "delays": [4.15e-9 + k * PERIOD / 4 for k in range(4)]}


def edges(cycles=38, start=113e-9):
    return start + PERIOD * np.arange(cycles)


def run(gain, cycles=38, first=-508e-12, settled=0.0, wander=None):
    times = edges(cycles)
    errors = loopgain.step_response(LOOP, times - times[0], first, settled, gain)
    if wander is not None:
        errors = errors + wander(times - times[0])
    return times, errors


def random_walk(seed):
    """A fixed-seed random walk scaled to 15 ps rms about its mean."""
    def wander(t):
        walk = np.cumsum(np.random.default_rng(seed).normal(0.0, 1.0, t.size))
        return 15e-12 * (walk - walk.mean()) / walk.std()
    return wander


def sinusoid(phase):
    return lambda t: 15e-12 * np.sin(2 * np.pi * 4e6 * t + phase)


# LINEAR LOOP IN TIME

def test_first_cycle_by_hand():
    # One charge packet at the edge and C2 = C1: the filter's spike decays with R1 C1 / 2
    loop = LOOP | {"c2": 30e-12, "delays": [0.0]}
    times = np.array([0.0, PERIOD])
    total, tau = 60e-12, 26e3 * 30e-12 / 2
    shift = PERIOD / total + 26e3 * (30e-12 / total) ** 2 * (1 - math.exp(-PERIOD / tau))
    expected = 1 - 24e-6 * 187e6 * PERIOD / 14 * shift
    assert loopgain.unit_response(loop, times)[1] == pytest.approx(expected, rel=1e-9)
    assert loopgain.unit_response(loop, times, gain=2.0)[1] == pytest.approx(1 - 2 * (1 - expected), rel=1e-9)


def test_late_feedback_is_pulled_in():
    response = loopgain.unit_response(LOOP, edges() - edges()[0])
    assert response[0] == 1.0
    assert 0 < response[1] < 1
    assert np.argmax(response < 0) > 5
    assert abs(response[-1]) < 0.2


def test_charge_lands_after_its_own_edge():
    # A delay inside the period moves the next edge, less the later the charge lands
    early = loopgain.unit_response(LOOP | {"delays": [1e-9]}, np.array([0.0, PERIOD]))
    late = loopgain.unit_response(LOOP | {"delays": [19e-9]}, np.array([0.0, PERIOD]))
    assert early[1] < late[1] < 1.0


def test_charge_past_the_next_edge_moves_only_later_edges():
    times = np.array([0.0, PERIOD, 2 * PERIOD])
    past = loopgain.unit_response(LOOP | {"delays": [21e-9]}, times)
    assert past[1] == 1.0
    assert past[2] < 1.0
    # the same charge landing 1 ns later moves the third edge less
    later = loopgain.unit_response(LOOP | {"delays": [22e-9]}, times)
    assert past[2] < later[2] < 1.0
    # delays of 19 and 21 ns in both orders give the same loop
    both = loopgain.unit_response(LOOP | {"delays": [19e-9, 21e-9]}, times)
    swapped = loopgain.unit_response(LOOP | {"delays": [21e-9, 19e-9]}, times)
    assert both == pytest.approx(swapped)
    assert 1.0 > both[1] > loopgain.unit_response(LOOP | {"delays": [19e-9]}, times)[1]


def test_charge_two_periods_late_is_refused():
    with pytest.raises(ValueError, match="inside 2 reference periods"):
        loopgain.unit_response(LOOP | {"delays": [40e-9]}, np.array([0.0, PERIOD]))
    with pytest.raises(ValueError, match="inside 2 reference periods"):
        loopgain.unit_response(LOOP | {"delays": [-1e-9]}, np.array([0.0, PERIOD]))


def test_settled_error_is_the_end_point():
    times = edges(400)
    errors = loopgain.step_response(LOOP, times - times[0], -500e-12, settled=20e-12)
    assert errors[0] == pytest.approx(-500e-12)
    assert errors[-1] == pytest.approx(20e-12, abs=1e-12)


def test_a_loop_value_missing_or_negative_raises():
    with pytest.raises(ValueError, match="lacks"):
        loopgain.unit_response({key: value for key, value in LOOP.items() if key != "c2"}, np.array([0.0, PERIOD]))
    with pytest.raises(ValueError, match="positive"):
        loopgain.unit_response(LOOP | {"icp": -24e-6}, np.array([0.0, PERIOD]))


# GAIN FIT

@pytest.mark.parametrize("gain", [0.8, 1.0, 1.25])
def test_fit_recovers_the_gain_of_a_clean_run(gain):
    times, errors = run(gain, settled=12e-12)
    result = loopgain.fit_gain(LOOP, times, errors, STEP)
    assert result["gain"] == pytest.approx(gain, rel=1e-4)
    assert result["settled_s"] == pytest.approx(12e-12, abs=0.1e-12)
    assert result["residual_s"] < 1e-15
    assert result["cycles"] == 38


@pytest.mark.parametrize("phase", [0.0, 2.0, 4.0])
def test_a_15_ps_sinusoid_does_not_decide(phase):
    fitted = {gain: loopgain.fit_gain(LOOP, *run(gain, wander=sinusoid(phase)), STEP)["gain"] for gain in (0.8, 1.0, 1.25)}
    assert max(loopgain.gain_differences(fitted[1.0], fitted[1.0]).values()) < 10
    # A loop at 0.8 or 1.25 of the linear loop's gain fails the 10 %, as transistors or as the model
    assert loopgain.gain_differences(fitted[0.8], fitted[1.0])["transistor_vs_linear"] > 10
    assert loopgain.gain_differences(fitted[1.25], fitted[1.0])["transistor_vs_linear"] > 10
    assert loopgain.gain_differences(fitted[1.0], fitted[0.8])["model_vs_transistor"] > 10
    assert loopgain.gain_differences(fitted[1.0], fitted[1.25])["model_vs_transistor"] > 10


def test_a_15_ps_random_walk_does_not_decide():
    # The fitted gain spreads by about 5.5 % rms under this walk, so the right gain passes
    # almost always and a gain of 0.8 or 1.25 never does.
    passed = {0.8: 0, 1.0: 0, 1.25: 0}
    for seed in range(40):
        for gain in passed:
            fitted = loopgain.fit_gain(LOOP, *run(gain, wander=random_walk(seed)), STEP)["gain"]
            passed[gain] += abs(fitted - 1) < 0.1
    assert passed[1.0] >= 38
    assert passed[0.8] == 0 and passed[1.25] == 0


def test_fit_raises_on_a_swapped_sign():
    times, errors = run(1.0)
    with pytest.raises(ValueError, match="not near -500 ps"):
        loopgain.fit_gain(LOOP, times, -errors, STEP)
    with pytest.raises(ValueError, match="late reference"):
        loopgain.fit_gain(LOOP, times, errors, -STEP)
    # A loop that pushes the error away holds no gain in the range
    away = loopgain.step_response(LOOP, times - times[0], -508e-12, gain=-0.5)
    with pytest.raises(ValueError, match="no loop gain"):
        loopgain.fit_gain(LOOP, times, away, STEP)


def test_fit_raises_on_a_short_run():
    times, errors = run(1.0, cycles=loopgain.MIN_CYCLES - 1)
    with pytest.raises(ValueError, match="fewer than"):
        loopgain.fit_gain(LOOP, times, errors, STEP)
    times, errors = run(1.0, cycles=loopgain.MIN_CYCLES)
    assert loopgain.fit_gain(LOOP, times, errors, STEP)["gain"] == pytest.approx(1.0, rel=1e-4)


def test_fit_raises_on_garbled_input():
    times, errors = run(1.0)
    bad = errors.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        loopgain.fit_gain(LOOP, times, bad, STEP)
    with pytest.raises(ValueError, match="do not pair"):
        loopgain.fit_gain(LOOP, times[:-1], errors, STEP)
    with pytest.raises(ValueError, match="do not pair"):
        loopgain.fit_gain(LOOP, np.column_stack([times, times]), np.column_stack([errors, errors]), STEP)
    skipped = times.copy()
    skipped[20:] += PERIOD
    with pytest.raises(ValueError, match="reference edges 19 and 20 are 40.000 ns apart"):
        loopgain.fit_gain(LOOP, skipped, errors, STEP)


# DIFFERENCES

def test_differences_in_both_orders():
    first = loopgain.gain_differences(0.9, 1.05)
    assert first["model_vs_transistor"] == pytest.approx(100 * (1.05 / 0.9 - 1))
    assert first["transistor_vs_linear"] == pytest.approx(10.0)
    assert first["model_vs_linear"] == pytest.approx(5.0)
    second = loopgain.gain_differences(1.05, 0.9)
    assert second["model_vs_transistor"] == pytest.approx(100 * (1 - 0.9 / 1.05))
    assert second["transistor_vs_linear"] == pytest.approx(5.0)
    assert second["model_vs_linear"] == pytest.approx(10.0)
    assert max(first.values()) == pytest.approx(16.667, abs=1e-3)
    with pytest.raises(ValueError, match="model gain"):
        loopgain.gain_differences(1.0, 0.0)
    with pytest.raises(ValueError, match="transistor gain"):
        loopgain.gain_differences(float("nan"), 1.0)
