import re
from pathlib import Path

import pytest

from model import linear
from oshspur.top import DESIGN_GAIN_CODE, GAIN_CODES

ROOT = Path(__file__).resolve().parent.parent


def rtl_table(text):
    entries = re.findall(r"(?m)^\s*(?:4'd(\d+)|default)\s*:\s*gain_permille\s*=\s*11'd(\d+);", text)
    if len(entries) != GAIN_CODES:
        raise ValueError(f"gain_permille has {len(entries)} entries, not {GAIN_CODES}")
    return tuple(int(value) for _, value in entries)


def tb_table(text):
    found = re.search(r"GAIN_PERMILLE\[GAIN_CODES\]\s*=\s*\{([^}]*)\}", text)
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
    # 17/(29 - code) of code 12, per mille rounded half up (code 13 is 1062.5)
    assert linear.GAIN_PERMILLE == tuple(int(1000 * 17 / (29 - code) + 0.5) for code in range(GAIN_CODES))
    assert linear.GAIN_PERMILLE[DESIGN_GAIN_CODE] == 1000


def test_short_table_fails():
    with pytest.raises(ValueError):
        rtl_table("4'd0: gain_permille = 11'd586;\ndefault: gain_permille = 11'd1214;")


def test_missing_tb_table_fails():
    with pytest.raises(ValueError):
        tb_table("static const int GAIN[8] = {1};")
