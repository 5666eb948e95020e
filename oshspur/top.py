"""Port order and static codes of the analog top, cells/pll.spice."""

CELLS = ("bias", "pfd", "booster_conv", "booster_seq", "booster_fire", "cp", "lpf", "vco", "fbdiv", "outbuf")

PORTS = ("vdd vss ref en pump_en preset preset_sel0 preset_sel1 bypass quarter gain0 gain1 gain2 gain3 "
         + "band0 band1 band2 band3 n0 n1 n2 n3 n4 "
         + " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(4)) + " "
         + " ".join(f"sel{k}_{bit}" for k in range(4) for bit in range(2)) + " "
         + "trim0 trim1 trim2 trim3 trim4 chop clk_out dutyc vctrl fb")

# Nets between booster_seq and booster_conv, in the port order of both cells
BOOSTER_LINKS = ("up_s", "up_sb", "dn_s", "dn_sb", "csreset", "chreset", "share", "f1", "f2", "kref", "kup", "kdn")
BOOSTER_WIRES = (("CWCHR", "chreset", "4f", "30 um of met1 to three converters"),
                 ("CWSHR", "share", "4f", "30 um of met1 to three converters"),
                 ("CWCSR", "csreset", "4f", "30 um of met1 to three converters"),
                 ("CWF1", "f1", "4f", "30 um of met1 to the ramp and three comparators"),
                 ("CWF2", "f2", "4f", "30 um of met1 to three comparators and two gates"))


def booster(vss="vss", vbp="vbp", vbn="vbn"):
    """Lines that place booster_conv and booster_seq on up, dn, fire, bypass, up4 and dn4, with the wire loads between them."""
    links = " ".join(BOOSTER_LINKS)
    lines = [f"xconv vdd {vss} {vbp} {vbn} {links} booster_conv",
             f"xseq vdd {vss} up dn fire bypass up4 dn4 {links} booster_seq"]
    return lines + [f"{name} {net} {vss} {value} $ {words}" for name, net, value, words in BOOSTER_WIRES]


# Pump gain codes, and the one whose current is the design value (cells/cp.spice)
GAIN_BITS = 4
GAIN_CODES = 1 << GAIN_BITS
DESIGN_GAIN_CODE = 12


def gain_levels(code=DESIGN_GAIN_CODE):
    """Level (0 or 1) of each pump gain pin for a code."""
    if not 0 <= code < GAIN_CODES:
        raise ValueError(f"gain {code} out of range")
    return {f"gain{bit}": (code >> bit) & 1 for bit in range(GAIN_BITS)}

# Offset of every firing in quarter VCO periods, per N. The first firing must wait for the
# converters' share after a late reference, and the last must trip before the next hold reset.
FIRING_OFFSETS = {12: 3, 13: 4, 14: 4, 15: 5, 16: 5}


def firing_codes(n):
    """Compare values and phase selects of the four firings.

    Firing k lands (k*N + s)/4 + 1 VCO periods after the feedback edge: tap k = floor((k*N + s)/4),
    select k = (k*N + s) mod 4, and the compare value is (tap k - 1) mod N.
    """
    if n not in FIRING_OFFSETS:
        raise ValueError(f"N = {n} is outside 12 to 16")
    offset = FIRING_OFFSETS[n]
    taps = [((k * n + offset) // 4 - 1) % n for k in range(4)]
    selects = [(k * n + offset) % 4 for k in range(4)]
    return taps, selects


def firing_params(variable="nn"):
    """ngspice .param lines tpK and slK that give firing_codes for the N held in the parameter named."""
    lines = []
    for name, pick in (("tp", 0), ("sl", 1)):
        for k in range(4):
            choices = " : ".join(f"{variable}=={n} ? {firing_codes(n)[pick][k]}" for n in FIRING_OFFSETS)
            lines.append(f".param {name}{k}={{{choices} : -1}}")
    return "\n".join(lines) + "\n"


def codes(n, band, trim=16, gain=DESIGN_GAIN_CODE, preset_sel=0):
    """Level (0 or 1) of every static input of the analog top for N, the band, the duty trim, the pump gain and the preset select."""
    if not 0 <= band <= 15 or not 0 <= trim <= 31 or not 0 <= gain < GAIN_CODES or not 0 <= preset_sel <= 2:
        raise ValueError(f"band {band}, trim {trim}, gain {gain} or preset select {preset_sel} out of range")
    taps, selects = firing_codes(n)
    levels = {f"n{bit}": (n >> bit) & 1 for bit in range(5)}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    for k, tap in enumerate(taps):
        levels |= {f"tap{k}_{bit}": (tap >> bit) & 1 for bit in range(4)}
    for k, select in enumerate(selects):
        levels |= {f"sel{k}_{bit}": (select >> bit) & 1 for bit in range(2)}
    levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(5)}
    levels |= gain_levels(gain)
    levels |= {f"preset_sel{bit}": (preset_sel >> bit) & 1 for bit in range(2)}
    return levels | {"chop": 0, "bypass": 0, "quarter": 1, "en": 1}


def joined_lines(text):
    """Netlist lines with each continuation joined to the line it continues."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


if __name__ == "__main__":
    print("* Firing codes by N, written by python3 -m oshspur.top from FIRING_OFFSETS")
    print(firing_params(), end="")

