import math

import numpy as np

from model import fit as blocks
from oshspur.top import DESIGN_GAIN_CODE

REF_HZ = 50e6
N_RANGE = (12, 13, 14, 15, 16)
SEARCH_CYCLES = 64
GAIN_CYCLES = 256
GAIN_DESIGN_X2000 = 487 * GAIN_CYCLES  # 0.25 per volt over the presets' 0.974 V at tt, times 2000
# 17/(29 - code) of the design code 12, as in cells/cp.spice
GAIN_PERMILLE = (586, 607, 630, 654, 680, 708, 739, 773, 810, 850, 895, 944, 1000, 1063, 1133, 1214)
DRIFT = 0.06  # largest drift of a held band over temperature and supply, from the drift bench at tt
WANDER = 15e-12  # phase wander of the ring in lock

# Design values of the budget at tt, N = 14
DESIGN = {"icp": 24e-6, "r1": 26e3, "kvco": 175e6, "n": 14}


def filter_impedance(s, r1, c1, c2):
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f_hz, icp, kvco, n, r1, c1, c2, latency):
    """Loop gain at f_hz: detector and pump icp/2pi, filter, ring 2pi kvco/s, divider 1/n, latency."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    return icp * kvco * filter_impedance(s, r1, c1, c2) / (n * s) * np.exp(-s * latency)


def bandwidth_and_margin(icp, kvco, n, r1, c1, c2, latency):
    """Closed-loop -3 dB bandwidth of the jitter transfer (Hz) and phase margin (degrees)."""
    if min(icp, kvco, n, r1, c1, c2) <= 0 or latency < 0:
        raise ValueError("loop parameters must be positive")
    f = np.logspace(3, 9, 6001)
    loop = open_loop(f, icp, kvco, n, r1, c1, c2, latency)
    closed = np.abs(loop / (1 + loop))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point between 1 kHz and 1 GHz")
    k = below[0]
    level = 20 * np.log10(closed[k - 1:k + 1])
    log_f = np.log10(f[k - 1:k + 1])
    bandwidth = 10 ** np.interp(-10 * math.log10(2), level[::-1], log_f[::-1])

    magnitude = np.abs(loop)
    cross = np.nonzero(magnitude < 1)[0]
    if cross.size == 0 or cross[0] == 0:
        raise ValueError("the loop gain does not cross unity between 1 kHz and 1 GHz")
    k = cross[0]
    phase = np.unwrap(np.angle(loop))
    log_f = np.log10(f[k - 1:k + 1])
    f_cross = 10 ** np.interp(0.0, -np.log10(magnitude[k - 1:k + 1]), log_f)
    margin = 180 + np.degrees(np.interp(math.log10(f_cross), log_f, phase[k - 1:k + 1]))
    return float(bandwidth), float(margin)


# LOGIC RULES

def counts(fit, band, vctrl, n, cycles):
    """fb edges counted in a window of cycles reference cycles, at a held vctrl."""
    return int(math.floor(cycles * float(blocks.frequency(fit, band, vctrl)) / (n * REF_HZ)))


def search_band(fit, n):
    """Band the logic's search ends on: successive approximation, then both neighbours, nearest count kept."""
    target = SEARCH_CYCLES
    best_band, best_distance, result = 0, None, 0
    band = 8
    for bit in (3, 2, 1, 0):
        count = counts(fit, band, fit["vpre"], n, SEARCH_CYCLES)
        if best_distance is None or abs(count - target) < best_distance:
            best_band, best_distance = band, abs(count - target)
        if count <= target:
            result = band
        if bit:
            band = result | (1 << (bit - 1))
    for band in (max(result - 1, 0), min(result + 1, 15)):
        count = counts(fit, band, fit["vpre"], n, SEARCH_CYCLES)
        if abs(count - target) < best_distance:
            best_band, best_distance = band, abs(count - target)
    return best_band


def gain_code(fit, band, n):
    """Pump gain code from the counts at the window's two preset levels."""
    low = counts(fit, band, fit["vlo"], n, GAIN_CYCLES)
    high = counts(fit, band, fit["vhi"], n, GAIN_CYCLES)
    difference = max(high - low, 0)
    code = 0
    for step in range(len(GAIN_PERMILLE) - 1):
        pair = GAIN_PERMILLE[step] + GAIN_PERMILLE[step + 1]
        if difference < (GAIN_DESIGN_X2000 + pair - 1) // pair:
            code += 1
    return code


def lock_width(fit, side):
    """Width that one side's converter replays in lock, the detector's reset delay through the converter."""
    return fit[f"conv_gain_{side}"] * fit["reset_delay_s"] + fit[f"conv_offset_{side}_s"]


def charge_slope(fit, side):
    """Pump charge per second of input width at the lock width, over the DC current.

    The wider detector pulse in lock is the reset delay plus the error, so each side sees widths
    from the lock width up. The slope is the chord of the pump's charge table over the width that
    WANDER of error adds, on the same lines as the model's table.
    """
    inputs, charges = fit.get(f"pulse_in_{side}_s"), fit.get(f"pulse_charge_{side}_s")
    if not inputs or not charges or len(inputs) != len(charges) or len(inputs) < 2:
        raise ValueError(f"the fit lacks the pump's {side} charge table")
    width = lock_width(fit, side)
    if width <= 0:
        raise ValueError(f"the {side} converter replays no pulse in lock ({width * 1e12:.0f} ps)")
    wider = width + fit[f"conv_gain_{side}"] * WANDER
    widths = np.concatenate([[0.0], inputs])
    carried = np.concatenate([[0.0], np.maximum(charges, 0.0)])

    # The model's table goes on along its last slope beyond the widest pulse
    def charge(w):
        if w <= widths[-1]:
            return float(np.interp(w, widths, carried))
        return float(carried[-1] + (w - widths[-1]) * (carried[-1] - carried[-2]) / (widths[-1] - widths[-2]))

    return (charge(wider) - charge(width)) / (wider - width)


def table_current(fit, code):
    """Mean of the up and dn charge rates per second of phase error from each side's own tables at its lock width."""
    slope = {side: charge_slope(fit, side) for side in ("up", "dn")}
    return fit["detector_gain"] * 4 * (fit["i_up_quarter"][code] * fit["conv_gain_up"] * slope["up"]
                                       + fit["i_dn_quarter"][code] * fit["conv_gain_dn"] * slope["dn"]) / 2


def chain_current(fit, code):
    """Charge per second of phase error in lock from the chain run, carried from the design code to code by the quarter currents."""
    if "chain_slope_a" not in fit:
        raise ValueError("the fit lacks the chain's charge table; fit the blocks again")
    at_code = fit["i_up_quarter"][code] + fit["i_dn_quarter"][code]
    design = fit["i_up_quarter"][DESIGN_GAIN_CODE] + fit["i_dn_quarter"][DESIGN_GAIN_CODE]
    return fit["chain_slope_a"] * at_code / design


def pump_current(fit, code, booster=True, incremental=True):
    """Charge per second of phase error that the loop sees.

    In booster mode the incremental rate is the slope at zero error of the charge that detector,
    converters and pump deliver together in a reference cycle. The DC rate takes four firings of
    the DC currents through the converters, and the bypass mode the full currents.
    """
    if booster and incremental:
        return chain_current(fit, code)
    gain = fit["detector_gain"]
    if booster:
        return gain * 4 * (fit["i_up_quarter"][code] * fit["conv_gain_up"] + fit["i_dn_quarter"][code] * fit["conv_gain_dn"]) / 2
    return gain * (fit["i_up_full"][code] + fit["i_dn_full"][code]) / 2


def firing_delays(fit):
    """Delays of the four firings' charge after the detector's pulse."""
    first = fit["fire_offset_s"] + fit["fire_to_pump_s"]
    return [first + k / (4 * REF_HZ) for k in range(4)]


def step_loop(fit, n, band, vctrl, code=DESIGN_GAIN_CODE):
    """The linear loop at a held band and vctrl, as oshspur.loopgain takes it."""
    return {"icp": pump_current(fit, code), "kvco": float(blocks.kvco(fit, band, vctrl)), "n": n,
            "r1": fit["r1"], "c1": fit["c1"], "c2": fit["c2"], "delays": firing_delays(fit), "period": 1 / REF_HZ}


def landing(fit, n, band):
    """vctrl at which band reaches the target, and the span a lock can reach about mid window."""
    target = n * REF_HZ
    grid = np.linspace(fit["vlo"], fit["vhi"], 2001)
    f = blocks.frequency(fit, band, grid)
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the window")
    vctrl = float(np.interp(target, f, grid))
    kvco = float(blocks.kvco(fit, band, vctrl))
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b < blocks.BANDS]
    step = max(abs(float(blocks.frequency(fit, b, fit["vpre"])) - float(blocks.frequency(fit, band, fit["vpre"])))
               for b in neighbours)
    half = step / 2 / kvco + DRIFT * target / kvco
    low = max(fit["vpre"] - half, blocks.WINDOW_MARGIN)
    high = min(fit["vpre"] + half, fit["vdd"] - blocks.WINDOW_MARGIN)
    return vctrl, low, high


def analyse(fit, n_values=N_RANGE):
    """Bandwidth and phase margin at both ends of the reachable span for every N."""
    design = DESIGN["icp"] * DESIGN["r1"] * DESIGN["kvco"] / DESIGN["n"]
    rows = []
    for n in n_values:
        band = search_band(fit, n)
        code = gain_code(fit, band, n)
        icp = pump_current(fit, code)
        vctrl, low, high = landing(fit, n, band)
        for end, level in (("low", low), ("high", high)):
            kvco = float(blocks.kvco(fit, band, level))
            bandwidth, margin = bandwidth_and_margin(icp, kvco, n, fit["r1"], fit["c1"], fit["c2"], fit["latency_s"])
            rows.append({"n": n, "band": band, "code": code, "end": end, "vctrl": level, "landing": vctrl,
                         "icp": icp, "kvco": kvco, "bw_hz": bandwidth, "pm_deg": margin,
                         "gain_rel": icp * fit["r1"] * kvco / n / design})
    return rows
