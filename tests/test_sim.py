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


# DECK STORE

NETLIST = """* two cells
.subckt load a vss
r1 a vss {rload}
.ends load
.subckt spare a vss
r1 a vss 2k
.ends spare
"""

STORED_DECK = """store check
.include "cells.spice"
.param rload=1k
v1 a 0 1
xload a 0 load
.control
op
wrdata out.txt v(a) i(v1)
.endc
.end
"""


def signoff_folder(root, bench, monkeypatch):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_a_deck_that_another_bench_ran_is_read_from_the_store(tmp_path, monkeypatch):
    sim.STORED.clear()
    first = signoff_folder(tmp_path / "run", "one", monkeypatch)
    log = sim.run(first, "deck", STORED_DECK)
    assert "deck" not in sim.STORED and (tmp_path / "run/decks").is_dir()
    second = signoff_folder(tmp_path / "run", "two", monkeypatch)
    assert sim.run(second, "deck", STORED_DECK) == log
    assert sim.STORED["deck"] == str(first.resolve()) and sim.CPU_SECONDS["deck"] == 0.0
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert (second / "deck.log").read_text() == log


def test_the_store_keys_on_the_subcircuits_a_deck_uses(tmp_path, monkeypatch):
    first = signoff_folder(tmp_path / "run", "one", monkeypatch)
    sim.run(first, "deck", STORED_DECK)
    key = sim.deck_key(first, "deck")

    # An edit of a cell the deck does not instantiate leaves the key
    (first / "cells.spice").write_text(NETLIST.replace("r1 a vss 2k", "r1 a vss 3k"))
    assert sim.deck_key(first, "deck") == key

    # An edit of the cell it uses, or of the deck, changes it
    (first / "cells.spice").write_text(NETLIST.replace("{rload}", "{2*rload}"))
    assert sim.deck_key(first, "deck") != key
    (first / "cells.spice").write_text(NETLIST)
    assert sim.deck_key(first, "deck") == key
    (first / "deck.sp").write_text(STORED_DECK.replace("rload=1k", "rload=2k"))
    assert sim.deck_key(first, "deck") != key


def test_the_store_keys_on_the_data_a_deck_reads(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path / "run", "one", monkeypatch)
    (folder / "wave.txt").write_text("0 0\n1n 1\n")
    deck = "data check\nv1 a 0 pwl file=wave.txt\nr1 a 0 1k\n.end\n"
    (folder / "deck.sp").write_text(deck)
    key = sim.deck_key(folder, "deck")
    (folder / "wave.txt").write_text("0 0\n1n 2\n")
    assert sim.deck_key(folder, "deck") != key


def test_a_failed_deck_is_not_stored(tmp_path, monkeypatch):
    broken = "store check\nv1 a 0 1\nxq a b nosuch\n.control\nop\n.endc\n.end\n"
    first = signoff_folder(tmp_path / "run", "one", monkeypatch)
    with pytest.raises(sim.SimulationError):
        sim.run(first, "broken", broken)
    second = signoff_folder(tmp_path / "run", "two", monkeypatch)
    with pytest.raises(sim.SimulationError, match="ngspice failed in broken; see"):
        sim.run(second, "broken", broken)
    assert not [entry for entry in (tmp_path / "run/decks").iterdir() if entry.is_dir()]


def test_a_fault_rerun_reads_the_main_runs_store(tmp_path, monkeypatch):
    main = tmp_path / "oshspur"
    assert sim.store_folder(signoff_folder(main, "model", monkeypatch)) == (main / "decks").resolve()
    fault = signoff_folder(main / "faults/model_r1_type/run", "model", monkeypatch)
    assert sim.store_folder(fault / "fit") == (main / "decks").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    assert sim.store_folder(fault) is None


def test_concurrent_runs_of_one_deck_simulate_it_once(tmp_path, monkeypatch):
    import subprocess
    import sys
    from pathlib import Path
    root = Path(sim.__file__).resolve().parent.parent
    slow = STORED_DECK.replace("op\n", "tran 1n 20u\nop\n")
    script = "import sys; from oshspur import sim; sim.run(sys.argv[1], 'deck', sys.argv[2]); print(sim.STORED.get('deck', 'ran'))"
    runs = []
    for bench in ("one", "two"):
        folder = signoff_folder(tmp_path / "run", bench, monkeypatch)
        env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(root))
        runs.append(subprocess.Popen([sys.executable, "-c", script, str(folder), slow], env=env, stdout=subprocess.PIPE, text=True))
    said = sorted(run.communicate()[0].strip() for run in runs)
    assert all(run.returncode == 0 for run in runs)
    assert said.count("ran") == 1
    assert [text for text in said if text != "ran"][0].endswith(("/spec/one/tt", "/spec/two/tt"))


def test_the_store_keys_on_a_file_named_inside_brackets(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path / "run", "one", monkeypatch)
    (folder / "edges.txt").write_text("0 1\n")
    (folder / "deck.sp").write_text('data check\n.model source d_source(input_file="edges.txt")\n.end\n')
    key = sim.deck_key(folder, "deck")
    (folder / "edges.txt").write_text("0 0\n")
    assert sim.deck_key(folder, "deck") != key
