import numpy as np

from .measure import _edges, _series, _waveform, crossings

EDGE_SHARPNESS = 12.5  # 10 to 90 % in 2.8 % of the period, 40 ps at N = 14


def cycle_bounds(time, up, dn, fb_edges, vdd, lead=0.0):
    """Times that split the pump's firings into reference cycles.

    Each bound lies halfway across the quiet gap before the first firing that starts more
    than lead after a feedback edge, from the last falling edge of up or dn (or the start of
    the waveform, before the first firing of all) to the first rising edge of either. A
    firing that starts within lead of the edge belongs to the cycle before.
    """
    time, up = _waveform(time, up)
    _, dn = _waveform(time, dn)
    fb_edges = _edges("fb_edges", fb_edges)
    if not (np.isfinite(lead) and lead >= 0):
        raise ValueError(f"lead must be finite and not negative, got {lead}")
    half = float(vdd) / 2
    rises = np.sort(np.concatenate([crossings(time, up, half, "rise"), crossings(time, dn, half, "rise")]))
    falls = np.sort(np.concatenate([crossings(time, up, half, "fall"), crossings(time, dn, half, "fall")]))
    bounds = []
    for edge in fb_edges:
        later = rises[rises > edge + lead]
        if later.size == 0:
            break
        first = later[0]
        before = falls[falls < first]
        if before.size == 0 and rises[0] < first:
            raise ValueError(f"a firing before {first:.4e} s has no falling edge")
        quiet = before[-1] if before.size else time[0]
        bound = (quiet + first) / 2
        if bounds and bound <= bounds[-1]:
            raise ValueError(f"no firing of up or dn between the feedback edges before {edge:.4e} s")
        bounds.append(bound)
    return np.array(bounds)


def cycle_charges(time, current, bounds):
    """Charge delivered by the current between each pair of consecutive bounds."""
    time, current = _waveform(time, current)
    bounds = _edges("bounds", bounds)
    if bounds.size < 2:
        raise ValueError("need at least two bounds for one cycle")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError(f"bounds {bounds[0]:.4e} to {bounds[-1]:.4e} s reach outside the waveform")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    at_bounds = np.interp(bounds, time, charge)
    return np.diff(at_bounds)


def zero_offset(offsets, charges, min_slope=0.0):
    """Reference-to-feedback offset at which the charge of a cycle is zero, from a straight-line fit.

    A later reference (a larger offset) shortens the up pulse, so the charge must fall as the
    offset rises. A slope under min_slope (C/s) either way means the pump hardly delivered
    charge and raises. A rising fit means the pump or detector polarity is swapped and also
    raises.
    """
    offsets = _series("offsets", offsets)
    charges = _series("charges", charges)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets but {charges.size} charges")
    if np.ptp(offsets) <= 0:
        raise ValueError("need at least two different offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if abs(slope) < min_slope:
        raise ValueError(f"charge changes by {slope:.3e} C/s, under {min_slope:.3e} C/s: the pump delivered almost no charge")
    if not slope < 0:
        raise ValueError(f"charge rises with the offset (slope {slope:.3e} C/s): polarity is swapped")
    return -intercept / slope


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _series("values", values)
    return float(values[np.argmax(np.abs(values))])


def phase_wave(crossing, period, sharpness):
    """Expression of a clipped sine for a B source, rising through vdd/2 at crossing.

    tanh(sharpness * sin) keeps the edges short without the breakpoints of a PULSE source.
    The 10 to 90 % edge is 2 * atanh(0.8) / (2 * pi * sharpness) of the period.
    """
    values = np.array([crossing, period, sharpness], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"crossing, period and sharpness must be finite, got {values}")
    if period <= 0 or sharpness <= 0:
        raise ValueError(f"period and sharpness must be positive, got {period} and {sharpness}")
    return f"{{vdd}}/2*(1+tanh({sharpness:g}*sin(2*pi*(time-{crossing:.5e})/{period:.5e})))"


def phase_sources(first_crossing, period, sharpness=EDGE_SHARPNESS):
    """B sources through 200 ohm for ph0, ph2, ph4 and ph6, ph0 rising through vdd/2 at first_crossing.

    Clipped sines in place of PULSE sources, whose 16 corners a VCO period are breakpoints that
    cut the time step (2.2 times the CPU). Each stays low until the middle of its first low half.
    """
    lines = []
    for phase in range(4):
        crossing = first_crossing + phase * period / 4
        start = phase_start(crossing, period)
        wave = phase_wave(crossing, period, sharpness)
        lines.append(f"bph{2 * phase} ph{2 * phase}_src 0 v = time > {start:.5e} ? {wave} : 0")
        lines.append(f"rph{2 * phase} ph{2 * phase}_src ph{2 * phase} 200")
    return lines


def phase_start(crossing, period):
    """Time in the middle of the low half before the first rising crossing, where the wave may switch on."""
    if not (np.isfinite(crossing) and np.isfinite(period)) or period <= 0:
        raise ValueError(f"need a finite crossing and a positive period, got {crossing} and {period}")
    return crossing - period / 4
