import re
from pathlib import Path

import numpy as np

OVERLAP_WINDOW_MHZ = (600.0, 800.0)


# INPUT CHECKS

def _series(name, values):
    """A one-dimensional, non-empty, finite float array."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value at index {int(np.argmin(np.isfinite(array)))}")
    return array


def _scalar(name, value):
    """A finite float."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _increasing(name, array):
    """Reject an array whose values do not strictly increase."""
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"{name} does not increase at index {index + 1} ({array[index]!r} then {array[index + 1]!r})")


def _waveform(time, value, minimum=2):
    """Time and value arrays of equal length, time strictly increasing."""
    time = _series("time", time)
    value = _series("value", value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    if time.size < minimum:
        raise ValueError(f"need at least {minimum} samples, got {time.size}")
    _increasing("time", time)
    return time, value


def _edges(name, edges):
    """A strictly increasing, finite edge list."""
    array = _series(name, edges)
    _increasing(name, array)
    return array


def _bands(table):
    """Band number -> (vctrl array, f_mhz array), bands in ascending order."""
    if not isinstance(table, dict) or not table:
        raise ValueError("band table is empty")
    numbers = {}
    for key in table:
        whole = isinstance(key, (float, np.floating)) and float(key).is_integer()
        if isinstance(key, bool) or not (isinstance(key, (int, np.integer)) or whole):
            raise ValueError(f"band number {key!r} is not an integer")
        numbers[key] = int(key)

    bands = {}
    for band in sorted(table, key=numbers.get):
        try:
            points = np.array(table[band], dtype=float)
        except (TypeError, ValueError):
            points = None
        if points is not None and points.size == 0:
            points = points.reshape(0, 2)
        if points is None or points.ndim != 2 or points.shape[1] != 2:
            raise ValueError(f"band {band}: points must be (vctrl, f_mhz) pairs of numbers")
        if points.shape[0] < 2:
            raise ValueError(f"band {band} has {points.shape[0]} point(s), need at least 2")
        if not np.all(np.isfinite(points)):
            raise ValueError(f"band {band} holds a non-finite value")
        bands[numbers[band]] = (points[:, 0], points[:, 1])
    return bands


# FILE READERS

def _numbers(fields):
    """True when every field reads as a number."""
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # A numeric first line means wr_vecnames was not set, and a repeated name
    # means wr_singlescale was not.
    names = lines[0][1].split()
    if _numbers(names):
        raise ValueError(f"{path}: first line holds numbers, not vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header {names}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        if not _numbers(fields):
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}")
        rows.append([float(field) for field in fields])

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the data")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_table(path, columns):
    """Named numeric columns of a whitespace or comma separated table with '#' comments."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"table not found: {path}")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header line")

    def split(line):
        return [field.strip() for field in re.split(r"\s*,\s*|\s+", line)]

    header = split(lines[0][1])
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in header {header}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: missing column(s) {missing}, header has {header}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    picked = {name: header.index(name) for name in columns}
    values = {name: [] for name in columns}
    for number, line in lines[1:]:
        fields = split(line)
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        for name, column in picked.items():
            try:
                values[name].append(float(fields[column]))
            except ValueError:
                raise ValueError(f"{path}: line {number}, column {name}: {fields[column]!r} is not a number") from None

    table = {name: np.array(column) for name, column in values.items()}
    for name, column in table.items():
        if not np.all(np.isfinite(column)):
            raise ValueError(f"{path}: column {name} holds a non-finite value")
    return table


# WAVEFORM MEASUREMENTS

def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _waveform(time, value)
    level = _scalar("level", level)

    # A sample exactly on the level counts as above it. A waveform that only touches
    # the level then gives no edge.
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(time, value, level, skip=2):
    """Mean frequency from the rising crossings after the first skip ones."""
    if not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip!r}")
    edges = crossings(time, value, level, "rise")[int(skip):]
    if edges.size < 2:
        raise ValueError(f"need at least 2 rising crossings after skipping {skip}, got {edges.size}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def phase_errors(ref_edges, fb_edges):
    """Signed offset of the nearest feedback edge for each reference edge (fb - ref, s)."""
    ref = _edges("ref_edges", ref_edges)
    fb = _edges("fb_edges", fb_edges)

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def lock_error(ref_edges, fb_edges, cycles=16):
    """Largest |phase error| over the last cycles reference edges, each with a feedback edge."""
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    cycles = int(cycles)
    ref = _edges("ref_edges", ref_edges)
    fb = _edges("fb_edges", fb_edges)
    if ref.size < 2:
        raise ValueError("need at least 2 reference edges to know the period")

    period = float(np.median(np.diff(ref)))
    offsets = phase_errors(ref, fb)
    matched = np.abs(offsets) < period / 2

    # The run can stop between a reference edge and its lagging feedback edge, so
    # an unmatched final edge with no feedback after it is dropped, only that one.
    if not matched[-1] and ref[-1] > fb[-1]:
        ref, offsets, matched = ref[:-1], offsets[:-1], matched[:-1]

    if ref.size < cycles:
        raise ValueError(f"only {ref.size} reference edges, need {cycles}")
    window = slice(ref.size - cycles, None)
    count = int(np.count_nonzero(matched[window]))
    if count < cycles:
        raise ValueError(f"only {count} of the last {cycles} reference edges have a feedback edge within half a period")

    # Feedback at another rate can still have an edge near every reference edge, so
    # the feedback edges over the window are counted as well.
    first, last = ref[window][0] - period / 2, ref[window][-1] + period / 2
    inside = int(np.count_nonzero((fb >= first) & (fb < last)))
    if inside != cycles:
        raise ValueError(f"{inside} feedback edges over the last {cycles} reference periods, expected {cycles}")

    return float(np.max(np.abs(offsets[window])))


def ripple_pp(time, value, t_from):
    """Peak-to-peak of value from t_from on."""
    time, value = _waveform(time, value)
    t_from = _scalar("t_from", t_from)
    tail = value[time >= t_from]
    if tail.size < 2:
        raise ValueError(f"fewer than 2 samples after t_from = {t_from:g} s (run ends at {time[-1]:g} s)")
    return float(np.max(tail) - np.min(tail))


# OSCILLATOR TUNING

def band_overlap(table):
    """Least overlap (% of the narrower span) between adjacent bands near 600 to 800 MHz."""
    bands = _bands(table)
    if len(bands) < 2:
        raise ValueError(f"need at least 2 bands, got {len(bands)}")
    low, high = OVERLAP_WINDOW_MHZ

    ranges = {}
    for band, (_, f_mhz) in bands.items():
        bottom, top = float(np.min(f_mhz)), float(np.max(f_mhz))
        if top <= bottom:
            raise ValueError(f"band {band} does not tune (every point at {bottom:g} MHz)")
        ranges[band] = (bottom, top)

    least = None
    for band in ranges:
        if band + 1 not in ranges:
            continue
        (bottom_a, top_a), (bottom_b, top_b) = ranges[band], ranges[band + 1]
        if not any(bottom <= high and top >= low for bottom, top in ((bottom_a, top_a), (bottom_b, top_b))):
            continue
        span = min(top_a - bottom_a, top_b - bottom_b)
        overlap = (min(top_a, top_b) - max(bottom_a, bottom_b)) / span * 100
        if least is None or overlap < least[0]:
            least = (float(overlap), (band, band + 1))

    if least is None:
        raise ValueError(f"no pair of adjacent bands reaches {low:g} to {high:g} MHz")
    return least


def tuning_range(table):
    """Lowest and highest frequency (MHz) over every band and point."""
    bands = _bands(table)
    f_mhz = np.concatenate([f for _, f in bands.values()])
    return float(np.min(f_mhz)), float(np.max(f_mhz))


def kvco(points):
    """Least-squares slope df/dvctrl (MHz/V) of one band's (vctrl, f_mhz) points."""
    vctrl, f_mhz = _bands({0: points})[0]
    if np.ptp(vctrl) == 0:
        raise ValueError("every point has the same vctrl, so the slope is undefined")
    slope, _ = np.polyfit(vctrl, f_mhz, 1)
    return float(slope)


# LOOP CYCLES

def matched_feedback(ref_edges, fb_edges):
    """The feedback edge within half a reference period of each reference edge, one each."""
    ref = _edges("ref_edges", ref_edges)
    fb = _edges("fb_edges", fb_edges)
    if ref.size < 2:
        raise ValueError("need at least 2 reference edges to know the period")
    period = float(np.median(np.diff(ref)))
    errors = phase_errors(ref, fb)
    missing = np.abs(errors) >= period / 2
    if np.any(missing):
        index = int(np.argmax(missing))
        raise ValueError(f"no feedback edge within half a period of reference edge {index} at {ref[index]:.6g} s")
    matched = ref + errors
    if np.any(np.diff(matched) <= 0):
        index = int(np.argmax(np.diff(matched) <= 0))
        raise ValueError(f"reference edges {index} and {index + 1} share one feedback edge")
    return matched


def cycle_counts(time, fire, ph0, ref_edges, fb_edges, level, cycles):
    """Rising edges of fire in each reference cycle and of ph0 in each feedback cycle, over the first cycles.

    A reference cycle runs from 1 ns before its edge to 1 ns before the next, so that a firing
    placed just ahead of the next reference edge still counts in its own cycle. A feedback cycle
    runs from the feedback edge matched to its reference edge to the next one.
    """
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    ref = _edges("ref_edges", ref_edges)
    if ref.size < cycles + 1:
        raise ValueError(f"{ref.size} reference edges, need {cycles + 1}")
    ref = ref[:cycles + 1]
    fb = matched_feedback(ref, fb_edges)
    fires = crossings(time, fire, level, "rise")
    rises = crossings(time, ph0, level, "rise")
    firings, periods = [], []
    for k in range(cycles):
        start, stop = ref[k] - 1e-9, ref[k + 1] - 1e-9
        firings.append(int(np.count_nonzero((fires >= start) & (fires < stop))))
        periods.append(int(np.count_nonzero((rises > fb[k]) & (rises <= fb[k + 1]))))
    return firings, periods


def filter_charge(time, vctrl, zero, t_from, t_to, c_zero, c_vctrl):
    """Net charge into the loop filter between two times, from the voltages on its two capacitors."""
    time, vctrl = _waveform(time, vctrl)
    _, zero = _waveform(time, zero)
    t_from, t_to = _scalar("t_from", t_from), _scalar("t_to", t_to)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"{t_from:.4g} to {t_to:.4g} s is not inside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    c_zero, c_vctrl = _scalar("c_zero", c_zero), _scalar("c_vctrl", c_vctrl)
    if c_zero <= 0 or c_vctrl <= 0:
        raise ValueError(f"filter capacitors {c_zero} and {c_vctrl} F must be positive")
    at = np.interp([t_from, t_to], time, vctrl)
    zero_at = np.interp([t_from, t_to], time, zero)
    return float(c_zero * (zero_at[1] - zero_at[0]) + c_vctrl * (at[1] - at[0]))


def same_sign(charge, error):
    """1 when the filter charge and the phase error have one sign and neither is zero, else 0."""
    charge, error = _scalar("charge", charge), _scalar("error", error)
    return int(np.sign(charge) == np.sign(error) != 0)


def mean_power(time, current, vdd, t_from, t_to):
    """Mean power (W) that a supply source of vdd delivers between two times.

    ngspice gives a source's current into its positive terminal, so a supply that delivers power
    reads negative.
    """
    time, current = _waveform(time, current)
    vdd = _scalar("vdd", vdd)
    t_from, t_to = _scalar("t_from", t_from), _scalar("t_to", t_to)
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V must be positive")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"{t_from:.4g} to {t_to:.4g} s is not inside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > t_from) & (time < t_to)
    grid = np.concatenate([[t_from], time[inside], [t_to]])
    samples = np.interp(grid, time, current)
    return float(-np.trapezoid(samples, grid) / (t_to - t_from) * vdd)
