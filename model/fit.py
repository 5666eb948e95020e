import json
from pathlib import Path

import numpy as np

from oshspur import measure, sim
from oshspur.top import DESIGN_GAIN_CODE, GAIN_BITS, GAIN_CODES, booster, codes

BANDS = 16
SLOPE_BANDS = (0, 7, 15)
WINDOW_MARGIN = 0.35
REF_PERIOD = 20e-9
CORNER_N = {"tt": 14, "ss": 15, "ff": 13}  # the transistor loop's own N at each corner


def run_deck(folder, name, text):
    """Run one deck in folder with ngspice and return its log; any ngspice error raises."""
    return sim.run(sim.write_spiceinit(folder), name, text)


def _head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', ""]


BIAS_STAND_INS = {
    "ibn0": "xln0 ibn0 ibn0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ibn1": "xln1 ibn1 ibn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ibp0": "xlp0 ibp0 ibp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
}


def _bias_lines(driven=()):
    """Bias cell with a diode standing in for every block that the deck leaves out.

    An output named in driven feeds the block under test alone, as in the top. A diode beside
    the pump's own mirror took about 15 % of ibn0 and read the pump that much low.
    """
    lines = ["* BIAS", "ven en_src 0 {vdd}", "ren en_src en 200", "xbias vdd 0 en ibn0 ibn1 ibp0 ibvco vpre vlo vhi bias"]
    lines += [line for output, line in BIAS_STAND_INS.items() if output not in driven]
    lines += [f"cw{output} {output} 0 15f" for output in BIAS_STAND_INS]
    return lines + ["cwvpre vpre 0 15f", "cwvlo vlo 0 15f", "cwvhi vhi 0 15f", ""]


# RING

def ring_deck(header, netlist, vdd):
    """Bias and ring: every band at mid window, then the slope bands at both window edges."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    lines = _head("oshspur model fit: band map", header, netlist)
    lines += ["vsup vdd 0 {vdd}", ""] + _bias_lines()
    lines += ["* CONTROL VOLTAGE THROUGH THE FILTER", f"vctrl vctrl_src 0 {vdd / 2}", "rfilter vctrl_src vctrl 26k",
              "cfilter vctrl 0 1.25p", ""]
    lines += ["* BAND CODE"]
    for bit in range(4):
        lines += [f"vb{bit} band{bit}_src 0 0", f"rb{bit} band{bit}_src band{bit} 1k"]
    lines += ["", "* RING", "xvco vdd 0 vctrl band0 band1 band2 band3 ibvco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck4 vco"]
    for phase, load in (("ph0", 20), ("ph2", 12), ("ph4", 12), ("ph6", 12), ("ph1", 12), ("ph3", 12), ("ph5", 12),
                        ("ph7", 12), ("ck0", 20), ("ck4", 20)):
        lines.append(f"cl{phase} {phase} 0 {load}f")

    points = [(band, vdd / 2) for band in range(BANDS)]
    points += [(band, level) for band in SLOPE_BANDS for level in (low, high)]
    lines += ["", ".control", "op",
              "let level_pre = v(vpre)", "let level_lo = v(vlo)", "let level_hi = v(vhi)",
              "echo \"vpre = $&level_pre\" > bias_levels.txt",
              "echo \"vlo = $&level_lo\" >> bias_levels.txt",
              "echo \"vhi = $&level_hi\" >> bias_levels.txt",
              "setplot const",
              "destroy all",
              "save v(ph0)",
              f"let half = {vdd / 2}",
              "let guess = 250e6",
              "compose fmid values " + " ".join(["0"] * BANDS),
              "echo \"band vctrl f_hz\" > band_map.txt"]
    for index, (band, level) in enumerate(points):
        lines += [f"* POINT {index}"]
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vdd if (band >> bit) & 1 else 0}")
        lines.append(f"alter vctrl dc = {level:.4f}")
        # Slope points take their run length from the band's own mid-window frequency. At ss,
        # 1.71 V and -40 C the window's bottom runs at 0.81 of it and its seventh rise came after
        # a run sized for 0.85, so they allow for half.
        span = 0.85
        if index >= BANDS:
            lines.append(f"let guess = const.fmid[{band}]")
            span = 0.5
        lines += [
            "let tstep = 1/(40*guess)",
            f"let tstop = 1e-9 + 8.5/({span}*guess)",
            "tran $&tstep $&tstop 0 $&tstep",
            "meas tran period trig v(ph0) val=$&half rise=4 targ v(ph0) val=$&half rise=7",
            "set run_plot = \"$curplot\"",
            "setplot const",
            "let measured = 3/{$run_plot}.period",
            "destroy $run_plot",
            f"echo \"{band} {level:.4f} $&measured\" >> band_map.txt",
        ]
        if index < BANDS:
            lines += [f"let fmid[{band}] = measured", "let guess = measured"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_band_map(table, vdd):
    """Mid-window frequency of every band and Kvco/f as a quadratic in vctrl, linear in band."""
    band, vctrl, f_hz = (np.asarray(table[key], float) for key in ("band", "vctrl", "f_hz"))
    if np.any(f_hz <= 0) or np.any(~np.isfinite(f_hz)):
        raise ValueError("a ring run did not oscillate or was not measured")
    mid = vdd / 2
    f_mid = np.zeros(BANDS)
    for b in range(BANDS):
        at_mid = (band == b) & np.isclose(vctrl, mid, atol=1e-3)
        if at_mid.sum() != 1:
            raise ValueError(f"band {b} has {at_mid.sum()} mid-window points")
        f_mid[b] = f_hz[at_mid][0]
    if np.any(np.diff(f_mid) <= 0):
        raise ValueError(f"the band map does not rise with the band code: {np.round(f_mid / 1e6, 1)}")

    # Per band f = f_mid (1 + k1 u + k2 u^2), u = vctrl - mid
    k1, k2, slope_bands = [], [], []
    for b in sorted(set(band[~np.isclose(vctrl, mid, atol=1e-3)].astype(int))):
        rows = band == b
        u = vctrl[rows] - mid
        ratio = f_hz[rows] / f_mid[b] - 1
        if len(u) != 3:
            raise ValueError(f"band {b} has {len(u)} tuning points, expected 3")
        second, first, _ = np.polyfit(u, ratio, 2)
        k1.append(first)
        k2.append(second)
        slope_bands.append(b)
    if not slope_bands:
        raise ValueError("no band carries tuning points")
    degree = min(2, len(slope_bands) - 1)
    k1_fit = np.polyfit(slope_bands, k1, degree)[::-1].tolist() + [0.0] * (2 - degree)
    k2_fit = np.polyfit(slope_bands, k2, degree)[::-1].tolist() + [0.0] * (2 - degree)
    return {
        "f_mid_hz": f_mid.tolist(),
        "k1": [float(value) for value in k1_fit],
        "k2": [float(value) for value in k2_fit],
        "k1_bands": dict(zip(map(str, slope_bands), map(float, k1))),
        "vmid": mid,
        "u_low": WINDOW_MARGIN - mid,
        "u_high": mid - WINDOW_MARGIN,
    }


def _slopes(fit, band):
    k1 = fit["k1"][0] + band * (fit["k1"][1] + band * fit["k1"][2])
    k2 = fit["k2"][0] + band * (fit["k2"][1] + band * fit["k2"][2])
    return k1, k2


def frequency(fit, band, vctrl):
    """Ring frequency (Hz) of the fitted map, carried on along the end slope outside the window."""
    u = np.asarray(vctrl, float) - fit["vmid"]
    uc = np.clip(u, fit["u_low"], fit["u_high"])
    k1, k2 = _slopes(fit, band)
    return fit["f_mid_hz"][band] * (1 + k1 * uc + k2 * uc**2 + (u - uc) * (k1 + 2 * k2 * uc))


def kvco(fit, band, vctrl):
    """Slope df/dvctrl (Hz/V) of the fitted map."""
    u = np.clip(np.asarray(vctrl, float) - fit["vmid"], fit["u_low"], fit["u_high"])
    k1, k2 = _slopes(fit, band)
    return fit["f_mid_hz"][band] * (k1 + 2 * k2 * u)


# PUMP

def pump_deck(header, netlist, vdd):
    """Bias and pump at mid window: up and dn alone, full and quarter, every gain code."""
    lines = _head("oshspur model fit: pump currents", header, netlist)
    lines += ["vsup vdd 0 {vdd}", ""] + _bias_lines(driven=("ibn0",))
    lines += ["* STATIC INPUTS"]
    for name in ("up", "dn", "quarter") + tuple(f"gain{bit}" for bit in range(GAIN_BITS)):
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} 500"]
    lines += ["vpen pen_src 0 {vdd}", "rpen pen_src pump_en 500", "",
              "* OUTPUT HELD AT MID WINDOW", f"vout vctrl 0 {vdd / 2}", "",
              "xcp vdd 0 up dn pump_en quarter gain0 gain1 gain2 gain3 vctrl ibn0 cp", "",
              ".control", "echo \"quarter code side current\" > pump.txt"]
    for quarter in (0, 1):
        for code in range(GAIN_CODES):
            for side in ("up", "dn", "off"):
                lines.append(f"alter vquarter dc = {vdd * quarter}")
                for bit in range(GAIN_BITS):
                    lines.append(f"alter vgain{bit} dc = {vdd if (code >> bit) & 1 else 0}")
                lines.append(f"alter vup dc = {vdd if side == 'up' else 0}")
                lines.append(f"alter vdn dc = {vdd if side == 'dn' else 0}")
                lines += ["op", "let current = i(vout)",
                          f"echo \"{quarter} {code} {('up', 'dn', 'off').index(side)} $&current\" >> pump.txt",
                          "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_pump(table):
    """Up and dn currents (A, both positive) per mode and gain code, leakage removed."""
    quarter, code, side, current = (np.asarray(table[key]) for key in ("quarter", "code", "side", "current"))
    result = {}
    for mode, flag in (("full", 0), ("quarter", 1)):
        up, dn = [], []
        for c in range(GAIN_CODES):
            pick = (quarter == flag) & (code == c)
            values = {int(s): current[pick & (side == s)] for s in (0, 1, 2)}
            if any(len(v) != 1 for v in values.values()):
                raise ValueError(f"pump table lacks a point for {mode} mode, code {c}")
            up.append(float(values[0][0] - values[2][0]))
            dn.append(float(values[2][0] - values[1][0]))
        if min(up) <= 0 or min(dn) <= 0:
            raise ValueError(f"pump current of the wrong sign in {mode} mode: up {up}, dn {dn}")
        result[f"i_up_{mode}"] = up
        result[f"i_dn_{mode}"] = dn
    return result


# PUMP PULSES
# The width and start-up runs share one slot pattern: an up pulse, a dn pulse, then a quiet
# window that gives the current flowing without a pulse.

START_ENABLE = 5e-9  # pump_en rises here in the start-up run
START_SLOT = 5e-9  # one firing apart, as in quarter mode
START_SLOTS = 100
START_WIDTH = 0.6e-9
START_UP, START_DN, START_QUIET = (0.5e-9, 2.5e-9, 4.2e-9)  # pulse starts and the quiet window, within a slot
START_CODE = DESIGN_GAIN_CODE

# Replays in lock sit at 0.1 to 0.2 ns, on the pump's turn-on, so the widths are 20 ps apart there
PULSE_WIDTHS = (0.08e-9, 0.1e-9, 0.12e-9, 0.14e-9, 0.16e-9, 0.18e-9, 0.2e-9, 0.25e-9, 0.3e-9, 0.45e-9, 0.7e-9, 1.0e-9)
PULSE_SLOT = 5e-9
PULSE_START = 10e-9


def _pulse_sources(slots):
    """up and dn pulse sources through 200 ohm, one of each in every (slot start, width), 50 ps edges."""
    points = {"up": ["0 0"], "dn": ["0 0"]}
    for slot_start, width in slots:
        for side, offset in (("up", START_UP), ("dn", START_DN)):
            start = slot_start + offset
            points[side] += [f"{start - 25e-12:.5e} 0", f"{start + 25e-12:.5e} {{vdd}}",
                             f"{start + width - 25e-12:.5e} {{vdd}}", f"{start + width + 25e-12:.5e} 0"]
    lines = ["* PULSES THROUGH 200 OHM, AS FROM THE CONVERTERS"]
    for side in ("up", "dn"):
        lines += [f"v{side} {side}_src 0 pwl(" + " ".join(points[side]) + ")", f"r{side} {side}_src {side} 200",
                  f"cw{side} {side} 0 10f"]
    return lines


def _gain_sources(code):
    return [line for bit in range(GAIN_BITS)
            for line in (f"vgain{bit} gain{bit}_src 0 {'{vdd}' if (code >> bit) & 1 else 0}", f"rgain{bit} gain{bit}_src gain{bit} 500")]


def pump_width_deck(header, netlist, vdd):
    """Bias and running pump in quarter mode at the design code: one up and one dn pulse of each width, the set twice."""
    lines = _head("oshspur model fit: pump charge against pulse width", header, netlist)
    lines += ["vsup vdd 0 {vdd}", ""] + _bias_lines(driven=("ibn0",))
    lines += _pulse_sources([(PULSE_START + slot * PULSE_SLOT, width) for slot, width in enumerate(PULSE_WIDTHS * 2)])
    lines += ["", "* STATIC INPUTS", "vpen pen_src 0 {vdd}", "rpen pen_src pump_en 500",
              "vquarter quarter_src 0 {vdd}", "rquarter quarter_src quarter 500"] + _gain_sources(START_CODE)
    t_stop = PULSE_START + 2 * len(PULSE_WIDTHS) * PULSE_SLOT
    lines += ["", "* OUTPUT HELD AT MID WINDOW", f"vout vctrl 0 {vdd / 2}", "",
              "xcp vdd 0 up dn pump_en quarter gain0 gain1 gain2 gain3 vctrl ibn0 cp", "",
              f".tran 10p {t_stop:.4e} 0 20p",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata pump_width.txt i(vout) v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_pump_widths(waves, vdd, i_up, i_dn):
    """Width at the pump's input against the width that carries the same charge at the pump's DC current.

    Pulses of the second set are used. The current between pulses is taken out as in the start-up run.
    """
    t, current = np.asarray(waves["time"], float), np.asarray(waves["i(vout)"], float)
    if t.size < 2 or t[-1] < PULSE_START + 2 * len(PULSE_WIDTHS) * PULSE_SLOT * 0.999:
        raise ValueError("the pump width run ended early")
    if i_up <= 0 or i_dn <= 0:
        raise ValueError("pump currents must be positive")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])

    def between(start, stop):
        return float(np.interp(stop, t, charge) - np.interp(start, t, charge))

    pulses = {side: _pulses(t, waves[f"v({side})"], vdd) for side in ("up", "dn")}
    window = START_DN - START_UP
    table = {"up": [], "dn": []}
    for slot in range(len(PULSE_WIDTHS), 2 * len(PULSE_WIDTHS)):
        base = PULSE_START + slot * PULSE_SLOT
        quiet = between(base + START_QUIET, base + PULSE_SLOT) / (PULSE_SLOT - START_QUIET)
        for side, offset, sign, dc in (("up", START_UP, 1, i_up), ("dn", START_DN, -1, i_dn)):
            seen = [width for start, width in pulses[side] if base + offset - 0.1e-9 < start < base + offset + 0.1e-9]
            if len(seen) != 1:
                raise ValueError(f"{side} pulse of slot {slot} not found at the pump's input")
            carried = sign * (between(base + offset - 0.3e-9, base + offset - 0.3e-9 + window) - quiet * window)
            table[side].append((seen[0], max(carried, 0.0) / dc))
    result = {}
    for side, rows in table.items():
        rows = np.array(rows)
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise ValueError(f"{side} pulse widths at the pump's input do not rise")
        if rows[-1, 1] < 0.5 * rows[-1, 0]:
            raise ValueError(f"the widest {side} pulse carries {rows[-1, 1] / rows[-1, 0] * 100:.0f} % of its DC charge")
        result[f"pulse_in_{side}_s"] = rows[:, 0].tolist()
        result[f"pulse_charge_{side}_s"] = rows[:, 1].tolist()
    return result


# PUMP START-UP

def pump_start_deck(header, netlist, vdd, level):
    """Bias and pump in quarter mode, pump_en rising at START_ENABLE, one up and one dn pulse in every slot.

    The output is held at level, the filter's preset level from which the logic enables the pump.
    """
    lines = _head("oshspur model fit: pump start-up", header, netlist)
    lines += ["vsup vdd 0 {vdd}", ""] + _bias_lines(driven=("ibn0",))
    lines += _pulse_sources([(START_ENABLE + slot * START_SLOT, START_WIDTH) for slot in range(START_SLOTS + 1)])
    lines += ["", "* STATIC INPUTS",
              f"vpen pen_src 0 pwl(0 0 {START_ENABLE - 50e-12:.4e} 0 {START_ENABLE + 50e-12:.4e} {{vdd}})",
              "rpen pen_src pump_en 500", "vquarter quarter_src 0 {vdd}", "rquarter quarter_src quarter 500"] + _gain_sources(START_CODE)
    t_stop = START_ENABLE + START_SLOTS * START_SLOT
    lines += ["", "* OUTPUT HELD AT THE PRESET LEVEL", f"vout vctrl 0 {level:.5f}", "",
              "xcp vdd 0 up dn pump_en quarter gain0 gain1 gain2 gain3 vctrl ibn0 cp", "",
              f".tran 10p {t_stop:.4e} 0 50p",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata pump_start.txt i(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_pump_start(waves):
    """Up and dn charge of every slot over its settled value, and the current between pulses, against time after pump_en.

    The quiet window gives the current that flows without a pulse, which is taken out of the
    pulse windows before their charges are scaled.
    """
    t, current = np.asarray(waves["time"], float), np.asarray(waves["i(vout)"], float)
    if t.size < 2 or t[-1] < START_ENABLE + START_SLOTS * START_SLOT * 0.999:
        raise ValueError("the pump start-up run ended early")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])

    def between(start, stop):
        return float(np.interp(stop, t, charge) - np.interp(start, t, charge))

    pulse_window = START_DN - START_UP
    rows = []
    for slot in range(START_SLOTS):
        base = START_ENABLE + slot * START_SLOT
        quiet = between(base + START_QUIET, base + START_SLOT) / (START_SLOT - START_QUIET)
        up = between(base + START_UP - 0.3e-9, base + START_DN - 0.3e-9) - quiet * pulse_window
        dn = quiet * pulse_window - between(base + START_DN - 0.3e-9, base + START_QUIET)
        rows.append((slot * START_SLOT, up, dn, quiet))
    rows = np.array(rows)

    # Settled when the means of the last two 75 ns of the run agree within 3 %. At ss the dn
    # charge of single slots moves between two levels 5 % apart every 100 ns or so, which
    # these means average out.
    part = START_SLOTS * 15 // 100
    last, before = np.mean(rows[-part:, 1:3], axis=0), np.mean(rows[-2 * part:-part, 1:3], axis=0)
    if np.any(last <= 0):
        raise ValueError("a settled pump pulse carries charge of the wrong sign")
    if np.any(np.abs(last - before) > 0.03 * last):
        raise ValueError(f"the pump has not settled {START_SLOTS * START_SLOT * 1e9:.0f} ns after pump_en")
    final = (last + before) / 2
    return {"start_s": rows[:, 0].tolist(), "start_up": (rows[:, 1] / final[0]).tolist(),
            "start_dn": (rows[:, 2] / final[1]).tolist(), "start_quiet_a": rows[:, 3].tolist(),
            "start_pulse_up_a": float(final[0] / START_WIDTH), "start_pulse_dn_a": float(final[1] / START_WIDTH)}


# FILTER

def filter_deck(header, netlist, vdd):
    # The sweep starts at 10 kHz. The off preset switches leak about 1.6 nS at ss and 125 C,
    # which at 1 kHz was 2.6 % of a 7.5 pF C1's admittance and failed the fit.
    lines = _head("oshspur model fit: filter impedance", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "vpre vpre 0 {vdd/2}", "vlo vlo 0 0.35", "vhi vhi 0 {vdd-0.35}",
              "vpreset preset 0 0", "vsel0 preset_sel0 0 0", "vsel1 preset_sel1 0 0",
              "xlpf vdd 0 vctrl vpre vlo vhi preset preset_sel0 preset_sel1 lpf",
              "iprobe 0 vctrl dc 0 ac 1", "rdc vctrl vbias 1e12", f"vbias vbias 0 {vdd / 2}", "",
              ".control", "ac dec 10 1e4 1e9", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))", "wrdata filter.txt zr zi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_filter(frequency_hz, impedance):
    """R1, C1 and C2 of a series R1-C1 branch in parallel with C2, from its impedance."""
    f = np.asarray(frequency_hz, float)
    z = np.asarray(impedance, complex)
    if f.size < 6 or z.size != f.size or not np.all(np.isfinite(z)):
        raise ValueError("filter impedance needs at least six finite points")
    omega = 2 * np.pi * f
    admittance = 1 / z
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r1 = 1 / admittance[-1].real
    params = np.array([r1, total - c2, c2])

    # Gauss-Newton on the log of the parameters against the admittance
    def model(p):
        r, c1, c2 = p
        s = 1j * omega
        return s * c2 + s * c1 / (1 + s * r * c1)

    scale = np.abs(admittance)
    for _ in range(30):
        residual = (model(params) - admittance) / scale
        jacobian = []
        for k in range(3):
            step = params.copy()
            step[k] *= 1 + 1e-6
            jacobian.append(((model(step) - admittance) / scale - residual) / (params[k] * 1e-6))
        jacobian = np.array(jacobian).T
        stacked = np.concatenate([jacobian.real, jacobian.imag]) * params
        delta, *_ = np.linalg.lstsq(stacked, -np.concatenate([residual.real, residual.imag]), rcond=None)
        params = params * np.exp(np.clip(delta, -0.5, 0.5))
        if np.max(np.abs(delta)) < 1e-9:
            break
    if np.max(np.abs((model(params) - admittance) / scale)) > 0.02:
        raise ValueError("the filter does not fit a series R1-C1 branch beside C2 within 2 %")
    return {"r1": float(params[0]), "c1": float(params[1]), "c2": float(params[2])}


# FILTER PRESET

PRESET_BENCH = Path(__file__).resolve().parent.parent / "benches/preset.sp"
PRESET_STEPS = ((2e-6, "vpre", "vlo"), (4e-6, "vlo", "vhi"), (6e-6, "vhi", "vpre"))  # as benches/preset.sp moves the level
PRESET_NAMES = {"vpre": "mid", "vlo": "bottom", "vhi": "top"}
PRESET_SPAN = 1.28e-6  # the 64 reference cycles that the logic gives a preset level
PRESET_FIT_LIMIT = 0.10  # largest error of the fitted settling, as a share of the step


def preset_deck(header, netlist):
    """The circuit of benches/preset.sp with the run's models and cells, recording vctrl, C1's plate and the levels."""
    text = PRESET_BENCH.read_text()
    if "\n.control" not in text:
        raise ValueError(f"{PRESET_BENCH} has no .control block")
    body = [line for line in text.split("\n.control")[0].split("\n")[1:] if not line.lower().startswith(".include")]
    lines = _head("oshspur model fit: filter preset", header, netlist) + body
    lines += ["", ".control", "tran 1n 8u 0 2n", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata preset.txt v(vctrl) v(vpre) v(vlo) v(vhi)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_response(time, vctrl, plate, level, r_level, r_switch, r1, c1, c2):
    """vctrl after the preset is switched to level at time 0, from vctrl and C1's plate voltage.

    The level's source and its select switch form r_level, which both plates share, and each
    plate has its own preset switch r_switch, as in lpf.
    """
    g_level, g_switch, g1 = 1 / r_level, 1 / r_switch, 1 / r1
    share = g_switch / (g_level + 2 * g_switch)  # the level node holds no charge
    drive = g_level / (g_level + 2 * g_switch)
    system = np.array([[(g_switch * (share - 1) - g1) / c2, (g_switch * share + g1) / c2],
                       [(g_switch * share + g1) / c1, (g_switch * (share - 1) - g1) / c1]])
    source = np.array([g_switch * drive * level / c2, g_switch * drive * level / c1])
    final = -np.linalg.solve(system, source)
    rates, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, np.array([vctrl, plate]) - final)
    time = np.asarray(time, float)
    return (vectors[0] @ (weights[:, None] * np.exp(rates[:, None] * time[None, :]))).real + final[0]


def _golden(cost, low, high, steps=40):
    """Minimum of a one-dimensional cost over [low, high] on a log scale."""
    ratio = (np.sqrt(5) - 1) / 2
    a, b = np.log(low), np.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(np.exp(c)), cost(np.exp(d))
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(np.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(np.exp(d))
    return float(np.exp((a + b) / 2))


def fit_preset(waves, r1, c1, c2):
    """Level and switch resistances of the filter preset from the steps of benches/preset.sp.

    Each level gets its own source resistance (ladder and select switch), and the two plates'
    preset switches share one value. C1's plate is not recorded, so it is taken to start where
    vctrl stood, which holds once the level has settled for 2 us.
    """
    t = np.asarray(waves["time"], float)
    vctrl = np.asarray(waves["v(vctrl)"], float)
    if t.size < 100 or t[-1] < PRESET_STEPS[-1][0] + PRESET_SPAN:
        raise ValueError("the preset run ended early")
    segments = []
    for start, before, after in PRESET_STEPS:
        held = float(np.interp(start - 1e-9, t, vctrl))
        level = float(np.interp(start + 1.99e-6, t, waves[f"v({after})"]))
        if abs(held - float(np.interp(start - 1e-9, t, waves[f"v({before})"]))) > 0.01:
            raise ValueError(f"vctrl is not at {before} before the step at {start * 1e6:.0f} us")
        if abs(float(np.interp(start + 1.99e-6, t, vctrl)) - level) > 0.01:
            raise ValueError(f"vctrl does not reach {after} within 2 us of the step at {start * 1e6:.0f} us")
        if abs(level - held) < 0.1:
            raise ValueError(f"the step at {start * 1e6:.0f} us moves vctrl by under 100 mV")
        grid = np.arange(0, PRESET_SPAN, 2e-9)
        segments.append((after, grid, np.interp(start + grid, t, vctrl), held, level))

    def level_fit(segment, r_switch):
        _, grid, measured, held, level = segment

        def cost(r_level):
            return np.mean((preset_response(grid, held, held, level, r_level, r_switch, r1, c1, c2) - measured) ** 2)

        r_level = _golden(cost, 50.0, 200e3)
        return r_level, cost(r_level) / (level - held) ** 2

    def total(r_switch):
        return sum(level_fit(segment, r_switch)[1] for segment in segments)

    r_switch = _golden(total, 50.0, 50e3)
    result = {"preset_r_switch": r_switch}
    worst = 0.0
    for segment in segments:
        name, grid, measured, held, level = segment
        r_level, _ = level_fit(segment, r_switch)
        model = preset_response(grid, held, held, level, r_level, r_switch, r1, c1, c2)
        worst = max(worst, float(np.max(np.abs(model - measured))) / abs(level - held))
        result[f"preset_r_{PRESET_NAMES[name]}"] = r_level
    if worst > PRESET_FIT_LIMIT:
        raise ValueError(f"the preset settling misses its fit by {100 * worst:.1f} % of a step")
    result["preset_fit_error"] = worst
    return result


# DETECTOR, CONVERTERS AND PUMP

PHASE_ERRORS = (-0.6e-9, -0.3e-9, 0.3e-9, 0.6e-9)  # ref minus fb, the cycles that the converter line is fitted to
# The errors are swept in one direction with 20 ps steps about zero. A cycle carries about 4 %
# of the step from the error before it, which then shifts the small errors alike and leaves the
# slope at zero as it is.
CHAIN_ERRORS = (-1e-9, -0.6e-9, -0.3e-9, -150e-12, -80e-12, -40e-12, -20e-12, 0.0, 20e-12, 40e-12, 80e-12, 150e-12,
                0.3e-9, 0.6e-9, 1e-9)
# At ff the narrower side's replay jumps by 20 to 70 ps between neighbouring small errors, so
# the slope at zero is a line through five errors, not the chord over the nearest two.
SLOPE_SPAN = 40e-12
CHAIN_LEAD = 1e-9  # each cycle's charge is counted from this long before its first firing
FIRE_DELAY = 1.4e-9  # first firing after fb where the fit gives no firing offset


def chain_sequence(errors=CHAIN_ERRORS, repeat=1):
    """Phase error of every cycle of the chain run: the first error once to start the converters, then each error repeat times."""
    return (errors[0],) + tuple(error for error in errors for _ in range(repeat))


def converter_deck(header, netlist, vdd, n, fire_offset=FIRE_DELAY, errors=None):
    """Detector, converters and pump into a held vctrl, with the fire pulses of N at 50 MHz, one phase error a cycle."""
    errors = chain_sequence() if errors is None else errors
    t_vco = REF_PERIOD / n
    lines = _head("oshspur model fit: detector, converters and pump", header, netlist)
    lines += ["vsup vdd 0 {vdd}", ""] + _bias_lines(driven=("ibn0", "ibn1", "ibp0"))
    first = 5e-9
    fb_points, ref_points, fire_points = ["0 0"], ["0 0"], ["0 0"]
    for cycle, error in enumerate(errors):
        t_fb = first + cycle * REF_PERIOD
        t_ref = t_fb + error
        fb_points += [f"{t_fb - 50e-12:.5e} 0", f"{t_fb + 50e-12:.5e} {{vdd}}",
                      f"{t_fb + t_vco - 50e-12:.5e} {{vdd}}", f"{t_fb + t_vco + 50e-12:.5e} 0"]
        ref_points += [f"{t_ref - 50e-12:.5e} 0", f"{t_ref + 50e-12:.5e} {{vdd}}",
                       f"{t_ref + REF_PERIOD / 2 - 50e-12:.5e} {{vdd}}", f"{t_ref + REF_PERIOD / 2 + 50e-12:.5e} 0"]
        for k in range(4):
            t_fire = t_fb + fire_offset + k * REF_PERIOD / 4
            fire_points += [f"{t_fire - 25e-12:.5e} 0", f"{t_fire + 25e-12:.5e} {{vdd}}",
                            f"{t_fire + 2 * t_vco - 25e-12:.5e} {{vdd}}", f"{t_fire + 2 * t_vco + 25e-12:.5e} 0"]
    t_stop = first + len(errors) * REF_PERIOD + fire_offset
    lines += ["* CLOCKS THROUGH 200 OHM",
              "vref ref_src 0 pwl(" + " ".join(ref_points) + ")", "rref ref_src ref 200",
              "vfb fb_src 0 pwl(" + " ".join(fb_points) + ")", "rfb fb_src fb 200",
              "vfire fire_src 0 pwl(" + " ".join(fire_points) + ")", "rfire fire_src fire 200",
              "vpen pen_src 0 {vdd}", "rpen pen_src pump_en 500",
              "vbyp byp_src 0 0", "rbyp byp_src bypass 500", "",
              "xpfd vdd 0 ref fb pump_en up upb dn dnb pfd"]
    lines += booster("0", "ibp0", "ibn1")
    lines += ["cwup up 0 8f", "cwupb upb 0 8f", "cwdn dn 0 8f", "cwdnb dnb 0 8f",
              "cwfire fire 0 16f", "cwup4 up4 0 10f", "cwdn4 dn4 0 10f", "",
              "* PUMP INTO A HELD VCTRL, QUARTER MODE AT THE DESIGN CODE",
              "* With 20 fF in its place the replays of short pulses read 20 to 30 ps narrower than in the loop.",
              "vquarter quarter_src 0 {vdd}", "rquarter quarter_src quarter 500"] + _gain_sources(START_CODE) + [
              f"vout vctrl 0 {vdd / 2}",
              "xcp vdd 0 up4 dn4 pump_en quarter gain0 gain1 gain2 gain3 vctrl ibn0 cp", "",
              f".tran 5p {t_stop:.4e} 0 15p",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata converters.txt v(ref) v(fb) v(up) v(dn) v(fire) v(up4) v(dn4) i(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _cycle_edges(waves, vdd, errors):
    t = waves["time"]
    fb_edges = measure.crossings(t, waves["v(fb)"], vdd / 2, "rise")
    if fb_edges.size != len(errors):
        raise ValueError(f"converter run shows {fb_edges.size} fb edges, expected {len(errors)}")
    return fb_edges


def fit_chain(waves, vdd, fire_offset, errors=None):
    """Net charge into vctrl of every reference cycle against its phase error, and the slope at zero error.

    A cycle's charge is counted over one reference period from CHAIN_LEAD before its first
    firing, so it holds exactly the four replays of that cycle's sample. The slope is that of a
    least-squares line through the errors within SLOPE_SPAN of zero, given as a positive charge
    rate (A).
    """
    errors = chain_sequence() if errors is None else tuple(errors)
    if "i(vout)" not in waves:
        raise ValueError("the converter run did not record the pump's output current")
    t, current = np.asarray(waves["time"], float), np.asarray(waves["i(vout)"], float)
    fb_edges = _cycle_edges(waves, vdd, errors)
    if t[-1] < fb_edges[-1] + fire_offset - CHAIN_LEAD + REF_PERIOD * 0.999:
        raise ValueError("the converter run ended before the last cycle's firings")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    starts = fb_edges + fire_offset - CHAIN_LEAD
    per_cycle = np.interp(starts + REF_PERIOD, t, charge) - np.interp(starts, t, charge)

    # The first cycle only starts the converters
    table = {}
    for error, value in zip(errors[1:], per_cycle[1:]):
        table.setdefault(round(error * 1e15), []).append(value)
    points = sorted((key * 1e-15, float(np.mean(values))) for key, values in table.items())
    error_table, charge_table = np.array(points).T
    near = np.abs(error_table) <= SLOPE_SPAN * (1 + 1e-6)
    if np.sum(near & (error_table < 0)) < 2 or np.sum(near & (error_table > 0)) < 2:
        raise ValueError(f"the chain run needs two errors on each side of zero within {SLOPE_SPAN * 1e12:.0f} ps")
    slope = -np.polyfit(error_table[near], charge_table[near], 1)[0]
    if not slope > 0:
        raise ValueError(f"the chain's charge does not fall as the reference comes later (slope {slope * 1e6:.2f} uA)")
    ends = charge_table[[0, -1]]
    if not (ends[0] > 0 > ends[1]):
        raise ValueError(f"the chain's charge at the widest errors has the wrong sign: {ends * 1e15} fC")
    return {"chain_error_s": error_table.tolist(), "chain_charge_c": charge_table.tolist(), "chain_slope_a": float(slope)}


def _pulses(time, value, vdd):
    rise = measure.crossings(time, value, vdd / 2, "rise")
    fall = measure.crossings(time, value, vdd / 2, "fall")
    pairs = []
    for start in rise:
        after = fall[fall > start]
        if after.size:
            pairs.append((start, after[0] - start))
    return pairs


def fit_converters(waves, vdd, errors=None):
    """Detector reset delay and gain, converter gains and offsets, fire to pump delay, from the cycles at PHASE_ERRORS."""
    errors = chain_sequence() if errors is None else tuple(errors)
    t = waves["time"]
    fb_edges = _cycle_edges(waves, vdd, errors)
    up, dn = _pulses(t, waves["v(up)"], vdd), _pulses(t, waves["v(dn)"], vdd)
    outputs = {"up": _pulses(t, waves["v(up4)"], vdd), "dn": _pulses(t, waves["v(dn4)"], vdd)}
    fire = np.array([start for start, _ in _pulses(t, waves["v(fire)"], vdd)])

    # Firings 1 to 3 of each cycle replay that cycle's sample. A firing with no pulse
    # behind it (a width inside the converters' dead zone) is left out of the line.
    widths, points, delays = [], {"up": [], "dn": []}, []
    fitted = set()
    for t_fb, error in zip(fb_edges, errors):
        if error not in PHASE_ERRORS or error in fitted:
            continue
        fitted.add(error)
        cycle = {name: [p for p in pulses if t_fb - 2e-9 <= p[0] < t_fb + 2e-9] for name, pulses in (("up", up), ("dn", dn))}
        if len(cycle["up"]) != 1 or len(cycle["dn"]) != 1:
            raise ValueError(f"cycle at {t_fb * 1e9:.1f} ns holds {len(cycle['up'])} up and {len(cycle['dn'])} dn pulses")
        widths.append((error, cycle["up"][0][1], cycle["dn"][0][1]))
        firings = fire[(fire > t_fb) & (fire < t_fb + REF_PERIOD)]
        if firings.size != 4:
            raise ValueError(f"cycle at {t_fb * 1e9:.1f} ns holds {firings.size} firings")
        for name, pulses in outputs.items():
            for t_fire in firings[1:]:
                replay = [p for p in pulses if t_fire < p[0] < t_fire + 3e-9]
                if replay:
                    points[name].append((cycle[name][0][1], replay[0][1]))
                    delays.append(replay[0][0] - t_fire)

    if len(fitted) != len(PHASE_ERRORS):
        raise ValueError(f"the converter run lacks the errors {sorted(set(PHASE_ERRORS) - fitted)}")
    errors = np.array([w[0] for w in widths])
    up_w, dn_w = np.array([w[1] for w in widths]), np.array([w[2] for w in widths])

    # up - dn follows -(ref - fb) with unit gain; the narrower side is the reset delay
    detector_gain = -np.polyfit(errors, up_w - dn_w, 1)[0]
    reset_delay = float(np.mean(np.minimum(up_w, dn_w)))
    if not delays:
        raise ValueError("no converter output pulse in the whole run")
    result = {"detector_gain": float(detector_gain), "reset_delay_s": reset_delay,
              "fire_to_pump_s": float(np.median(delays))}
    for name, pairs in points.items():
        if len(pairs) < 2 or np.ptp([source for source, _ in pairs]) < 0.2e-9:
            raise ValueError(f"{name}4 pulses seen for too narrow a span of input widths to give a gain")
        source, width = np.array(pairs).T
        gain, offset = np.polyfit(source, width, 1)
        result[f"conv_gain_{name}"] = float(gain)
        result[f"conv_offset_{name}_s"] = float(offset)
    return result


# FIRING TIMES

def firing_deck(header, netlist, vdd, n, band=0):
    """Divider and firing timing from quadrature sources at N times 50 MHz."""
    t_vco = REF_PERIOD / n
    lines = _head("oshspur model fit: firing times", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "* STATIC CODES"]
    for name, level in codes(n, band).items():
        if name.startswith(("n", "tap", "sel")) and name != "n":
            lines += [f"v{name} {name}_src 0 {vdd if level else 0}", f"r{name} {name}_src {name} 1k"]
    lines += ["ven en_src 0 pwl(0 0 0.2n 0 0.25n {vdd})", "ren en_src en 500", "",
              "* QUADRATURE PHASES THROUGH 200 OHM"]
    for k, name in enumerate(("ph0", "ph2", "ph4", "ph6")):
        delay = 0.3e-9 + k * t_vco / 4
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} 50p 50p {t_vco / 2 - 50e-12:.4e} {t_vco:.4e})",
                  f"r{name} {name}_src {name} 200"]
    taps = " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(4))
    sels = " ".join(f"sel{k}_{bit}" for k in range(4) for bit in range(2))
    # The run ends once the first firing after the first fb edge has fallen; the spacing of the
    # others is the fire bench's own row.
    t_stop = 0.3e-9 + (n + 1) * t_vco + 4e-9 + 2.5 * t_vco
    lines += ["", "xdiv vdd 0 ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3 fbdiv",
              f"xfire vdd 0 ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3 {taps} {sels} fire booster_fire",
              "cwfb fb 0 20f", "cpfd fb 0 4f", "cwfire fire 0 16f", "cconv fire 0 8f",
              "cwcnt0 cnt0 0 8f", "cwcnt1 cnt1 0 8f", "cwcnt2 cnt2 0 8f", "cwcnt3 cnt3 0 8f", "",
              f".tran {t_vco / 30:.3e} {t_stop:.4e} 0 {t_vco / 30:.3e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata firing.txt v(fb) v(fire)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_firing(waves, vdd, n):
    """First firing's offset after the fb edge, fire and fb widths."""
    t = waves["time"]
    fb = _pulses(t, waves["v(fb)"], vdd)
    fire = _pulses(t, waves["v(fire)"], vdd)
    if not fb:
        raise ValueError("firing run shows no fb pulse")
    t_fb, fb_width = fb[0]
    firings = [(start, width) for start, width in fire if t_fb < start < t_fb + REF_PERIOD / 4]
    if len(firings) != 1:
        raise ValueError(f"{len(firings)} firings in the quarter cycle after fb, expected 1")
    start, width = firings[0]
    return {"fire_offset_s": float(start - t_fb), "fire_width_s": float(width), "fb_width_s": float(fb_width),
            "fire_n": n}


# ALL BLOCKS

def latency(fit):
    """Booster latency: mean delay of the four firings' charge after fb, over the bypass path's."""
    return fit["fire_offset_s"] + fit["fire_to_pump_s"] + 3 * REF_PERIOD / 8


def fit_blocks(corner, header, netlist, folder, vdd=None, n=None):
    """Measure every block at the corner and return the model's fitted parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if corner not in sim.CORNERS and (vdd is None or n is None):
        raise ValueError(f"a fit at {corner} needs its supply and N")
    vdd = sim.CORNERS[corner][1] if vdd is None else vdd
    n = CORNER_N[corner] if n is None else n
    fit = {"corner": corner, "vdd": vdd}

    run_deck(folder, "fit_ring", ring_deck(header, netlist, vdd))
    fit |= fit_band_map(measure.read_table(folder / "band_map.txt", ["band", "vctrl", "f_hz"]), vdd)
    levels = dict(line.split(" = ") for line in (folder / "bias_levels.txt").read_text().split("\n") if " = " in line)
    fit |= {name: float(levels[name]) for name in ("vpre", "vlo", "vhi")}

    run_deck(folder, "fit_pump", pump_deck(header, netlist, vdd))
    fit |= fit_pump(measure.read_table(folder / "pump.txt", ["quarter", "code", "side", "current"]))

    run_deck(folder, "fit_pump_width", pump_width_deck(header, netlist, vdd))
    fit |= fit_pump_widths(measure.read_wrdata(folder / "pump_width.txt"), vdd,
                           fit["i_up_quarter"][START_CODE], fit["i_dn_quarter"][START_CODE])

    run_deck(folder, "fit_pump_start", pump_start_deck(header, netlist, vdd, fit["vpre"]))
    fit |= fit_pump_start(measure.read_wrdata(folder / "pump_start.txt"))

    run_deck(folder, "fit_filter", filter_deck(header, netlist, vdd))
    ac = measure.read_wrdata(folder / "filter.txt")
    fit |= fit_filter(ac["frequency"], ac["zr"] + 1j * ac["zi"])

    run_deck(folder, "fit_preset", preset_deck(header, netlist))
    fit |= fit_preset(measure.read_wrdata(folder / "preset.txt"), fit["r1"], fit["c1"], fit["c2"])

    run_deck(folder, "fit_firing", firing_deck(header, netlist, vdd, n))
    fit |= fit_firing(measure.read_wrdata(folder / "firing.txt"), vdd, n)

    # The chain run places its firings where the firing run found them
    run_deck(folder, "fit_converters", converter_deck(header, netlist, vdd, n, fit["fire_offset_s"]))
    waves = measure.read_wrdata(folder / "converters.txt")
    fit |= fit_converters(waves, vdd)
    fit |= fit_chain(waves, vdd, fit["fire_offset_s"])

    fit["latency_s"] = latency(fit)
    decks = ("fit_ring", "fit_pump", "fit_pump_width", "fit_pump_start", "fit_filter", "fit_preset", "fit_firing",
             "fit_converters")
    fit["cpu_s"] = {name: round(sim.CPU_SECONDS[name], 1) for name in decks}
    (folder / "model_fit.json").write_text(json.dumps(fit, indent=1))
    return fit
