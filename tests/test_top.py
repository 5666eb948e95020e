import pytest

from oshspur.top import PORTS, codes, firing_codes


@pytest.mark.parametrize("n, taps, selects", [
    (12, [11, 2, 5, 8], [0, 0, 0, 0]),
    (13, [12, 2, 5, 8], [0, 1, 2, 3]),
    (14, [13, 2, 6, 9], [0, 2, 0, 2]),
    (15, [14, 2, 6, 10], [0, 3, 2, 1]),
    (16, [15, 3, 7, 11], [0, 0, 0, 0]),
])
def test_firing_codes(n, taps, selects):
    assert firing_codes(n) == (taps, selects)


@pytest.mark.parametrize("n", range(12, 17))
def test_firings_fall_a_quarter_cycle_apart(n):
    taps, selects = firing_codes(n)
    times = [1.0] + [tap + 1 + 1 + select / 4 for tap, select in zip(taps[1:], selects[1:])]
    spacings = [later - earlier for earlier, later in zip(times, times[1:] + [times[0] + n])]
    assert spacings == [n / 4] * 4


def test_codes_bits():
    levels = codes(13, 6, trim=1)
    assert [levels[f"n{bit}"] for bit in range(5)] == [1, 0, 1, 1, 0]
    assert [levels[f"band{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    assert [levels[f"tap3_{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    assert [levels[f"sel1_{bit}"] for bit in range(2)] == [1, 0]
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
