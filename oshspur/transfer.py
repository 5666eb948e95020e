import numpy as np

from oshspur import measure

FIRINGS = 4
PULSE_START = 0.6e-9  # detector output after its input edge, at most
FIRING_TAIL = 1.5e-9  # up4 and dn4 are gated by a stretched fire, so they can end up to about 1.1 ns after it

SIGNALS = ("time", "ref", "fb", "up", "dn", "up4", "dn4", "fire", "share", "chreset", "ramp", "vh_ref", "kup", "kdn")


# PULSE HELPERS

def high_time(time, value, level, start, stop):
    """Time that value spends at or above level between start and stop, edges interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not stop > start:
        raise ValueError(f"window {start!r} to {stop!r} is empty")
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    edges = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    inside = value[np.searchsorted(time, start, side="right") - 1] >= level if start >= time[0] else False
    total, opened = 0.0, start if inside else None
    for moment, kind in edges:
        if moment <= start:
            continue
        if moment >= stop:
            break
        if kind > 0 and opened is None:
            opened = moment
        elif kind < 0 and opened is not None:
            total += moment - opened
            opened = None
    if opened is not None:
        total += stop - opened
    return total


def first_after(edges, moment, before=np.inf):
    """The first edge after moment and before the bound, or None."""
    later = edges[(edges > moment) & (edges < before)]
    return float(later[0]) if later.size else None


def pulse_near(time, value, level, edge, window):
    """Width of the pulse that rises inside window, the first one there."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rise = first_after(rises, edge, edge + window)
    if rise is None:
        raise ValueError(f"no pulse rises within {window * 1e9:.2f} ns after {edge * 1e9:.3f} ns")
    fall = first_after(falls, rise)
    if fall is None:
        raise ValueError(f"the pulse rising at {rise * 1e9:.3f} ns never falls")
    return rise, fall


# CYCLE FIGURES

def cycles(waves, vdd):
    """Figures of every feedback cycle that has a reference edge of its own and one after it.

    A cycle runs from a feedback edge to the next. Its phase error is ref - fb (positive for a
    late reference). Each firing's width is the time up4 (dn4) is high from its fire rise to the
    next, or to FIRING_TAIL after its fire fall if that comes first. The share margin is from the
    end of the share to the first firing's ramp crossing the reference converter's hold level, or
    to the fire rise if the ramp already starts above it. The trip margin is from the later
    comparator trip of the last firing (the end of its window if a comparator never trips) to the
    next hold reset.
    """
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise ValueError(f"missing waveform(s) {missing}")
    vdd = measure._scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    time = measure._series("time", waves["time"])
    wave = {name: measure._waveform(time, waves[name])[1] for name in SIGNALS[1:]}
    half = vdd / 2

    def rises(name):
        return measure.crossings(time, wave[name], half, "rise")

    def falls(name):
        return measure.crossings(time, wave[name], half, "fall")

    fb, ref = rises("fb"), rises("ref")
    if fb.size < 2:
        raise ValueError(f"{fb.size} feedback edge(s), need at least 2")
    period = float(np.median(np.diff(fb)))
    fire_rises, fire_falls = rises("fire"), falls("fire")
    share_ends, hold_resets = falls("share"), rises("chreset")
    trips = {"up": falls("kup"), "dn": falls("kdn")}
    crossing = measure.crossings(time, wave["ramp"] - wave["vh_ref"], 0.0, "rise")

    def ref_near(edge):
        near = ref[np.abs(ref - edge) < period / 2]
        return float(near[0]) if near.size else None

    results = []
    for index in range(fb.size - 1):
        start, stop = float(fb[index]), float(fb[index + 1])
        ref_now, ref_next = ref_near(start), ref_near(stop)
        if ref_now is None or ref_next is None:
            continue

        up_rise, up_fall = pulse_near(time, wave["up"], half, ref_now, PULSE_START)
        dn_rise, dn_fall = pulse_near(time, wave["dn"], half, start, PULSE_START)
        detector = (up_fall - up_rise) - (dn_fall - dn_rise)

        firing = fire_rises[(fire_rises > start) & (fire_rises <= stop)]
        if firing.size != FIRINGS:
            raise ValueError(f"cycle from {start * 1e9:.3f} ns has {firing.size} firings, not {FIRINGS}")
        ends, windows = [], []
        for rise in firing:
            end = first_after(fire_falls, rise)
            if end is None:
                raise ValueError(f"the firing at {rise * 1e9:.3f} ns never ends")
            following = first_after(fire_rises, rise)
            ends.append(end)
            windows.append(min(end + FIRING_TAIL, following or np.inf, float(time[-1])))
        widths = [(high_time(time, wave["up4"], half, rise, close),
                   high_time(time, wave["dn4"], half, rise, close)) for rise, close in zip(firing, windows)]

        share_end = first_after(share_ends, max(up_fall, dn_fall))
        ramp_cross = first_after(crossing, firing[0], ends[0])
        sample = np.searchsorted(time, firing[0])
        if sample < time.size and wave["ramp"][sample] >= wave["vh_ref"][sample]:
            ramp_cross = float(firing[0])
        if share_end is None or ramp_cross is None:
            raise ValueError(f"cycle from {start * 1e9:.3f} ns: no share end or no ramp crossing in the first firing")

        last = [first_after(trips[side], firing[-1], windows[-1]) for side in ("up", "dn")]
        last_trip = max(windows[-1] if moment is None else moment for moment in last)
        next_reset = first_after(hold_resets, min(ref_next, stop))
        if next_reset is None:
            raise ValueError(f"no hold reset after the feedback edge at {stop * 1e9:.3f} ns")

        results.append({
            "fb": start,
            "error": ref_now - start,
            "detector": detector,
            "firings": [up - dn for up, dn in widths],
            "widths": widths,
            "share_margin": ramp_cross - share_end,
            "trip_margin": next_reset - last_trip,
        })
    if not results:
        raise ValueError("no feedback cycle with a reference edge before and after it")
    return results


def figures(results):
    """Worst figures over the cycles of one or more runs."""
    if not results:
        raise ValueError("no cycles")
    width_errors = [abs(diff - cycle["detector"]) for cycle in results for diff in cycle["firings"]]
    first_errors = [abs(cycle["firings"][0] - cycle["detector"]) for cycle in results]
    stale = [abs(now["firings"][0] - before["detector"]) for before, now in zip(results, results[1:])
             if abs(now["detector"] - before["detector"]) > 0.2e-9]
    return {
        "share_margin_ns": min(cycle["share_margin"] for cycle in results) * 1e9,
        "trip_margin_ns": min(cycle["trip_margin"] for cycle in results) * 1e9,
        "width_error_ps": max(width_errors) * 1e12,
        "first_width_error_ps": max(first_errors) * 1e12,
        "stale_distance_ns": min(stale) * 1e9 if stale else float("nan"),
        "error_min_ns": min(cycle["error"] for cycle in results) * 1e9,
        "error_max_ns": max(cycle["error"] for cycle in results) * 1e9,
        "cycles": len(results),
    }
