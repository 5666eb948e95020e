from pathlib import Path

import numpy as np

from oshspur.measure import crossings

TRIM_CODES = 32


def duty_cycle(time, value, level, start=None, stop=None, minimum_cycles=4):
    """Mean high time over whole periods, rising edge to rising edge, in percent."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError(f"time and value must be one-dimensional, of equal length and at least 2 long, got {time.shape} and {value.shape}")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not stop > start:
        raise ValueError(f"window {start!r} to {stop!r} is empty")

    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], value[inside], level, "rise")
    falls = crossings(time[inside], value[inside], level, "fall")
    if rises.size < minimum_cycles + 1:
        raise ValueError(f"{rises.size} rising edges in the window, need {minimum_cycles + 1}")

    # Each period takes the first fall after its rise. A period without one is a
    # stuck or missing edge, not a duty cycle.
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling edges between the rises at {begin:.4e} and {end:.4e} s")
        highs.append(fall[0] - begin)
    periods = np.diff(rises)
    return float(100 * np.sum(highs) / np.sum(periods))


def chopped_mean(straight, chopped):
    """Trim code kept from the straight and chopped searches: their mean, a half rounded up."""
    codes = []
    for name, code in (("straight", straight), ("chopped", chopped)):
        if isinstance(code, (bool, np.bool_)):
            raise ValueError(f"{name} code must be an integer, got {code!r}")
        if isinstance(code, (float, np.floating)) and float(code).is_integer():
            code = int(code)
        if not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
            raise ValueError(f"{name} code must be an integer from 0 to {TRIM_CODES - 1}, got {code!r}")
        codes.append(int(code))
    return (codes[0] + codes[1] + 1) // 2


def read_windows(path):
    """Measurement window (start, stop) in seconds per target frequency in MHz."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"window file not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["target", "start", "end"]:
        raise ValueError(f"{path}: header must be 'target start end'")
    windows = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            target, start, stop = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected three numbers, got {' '.join(fields)!r}") from None
        if not target.is_integer() or target in windows:
            raise ValueError(f"{path}:{number}: target {target:g} MHz is not a whole number or repeats")
        if not (np.isfinite(start) and np.isfinite(stop) and stop > start >= 0):
            raise ValueError(f"{path}:{number}: window {start!r} to {stop!r} is empty or not finite")
        windows[int(target)] = (start, stop)
    if not windows:
        raise ValueError(f"{path}: no windows")
    return windows


def read_search(path):
    """Search results as {target MHz: {name: value}} from lines of 'target name value'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"search file not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["target", "name", "value"]:
        raise ValueError(f"{path}: header must be 'target name value'")
    results = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three fields, got {len(fields)}")
        try:
            target, value = float(fields[0]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: target or value is not a number in {' '.join(fields)!r}") from None
        if not (target.is_integer() and np.isfinite(value)):
            raise ValueError(f"{path}:{number}: target {target:g} or value {value!r} is not usable")
        entry = results.setdefault(int(target), {})
        if fields[1] in entry:
            raise ValueError(f"{path}:{number}: {fields[1]} repeats for {int(target)} MHz")
        entry[fields[1]] = value
    if not results:
        raise ValueError(f"{path}: no results")
    return results


def search_failure(target, found, tolerance):
    """Why the frequency search for target (MHz) gave no trimmed output, or None when it did.

    found holds the search's lines for that target. unreached is 1 when the ring cannot reach
    the target at the end of its band and vctrl range, and 0 when the search ran out of probes.
    """
    for name in ("band", "vctrl", "f_mhz"):
        if name not in found:
            raise ValueError(f"{target} MHz: {name} missing from the search results")
    if not tolerance > 0:
        raise ValueError(f"frequency tolerance must be positive, got {tolerance!r}")
    band, vctrl, frequency = int(found["band"]), found["vctrl"], found["f_mhz"]
    if "no_clock" in found:
        return f"{target} MHz: no clock edges on ck0 within a probe at band {int(found['no_clock'])}"
    if "unreached" in found:
        if found["unreached"] not in (0, 1):
            raise ValueError(f"{target} MHz: unreached must be 0 or 1, got {found['unreached']!r}")
        if found["unreached"] == 1:
            side = "fast" if frequency > target else "slow"
            return (f"{target} MHz is out of the ring's reach: band {band} at vctrl {vctrl:.3f} V, the end of the "
                    f"window, runs {side} at {frequency:.1f} MHz")
        return f"{target} MHz: the search ran out of probes at band {band}, vctrl {vctrl:.3f} V and {frequency:.1f} MHz"
    if abs(frequency / target - 1) > tolerance:
        return f"{target} MHz: the search ended at {frequency:.1f} MHz, band {band}, vctrl {vctrl:.3f} V"
    return None
