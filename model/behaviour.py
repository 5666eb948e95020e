import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from model import fit as blocks
from oshspur import measure
from oshspur.top import DESIGN_GAIN_CODE, GAIN_BITS, gain_levels

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"ring": ROOT / "model/ring.va", "lpf": ROOT / "model/lpf.va"}
BUILD = ROOT / "build/model"
REF_PERIOD = blocks.REF_PERIOD
FIRE_PULSE = 0.3e-9  # width of the behavioural pump pulse that carries one firing's charge
EDGE_LAND = 2e-12  # ring.va's t_land: a time point falls within this span after every rising edge
EDGE_DELAY = EDGE_LAND / 2 + 1e-12  # ring edge to the detector's digital edge, the landing and the bridge's delay
MAX_STEP = 2e-9
PUMP_LEAD = 17e-9  # pump_en before the fb edge of a phase step, as in the loop bench's decks
STEP_PUMP = 2e-9  # pump_en rises here in a phase-step run
REFERENCE_FILE = "reference.txt"


def osdi(name):
    """Path of a compiled Verilog-A model, compiled again when its source is newer."""
    source, target = SOURCES[name], BUILD / f"{name}.osdi"
    if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
        BUILD.mkdir(parents=True, exist_ok=True)
        # Corners may run side by side, so each compiles to its own file and renames it into place.
        scratch = BUILD / f"{name}.{os.getpid()}.osdi"
        done = subprocess.run(["openvaf", "--target_cpu", "generic", str(source), "-o", str(scratch)], capture_output=True,
                              text=True)
        if done.returncode or not scratch.exists():
            raise RuntimeError(f"openvaf failed on {source}: {done.stdout}{done.stderr}")
        os.replace(scratch, target)
    return target


def osdi_control():
    """Lines for a deck's .control block that load the models before the circuit is read."""
    return [f"pre_osdi {osdi('ring')}", f"pre_osdi {osdi('lpf')}"]


# RING

def ring_model_card(fit, n, name="ring_fit", edge_steps=True):
    """A .model card of oshspur_ring for the fitted map at divide ratio n.

    edge_steps lands a time point just after every rising edge of fb and fire, which the
    adc_bridge needs and a transistor detector does not.
    """
    values = {f"f{b}": fit["f_mid_hz"][b] / 1e6 for b in range(blocks.BANDS)}
    values |= {f"k{order}{power}": fit[f"k{order}"][power] for order in (1, 2) for power in range(3)}
    values |= {"vmid": fit["vmid"], "ulow": fit["u_low"], "uhigh": fit["u_high"], "n": n,
               "fb_width": fit["fb_width_s"] / REF_PERIOD, "fire_offset": fit["fire_offset_s"] / REF_PERIOD,
               "fire_width": fit["fire_width_s"] / REF_PERIOD, "vdd": fit["vdd"], "edge_steps": int(edge_steps),
               "t_land": EDGE_LAND, "t_stride": MAX_STEP}
    text = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} oshspur_ring {text}"


def ring_initial(instance, fit, n, band, vctrl, t_fb):
    """.ic line that places the first fb edge of a ring instance at t_fb for a held vctrl."""
    f = float(blocks.frequency(fit, band, vctrl))
    phase = -t_fb * f / n
    return f".ic v({instance}p)={phase - math.floor(phase):.9f}"


def ring_subcircuit(fit, n, band, name="ring_model"):
    """Behavioural ring, divider and firing taps with ports vdd vss vctrl ibvco fb fire."""
    vdd = fit["vdd"]
    lines = [f".subckt {name} vdd vss vctrl ibvco fb fire"]
    lines.append("* BAND CODE, STATIC")
    for bit in range(4):
        lines.append(f"vb{bit} b{bit} vss {vdd if (band >> bit) & 1 else 0}")
    lines += [
        "* RING, DIVIDER AND FIRINGS",
        f"nring vctrl b0 b1 b2 b3 vdd p fb_int fire_int {name}_ring",
        "rfb fb_int fb 200",
        "rfire fire_int fire 200",
        "* BAND REFERENCE DIODE, THE RING'S OWN LOAD ON IBVCO",
        "xmnb ibvco ibvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f".ends {name}",
        ring_model_card(fit, n, f"{name}_ring", edge_steps=False),
    ]
    return "\n".join(lines) + "\n"


# BEHAVIOURAL LOOP

def _table(values, code):
    """Nested conditional that picks values[code] in a B-source."""
    text = f"{values[-1]:.6g}"
    for index in range(len(values) - 2, -1, -1):
        text = f"({code}<{index + 0.5}?{values[index]:.6g}:{text})"
    return text


def _pwl(variable, times, values):
    """B-source pwl of a variable in ns, held flat beyond the first and last points."""
    times, values = list(times), list(values)
    if len(times) != len(values) or len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("a start-up table needs rising times and one value for each")
    points = [(-1e6, values[0])] + list(zip(times, values)) + [(1e6, values[-1])]
    return f"pwl({variable}, " + ", ".join(f"{t:.6g}, {v:.5g}" for t, v in points) + ")"


def start_tables(fit):
    """Start-up scales of the up and dn pulses and the current between pulses, as B-source expressions of v(pump_on) in ns."""
    needed = ("start_s", "start_up", "start_dn", "start_quiet_a")
    if any(key not in fit for key in needed):
        raise ValueError("the fit lacks the pump start-up tables; fit the blocks again")
    up_at = [(t + blocks.START_UP + blocks.START_WIDTH / 2) * 1e9 for t in fit["start_s"]]
    dn_at = [(t + blocks.START_DN + blocks.START_WIDTH / 2) * 1e9 for t in fit["start_s"]]
    quiet_at = [(t + (blocks.START_QUIET + blocks.START_SLOT) / 2) * 1e9 for t in fit["start_s"]]
    return (_pwl("v(pump_on)", up_at, fit["start_up"]), _pwl("v(pump_on)", dn_at, fit["start_dn"]),
            _pwl("v(pump_on)", quiet_at, fit["start_quiet_a"]))


def pulse_charge(fit, side, width):
    """B-source expression of the width that carries a pulse's charge at the pump's DC current, in ns.

    width is an expression in ns. The pump swallows most of a 0.1 ns pulse and gives 1.1 to 2
    times the width's increment near the 0.14 ns replays of lock, so a straight line misses both.
    Beyond the widest point the table goes on along its last slope.
    """
    inputs, charges = fit.get(f"pulse_in_{side}_s"), fit.get(f"pulse_charge_{side}_s")
    if not inputs or not charges or len(inputs) != len(charges) or len(inputs) < 2:
        raise ValueError(f"the fit lacks the pump's {side} charge table; fit the blocks again")
    if any(b <= a for a, b in zip(inputs, inputs[1:])) or inputs[0] <= 0:
        raise ValueError(f"the pump's {side} charge table needs rising positive widths")
    points = [(-1.0, 0.0), (0.0, 0.0)] + [(w * 1e9, max(c, 0.0) * 1e9) for w, c in zip(inputs, charges)]
    return f"pwl({width}, " + ", ".join(f"{w:.6g}, {c:.6g}" for w, c in points) + ")"


def chain_charge(fit, error):
    """B-source expression of one firing's share of the chain's net charge per cycle, in A ns, at the design code.

    error is an expression in ns. The current between pulses, which the model adds on its own,
    is taken out of the chain's charge. Beyond the widest errors the table goes on along its
    last slope.
    """
    errors, charges = fit.get("chain_error_s"), fit.get("chain_charge_c")
    if not errors or not charges or len(errors) != len(charges) or len(errors) < 3:
        raise ValueError("the fit lacks the chain's charge table; fit the blocks again")
    if any(b <= a for a, b in zip(errors, errors[1:])):
        raise ValueError("the chain's charge table needs rising errors")
    quiet = fit["start_quiet_a"][-1] * REF_PERIOD
    points = [(e * 1e9, (q - quiet) / 4 * 1e9) for e, q in zip(errors, charges)]
    return f"pwl({error}, " + ", ".join(f"{e:.6g}, {q:.6g}" for e, q in points) + ")"


def preset_source(fit, vdd):
    """B-source expression of the fitted source resistance of the preset level that preset_sel picks."""
    needed = ("preset_r_mid", "preset_r_bottom", "preset_r_top", "preset_r_switch")
    if any(key not in fit for key in needed):
        raise ValueError("the fit lacks the filter preset's resistances; fit the blocks again")
    if any(not fit[key] > 0 for key in needed):
        raise ValueError("a fitted preset resistance is not positive")
    return (f"(v(preset_sel0)>{vdd / 2}?{fit['preset_r_bottom']:.6g}:"
            f"(v(preset_sel1)>{vdd / 2}?{fit['preset_r_top']:.6g}:{fit['preset_r_mid']:.6g}))")


def band_filters():
    """RC from each band bit bandB to the ring's input band_rcB.

    The truncation error of these nodes shortens the step across a band change. Without them
    the ring ran the whole step after the logic's event at its old frequency, which moved fb by
    up to 40 ps a band change at 2 ns steps.
    """
    return [line for bit in range(4) for line in (f"rband{bit} band{bit} band_rc{bit} 1k", f"cband{bit} band_rc{bit} 0 10f")]


def reference_file(folder, first_edge, t_stop):
    """Write the reference's edges for d_source: rising at first_edge and every period after it, to t_stop.

    The edges reach the detector and the logic at exactly those times. A pulse source in front
    of an adc_bridge cost about 17 time points an edge, from a tenth of a picosecond and
    doubling, and ngspice dropped the breakpoint at the end of its rise often enough that one
    reference edge in nine reached the detector 50 ps late.
    """
    if not first_edge < t_stop:
        raise ValueError(f"no reference edge before {t_stop:.4e} s")
    lines = ["0 0s"]
    rise = first_edge
    while rise < t_stop:
        lines += [f"{rise:.12e} 1s", f"{rise + REF_PERIOD / 2:.12e} 0s"]
        rise += REF_PERIOD
    path = Path(folder) / REFERENCE_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def core(fit, n):
    """Reference, ring, filter, detector, booster and pump of the model, driven by analog control nets."""
    vdd = fit["vdd"]
    start_up, start_dn, start_quiet = start_tables(fit)

    def replay(side, hold):
        return f"({fit[f'conv_gain_{side}']:.6g}*v({hold})+{fit[f'conv_offset_{side}_s'] * 1e9:.6g})"

    start_end = fit["start_s"][-1] * 1e9 + 10
    reset = max(fit["reset_delay_s"] - 2e-12, 1e-12)
    # The detector's measured gain is carried by the pump currents.
    scale = fit["detector_gain"]
    code = "+".join(f"(v(gain{bit})>0.5?{1 << bit}:0)" for bit in range(GAIN_BITS))
    up_full = _table([scale * i for i in fit["i_up_full"]], "v(code)")
    dn_full = _table([scale * i for i in fit["i_dn_full"]], "v(code)")
    up_quarter = _table([scale * i for i in fit["i_up_quarter"]], "v(code)")
    dn_quarter = _table([scale * i for i in fit["i_dn_quarter"]], "v(code)")
    design = scale * (fit["i_up_quarter"][DESIGN_GAIN_CODE] + fit["i_dn_quarter"][DESIGN_GAIN_CODE])
    pulse = FIRE_PULSE / 1e-9
    up_room = f"(1/(1+exp((v(vctrl)-{vdd - 0.15:.4f})/0.025)))"
    dn_room = "(1/(1+exp((0.15-v(vctrl))/0.025)))"
    lines = [
        "* DIGITAL MODELS",
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)",
        ".model detector_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        f".model reset_gate d_and(rise_delay={reset:.4e} fall_delay=1e-12)",
        ".model fast_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model fast_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model fast_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model delay_5p d_buffer(rise_delay=5e-12 fall_delay=5e-12)",
        ".model delay_55p d_buffer(rise_delay=55e-12 fall_delay=55e-12)",
        ".model delay_105p d_buffer(rise_delay=105e-12 fall_delay=105e-12)",
        f".model fire_delay d_inverter(rise_delay={FIRE_PULSE:.4e} fall_delay={FIRE_PULSE:.4e})",
        ".model high d_pullup(load=1e-12)",
        ".model switch sw(vt=0.5 vh=0 ron=1 roff=1e12)",
        "",
        "* REFERENCE, ITS EDGES IN A FILE THAT THE RUN WRITES",
        "aref [ref_d] reference_clock",
        f'.model reference_clock d_source(input_file = "{REFERENCE_FILE}" )',
        "",
        "* RING, DIVIDER AND FIRINGS",
        f"bfiring fire_en 0 v=(v(pump_en)>{vdd / 2} && v(bypass)<{vdd / 2})?{vdd}:0",
        "nring vctrl band_rc0 band_rc1 band_rc2 band_rc3 fire_en p fb_int fire_int ring_fit",
        *band_filters(),
        "afb [fb_int fire_int pump_en bypass quarter] [fb_d fire_d en_d byp_d qtr_d] to_digital",
        "",
        "* DETECTOR",
        "aone one high",
        "aupflop one ref_d null clear up_d up_n detector_flop",
        "adnflop one fb_d null clear dn_d dn_n detector_flop",
        "aboth [up_d dn_d] both reset_gate",
        "aenoff en_d en_n fast_not",
        "aclear [both en_n] clear fast_or",
        "aanalog [up_d dn_d] [up_a dn_a] to_unit",
        "",
        "* BOOSTER CONVERTERS",
        "* Each converter integrates its pulse at 1 V/ns, hands it to a hold node once the",
        "* detector pulse ends, and is cleared. Every firing then carries the held charge.",
        "bsu 0 su i=1e-3*v(up_a)", "csu su 0 1p",
        "bsd 0 sd i=1e-3*v(dn_a)", "csd sd 0 1p",
        "adet [up_d dn_d] det fast_or",
        "adet1 det det1 delay_5p", "adet2 det det2 delay_55p", "adet3 det det3 delay_105p",
        "adet1n det1 det1_n fast_not", "adet2n det2 det2_n fast_not",
        "ashare [det1_n det2] share fast_and",
        "aclr [det2_n det3] clr fast_and",
        "asequence [share clr] [share_a clr_a] to_unit",
        "ssu su 0 clr_a 0 switch", "ssd sd 0 clr_a 0 switch",
        "esu su_buffer 0 su 0 1", "esd sd_buffer 0 sd 0 1",
        "shu su_buffer hu share_a 0 switch", "shd sd_buffer hd share_a 0 switch",
        "chu hu 0 0.1p", "chd hd 0 0.1p",
        "afiren fire_d fire_late_n fire_delay",
        "afire [fire_d fire_late_n] firing fast_and",
        "afiring [firing] [firing_a] to_unit",
        "",
        "* PUMP",
        "* The sources fall away within 0.15 V of either rail.",
        f"bcode code 0 v={code}",
        f"bupsource up_source 0 v=v(qtr_a)*{up_quarter}+(1-v(qtr_a))*{up_full}",
        f"bdnsource dn_source 0 v=v(qtr_a)*{dn_quarter}+(1-v(qtr_a))*{dn_full}",
        "* Each firing carries the charge that the pump delivers for the converter's replayed width.",
        f"bupcharge up_charge 0 v={pulse_charge(fit, 'up', replay('up', 'hu'))}",
        f"bdncharge dn_charge 0 v={pulse_charge(fit, 'dn', replay('dn', 'hd'))}",
        f"bupwidth up_rate 0 v=v(byp_a)*v(up_a)+(1-v(byp_a))*v(firing_a)/{pulse:.4g}*v(up_charge)",
        f"bdnwidth dn_rate 0 v=v(byp_a)*v(dn_a)+(1-v(byp_a))*v(firing_a)/{pulse:.4g}*v(dn_charge)",
        "* Both sides together deliver the chain run's net charge at the held error once both",
        "* have started, because near lock the sides' own tables miss how the narrower pulse",
        "* shrinks and both replays sit on the pump's turn-on.",
        f"bchain chain_rate 0 v=(1-v(byp_a))*v(firing_a)/{pulse:.4g}*((v(up_source)+v(dn_source))/{design:.6g}"
        f"*{chain_charge(fit, 'v(hd)-v(hu)')}-(v(up_source)*v(up_charge)-v(dn_source)*v(dn_charge)))",
        f"bpump 0 vctrl i=v(en_a)*(v(up_source)*v(up_rate)*v(up_start)*{up_room}"
        f"-v(dn_source)*v(dn_rate)*v(dn_start)*{dn_room}+v(quiet_start)"
        f"+v(chain_rate)*min(v(up_start),v(dn_start))*{up_room}*{dn_room})",
        "amodes [en_d byp_d qtr_d] [en_a byp_a qtr_a] to_unit",
        "",
        "* PUMP START-UP",
        "* The pump's bias takes a few hundred ns to come up after pump_en, and its dn side",
        "* conducts long before its up side. The scales of both sides and the current between",
        "* pulses replay the pump's own start-up run against the time since pump_en.",
        f"bpumpon 0 pump_on i=1e-3*v(en_a)*(v(pump_on)<{start_end:.1f}?1:0)-1e-2*(1-v(en_a))*v(pump_on)",
        "cpumpon pump_on 0 1p",
        f"bupstart up_start 0 v={start_up}",
        f"bdnstart dn_start 0 v={start_dn}",
        f"bquietstart quiet_start 0 v={start_quiet}",
        "",
        "* FILTER",
        "* Each preset level is reached through its own fitted source resistance, the bias ladder",
        "* and the select switch, which both plates' preset switches share.",
        f"blevel level 0 v=(v(preset_sel0)>{vdd / 2}?{fit['vlo']:.5f}:(v(preset_sel1)>{vdd / 2}?{fit['vhi']:.5f}:{fit['vpre']:.5f}))",
        f"bladder level preset_level i=(v(level)-v(preset_level))/{preset_source(fit, vdd)}",
        "nlpf vctrl 0 preset_level preset lpf_fit",
        f".model lpf_fit oshspur_lpf r1={fit['r1']:.6g} c1={fit['c1']:.6g} c2={fit['c2']:.6g} vdd={vdd}"
        f" r_switch={fit['preset_r_switch']:.6g}",
        ring_model_card(fit, n, "ring_fit"),
    ]
    return lines


def vcd_changes(path):
    """Signal names and every change (time in s, name, level) of a VCD file written by eprvcd, in time order."""
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale:
        raise ValueError(f"{path}: no timescale")
    unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]] * int(scale[1])
    names = dict(re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)", text))
    changes, time = [], 0.0
    for token in text.split("$enddefinitions $end", 1)[-1].split():
        if token.startswith("#"):
            time = int(token[1:]) * unit
        elif token[0] in "01xzXZ" and token[1:] in names:
            changes.append((time, names[token[1:]], token[0]))
    return set(names.values()), changes


def read_vcd(path):
    """Rising-edge times (s) of every signal in a VCD file written by eprvcd."""
    names, changes = vcd_changes(path)
    edges = {name: [] for name in names}
    levels = {name: None for name in names}
    for time, name, level in changes:
        if level == "1" and levels[name] != "1":
            edges[name].append(time)
        levels[name] = level
    return {name: np.array(times) for name, times in edges.items()}


def step_deck(fit, n, band, vctrl0, step_s, t_stop, gain_code=DESIGN_GAIN_CODE, pump_lead=PUMP_LEAD):
    """Behavioural loop held at vctrl0 and released with the reference step_s after an fb edge.

    pump_en rises pump_lead before that fb edge, and the run lasts t_stop after it. The first
    reference edge of the run's reference file comes step_s after that fb edge.
    """
    vdd = fit["vdd"]
    t_pump = STEP_PUMP
    t_fb = t_pump + pump_lead
    lines = [f"oshspur model: phase step of {step_s * 1e12:.0f} ps, N = {n}, band {band}", ""]
    lines += core(fit, n)
    lines += ["", "* STATIC CONTROLS"]
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels |= gain_levels(gain_code)
    levels |= {"preset_sel0": 0, "preset_sel1": 0, "bypass": 0, "quarter": 1}
    for name, level in levels.items():
        lines.append(f"v{name} {name} 0 {vdd if level else 0}")
    lines += [f"vpump pump_en 0 pwl(0 0 {t_pump:.5e} 0 {t_pump + 100e-12:.5e} {vdd})",
              f"vpre_level vpre_hold 0 {vctrl0:.6f}",
              "* The preset holds both plates at vctrl0 for the operating point and lets go at once.",
              f"vpreset preset 0 pwl(0 {vdd} 1p 0)",
              ring_initial("", fit, n, band, vctrl0, t_fb - EDGE_DELAY),
              f".ic v(vctrl)={vctrl0:.6f}",
              "", ".control"] + osdi_control() + [
              f"tran 10p {t_fb + t_stop:.6e} 0 {MAX_STEP:.3e}",
              "eprvcd ref_d fb_d > edges.vcd",
              "rusage all", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    # The filter level is the held vctrl0 here, not the bias cell's mid level.
    return text.replace(f":{fit['vpre']:.5f}))", ":v(vpre_hold)))")


def run_model(folder, name, text):
    """Run a model deck and return its log and the CPU seconds that ngspice reports."""
    log = blocks.run_deck(folder, name, text)
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not cpu:
        raise RuntimeError(f"{name}: ngspice printed no analysis time")
    return log, float(cpu[-1])


def step_response(fit, n, band, vctrl0, step_s, t_stop, folder, gain_code=DESIGN_GAIN_CODE, pump_lead=PUMP_LEAD):
    """Reference edge times and phase errors (fb - ref, s) of the model after a phase step."""
    text = step_deck(fit, n, band, vctrl0, step_s, t_stop, gain_code=gain_code, pump_lead=pump_lead)
    Path(folder).mkdir(parents=True, exist_ok=True)
    t_fb = STEP_PUMP + pump_lead
    reference_file(folder, t_fb + step_s, t_fb + t_stop)
    run_model(folder, f"step_n{n}", text)
    edges = read_vcd(Path(folder) / "edges.vcd")
    ref, fb = edges.get("ref_d"), edges.get("fb_d")
    if ref is None or fb is None or ref.size < 3 or fb.size < 3:
        raise RuntimeError("the step run recorded too few reference or fb edges")
    return ref, measure.phase_errors(ref, fb)


# LOCK FROM RESET WITH THE LOGIC

RTL = ROOT / "rtl"
CTRL_DEFAULT = {"enable": 1, "bypass": 0, "band_override": 0, "band": 8, "gain_override": 0, "gain": DESIGN_GAIN_CODE,
                "trim_override": 0, "trim": 16}
WRAPPER = ROOT / "model/pll_ctrl_model.sv"
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
RESET_RELEASE = 20e-9
WRITE_EDGE = 205e-9  # the register clock edge that takes the write of CTRL
SETTLED_RUN = 3e-6  # run on after lock asserts, to see that it holds and the phase error settles
REGISTER_START = WRITE_EDGE - 160e-9  # first rising edge of reg_clk
REGISTER_PERIOD = 20e-9
REGISTER_CYCLES = 20  # the write, the reset synchroniser and the CTRL handshake, with room to spare


def logic_library():
    """pll_ctrl built by Verilator for d_cosim, built again when a source is newer."""
    sources = sorted(RTL.glob("*.sv")) + [WRAPPER]
    if not (RTL / "pll_ctrl.sv").exists():
        raise RuntimeError("rtl/pll_ctrl.sv is missing")
    target = BUILD / "pll_ctrl.so"
    headers = [BUILD / f"pll_ctrl_{kind}.h" for kind in ("inputs", "outputs")]
    newest = max(path.stat().st_mtime for path in sources)
    if all(path.exists() and path.stat().st_mtime >= newest for path in [target] + headers):
        return target

    # Each process builds in its own folder and renames the results into place.
    work = BUILD / f"pll_ctrl_verilator_{os.getpid()}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    ordered = [RTL / "pll_pkg.sv"] + [path for path in sources if path.name != "pll_pkg.sv"]
    # ngspice reads options up to "--", so the Verilator options after it reach the script.
    done = subprocess.run(["ngspice", "--", str(VLNGGEN), "--top-module", "pll_ctrl_model", "-Wno-fatal"]
                          + [str(path) for path in ordered], cwd=work, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    (work / "build.log").write_text(done.stdout + done.stderr)
    built = sorted(work.glob("*.so"), key=lambda path: path.stat().st_mtime)
    found = {kind: sorted(work.glob(f"*/{kind}.h")) for kind in ("inputs", "outputs")}
    if done.returncode or not built or not all(found.values()):
        raise RuntimeError(f"vlnggen failed on rtl/; see {work / 'build.log'}")
    for kind, header in zip(("inputs", "outputs"), headers):
        shutil.copy(found[kind][0], work / header.name)
        os.replace(work / header.name, header)
    os.replace(built[-1], target)
    shutil.rmtree(work, ignore_errors=True)
    return target


def wrapper_ports(folder=BUILD):
    """Input and output bit names in the order of the d_cosim shim, vectors most significant bit first."""
    ports = {}
    for kind in ("inputs", "outputs"):
        header = Path(folder) / f"pll_ctrl_{kind}.h"
        if not header.exists():
            raise RuntimeError(f"{header} is missing; build the logic first")
        names = []
        for size, name, high, low in re.findall(r"VL_DATA\((\d*),(\w+),(\d+),(\d+)\)", header.read_text()):
            high, low = int(high), int(low)
            names += [f"{name}{bit}" for bit in range(high, low - 1, -1)] if high > low else [name]
        ports[kind] = names
    return ports["inputs"], ports["outputs"]


def ctrl_word(n):
    """CTRL register value after reset with N replaced."""
    fields = CTRL_DEFAULT
    return (fields["enable"] | n << 1 | fields["bypass"] << 6 | fields["band_override"] << 7 | fields["band"] << 8
            | fields["gain_override"] << 12 | fields["gain"] << 13 | fields["trim_override"] << 17 | fields["trim"] << 18)


def register_clock(vdd):
    """The register bus clock, which stops after REGISTER_CYCLES.

    The reference domain takes CTRL through a toggle handshake, and nothing that the model
    drives depends on the register domain once the transfer is done.
    """
    points = ["0 0"]
    for cycle in range(REGISTER_CYCLES):
        rise = REGISTER_START + cycle * REGISTER_PERIOD
        points += [f"{rise:.6e} 0", f"{rise + 1e-12:.6e} {vdd}", f"{rise + REGISTER_PERIOD / 2:.6e} {vdd}",
                   f"{rise + REGISTER_PERIOD / 2 + 1e-12:.6e} 0"]
    return f"vregclk reg_clk 0 pwl({' '.join(points)})"


def lock_deck(fit, n, t_stop):
    """The model from reset with pll_ctrl co-simulated: N written over the register bus, run to lock."""
    vdd = fit["vdd"]
    word = ctrl_word(n)
    lines = [f"oshspur model: lock from reset with the logic, N = {n}", ""]
    lines += core(fit, n)
    lines += ["", "* REGISTER BUS",
              f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-12:.4e} {vdd})",
              register_clock(vdd),
              f"vwrite reg_write 0 pwl(0 0 {WRITE_EDGE - 10e-9:.6e} 0 {WRITE_EDGE - 9.99e-9:.6e} {vdd} "
              f"{WRITE_EDGE + 10e-9:.6e} {vdd} {WRITE_EDGE + 10.01e-9:.6e} 0)",
              "abus [rst_n reg_clk reg_write] [rst_d reg_clk_d write_d] to_digital",
              "azero zero low", ".model low d_pulldown(load=1e-12)", "",
              "* LOGIC"]
    drive = {"ref_clk": "ref_d", "fb": "fb_d", "dutyc": "zero", "rst_n": "rst_d", "reg_clk": "reg_clk_d",
             "reg_write": "write_d"}
    drive |= {f"reg_address{bit}": "zero" for bit in range(2)}
    for byte, field in enumerate(("data_low", "data_mid", "data_high")):
        drive |= {f"{field}{bit}": "one" if (word >> (8 * byte + bit)) & 1 else "zero" for bit in range(8)}
    library = logic_library()
    inputs, outputs = wrapper_ports()
    controls = ["pump_en", "preset", "preset_sel0", "preset_sel1", "bypass", "quarter"]
    controls += [f"gain{bit}" for bit in range(GAIN_BITS)] + [f"band{bit}" for bit in range(4)]
    missing = [name for name in controls + ["lock", "cal_fail", "lor"] if name not in outputs]
    if missing or set(inputs) - set(drive):
        raise ValueError(f"the logic wrapper lacks {missing} or has undriven inputs {sorted(set(inputs) - set(drive))}")
    lines.append("alogic [" + " ".join(drive[name] for name in inputs) + "] ["
                 + " ".join(f"logic_{name}" for name in outputs) + "] pll_ctrl")
    lines.append(f'.model pll_ctrl d_cosim simulation="{library}"')
    lines += [f".model to_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50e-12 t_fall=50e-12)",
              "acontrols [" + " ".join(f"logic_{name}" for name in controls) + "] [" + " ".join(controls) + "] to_rail",
              f".model lock_hold d_buffer(rise_delay={SETTLED_RUN:.3e} fall_delay=1e-12)",
              "alockheld logic_lock lock_held lock_hold",
              "aflags [lock_held] [lock_held_a] to_unit",
              f".ic v(p)=0 v(vctrl)={fit['vpre']:.5f}",
              "", ".control"] + osdi_control() + [
              "stop when v(lock_held_a) > 0.5",
              f"tran 10p {t_stop:.6e} 0 {MAX_STEP:.3e}",
              "eprvcd ref_d fb_d logic_lock logic_cal_fail logic_lor logic_pump_en logic_bypass logic_preset logic_band0 logic_band1 logic_band2 logic_band3 logic_gain0 logic_gain1 logic_gain2 logic_gain3 > edges.vcd",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_run(fit, n, folder, t_stop=40e-6):
    """Rising edges of the recorded digital nets, the CPU seconds and the log of one co-simulated run."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    reference_file(folder, REF_PERIOD, t_stop)
    log, cpu = run_model(folder, f"lock_n{n}", lock_deck(fit, n, t_stop))
    edges = read_vcd(Path(folder) / "edges.vcd")
    return edges, cpu, log
