import os

from tools.bench_times import run_seconds, table


def stamp(path, seconds):
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def test_span_of_files(tmp_path):
    run = tmp_path / "loop" / "tt"
    run.mkdir(parents=True)
    stamp(run / "loop.log", 1000 + 2700)
    stamp(run / "cells.spice", 1000)
    stamp(run / "preset1.log", 1000 + 300)
    assert run_seconds(run) == 2700
    assert table(tmp_path) == [("loop", "tt", 2700, "wall")]


def test_single_file_is_none(tmp_path):
    stamp(tmp_path / "run.log", 5)
    assert run_seconds(tmp_path) is None


def test_printed_cpu_wins(tmp_path):
    from tools.bench_times import run_cpu
    stamp(tmp_path / "cells.spice", 0)
    (tmp_path / "run.log").write_text("lock_error_ps = 26\ncpu_minutes = 2.5\n")
    assert run_cpu(tmp_path) == (150.0, "cpu")


def test_analysis_times_add(tmp_path):
    from tools.bench_times import run_cpu
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 30\nx\nTotal analysis time (seconds) = 12.5\n")
    stamp(tmp_path / "run.sp", 0)
    assert run_cpu(tmp_path) == (42.5, "cpu")


def test_no_log_falls_back_to_wall(tmp_path):
    from tools.bench_times import run_cpu
    stamp(tmp_path / "a.sp", 100)
    stamp(tmp_path / "b.log", 160)
    assert run_cpu(tmp_path) == (60, "wall")


def test_garbled_cpu_line_fails(tmp_path):
    import pytest
    from tools.bench_times import run_cpu
    (tmp_path / "run.log").write_text("cpu_minutes = fast\n")
    with pytest.raises(ValueError):
        run_cpu(tmp_path)


def test_command_log_is_read(tmp_path):
    from tools.bench_times import run_cpu
    (tmp_path / "command.log").write_text("bw_mhz = 1.9\ncpu_minutes = 4.0\n")
    assert run_cpu(tmp_path) == (240.0, "cpu")


def test_fault_runs_are_listed_by_fault(tmp_path):
    from tools.bench_times import fault_rows
    for fault, bench, minutes in (("model_slip", "model", 5.0), ("conv_slip", "conv", 2.0)):
        run = tmp_path / fault / "run" / "spec" / bench / "tt"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"cpu_minutes = {minutes}\n")
    assert fault_rows(tmp_path) == [("conv_slip", "conv tt", 120.0, "cpu"), ("model_slip", "model tt", 300.0, "cpu")]


def test_missing_fault_runs_fail(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    spec = tmp_path / "spec" / "vco" / "tt"
    spec.mkdir(parents=True)
    (spec / "command.log").write_text("cpu_minutes = 1.0\n")
    script = Path(__file__).resolve().parent.parent / "tools" / "bench_times.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "spec"), "--faults", str(tmp_path / "faults")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no fault runs" in done.stderr
