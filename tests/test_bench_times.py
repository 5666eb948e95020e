from tools.bench_times import run_seconds, table


def test_sums_every_log(tmp_path):
    run = tmp_path / "loop" / "tt"
    run.mkdir(parents=True)
    (run / "preset.log").write_text("Total elapsed time (seconds) = 12.5\n")
    (run / "loop.log").write_text("noise\nTotal elapsed time (seconds) = 100.25\n")
    assert run_seconds(run) == 112.75
    assert table(tmp_path) == [("loop", "tt", 112.75)]


def test_no_time_is_none(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    assert run_seconds(tmp_path) is None
