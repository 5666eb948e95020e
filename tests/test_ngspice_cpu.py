import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from oshspur.ngspice_cpu import ngspice_seconds, read_stat

SCRIPT = Path(__file__).resolve().parent.parent / "oshspur" / "ngspice_cpu.py"


def process(proc, pid, name, parent, user, system):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    tail = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 30
    (folder / "stat").write_text(f"{pid} ({name}) {' '.join(tail)}\n")


def test_known_ticks(tmp_path):
    process(tmp_path, 40, "ngspice", 1, user=12000, system=600)
    process(tmp_path, 41, "sh", 40, user=5, system=5)
    process(tmp_path, 42, "python3", 41, user=30, system=2)
    assert ngspice_seconds(42, tmp_path, ticks=100) == pytest.approx(126.0)


def test_user_and_system_are_not_swapped_for_other_fields(tmp_path):
    process(tmp_path, 40, "ngspice", 1, user=300, system=0)
    process(tmp_path, 50, "ngspice", 1, user=0, system=300)
    assert ngspice_seconds(40, tmp_path, ticks=100) == ngspice_seconds(50, tmp_path, ticks=100) == 3.0


def test_name_with_spaces_and_brackets(tmp_path):
    process(tmp_path, 7, "ngspice", 1, user=100, system=100)
    process(tmp_path, 8, "odd (name) x", 7, user=1, system=1)
    assert read_stat(8, tmp_path) == ("odd (name) x", 7, 2)
    assert ngspice_seconds(8, tmp_path, ticks=100) == 2.0


def test_nearest_ngspice_wins(tmp_path):
    process(tmp_path, 10, "ngspice", 1, user=9000, system=0)
    process(tmp_path, 11, "ngspice", 10, user=500, system=0)
    process(tmp_path, 12, "sh", 11, user=0, system=0)
    assert ngspice_seconds(12, tmp_path, ticks=100) == 5.0


def test_no_ngspice_above(tmp_path):
    process(tmp_path, 1, "init", 0, user=1, system=1)
    process(tmp_path, 2, "sh", 1, user=1, system=1)
    with pytest.raises(LookupError):
        ngspice_seconds(2, tmp_path, ticks=100)


@pytest.mark.parametrize("text", ["12 ngspice S 1 0\n", "12 (ngspice) S 1 0 0\n", "12 (ngspice) S x 0 0 0 0 0 0 0 0 0 a b\n"])
def test_garbled_stat(tmp_path, text):
    (tmp_path / "12").mkdir()
    (tmp_path / "12" / "stat").write_text(text)
    with pytest.raises(ValueError):
        ngspice_seconds(12, tmp_path, ticks=100)


def test_own_process_reads_its_cpu():
    started = time.process_time()
    while time.process_time() - started < 0.3:
        pass
    name = Path(f"/proc/{os.getpid()}/comm").read_text().strip()
    assert ngspice_seconds(os.getpid(), name=name) == pytest.approx(time.process_time(), abs=0.05)


def test_script_fails_outside_ngspice():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no ngspice process" in done.stderr


def test_script_under_ngspice(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text(f"cpu probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nshell {sys.executable} {SCRIPT} --name probe_minutes\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    lines = [line for line in done.stdout.splitlines() if line.startswith("probe_minutes = ")]
    assert len(lines) == 1, done.stdout
    assert 0 <= float(lines[0].split("=")[1]) < 1
