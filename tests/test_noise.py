import numpy as np
import pytest

from model import noise


def loop(**changes):
    values = noise.nominal_loop("tt")
    values.update(changes)
    return values


# INTEGRATION AND JITTER

def test_flat_spectrum_jitter():
    frequency = np.logspace(3, 8, 51)
    density = np.full(frequency.size, 2e-10)  # L(f) = -100 dBc/Hz
    assert noise.integrate(frequency, density) == pytest.approx(2e-10 * (25e6 - 10e3), rel=1e-9)
    expected = np.sqrt(2e-10 * (25e6 - 10e3)) / (2 * np.pi * 700e6)
    assert noise.jitter(frequency, density, 700e6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(16.07e-12, rel=1e-3)


@pytest.mark.parametrize("power", [-2.0, -1.0, -3.0])
def test_power_law_is_exact_on_a_coarse_grid(power):
    frequency = np.logspace(3, 8, 6)
    density = 1e-3 * frequency ** power
    start, stop = 10e3, 25e6
    if power == -1.0:
        exact = 1e-3 * np.log(stop / start)
    else:
        exact = 1e-3 * (stop ** (power + 1) - start ** (power + 1)) / (power + 1)
    assert noise.integrate(frequency, density, start, stop) == pytest.approx(exact, rel=1e-9)


def test_dbc_is_single_sideband_and_negative():
    assert noise.dbc([2e-10])[0] == pytest.approx(-100.0)
    assert noise.dbc([2e-6])[0] == pytest.approx(-60.0)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(8, 3, 51), np.full(51, 1e-10)),  # descending
    (np.logspace(3, 8, 51), np.full(51, -100.0)),  # dBc/Hz given for a density
    (np.logspace(3, 8, 51), np.full(50, 1e-10)),  # lengths differ
    (np.logspace(3, 8, 51), np.r_[np.full(50, 1e-10), np.nan]),
    (np.logspace(5, 8, 31), np.full(31, 1e-10)),  # grid starts above 10 kHz
    ([], []),
    ("1 2 3", "4 5 6"),
])
def test_garbled_spectrum_raises(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


def test_reference_density_assumption():
    frequency = np.array([1e3, 1e4, 1e6])
    level = noise.dbc(noise.reference_density(frequency))
    assert level[0] == pytest.approx(10 * np.log10(1e-13 + 1e-15), abs=0.01)
    assert level[2] == pytest.approx(10 * np.log10(1e-15 + 1e-16), abs=0.01)


# LOOP TRANSFER FUNCTIONS

def test_nominal_loop_corners():
    figures = noise.loop_figures(loop())
    assert figures["zero_hz"] == pytest.approx(1 / (2 * np.pi * 26e3 * 30e-12), rel=1e-9)
    assert figures["zero_hz"] == pytest.approx(0.204e6, rel=0.01)
    assert figures["pole_hz"] == pytest.approx(5.10e6, rel=0.01)
    assert figures["crossover_hz"] == pytest.approx(1.18e6, rel=0.01)


@pytest.mark.parametrize("latency, low, high", [(10e-9, 1.85e6, 1.95e6), (20e-9, 2.05e6, 2.15e6)])
def test_bandwidth_grows_with_latency(latency, low, high):
    assert low < noise.loop_figures(loop(latency_s=latency))["bandwidth_hz"] < high


def test_latency_costs_phase_margin():
    plain = noise.loop_figures(loop(latency_s=0))
    late = noise.loop_figures(loop(latency_s=15e-9))
    assert plain["margin_deg"] - late["margin_deg"] == pytest.approx(360 * plain["crossover_hz"] * 15e-9, rel=1e-3)
    assert 59 < late["margin_deg"] < 63


def test_open_loop_asymptotes():
    values = loop(latency_s=0)
    low, high = 1e3, 1e9
    slow = values["icp"] * values["kvco_hz_per_v"] / ((2 * np.pi * low) ** 2 * (values["c1"] + values["c2"]) * values["n"])
    fast = values["icp"] * values["kvco_hz_per_v"] / ((2 * np.pi * high) ** 2 * values["c2"] * values["n"])
    assert abs(noise.open_loop(low, values)) == pytest.approx(slow, rel=1e-3)
    assert abs(noise.open_loop(high, values)) == pytest.approx(fast, rel=1e-3)
    assert np.real(noise.open_loop(low, values)) < 0  # two integrators: -180 degrees


def test_transfers_at_the_ends():
    values = loop(latency_s=0)
    gains = noise.transfers([1e2, 1e9], values)
    assert gains["ring"][0] < 1e-6 and gains["ring"][1] == pytest.approx(1, rel=1e-3)
    assert gains["reference"][0] == pytest.approx(14 ** 2, rel=1e-4)
    assert gains["reference"][1] < 1e-3
    assert gains["pump"][0] == pytest.approx((2 * np.pi * 14 / 24e-6) ** 2, rel=1e-4)
    assert gains["booster"][0] == pytest.approx((2 * np.pi * 700e6) ** 2, rel=1e-4)
    # Far above the pole C2 shunts R1's noise, and the loop removes it at low offsets
    omega = 2 * np.pi * 1e9
    assert gains["filter"][1] == pytest.approx((2 * np.pi * 175e6 / omega / (omega * 26e3 * 1.25e-12)) ** 2, rel=1e-3)
    assert gains["filter"][0] < 1e-6 * noise.transfers([1e6], values)["filter"][0]


@pytest.mark.parametrize("change", [{"icp": -24e-6}, {"n": 0}, {"r1": "26k"}, {"latency_s": -1e-9}, {"f_vco": 900e6}, {"c2": float("nan")}])
def test_garbled_loop_raises(change):
    with pytest.raises(ValueError):
        noise.loop_figures(loop(**change))


def test_missing_loop_value_raises():
    values = loop()
    del values["kvco_hz_per_v"]
    with pytest.raises(ValueError):
        noise.transfers([1e6], values)


# IMPULSE SENSITIVITY

def synthetic_record(period=1.4e-9, settle=0.3):
    """Edges of a ring kicked at known phases after the edge before, each shift reached over one cycle."""
    phases = np.r_[np.linspace(0.05, 0.95, 12), 0.5]
    charges = np.r_[np.full(12, 0.2e-15), -0.4e-15]
    sensitivity = (0.01 + 0.03 * np.sin(2 * np.pi * phases)) * 1e15  # rad/C
    edges = 20e-9 + np.arange(4 * phases.size + 10) * period
    kicks = []
    for k, (phase, charge, value) in enumerate(zip(phases, charges, sensitivity)):
        kick = edges[5 + 4 * k] + phase * period
        shift = -value * charge / (2 * np.pi) * period
        after = edges > kick
        first = np.argmax(after)
        edges[after] += shift
        edges[first] -= settle * shift  # the first edge is only part of the way there
        kicks.append(kick)
    return edges, np.array(kicks), charges, phases, sensitivity


def test_sensitivity_of_synthetic_record():
    edges, kicks, charges, phases, sensitivity = synthetic_record()
    fit = noise.impulse_sensitivity(edges, kicks, charges, 2)
    assert fit["phases"] == pytest.approx(phases, abs=1e-6)
    assert fit["sensitivity"] == pytest.approx(sensitivity, rel=1e-6)
    assert fit["period"] == pytest.approx(1.4e-9, rel=1e-9)
    assert fit["residual_s"] < 1e-18


def test_earlier_edges_mean_positive_sensitivity():
    edges, kicks, charges, _, sensitivity = synthetic_record()
    fit = noise.impulse_sensitivity(edges, kicks, charges, 2)
    advance = sensitivity * charges > 0
    assert np.all(np.sign(fit["sensitivity"][advance] * charges[advance]) > 0)
    assert fit["sensitivity"][-1] == pytest.approx(sensitivity[-1], rel=1e-6)  # the negative kick


def test_unsettled_edge_biases_a_short_settle():
    edges, kicks, charges, _, sensitivity = synthetic_record()
    fit = noise.impulse_sensitivity(edges, kicks, charges, 0.5)
    assert not np.allclose(fit["sensitivity"], sensitivity, rtol=1e-3)


@pytest.mark.parametrize("breakage", ["kick_before_edges", "no_settled_edge", "zero_charge", "nan_edge", "lengths", "unsorted"])
def test_garbled_record_raises(breakage):
    edges, kicks, charges, _, _ = synthetic_record()
    settle = 2
    if breakage == "kick_before_edges":
        kicks = np.r_[edges[0] - 1e-9, kicks[1:]]
    elif breakage == "no_settled_edge":
        settle = 6
    elif breakage == "zero_charge":
        charges = np.r_[0.0, charges[1:]]
    elif breakage == "nan_edge":
        edges = edges.copy()
        edges[7] = np.nan
    elif breakage == "lengths":
        charges = charges[:-1]
    elif breakage == "unsorted":
        kicks = kicks[::-1]
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges, kicks, charges, settle)


def test_periodic_interpolation_wraps():
    values = noise.periodic([0.25, 0.75], [1.0, 3.0], np.array([0.0, 0.5, 0.9, 1.25]))
    assert values == pytest.approx([2.0, 2.0, 2.4, 1.0])


# RING PHASE NOISE FROM DEVICE NOISE

def test_stationary_white_source():
    frequency = np.array([1e5, 1e6])
    sensitivity = np.full((1, 16), 3e13)
    white = np.full((1, 16), 1e-23)
    flicker = np.zeros((1, 16, 2))
    white_part, flicker_part = noise.ring_density(frequency, sensitivity, white, flicker)
    assert white_part == pytest.approx((3e13) ** 2 * 1e-23 / (2 * np.pi * frequency) ** 2, rel=1e-12)
    assert np.all(flicker_part == 0)


def test_flicker_goes_through_the_mean_of_the_sensitivity():
    frequency = np.array([1e5, 1e6])
    phase = np.arange(32) / 32
    flicker = np.broadcast_to(1e-21 * 1e5 / frequency, (1, 32, 2)).copy()
    white = np.zeros((1, 32))
    odd = np.sin(2 * np.pi * phase)[None, :] * 3e13
    _, flicker_part = noise.ring_density(frequency, odd, white, flicker)
    assert np.all(flicker_part < 1e-20 * 1e-21 * (3e13) ** 2)
    offset = odd + 1e13
    _, flicker_part = noise.ring_density(frequency, offset, white, flicker)
    assert flicker_part == pytest.approx((1e13) ** 2 * 1e-21 * 1e5 / frequency / (2 * np.pi * frequency) ** 2, rel=1e-9)


def test_cyclostationary_white_weights_each_phase():
    frequency = np.array([1e6])
    sensitivity = np.array([[1e13, 0.0, 0.0, 0.0]])
    white = np.array([[4e-23, 9e-23, 9e-23, 9e-23]])
    white_part, _ = noise.ring_density(frequency, sensitivity, white, np.zeros((1, 4, 1)))
    assert white_part[0] == pytest.approx((1e13) ** 2 * 4e-23 / 4 / (2 * np.pi * 1e6) ** 2, rel=1e-12)


@pytest.mark.parametrize("breakage", ["negative", "shape"])
def test_garbled_device_noise_raises(breakage):
    frequency = np.array([1e6])
    sensitivity = np.ones((2, 4))
    white = np.ones((2, 4)) * (-1 if breakage == "negative" else 1)
    flicker = np.zeros((2, 4, 1 if breakage == "negative" else 2))
    with pytest.raises(ValueError):
        noise.ring_density(frequency, sensitivity, white, flicker)


# BOOSTER AND INPUTS

def test_booster_kt_over_c():
    kt = noise.BOLTZMANN * 300.0
    expected = 2 * 2 * kt * 200e-15 / (40e-6) ** 2
    assert noise.booster_timing_variance(300.0 - 273.15) == pytest.approx(expected, rel=1e-9)
    assert np.sqrt(expected) == pytest.approx(1.44e-12, rel=0.01)


def test_klu_is_taken_out_of_options_only():
    header = ".option seed=1 method=trap klu noopiter\n.include klu_models.spice\n"
    cleaned = noise._without_klu(header)
    assert ".option seed=1 method=trap noopiter" in cleaned
    assert "klu_models.spice" in cleaned


def test_header_without_supply_raises():
    with pytest.raises(ValueError):
        noise._header_values(".temp 27\n")


RING = """
.subckt vco vdd vss vctrl ibvco ph0
Xstage1 vdd vss ring neg2 pos2 pos1 neg1 vco_stage
Xstage2 vdd vss ring pos1 neg1 pos2 neg2 vco_stage
CWP1 pos1 vss 3f $ wire
.ends vco
.subckt vco_stage vdd vss ring inp inn outp outn
XMNP outn inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ driver
XMPP outn inp ring vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
.ends vco_stage
"""


def test_ring_stage_parse():
    nodes, devices = noise.ring_stage(RING)
    assert nodes == {"vdd": "vdd", "vss": "vss", "ring": "ring", "inp": "neg2", "inn": "pos2", "outp": "pos1", "outn": "neg1"}
    assert [device["name"] for device in devices] == ["XMNP", "XMPP"]
    assert devices[1]["terminals"] == ["outn", "inp", "ring", "vdd"] and devices[1]["params"] == ["w=2", "l=0.15"]
    text, ports, _ = noise.probed_vco(RING)
    assert text.startswith(".subckt noise_vco vdd vss vctrl ibvco ph0 ring neg2 pos2 pos1 neg1\n")
    assert len(noise.ring_stage_count(RING)) == 2


def test_missing_ring_raises():
    with pytest.raises(ValueError):
        noise.ring_stage(RING.replace("vco_stage", "other_stage"))
    with pytest.raises(ValueError):
        noise.subckt(RING, "cp")


def test_raw_reader(tmp_path):
    good = tmp_path / "good.raw"
    good.write_text("Title: t\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n"
                    " 0\t1e3\n\t2e-9\n\n 1\t1e4\n\t1e-9\n")
    vectors = noise.read_raw(good)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])
    bad = tmp_path / "bad.raw"
    bad.write_text(good.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ValueError):
        noise.read_raw(bad)
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "none.raw")


def test_instance_follows_the_cell_ports():
    line = noise.instance(RING, "vco", "xring", {"vdd": "a", "vss": "b", "vctrl": "c", "ibvco": "d", "ph0": "e"})
    assert line == "xring a b c d e vco"
    with pytest.raises(ValueError):
        noise.instance(RING, "vco", "xring", {"vdd": "a", "vss": "b", "vctrl": "c", "ibvco": "d"})


def test_device_vectors_split():
    vectors = {"onoise.m.xdev_0_1.msky130_fd_pr__nfet_01v8": np.array([3e-12, 2e-12]),
               "onoise.m.xdev_0_1.msky130_fd_pr__nfet_01v8.1overf": np.array([2e-12, 1e-12]),
               "onoise.m.xdev_0_10.msky130_fd_pr__nfet_01v8": np.array([5e-12, 5e-12])}
    total, flicker = noise._split(vectors, "onoise.m.xdev_0_1.")
    assert total == pytest.approx([9e-24, 4e-24]) and flicker == pytest.approx([4e-24, 1e-24])
    with pytest.raises(ValueError):
        noise._split(vectors, "onoise.m.xdev_0_10.")


def fake_ring(monkeypatch, per_unit):
    """Ring whose frequency goes as (7 + band) units and rises 25 % a volt."""
    runs = []

    def run(folder, header, cells, vdd, band, vctrl, target, stage, name):
        runs.append((band, vctrl))
        return per_unit * (7 + band) * (1 + 0.25 * (vctrl - 0.9))
    monkeypatch.setattr(noise, "_ring_run", run)
    return runs


def test_search_moves_the_band(monkeypatch):
    runs = fake_ring(monkeypatch, 50e6)
    band, vctrl, frequency, _ = noise.search_vctrl(None, None, None, 1.8, 12, 700e6, None)
    assert band == 7 and frequency == pytest.approx(700e6, rel=2e-3)
    assert 0.35 <= vctrl <= 1.45 and runs[0] == (12, 0.9)


def test_search_without_a_band_raises(monkeypatch):
    fake_ring(monkeypatch, 200e6)
    with pytest.raises(RuntimeError):
        noise.search_vctrl(None, None, None, 1.8, 0, 700e6, None)


def test_device_totals_leave_out_generator_parts():
    one = np.ones(2)
    names = ["onoise_spectrum", "inoise_spectrum", "frequency",
             "onoise.m.xvco.xmpu.msky130_fd_pr__pfet_01v8", "onoise.m.xvco.xmpu.msky130_fd_pr__pfet_01v8.id",
             "onoise.m.xvco.xmpu.msky130_fd_pr__pfet_01v8.1overf",
             "onoise_r.xvco.xrref.x0.rbody", "onoise_r.xvco.xrref.x0.rbody_thermal", "onoise_r.xvco.xrref.x0.rbody_1overf",
             "onoise_d.xvco.xrfix.xd0.dsky130_fd_pr__diode_pw2nd_05v5", "onoise_d.xvco.xrfix.xd0.dsky130_fd_pr__diode_pw2nd_05v5_rs"]
    totals = noise.device_totals({name: one for name in names})
    assert totals == ["onoise.m.xvco.xmpu.msky130_fd_pr__pfet_01v8", "onoise_r.xvco.xrref.x0.rbody",
                      "onoise_d.xvco.xrfix.xd0.dsky130_fd_pr__diode_pw2nd_05v5"]


def test_compose_known_levels():
    frequency = np.array([1e3, 1e9])
    ring = np.array([1e-6, 1e-16])
    parts = noise.compose(frequency, loop(latency_s=0), ring, 0 * ring, np.full(2, 1e-25), 300.0 - 273.15)
    variance = noise.booster_timing_variance(300.0 - 273.15)
    assert parts["booster"][0] == pytest.approx(2 * variance / 50e6 * (2 * np.pi * 700e6) ** 2, rel=1e-4)
    assert parts["pump"][0] == pytest.approx(1e-25 * (2 * np.pi * 14 / 24e-6) ** 2, rel=1e-4)
    assert parts["ring"][1] == pytest.approx(1e-16, rel=1e-3)
    assert parts["ring"][0] < 1e-6 * 1e-6
    assert parts["filter"][0] < parts["booster"][0]
    with pytest.raises(ValueError):
        noise.compose(frequency, {"icp": 24e-6}, ring, ring, ring, 27.0)


def test_rail_check_uses_the_widest_pair_in_the_band():
    tried = [(3, 0.945, 700e6), (1, 0.945, 660e6), (1, 0.855, 645e6), (1, 0.868, 650e6)]
    assert noise._widest(tried, 1) == ((0.945, 660e6), (0.855, 645e6))
    kvco = 15e6 / 0.09
    assert noise._rail_check(tried, 1, 40e-6, kvco / 40e-6) == pytest.approx(1.0)
    assert noise._rail_check(tried, 1, 40e-6, 0.5 * kvco / 40e-6) == pytest.approx(0.5)
    assert noise._rail_check([(1, 0.9, 650e6), (1, 0.91, 652e6)], 1, 40e-6, 1.0) is None
