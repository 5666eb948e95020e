import re
import shutil

import numpy as np
import pytest

from model import behaviour
from oshspur import sim

N = 14
VDD = 1.8


def ring_fit():
    """A band map of 25 MHz steps from 500 MHz, flat in vctrl, with the fire taps of the tt fit."""
    return {"f_mid_hz": [500e6 + 25e6 * band for band in range(16)], "k1": [0.25, 0.0, 0.0], "k2": [0.0, 0.0, 0.0],
            "vmid": 0.9, "u_low": -0.55, "u_high": 0.55, "fb_width_s": 1.4e-9, "fire_offset_s": 2.8e-9,
            "fire_width_s": 2.8e-9, "vdd": VDD}


def core_fit():
    """Every fitted value that the model's deck reads, flat and typical."""
    return ring_fit() | {"start_s": [0.0, 5e-9], "start_up": [1.0, 1.0], "start_dn": [1.0, 1.0], "start_quiet_a": [0.0, 0.0],
                         "reset_delay_s": 0.18e-9, "detector_gain": 1.0, "pulse_in_up_s": [0.1e-9, 1e-9],
                         "pulse_charge_up_s": [0.05e-9, 0.95e-9], "pulse_in_dn_s": [0.1e-9, 1e-9],
                         "pulse_charge_dn_s": [0.05e-9, 0.95e-9], "i_up_full": [24e-6] * 16, "i_dn_full": [24e-6] * 16,
                         "i_up_quarter": [6e-6] * 16, "i_dn_quarter": [6e-6] * 16, "conv_gain_up": 1.0, "conv_gain_dn": 1.0,
                         "conv_offset_up_s": 0.0, "conv_offset_dn_s": 0.0, "r1": 26e3, "c1": 30e-12, "c2": 1.25e-12,
                         "preset_r_mid": 5e3, "preset_r_bottom": 2e3, "preset_r_top": 6e3, "preset_r_switch": 1.5e3,
                         "chain_error_s": [-1e-9, 0.0, 1e-9], "chain_charge_c": [40e-15, 0.0, -40e-15],
                         "vpre": 0.9, "vlo": 0.374, "vhi": 1.35}


def run_ring(folder, band_lines, t_stop, phase=0.3):
    """The ring alone at mid window, fire enabled, its fb and fire edges through the model's adc_bridge."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = ["oshspur ring time step test", "vctrl vctrl 0 0.9", f"vfire fire_en 0 {VDD}",
             "nring vctrl band_rc0 band_rc1 band_rc2 band_rc3 fire_en p fb fire ring_fit",
             "afb [fb fire] [fb_d fire_d] to_digital",
             f".model to_digital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12)",
             behaviour.ring_model_card(ring_fit(), N, "ring_fit")] + band_lines
    lines += [f".ic v(p)={phase}", ".control"] + behaviour.osdi_control()
    lines += [f"tran 10p {t_stop:.4e} 0 {behaviour.MAX_STEP:.3e}", "eprvcd fb_d fire_d > edges.vcd", "rusage all",
              ".endc", ".end"]
    log = sim.run(sim.write_spiceinit(folder), "ring", "\n".join(lines) + "\n")
    return behaviour.read_vcd(folder / "edges.vcd"), log


def static_band(band):
    return [f"vband{bit} band_rc{bit} 0 {VDD if (band >> bit) & 1 else 0}" for bit in range(4)]


def lag_after(edges, ideal):
    """Each digital edge's delay after the nearest ideal edge before it."""
    ideal = np.asarray(ideal)
    before = ideal[np.searchsorted(ideal, edges - 1e-15) - 1]
    return edges - before


# REFERENCE AND REGISTER CLOCK

def test_reference_file_holds_every_edge_from_the_first(tmp_path):
    path = behaviour.reference_file(tmp_path, 19.5e-9, 100e-9)
    rows = [line.split() for line in path.read_text().split("\n") if line]
    assert rows[0] == ["0", "0s"]
    rises = [float(time) for time, state in rows if state == "1s"]
    falls = [float(time) for time, state in rows if state == "0s"][1:]
    assert rises == pytest.approx([19.5e-9, 39.5e-9, 59.5e-9, 79.5e-9, 99.5e-9], abs=1e-18)
    assert falls == pytest.approx([29.5e-9, 49.5e-9, 69.5e-9, 89.5e-9, 109.5e-9], abs=1e-18)
    with pytest.raises(ValueError, match="no reference edge"):
        behaviour.reference_file(tmp_path, 100e-9, 100e-9)


def test_step_response_places_the_first_reference_edge_after_the_fb_edge(tmp_path, monkeypatch):
    # A late reference: 0.5 ns after the fb edge at 2 + 17 ns
    monkeypatch.setattr(behaviour, "step_deck", lambda *args, **kwargs: "deck\n")
    monkeypatch.setattr(behaviour, "run_model", lambda folder, name, text: ("", 0.0))
    times = np.arange(10) * 20e-9
    monkeypatch.setattr(behaviour, "read_vcd", lambda path: {"ref_d": times + 19.5e-9, "fb_d": times + 19e-9})
    ref, errors = behaviour.step_response({}, N, 7, 0.9, 0.5e-9, 1e-6, tmp_path, pump_lead=17e-9)
    rises = [float(line.split()[0]) for line in (tmp_path / "reference.txt").read_text().split("\n") if line.endswith("1s")]
    assert rises[0] == pytest.approx(19.5e-9, abs=1e-18)
    assert rises[-1] < 19e-9 + 1e-6 <= rises[-1] + 20e-9
    assert errors[0] == pytest.approx(-0.5e-9, abs=1e-15)


def test_register_clock_stops_after_the_write():
    line = behaviour.register_clock(VDD)
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[1:] == VDD) & (levels[:-1] == 0)]
    assert rises.size == behaviour.REGISTER_CYCLES
    assert rises[0] == pytest.approx(45e-9, abs=2e-12)
    assert np.min(np.abs(rises - behaviour.WRITE_EDGE)) < 2e-12
    assert rises[-1] < behaviour.WRITE_EDGE + 300e-9


def test_deck_key_follows_the_reference_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    sim.write_spiceinit(tmp_path)
    deck = [line for line in behaviour.core(core_fit(), N) if "input_file" in line]
    (tmp_path / "deck.sp").write_text("title\n" + "\n".join(deck) + "\n.end\n")
    behaviour.reference_file(tmp_path, 20e-9, 1e-6)
    first = sim.deck_key(tmp_path, "deck")
    behaviour.reference_file(tmp_path, 20.5e-9, 1e-6)
    assert sim.deck_key(tmp_path, "deck") != first


# RING TIME STEP

def test_ring_lands_a_point_just_after_every_rising_edge(tmp_path):
    band, t_stop, phase = 3, 400e-9, 0.3
    edges, log = run_ring(tmp_path, static_band(band), t_stop, phase)
    rate = ring_fit()["f_mid_hz"][band] / N
    fb_ideal = (np.arange(1, 30) - phase) / rate
    fire_cycles = behaviour_fire_cycles(phase)
    fire_ideal = np.sort(fire_cycles) / rate
    fb, fire = edges["fb_d"], edges["fire_d"]
    assert fb.size == np.sum(fb_ideal < t_stop) and fire.size == np.sum(fire_ideal < t_stop)

    # The bridge adds 1 ps to a point that lands within EDGE_LAND after the edge
    for seen, ideal in ((fb, fb_ideal), (fire, fire_ideal)):
        lag = lag_after(seen, ideal) - 1e-12
        assert np.all(lag >= 0) and np.all(lag <= behaviour.EDGE_LAND)

    # About one stride a MAX_STEP and a landing an edge, not a window of short steps at each edge
    points = int(re.findall(r"Accepted timepoints = (\d+)", log)[-1])
    assert points < t_stop / behaviour.MAX_STEP + 3 * (fb.size + fire.size)


def behaviour_fire_cycles(phase):
    """Cycles of the fb phase, counted from the .ic phase, at which fire rises: fire_offset + k/4."""
    offset = ring_fit()["fire_offset_s"] / behaviour.REF_PERIOD
    cycles = offset + np.arange(0, 160) / 4 - phase
    return cycles[cycles > 0]


def test_band_change_moves_the_frequency_when_the_bits_cross(tmp_path):
    # Band 3 to 12 at 101 ns, every bit through the logic's 50 ps bridge and the model's band filters
    t_change, t_stop, phase = 101e-9, 400e-9, 0.3
    (tmp_path / "bands.txt").write_text(f"0 1s 1s 0s 0s\n{t_change:.6e} 0s 0s 1s 1s\n")
    lines = ["abands [band_d0 band_d1 band_d2 band_d3] band_source",
             '.model band_source d_source(input_file = "bands.txt")',
             f".model to_rail dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=50e-12 t_fall=50e-12)",
             "abridge [band_d0 band_d1 band_d2 band_d3] [band0 band1 band2 band3] to_rail"] + behaviour.band_filters()
    edges, _ = run_ring(tmp_path, lines, t_stop, phase)
    before, after = (ring_fit()["f_mid_hz"][band] / N for band in (3, 12))

    # A ramp of 50 ps through 10 ps crosses mid-rail 34.7 ps after it starts, rising or falling
    t_switch = t_change + 34.7e-12
    cycle = phase + before * t_switch
    later = np.arange(np.ceil(cycle), np.ceil(cycle) + 5)
    ideal = t_switch + (later - cycle) / after
    seen = edges["fb_d"][edges["fb_d"] > t_change]
    assert seen[:5] - ideal == pytest.approx(np.full(5, behaviour.EDGE_DELAY), abs=4e-12)
