import importlib.util
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "booster_conv.py"


def load():
    spec = importlib.util.spec_from_file_location("booster_conv_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    module = load()
    path = tmp_path_factory.mktemp("layout") / "booster_conv.gds"
    module.build(path)
    library = gdstk.read_gds(str(path))
    top = library.top_level()
    assert [cell.name for cell in top] == ["booster_conv"]
    return module, top[0]


def squares(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return found


# PORTS

def test_every_port_labelled_once_on_met2(layout):
    module, top = layout
    names = [label.text for label in top.labels if (label.layer, label.texttype) == module.LABEL[module.MET2]]
    assert sorted(names) == sorted(module.PORTS)


# CAPACITORS

def test_mim_units_and_sizes(layout):
    module, top = layout
    sides = squares(top, module.CAPM)
    unit = (module.MIM_UNIT, module.MIM_UNIT)
    assert sides.count(unit) == 25
    assert sides.count((module.MIM_RESERVE, module.MIM_RESERVE)) == 1
    assert sides.count((module.MIM_BIAS, module.MIM_BIAS)) == 2
    assert len(sides) == 28


def test_core_pairs_share_the_centre():
    module = load()
    size = len(module.CORE)
    centre = ((size - 1) / 2, (size - 1) / 2)
    places = {}
    for row, line in enumerate(module.CORE):
        for col, net in enumerate(line):
            if net:
                places.setdefault(net, []).append((row, col))
    for side in ("up", "dn", "ref"):
        pair = places[f"cs_{side}"] + places[f"vh_{side}"]
        assert len(pair) == module.MIM_UNITS["cs"] + module.MIM_UNITS["ch"]
        assert sum(r for r, _ in pair) / len(pair) == centre[0]
        assert sum(c for _, c in pair) / len(pair) == centre[1]
    ramp = places["ramp"]
    assert len(ramp) == module.MIM_UNITS["cr"]
    assert (sum(r for r, _ in ramp) / 2, sum(c for _, c in ramp) / 2) == centre


# TRANSISTORS

def test_interdigitated_pair_alternates_abba():
    module = load()
    devices, _ = module.comparator_devices("up")
    gates = dict((name, gates) for name, gates, _ in devices)["cmp_pair"]
    assert gates == ["ramp", "vh_up", "vh_up", "ramp"]


def test_gate_width_and_length_follow_the_table(tmp_path):
    module = load()
    library = gdstk.Library()
    kind, width, length, fingers = module.TRANSISTORS["tvc_source"]
    gates = ["vbp"] * fingers
    diffs = ["vdd", "src"] * (fingers // 2) + ["vdd"]
    cell, info = module.transistor(library, "probe", kind, width, length, gates, diffs)
    poly = cell.get_polygons(layer=module.POLY[0], datatype=module.POLY[1])
    diff = cell.get_polygons(layer=module.DIFF[0], datatype=module.DIFF[1])
    (dx0, dy0), (dx1, dy1) = diff[0].bounding_box()
    assert round(dy1 - dy0, 3) == width
    fingers_found = [p for p in poly if round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3) == length]
    assert len(fingers_found) == fingers
    assert sorted({net for net, _ in info["connectors"]}) == ["src", "vbp", "vdd"]


def test_gates_and_diffusions_must_agree():
    module = load()
    with pytest.raises(SystemExit):
        module.transistor(gdstk.Library(), "bad", "n", 1, 0.15, ["a", "b"], ["x", "y"])


def test_unknown_net_has_no_track():
    module = load()
    with pytest.raises(SystemExit):
        module.order_tracks({"vdd", "nokit_net"}, True)


def test_array_refuses_unit_counts_it_does_not_draw():
    module = load()
    module.MIM_UNITS["cr"] = 4
    library = gdstk.Library()
    with pytest.raises(SystemExit):
        module.mim_array(module.Drawing(library.new_cell("array")), 0, 0)


# ROUTING

def test_array_sits_between_converters_and_comparators():
    module = load()
    names = [name for name, *_ in module.groups()]
    assert names.index("tvc_ref") < names.index("array") < names.index("cmp_ref")


def test_quiet_columns_keep_their_gap():
    module = load()
    normal = module.spacing("kup", "f1")
    assert module.spacing("ramp", "kup") - normal >= 1.0
    assert module.spacing("kup", "ramp") == module.spacing("ramp", "kup")
    assert module.spacing("d2_up", "kup") - normal >= 1.0
    assert module.spacing("tail_up", "d1_up") == normal
    assert module.spacing("vh_up", "vh_up") == normal


def test_sensitive_device_columns_stand_apart(layout):
    module, _ = layout
    kind, width, length, _ = module.TRANSISTORS["cmp_pair"]
    cell, info = module.transistor(gdstk.Library(), "pair", kind, width, length,
                                   ["ramp", "vh_up", "vh_up", "ramp"], ["d1", "tail", "d2", "tail", "d1"])
    places = dict(info["connectors"])
    for net in ("d1", "tail", "d2"):
        assert abs(places[net] - places["ramp"]) >= module.CONN + module.QUIET_GAP - 1e-9
        assert abs(places[net] - places["vh_up"]) >= module.CONN + module.QUIET_GAP - 1e-9
