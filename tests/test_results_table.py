import pytest

from tools.results_table import met, read_values, worst


def test_worst_of_a_max_row_in_both_orders():
    spec = {"max": 100}
    assert worst(spec, [(40.0, ""), (90.0, "")]) == 90.0
    assert worst(spec, [(90.0, ""), (40.0, "")]) == 90.0


def test_worst_of_a_min_row_in_both_orders():
    spec = {"min": 45}
    assert worst(spec, [(61.0, ""), (50.0, "")]) == 50.0
    assert worst(spec, [(50.0, ""), (61.0, "")]) == 50.0


def test_worst_of_a_band_row_is_furthest_from_the_middle():
    spec = {"min": 48, "max": 52}
    assert worst(spec, [(49.0, ""), (51.5, "")]) == 51.5
    assert worst(spec, [(51.5, ""), (47.0, "")]) == 47.0


def test_met_sides():
    assert met({"max": 14}, 13.9) and not met({"max": 14}, 14.1)
    assert met({"min": 1.5, "max": 2.5}, 1.5) and not met({"min": 1.5, "max": 2.5}, 1.49)


def test_samples_fold_into_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstatic_phase,tt/1,12,ps,schematic\nstatic_phase,tt/2,-30,ps,schematic\n")
    assert read_values(path) == {"static_phase": {"tt": [(12.0, "schematic"), (-30.0, "schematic")]}}


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nlock,tt,fast\n")
    with pytest.raises(ValueError):
        read_values(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nlock,3\n")
    with pytest.raises(ValueError):
        read_values(path)
