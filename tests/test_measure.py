import numpy as np
import pytest

from oshspur import (
    band_overlap,
    crossings,
    frequency,
    kvco,
    lock_error,
    phase_errors,
    read_table,
    read_wrdata,
    ripple_pp,
    tuning_range,
)

REF_PERIOD = 20e-9


def pulse_train(cycles):
    """Piecewise-linear 0/1 pulses in ns: rising through 0.5 at k + 0.75, falling at k + 1."""
    corners = [(0.0, 0.0)]
    for k in range(cycles):
        corners += [(k + 0.70, 0.0), (k + 0.80, 1.0), (k + 0.95, 1.0), (k + 1.05, 0.0)]
    time, value = zip(*corners)
    return np.array(time) * 1e-9, np.array(value)


def bands_from_ranges(ranges):
    """Band table with two points per band spanning each (bottom, top) range."""
    return {band: [(0.35, bottom), (1.45, top)] for band, (bottom, top) in enumerate(ranges)}


# READERS

WRDATA = (
    " time            v(ref)          v(fb)          \n"
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
    " 1.00000000e-11  9.00000000e-01  9.00000000e-01 \n"
    " 2.00000000e-11  1.80000000e+00  0.00000000e+00 \n"
)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    data = read_wrdata(path)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["time"] == pytest.approx([0, 10e-12, 20e-12])
    assert data["v(ref)"] == pytest.approx([0, 0.9, 1.8])
    assert data["v(fb)"] == pytest.approx([1.8, 0.9, 0])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError), match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("bad_line", [
    " 3.00000000e-11  1.8 \n",
    " 3.00000000e-11  1.8  0.0  0.0 \n",
    " 3.00000000e-11  high  0.0 \n",
    " 3.00000000e-11  nan  0.0 \n",
])
def test_read_wrdata_garbled(tmp_path, bad_line):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA + bad_line)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_without_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("".join(WRDATA.splitlines(keepends=True)[1:]))
    with pytest.raises(ValueError, match="vector names"):
        read_wrdata(path)


def test_read_wrdata_header_only(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA.splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(path)


def test_read_table_comma_and_space(tmp_path):
    path = tmp_path / "map.csv"
    path.write_text("# band map\nband, vctrl, f_mhz\n0, 0.35, 612.5\n0, 1.45 ,700\n")
    table = read_table(path, ["band", "f_mhz"])
    assert set(table) == {"band", "f_mhz"}
    assert table["f_mhz"] == pytest.approx([612.5, 700])
    path.write_text("band vctrl f_mhz\n# comment between rows\n3 0.35 612.5\n")
    assert read_table(path, ["vctrl"])["vctrl"] == pytest.approx([0.35])


@pytest.mark.parametrize("text, message", [
    ("band,vctrl\n0,0.35\n", "f_mhz"),
    ("band,vctrl,f_mhz\n0,0.35,fast\n", "not a number"),
    ("band,vctrl,f_mhz\n0,0.35\n", "fields"),
    ("band,vctrl,f_mhz\n", "no data"),
    ("# nothing\n", "header"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "map.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path, ["band", "vctrl", "f_mhz"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError), match="absent.csv"):
        read_table(tmp_path / "absent.csv", ["band"])


# CROSSINGS AND FREQUENCY

def test_crossings_rise_and_fall_apart():
    time, value = pulse_train(4)
    rises = crossings(time, value, 0.5, "rise")
    falls = crossings(time, value, 0.5, "fall")
    assert rises == pytest.approx((np.arange(4) + 0.75) * 1e-9, abs=1e-15)
    assert falls == pytest.approx((np.arange(4) + 1.0) * 1e-9, abs=1e-15)


def test_crossings_interpolates():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 1.0, 0.0]
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_touch_is_no_edge():
    assert crossings([0, 1, 2], [1.0, 0.5, 1.0], 0.5, "fall").size == 0
    assert crossings([0, 1, 2], [1.0, 0.5, 1.0], 0.5, "rise").size == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([], [], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_bad_input(time, value, edge):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, edge)


def test_frequency_sine_700mhz():
    f = 700e6
    time = np.arange(0, 20 / f, 1 / (50 * f))
    value = 0.9 + 0.9 * np.sin(2 * np.pi * f * time + 0.3)
    assert frequency(time, value, 0.9) == pytest.approx(f, rel=1e-3)


def test_frequency_skips_start_up():
    # Five rising edges fall in the slow start and must all be skipped
    slow = np.arange(0, 4e-9, 5e-12)
    fast = np.arange(4e-9, 12e-9, 5e-12)
    time = np.concatenate([slow, fast])
    value = np.concatenate([np.sin(2 * np.pi * 1e9 * slow), np.sin(2 * np.pi * 2e9 * fast)])
    assert frequency(time, value, 0.0, skip=5) == pytest.approx(2e9, rel=1e-3)


def test_frequency_too_few_edges():
    time, value = pulse_train(3)
    with pytest.raises(ValueError, match="rising crossings"):
        frequency(time, value, 0.5, skip=2)


# PHASE ERROR AND LOCK

def test_phase_errors_sign():
    ref = np.arange(20) * REF_PERIOD
    assert phase_errors(ref, ref + 120e-12) == pytest.approx(np.full(20, 120e-12))
    assert phase_errors(ref, ref - 120e-12) == pytest.approx(np.full(20, -120e-12))


def test_phase_errors_nearest_edge():
    ref = np.array([0.0, 20e-9, 40e-9])
    fb = np.array([1e-9, 19e-9, 45e-9])
    assert phase_errors(ref, fb) == pytest.approx([1e-9, -1e-9, 5e-9])


@pytest.mark.parametrize("ref, fb", [([], [1.0]), ([1.0], []), ([2.0, 1.0], [1.0]), ([1.0], [1.0, np.inf])])
def test_phase_errors_bad_input(ref, fb):
    with pytest.raises(ValueError):
        phase_errors(ref, fb)


@pytest.mark.parametrize("worst_at", [0, -1])
def test_lock_error_picks_worst(worst_at):
    ref = np.arange(40) * REF_PERIOD
    offsets = np.full(40, 30e-12)
    offsets[:24] = 2e-9
    window = offsets[-16:]
    window[worst_at] = -90e-12
    offsets[-16:] = window
    assert lock_error(ref, ref + offsets) == pytest.approx(90e-12)


def test_lock_error_run_ends_before_last_fb_edge():
    ref = np.arange(20) * REF_PERIOD
    assert lock_error(ref, ref[:-1] + 120e-12) == pytest.approx(120e-12)


def test_lock_error_lost_feedback():
    ref = np.arange(40) * REF_PERIOD
    fb = ref[:30] + 50e-12
    with pytest.raises(ValueError, match="feedback"):
        lock_error(ref, fb)


def test_lock_error_slipped_edge():
    ref = np.arange(40) * REF_PERIOD
    fb = ref + 50e-12
    fb[30] += 0.6 * REF_PERIOD
    with pytest.raises(ValueError, match="half a period"):
        lock_error(ref, fb)


def test_lock_error_feedback_at_double_rate():
    ref = np.arange(40) * REF_PERIOD
    fb = np.arange(80) * REF_PERIOD / 2 + 50e-12
    with pytest.raises(ValueError, match="feedback edges"):
        lock_error(ref, fb)


def test_lock_error_too_short():
    ref = np.arange(10) * REF_PERIOD
    with pytest.raises(ValueError):
        lock_error(ref, ref + 50e-12, cycles=16)


# RIPPLE

def test_ripple_pp_after_settling():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.9 + 0.5 * np.exp(-time / 50e-9) + 1e-3 * np.sin(2 * np.pi * 200e6 * time)
    assert ripple_pp(time, value, 0.8e-6) == pytest.approx(2e-3, rel=1e-2)


def test_ripple_pp_bad_input():
    with pytest.raises(ValueError):
        ripple_pp([0, 1, 2], [0, 1, 2], 5)
    with pytest.raises(ValueError):
        ripple_pp([0, 2, 1], [0, 1, 2], 0)


# BANDS

@pytest.mark.parametrize("narrow_first", [True, False])
def test_band_overlap_least_pair(narrow_first):
    # Overlaps of 50 %, 80 % and 25 % of the narrower span, least at one end
    ranges = [(560, 660), (610, 710), (630, 730), (705, 805)]
    if narrow_first:
        ranges = [(900 + 600 - top, 900 + 600 - bottom) for bottom, top in reversed(ranges)]
    least, pair = band_overlap(bands_from_ranges(ranges))
    assert least == pytest.approx(25.0)
    assert pair == ((0, 1) if narrow_first else (2, 3))


def test_band_overlap_gap_is_negative():
    least, pair = band_overlap(bands_from_ranges([(600, 700), (720, 820)]))
    assert least == pytest.approx(-20.0)
    assert pair == (0, 1)


def test_band_overlap_ignores_bands_out_of_range():
    # Bands 0 and 1 both lie below 600 MHz, so the gap between them does not count
    ranges = [(300, 350), (400, 500), (480, 620), (590, 700)]
    least, pair = band_overlap(bands_from_ranges(ranges))
    assert least == pytest.approx(20.0)
    assert pair == (1, 2)


@pytest.mark.parametrize("table", [
    {},
    {0: [(0.35, 600), (1.45, 700)]},
    {0: [(0.35, 600)], 1: [(0.35, 650), (1.45, 750)]},
    {0: [(0.35, 600), (1.45, np.nan)], 1: [(0.35, 650), (1.45, 750)]},
    {0: [(0.35, 600), (1.45, 600)], 1: [(0.35, 650), (1.45, 750)]},
])
def test_band_overlap_bad_table(table):
    with pytest.raises(ValueError):
        band_overlap(table)


def test_tuning_range():
    table = bands_from_ranges([(560, 660), (705, 805)])
    table[1].append((0.9, 810))
    assert tuning_range(table) == (560.0, 810.0)
    with pytest.raises(ValueError):
        tuning_range({})


def test_kvco_slope():
    vctrl = np.linspace(0.35, 1.45, 5)
    points = list(zip(vctrl, 650 + 160 * (vctrl - 0.35)))
    assert kvco(points) == pytest.approx(160.0)
    assert kvco(list(zip(vctrl, 650 - 160 * vctrl))) == pytest.approx(-160.0)


def test_kvco_bad_points():
    with pytest.raises(ValueError):
        kvco([(0.9, 700)])
    with pytest.raises(ValueError):
        kvco([(0.9, 700), (0.9, 720)])
