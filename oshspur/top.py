"""Port order and static codes of the analog top, cells/pll.spice."""

CELLS = ("bias", "pfd", "booster_conv", "booster_fire", "cp", "lpf", "vco", "fbdiv", "outbuf")

PORTS = ("vdd vss ref en pump_en preset preset_sel0 preset_sel1 bypass quarter gain0 gain1 gain2 "
         + "band0 band1 band2 band3 n0 n1 n2 n3 n4 "
         + " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(4)) + " "
         + " ".join(f"sel{k}_{bit}" for k in range(4) for bit in range(2)) + " "
         + "trim0 trim1 trim2 trim3 trim4 chop clk_out dutyc vctrl fb")


def firing_codes(n):
    """Compare values and phase selects of the four firings: tap k is floor(k*N/4) - 1, tap 0 is N - 1."""
    if not 12 <= n <= 16:
        raise ValueError(f"N = {n} is outside 12 to 16")
    taps = [n - 1] + [(k * n) // 4 - 1 for k in (1, 2, 3)]
    selects = [0] + [(k * n) % 4 for k in (1, 2, 3)]
    return taps, selects


def codes(n, band, trim=16, gain=4, preset_sel=0):
    """Level (0 or 1) of every static input of the analog top for N, the band, the duty trim, the pump gain and the preset select."""
    if not 0 <= band <= 15 or not 0 <= trim <= 31 or not 0 <= gain <= 7 or not 0 <= preset_sel <= 2:
        raise ValueError(f"band {band}, trim {trim}, gain {gain} or preset select {preset_sel} out of range")
    taps, selects = firing_codes(n)
    levels = {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    for k, tap in enumerate(taps):
        levels |= {f"tap{k}_{bit}": (tap >> bit) & 1 for bit in range(4)}
    for k, select in enumerate(selects):
        levels |= {f"sel{k}_{bit}": (select >> bit) & 1 for bit in range(2)}
    levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(5)}
    levels |= {f"gain{bit}": (gain >> bit) & 1 for bit in range(3)}
    levels |= {f"preset_sel{bit}": (preset_sel >> bit) & 1 for bit in range(2)}
    return levels | {"chop": 0, "bypass": 0, "quarter": 1, "en": 1}
