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
    assert table(tmp_path) == [("loop", "tt", 2700)]


def test_single_file_is_none(tmp_path):
    stamp(tmp_path / "run.log", 5)
    assert run_seconds(tmp_path) is None
