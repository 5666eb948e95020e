import numpy as np

from .measure import _bands

TARGET_MHZ = 700.0


def kvco_over_f(vctrl, f_mhz):
    """Kvco/f (per volt) at each point of one band, from a second-order derivative of f over vctrl."""
    vctrl, f_mhz = _bands({0: list(zip(vctrl, f_mhz))})[0]
    if vctrl.size < 3:
        raise ValueError(f"need at least 3 points, got {vctrl.size}")
    order = np.argsort(vctrl)
    vctrl, f_mhz = vctrl[order], f_mhz[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("two points share one vctrl")
    if np.any(f_mhz <= 0):
        raise ValueError("a frequency is zero or negative")
    return vctrl, np.gradient(f_mhz, vctrl, edge_order=2) / f_mhz


def band_kvco(table):
    """Band number -> (Kvco/f at the middle of the band's vctrl span, largest |Kvco/f / mid - 1|)."""
    result = {}
    for band, (vctrl, f_mhz) in _bands(table).items():
        vctrl, gain = kvco_over_f(vctrl, f_mhz)
        middle = float(np.interp((vctrl[0] + vctrl[-1]) / 2, vctrl, gain))
        if middle <= 0:
            raise ValueError(f"band {band}: Kvco/f at mid window is {middle:.3g} per volt, the band does not tune upwards")
        result[band] = (middle, float(np.max(np.abs(gain / middle - 1))))
    return result


def kvco_spread(table):
    """Largest spread of Kvco/f over the window of any band, in percent, and that band."""
    gains = band_kvco(table)
    band = max(gains, key=lambda number: gains[number][1])
    return 100 * gains[band][1], band


def target_band(table, target_mhz=TARGET_MHZ):
    """Band whose frequency at mid window is nearest the target."""
    bands = _bands(table)

    def error(band):
        vctrl, f_mhz = bands[band]
        order = np.argsort(vctrl)
        return abs(np.interp((vctrl.min() + vctrl.max()) / 2, vctrl[order], f_mhz[order]) - target_mhz)

    return min(bands, key=error)


def map_difference(table, reference):
    """Largest |f / f_reference - 1| in percent over the points of two maps, and its (band, vctrl)."""
    points = {(band, round(vctrl, 4)): f_mhz for band, rows in table.items() for vctrl, f_mhz in rows}
    others = {(band, round(vctrl, 4)): f_mhz for band, rows in reference.items() for vctrl, f_mhz in rows}
    if not points or points.keys() != others.keys():
        raise ValueError("the two maps do not hold the same bands and points")
    if any(f_mhz <= 0 for f_mhz in others.values()):
        raise ValueError("a reference frequency is zero or negative")
    worst = max(points, key=lambda point: abs(points[point] / others[point] - 1))
    return 100 * abs(points[worst] / others[worst] - 1), worst
