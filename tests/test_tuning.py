import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oshspur.tuning import band_kvco, kvco_over_f, kvco_spread, map_difference, target_band

ROOT = Path(__file__).resolve().parent.parent
WINDOW = np.linspace(0.35, 1.45, 7)


def exponential(f_mid, gain):
    """A band whose Kvco/f is exactly gain per volt, f_mid at the window's middle."""
    return [(v, f_mid * math.exp(gain * (v - 0.9))) for v in WINDOW]


def linear(f_mid, slope):
    return [(v, f_mid + slope * (v - 0.9)) for v in WINDOW]


# KVCO/F

def test_kvco_over_f_exponential():
    vctrl, gain = kvco_over_f(*zip(*exponential(700, 0.25)))
    assert np.allclose(gain, 0.25, rtol=2e-3)
    assert vctrl[0] == pytest.approx(0.35)


def test_kvco_over_f_linear_known_values():
    # f = 700 + 175 (v - 0.9): Kvco/f is 175 / f at each point
    _, gain = kvco_over_f(*zip(*linear(700, 175)))
    f_mhz = 700 + 175 * (WINDOW - 0.9)
    assert np.allclose(gain, 175 / f_mhz, rtol=1e-9)
    assert gain[0] > gain[-1]


def test_kvco_over_f_sorts_points():
    points = exponential(700, 0.3)[::-1]
    vctrl, gain = kvco_over_f(*zip(*points))
    assert np.all(np.diff(vctrl) > 0)
    assert np.allclose(gain, 0.3, rtol=2e-3)


def test_kvco_over_f_falling_band_is_negative():
    _, gain = kvco_over_f(*zip(*linear(700, -175)))
    assert np.all(gain < 0)


@pytest.mark.parametrize("points", [
    [(0.35, 600), (1.45, 700)],
    [(0.35, 600), (0.35, 610), (1.45, 700)],
    [(0.35, 600), (0.9, 0), (1.45, 700)],
    [(0.35, 600), (0.9, float("nan")), (1.45, 700)],
])
def test_kvco_over_f_bad_points(points):
    with pytest.raises(ValueError):
        kvco_over_f(*zip(*points))


# SPREAD OVER THE WINDOW

def test_spread_of_linear_band():
    # Kvco/f = 175 / f, so the spread is f_mid / f_min - 1 at the bottom of the window
    table = {0: linear(700, 175)}
    spread, band = kvco_spread(table)
    assert spread == pytest.approx(100 * (700 / (700 - 175 * 0.55) - 1), rel=1e-6)
    assert band == 0


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_spread_picks_worst_band(order):
    flat, bent = order
    table = {flat: exponential(700, 0.25), bent: linear(760, 190)}
    spread, band = kvco_spread(table)
    assert band == bent
    assert spread > 10


def test_band_kvco_mid_value():
    gains = band_kvco({0: exponential(500, 0.2), 1: exponential(800, 0.3)})
    assert gains[0][0] == pytest.approx(0.2, rel=2e-3)
    assert gains[1][0] == pytest.approx(0.3, rel=2e-3)
    assert gains[1][1] < 0.01


def test_band_kvco_rejects_falling_band():
    with pytest.raises(ValueError, match="does not tune"):
        band_kvco({0: linear(700, -175)})


@pytest.mark.parametrize("table", [{}, {"a": exponential(700, 0.25)}, {0: [(0.35, 600)]}, None])
def test_spread_bad_table(table):
    with pytest.raises(ValueError):
        kvco_spread(table)


# TARGET BAND

@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_target_band_nearest_mid(order):
    below, above = order
    table = {below: exponential(690, 0.25), above: exponential(730, 0.25)}
    assert target_band(table) == below
    assert target_band(table, 725) == above


# POST SCRIPT

def write_run(folder, table, log="Total elapsed time (seconds) = 900.0\nngspice_cpu_minutes = 2.50\n"):
    rows = ["band vctrl f_mhz"] + [f"{band} {v} {f}" for band, points in table.items() for v, f in points]
    (folder / "vco_freq.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/vco_post.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_post_figures(tmp_path):
    table = {band: exponential(500 * 1.05**band, 0.25) for band in range(16)}
    table[9] = linear(500 * 1.05**9, 0.25 * 500 * 1.05**9)
    write_run(tmp_path, table)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["kvco_spread_band"] == 9
    assert values["kvco_spread_pct"] == pytest.approx(100 * (1 / (1 - 0.25 * 0.55) - 1), abs=0.06)
    assert values["kvco_mid_per_v"] == pytest.approx(0.25, rel=1e-2)
    assert values["f_min_mhz"] == pytest.approx(500 * math.exp(-0.25 * 0.55), rel=1e-3)
    assert 2.5 <= values["cpu_minutes"] < 2.6
    assert "map_difference_pct" not in values


def test_post_time_only(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 300.0\nngspice_cpu_minutes = 1.50\n")
    done = post(tmp_path, "--time-only")
    assert done.returncode == 0, done.stderr
    assert list(figures(done.stdout)) == ["cpu_minutes"]
    assert 1.5 <= figures(done.stdout)["cpu_minutes"] < 1.6


@pytest.mark.parametrize("log", ["Total elapsed time (seconds) = 150.0\n", "ngspice_cpu_minutes = soon\n"])
def test_post_missing_or_garbled_time(tmp_path, log):
    write_run(tmp_path, {band: exponential(500 * 1.05**band, 0.25) for band in range(16)}, log=log)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "ngspice_cpu_minutes" in done.stderr


def test_post_short_band(tmp_path):
    table = {band: exponential(500 * 1.05**band, 0.25) for band in range(16)}
    table[4] = table[4][:-1]
    write_run(tmp_path, table)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "points" in done.stderr


def test_post_missing_map(tmp_path):
    (tmp_path / "run.log").write_text("ngspice_cpu_minutes = 1.50\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "vco_freq.txt" in done.stderr


def test_post_writes_band_map(tmp_path):
    table = {band: exponential(500 * 1.05**band, 0.25) for band in range(16)}
    write_run(tmp_path, table)
    out = tmp_path / "map.csv"
    done = post(tmp_path, "--csv", out, "--source", "vco bench at tt")
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "# generated file, do not edit: vco bench at tt"
    assert lines[1] == "band,vctrl,f_mhz"
    assert len(lines) == 2 + 16 * len(WINDOW)
    band, vctrl, f_mhz = lines[2].split(",")
    assert (band, vctrl) == ("0", "0.3500")
    assert float(f_mhz) == pytest.approx(500 * math.exp(-0.25 * 0.55), abs=0.01)


def test_post_csv_needs_source(tmp_path):
    write_run(tmp_path, {band: exponential(500 * 1.05**band, 0.25) for band in range(16)})
    done = post(tmp_path, "--csv", tmp_path / "map.csv")
    assert done.returncode != 0
    assert not (tmp_path / "map.csv").exists()


def test_post_against_written_map(tmp_path):
    table = {band: exponential(500 * 1.05**band, 0.25) for band in range(16)}
    write_run(tmp_path, table)
    assert post(tmp_path, "--csv", tmp_path / "map.csv", "--source", "first run").returncode == 0
    table[6] = [(v, f * (1.002 if i == 3 else 1)) for i, (v, f) in enumerate(table[6])]
    write_run(tmp_path, table)
    done = post(tmp_path, "--against", tmp_path / "map.csv")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["map_difference_pct"] == pytest.approx(0.2, abs=0.002)
    assert (values["map_difference_band"], values["map_difference_vctrl"]) == (6, pytest.approx(0.9))


# MAP DIFFERENCE

@pytest.mark.parametrize("scale", [1.003, 0.997])
def test_map_difference_either_sign(scale):
    reference = {0: exponential(600, 0.25), 1: exponential(650, 0.25)}
    table = {0: exponential(600, 0.25), 1: [(v, f * (scale if v > 1.4 else 1)) for v, f in exponential(650, 0.25)]}
    difference, (band, vctrl) = map_difference(table, reference)
    assert difference == pytest.approx(0.3, rel=1e-6)
    assert (band, vctrl) == (1, pytest.approx(1.45))


@pytest.mark.parametrize("order", [(1.001, 1.004), (1.004, 1.001)])
def test_map_difference_picks_the_larger(order):
    reference = {0: exponential(600, 0.25), 1: exponential(650, 0.25)}
    table = {band: [(v, f * order[band]) for v, f in reference[band]] for band in (0, 1)}
    difference, (band, _) = map_difference(table, reference)
    assert difference == pytest.approx(0.4, rel=1e-6)
    assert band == order.index(1.004)


def test_map_difference_needs_the_same_points():
    reference = {0: exponential(600, 0.25)}
    with pytest.raises(ValueError):
        map_difference({0: exponential(600, 0.25)[:-1]}, reference)
    with pytest.raises(ValueError):
        map_difference({1: exponential(600, 0.25)}, reference)
