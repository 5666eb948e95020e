from pathlib import Path

import pytest

from tests import bench_modules

ROOT = Path(__file__).resolve().parent.parent


def bench_module():
    return bench_modules.load("model")


def write_vcd(path, changes, scale="1 ps"):
    """A VCD of the band and gain bits as eprvcd writes it, changes given as (time, name, level)."""
    names = [f"logic_band{bit}" for bit in range(4)] + [f"logic_gain{bit}" for bit in range(4)]
    codes = {name: chr(ord("!") + index) for index, name in enumerate(names)}
    lines = [f"$timescale {scale} $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in names] + ["$end"]
    for time, name, level in changes:
        lines += [f"#{time}", f"{level}{codes[name]}"]
    path.write_text("\n".join(lines) + "\n")


def test_codes_follow_each_bit(tmp_path):
    bench = bench_module()
    vcd = tmp_path / "edges.vcd"
    # band 8 then 5 at 2 us, gain 4 then 10 at 3 us
    write_vcd(vcd, [(1000, "logic_band3", 1), (1000, "logic_gain2", 1),
                    (2000000, "logic_band3", 0), (2000000, "logic_band0", 1), (2000000, "logic_band2", 1),
                    (3000000, "logic_gain2", 0), (3000000, "logic_gain1", 1), (3000000, "logic_gain3", 1)])
    assert bench.codes_at(vcd, 1.5e-6) == {"band": 8, "gain": 4}
    assert bench.codes_at(vcd, 2.5e-6) == {"band": 5, "gain": 4}
    assert bench.codes_at(vcd, 3.5e-6) == {"band": 5, "gain": 10}


def test_codes_read_the_timescale(tmp_path):
    bench = bench_module()
    vcd = tmp_path / "edges.vcd"
    write_vcd(vcd, [(2000, "logic_band1", 1)], scale="1 ns")
    assert bench.codes_at(vcd, 1.9e-6)["band"] == 0
    assert bench.codes_at(vcd, 2.1e-6)["band"] == 2


def test_codes_refuse_an_unknown_or_missing_bit(tmp_path):
    bench = bench_module()
    vcd = tmp_path / "edges.vcd"
    write_vcd(vcd, [(1000, "logic_gain0", "x")])
    with pytest.raises(ValueError, match="gain is not known"):
        bench.codes_at(vcd, 2e-9)
    vcd.write_text(vcd.read_text().replace("logic_band2", "logic_other"))
    with pytest.raises(ValueError, match="logic_band2"):
        bench.codes_at(vcd, 2e-9)
    vcd.write_text(vcd.read_text().replace("$timescale 1 ps $end\n", ""))
    with pytest.raises(ValueError, match="timescale"):
        bench.codes_at(vcd, 2e-9)


@pytest.mark.parametrize("kvco_per_f, code_ratio, expected", [(0.25, 1.0, 0.0), (0.25, 1.05, 0.05), (0.24, 1.0, -0.04),
                                                            (0.30, 0.85, 0.02)])
def test_trim_residue_of_a_known_ring_and_pump(monkeypatch, kvco_per_f, code_ratio, expected):
    bench = bench_module()
    n, low, high = 14, 0.4, 1.4
    target = n * bench.linear.REF_HZ

    def frequency(fit, band, vctrl):
        return target * (1 + kvco_per_f * (vctrl - 0.9)) * (1 + 0.1 * band)

    monkeypatch.setattr(bench.blocks, "frequency", frequency)
    monkeypatch.setattr(bench.linear, "pump_current", lambda fit, code, booster=True, incremental=True: 24e-6 * (code_ratio if code == 1 else 1.0))
    fit = {"vlo": low, "vhi": high}
    assert bench.trim_residue(fit, n, 0, 1) == pytest.approx(expected, abs=1e-9)
    # Band 1 runs 10 % faster per volt here, so its Kvco/f is 10 % higher
    assert bench.trim_residue(fit, n, 1, 4) == pytest.approx(1.1 * kvco_per_f / 0.25 - 1, abs=1e-9)
