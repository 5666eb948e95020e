import numpy as np

from .measure import _increasing, _scalar, _series


def _window(vctrl, current, low, high):
    """The sweep and one current, checked, with the mask of the points inside the window."""
    vctrl = _series("vctrl", vctrl)
    current = _series("current", current)
    if vctrl.size != current.size:
        raise ValueError(f"vctrl has {vctrl.size} points but the current has {current.size}")
    _increasing("vctrl", vctrl)
    low, high = _scalar("low", low), _scalar("high", high)
    if not low < high:
        raise ValueError(f"window {low} to {high} V is empty")
    if vctrl[0] > low + 1e-9 or vctrl[-1] < high - 1e-9:
        raise ValueError(f"sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V does not cover the window {low:.3f} to {high:.3f} V")
    if np.any(current <= 0):
        raise ValueError("pump current must be positive over the sweep")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    return vctrl, current, inside


def window_deviation_pct(vctrl, current, low, high):
    """Largest departure of the current over the window from its value at mid window, in percent."""
    vctrl, current, inside = _window(vctrl, current, low, high)
    middle = np.interp((low + high) / 2, vctrl, current)
    return float(np.max(np.abs(current[inside] / middle - 1)) * 100)


def mismatch_pct(vctrl, up, dn, low, high):
    """Largest difference of the up and dn currents over the window, in percent of their mean."""
    vctrl, up, inside = _window(vctrl, up, low, high)
    _, dn, _ = _window(vctrl, dn, low, high)
    return float(np.max(np.abs(up[inside] - dn[inside]) / (up[inside] + dn[inside]) * 200))


def gain_steps_pct(currents):
    """Step from each gain code to the next, in percent of the lower code's current."""
    currents = _series("currents", currents)
    if currents.size < 2:
        raise ValueError("need the currents of at least two gain codes")
    if np.any(currents <= 0):
        raise ValueError("gain-code currents must be positive")
    steps = np.diff(currents) / currents[:-1] * 100
    if np.any(steps <= 0):
        raise ValueError(f"current does not rise with the gain code: steps {np.round(steps, 2)} %")
    return steps


def product_error_pct(currents, resistances, design):
    """Largest deviation of current times resistance from its design value, in percent, with its sign."""
    currents = _series("currents", currents)
    resistances = _series("resistances", resistances)
    design = _scalar("design", design)
    if currents.size != resistances.size:
        raise ValueError(f"{currents.size} currents but {resistances.size} resistances")
    if design <= 0 or np.any(currents <= 0) or np.any(resistances <= 0):
        raise ValueError("currents, resistances and the design value must be positive")
    errors = (currents * resistances / design - 1) * 100
    return float(errors[np.argmax(np.abs(errors))])
