"""Single tones of a sampled waveform."""

import numpy as np

from oshspur.measure import _waveform


def _sampled(time, value, frequencies, t_from, t_to, points):
    """The waveform on a uniform grid over a window that holds a whole number of periods of every frequency."""
    time, value = _waveform(time, value)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is not inside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    if not frequencies:
        raise ValueError("no tone frequency given")
    for frequency in frequencies:
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"tone frequency {frequency} is not a positive number")
        periods = (t_to - t_from) * frequency
        if periods < 1 or abs(periods - round(periods)) > 0.01:
            raise ValueError(f"window holds {periods:.3f} periods of {frequency:.4g} Hz, not a whole number")
    grid = t_from + (t_to - t_from) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def tone_pp(time, value, frequency, t_from, t_to, points=4096):
    """Peak-to-peak size of the component at frequency, over a window holding a whole number of its periods."""
    grid, samples = _sampled(time, value, [frequency], t_from, t_to, points)
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))
    return 2 * amplitude


def tones_pp(time, value, frequencies, t_from, t_to, drift_order=0, points=4096):
    """Peak-to-peak size of each tone, fitted by least squares together with a polynomial of drift_order over the window.

    Over a window of a few periods a polynomial taken off first would also take part of the
    tones, so both are fitted at once.
    """
    if not isinstance(drift_order, (int, np.integer)) or drift_order < 0:
        raise ValueError(f"drift_order must be a non-negative integer, got {drift_order!r}")
    grid, samples = _sampled(time, value, frequencies, t_from, t_to, points)
    scaled = 2 * (grid - t_from) / (t_to - t_from) - 1
    columns = [scaled ** power for power in range(drift_order + 1)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    first = drift_order + 1
    return {f: 2 * float(np.hypot(*solution[first + 2 * k: first + 2 * k + 2])) for k, f in enumerate(frequencies)}
