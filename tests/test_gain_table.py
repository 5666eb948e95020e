import re
from pathlib import Path

import pytest

from model import linear

ROOT = Path(__file__).resolve().parent.parent


def rtl_table(text):
    entries = re.findall(r"(?m)^\s*(?:3'd(\d)|default)\s*:\s*gain_permille\s*=\s*11'd(\d+);", text)
    if len(entries) != 8:
        raise ValueError(f"gain_permille has {len(entries)} entries, not 8")
    return tuple(int(value) for _, value in entries)


def tb_table(text):
    found = re.search(r"GAIN_PERMILLE\[8\]\s*=\s*\{([^}]*)\}", text)
    if not found:
        raise ValueError("no GAIN_PERMILLE table in the testbench")
    return tuple(int(value) for value in found[1].split(","))


def cycles(text):
    found = re.search(r"GAIN_CYCLES\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("no GAIN_CYCLES")
    return int(found[1])


def test_three_copies_agree():
    rtl = (ROOT / "rtl/pll_pkg.sv").read_text()
    tb = (ROOT / "tb/pll_ctrl_tb.cpp").read_text()
    assert rtl_table(rtl) == tb_table(tb) == tuple(linear.GAIN_PERMILLE)
    assert cycles(rtl) == cycles(tb) == linear.GAIN_CYCLES


def test_table_follows_pump_law():
    # 17/(21 - code) of code 4, per mille rounded half up (code 5 is 1062.5)
    assert linear.GAIN_PERMILLE == tuple(int(1000 * 17 / (21 - code) + 0.5) for code in range(8))


def test_short_table_fails():
    with pytest.raises(ValueError):
        rtl_table("3'd0: gain_permille = 11'd810;\ndefault: gain_permille = 11'd1214;")


def test_missing_tb_table_fails():
    with pytest.raises(ValueError):
        tb_table("static const int GAIN[8] = {1};")
