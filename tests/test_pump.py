import numpy as np
import pytest

from oshspur import pump

SWEEP = np.round(np.arange(0.30, 1.4501, 0.01), 4)


# WINDOW DEVIATION

def test_flat_current_has_no_deviation():
    assert pump.window_deviation_pct(SWEEP, np.full(SWEEP.size, 24e-6), 0.35, 1.45) == pytest.approx(0, abs=1e-9)


def test_deviation_of_a_droop_at_the_top():
    # 24 uA to 1.3 V, then falling by 1 uA per 0.1 V; at 1.45 V it is 22.5 uA, 6.25 % low
    current = 24e-6 - np.clip(SWEEP - 1.3, 0, None) * 10e-6
    assert pump.window_deviation_pct(SWEEP, current, 0.35, 1.45) == pytest.approx(6.25, rel=1e-3)


def test_deviation_ignores_points_outside_the_window():
    current = np.full(SWEEP.size, 24e-6)
    current[SWEEP < 0.345] = 12e-6
    assert pump.window_deviation_pct(SWEEP, current, 0.35, 1.45) == pytest.approx(0, abs=1e-9)


def test_deviation_is_taken_against_mid_window():
    # linear from 20 to 30 uA: mid (0.9 V) is 25 uA, ends 5 uA away
    current = 20e-6 + (SWEEP - 0.35) / 1.1 * 10e-6
    current[SWEEP < 0.35] = 20e-6
    assert pump.window_deviation_pct(SWEEP, current, 0.35, 1.45) == pytest.approx(20, rel=1e-3)


def test_deviation_rejects_a_short_sweep_or_bad_current():
    with pytest.raises(ValueError):
        pump.window_deviation_pct(SWEEP[SWEEP < 1.2], np.full((SWEEP < 1.2).sum(), 24e-6), 0.35, 1.45)
    with pytest.raises(ValueError):
        pump.window_deviation_pct(SWEEP, -np.full(SWEEP.size, 24e-6), 0.35, 1.45)
    with pytest.raises(ValueError):
        pump.window_deviation_pct(SWEEP, np.full(SWEEP.size - 1, 24e-6), 0.35, 1.45)
    with pytest.raises(ValueError):
        pump.window_deviation_pct(SWEEP[::-1], np.full(SWEEP.size, 24e-6), 0.35, 1.45)


# MISMATCH

def test_mismatch_of_known_currents_either_way():
    up = np.full(SWEEP.size, 25e-6)
    dn = np.full(SWEEP.size, 23e-6)
    assert pump.mismatch_pct(SWEEP, up, dn, 0.35, 1.45) == pytest.approx(200 * 2 / 48)
    assert pump.mismatch_pct(SWEEP, dn, up, 0.35, 1.45) == pytest.approx(200 * 2 / 48)


def test_mismatch_picks_the_worst_point():
    up = np.full(SWEEP.size, 24e-6)
    dn = np.full(SWEEP.size, 24e-6)
    dn[SWEEP == 0.4] = 23.5e-6
    dn[SWEEP == 1.4] = 24.6e-6
    assert pump.mismatch_pct(SWEEP, up, dn, 0.35, 1.45) == pytest.approx(200 * 0.6 / 48.6)


def test_mismatch_rejects_a_missing_current():
    with pytest.raises(ValueError):
        pump.mismatch_pct(SWEEP, np.full(SWEEP.size, 24e-6), [], 0.35, 1.45)


# GAIN STEPS

def test_gain_steps_of_known_currents():
    currents = 24e-6 * 20 / (24 - np.arange(8))
    steps = pump.gain_steps_pct(currents)
    assert steps[0] == pytest.approx(100 / 23)
    assert steps[-1] == pytest.approx(100 / 17)


def test_gain_steps_reject_a_falling_code():
    with pytest.raises(ValueError):
        pump.gain_steps_pct([20e-6, 21e-6, 20.5e-6])
    with pytest.raises(ValueError):
        pump.gain_steps_pct([20e-6])


# CURRENT TIMES R1

def test_product_error_keeps_the_worst_sign():
    design = 0.254
    assert pump.product_error_pct([10e-6, 9e-6], [25.4e3, 25.4e3], design) == pytest.approx(-10 * 0.254 / 0.254, rel=1e-6)
    assert pump.product_error_pct([9.9e-6, 11e-6], [25.4e3, 25.4e3], design) == pytest.approx(10, rel=1e-6)
    assert pump.product_error_pct([11e-6, 9.9e-6], [25.4e3, 25.4e3], design) == pytest.approx(10, rel=1e-6)


def test_product_error_rejects_garbled_input():
    with pytest.raises(ValueError):
        pump.product_error_pct([10e-6], [26e3, 26e3], 0.26)
    with pytest.raises(ValueError):
        pump.product_error_pct([10e-6], [-26e3], 0.26)
    with pytest.raises(ValueError):
        pump.product_error_pct(["x"], [26e3], 0.26)
