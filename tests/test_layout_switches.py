from dataclasses import replace

import klayout.db as db
import pytest

from meridian_mac import design
from meridian_mac.layout import switches
from meridian_mac.layout.layers import DRAWING, LABEL
from meridian_mac.layout.primitives import Drawing

from gds import labels, region, written

BOX_SIDES = {**{net: "left" for net in switches.INPUT_NETS}, **{net: "right" for net in switches.OUTPUT_NETS},
             "VDD": "top", "VSS": "bottom"}
SLICE_SIDES = {**switches.SLICE_PIN_SIDES, "VDD": "top", "VSS": "bottom"}








@pytest.fixture(scope="module")
def boxes_gds(tmp_path_factory):
    return written(tmp_path_factory, switches.switch_boxes())


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    return written(tmp_path_factory, switches.switch_slice())


def connectivity(layout, cell):
    """Nets of li up to metal 3, named by the metal-3 labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*DRAWING[name]), name)
              for name in ("li", "mcon", "met1", "via", "met2", "via2", "met3")}
    label = l2n.make_text_layer(layout.layer(*LABEL["met3"]), "met3_label")
    chain = ("li", "mcon", "met1", "via", "met2", "via2", "met3")
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met3"], label)
    l2n.extract_netlist()
    return l2n, layers


def source_drain_nets(layout, cell):
    """Net of every source or drain region, with its implant and the gates on either side of it."""
    l2n, layers = connectivity(layout, cell)
    diff, poly, licon = (region(layout, cell, name) for name in ("diff", "poly", "licon"))
    gates = diff & poly
    found = []
    for implant in ("nsdm", "psdm"):
        regions = (diff & region(layout, cell, implant)) - poly
        for polygon in regions.each():
            contacts = licon & db.Region(polygon)
            if contacts.is_empty():
                continue
            centre = next(contacts.each()).bbox().center()
            net = l2n.probe_net(layers["li"], db.Point(centre.x, centre.y))
            neighbours = gates.interacting(db.Region(polygon).sized(1)).count()
            found.append((implant, net.name if net is not None else None, neighbours))
    return found


def strip_nets(layout, cell, implant):
    """Nets of the source and drain regions of each gate strip, left to right."""
    l2n, layers = connectivity(layout, cell)
    diff, poly, licon = (region(layout, cell, name) for name in ("diff", "poly", "licon"))
    islands = diff & region(layout, cell, implant)
    widest = max(p.bbox().width() for p in islands.each())
    found = []
    for strip in (p for p in islands.each() if p.bbox().width() == widest):
        names = []
        for part in sorted((db.Region(strip) - poly).each(), key=lambda p: p.bbox().left):
            centre = next((licon & db.Region(part)).each()).bbox().center()
            net = l2n.probe_net(layers["li"], centre)
            names.append(net.name if net is not None else None)
        found.append(names)
    return found


def test_fifteen_identical_slices(boxes_gds):
    layout, cell = boxes_gds
    diff = region(layout, cell, "diff")
    poly = region(layout, cell, "poly")
    for implant in ("nsdm", "psdm"):
        islands = diff & region(layout, cell, implant)
        sizes = {(box.width(), box.height()) for box in (p.bbox() for p in islands.each())}
        assert islands.count() == 2 * 15, "each slice has a gate strip and an inverter island per type"
        assert len(sizes) == 2
        strips = [p.bbox() for p in islands.each() if p.bbox().width() == max(w for w, _ in sizes)]
        assert len(strips) == 15
        shapes = set()
        for strip in strips:
            gates = poly & diff & db.Region(strip)
            shapes.add(tuple(sorted((g.bbox().left - strip.left, g.bbox().width(), g.bbox().height())
                                    for g in gates.each())))
        assert len(shapes) == 1, f"the {implant} strips are not all drawn alike"
        assert len(next(iter(shapes))) == 4


def test_gates_per_output_net(boxes_gds):
    found = source_drain_nets(*boxes_gds)
    for bit in range(design.BITS):
        for net in (f"SA{bit}", f"SB{bit}"):
            for implant in ("nsdm", "psdm"):
                regions = [gates for kind, name, gates in found if kind == implant and name == net]
                # one region of each slice, between its input gate and its park gate
                assert len(regions) == design.slices(bit)
                assert sum(regions) == 2 * design.slices(bit)


@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
def test_bit_one_takes_the_inputs_crossed(boxes_gds, implant):
    expected = []
    for bit in range(design.BITS):
        ina, inb = ("INN", "INP") if bit == 1 else ("INP", "INN")
        expected += [[ina, f"SA{bit}", "VCM", f"SB{bit}", inb]] * design.slices(bit)
    assert sorted(strip_nets(*boxes_gds, implant)) == sorted(expected)


def test_inputs_reach_every_slice_alike(boxes_gds):
    found = source_drain_nets(*boxes_gds)
    for implant in ("nsdm", "psdm"):
        for net in ("INP", "INN"):
            assert len([1 for kind, name, _ in found if kind == implant and name == net]) == 15
        assert len([1 for kind, name, _ in found if kind == implant and name == "VCM"]) == 15
        assert None not in {name for kind, name, gates in found if kind == implant and gates == 2}


def test_input_wiring_matches(boxes_gds):
    layout, cell = boxes_gds
    l2n, layers = connectivity(layout, cell)
    pins = labels(layout, cell, "met3")
    area = {}
    for net in ("INP", "INN"):
        point = pins[net]
        found = l2n.probe_net(layers["met3"], db.Point(point.x, point.y))
        area[net] = {name: l2n.shapes_of_net(found, layers[name], True).area() for name in ("met1", "met2")}
    assert area["INP"]["met2"] == area["INN"]["met2"]
    assert area["INP"]["met1"] == pytest.approx(area["INN"]["met1"], rel=0.02)


@pytest.mark.parametrize("cell_name, sides", [("switch_boxes", BOX_SIDES), ("switch_slice", SLICE_SIDES)])
def test_pins_on_their_sides(cell_name, sides):
    function = switches.switch_boxes_block if cell_name == "switch_boxes" else switches.switch_slice_block
    block = function(Drawing(cell_name))
    x1, y1, x2, y2 = block.bbox
    assert set(block.pins) == set(sides)
    for net, boxes in block.pins.items():
        assert len(boxes) >= (2 if net in ("VDD", "VSS") else 1)
        for layer, a, b, c, d in boxes:
            assert layer == "met3"
            assert c - a >= 0.5 - 1e-9 and d - b >= 0.5 - 1e-9  # edges on the 5 nm grid, sums in floats
            if net in ("VDD", "VSS"):
                assert max(c - a, d - b) >= 1.0
            edge = {"left": a == x1, "right": c == x2, "bottom": b == y1, "top": d == y2}
            assert edge[sides[net]], f"{net} is not on the {sides[net]} edge"


@pytest.mark.parametrize("fixture, ports", [("boxes_gds", switches.BOX_PORTS), ("slice_gds", switches.SLICE_PORTS)])
def test_every_port_labelled_on_metal3(fixture, ports, request):
    layout, cell = request.getfixturevalue(fixture)
    assert set(labels(layout, cell, "met3")) == set(ports)
    for metal in ("li", "met1", "met2"):
        assert not labels(layout, cell, metal)


@pytest.mark.parametrize("fixture, rows", [("boxes_gds", 3), ("slice_gds", 1)])
def test_guard_rings_closed_round_every_device(fixture, rows, request):
    layout, cell = request.getfixturevalue(fixture)
    taps = region(layout, cell, "tap")
    nwell = region(layout, cell, "nwell")
    diff = region(layout, cell, "diff")
    holes = 0
    for implant, device_implant, in_well in (("psdm", "nsdm", False), ("nsdm", "psdm", True)):
        rings = taps & region(layout, cell, implant)
        devices = diff & region(layout, cell, device_implant)
        inside = db.Region()
        for polygon in rings.each():
            for hole in range(polygon.holes()):
                inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
                holes += 1
        assert (devices - inside).is_empty(), f"a device lies outside the {implant} rings"
        assert (rings - nwell).is_empty() == in_well
    assert holes == 2 * rows


@pytest.mark.parametrize("name", ["switch_boxes", "switch_slice"])
def test_metal3_only_at_pins_and_nothing_above(name):
    function = switches.switch_boxes_block if name == "switch_boxes" else switches.switch_slice_block
    drawing = Drawing(name)
    block = function(drawing)
    pins = db.Region()
    for boxes in block.pins.values():
        for _, x1, y1, x2, y2 in boxes:
            pins.insert(db.DBox(x1, y1, x2, y2).to_itype(drawing.layout.dbu))
    assert (drawing.region("met3") ^ pins.merged()).is_empty()
    assert drawing.region("met4").is_empty()
    assert drawing.region("via3").is_empty()


@pytest.mark.parametrize("name", ["switch_boxes", "switch_slice"])
def test_bbox_covers_the_drawing(name):
    function = switches.switch_boxes_block if name == "switch_boxes" else switches.switch_slice_block
    drawing = Drawing(name)
    block = function(drawing)
    drawn = drawing.cell.dbbox()
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == pytest.approx(block.bbox)


def test_block_is_no_taller_than_planned():
    block = switches.switch_boxes_block(Drawing("switch_boxes"))
    assert block.height <= 30.0


def test_placed_block_keeps_its_shape():
    alone, moved = Drawing("a"), Drawing("b")
    switches.switch_boxes_block(alone)
    switches.switch_boxes_block(moved.placed(10.0, -5.0))
    for name in ("poly", "met1", "met2", "met3"):
        here = db.Region(alone.cell.begin_shapes_rec(alone.layer(name))).merged()
        there = db.Region(moved.cell.begin_shapes_rec(moved.layer(name))).merged()
        assert (there.moved(-10000, 5000) ^ here).is_empty()


# ROW PLAN CHECKS
def rows_with(index, **changes):
    rows = list(switches.BOX_ROWS)
    rows[index] = replace(rows[index], **changes)
    return tuple(rows)


# one slice of bit 3 moved from the middle row to the top row
UNEQUAL_ROWS = rows_with(1, bits=(3, 3, 1, 1))[:2] + (replace(switches.BOX_ROWS[2], bits=(3, 2, 2, 2, 2, 0)),)


def test_row_plan_is_accepted():
    switches.check_box_rows()


@pytest.mark.parametrize("rows, message", [
    (rows_with(2, bits=(2, 2, 2, 0, 0)), "slices of bit"),
    (UNEQUAL_ROWS, "unequal length"),
    (rows_with(1, mirror=False), "alternate"),
    (rows_with(2, buses=("B2", "SA2", "INP", "SA0", "VCM", "SB0", "INN", "SB2")), "buses"),
    (rows_with(2, buses=("B2", "SA2", "INP", "SA0", "VCM", "SB0", "INN", "SB2", "B0", "B0")), "buses"),
    (switches.BOX_ROWS[:2], "slices of bit"),
])
def test_row_plan_refused(rows, message):
    with pytest.raises(ValueError, match=message):
        switches.check_box_rows(rows)


SHIELD = switches.SHIELD


def test_pins_on_neighbouring_buses_refused():
    rows = rows_with(0, buses=("B3", "VCM", "INP", "SA3", "SB3", "INN", SHIELD, SHIELD))
    with pytest.raises(ValueError, match="neighbouring buses"):
        switches.check_box_rows(rows)
    # one bus apart is the closest allowed
    switches.check_box_rows(rows_with(0, buses=("B3", "VCM", "SA3", "INP", "INN", "SB3", SHIELD, SHIELD)))


@pytest.mark.parametrize("buses, message", [
    (("SA3", "INP", "B3", "VCM", SHIELD, "INN", "SB3"), "beside it"),
    (("SA3", "INP", "VCM", "B3", SHIELD, "SB3", "INN"), "do not mirror"),
    (("SA3", "INN", "VCM", "B3", SHIELD, "INP", "SB3"), None),
])
def test_bus_symmetry(buses, message):
    rows = rows_with(0, buses=buses)
    if message is None:
        switches.check_box_rows(rows)
    else:
        with pytest.raises(ValueError, match=message):
            switches.check_box_rows(rows)


def test_pin_on_a_row_without_its_bus_refused():
    with pytest.raises(ValueError, match="without its bus"):
        switches.check_box_rows(left_pins={**switches.LEFT_PINS, "B0": 0})
    with pytest.raises(ValueError, match="without its bus"):
        switches.check_box_rows(right_pins={**switches.RIGHT_PINS, "SA0": 3})
    with pytest.raises(ValueError, match="every input"):
        switches.check_box_rows(left_pins={net: row for net, row in switches.LEFT_PINS.items() if net != "B0"})


def test_too_many_buses_refused():
    plan = switches.row_plan()
    room = int((plan.bus_high - plan.bus_low) / switches.BUS_PITCH) + 1
    assert len(switches.bus_positions(plan, room)) == room
    with pytest.raises(ValueError, match="do not fit"):
        switches.bus_positions(plan, room + 1)
