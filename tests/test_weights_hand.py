import subprocess

import pytest

from conftest import ROOT
from meridian_mac import design
from meridian_mac.measure import read_file

MSB_UNITS = design.units(design.BITS - 1)
SWING_V = 0.05  # 25 mV on A and 25 mV on B, one inverter each


def simulate(bench, out):
    for cell in ("gm_unit", "gm_row"):
        assert (ROOT / "build" / "spice" / f"{cell}.spice").exists(), f"build/spice/{cell}.spice is missing; run make build"
    command = ["signoff", "sim", "signoff/meridian.toml", bench, "--corner", "tt", "--schematic", "--samples", "0", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    logs = list(out.glob(f"spec/{bench}/*/run.log"))
    assert len(logs) == 1, f"expected one run.log of {bench} under {out}, found {len(logs)}"
    return logs[0]


@pytest.mark.sim
def test_msb_current_against_unit_gm(tmp_path):
    gm_us = read_file(simulate("unit_op", tmp_path / "unit_op"), ["gm_us"])["gm_us"]
    msb_ua = read_file(simulate("gm_weights", tmp_path / "gm_weights"), ["i_bit3_ua"])["i_bit3_ua"]
    hand_ua = MSB_UNITS * gm_us * SWING_V
    assert msb_ua / hand_ua == pytest.approx(1.0, abs=0.15), f"bit 3 gives {msb_ua:.4g} uA against {hand_ua:.4g} uA by hand"
