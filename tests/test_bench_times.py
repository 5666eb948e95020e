import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools.bench_times import MissingTime, fault_runs, run_cpu, runs, span_seconds, table

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "bench_times.py"


def stamp(path, seconds, text="x"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (seconds, seconds))


def bench_run(root, bench, point, log, text, start=1000, stop=1600):
    folder = root / bench / point
    stamp(folder / "cells.spice", start)
    stamp(folder / log, stop, text)
    return folder


def times(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# ONE RUN

def test_printed_cpu(tmp_path):
    stamp(tmp_path / "command.log", 0, "lock_error_ps = 26\ncpu_minutes = 2.5\n")
    assert run_cpu(tmp_path) == 150.0


def test_last_printed_line_wins(tmp_path):
    stamp(tmp_path / "command.log", 0, "cpu_minutes = 1.0\nbw_mhz = 2\ncpu_minutes = 4.0\n")
    assert run_cpu(tmp_path) == 240.0


@pytest.mark.parametrize("order", [("post.log", "run.log"), ("run.log", "post.log")])
def test_post_figure_holds_the_deck(tmp_path, order):
    # The post script adds the deck's CPU to its own, so its figure is taken whichever log is older.
    for seconds, name in enumerate(order):
        stamp(tmp_path / name, seconds, {"post.log": "cpu_minutes = 3.0\n", "run.log": "cpu_minutes = 2.9\n"}[name])
    assert run_cpu(tmp_path) == 180.0


def test_deck_figure_without_post(tmp_path):
    stamp(tmp_path / "run.log", 0, "firings = 4\ncpu_minutes = 0.75\n")
    stamp(tmp_path / "post.log", 1, "spacing_err_ps = 3\n")
    assert run_cpu(tmp_path) == 45.0


def test_analysis_time_is_not_cpu(tmp_path):
    # ngspice's analysis time is wall-clock, so a deck that prints nothing else has no CPU figure.
    stamp(tmp_path / "run.log", 0, "Total analysis time (seconds) = 30\nTotal elapsed time (seconds) = 31\n")
    with pytest.raises(MissingTime, match="no cpu_minutes"):
        run_cpu(tmp_path)


@pytest.mark.parametrize("text", ["cpu_minutes = fast\n", "cpu_minutes = nan\n", "cpu_minutes = -2\n"])
def test_garbled_figure_fails(tmp_path, text):
    stamp(tmp_path / "run.log", 0, text)
    with pytest.raises(MissingTime, match="run.log"):
        run_cpu(tmp_path)


def test_no_log_fails(tmp_path):
    stamp(tmp_path / "run.sp", 0)
    with pytest.raises(MissingTime, match=str(tmp_path)):
        run_cpu(tmp_path)


# WALL TIME

def test_span_of_files(tmp_path):
    stamp(tmp_path / "loop.log", 1000 + 2700)
    stamp(tmp_path / "cells.spice", 1000)
    stamp(tmp_path / "deep" / "preset1.log", 1000 + 300)
    assert span_seconds([tmp_path]) == 2700


def test_single_file_has_no_span(tmp_path):
    stamp(tmp_path / "run.log", 5)
    assert span_seconds([tmp_path]) is None


def test_span_of_overlapping_runs(tmp_path):
    first = bench_run(tmp_path, "vco", "tt", "post.log", "", start=100, stop=400)
    second = bench_run(tmp_path, "vco", "ss", "post.log", "", start=200, stop=700)
    assert span_seconds([first, second]) == 600


# TABLES

def test_table_keeps_cpu_and_wall_apart(tmp_path):
    bench_run(tmp_path, "vco", "tt", "post.log", "cpu_minutes = 2.0\n", start=0, stop=300)
    bench_run(tmp_path, "vco", "ss", "post.log", "cpu_minutes = 3.0\n", start=60, stop=600)
    bench_run(tmp_path, "pump", "tt", "command.log", "cpu_minutes = 0.5\n", start=0, stop=20)
    lines, totals, failures = table(runs(tmp_path))
    assert failures == []
    assert lines == [("pump", "tt", 30.0, 20), ("vco", "ss", 180.0, 540), ("vco", "tt", 120.0, 300)]
    assert totals == [("pump", "all runs", 30.0, 20), ("vco", "all runs", 300.0, 600)]


def test_table_names_the_untimed_run(tmp_path):
    bench_run(tmp_path, "vco", "tt", "post.log", "cpu_minutes = 2.0\n")
    untimed = bench_run(tmp_path, "fire", "tt", "run.log", "firings = 4\n")
    lines, totals, failures = table(runs(tmp_path))
    assert len(failures) == 1 and str(untimed) in failures[0]
    assert ("fire", "tt", None, 600) in lines
    assert ("fire", "all runs", None, 600) in totals


def test_fault_runs_are_listed_by_fault(tmp_path):
    for fault, bench, value in (("model_slip", "model", 5.0), ("conv_slip", "conv", 2.0)):
        bench_run(tmp_path / fault / "run" / "spec", bench, "tt", "command.log", f"cpu_minutes = {value}\n")
    found = fault_runs(tmp_path)
    assert [(fault, point) for fault, point, _ in found] == [("conv_slip", "conv tt"), ("model_slip", "model tt")]
    lines, _, failures = table(found)
    assert failures == []
    assert [cpu for _, _, cpu, _ in lines] == [120.0, 300.0]


# SCRIPT

def test_script_total_of_benches_and_faults(tmp_path):
    spec, faults = tmp_path / "spec", tmp_path / "faults"
    bench_run(spec, "vco", "tt", "post.log", "cpu_minutes = 2.0\n", start=0, stop=120)
    bench_run(spec, "loop", "tt", "command.log", "cpu_minutes = 20.5\n", start=0, stop=1200)
    bench_run(faults / "conv_slip" / "run" / "spec", "conv", "tt", "run.log", "cpu_minutes = 1.5\n", start=1300, stop=1400)
    done = times(spec, "--faults", faults)
    assert done.returncode == 0, done.stderr
    assert "sign-off CPU minutes, benches and fault reruns: 24.0" in done.stdout
    assert "sign-off wall minutes, span of every run folder: 23.3" in done.stdout


def test_script_fails_on_untimed_run(tmp_path):
    bench_run(tmp_path, "vco", "tt", "post.log", "cpu_minutes = 2.0\n")
    untimed = bench_run(tmp_path, "divider", "ff", "run.log", "div_ok = 1\nTotal analysis time (seconds) = 12\n")
    done = times(tmp_path)
    assert done.returncode != 0
    assert str(untimed) in done.stderr
    assert "sign-off CPU minutes" not in done.stdout


def test_script_fails_on_garbled_fault_run(tmp_path):
    bench_run(tmp_path / "spec", "vco", "tt", "post.log", "cpu_minutes = 2.0\n")
    bench_run(tmp_path / "faults" / "slip" / "run" / "spec", "conv", "tt", "run.log", "cpu_minutes = 1,5\n")
    done = times(tmp_path / "spec", "--faults", tmp_path / "faults")
    assert done.returncode != 0
    assert "1,5" in done.stderr


def test_script_fails_without_fault_runs(tmp_path):
    bench_run(tmp_path / "spec", "vco", "tt", "command.log", "cpu_minutes = 1.0\n")
    done = times(tmp_path / "spec", "--faults", tmp_path / "faults")
    assert done.returncode != 0
    assert "no fault runs" in done.stderr


def test_script_fails_without_runs(tmp_path):
    done = times(tmp_path)
    assert done.returncode != 0
    assert "no bench runs" in done.stderr
