import numpy as np
import pytest

from oshspur import transfer

NS = 1e-9
STEP = 1e-12
TIME = np.arange(0, 52 * NS, 5 * STEP)


def square(*pulses):
    """Level 0 or 1 with 2 ps edges, high from each start to each stop (ns)."""
    wave = np.zeros_like(TIME)
    for start, stop in pulses:
        wave += np.clip((TIME - start * NS) / (2 * STEP) + 0.5, 0, 1) * np.clip((stop * NS - TIME) / (2 * STEP) + 0.5, 0, 1)
    return wave


# Two cycles from fb at 10 and 30 ns. The first has ref 0.5 ns late and replays its first firing
# 20 ps off, the second has ref 1 ns early and replays every firing 10 ps off.
FIRINGS = [13, 17, 21, 25, 33, 37, 41, 45]
UP4 = [0.2, 0.2, 0.2, 0.2, 1.21, 1.21, 1.21, 1.21]
DN4 = [0.72, 0.71, 0.71, 0.71, 0.2, 0.2, 0.2, 0.2]
TRIPS_UP = [start + 0.4 + up for start, up in zip(FIRINGS, UP4)]
TRIPS_DN = [start + 0.4 + dn for start, dn in zip(FIRINGS, DN4)]
TRIPS_DN[3] = 26.1
TRIPS_UP[7] = 46.61


def waves():
    ramp = np.zeros_like(TIME)
    for start in FIRINGS:
        inside = (TIME >= start * NS) & (TIME < (start + 2) * NS)
        ramp[inside] = 0.1 * (TIME[inside] / NS - start)
    return {
        "time": TIME,
        "ref": square((10.5, 20.5), (29.0, 39.0), (50.0, 51.0)),
        "fb": square((10.0, 11.0), (30.0, 31.0), (50.0, 51.0)),
        "up": square((10.6, 10.8), (29.1, 30.3), (50.1, 50.3)),
        "dn": square((10.1, 10.8), (30.1, 30.3), (50.1, 50.3)),
        "up4": square(*[(start + 0.4, start + 0.4 + up) for start, up in zip(FIRINGS, UP4)]),
        "dn4": square(*[(start + 0.4, start + 0.4 + dn) for start, dn in zip(FIRINGS, DN4)]),
        "fire": square(*[(start, start + 2) for start in FIRINGS]),
        "share": square((11.5, 11.8), (31.0, 31.3)),
        "chreset": square((10.9, 11.2), (30.5, 30.8), (50.5, 50.8)),
        "ramp": ramp,
        "vh_ref": np.full_like(TIME, 0.05),
        "kup": 1 - square(*[(trip, start + 2) for trip, start in zip(TRIPS_UP, FIRINGS)]),
        "kdn": 1 - square(*[(trip, start + 2) for trip, start in zip(TRIPS_DN, FIRINGS)]),
    }


def test_high_time_of_a_pulse():
    wave = square((2.0, 2.5), (4.0, 5.0))
    assert transfer.high_time(TIME, wave, 0.5, 1 * NS, 3 * NS) == pytest.approx(0.5 * NS, abs=1e-13)
    assert transfer.high_time(TIME, wave, 0.5, 1 * NS, 6 * NS) == pytest.approx(1.5 * NS, abs=1e-13)
    assert transfer.high_time(TIME, wave, 0.5, 4.5 * NS, 6 * NS) == pytest.approx(0.5 * NS, abs=1e-13)
    assert transfer.high_time(TIME, wave, 0.5, 2.2 * NS, 4.25 * NS) == pytest.approx(0.55 * NS, abs=1e-13)


def test_high_time_rejects_an_empty_window():
    with pytest.raises(ValueError):
        transfer.high_time(TIME, square((2.0, 2.5)), 0.5, 3 * NS, 3 * NS)


def test_pulse_near_and_a_missing_pulse():
    wave = square((2.0, 2.5))
    rise, fall = transfer.pulse_near(TIME, wave, 0.5, 1.9 * NS, 0.6 * NS)
    assert (rise, fall) == (pytest.approx(2.0 * NS, abs=1e-13), pytest.approx(2.5 * NS, abs=1e-13))
    with pytest.raises(ValueError):
        transfer.pulse_near(TIME, wave, 0.5, 2.1 * NS, 0.6 * NS)


def test_cycles_of_a_known_run():
    results = transfer.cycles(waves(), 1.0)
    assert len(results) == 2
    first, second = results
    assert first["error"] == pytest.approx(0.5 * NS, abs=1e-12)
    assert second["error"] == pytest.approx(-1.0 * NS, abs=1e-12)
    assert first["detector"] == pytest.approx(-0.5 * NS, abs=1e-12)
    assert second["detector"] == pytest.approx(1.0 * NS, abs=1e-12)
    assert first["firings"] == pytest.approx([-0.52 * NS] + [-0.51 * NS] * 3, abs=1e-12)
    assert second["firings"] == pytest.approx([1.01 * NS] * 4, abs=1e-12)
    assert first["share_margin"] == pytest.approx(1.7 * NS, abs=1e-11)
    assert second["share_margin"] == pytest.approx(2.2 * NS, abs=1e-11)
    assert first["trip_margin"] == pytest.approx(4.4 * NS, abs=1e-12)
    assert second["trip_margin"] == pytest.approx(3.89 * NS, abs=1e-12)


def test_ramp_starting_above_the_reference_level():
    data = waves()
    data["vh_ref"] = np.full_like(TIME, -0.01)
    first, second = transfer.cycles(data, 1.0)
    assert first["share_margin"] == pytest.approx(1.2 * NS, abs=1e-11)
    assert second["share_margin"] == pytest.approx(1.7 * NS, abs=1e-11)


def test_figures_of_a_known_run():
    values = transfer.figures(transfer.cycles(waves(), 1.0))
    assert values["share_margin_ns"] == pytest.approx(1.7, abs=1e-3)
    assert values["trip_margin_ns"] == pytest.approx(3.89, abs=1e-3)
    assert values["width_error_ps"] == pytest.approx(20, abs=0.1)
    assert values["first_width_error_ps"] == pytest.approx(20, abs=0.1)
    assert values["stale_distance_ns"] == pytest.approx(1.51, abs=1e-3)
    assert (values["error_min_ns"], values["error_max_ns"]) == (pytest.approx(-1.0, abs=1e-3), pytest.approx(0.5, abs=1e-3))
    assert values["cycles"] == 2


def cycle(share, trip, firings, detector=0.0):
    return {"error": 0.0, "detector": detector, "firings": firings, "share_margin": share, "trip_margin": trip}


def test_figures_pick_the_worst_in_either_order():
    low_share = cycle(0.2e-9, 2e-9, [0.0, 0.0, 0.0, 30e-12])
    low_trip = cycle(1e-9, 0.4e-9, [-50e-12, 0.0, 0.0, 0.0])
    for order in ([low_share, low_trip], [low_trip, low_share]):
        values = transfer.figures(order)
        assert values["share_margin_ns"] == pytest.approx(0.2)
        assert values["trip_margin_ns"] == pytest.approx(0.4)
        assert values["width_error_ps"] == pytest.approx(50)
        assert values["first_width_error_ps"] == pytest.approx(50)


def test_a_stale_first_firing_is_near_the_previous_sample():
    before = cycle(1e-9, 1e-9, [-0.5e-9] * 4, detector=-0.5e-9)
    stale = cycle(1e-9, 1e-9, [-0.5e-9, 1e-9, 1e-9, 1e-9], detector=1e-9)
    values = transfer.figures([before, stale])
    assert values["stale_distance_ns"] == pytest.approx(0.0)
    assert values["first_width_error_ps"] == pytest.approx(1500)


def test_missing_firing_fails():
    data = waves()
    data["fire"] = square(*[(start, start + 2) for start in FIRINGS if start != 21])
    with pytest.raises(ValueError, match="3 firings"):
        transfer.cycles(data, 1.0)


def test_missing_or_garbled_input_fails():
    data = waves()
    del data["kdn"]
    with pytest.raises(ValueError, match="missing"):
        transfer.cycles(data, 1.0)
    data = waves()
    data["ramp"] = data["ramp"][:-1]
    with pytest.raises(ValueError):
        transfer.cycles(data, 1.0)
    data = waves()
    data["time"] = data["time"][::-1]
    with pytest.raises(ValueError):
        transfer.cycles(data, 1.0)
    with pytest.raises(ValueError):
        transfer.figures([])
    with pytest.raises(ValueError):
        transfer.cycles(waves(), 0.0)
