"""Port order and static codes of the analog top, cells/pll.spice."""

CELLS = ("bias", "pfd", "booster_conv", "booster_fire", "cp", "lpf", "vco", "fbdiv", "outbuf")

PORTS = ("vdd vss ref en pump_en preset bypass quarter band0 band1 band2 band3 n0 n1 n2 n3 n4 "
         + " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(4)) + " "
         + " ".join(f"sel{k}_{bit}" for k in (1, 2, 3) for bit in range(2)) + " "
         + "trim0 trim1 trim2 trim3 trim4 chop clk_out dutyc vctrl fb")


def firing_codes(n):
    """Compare values and phase selects of the four firings: tap k is floor(k*N/4) - 1, tap 0 is N - 1."""
    if not 12 <= n <= 16:
        raise ValueError(f"N = {n} is outside 12 to 16")
    taps = [n - 1] + [(k * n) // 4 - 1 for k in (1, 2, 3)]
    selects = [(k * n) % 4 for k in (1, 2, 3)]
    return taps, selects


def codes(n, band, trim=16):
    """Level (0 or 1) of every static input of the analog top for N, the band and the duty trim."""
    if not 0 <= band <= 15 or not 0 <= trim <= 31:
        raise ValueError(f"band {band} or trim {trim} out of range")
    taps, selects = firing_codes(n)
    levels = {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    for k, tap in enumerate(taps):
        levels |= {f"tap{k}_{bit}": (tap >> bit) & 1 for bit in range(4)}
    for k, select in enumerate(selects, start=1):
        levels |= {f"sel{k}_{bit}": (select >> bit) & 1 for bit in range(2)}
    levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(5)}
    return levels | {"chop": 0, "bypass": 0, "quarter": 1, "en": 1}
