import numpy as np
import pytest

from oshspur.spur import edge_grid, phase_dbc, ripple_spur_dbc, timing_spurs_dbc, timing_tones

PERIOD = 1 / 700e6


def clock(cycles=224, duty=0.5, modulation=(), start=3.1e-9):
    """Rising and falling edge times of a clock, each edge moved by sum(a * sin(2 pi f t + p))."""
    rising = start + PERIOD * np.arange(cycles)
    falling = rising + duty * PERIOD

    def moved(edges):
        return edges + sum(a * np.sin(2 * np.pi * f * edges + p) for a, f, p in modulation)

    return moved(rising), moved(falling)


def test_known_timing_modulation():
    # 2 ps peak at 200 MHz on a 700 MHz clock: phi = 2 pi 700e6 2e-12 = 8.80 mrad, -47.15 dBc
    rising, falling = clock(modulation=[(2e-12, 200e6, 0.0)])
    spurs = timing_spurs_dbc(rising, falling, [50e6, 200e6])
    assert spurs[200e6] == pytest.approx(20 * np.log10(2 * np.pi * 700e6 * 2e-12 / 2), abs=0.05)
    assert spurs[200e6] == pytest.approx(-47.15, abs=0.05)
    assert spurs[50e6] < -150


def test_two_tones_kept_apart():
    rising, falling = clock(modulation=[(1e-12, 50e6, 0.4), (4e-12, 200e6, -1.0)])
    spurs = timing_spurs_dbc(rising, falling, [50e6, 200e6])
    assert spurs[200e6] - spurs[50e6] == pytest.approx(20 * np.log10(4), abs=0.05)


def test_tone_sign_and_phase():
    # A late edge is a positive deviation: +A sin(wt) is Re(-jA exp(jwt))
    rising, falling = clock(modulation=[(3e-12, 50e6, 0.0)])
    tones, period = timing_tones(rising, falling, [50e6])
    assert tones[50e6].real == pytest.approx(0, abs=1e-15)
    assert tones[50e6].imag == pytest.approx(-3e-12, rel=1e-3)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_slow_wander_taken_up_by_drift_terms():
    # 300 ps of wander over the record, as a loop still settling, on top of 1 ps at 50 MHz and 2 ps at 200 MHz
    rising, falling = clock(modulation=[(1e-12, 50e6, 0.5), (2e-12, 200e6, 0.0)])

    def wander(edges):
        return edges + 300e-12 * np.sin(2 * np.pi * 1.5e6 * (edges - edges[0]))

    rising, falling = wander(rising), wander(falling)
    plain = timing_spurs_dbc(rising, falling, [50e6, 200e6])
    spurs = timing_spurs_dbc(rising, falling, [50e6, 200e6], drift_order=4)
    assert spurs[200e6] == pytest.approx(-47.15, abs=0.3)
    assert spurs[50e6] == pytest.approx(-53.17, abs=0.5)
    assert abs(plain[50e6] - spurs[50e6]) > 2


def test_bad_drift_order_raises():
    rising, falling = clock()
    with pytest.raises(ValueError):
        timing_spurs_dbc(rising, falling, [200e6], drift_order=-1)


def test_no_modulation_reads_as_floor():
    rising, falling = clock()
    spurs = timing_spurs_dbc(rising, falling, [50e6, 200e6])
    assert max(spurs.values()) < -150


@pytest.mark.parametrize("duty", [0.45, 0.56])
def test_duty_offset_is_not_a_spur(duty):
    rising, falling = clock(duty=duty)
    spurs = timing_spurs_dbc(rising, falling, [50e6, 100e6, 200e6])
    assert max(spurs.values()) < -150


def test_swapped_edge_lists_read_the_same():
    rising, falling = clock(duty=0.47, modulation=[(2e-12, 200e6, 0.7)])
    ahead = timing_spurs_dbc(rising, falling, [200e6])[200e6]
    swapped = timing_spurs_dbc(falling, rising[1:], [200e6])[200e6]
    assert swapped == pytest.approx(ahead, abs=0.1)


def test_grid_slots_and_period():
    rising, falling = clock(cycles=10)
    times, kinds, slots, period = edge_grid(rising, falling)
    assert list(kinds[:4]) == [0, 1, 0, 1]
    assert list(slots[:4]) == [0, 0, 1, 1]
    assert period == pytest.approx(PERIOD)


def test_missing_edge_raises():
    rising, falling = clock()
    with pytest.raises(ValueError, match="alternate"):
        timing_spurs_dbc(np.delete(rising, 50), falling, [200e6])
    with pytest.raises(ValueError, match="missing"):
        timing_spurs_dbc(np.delete(rising, 50), np.delete(falling, 50), [200e6])


@pytest.mark.parametrize("garble", ["nan", "reversed", "short"])
def test_garbled_edges_raise(garble):
    rising, falling = clock()
    if garble == "nan":
        rising[10] = np.nan
    elif garble == "reversed":
        rising = rising[::-1]
    else:
        rising, falling = rising[:3], falling[:3]
    with pytest.raises(ValueError):
        timing_spurs_dbc(rising, falling, [200e6])


def test_bad_frequencies_raise():
    rising, falling = clock(cycles=20)
    with pytest.raises(ValueError):
        timing_spurs_dbc(rising, falling, [1e6])
    with pytest.raises(ValueError):
        timing_spurs_dbc(rising, falling, [400e6])
    with pytest.raises(ValueError):
        timing_spurs_dbc(rising, falling, [-50e6])


def test_ripple_spur_known_value():
    # 20 uV peak-to-peak at 200 MHz through 175 MHz/V: beta = 1750 Hz / 200 MHz = 8.75e-6, -107.2 dBc
    assert ripple_spur_dbc(20e-6, 175e6, 200e6) == pytest.approx(20 * np.log10(8.75e-6 / 2), abs=0.01)
    assert ripple_spur_dbc(20e-6, 175e6, 50e6) - ripple_spur_dbc(20e-6, 175e6, 200e6) == pytest.approx(12.04, abs=0.01)


def test_ripple_spur_bad_input():
    with pytest.raises(ValueError):
        ripple_spur_dbc(float("nan"), 175e6, 200e6)
    with pytest.raises(ValueError):
        ripple_spur_dbc(20e-6, 175e6, 0)


def test_phase_dbc():
    assert phase_dbc(2e-3) == pytest.approx(-60.0)
    with pytest.raises(ValueError):
        phase_dbc(-1e-3)


def test_two_reference_cycles_resolve_the_tones_beside_a_wander():
    # The in-lock window: 40 ns of a 700 MHz clock, 50 ps of 1.5 MHz wander under 1 ps at 50 MHz and 2 ps at 200 MHz
    rising, falling = clock(cycles=28, modulation=[(1e-12, 50e6, 0.5), (2e-12, 200e6, 0.0), (50e-12, 1.5e6, 0.7)])
    spurs = timing_spurs_dbc(rising, falling, [50e6, 100e6, 150e6, 200e6], drift_order=4)
    assert spurs[50e6] == pytest.approx(-53.17, abs=0.2)
    assert spurs[200e6] == pytest.approx(-47.15, abs=0.2)
    assert max(spurs[100e6], spurs[150e6]) < -90
