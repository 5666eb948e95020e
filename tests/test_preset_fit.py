import numpy as np
import pytest

from model import behaviour
from model import fit as blocks

R1, C1, C2 = 26e3, 30e-12, 1.25e-12
LEVELS = {"vpre": 0.86, "vlo": 0.375, "vhi": 1.35}


def preset_run(r_mid=5e3, r_bottom=2e3, r_top=6e3, r_switch=1.5e3, end=8e-6):
    """vctrl of benches/preset.sp from the model itself: mid, bottom, top, mid, 2 us each."""
    resistance = {"vpre": r_mid, "vlo": r_bottom, "vhi": r_top}
    time = np.arange(0, end, 2e-9)
    vctrl = np.full(time.size, LEVELS["vpre"])
    held = LEVELS["vpre"]
    for start, _, after in blocks.PRESET_STEPS:
        part = time >= start
        vctrl[part] = blocks.preset_response(time[part] - start, held, held, LEVELS[after], resistance[after],
                                             r_switch, R1, C1, C2)
        held = float(vctrl[part][-1]) if part.any() else held
    waves = {"time": time, "v(vctrl)": vctrl}
    waves |= {f"v({name})": np.full(time.size, level) for name, level in LEVELS.items()}
    return waves


def test_response_of_a_single_plate_is_one_time_constant():
    # A tiny switch ties both plates to the level node, so C1 + C2 charge through the level's resistance.
    tau = 4e3 * (C1 + C2)
    value = blocks.preset_response(np.array([0.0, tau, 3 * tau]), 1.0, 1.0, 0.0, 4e3, 1e-3, R1, C1, C2)
    assert value == pytest.approx([1.0, np.exp(-1), np.exp(-3)], rel=1e-3)


def test_response_moves_vctrl_before_the_plate():
    # vctrl sits on C2 behind its own switch, so it leads C1's plate at first.
    early = blocks.preset_response(np.array([20e-9]), 1.0, 1.0, 0.0, 4e3, 2e3, R1, C1, C2)[0]
    plate_only = np.exp(-20e-9 / (6e3 * (C1 + C2)))
    assert early < plate_only - 0.05


def test_fit_recovers_each_level_and_the_switch():
    result = blocks.fit_preset(preset_run(), R1, C1, C2)
    assert result["preset_r_mid"] == pytest.approx(5e3, rel=0.03)
    assert result["preset_r_bottom"] == pytest.approx(2e3, rel=0.03)
    assert result["preset_r_top"] == pytest.approx(6e3, rel=0.03)
    assert result["preset_r_switch"] == pytest.approx(1.5e3, rel=0.05)
    assert result["preset_fit_error"] < 0.01


def test_fit_keeps_the_levels_apart():
    result = blocks.fit_preset(preset_run(r_bottom=6e3, r_top=2e3), R1, C1, C2)
    assert result["preset_r_bottom"] == pytest.approx(6e3, rel=0.03)
    assert result["preset_r_top"] == pytest.approx(2e3, rel=0.03)


def test_fit_sees_a_slower_ladder():
    result = blocks.fit_preset(preset_run(r_mid=10e3), R1, C1, C2)
    assert result["preset_r_mid"] == pytest.approx(10e3, rel=0.03)


def test_fit_rejects_a_short_run():
    with pytest.raises(ValueError, match="ended early"):
        blocks.fit_preset(preset_run(end=6.5e-6), R1, C1, C2)


def test_fit_rejects_a_level_that_is_not_reached():
    waves = preset_run()
    waves["v(vctrl)"] = np.where(waves["time"] >= 4e-6, waves["v(vctrl)"] - 0.05, waves["v(vctrl)"])
    with pytest.raises(ValueError):
        blocks.fit_preset(waves, R1, C1, C2)


def test_fit_rejects_a_shape_it_cannot_follow():
    waves = preset_run()
    time, vctrl = waves["time"], waves["v(vctrl)"].copy()
    # A linear slew to the top level over 1.5 us in place of the RC settling
    part = (time >= 4e-6) & (time < 5.5e-6)
    low = float(np.interp(4e-6 - 1e-9, time, vctrl))
    vctrl[part] = low + (LEVELS["vhi"] - low) * (time[part] - 4e-6) / 1.5e-6
    vctrl[(time >= 5.5e-6) & (time < 6e-6)] = LEVELS["vhi"]
    waves["v(vctrl)"] = vctrl
    with pytest.raises(ValueError, match="misses its fit"):
        blocks.fit_preset(waves, R1, C1, C2)


def test_fit_needs_every_level():
    waves = preset_run()
    del waves["v(vhi)"]
    with pytest.raises(KeyError):
        blocks.fit_preset(waves, R1, C1, C2)


def test_preset_deck_takes_the_bench_circuit_with_the_run_models(tmp_path):
    text = blocks.preset_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert "../cells" not in text
    assert "XLPF vdd 0 vctrl vpre vlo vhi preset preset_sel0 preset_sel1 lpf" in text
    assert "wrdata preset.txt v(vctrl) v(vpre) v(vlo) v(vhi)" in text


def test_preset_source_picks_each_level():
    fit = {"preset_r_mid": 5e3, "preset_r_bottom": 2e3, "preset_r_top": 6e3, "preset_r_switch": 1.5e3}
    expression = behaviour.preset_source(fit, 1.8)
    assert expression == "(v(preset_sel0)>0.9?2000:(v(preset_sel1)>0.9?6000:5000))"


def test_preset_source_needs_the_fit():
    with pytest.raises(ValueError, match="fit the blocks again"):
        behaviour.preset_source({"preset_r_mid": 5e3}, 1.8)
    fit = {"preset_r_mid": 5e3, "preset_r_bottom": 0.0, "preset_r_top": 6e3, "preset_r_switch": 1.5e3}
    with pytest.raises(ValueError, match="not positive"):
        behaviour.preset_source(fit, 1.8)
