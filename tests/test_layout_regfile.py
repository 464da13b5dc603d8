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
    for row in range(len(drawn.plan.slots)):
        spans = sorted((x, x + size) for name, x, cell_row, size in drawn.plan.cells if cell_row == row)
        if not spans:
            continue
        for (_, end), (start, _) in zip(spans, spans[1:]):
            assert start >= end - 1e-6, f"row {row}: cells overlap at x = {start}"
        assert spans[-1][1] <= width + 1e-6


def test_every_net_is_routed(drawn):
    result = drawn.route
    for terminal in drawn.plan.terminals:
        if terminal.kind == "rail":
            continue
        assert (terminal.net, terminal.band) in result.tracks, terminal


def test_read_bitlines_drop_to_their_slices_under_the_array(drawn):
    columns = drawn.route.columns
    array_bottom = floorplan.FIRST_WORD * design.RF_ROW_HEIGHT
    for net in [f"rbl{bit}" for bit in range(design.RF_BITS)] + ["rblr"]:
        x, low, high = columns[net]
        assert low < array_bottom < high
        assert floorplan.left_array() < x < floorplan.left_array() + floorplan.array_width()


def test_write_bitlines_run_straight_in_from_their_drivers(drawn):
    # a write bitline pair meets its drivers in one word row and needs no met4 column
    rows = {name: row for name, x, row, width in drawn.plan.cells}
    for bit in range(design.RF_BITS):
        for net in (f"wbl{bit}", f"wblb{bit}"):
            assert net not in drawn.route.columns
            band = rows[net]
            assert floorplan.FIRST_WORD <= band < floorplan.FIRST_WORD + design.RF_WORDS
            assert (net, band) in drawn.route.tracks


def test_every_strip_gate_is_in_its_strip(drawn):
    write_end = floorplan.EDGE + floorplan.WRITE_STRIP_WIDTH
    read_start = floorplan.right_strip()
    strips = {gate.name: gate.name.startswith("w") for row in floorplan.strip_rows(True) + floorplan.strip_rows(False)
              for gate in row}
    for name, x, row, width in drawn.plan.cells:
        if name in strips and strips[name]:
            assert floorplan.EDGE <= x and x + width <= write_end + 1e-6, name
        elif name in strips:
            assert read_start - 1e-6 <= x and x + width <= read_start + floorplan.READ_STRIP_WIDTH + 1e-6, name


def test_a_strip_row_wider_than_its_strip_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "READ_STRIP", floorplan.READ_STRIP[:-2] + (floorplan.READ_STRIP[-2] + floorplan.READ_STRIP[-1],))
    with pytest.raises(ValueError, match="wider than"):
        floorplan.regfile_layout()


def test_a_gate_left_out_of_the_strips_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "WRITE_STRIP", floorplan.WRITE_STRIP[:-1])
    with pytest.raises(ValueError, match="gates in no row of the write strip: wdata7"):
        floorplan.strip_rows(True)


def test_a_strip_entry_with_no_gate_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "READ_STRIP", floorplan.READ_STRIP + (("nokit",),))
    with pytest.raises(ValueError, match="no gate left for nokit"):
        floorplan.strip_rows(False)


def test_a_write_driver_beside_no_word_is_refused(monkeypatch):
    rows = list(floorplan.WRITE_STRIP)
    rows[0], rows[-1] = rows[-1], rows[0]
    monkeypatch.setattr(floorplan, "WRITE_STRIP", tuple(rows))
    with pytest.raises(ValueError, match="beside no word"):
        floorplan.regfile_layout()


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
