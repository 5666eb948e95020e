import re
import shutil

import pytest

from oshspur import sim

TEMPERATURES = (-40.0, 27.0, 125.0)
TC1 = -1.47e-3 - 5e-7 * 2000  # the kit's xhigh_po body at nominal sheet resistance
TC2 = 2.7e-6


def kit_ratio(temp):
    delta = temp - 25.0
    return 1 + TC1 * delta + TC2 * delta**2


def test_factor_matches_the_lock():
    assert sim.xhigh_po_temp(27, "nom") == pytest.approx(0.99507, abs=5e-6)
    assert sim.xhigh_po_temp(125, "high") == pytest.approx(0.765, abs=5e-6)
    assert sim.xhigh_po_temp(-40, "low") == pytest.approx(1.16221, abs=5e-6)


def test_factor_rejects_an_unknown_end():
    with pytest.raises(KeyError):
        sim.xhigh_po_temp(27, "typical")


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("xhigh_po")
    steps = []
    for temp in TEMPERATURES:
        factor = sim.xhigh_po_temp(temp, "nom")
        steps += [f"set temp = {temp}", f"alterparam xhigh_po_temp = {factor:.6f}", "alterparam scaled = 1", "reset", "op",
                  f"print -i(vscaled) > scaled_{int(temp)}.txt",
                  "alterparam scaled = 0", f"alterparam xhigh_po_temp = {factor:.6f}", "reset", "op",
                  f"print -i(vscaled) > plain_{int(temp)}.txt"]
    deck = "\n".join([
        "xhigh_po body against temperature",
        sim.header("tt").rstrip(),
        ".param scaled=1",
        "vscaled top 0 1",
        "xr top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={3.56*(scaled*xhigh_po_temp + 1 - scaled)}",
        ".control", *steps, ".endc", ".end", ""])
    sim.run(folder, "deck", deck)
    values = {}
    for kind in ("scaled", "plain"):
        for temp in TEMPERATURES:
            text = (folder / f"{kind}_{int(temp)}.txt").read_text()
            current = float(re.search(r"=\s*([-+0-9.eE]+)", text)[1])
            values[kind, temp] = 1 / current
    return values


def test_scaled_resistor_follows_the_kit(resistances):
    base = resistances["scaled", 27.0] / kit_ratio(27.0)
    for temp in TEMPERATURES:
        assert resistances["scaled", temp] == pytest.approx(base * kit_ratio(temp), rel=0.01), temp
    assert resistances["scaled", -40.0] / resistances["scaled", 125.0] == pytest.approx(kit_ratio(-40) / kit_ratio(125), rel=0.01)


def test_simulator_drops_the_coefficient(resistances):
    # If a later ngspice applies the body's coefficient, the factor counts it twice and must go.
    for temp in TEMPERATURES:
        assert resistances["plain", temp] == pytest.approx(resistances["plain", 27.0], rel=0.005), temp
