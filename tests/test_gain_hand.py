import math

import pytest

from meridian_mac import design
from meridian_mac.bench.files import read_file
from meridian_mac.bench.trim import choose, read_table
from sim import simulate

CHARACTERISATION = "signoff/characterisation.toml"
MAC_CELLS = ("mac", "gm_unit", "trim_cell")
ARRAY_INVERTERS = 2 * sum(design.units(bit) for bit in range(design.BITS))
REPLICA_INVERTERS = 2 * len(design.REPLICA_BEFORE)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """The chosen code of mac_gain at tt, with one unit inverter and one trim cell on their own."""
    out = tmp_path_factory.mktemp("gain")
    chosen = choose(read_table(simulate("mac_gain", out / "mac_gain", MAC_CELLS) / "gain_table.txt"))
    unit = read_file(simulate("unit_op", out / "unit_op", MAC_CELLS) / "run.log", ["i_ua", "gm_us", "gds_us"])
    trim = read_file(simulate("trim_cell_op", out / "trim_cell_op", MAC_CELLS, CHARACTERISATION) / "run.log",
                     ["trim_i_ua", "trim_gm_us", "trim_gds_us"])
    open_loop = simulate("mac_gain_open", out / "mac_gain_open", MAC_CELLS, CHARACTERISATION,
                         ["--at", f"trim_code={chosen.code}"])
    open_db = read_file(open_loop / "run.log", ["open_gain_db"])["open_gain_db"]
    return chosen, unit, trim, open_db


@pytest.mark.sim
def test_gm13_is_thirteen_unit_gm(tt):
    chosen, unit, _, _ = tt
    hand = 13 * unit["gm_us"]
    assert chosen.corner.gm13 / hand == pytest.approx(1.0, abs=0.05), f"gm13 {chosen.corner.gm13:.4g} uS, by hand {hand:.4g} uS"


@pytest.mark.sim
def test_g_dm_from_the_inverters(tt):
    chosen, unit, trim, _ = tt
    gm3 = design.gm3_cells(chosen.code)
    g_node = ARRAY_INVERTERS // 2 * unit["gds_us"] + (design.GM2_CELLS + gm3) * trim["trim_gds_us"]
    hand = g_node + (gm3 - design.GM2_CELLS) * trim["trim_gm_us"]
    # G_dm is a small difference of large terms, so the bound is loose, yet a factor of 2 fails it.
    assert chosen.corner.g_dm / hand == pytest.approx(1.0, abs=0.15), f"G_dm {chosen.corner.g_dm:.4g} uS, by hand {hand:.4g} uS"


@pytest.mark.sim
def test_current_from_the_inverter_count(tt):
    chosen, unit, trim, _ = tt
    conducting_cells = 2 * (design.GM2_CELLS + design.gm3_cells(chosen.code))
    hand = (ARRAY_INVERTERS + REPLICA_INVERTERS) * unit["i_ua"] + conducting_cells * trim["trim_i_ua"]
    assert chosen.corner.idd / hand == pytest.approx(1.0, abs=0.05), f"idd {chosen.corner.idd:.4g} uA, by hand {hand:.4g} uA"


@pytest.mark.sim
def test_gain_with_the_outputs_free(tt):
    chosen, _, _, open_db = tt
    assert math.isclose(chosen.gain_db, open_db, abs_tol=0.5), f"mac_gain {chosen.gain_db:.4g} dB, outputs free {open_db:.4g} dB"
