import numpy as np
import pytest

from oshspur.spectrum import tone_pp, tones_pp


def waveform():
    time = np.linspace(0, 400e-9, 40001)
    value = 0.7 + 30e-6 * np.sin(2 * np.pi * 50e6 * time + 0.3) + 2e-3 * np.sin(2 * np.pi * 700e6 * time)
    return time, value


def test_tone_of_known_size():
    time, value = waveform()
    assert tone_pp(time, value, 50e6, 80e-9, 400e-9) == pytest.approx(60e-6, rel=0.01)
    assert tone_pp(time, value, 700e6, 80e-9, 400e-9) == pytest.approx(4e-3, rel=0.01)


def test_absent_tone_is_small():
    time, value = waveform()
    assert tone_pp(time, value, 100e6, 80e-9, 400e-9) < 1e-6


@pytest.mark.parametrize("start, stop", [(80e-9, 395e-9), (0, 500e-9), (300e-9, 100e-9)])
def test_bad_window(start, stop):
    time, value = waveform()
    with pytest.raises(ValueError):
        tone_pp(time, value, 50e6, start, stop)


def test_garbled_input():
    time, value = waveform()
    value[100] = np.nan
    with pytest.raises(ValueError):
        tone_pp(time, value, 50e6, 80e-9, 400e-9)


def drifting(periods=2):
    time = np.linspace(0, periods * 20e-9 + 10e-9, 20001)
    value = (0.9 + 3e-3 * (time / 50e-9) ** 2 + 30e-6 * np.sin(2 * np.pi * 50e6 * time + 0.3)
             + 10e-6 * np.sin(2 * np.pi * 200e6 * time - 1.1))
    return time, value


@pytest.mark.parametrize("periods", [2, 4])
def test_tones_fitted_beside_a_drift(periods):
    time, value = drifting(periods)
    found = tones_pp(time, value, [50e6, 200e6], 5e-9, 5e-9 + periods * 20e-9, drift_order=4)
    assert found[50e6] == pytest.approx(60e-6, rel=0.01)
    assert found[200e6] == pytest.approx(20e-6, rel=0.01)


def test_drift_reads_as_a_tone_without_its_terms():
    time, value = drifting(2)
    found = tones_pp(time, value, [50e6, 200e6], 5e-9, 45e-9, drift_order=0)
    assert abs(found[50e6] - 60e-6) > 30e-6


def test_tones_pp_refuses_bad_input():
    time, value = drifting(2)
    with pytest.raises(ValueError):
        tones_pp(time, value, [50e6], 5e-9, 40e-9)
    with pytest.raises(ValueError):
        tones_pp(time, value, [50e6], 5e-9, 45e-9, drift_order=-1)
    with pytest.raises(ValueError):
        tones_pp(time, value, [], 5e-9, 45e-9)
    value[50] = np.nan
    with pytest.raises(ValueError):
        tones_pp(time, value, [50e6], 5e-9, 45e-9)
