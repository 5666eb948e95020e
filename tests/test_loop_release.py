from pathlib import Path

import numpy as np
import pytest

from oshspur import measure, sim
from tests import bench_modules

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
STEP = 25e-12
VECTORS = ["v(fb)", "v(xpll.ph0)", "v(pump_src)", "v(ref_src)"]

def loop_bench():
    return bench_modules.load("loop")


def stand_in(bench, fb_delay, offset, stop, fb="pulse"):
    """The release's .control block on sources in place of the top: fb every 20 ns from fb_delay, ph0 at 14 times that."""
    fb_source = {"pulse": f"pulse(0 {VDD} {fb_delay:g} 100p 100p 9.9n 20n)", "low": "0"}[fb]
    lines = ["release stand-in", f"vfb fb 0 {fb_source}", "rfb fb 0 1k",
             ".subckt ring", f"vph ph0 0 pulse(0 {VDD} 0.3n 20p 20p {20e-9 / 28 - 20e-12:.6e} {20e-9 / 14:.6e})",
             "rph ph0 0 1k", ".ends", "xpll ring",
             "vpump pump_src 0 0", "rpump pump_src 0 500", "vref ref_src 0 0", "rref ref_src 0 200",
             "vpreset preset_src 0 0", "rpreset preset_src 0 500"]
    return "\n".join(lines + bench.release_control(VECTORS, STEP, VDD, offset, stop)) + "\n"


def released(tmp_path, bench, fb_delay, offset, stop):
    waves = bench.run(tmp_path, stand_in(bench, fb_delay, offset, stop), "release")
    return waves, bench.read_start(tmp_path / "release.start")


@pytest.mark.parametrize("fb_delay, offset", [(7.3e-9, 0.2e-9), (19.0e-9, 0.5e-9)])
def test_release_places_the_pump_and_reference_from_the_feedback_edges(tmp_path, fb_delay, offset):
    bench = loop_bench()
    stop = 30e-9
    waves, start = released(tmp_path, bench, fb_delay, offset, stop)
    first = fb_delay + 50e-12 + (20e-9 if fb_delay + 50e-12 <= 20e-9 else 0)
    assert start["fb_first"] == pytest.approx(first, abs=1e-15)
    assert start["fb_second"] == pytest.approx(first + 20e-9, abs=1e-15)
    assert start["t_pump"] == pytest.approx(first + 3e-9, abs=1e-15)
    assert start["t_ref"] == pytest.approx(first + 20e-9 + offset - 50e-12, abs=1e-15)

    # Sources cross half supply at the placed times, with time points on their corners
    t = waves["time"]
    pump = measure.crossings(t, waves["v(pump_src)"], VDD / 2, "rise")
    ref = measure.crossings(t, waves["v(ref_src)"], VDD / 2, "rise")
    assert pump == pytest.approx([first + 3e-9 + 50e-12], abs=1e-15)
    assert ref[0] == pytest.approx(first + 20e-9 + offset, abs=1e-15)
    for corner in (start["t_pump"], start["t_pump"] + 100e-12, start["t_ref"], start["t_ref"] + 100e-12):
        assert np.min(np.abs(t - corner)) < 1e-18
    assert t[-1] == pytest.approx(start["t_ref"] + stop, abs=1e-15)

    frequency = bench.check_start(start, waves, VDD, offset, stop)
    assert frequency == pytest.approx(14 / 20e-9, rel=1e-6)


def test_release_without_feedback_edges_fails(tmp_path):
    bench = loop_bench()
    with pytest.raises(sim.SimulationError, match="ngspice failed in release"):
        bench.run(tmp_path, stand_in(bench, 0, 0.2e-9, 30e-9, fb="low"), "release")
    assert "no feedback edge between 20 and 60 ns" in (tmp_path / "release.log").read_text()


def square_waves(fb_edges, stop_at):
    t = np.arange(0, stop_at, 5e-12)
    fb = np.zeros_like(t)
    for edge in fb_edges:
        fb[(t >= edge) & (t < edge + 10e-9)] = VDD
    ph0 = np.where((t % (20e-9 / 14)) < 10e-9 / 14, VDD, 0.0)
    return {"time": t, "v(fb)": fb, "v(xpll.ph0)": ph0}


def test_check_start_compares_with_the_waveform():
    bench = loop_bench()
    waves = square_waves([5e-9, 25e-9, 45e-9], 100e-9)
    t = waves["time"]
    edges = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    start = {"fb_first": edges[1], "fb_second": edges[2], "t_pump": edges[1] + 3e-9, "t_ref": edges[2] + 0.15e-9}
    stop = t[-1] - start["t_ref"]
    assert bench.check_start(start, waves, VDD, 0.2e-9, stop) == pytest.approx(14 / 20e-9, rel=1e-3)

    # The reference placed after the wrong edge, a pump 3 ns late, a reference offset of the wrong sign, a short run
    for name, value in (("t_ref", start["t_ref"] - 20e-9), ("t_pump", start["t_pump"] + 3e-9), ("t_ref", edges[2] - 0.25e-9)):
        with pytest.raises(sim.SimulationError, match=name):
            bench.check_start(start | {name: value}, waves, VDD, 0.2e-9, stop)
    with pytest.raises(sim.SimulationError, match="ends at"):
        bench.check_start(start, waves, VDD, 0.2e-9, stop + 20e-12)


def test_check_start_needs_two_edges_before_the_limit():
    bench = loop_bench()
    late = square_waves([5e-9, 25e-9, 65e-9], 100e-9)
    start = {"fb_first": 25.0e-9, "fb_second": 65e-9, "t_pump": 28e-9, "t_ref": 65.15e-9}
    with pytest.raises(sim.SimulationError, match="feedback edges"):
        bench.check_start(start, late, VDD, 0.2e-9, 100e-9 - 65.15e-9)


def test_read_start(tmp_path):
    bench = loop_bench()
    path = tmp_path / "loop.start"
    path.write_text("fb_first = 2.0571234568e-08\nfb_second = 4.0571234568e-08\nt_pump = 2.3571234568e-08\n"
                    "t_ref = 4.0721234568e-08\n")
    start = bench.read_start(path)
    assert list(start) == ["fb_first", "fb_second", "t_pump", "t_ref"]
    assert start["fb_second"] == 4.0571234568e-08 and start["t_ref"] == 4.0721234568e-08

    garbled = {"missing": "fb_first = 2e-08\nfb_second = 4e-08\nt_pump = 2.3e-08\n",
               "twice": "fb_first = 2e-08\nfb_first = 2e-08\nfb_second = 4e-08\nt_pump = 2.3e-08\nt_ref = 4.1e-08\n",
               "word": "fb_first = 2e-08\nfb_second = none\nt_pump = 2.3e-08\nt_ref = 4.1e-08\n",
               "line": "fb_first 2e-08\nfb_second = 4e-08\nt_pump = 2.3e-08\nt_ref = 4.1e-08\n",
               "empty": ""}
    for name, text in garbled.items():
        path.write_text(text)
        with pytest.raises(ValueError):
            bench.read_start(path)
    with pytest.raises(FileNotFoundError):
        bench.read_start(tmp_path / "none.start")


def test_release_deck_keeps_the_top_and_changes_only_the_sources():
    bench = loop_bench()
    preset = {"band": 8, "vctrl": 0.901287}
    fixed = bench.top_deck("h.spice", "c.spice", "ss", 1.71, preset, 23.6e-9, 40.75e-9, 441e-9, "t", bench.TOP_VECTORS)
    released_deck = bench.release_deck("h.spice", "c.spice", "ss", 1.71, preset, 0.2e-9, 380e-9, "t", bench.TOP_VECTORS)
    def circuit(deck):
        return [line for line in deck.split(".tran")[0].splitlines() if not line.startswith(("vpump", "vref"))]

    assert circuit(fixed) == circuit(released_deck)
    assert "vpump pump_src 0 0" in released_deck and "vref ref_src 0 0" in released_deck
    assert "let t_ref = fb_second + 1.500000e-10" in released_deck
    assert "stop when v(fb) ge 0.855" in released_deck
    assert "let t_pump = fb_first + 3.0000e-09" in released_deck
