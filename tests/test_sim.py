import os

import pytest

from oshspur import sim


def test_runner_returns_the_log_and_writes_the_spiceinit(tmp_path):
    deck = "runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log = sim.run(tmp_path, "check", deck)
    assert "v(a) = 1.000000e+00" in log
    assert (tmp_path / "check.log").read_text() == log
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert sim.CPU_SECONDS["check"] >= 0


def test_runner_raises_on_an_ngspice_error(tmp_path):
    deck = "runner check\nv1 a 0 1\nxq a b nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError, match="ngspice failed in broken"):
        sim.run(tmp_path, "broken", deck)
    assert (tmp_path / "broken.log").exists()


def test_runner_raises_on_a_missing_deck(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run(tmp_path, "absent")


def test_a_caller_pattern_fails_a_log_that_the_default_passes(tmp_path):
    import re
    deck = "runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho singular matrix here\n.endc\n.end\n"
    sim.run(tmp_path, "plain", deck)
    with pytest.raises(sim.SimulationError):
        sim.run(tmp_path, "strict", deck, re.compile(r"singular matrix"))


def test_kit_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sim.SimulationError, match="PDK_ROOT is not set"):
        sim.header("tt")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(sim.SimulationError, match="no sky130A model library"):
        sim.kit_library()


def test_hand_run_setup_writes_header_netlist_and_spiceinit(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    folder, header, netlist, vdd = sim.bench_setup("ss", tmp_path / "run", "unused", ["cp"])
    assert vdd == 1.71
    assert ".temp 125" in header.read_text() and "xhigh_po_temp=0.76500" in header.read_text()
    assert ".subckt cp " in netlist.read_text()
    assert (folder / ".spiceinit").exists()
    with pytest.raises(sim.SimulationError, match="unknown corner"):
        sim.bench_setup("nokit", tmp_path / "other", "unused", ["cp"])


def test_signoff_setup_comes_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert sim.bench_setup("tt", None, "unused", ["cp"]) == (tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.89)
