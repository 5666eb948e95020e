import pytest

from tests import bench_modules

SUBCIRCUIT = ".subckt booster_conv vdd vss vbp vbn up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn\n.ends booster_conv\n"


def test_cells_default_to_schematics():
    bench = bench_modules.load("loop")
    sources = bench.cell_sources()
    assert list(sources) == list(bench.CELLS)
    assert all(path == bench.ROOT / "cells" / f"{cell}.spice" for cell, path in sources.items())


def test_one_cell_replaced(tmp_path):
    bench = bench_modules.load("loop")
    extracted = tmp_path / "booster_conv.spice"
    extracted.write_text(SUBCIRCUIT)
    sources = bench.cell_sources(None, [f"booster_conv={extracted}"])
    assert sources["booster_conv"] == extracted
    assert sources["booster_seq"] == bench.ROOT / "cells/booster_seq.spice"
    assert list(sources) == list(bench.CELLS)


@pytest.mark.parametrize("replacement", ["booster_conv", "booster_conv=", "nocell=FILE", "booster_conv=missing.spice",
                                         "booster_seq=FILE"])
def test_bad_replacement_fails(tmp_path, replacement):
    bench = bench_modules.load("loop")
    extracted = tmp_path / "booster_conv.spice"
    extracted.write_text(SUBCIRCUIT)
    with pytest.raises(ValueError):
        bench.cell_sources(None, [replacement.replace("FILE", str(extracted))])


def test_whole_netlist_takes_no_replacement(tmp_path):
    bench = bench_modules.load("loop")
    whole = tmp_path / "cells.spice"
    whole.write_text(SUBCIRCUIT)
    assert set(bench.cell_sources(whole).values()) == {whole}
    with pytest.raises(ValueError):
        bench.cell_sources(whole, [f"booster_conv={whole}"])
