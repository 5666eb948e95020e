import json

import numpy as np
import pytest

from tools import model_n_sweep

PERIOD = 20e-9


def edges_with_offset(offset, count=200):
    ref = np.arange(1, count + 1) * PERIOD
    return {"ref_d": ref, "fb_d": ref + offset}, float(ref[-1])


@pytest.mark.parametrize("offset", [30e-12, -45e-12])
def test_final_errors_keep_sign(offset):
    edges, t_stop = edges_with_offset(offset)
    mean, largest = model_n_sweep.final_errors(edges, t_stop)
    assert mean == pytest.approx(offset, abs=1e-15)
    assert largest == pytest.approx(abs(offset), abs=1e-15)


def test_final_errors_read_only_the_last_window():
    edges, t_stop = edges_with_offset(10e-12)
    early = edges["ref_d"] < t_stop - 2e-6
    edges["fb_d"] = np.where(early, edges["ref_d"] + 2e-9, edges["fb_d"])
    assert model_n_sweep.final_errors(edges, t_stop)[1] == pytest.approx(10e-12, abs=1e-15)


def test_final_errors_need_edges():
    edges, t_stop = edges_with_offset(10e-12, count=5)
    with pytest.raises(ValueError):
        model_n_sweep.final_errors(edges, t_stop)
    with pytest.raises(ValueError):
        model_n_sweep.final_errors({"ref_d": edges["ref_d"]}, t_stop)


def rows(low_pm, high_pm):
    return [{"n": 13, "end": "low", "bw_hz": 1.0e6, "pm_deg": low_pm, "band": 3, "code": 4},
            {"n": 13, "end": "high", "bw_hz": 2.5e6, "pm_deg": high_pm, "band": 3, "code": 4},
            {"n": 14, "end": "low", "bw_hz": 9e6, "pm_deg": 10.0, "band": 5, "code": 5},
            {"n": 14, "end": "high", "bw_hz": 9e6, "pm_deg": 10.0, "band": 5, "code": 5}]


@pytest.mark.parametrize("low_pm, high_pm", [(55.0, 62.0), (62.0, 55.0)])
def test_span_takes_the_smaller_margin(low_pm, high_pm):
    figures = model_n_sweep.span_figures(rows(low_pm, high_pm), 13)
    assert figures["pm_deg"] == 55.0
    assert (figures["bw_low_hz"], figures["bw_high_hz"]) == (1.0e6, 2.5e6)
    assert (figures["band"], figures["code"]) == (3, 4)


def test_span_needs_both_ends():
    with pytest.raises(ValueError):
        model_n_sweep.span_figures(rows(50.0, 50.0)[1:], 13)


def test_fit_file_checked(tmp_path):
    fit = {key: 1.0 for key in model_n_sweep.FIT_KEYS} | {"corner": "ss"}
    path = tmp_path / "model_fit.json"
    path.write_text(json.dumps(fit))
    assert model_n_sweep.read_fit(path, "ss")["corner"] == "ss"
    with pytest.raises(ValueError):
        model_n_sweep.read_fit(path, "ff")
    with pytest.raises(ValueError):
        model_n_sweep.read_fit(tmp_path / "missing.json", "ss")
    path.write_text("{not json")
    with pytest.raises(ValueError):
        model_n_sweep.read_fit(path, "ss")
    path.write_text(json.dumps({"corner": "ss", "vdd": 1.71}))
    with pytest.raises(ValueError):
        model_n_sweep.read_fit(path, "ss")
