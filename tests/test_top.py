from pathlib import Path

import pytest

from oshspur.top import FIRING_OFFSETS, PORTS, codes, firing_codes, firing_params, gain_levels

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("n, offset, taps, selects", [
    (12, 0, [11, 2, 5, 8], [0, 0, 0, 0]),
    (13, 0, [12, 2, 5, 8], [0, 1, 2, 3]),
    (15, 0, [14, 2, 6, 10], [0, 3, 2, 1]),
    (12, 3, [11, 2, 5, 8], [3, 3, 3, 3]),
    (13, 4, [0, 3, 6, 9], [0, 1, 2, 3]),
    (15, 5, [0, 4, 7, 11], [1, 0, 3, 2]),
    (16, 5, [0, 4, 8, 12], [1, 1, 1, 1]),
])
def test_firing_codes(monkeypatch, n, offset, taps, selects):
    monkeypatch.setitem(FIRING_OFFSETS, n, offset)
    assert firing_codes(n) == (taps, selects)


@pytest.mark.parametrize("n", range(12, 17))
def test_firings_fall_a_quarter_cycle_apart(n):
    taps, selects = firing_codes(n)
    # A compare value c matches in count c, the first stage registers it on the ph0 edge that
    # starts count c + 1, and the firing follows one period and sel quarter periods later.
    times = [(tap + 1) % n + 1 + select / 4 for tap, select in zip(taps, selects)]
    spacings = [later - earlier for earlier, later in zip(times, times[1:] + [times[0] + n])]
    assert spacings == [n / 4] * 4
    assert times[0] == 1 + FIRING_OFFSETS[n] / 4


def test_firing_offsets_cover_every_n():
    assert sorted(FIRING_OFFSETS) == list(range(12, 17))
    assert all(0 <= offset < 8 for offset in FIRING_OFFSETS.values())


def test_firing_codes_out_of_range():
    for n in (11, 17, 14.5):
        with pytest.raises(ValueError):
            firing_codes(n)


def test_bench_codes_match_the_table():
    written = (ROOT / "benches/firing_codes.spice").read_text().split("\n", 1)[1]
    assert written == firing_params()


def test_codes_bits():
    levels = codes(13, 6, trim=1)
    assert [levels[f"n{bit}"] for bit in range(5)] == [1, 0, 1, 1, 0]
    assert [levels[f"band{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    taps, selects = firing_codes(13)
    assert [levels[f"tap3_{bit}"] for bit in range(4)] == [(taps[3] >> bit) & 1 for bit in range(4)]
    assert [levels[f"sel0_{bit}"] for bit in range(2)] == [(selects[0] >> bit) & 1 for bit in range(2)]
    assert [levels[f"trim{bit}"] for bit in range(5)] == [1, 0, 0, 0, 0]
    assert set(levels) <= set(PORTS.split())


@pytest.mark.parametrize("n, band", [(11, 0), (17, 0), (14, 16), (14, -1)])
def test_codes_out_of_range(n, band):
    with pytest.raises(ValueError):
        codes(n, band)


def test_false_operating_point_is_found():
    from tools.check_netlist import outside_rails
    listing = "\n".join(["xpll.xcp.nbias = 2.034e+02", "vctrl = 9.0e-01", "vsupply#branch = -5.0e+01", "xpll.neg = -4.0e-01"])
    assert outside_rails(listing, 1.8) == [("xpll.xcp.nbias", 203.4), ("xpll.neg", -0.4)]
    assert outside_rails("a = 1.9e+00\nb = 0.0e+00\n", 1.8) == []


def test_gain_levels_default_to_the_design_code():
    assert gain_levels() == {"gain0": 0, "gain1": 0, "gain2": 1, "gain3": 1}
    assert gain_levels(3) == {"gain0": 1, "gain1": 1, "gain2": 0, "gain3": 0}
    for code in (-1, 16):
        with pytest.raises(ValueError):
            gain_levels(code)
