"""Spurs of a clock from the times of its edges."""

import numpy as np

from oshspur.measure import _edges, _scalar

SLIP = 0.25  # largest departure of an edge from its grid slot, in periods


def edge_grid(rising, falling):
    """Edge times, their grid slots and the fitted period of a clock given both its edge lists.

    Rising and falling edges must alternate. Each edge kind gets its own grid offset, so a duty
    cycle away from 50 % does not count as a timing error.
    """
    rising = _edges("rising", rising)
    falling = _edges("falling", falling)
    if rising.size < 4 or falling.size < 4:
        raise ValueError(f"need at least 4 edges of each kind, got {rising.size} rising and {falling.size} falling")
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.zeros(rising.size, int), np.ones(falling.size, int)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(np.diff(times) <= 0) or np.any(kinds[1:] == kinds[:-1]):
        index = int(np.argmax((np.diff(times) <= 0) | (kinds[1:] == kinds[:-1])))
        raise ValueError(f"edges do not alternate near {times[index]:.6g} s")

    period = float(np.median(np.diff(rising)))
    slots = np.empty(times.size)
    for kind, edges in ((0, rising), (1, falling)):
        position = (edges - edges[0]) / period
        whole = np.round(position)
        if np.any(np.abs(position - whole) > SLIP) or np.any(np.diff(whole) != 1):
            gap = int(np.argmax((np.abs(position - whole) > SLIP)[1:] | (np.diff(whole) != 1)))
            raise ValueError(f"{'rising' if kind == 0 else 'falling'} edge missing or misplaced near {edges[gap]:.6g} s")
        slots[kinds == kind] = whole
    return times, kinds, slots, period


def timing_tones(rising, falling, frequencies, drift_order=0):
    """Complex amplitude c (s) of each tone in the edges' deviation from their grid, deviation = Re(c exp(j 2 pi f t)).

    The grid (period and the offset of each edge kind) and the tones are fitted together by least
    squares. A drift_order above 0 adds powers of time from 2 up to it, which take up a slow phase
    wander of the loop so that it does not leak into the tones.
    """
    if not isinstance(drift_order, (int, np.integer)) or drift_order < 0:
        raise ValueError(f"drift_order must be a non-negative integer, got {drift_order!r}")
    frequencies = [_scalar("frequency", f) for f in frequencies]
    if not frequencies or any(f <= 0 for f in frequencies):
        raise ValueError(f"tone frequencies must be positive, got {frequencies}")
    times, kinds, slots, period = edge_grid(rising, falling)
    span = times[-1] - times[0]
    for f in frequencies:
        if f * span < 1:
            raise ValueError(f"the edges span {span:.4g} s, less than one period of {f:.4g} Hz")
        if f >= 0.5 / period:
            raise ValueError(f"{f:.4g} Hz is not below half the clock frequency {1 / period:.4g} Hz")

    origin = times[0]
    columns = [kinds == 0, kinds == 1, slots]
    scaled = 2 * (times - origin) / span - 1
    columns += [scaled ** power for power in range(2, drift_order + 1)]
    first_tone = len(columns)
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * (times - origin)), np.sin(2 * np.pi * f * (times - origin))]
    matrix = np.column_stack(columns).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, times - origin, rcond=None)
    tones = {}
    for index, f in enumerate(frequencies):
        a, b = solution[first_tone + 2 * index: first_tone + 2 + 2 * index]
        tones[f] = complex(a, -b) * np.exp(-2j * np.pi * f * origin)
    return tones, float(solution[2])


def timing_spurs_dbc(rising, falling, frequencies, drift_order=0):
    """Level of each phase-modulation sideband in dBc, 20 log10(phi_peak / 2), from both edges of the clock."""
    tones, period = timing_tones(rising, falling, frequencies, drift_order)
    return {f: phase_dbc(2 * np.pi * abs(c) / period) for f, c in tones.items()}


def ripple_spur_dbc(ripple_pp, kvco, frequency):
    """Sideband in dBc that a control-voltage tone of ripple_pp (V) gives through kvco (Hz/V) at frequency (Hz)."""
    ripple_pp = _scalar("ripple_pp", ripple_pp)
    kvco = _scalar("kvco", kvco)
    frequency = _scalar("frequency", frequency)
    if ripple_pp < 0 or frequency <= 0 or kvco == 0:
        raise ValueError(f"ripple {ripple_pp} V, Kvco {kvco} Hz/V and frequency {frequency} Hz must be positive")
    return phase_dbc(abs(kvco) * ripple_pp / 2 / frequency)


def phase_dbc(phi_peak):
    """Sideband of a small sinusoidal phase modulation of peak phi_peak (rad), in dBc."""
    phi_peak = _scalar("phi_peak", phi_peak)
    if phi_peak < 0:
        raise ValueError(f"peak phase {phi_peak} is negative")
    return float(20 * np.log10(max(phi_peak, 1e-30) / 2))
