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
    gates = dict((name, gates) for name, gates, *_ in devices)["cmp_pair"]
    assert gates == ["ramp", "vh_up", "vh_up", "ramp"]


def test_comparator_nets_stay_local():
    # the PMOS raise tail, d1, d2 and the output; the NMOS sit in the top row
    module = load()
    p_devices, n_devices = module.comparator_devices("up")
    for name, gates, diffs, raised in p_devices:
        assert set(raised) == {"tail_up", "d1_up", "d2_up", "kup"}
    top_nets = {net for _, gates, diffs in n_devices for net in gates + diffs}
    assert top_nets == {"d1_up", "d2_up", "kup", "vss", "f1"}


def test_source_fingers_follow_the_table():
    module = load()
    name, gates, diffs = module.source("cmp_tail", "vbc", "tail_up")
    fingers = module.TRANSISTORS["cmp_tail"][3]
    assert gates == ["vbc"] * fingers and len(diffs) == fingers + 1
    assert diffs[0] == "vdd" and diffs[1] == "tail_up"
    assert diffs.count("tail_up") == fingers // 2 + fingers % 2


def test_raised_nets_leave_at_the_top():
    module = load()
    kind, width, length, _ = module.TRANSISTORS["cmp_pair"]
    cell, info = module.transistor(gdstk.Library(), "pair", kind, width, length,
                                   ["ramp", "vh_up", "vh_up", "ramp"], ["d1", "tail", "d2", "tail", "d1"],
                                   up=("d1", "tail", "d2"))
    assert sorted(net for net, _ in info["connectors"]) == ["ramp", "vh_up"]
    assert sorted(net for net, _ in info["risers"]) == ["d1", "d2", "tail"]
    places = [x for _, x in info["risers"]]
    assert min(abs(a - b) for a in places for b in places if a != b) >= module.CONN_PITCH - 1e-9
    # the risers' met3 ends at the box top, above the upper gate strap
    top = info["box"][3]
    met3 = [p.bounding_box() for p in cell.get_polygons(layer=module.MET3[0], datatype=module.MET3[1])]
    assert sum(1 for (x0, y0), (x1, y1) in met3 if abs(y1 - top) < 1e-6) == 3
    assert top > width + module.STRAP_GAP + module.STRAP


def test_local_clash_sees_a_riser_under_a_lower_row():
    module = load()
    kind, width, length, _ = module.TRANSISTORS["cmp_out"]
    cell, info = module.transistor(gdstk.Library(), "out", kind, width, length, ["d2_up"], ["vss", "kup"])
    left = info["box"][0]
    x = dict(info["connectors"])["kup"] - left
    rows = module.local_rows()
    assert rows["d2"] - rows["k"] >= module.PAD + 0.3
    # a d2 riser runs up past the k row, so a k connector right over it clashes
    assert module.local_clash([(cell, info)], 0.0, [("d2_up", x)])
    # the same riser one connector pitch and a gap away does not
    assert not module.local_clash([(cell, info)], 0.0, [("d2_up", x + 5.0)])
    # nor does a riser of the connector's own net
    assert not module.local_clash([(cell, info)], 0.0, [("kup", x)])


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
