import numpy as np
import pytest

from tools import plot_spurs, spurs

CARRIER = 700e6
OFFSET = 50e6
WINDOW = 160e-9


def modulated_clock(beta, offset=OFFSET, phase=0.3, seed=1):
    """A 0 to 1.8 V clock with sinusoidal phase modulation of peak beta, on uneven time points."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 15e-12, 40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 250e-9]
    angle = 2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * offset * time + phase)
    return time, 0.9 + 0.9 * np.tanh(4 * np.sin(angle))


def sidebands(beta, offset=OFFSET):
    time, value = modulated_clock(beta, offset)
    frequency, amplitude = plot_spurs.clock_spectrum(time, value, 40e-9, 40e-9 + WINDOW)
    carrier, level = plot_spurs.relative_dbc(frequency, amplitude)
    return carrier, plot_spurs.sideband_dbc(frequency, level, carrier, offset)


def test_known_sideband():
    beta = 2 * 10 ** (-50 / 20)
    carrier, (lower, upper) = sidebands(beta)
    assert carrier == pytest.approx(CARRIER)
    assert lower == pytest.approx(-50, abs=0.2)
    assert upper == pytest.approx(-50, abs=0.2)


def test_twice_the_modulation_reads_6_db_higher():
    _, (small, _) = sidebands(2 * 10 ** (-60 / 20))
    _, (large, _) = sidebands(4 * 10 ** (-60 / 20))
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.2)


def test_200_mhz_tone_is_not_read_at_50_mhz():
    time, value = modulated_clock(2 * 10 ** (-40 / 20), offset=200e6)
    frequency, amplitude = plot_spurs.clock_spectrum(time, value, 40e-9, 40e-9 + WINDOW)
    carrier, level = plot_spurs.relative_dbc(frequency, amplitude)
    at_50 = plot_spurs.sideband_dbc(frequency, level, carrier, 50e6)
    at_200 = plot_spurs.sideband_dbc(frequency, level, carrier, 200e6)
    assert max(at_50) < -90
    assert at_200[0] == pytest.approx(-40, abs=0.3)


def test_spectrum_refuses_bad_input():
    time, value = modulated_clock(0.01)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        plot_spurs.clock_spectrum(time, broken, 40e-9, 200e-9)
    with pytest.raises(ValueError, match="not inside"):
        plot_spurs.clock_spectrum(time, value, 200e-9, 300e-9)
    with pytest.raises(ValueError, match="does not increase"):
        plot_spurs.clock_spectrum(time[::-1], value, 40e-9, 200e-9)
    frequency = np.arange(0, 1e9, 6.25e6)
    with pytest.raises(ValueError, match="no bin"):
        plot_spurs.sideband_dbc(frequency, np.zeros_like(frequency), 700e6, 53e6)


BENCH = """* band scan at 0.900 V: 3: 671.2 MHz
band = 4
kvco_mhz_per_v = 187.0
window_start_ns = 240
window_cycles = 8
lock_error_ps = 22.1
mean_error_ps = -20.4
spur100_dbc = -80.0
spur150_dbc = -85.0
vctrl_spur50_dbc = -104.2
vctrl_spur200_dbc = -101.0
spur_floor_dbc = -91.00
spur50_dbc = -58.20
spur50_on_floor = 0
spur200_dbc = -91.00
spur200_on_floor = 1
spur50_raw_dbc = -58.2
spur200_raw_dbc = -95.0
cpu_minutes = 30.5
"""


def test_record_copies_the_bench_figures():
    lines = spurs.record_lines(spurs.read_figures(BENCH), 100, 8)
    record = dict(line.split(" = ") for line in lines)
    assert record["spur50_dbc"] == "-58.2"
    assert record["floor_dbc"] == "-91"
    assert record["ripple_spur50_dbc"] == "-104.2"
    assert record["spur200_on_floor"] == "1"
    assert record["steps_per_cycle"] == "100"
    assert record["window_ns"] == "160"


@pytest.mark.parametrize("broken, message", [
    ("spur50_dbc = -58.2x", "not a number"),
    ("spur50_dbc = nan", "nan"),
    ("spur50_dbc: -58.2", "not a figure"),
    ("spur50_dbc = -57.0", "given twice"),
])
def test_garbled_bench_output_fails(broken, message):
    with pytest.raises(ValueError, match=message):
        spurs.read_figures(BENCH + broken + "\n")


def test_missing_figure_or_other_window_fails():
    without = "\n".join(line for line in BENCH.splitlines() if not line.startswith("vctrl_spur50_dbc"))
    with pytest.raises(ValueError, match="vctrl_spur50_dbc"):
        spurs.record_lines(spurs.read_figures(without), 100, 8)
    with pytest.raises(ValueError, match="not 4"):
        spurs.record_lines(spurs.read_figures(BENCH), 100, 4)


def test_plot_reads_commit_and_steps_from_a_record(tmp_path):
    record = tmp_path / "spurs_booster.txt"
    record.write_text("# make spurs: python3 benches/inlock.py --steps 400, commit abc1234\nsteps_per_cycle = 400\n")
    assert plot_spurs.record_source(record) == ("abc1234", 400)
    record.write_text("steps_per_cycle = 400\n# make spurs, commit abc1234\n")
    with pytest.raises(ValueError, match="no commit"):
        plot_spurs.record_source(record)
