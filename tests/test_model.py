import math
from pathlib import Path

import numpy as np
import pytest

from model import behaviour, linear
from model import fit as blocks
from oshspur import loopgain
from tests import bench_modules

ROOT = Path(__file__).resolve().parent.parent


def bench_module():
    return bench_modules.load("model")


# BAND MAP

def band_table(vdd=1.8, k1=0.25, k2=0.05, slope_bands=(0, 7, 15)):
    """Rows of a ring whose band b runs at 400 + 40 b MHz at mid window."""
    rows = {"band": [], "vctrl": [], "f_hz": []}
    for band in range(16):
        rows["band"].append(band)
        rows["vctrl"].append(vdd / 2)
        rows["f_hz"].append((400 + 40 * band) * 1e6)
    for band in slope_bands:
        for level in (0.35, vdd - 0.35):
            u = level - vdd / 2
            rows["band"].append(band)
            rows["vctrl"].append(level)
            rows["f_hz"].append((400 + 40 * band) * 1e6 * (1 + k1 * u + k2 * u * u))
    return {key: np.array(value, float) for key, value in rows.items()}


def test_band_map_recovers_known_tuning():
    fit = blocks.fit_band_map(band_table(), 1.8)
    assert fit["f_mid_hz"][5] == pytest.approx(600e6)
    assert blocks.frequency(fit, 5, 1.2) == pytest.approx(600e6 * (1 + 0.25 * 0.3 + 0.05 * 0.09), rel=1e-9)
    assert blocks.kvco(fit, 10, 0.9) == pytest.approx(800e6 * 0.25, rel=1e-9)
    assert blocks.kvco(fit, 10, 1.2) == pytest.approx(800e6 * (0.25 + 2 * 0.05 * 0.3), rel=1e-9)


def test_band_map_carries_the_end_slope_outside_the_window():
    fit = blocks.fit_band_map(band_table(k2=0.0), 1.8)
    inside = blocks.frequency(fit, 3, 1.45)
    assert blocks.frequency(fit, 3, 1.55) == pytest.approx(inside + 0.1 * 520e6 * 0.25, rel=1e-9)


def test_band_map_rejects_a_dead_ring_and_a_falling_map():
    table = band_table()
    table["f_hz"][3] = 0
    with pytest.raises(ValueError, match="did not oscillate"):
        blocks.fit_band_map(table, 1.8)
    table = band_table()
    table["f_hz"][[4, 5]] = table["f_hz"][[5, 4]]
    with pytest.raises(ValueError, match="rise with the band"):
        blocks.fit_band_map(table, 1.8)


def test_band_map_rejects_a_missing_mid_point():
    table = {key: value[1:] for key, value in band_table().items()}
    with pytest.raises(ValueError, match="band 0 has 0 mid-window"):
        blocks.fit_band_map(table, 1.8)


# PUMP

def pump_table(up=24e-6, dn=23e-6, leak=1e-9):
    rows = {"quarter": [], "code": [], "side": [], "current": []}
    for quarter in (0, 1):
        for code in range(16):
            scale = (1 + 0.05 * (code - 12)) / (4 if quarter else 1)
            for side, current in ((0, up * scale + leak), (1, -dn * scale + leak), (2, leak)):
                rows["quarter"].append(quarter)
                rows["code"].append(code)
                rows["side"].append(side)
                rows["current"].append(current)
    return {key: np.array(value, float) for key, value in rows.items()}


def test_pump_currents_per_mode_and_code():
    result = blocks.fit_pump(pump_table())
    assert result["i_up_full"][12] == pytest.approx(24e-6)
    assert result["i_dn_full"][12] == pytest.approx(23e-6)
    assert result["i_up_quarter"][0] == pytest.approx(24e-6 * 0.4 / 4)
    assert result["i_dn_quarter"][15] == pytest.approx(23e-6 * 1.15 / 4)


def test_pump_rejects_a_swapped_side_and_a_missing_point():
    with pytest.raises(ValueError, match="wrong sign"):
        blocks.fit_pump(pump_table(up=-24e-6))
    table = {key: value[3:] for key, value in pump_table().items()}
    with pytest.raises(ValueError, match="lacks a point"):
        blocks.fit_pump(table)


# PUMP CHARGE AGAINST WIDTH

def width_waves(up_lost=50e-12, dn_lost=30e-12, up=6e-6, dn=5e-6, step=2e-12, sets=2, drop=None):
    """Pump input pulses of every width and the output current, each pulse losing a fixed width of its charge."""
    t = np.arange(0, blocks.PULSE_START + sets * len(blocks.PULSE_WIDTHS) * blocks.PULSE_SLOT + step / 2, step)
    current, pulses = np.zeros_like(t), {"up": [], "dn": []}
    for slot, width in enumerate(blocks.PULSE_WIDTHS * sets):
        base = blocks.PULSE_START + slot * blocks.PULSE_SLOT
        for side, offset, amplitude, lost in (("up", blocks.START_UP, up, up_lost), ("dn", blocks.START_DN, -dn, dn_lost)):
            if drop == (side, slot):
                continue
            pulses[side].append((base + offset, width))
            carried = max(width - lost, 0.0)
            on = (t >= base + offset) & (t < base + offset + carried)
            current[on] += amplitude
    return {"time": t, "i(vout)": current, "v(up)": pulse_wave(t, pulses["up"]), "v(dn)": pulse_wave(t, pulses["dn"])}


def test_pump_widths_give_the_charge_of_each_side():
    result = blocks.fit_pump_widths(width_waves(), 1.8, 6e-6, 5e-6)
    assert result["pulse_in_up_s"] == pytest.approx(list(blocks.PULSE_WIDTHS), abs=3e-12)
    at = {round(width * 1e12): index for index, width in enumerate(blocks.PULSE_WIDTHS)}
    assert result["pulse_charge_up_s"][at[100]] == pytest.approx(50e-12, abs=3e-12)
    assert result["pulse_charge_up_s"][at[1000]] == pytest.approx(950e-12, abs=3e-12)
    assert result["pulse_charge_dn_s"][at[100]] == pytest.approx(70e-12, abs=3e-12)
    assert result["pulse_charge_dn_s"][at[300]] == pytest.approx(270e-12, abs=3e-12)
    # Read against 1.5 times the DC current, each width carries two thirds
    scaled = blocks.fit_pump_widths(width_waves(), 1.8, 9e-6, 5e-6)
    assert scaled["pulse_charge_up_s"][at[1000]] == pytest.approx(950e-12 / 1.5, abs=3e-12)


def test_pump_widths_are_dense_at_the_lock_widths():
    widths = np.array(blocks.PULSE_WIDTHS)
    near = widths[(widths >= 0.1e-9) & (widths <= 0.2e-9)]
    assert np.all(np.diff(near) <= 20.001e-12) and near[0] == pytest.approx(0.1e-9) and near[-1] == pytest.approx(0.2e-9)


def test_pump_widths_reject_a_missing_pulse_a_dead_side_and_a_short_run():
    missing = width_waves(drop=("dn", len(blocks.PULSE_WIDTHS) + 2))
    with pytest.raises(ValueError, match="dn pulse of slot"):
        blocks.fit_pump_widths(missing, 1.8, 6e-6, 5e-6)
    with pytest.raises(ValueError, match="widest up pulse"):
        blocks.fit_pump_widths(width_waves(up=1e-6), 1.8, 6e-6, 5e-6)
    with pytest.raises(ValueError, match="ended early"):
        blocks.fit_pump_widths(width_waves(sets=1), 1.8, 6e-6, 5e-6)
    with pytest.raises(ValueError, match="positive"):
        blocks.fit_pump_widths(width_waves(), 1.8, 6e-6, -5e-6)


def test_pulse_charge_table_starts_at_zero_and_rejects_a_bad_table():
    fit = {"pulse_in_up_s": [0.1e-9, 0.2e-9, 0.4e-9], "pulse_charge_up_s": [0.02e-9, 0.15e-9, 0.36e-9]}
    text = behaviour.pulse_charge(fit, "up", "v(width)")
    assert text == "pwl(v(width), -1, 0, 0, 0, 0.1, 0.02, 0.2, 0.15, 0.4, 0.36)"
    with pytest.raises(ValueError, match="dn charge table"):
        behaviour.pulse_charge(fit, "dn", "v(width)")
    with pytest.raises(ValueError, match="rising positive"):
        behaviour.pulse_charge(fit | {"pulse_in_up_s": [0.2e-9, 0.1e-9, 0.4e-9]}, "up", "v(width)")


# PUMP START-UP

def start_waves(up_scale, dn_scale, quiet, slots=blocks.START_SLOTS, up=6e-6, dn=5e-6, step=2e-12):
    """Pump output current of the start-up run, each side's pulse current and the quiet current set per slot."""
    t = np.arange(0, blocks.START_ENABLE + slots * blocks.START_SLOT + step / 2, step)
    current = np.zeros_like(t)
    slot = np.floor((t - blocks.START_ENABLE) / blocks.START_SLOT).astype(int)
    inside = t - blocks.START_ENABLE - slot * blocks.START_SLOT
    valid = (slot >= 0) & (slot < slots)
    for index in np.unique(slot[valid]):
        here = valid & (slot == index)
        current[here] += quiet(index)
        up_on = here & (inside >= blocks.START_UP) & (inside < blocks.START_UP + blocks.START_WIDTH)
        dn_on = here & (inside >= blocks.START_DN) & (inside < blocks.START_DN + blocks.START_WIDTH)
        current[up_on] += up * up_scale(index)
        current[dn_on] -= dn * dn_scale(index)
    return {"time": t, "i(vout)": current}


def test_pump_start_scales_and_quiet_current():
    waves = start_waves(lambda k: min(1.0, k / 40), lambda k: 2.0 if k == 10 else 1.0,
                        lambda k: -1e-6 if 5 <= k <= 8 else 0.0)
    result = blocks.fit_pump_start(waves)
    assert result["start_s"][20] == pytest.approx(20 * blocks.START_SLOT)
    assert result["start_up"][20] == pytest.approx(0.5, abs=0.01)
    assert result["start_up"][60] == pytest.approx(1.0, abs=0.01)
    assert result["start_dn"][10] == pytest.approx(2.0, abs=0.01)
    assert result["start_dn"][30] == pytest.approx(1.0, abs=0.01)
    assert result["start_quiet_a"][6] == pytest.approx(-1e-6, rel=0.01)
    assert result["start_quiet_a"][12] == pytest.approx(0.0, abs=1e-9)
    assert result["start_pulse_up_a"] == pytest.approx(6e-6, rel=0.01)
    assert result["start_pulse_dn_a"] == pytest.approx(5e-6, rel=0.01)


def test_pump_start_rejects_an_unsettled_a_swapped_and_a_short_run():
    ramp = start_waves(lambda k: k / blocks.START_SLOTS, lambda k: 1.0, lambda k: 0.0)
    with pytest.raises(ValueError, match="not settled"):
        blocks.fit_pump_start(ramp)
    swapped = start_waves(lambda k: -1.0, lambda k: 1.0, lambda k: 0.0)
    with pytest.raises(ValueError, match="wrong sign"):
        blocks.fit_pump_start(swapped)
    short = start_waves(lambda k: 1.0, lambda k: 1.0, lambda k: 0.0, slots=blocks.START_SLOTS // 2)
    with pytest.raises(ValueError, match="ended early"):
        blocks.fit_pump_start(short)


def test_start_tables_hold_their_ends_and_reject_a_bad_table():
    fit = {"start_s": [0.0, 5e-9, 10e-9], "start_up": [0.0, 0.5, 1.0], "start_dn": [2.0, 1.5, 1.0],
           "start_quiet_a": [0.0, -1e-6, 0.0]}
    up, dn, quiet = behaviour.start_tables(fit)
    # Pulse centres: up 0.8 ns and dn 2.8 ns into each slot
    assert up.startswith("pwl(v(pump_on), -1e+06, 0, 0.8, 0, 5.8, 0.5, 10.8, 1, 1e+06, 1)")
    assert "2.8, 2, 7.8, 1.5" in dn
    assert "-1e-06" in quiet
    with pytest.raises(ValueError, match="rising times"):
        behaviour.start_tables(fit | {"start_s": [0.0, 10e-9, 5e-9]})
    with pytest.raises(ValueError, match="start-up tables"):
        behaviour.start_tables({key: value for key, value in fit.items() if key != "start_dn"})


def test_step_deck_enables_the_pump_before_the_step():
    fit = synthetic_fit() | {"start_s": [0.0, 5e-9], "start_up": [1.0, 1.0], "start_dn": [1.0, 1.0],
                             "start_quiet_a": [0.0, 0.0], "reset_delay_s": 0.18e-9, "detector_gain": 1.0,
                             "pulse_in_up_s": [0.1e-9, 1e-9], "pulse_charge_up_s": [0.05e-9, 0.95e-9],
                             "pulse_in_dn_s": [0.1e-9, 1e-9], "pulse_charge_dn_s": [0.05e-9, 0.95e-9],
                             "i_up_full": [24e-6] * 16, "i_dn_full": [24e-6] * 16, "i_up_quarter": [6e-6] * 16,
                             "i_dn_quarter": [6e-6] * 16, "conv_gain_up": 1.0, "conv_gain_dn": 1.0,
                             "conv_offset_up_s": 0.0, "conv_offset_dn_s": 0.0, "r1": 26e3, "c1": 30e-12,
                             "c2": 1.25e-12, "fb_width_s": 1.4e-9, "fire_offset_s": 2.8e-9, "fire_width_s": 2.8e-9,
                             "preset_r_mid": 5e3, "preset_r_bottom": 2e3, "preset_r_top": 6e3, "preset_r_switch": 1.5e3,
                             "chain_error_s": [-1e-9, 0.0, 1e-9], "chain_charge_c": [40e-15, 0.0, -40e-15]}
    text = behaviour.step_deck(fit, 14, 7, 0.9, 0.5e-9, 1e-6, pump_lead=17e-9)
    # The step runs at the design code 12
    lines = text.split("\n")
    assert {"vgain0 gain0 0 0", "vgain1 gain1 0 0", "vgain2 gain2 0 1.8", "vgain3 gain3 0 1.8"} <= set(lines)
    pump = [line for line in text.split("\n") if line.startswith("vpump ")][0]
    assert "2.00000e-09 0 2.10000e-09" in pump
    assert 'd_source(input_file = "reference.txt" )' in text
    phase = float([line for line in text.split("\n") if line.startswith(".ic v(p)=")][0].split("=")[1])
    assert phase == pytest.approx(1 - (19e-9 - behaviour.EDGE_DELAY) * 680e6 / 14, abs=1e-6)
    # The chain's charge is keyed by dn less up, ref minus fb, and carried once both sides have started
    chain = [line for line in text.split("\n") if line.startswith("bchain ")][0]
    assert "pwl(v(hd)-v(hu), -1, 1e-05, 0, 0, 1, -1e-05)" in chain
    assert "/1.2e-05*" in chain
    assert "v(chain_rate)*min(v(up_start),v(dn_start))" in [line for line in text.split("\n") if line.startswith("bpump ")][0]


# FILTER

def impedance(f, r1, c1, c2):
    s = 2j * np.pi * f
    return 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))


def test_filter_values_from_impedance():
    f = np.logspace(3, 9, 61)
    result = blocks.fit_filter(f, impedance(f, 26e3, 30e-12, 1.25e-12))
    assert result["r1"] == pytest.approx(26e3, rel=1e-4)
    assert result["c1"] == pytest.approx(30e-12, rel=1e-4)
    assert result["c2"] == pytest.approx(1.25e-12, rel=1e-4)


def test_filter_rejects_short_and_wrong_shapes():
    f = np.logspace(3, 9, 5)
    with pytest.raises(ValueError, match="six"):
        blocks.fit_filter(f, impedance(f, 26e3, 30e-12, 1.25e-12))
    f = np.logspace(3, 9, 61)
    with pytest.raises(ValueError, match="does not fit"):
        blocks.fit_filter(f, impedance(f, 26e3, 30e-12, 1.25e-12) + 5e3)


# CONVERTER RUN

def pulse_wave(t, pulses, vdd=1.8, edge=20e-12):
    value = np.zeros_like(t)
    for start, width in pulses:
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((t - start - width + edge / 2) / edge, 0, 1)
        value += rise - fall
    return vdd * value


def converter_waves(reset=0.2e-9, gain_up=1.1, gain_dn=0.9, offset=20e-12, delay=1.4e-9):
    t = np.arange(0, 90e-9, 2e-12)
    fb_edges = [5e-9 + k * 20e-9 for k in range(len(blocks.PHASE_ERRORS))]
    up, dn, up4, dn4, fire, fb, ref = [], [], [], [], [], [], []
    for t_fb, error in zip(fb_edges, blocks.PHASE_ERRORS):
        t_ref = t_fb + error
        end = max(t_fb, t_ref) + reset
        up.append((t_ref, end - t_ref))
        dn.append((t_fb, end - t_fb))
        fb.append((t_fb, 1.4e-9))
        ref.append((t_ref, 10e-9))
        for k in range(4):
            t_fire = t_fb + blocks.FIRE_DELAY + k * 5e-9
            fire.append((t_fire, 2.8e-9))
            for side, source, gain in ((up4, up, gain_up), (dn4, dn, gain_dn)):
                if gain * source[-1][1] + offset > 0:
                    side.append((t_fire + delay, gain * source[-1][1] + offset))
    waves = {"time": t}
    for name, pulses in (("ref", ref), ("fb", fb), ("up", up), ("dn", dn), ("fire", fire), ("up4", up4), ("dn4", dn4)):
        waves[f"v({name})"] = pulse_wave(t, pulses)
    return waves


def test_converter_fit_recovers_gains_and_delays():
    result = blocks.fit_converters(converter_waves(), 1.8, blocks.PHASE_ERRORS)
    assert result["reset_delay_s"] == pytest.approx(0.2e-9, abs=2e-12)
    assert result["detector_gain"] == pytest.approx(1.0, abs=0.01)
    assert result["conv_gain_up"] == pytest.approx(1.1, abs=0.01)
    assert result["conv_gain_dn"] == pytest.approx(0.9, abs=0.01)
    assert result["conv_offset_up_s"] == pytest.approx(20e-12, abs=3e-12)
    assert result["fire_to_pump_s"] == pytest.approx(1.4e-9, abs=5e-12)


def test_converter_fit_leaves_out_a_dead_zone():
    # Widths under 0.25 ns give no output, so only the 0.5 and 0.8 ns samples carry the line
    result = blocks.fit_converters(converter_waves(offset=-0.25e-9), 1.8, blocks.PHASE_ERRORS)
    assert result["conv_gain_up"] == pytest.approx(1.1, abs=0.01)
    assert result["conv_offset_dn_s"] == pytest.approx(-0.25e-9, abs=5e-12)


def test_converter_fit_rejects_a_converter_with_no_output():
    waves = converter_waves()
    waves["v(dn4)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="dn4 pulses"):
        blocks.fit_converters(waves, 1.8, blocks.PHASE_ERRORS)


def test_converter_fit_needs_every_fitted_error():
    errors = blocks.PHASE_ERRORS[:3] + (0.0,)
    with pytest.raises(ValueError, match="lacks the errors"):
        blocks.fit_converters(converter_waves(), 1.8, errors)


# CHAIN RUN

def chain_waves(charge, errors, fire_offset=2.8e-9, quiet=-10e-9, t_end=None):
    """fb edges every 20 ns from 5 ns, and each cycle's charge in four equal pulses of 0.2 ns after its firings."""
    step = 5e-12
    t = np.arange(0, t_end or 5e-9 + len(errors) * 20e-9 + fire_offset, step)
    current = np.full_like(t, quiet)
    fb = []
    for cycle, error in enumerate(errors):
        t_fb = 5e-9 + cycle * 20e-9
        fb.append((t_fb, 1.4e-9))
        for k in range(4):
            # Edges half a step off the grid, so every pulse holds exactly 40 samples
            start = t_fb + fire_offset + 0.2e-9 + k * 5e-9 + step / 2
            current[(t >= start) & (t < start + 0.2e-9)] += charge(error) / 4 / 0.2e-9
    return {"time": t, "v(fb)": pulse_wave(t, fb), "i(vout)": current}


def chain_charge(error):
    # 30 uA per second of error near lock, 12 uA beyond 100 ps, and an offset of 0.2 fC
    near = np.clip(error, -100e-12, 100e-12)
    return 0.2e-15 - 30e-6 * near - 12e-6 * (error - near)


def test_chain_fit_gives_each_error_its_cycle_charge_and_the_slope_at_zero():
    errors = blocks.chain_sequence()
    result = blocks.fit_chain(chain_waves(chain_charge, errors), 1.8, 2.8e-9, errors)
    assert result["chain_slope_a"] == pytest.approx(30e-6, rel=0.01)
    table = dict(zip(np.round(np.array(result["chain_error_s"]) * 1e12), result["chain_charge_c"]))
    assert sorted(table) == sorted(round(error * 1e12) for error in set(errors))
    quiet = -10e-9 * 20e-9
    assert table[0] == pytest.approx(0.2e-15 + quiet, abs=0.02e-15)
    assert table[1000] == pytest.approx(chain_charge(1e-9) + quiet, abs=0.02e-15)
    assert table[-80] == pytest.approx(chain_charge(-80e-12) + quiet, abs=0.02e-15)


def test_chain_fit_takes_the_errors_near_zero_in_either_order():
    # Unequal slopes on the two sides give their mean over -40 to 40 ps whichever comes first,
    # and the slope of 5 uA beyond 40 ps is left out
    def charge(error):
        near = np.clip(error, -40e-12, 40e-12)
        return -(40e-6 if error > 0 else 20e-6) * near - 5e-6 * (error - near)

    for errors in ((0.0, 20e-12, -20e-12, 40e-12, -40e-12, 1e-9, -1e-9),
                   (0.0, -1e-9, -40e-12, -20e-12, 1e-9, 40e-12, 20e-12)):
        result = blocks.fit_chain(chain_waves(charge, errors), 1.8, 2.8e-9, errors)
        assert result["chain_slope_a"] == pytest.approx(30e-6, rel=0.01)
    with pytest.raises(ValueError, match="two errors on each side"):
        errors = (0.0, 20e-12, -20e-12, 80e-12, -40e-12, 1e-9, -1e-9)
        blocks.fit_chain(chain_waves(charge, errors), 1.8, 2.8e-9, errors)


def test_chain_fit_rejects_a_reversed_sign_a_short_run_and_no_current():
    errors = blocks.chain_sequence()
    with pytest.raises(ValueError, match="does not fall"):
        blocks.fit_chain(chain_waves(lambda error: -chain_charge(error), errors), 1.8, 2.8e-9, errors)
    with pytest.raises(ValueError, match="ended before"):
        blocks.fit_chain(chain_waves(chain_charge, errors, t_end=5e-9 + len(errors) * 20e-9), 1.8, 2.8e-9, errors)
    waves = chain_waves(chain_charge, errors)
    del waves["i(vout)"]
    with pytest.raises(ValueError, match="output current"):
        blocks.fit_chain(waves, 1.8, 2.8e-9, errors)
    with pytest.raises(ValueError, match="fb edges"):
        blocks.fit_chain(chain_waves(chain_charge, errors), 1.8, 2.8e-9, errors[:-1])


def test_chain_charge_per_firing_without_the_quiet_current():
    fit = {"chain_error_s": [-1e-9, 0.0, 1e-9], "chain_charge_c": [40e-15, 0.0, -40e-15], "start_quiet_a": [0.0, -10e-9]}
    text = behaviour.chain_charge(fit, "v(e)")
    # -10 nA over 20 ns is -0.2 fC a cycle, so each firing carries 0.05 fC more than a quarter of the table
    assert text.startswith("pwl(v(e), -1, 1.005e-05, 0, 5e-08, 1, -9.95e-06)")
    with pytest.raises(ValueError, match="chain"):
        behaviour.chain_charge({key: fit[key] for key in ("chain_error_s", "start_quiet_a")}, "v(e)")
    with pytest.raises(ValueError, match="rising errors"):
        behaviour.chain_charge(fit | {"chain_error_s": [0.0, -1e-9, 1e-9]}, "v(e)")


# FIRING RUN

def test_firing_offsets_after_fb():
    t = np.arange(0, 50e-9, 2e-12)
    fb = [(20e-9, 1.43e-9), (40e-9, 1.43e-9)]
    fire = [(20e-9 + 2.1e-9 + k * 5e-9, 2.86e-9) for k in range(4)]
    waves = {"time": t, "v(fb)": pulse_wave(t, fb), "v(fire)": pulse_wave(t, fire)}
    result = blocks.fit_firing(waves, 1.8, 14)
    assert result["fire_offset_s"] == pytest.approx(2.1e-9, abs=2e-12)
    assert result["fire_width_s"] == pytest.approx(2.86e-9, abs=2e-12)
    assert result["fb_width_s"] == pytest.approx(1.43e-9, abs=2e-12)


def test_firing_rejects_a_missing_firing():
    t = np.arange(0, 50e-9, 2e-12)
    fire = [(22.1e-9 + k * 5e-9, 2.86e-9) for k in range(1, 4)]
    waves = {"time": t, "v(fb)": pulse_wave(t, [(20e-9, 1.43e-9)]), "v(fire)": pulse_wave(t, fire)}
    with pytest.raises(ValueError, match="0 firings"):
        blocks.fit_firing(waves, 1.8, 14)


# LINEAR LOOP

def test_loop_matches_the_budget():
    # Icp 24 uA, R1 26 kohm, C1 30 pF, C2 1.25 pF, Kvco 175 MHz/V, N = 14 with 10 to 20 ns of latency
    low = linear.bandwidth_and_margin(24e-6, 175e6, 14, 26e3, 30e-12, 1.25e-12, 10e-9)
    high = linear.bandwidth_and_margin(24e-6, 175e6, 14, 26e3, 30e-12, 1.25e-12, 20e-9)
    assert 1.9e6 <= low[0] <= 2.1e6 and 1.9e6 <= high[0] <= 2.1e6
    assert 58.5 <= high[1] <= 63 and 58.5 <= low[1] <= 63
    assert high[1] < low[1]


def test_loop_bandwidth_follows_the_gain():
    base, _ = linear.bandwidth_and_margin(24e-6, 175e6, 14, 26e3, 30e-12, 1.25e-12, 0)
    double, _ = linear.bandwidth_and_margin(48e-6, 175e6, 14, 26e3, 30e-12, 1.25e-12, 0)
    assert 1.6 < double / base < 2.1


def test_loop_rejects_a_negative_value():
    with pytest.raises(ValueError):
        linear.bandwidth_and_margin(-24e-6, 175e6, 14, 26e3, 30e-12, 1.25e-12, 0)


def pump_fit(reset=0.12e-9, gain_up=1.0, gain_dn=1.0, offset_up=0.0, offset_dn=0.0):
    """Converters and a pump whose charge table turns on at 0.1 ns with a slope of 2, then 1.2, then 1."""
    table = {"pulse_in_up_s": [0.1e-9, 0.15e-9, 0.2e-9, 0.3e-9], "pulse_charge_up_s": [0.0, 0.1e-9, 0.16e-9, 0.26e-9]}
    table |= {"pulse_in_dn_s": table["pulse_in_up_s"], "pulse_charge_dn_s": table["pulse_charge_up_s"]}
    return table | {"reset_delay_s": reset, "conv_gain_up": gain_up, "conv_gain_dn": gain_dn,
                    "conv_offset_up_s": offset_up, "conv_offset_dn_s": offset_dn, "detector_gain": 1.0,
                    "i_up_quarter": [6e-6] * 16, "i_dn_quarter": [5e-6] * 16, "i_up_full": [24e-6] * 16,
                    "i_dn_full": [20e-6] * 16}


def test_lock_width_is_the_reset_delay_through_the_converter():
    fit = pump_fit(reset=0.18e-9, gain_up=0.96, offset_up=-22e-12, gain_dn=1.0, offset_dn=-42e-12)
    assert linear.lock_width(fit, "up") == pytest.approx(0.96 * 0.18e-9 - 22e-12)
    assert linear.lock_width(fit, "dn") == pytest.approx(0.138e-9)


def test_charge_slope_from_the_lock_width_up():
    # Inside the turn-on segment, inside the next, across the node at 0.15 ns, past the table's end
    assert linear.charge_slope(pump_fit(reset=0.12e-9), "up") == pytest.approx(2.0)
    assert linear.charge_slope(pump_fit(reset=0.16e-9), "up") == pytest.approx(1.2)
    assert linear.charge_slope(pump_fit(reset=0.14e-9), "dn") == pytest.approx((0.1 + 0.005 * 1.2 - 0.08) / 0.015)
    assert linear.charge_slope(pump_fit(reset=0.35e-9), "up") == pytest.approx(1.0)
    # A converter of half the gain widens the replay by half the wander, which stays short of the node
    half = pump_fit(reset=0.28e-9, gain_up=0.5)
    assert linear.lock_width(half, "up") == pytest.approx(0.14e-9)
    assert linear.charge_slope(half, "up") == pytest.approx(2.0)


def test_charge_slope_rejects_a_dead_replay_and_a_missing_table():
    with pytest.raises(ValueError, match="replays no pulse"):
        linear.charge_slope(pump_fit(reset=0.1e-9, offset_dn=-0.12e-9), "dn")
    with pytest.raises(ValueError, match="charge table"):
        linear.charge_slope({key: value for key, value in pump_fit().items() if key != "pulse_charge_up_s"}, "up")


def test_table_current_takes_each_side_at_its_lock_width():
    fit = pump_fit(reset=0.12e-9) | {"pulse_charge_dn_s": [0.0, 0.06e-9, 0.12e-9, 0.22e-9]}
    # up: slope 2 at 0.12 ns; dn: 1.2 there
    assert linear.table_current(fit, 12) == pytest.approx(4 * (6e-6 * 2.0 + 5e-6 * 1.2) / 2)
    swapped = fit | {"i_up_quarter": [5e-6] * 16, "i_dn_quarter": [6e-6] * 16}
    assert linear.table_current(swapped, 12) == pytest.approx(4 * (5e-6 * 2.0 + 6e-6 * 1.2) / 2)


def test_incremental_pump_current_is_the_chain_slope_carried_to_the_code():
    fit = pump_fit() | {"chain_slope_a": 33e-6,
                        "i_up_quarter": [1e-6] * 8 + [3e-6, 4e-6, 5e-6, 5.5e-6, 6e-6, 6.5e-6, 7e-6, 8e-6],
                        "i_dn_quarter": [1e-6] * 8 + [2e-6, 3e-6, 4e-6, 4.5e-6, 5e-6, 5.5e-6, 6e-6, 7e-6]}
    assert linear.pump_current(fit, 12) == pytest.approx(33e-6)
    assert linear.pump_current(fit, 8) == pytest.approx(33e-6 * 5 / 11)
    assert linear.pump_current(fit, 15) == pytest.approx(33e-6 * 15 / 11)
    assert linear.pump_current(fit, 0) == pytest.approx(33e-6 * 2 / 11)
    assert linear.pump_current(fit, 12, incremental=False) == pytest.approx(4 * (6e-6 + 5e-6) / 2)
    assert linear.pump_current(fit, 12, booster=False) == pytest.approx(22e-6)
    with pytest.raises(ValueError, match="chain"):
        linear.pump_current(pump_fit(), 12)


def test_step_loop_takes_the_firings_after_the_detector():
    fit = synthetic_fit() | pump_fit() | {"chain_slope_a": 30e-6, "r1": 26e3, "c1": 30e-12, "c2": 1.25e-12, "fire_offset_s": 2.84e-9,
                                          "fire_to_pump_s": 1.31e-9}
    fit |= {"i_up_quarter": [6e-6 * (1 + 0.05 * (code - 12)) for code in range(16)]}
    loop = linear.step_loop(fit, 14, 7, 0.9)
    assert loop["icp"] == pytest.approx(30e-6)
    assert loop["delays"] == pytest.approx([4.15e-9, 9.15e-9, 14.15e-9, 19.15e-9])
    assert np.mean(loop["delays"]) == pytest.approx(2.84e-9 + 1.31e-9 + 3 * 20e-9 / 8)
    assert loop["kvco"] == pytest.approx(680e6 * 0.25)
    assert loop["icp"] == pytest.approx(linear.pump_current(fit, 12))
    assert (loop["n"], loop["r1"], loop["period"]) == (14, 26e3, pytest.approx(20e-9))


def synthetic_fit(k1=0.25):
    fit = blocks.fit_band_map(band_table(k1=k1, k2=0.0), 1.8)
    fit |= {"vdd": 1.8, "vpre": 0.9, "vlo": 0.374, "vhi": 1.350}
    return fit


def test_search_lands_on_the_band_nearest_the_target():
    fit = synthetic_fit()
    # At N = 14 band 7 counts floor(62.2) and band 8 floor(65.8) of 64, so band 8 is kept
    assert linear.search_band(fit, 14) == 8
    assert linear.search_band(fit, 16) == 10
    assert linear.search_band(fit, 12) == 5


def test_gain_code_rises_as_kvco_falls():
    # Band 10 runs at 800 MHz, the target of N = 16, and 0.25 per volt over the presets is the design
    assert linear.gain_code(synthetic_fit(0.25), 10, 16) == 12
    assert linear.gain_code(synthetic_fit(0.20), 10, 16) > 12
    assert linear.gain_code(synthetic_fit(0.30), 10, 16) < 12
    # 0.4 per volt, as at ss, 1.71 V and -40 C, takes the pump to 0.63 of the design code
    assert linear.gain_code(synthetic_fit(0.40), 10, 16) == 2


def test_landing_span_about_mid_window():
    fit = synthetic_fit()
    vctrl, low, high = linear.landing(fit, 14, 7)
    assert vctrl == pytest.approx(0.9 + (700 / 680 - 1) / 0.25, abs=1e-3)
    assert low < 0.9 < high
    assert high - 0.9 == pytest.approx(0.9 - low)
    with pytest.raises(ValueError, match="does not reach"):
        linear.landing(fit, 16, 2)


# MODEL DECK HELPERS

def test_ring_initial_places_the_first_edge():
    fit = synthetic_fit()
    line = behaviour.ring_initial("xring.", fit, 14, 7, 0.9, 5e-9)
    phase = float(line.split("=")[1])
    # 680 MHz / 14 for 5 ns is 0.2429 cycles, so the phase starts 0.7571 before the edge's cycle ends
    assert phase == pytest.approx(1 - 5e-9 * 680e6 / 14, abs=1e-6)
    assert line.startswith(".ic v(xring.p)=")


def test_ctrl_word_places_n():
    assert behaviour.ctrl_word(14) == 0x41881D  # trim 16 at bit 18, gain 12 at bit 13, band 8 at bit 8, N and enable
    assert (behaviour.ctrl_word(12) >> 1) & 31 == 12
    assert (behaviour.ctrl_word(16) >> 1) & 31 == 16


def test_read_vcd_gives_rising_edges(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text("$timescale 1 fs $end\n$var wire 1 ! ref_d $end\n$var wire 1 \" lock $end\n"
                    "$enddefinitions $end\n$dumpvars\n0!\n0\"\n$end\n#1000000\n1!\n#2000000\n0!\n1\"\n"
                    "#3000000\n1!\n")
    edges = behaviour.read_vcd(path)
    assert list(edges["ref_d"]) == pytest.approx([1e-9, 3e-9])
    assert list(edges["lock"]) == pytest.approx([2e-9])


def test_read_vcd_rejects_a_file_without_timescale(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text("$var wire 1 ! ref_d $end\n$enddefinitions $end\n#10\n1!\n")
    with pytest.raises(ValueError, match="timescale"):
        behaviour.read_vcd(path)


def test_wrapper_ports_follow_the_shim_headers(tmp_path):
    (tmp_path / "pll_ctrl_inputs.h").write_text("VL_DATA(8,ref_clk,0,0)\nVL_DATA(8,data_low,2,0)\n")
    (tmp_path / "pll_ctrl_outputs.h").write_text("VL_DATA(8,band,3,0)\nVL_DATA(8,lock,0,0)\n")
    inputs, outputs = behaviour.wrapper_ports(tmp_path)
    assert inputs == ["ref_clk", "data_low2", "data_low1", "data_low0"]
    assert outputs == ["band3", "band2", "band1", "band0", "lock"]
    with pytest.raises(RuntimeError):
        behaviour.wrapper_ports(tmp_path / "none")


# LOCK FIGURES

def test_lock_figures_time_and_settled_error():
    bench = bench_module()
    ref = np.arange(1, 1300) * 20e-9
    fb = ref + 30e-12
    fb[-20] += 100e-12
    edges = {"logic_lock": np.array([21.02e-6]), "ref_d": ref, "fb_d": fb}
    lock_time, error = bench.lock_figures(edges, ref[-1] + 5e-9)
    assert lock_time == pytest.approx(21.02e-6 - behaviour.RESET_RELEASE)
    assert error == pytest.approx(130e-12, abs=1e-15)


def test_lock_figures_without_lock():
    bench = bench_module()
    assert bench.lock_figures({"logic_lock": np.array([]), "ref_d": np.array([1e-9])}, 1e-6) == (None, None)


# SPEED

SPEED_LOG = """Transient timepoints = 789
Total analysis time (seconds) = 36.0965
Transient analysis time = {seconds}
AC analysis time = 0
"""


def test_transient_seconds_leave_out_the_operating_point():
    bench = bench_module()
    assert bench.transient_seconds(SPEED_LOG.format(seconds="26.6671")) == pytest.approx(26.6671)
    with pytest.raises(RuntimeError, match="no transient analysis time"):
        bench.transient_seconds("Total analysis time (seconds) = 36.0965\n")


def speed_run(bench, monkeypatch, frequency, seconds="26.6"):
    seen = {}

    def run(folder, deck, name):
        seen.update(deck=deck, name=name)
        (folder / f"{name}.log").write_text(SPEED_LOG.format(seconds=seconds))
        t = np.arange(0, bench.TOP_RUN, 1e-12)
        return {"time": t, "v(xpll.ph0)": 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)}

    monkeypatch.setattr(bench.loop_bench, "run", run)
    return seen


def test_top_speed_times_the_top_at_the_fitted_landing(tmp_path, monkeypatch):
    bench = bench_module()
    fit = synthetic_fit()
    seen = speed_run(bench, monkeypatch, 700e6)
    per_us, band, vctrl = bench.top_speed(tmp_path / "top", "h.spice", "c.spice", "tt", 1.8, fit)
    assert per_us == pytest.approx(26.6 / 0.02)
    assert band == linear.search_band(fit, 14) and vctrl == pytest.approx(linear.landing(fit, 14, band)[0])
    assert seen["name"] == "top_speed"
    assert f".ic v(vctrl)={vctrl:.6f}" in seen["deck"]
    assert "xpll " in seen["deck"] and "ring_model" not in seen["deck"]
    step = float(next(line for line in seen["deck"].splitlines() if line.startswith(".tran")).split()[1])
    assert step == pytest.approx(20e-9 / 14 / 50, rel=1e-3)


def test_top_speed_takes_the_ring_steps_at_ff(tmp_path, monkeypatch):
    bench = bench_module()
    seen = speed_run(bench, monkeypatch, 650e6)
    bench.top_speed(tmp_path / "top", "h.spice", "c.spice", "ff", 1.89, synthetic_fit() | {"vdd": 1.89})
    step = float(next(line for line in seen["deck"].splitlines() if line.startswith(".tran")).split()[1])
    assert step == pytest.approx(20e-9 / 13 / 100, rel=1e-3)


def test_top_speed_refuses_a_ring_off_its_target(tmp_path, monkeypatch):
    bench = bench_module()
    speed_run(bench, monkeypatch, 560e6)
    with pytest.raises(RuntimeError, match="560.0 MHz"):
        bench.top_speed(tmp_path / "top", "h.spice", "c.spice", "tt", 1.8, synthetic_fit())


def test_budget_design_gain_is_one():
    design = linear.DESIGN
    assert design["icp"] * design["r1"] * design["kvco"] / design["n"] == pytest.approx(7.8e6)
    assert math.isclose(linear.GAIN_DESIGN_X2000 / linear.GAIN_CYCLES / 2000, 0.25 * 0.974, rel_tol=2e-3)


# STEP COMPARISON

def loop_module():
    return bench_modules.load("loop")


def test_model_step_follows_the_transistor_start():
    bench = loop_module()
    assert bench.model_step(np.array([-511e-12, -480e-12])) == pytest.approx(511e-12)
    assert bench.model_step(np.array([-489e-12, -520e-12])) == pytest.approx(489e-12)
    with pytest.raises(ValueError, match="off lock"):
        bench.model_step(np.array([511e-12]))
    with pytest.raises(ValueError, match="no phase error"):
        bench.model_step(np.array([]))


def test_step_error_is_the_largest_gain_difference():
    bench = loop_module()
    assert bench.step_error(1.0, 1.08) == pytest.approx(8.0)
    assert bench.step_error(1.08, 1.0) == pytest.approx(8.0)
    assert bench.step_error(0.95, 1.0) == pytest.approx(100 * (1 / 0.95 - 1))
    assert bench.step_error(1.0, 0.95) == pytest.approx(5.0)
    assert bench.step_error(0.85, 0.87) == pytest.approx(15.0)


def test_stored_comparison_fails_without_a_band_or_a_run(tmp_path, capsys):
    bench = loop_module()
    with pytest.raises(SystemExit, match="band"):
        bench.compare_stored("tt", tmp_path, None, tmp_path / "out")
    with pytest.raises(SystemExit, match="phase_error"):
        bench.compare_stored("tt", tmp_path, 4, tmp_path / "out")
    (tmp_path / "phase_error.txt").write_text("# ref_edge_s phase_error_s\n1e-7 -5e-10 3\n1.2e-7 -4e-10 3\n")
    with pytest.raises(SystemExit, match="two columns"):
        bench.compare_stored("tt", tmp_path, 4, tmp_path / "out")
    assert "cpu_minutes" in capsys.readouterr().out


STEP_LOOP = {"icp": 24e-6, "kvco": 187e6, "n": 14, "r1": 26e3, "c1": 30e-12, "c2": 1.25e-12,
             "delays": [4.15e-9 + k * 5e-9 for k in range(4)]}


def test_compare_model_fits_the_loop_gain_of_both_runs(tmp_path, monkeypatch, capsys):
    bench = loop_module()
    monkeypatch.setattr(bench, "model_vctrl", lambda fit, band, target: 0.9)
    monkeypatch.setattr(bench.linear, "step_loop", lambda fit, n, band, vctrl: STEP_LOOP)
    ref_edges = 130e-9 + 20e-9 * np.arange(38)
    transistor = loopgain.step_response(STEP_LOOP, ref_edges - ref_edges[0], -511e-12, settled=5e-12, gain=1.04)
    seen = {}

    class Behaviour:
        @staticmethod
        def step_response(fit, n, band, vctrl, step, span, folder, pump_lead):
            seen.update(step=step, span=span, band=band, vctrl=vctrl, pump_lead=pump_lead)
            edges = 19e-9 + 20e-9 * np.arange(38)
            return edges, loopgain.step_response(STEP_LOOP, edges - edges[0], -step, gain=0.92)

    bench.compare_model(Behaviour, {}, 14, 4, ref_edges, transistor, tmp_path)
    assert seen == {"step": pytest.approx(511e-12), "span": pytest.approx(760e-9), "band": 4, "vctrl": 0.9,
                    "pump_lead": bench.PUMP_LEAD}
    stored = np.loadtxt(tmp_path / "model_phase_error.txt")
    assert stored[0] == pytest.approx([19e-9, -511e-12])
    printed = capsys.readouterr().out
    assert "model_step_ps = 511.0" in printed
    assert "gain_transistor = 1.0400" in printed
    assert "gain_model = 0.9200" in printed
    assert "settled_transistor_ps = 5.0" in printed
    assert "gain_model_vs_transistor_pct = 11.54" in printed
    assert "step_error_pct = 11.54" in printed


def test_compare_model_refuses_a_run_far_from_the_step(tmp_path, monkeypatch):
    bench = loop_module()
    monkeypatch.setattr(bench, "model_vctrl", lambda fit, band, target: 0.9)
    with pytest.raises(ValueError, match="off lock"):
        bench.compare_model(None, {}, 14, 4, np.array([0.0, 20e-9]), np.array([-100e-12, 0.0]), tmp_path)


# START OF A RUN

START_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
xout_0.pgate                          {pgate}
xout_0.ngate                          {ngate}
vsupply#branch                       -120.5

No. of Data Rows : 100
"""


def test_start_outside_finds_nodes_beyond_the_rails_worst_first():
    bench = loop_module()
    assert bench.start_outside(START_LOG.format(pgate="1.9e-06", ngate="1.88")) == []
    found = bench.start_outside(START_LOG.format(pgate="-58.2", ngate="7.6"))
    assert found == [("xout_0.pgate", -58.2), ("xout_0.ngate", 7.6)]
    found = bench.start_outside(START_LOG.format(pgate="2.6", ngate="-3.1"))
    assert found == [("xout_0.ngate", -3.1), ("xout_0.pgate", 2.6)]
    assert bench.start_outside(START_LOG.format(pgate="2.4", ngate="-0.4")) == []


def test_start_outside_fails_on_a_missing_or_garbled_table():
    bench = loop_module()
    with pytest.raises(bench.SimulationError, match="no initial transient solution"):
        bench.start_outside("No. of Data Rows : 100\n")
    with pytest.raises(bench.SimulationError, match="unreadable"):
        bench.start_outside(START_LOG.format(pgate="-58.2 extra", ngate="0"))
    with pytest.raises(bench.SimulationError, match="unreadable"):
        bench.start_outside(START_LOG.format(pgate="nan?", ngate="0"))
    assert bench.start_outside(START_LOG.format(pgate="nan", ngate="0"))[0][0] == "xout_0.pgate"


def test_floor_deck_holds_the_buffer_inputs_over_the_first_ns():
    bench = loop_module()
    deck = bench.ring_deck("h.spice", "c.spice", [(4, 0.81)], 14, 100e-9, "t", output=True, ref=True)
    assert "sholdck0_0 ck0_0 0 hold_on 0 benchswitch" in deck
    assert "sholdck4_0 ck4_0 vdd hold_on 0 benchswitch" in deck
    assert "vholdon hold_on 0 pwl(0 1 1.0000e-09 1 1.1000e-09 0)" in deck
    plain = bench.ring_deck("h.spice", "c.spice", [(4, 0.81)], 14, 100e-9, "t")
    assert "hold_on" not in plain
    assert all(f"xpll.{net}" in " ".join(bench.preset_hold(0.8)) for net in ("ck0 0", "ck4 vdd"))


def test_ring_decks_take_twice_the_steps_at_ff_only():
    bench = loop_module()
    preset = {"band": 4, "vctrl": 0.85}

    def step(deck):
        return float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[1])

    decks = {corner: bench.top_deck("h.spice", "c.spice", corner, 1.8, preset, 1e-6, 1e-6, 60e-9, "t", ["v(fb)"])
             for corner in ("tt", "ss", "ff")}
    periods = {corner: bench.REF_PERIOD / bench.SETUP[corner]["n"] for corner in decks}
    assert step(decks["tt"]) == pytest.approx(periods["tt"] / 50, rel=1e-3)
    assert step(decks["ss"]) == pytest.approx(periods["ss"] / 50, rel=1e-3)
    assert step(decks["ff"]) == pytest.approx(periods["ff"] / 100, rel=1e-3)
    forced = bench.top_deck("h.spice", "c.spice", "ff", 1.8, preset, 1e-6, 1e-6, 60e-9, "t", ["v(fb)"], steps=50)
    assert step(forced) == pytest.approx(periods["ff"] / 50, rel=1e-3)
    ring = bench.ring_deck("h.spice", "c.spice", [(4, 0.81)], 13, 100e-9, "t", steps=bench.RING_STEPS["ff"])
    assert step(ring) == pytest.approx(periods["ff"] / 100, rel=1e-3)
