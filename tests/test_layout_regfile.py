import pytest

from meridian_mac import design, regfile
from meridian_mac.layout import bitcell, gates
from meridian_mac.layout import regfile as floorplan

from gds import labels, region, written


@pytest.fixture(scope="module")
def drawn():
    return floorplan.regfile_layout()


@pytest.fixture(scope="module")
def regfile_gds(tmp_path_factory, drawn):
    return written(tmp_path_factory, drawn)


def test_every_port_is_labelled_on_metal_in_the_top_cell(regfile_gds):
    layout, cell = regfile_gds
    found = set()
    for metal in ("met2", "met4"):
        found |= set(labels(layout, cell, metal))
    assert found == set(regfile.PORTS)


def test_every_gate_is_placed_once(drawn):
    placed = [name for name, *_ in drawn.plan.cells if not name.startswith("cell")]
    assert sorted(placed) == sorted(gate.name for gate in regfile.all_gates())


def test_array_size_comes_from_the_design(drawn):
    cells = [name for name, *_ in drawn.plan.cells if name.startswith("cell")]
    assert len(cells) == (design.RF_WORDS + 1) * (design.RF_BITS + 1)
    rows = {row for name, x, row, width in drawn.plan.cells if name.startswith("cell")}
    assert len(rows) == design.RF_WORDS + 1


def test_outline_is_on_the_cell_pitch(regfile_gds):
    layout, cell = regfile_gds
    width = cell.bbox().width() * layout.dbu
    # the nwell overhangs the outline by 0.18 um at each side
    assert floorplan.multiple(round(width - 2 * 0.18, 3)) > 0


def test_rows_abut_without_gaps(drawn):
    width = floorplan.total_width()
    for row, slot in enumerate(drawn.plan.slots):
        if slot is None:
            continue
        spans = sorted((x, x + size) for name, x, cell_row, size in drawn.plan.cells if cell_row == row)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            assert start >= end - 1e-6, f"row {row}: cells overlap at x = {start}"
        assert spans[-1][1] <= width + 1e-6


def test_every_net_is_routed(drawn):
    result = drawn.route
    for terminal in drawn.plan.terminals:
        if terminal.kind == "rail":
            continue
        assert (terminal.net, terminal.band) in result.tracks, terminal


def test_read_bitlines_leave_below_and_write_bitlines_above(drawn):
    columns = drawn.route.columns
    array_bottom = min(row for name, x, row, width in drawn.plan.cells if name.startswith("cell")) * design.RF_ROW_HEIGHT
    for bit in range(design.RF_BITS):
        assert columns[f"rbl{bit}"][1] < array_bottom
        assert columns[f"wbl{bit}"][2] > array_bottom + design.RF_WORDS * design.RF_ROW_HEIGHT


def test_no_gate_abuts_a_bitcell(drawn):
    # the wordline tracks reach the bitcell's edges, so a gate's pin pad beside one would break met1 spacing
    cells = [(row, x, x + width) for name, x, row, width in drawn.plan.cells if name.startswith("cell")]
    for name, x, row, width in drawn.plan.cells:
        if name.startswith("cell"):
            continue
        for cell_row, left, right in cells:
            if cell_row == row:
                assert abs(x + width - left) > 1e-6 and abs(x - right) > 1e-6, f"{name} abuts a bitcell in row {row}"


def test_periphery_gates_use_only_the_library(drawn):
    kinds = {gate.kind for gate in regfile.all_gates()}
    assert kinds <= set(gates.WIDTH)
