import numpy as np
import pytest

from oshspur.spectrum import tone_pp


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
