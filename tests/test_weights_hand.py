import pytest

from meridian_mac import design
from meridian_mac.bench.files import read_file
from sim import simulate

MSB_UNITS = design.units(design.BITS - 1)
SWING_V = 0.05  # 25 mV on A and 25 mV on B, one inverter each


@pytest.mark.sim
def test_msb_current_against_unit_gm(tmp_path):
    cells = ("gm_unit", "gm_row")
    gm_us = read_file(simulate("unit_op", tmp_path / "unit_op", cells) / "run.log", ["gm_us"])["gm_us"]
    msb_ua = read_file(simulate("gm_weights", tmp_path / "gm_weights", cells) / "run.log", ["i_bit3_ua"])["i_bit3_ua"]
    hand_ua = MSB_UNITS * gm_us * SWING_V
    assert msb_ua / hand_ua == pytest.approx(1.0, abs=0.15), f"bit 3 gives {msb_ua:.4g} uA against {hand_ua:.4g} uA by hand"
