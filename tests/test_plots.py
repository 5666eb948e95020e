import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / script), *map(str, arguments)],
                          capture_output=True, text=True)


def test_plot_tuning_writes_png(tmp_path):
    for corner in ("tt", "ss", "ff"):
        rows = [f"{band},{vctrl},{560 + 20 * band + 100 * vctrl}" for band in range(4) for vctrl in (0.35, 0.9, 1.45)]
        (tmp_path / f"vco_bandmap_{corner}.csv").write_text("band,vctrl,f_mhz\n" + "\n".join(rows) + "\n")
    out = tmp_path / "tuning.png"
    done = run("plot_tuning.py", "--cases", tmp_path, "--out", out)
    assert done.returncode == 0, done.stderr
    assert out.stat().st_size > 1000


def test_plot_tuning_missing_map(tmp_path):
    done = run("plot_tuning.py", "--cases", tmp_path, "--out", tmp_path / "tuning.png")
    assert done.returncode != 0
    assert "vco_bandmap_tt.csv" in done.stderr
    assert not (tmp_path / "tuning.png").exists()


def test_plot_lock_reports_lag(tmp_path):
    # Square ref at 50 MHz and fb lagging it by 120 ps
    time = np.arange(0, 1e-6, 20e-12)
    ref = 1.8 * ((time % 20e-9) < 10e-9)
    fb = 1.8 * (((time - 120e-12) % 20e-9) < 10e-9)
    rows = [" time v(vctrl) v(ref) v(fb)"]
    rows += [f" {t:.8e} 0.9 {r:.3f} {f:.3f}" for t, r, f in zip(time, ref, fb)]
    path = tmp_path / "lock.txt"
    path.write_text("\n".join(rows) + "\n")
    out = tmp_path / "lock.png"
    done = run("plot_lock.py", path, "--title", "test run", "--out", out)
    assert done.returncode == 0, done.stderr
    assert "lock_error_ps = 120.0" in done.stdout
    assert out.stat().st_size > 1000


def test_plot_lock_missing_file(tmp_path):
    done = run("plot_lock.py", tmp_path / "absent.txt", "--out", tmp_path / "lock.png")
    assert done.returncode != 0
    assert "absent.txt" in done.stderr
