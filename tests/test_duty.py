from pathlib import Path

import numpy as np
import pytest

from oshspur import duty

PERIOD = 1.25e-9


def clock(duty_fraction, cycles=12, edge=50e-12, period=PERIOD, vdd=1.8):
    """Trapezoid clock from 0 to vdd whose high time at vdd/2 is duty_fraction of the period."""
    corners = [(0.0, 0.0)]
    for k in range(cycles):
        rise = k * period + 0.1 * period
        fall = rise + duty_fraction * period
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    corners.append((cycles * period + 0.2 * period, 0.0))
    time, value = zip(*corners)
    return np.array(time), np.array(value)


# DUTY CYCLE

def test_duty_cycle_reads_45_and_55_percent():
    assert duty.duty_cycle(*clock(0.45), 0.9) == pytest.approx(45.0, abs=1e-6)
    assert duty.duty_cycle(*clock(0.55), 0.9) == pytest.approx(55.0, abs=1e-6)


def test_duty_cycle_of_the_complement():
    time, value = clock(0.45)
    assert duty.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(55.0, abs=1e-6)


def test_duty_cycle_is_not_half_the_high_time():
    # 25 % must not read as 50 % (high time over half period) or 12.5 %.
    assert duty.duty_cycle(*clock(0.25), 0.9) == pytest.approx(25.0, abs=1e-6)


def test_duty_cycle_inside_a_window():
    first_time, first_value = clock(0.40, cycles=10)
    second_time, second_value = clock(0.52, cycles=10)
    time = np.concatenate([first_time, second_time + first_time[-1] + 1e-12])
    value = np.concatenate([first_value, second_value])
    split = first_time[-1]
    assert duty.duty_cycle(time, value, 0.9, stop=split) == pytest.approx(40.0, abs=1e-6)
    assert duty.duty_cycle(time, value, 0.9, start=split) == pytest.approx(52.0, abs=1e-6)


def test_duty_cycle_raises_on_too_few_cycles():
    with pytest.raises(ValueError, match="rising edges"):
        duty.duty_cycle(*clock(0.5, cycles=3), 0.9)


def test_duty_cycle_raises_on_a_flat_output():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        duty.duty_cycle(time, np.full_like(time, 1.8), 0.9)


def test_duty_cycle_raises_on_garbled_input():
    time, value = clock(0.5)
    with pytest.raises(ValueError):
        duty.duty_cycle(time, value[:-1], 0.9)
    with pytest.raises(ValueError):
        duty.duty_cycle(time[::-1], value, 0.9)
    bad = value.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        duty.duty_cycle(time, bad, 0.9)
    with pytest.raises(ValueError, match="empty"):
        duty.duty_cycle(time, value, 0.9, start=5e-9, stop=4e-9)
    with pytest.raises(ValueError):
        duty.duty_cycle([], [], 0.9)


# CHOPPED MEAN

@pytest.mark.parametrize("straight, chopped, kept", [(14, 17, 16), (15, 15, 15), (0, 31, 16), (20, 21, 21), (3, 0, 2)])
def test_chopped_mean_rounds_a_half_up_in_both_orders(straight, chopped, kept):
    assert duty.chopped_mean(straight, chopped) == kept
    assert duty.chopped_mean(chopped, straight) == kept


def test_chopped_mean_takes_whole_floats():
    assert duty.chopped_mean(16.0, 18.0) == 17


@pytest.mark.parametrize("straight, chopped", [(32, 16), (-1, 16), (15.5, 16), ("16", 16), (True, 16), (None, 16)])
def test_chopped_mean_raises_on_a_code_out_of_range(straight, chopped):
    with pytest.raises(ValueError):
        duty.chopped_mean(straight, chopped)
    with pytest.raises(ValueError):
        duty.chopped_mean(chopped, straight)


# RESULT FILES

def test_read_windows(tmp_path):
    path = tmp_path / "duty_windows.txt"
    path.write_text("target start end\n600 3.01797E-07 3.15176E-07\n800 5.62575E-07 5.72586E-07\n")
    windows = duty.read_windows(path)
    assert windows[600] == pytest.approx((3.01797e-7, 3.15176e-7))
    assert windows[800] == pytest.approx((5.62575e-7, 5.72586e-7))


@pytest.mark.parametrize("text", ["", "start end\n600 1e-9 2e-9\n", "target start end\n600 2e-9 1e-9\n",
                                  "target start end\n600 1e-9\n", "target start end\n600 1e-9 x\n",
                                  "target start end\n600 1e-9 2e-9\n600 3e-9 4e-9\n", "target start end\n"])
def test_read_windows_raises_on_garbled_files(tmp_path, text):
    path = tmp_path / "duty_windows.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        duty.read_windows(path)


def test_read_windows_raises_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        duty.read_windows(tmp_path / "none.txt")


def test_read_search(tmp_path):
    path = tmp_path / "duty_search.txt"
    path.write_text("target name value\n600 band 5\n600 vctrl 0.761069\n800 trim 15\n")
    results = duty.read_search(path)
    assert results == {600: {"band": 5.0, "vctrl": pytest.approx(0.761069)}, 800: {"trim": 15.0}}


@pytest.mark.parametrize("text", ["", "target value\n600 5\n", "target name value\n600 band\n",
                                  "target name value\n600 band five\n", "target name value\n600 band 5\n600 band 6\n",
                                  "target name value\n600 band nan\n"])
def test_read_search_raises_on_garbled_files(tmp_path, text):
    path = tmp_path / "duty_search.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        duty.read_search(path)


def test_read_search_raises_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        duty.read_search(tmp_path / "none.txt")


# SEARCH FAILURES

REACHED = {"band": 5, "vctrl": 0.974, "f_mhz": 798.2}


def test_search_failure_passes_a_reached_target():
    assert duty.search_failure(800, REACHED, 0.02) is None
    # unreached is written only when the deck gave up, so even a frequency inside the tolerance fails.
    assert duty.search_failure(800, dict(REACHED, unreached=0), 0.02) is not None


def test_search_failure_names_the_fast_and_the_slow_end():
    fast = duty.search_failure(600, {"band": 0, "vctrl": 0.35, "f_mhz": 714.4, "unreached": 1}, 0.02)
    slow = duty.search_failure(800, {"band": 15, "vctrl": 1.45, "f_mhz": 702.0, "unreached": 1}, 0.02)
    assert "out of the ring's reach" in fast and "fast at 714.4 MHz" in fast and "band 0" in fast
    assert "slow at 702.0 MHz" in slow and "band 15" in slow


def test_search_failure_reads_the_tolerance_on_both_sides():
    # 2.5 % off fails above and below the target; 1.5 % off passes on both sides.
    assert duty.search_failure(600, dict(REACHED, f_mhz=615.0), 0.02) is not None
    assert duty.search_failure(600, dict(REACHED, f_mhz=585.0), 0.02) is not None
    assert duty.search_failure(600, dict(REACHED, f_mhz=609.0), 0.02) is None
    assert duty.search_failure(600, dict(REACHED, f_mhz=591.0), 0.02) is None


def test_search_failure_reports_probes_run_out_and_a_missing_clock():
    assert "ran out of probes" in duty.search_failure(600, dict(REACHED, f_mhz=640.0, unreached=0), 0.02)
    assert "no clock edges" in duty.search_failure(600, dict(REACHED, f_mhz=0.0, unreached=0, no_clock=8), 0.02)


@pytest.mark.parametrize("found", [{"vctrl": 0.9, "f_mhz": 600.0}, {"band": 3, "f_mhz": 600.0},
                                   {"band": 3, "vctrl": 0.9}, dict(REACHED, unreached=2)])
def test_search_failure_raises_on_garbled_results(found):
    with pytest.raises(ValueError):
        duty.search_failure(800, found, 0.02)


def test_search_failure_raises_on_a_bad_tolerance():
    with pytest.raises(ValueError):
        duty.search_failure(800, REACHED, 0)


def test_duty_post_needs_the_deck_cpu_line(tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("duty_post", Path(__file__).resolve().parent.parent / "benches/duty_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    with pytest.raises(ValueError, match="ngspice_cpu_minutes"):
        post.figures(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\nngspice_cpu_minutes = fast\n")
    with pytest.raises(ValueError, match="not a number"):
        post.figures(tmp_path)
    (tmp_path / "run.log").write_text("ngspice_cpu_minutes = 0.2\n")
    with pytest.raises(ValueError, match="did not finish"):
        post.figures(tmp_path)
