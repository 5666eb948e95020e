"""Single tones of a sampled waveform."""

import numpy as np

from oshspur.measure import _waveform


def tone_pp(time, value, frequency, t_from, t_to, points=4096):
    """Peak-to-peak size of the component at frequency, over a window holding a whole number of its periods."""
    time, value = _waveform(time, value)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"tone frequency {frequency} is not a positive number")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is not inside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    periods = (t_to - t_from) * frequency
    if periods < 1 or abs(periods - round(periods)) > 0.01:
        raise ValueError(f"window holds {periods:.3f} periods of {frequency:.4g} Hz, not a whole number")
    grid = t_from + (t_to - t_from) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))
    return 2 * amplitude
