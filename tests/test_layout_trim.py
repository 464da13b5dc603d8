import dataclasses

import klayout.db as db
import pytest

from meridian_mac import design
from meridian_mac.layout import trim
from meridian_mac.layout.primitives import Drawing

from gds import labels, region, written

DBU = 0.001








def um(box):
    return tuple(round(value * DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def gates(layout, cell, implant):
    """(L, W, box) of every gate, L along x as drawn."""
    found = region(layout, cell, "poly") & region(layout, cell, "diff") & region(layout, cell, implant)
    return [(round(box.width() * DBU, 3), round(box.height() * DBU, 3), box)
            for box in (polygon.bbox() for polygon in found.each())]


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    return written(tmp_path_factory, trim.CELLS["trim_cell"]())


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    return written(tmp_path_factory, trim.CELLS["compensation"]())


@pytest.fixture(scope="module")
def block():
    return trim.compensation_block(Drawing("compensation"))


def sizes(found):
    counts = {}
    for length, width, _ in found:
        counts[(length, width)] = counts.get((length, width), 0) + 1
    return counts


# TRIM CELL
def test_trim_cell_devices_and_ports(cell_gds):
    layout, cell = cell_gds
    n, p = design.TRIM_NMOS, design.TRIM_PMOS
    sn, sp = design.TRIM_SWITCH_NMOS, design.TRIM_SWITCH_PMOS
    assert sizes(gates(layout, cell, "nsdm")) == {(n.l, n.w): 1, (sn.l, sn.w): 1}
    assert sizes(gates(layout, cell, "psdm")) == {(p.l, p.w): 1, (sp.l, sp.w): 1}
    assert set(labels(layout, cell, "met3")) == {"IN", "OUT", "EN", "ENB", "VDD", "VSS"}


# COMPENSATION
def test_gate_counts(block_gds):
    layout, cell = block_gds
    cells = 2 * (design.GM2_CELLS + design.GM3_BASE_CELLS + sum(design.TRIM_FINGER_CELLS))
    assert cells == 48
    n, p = design.TRIM_NMOS, design.TRIM_PMOS
    sn, sp = design.TRIM_SWITCH_NMOS, design.TRIM_SWITCH_PMOS
    inv_n, inv_p = design.LOCAL_INV_NMOS, design.LOCAL_INV_PMOS
    assert sn.l == inv_n.l and sn.w == inv_n.w
    assert sizes(gates(layout, cell, "nsdm")) == {(n.l, n.w): cells, (sn.l, sn.w): cells + design.TRIM_BITS}
    assert sizes(gates(layout, cell, "psdm")) == {(p.l, p.w): cells, (sp.l, sp.w): cells,
                                                  (inv_p.l, inv_p.w): design.TRIM_BITS}


def long_gates(layout, cell):
    """Each trim cell as (NMOS gate box, PMOS gate box) of its long devices, paired by row."""
    n, p = design.TRIM_NMOS, design.TRIM_PMOS
    nmos = [box for length, _, box in gates(layout, cell, "nsdm") if length == n.l]
    pmos = [box for length, _, box in gates(layout, cell, "psdm") if length == p.l]
    pairs = []
    for n_box in nmos:
        row = [p_box for p_box in pmos if p_box.bottom == n_box.bottom]
        nearest = min(row, key=lambda p_box: abs(p_box.center().x - n_box.center().x))
        pairs.append((n_box, nearest))
    return pairs


def test_every_cell_drawn_alike(block_gds):
    """Apart from its vias, every cell is the same drawing, moved or mirrored."""
    layout, cell = block_gds
    plan = trim.column_plan()
    gate_left = plan["n_diff"] + sum(length for _, length in plan["n_regions"][:3])
    left = round((plan["p_ring_inner_left"] - gate_left) / DBU)
    right = round((plan["n_ring_inner_right"] - gate_left) / DBU)
    below, above = round(-0.3 / DBU), round(1.0 / DBU)
    layers = {name: region(layout, cell, name) for name in ("diff", "poly", "npc", "li", "mcon", "met1")}
    layers["licon"] = region(layout, cell, "licon") - region(layout, cell, "tap")

    drawn = []
    for n_box, p_box in long_gates(layout, cell):
        mirrored = p_box.left < n_box.left
        x0, y0 = (n_box.right, n_box.bottom) if mirrored else (n_box.left, n_box.bottom)
        if mirrored:
            window = db.Box(x0 - right, y0 + below, x0 - left, y0 + above)
            to_cell = db.Trans(db.Trans.M90, db.Vector(x0, -y0))
        else:
            window = db.Box(x0 + left, y0 + below, x0 + right, y0 + above)
            to_cell = db.Trans(db.Vector(-x0, -y0))
        drawn.append({name: (shapes & db.Region(window)).transformed(to_cell) for name, shapes in layers.items()})
    assert len(drawn) == 48
    assert not drawn[0]["met1"].is_empty()
    for other in drawn[1:]:
        for name in layers:
            assert (drawn[0][name] ^ other[name]).is_empty(), f"a cell differs on {name}"


def cell_nets(layout, cell, block):
    """Per cell: column index, row height, and the output nets its drain and gate land on."""
    plan = trim.column_plan()
    vias = {(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region(layout, cell, "via").each()}
    buses = [(net, column, round((box[1] + box[3]) / 2 / DBU))
             for net in ("OUTP", "OUTN") for column, box in enumerate(block.pins[net])]
    drain_offset = round(trim.CONTACT_ROW / DBU)
    gate_offset = round((plan["width"] + trim.GATE_CONTACT_OFFSET) / DBU)
    found = []
    for n_box, p_box in long_gates(layout, cell):
        y = n_box.bottom
        left, right = min(n_box.left, p_box.left), max(n_box.right, p_box.right)
        near = [(net, column, x) for net, column, x in buses if left < x < right]
        drain = [(net, column) for net, column, x in near if (x, y + drain_offset) in vias]
        gate = [(net, column) for net, column, x in near if (x, y + gate_offset) in vias]
        assert len(drain) == 1, "a cell's drain lands on no output bus, or on more than one"
        assert len(gate) <= 1
        column = drain[0][1]
        found.append({"column": column, "y": y * DBU, "side": drain[0][0],
                      "gm2": bool(gate) and gate[0][0] != drain[0][0]})
    return found


def mean(values):
    return sum(values) / len(values)


def test_sides_interleaved_in_every_column(block_gds, block):
    layout, cell = block_gds
    found = cell_nets(layout, cell, block)
    for side in ("OUTP", "OUTN"):
        assert len([entry for entry in found if entry["side"] == side]) == 24
        assert len([entry for entry in found if entry["side"] == side and entry["gm2"]]) == design.GM2_CELLS
    for column in range(3):
        rows = sorted((entry for entry in found if entry["column"] == column), key=lambda entry: entry["y"])
        sides = [entry["side"] for entry in rows]
        assert sides.count("OUTP") == sides.count("OUTN") == 8
        assert all(len(set(sides[index:index + 3])) == 2 for index in range(len(sides) - 2)), "three of a side in a row"
        centre = mean([entry["y"] for entry in rows])
        # gm2 and gm3 of either side share the column's centroid
        for side in ("OUTP", "OUTN"):
            for gm2 in (True, False):
                heights = [entry["y"] for entry in rows if entry["side"] == side and entry["gm2"] == gm2]
                assert mean(heights) == pytest.approx(centre, abs=0.001)


def test_pins_on_their_sides(block_gds, block):
    layout, cell = block_gds
    x1, y1, x2, y2 = block.bbox
    assert (x1, y1) == (0.0, 0.0)
    assert x2 <= 80.0 and y2 <= 40.0
    assert um(cell.bbox()) == (x1, y1, x2, y2)
    assert set(block.pins) == {"OUTP", "OUTN", "TRIM0", "TRIM1", "TRIM2", "VDD", "VSS"}
    assert set(labels(layout, cell, "met3")) == set(block.pins)
    for net, boxes in block.pins.items():
        for layer, a, b, c, d in boxes:
            assert layer == "met3" and c - a >= 0.5 and d - b >= 0.5
    for net in ("OUTP", "OUTN"):
        assert len(block.pins[net]) == 3
        assert all(box[4] == y2 for box in block.pins[net])
    for bit in range(design.TRIM_BITS):
        assert all(box[1] == 0.0 for box in block.pins[f"TRIM{bit}"])
    for net in ("VDD", "VSS"):
        boxes = block.pins[net]
        assert {box[1] == 0.0 for box in boxes} == {True, False}
        assert all(box[1] == 0.0 or box[3] == x2 for box in boxes)
        assert all(max(box[3] - box[1], box[4] - box[2]) >= 1.0 for box in boxes)


def test_metal_3_only_in_pins_and_nothing_above(block_gds, block):
    layout, cell = block_gds
    pins = db.Region()
    for boxes in block.pins.values():
        for _, a, b, c, d in boxes:
            pins.insert(db.Box(round(a / DBU), round(b / DBU), round(c / DBU), round(d / DBU)))
    assert (region(layout, cell, "met3") ^ pins.merged()).is_empty()
    for name in ("via3", "met4", "capm"):
        assert region(layout, cell, name).is_empty()


def ring_holes(polygons):
    holes = db.Region()
    for polygon in polygons:
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes.merged()


def test_rings_closed_round_every_device(block_gds):
    layout, cell = block_gds
    taps = region(layout, cell, "tap")
    nwell = region(layout, cell, "nwell")
    nmos = region(layout, cell, "diff") & region(layout, cell, "nsdm")
    pmos = region(layout, cell, "diff") & region(layout, cell, "psdm")
    for implant, devices, in_well in (("psdm", nmos, False), ("nsdm", pmos, True)):
        rings = list((taps & region(layout, cell, implant)).each())
        assert sum(polygon.holes() for polygon in rings) == 3, f"the {implant} rings are not three closed loops"
        assert (devices - ring_holes(rings)).is_empty()
        ring_region = db.Region(rings)
        assert (ring_region - nwell).is_empty() == in_well
        assert (devices - nwell).is_empty() == in_well
    assert ((nmos + pmos) - taps.sized(round(10.0 / DBU))).is_empty(), "a device is more than 10 um from a ring"


# CHECKS
def test_rows_refuse_a_wrong_mix():
    columns = trim.compensation_rows()
    trim.check_rows(columns)
    swapped = [list(rows) for rows in columns]
    index = next(index for index, row in enumerate(swapped[0]) if row.role == "gm2")
    swapped[0][index] = dataclasses.replace(swapped[0][index], role="gm3")
    with pytest.raises(ValueError, match="side holds"):
        trim.check_rows(swapped)
    without = [list(rows) for rows in columns]
    without[1] = without[1][1:]
    with pytest.raises(ValueError, match="inverter"):
        trim.check_rows(without)


def test_strips_of_unequal_width_are_refused(monkeypatch):
    monkeypatch.setattr(design, "TRIM_PMOS", design.Mos(design.PMOS, w=0.84, l=design.TRIM_PMOS.l))
    with pytest.raises(ValueError, match="one width"):
        trim.column_plan()
