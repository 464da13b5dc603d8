import klayout.db as db
import pytest

from meridian_mac import design
from meridian_mac.layout import reset
from meridian_mac.layout.layers import LABEL
from meridian_mac.layout.primitives import Drawing

from gds import region, written

SWITCHES = {frozenset(("OUTP", "OUTN")): "short", frozenset(("OUTP", "VCM")): "tiep",
            frozenset(("OUTN", "VCM")): "tien"}
SIZES = {("n", "short"): design.RESET_SHORT_NMOS, ("p", "short"): design.RESET_SHORT_PMOS,
         ("n", "tiep"): design.RESET_TIE_NMOS, ("p", "tiep"): design.RESET_TIE_PMOS,
         ("n", "tien"): design.RESET_TIE_NMOS, ("p", "tien"): design.RESET_TIE_PMOS,
         ("n", "inverter"): design.RESET_INV_NMOS, ("p", "inverter"): design.RESET_INV_PMOS}




def um(value):
    return round(value * 0.001, 3)


def box_dbu(x1, y1, x2, y2):
    return db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2)))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout, cell = written(tmp_path_factory, reset.reset())
    return layout, cell, reset.reset_block(Drawing("reset"))


def bus_nets(layout, cell, block):
    """Every merged metal-2 shape with the net whose pin box sits on it."""
    found = []
    for polygon in region(layout, cell, "met2").each():
        shape = db.Region(polygon)
        nets = {net for net, boxes in block.pins.items() for _, x1, y1, x2, y2 in boxes
                if not shape.overlapping(db.Region(box_dbu(x1, y1, x2, y2))).is_empty()}
        found.append((polygon, nets.pop() if len(nets) == 1 else None))
    return found


def via_net(buses, point):
    for polygon, net in buses:
        if polygon.inside(point):
            return net
    return None


@pytest.fixture(scope="module")
def devices(drawn):
    """Every drawn gate as (kind, switch, width, length, x) and every source/drain region as (kind, net, box)."""
    layout, cell, block = drawn
    buses = bus_nets(layout, cell, block)
    vias = region(layout, cell, "via")
    met1 = region(layout, cell, "met1")
    diff, poly = region(layout, cell, "diff"), region(layout, cell, "poly")
    kinds = {"n": region(layout, cell, "nsdm"), "p": region(layout, cell, "psdm")}

    def column_net(box):
        """The bus net of the metal-1 column over a source/drain region, or None for a column on no bus."""
        column = met1.interacting(db.Region(box))
        nets = {via_net(buses, via.bbox().center()) for via in vias.inside(column).each()}
        assert len(nets) <= 1, f"column at x = {um(box.center().x)} reaches {nets}"
        return nets.pop() if nets else None

    gates, regions = [], []
    for kind, implant in kinds.items():
        sd = [(polygon.bbox(), column_net(polygon.bbox())) for polygon in ((diff & implant) - poly).each()]
        regions += [(kind, net, box) for box, net in sd]
        for polygon in ((diff & implant) & poly).each():
            box = polygon.bbox()
            same_rows = [(side, net) for side, net in sd if (side.bottom, side.top) == (box.bottom, box.top)]
            sides = [net for side, net in same_rows if box.left == side.right or box.right == side.left]
            assert len(sides) == 2, f"gate at x = {um(box.center().x)} has {len(sides)} neighbours"
            switch = "inverter" if None in sides else SWITCHES[frozenset(sides)]
            gates.append((kind, switch, um(box.height()), um(box.width()), um(box.center().x)))
    return gates, regions


def test_finger_widths_add_up_to_the_netlist(devices):
    gates, _ = devices
    for (kind, switch), size in SIZES.items():
        fingers = [gate for gate in gates if gate[:2] == (kind, switch)]
        assert fingers, f"no {kind} fingers of {switch}"
        total = sum(width for _, _, width, _, _ in fingers)
        assert total == pytest.approx(size.w, rel=0.01)
        assert {length for _, _, _, length, _ in fingers} == {size.l}
        assert all(width <= reset.FINGER_MAX for _, _, width, _, _ in fingers)


def test_tie_switches_are_mirror_images(drawn, devices):
    _, _, block = drawn
    gates, _ = devices
    centre = block.width / 2
    for kind in "np":
        tiep = sorted(round(2 * centre - x, 3) for k, switch, _, _, x in gates if (k, switch) == (kind, "tiep"))
        tien = sorted(x for k, switch, _, _, x in gates if (k, switch) == (kind, "tien"))
        assert tiep == tien
        short = sorted(x for k, switch, _, _, x in gates if (k, switch) == (kind, "short"))
        assert short == sorted(round(2 * centre - x, 3) for x in short)


def test_outp_and_outn_take_the_same_junctions(drawn, devices):
    layout, _, block = drawn
    _, regions = devices
    centre = round(block.width / 2 * 1000)
    for kind in "np":
        boxes = {net: [box for k, n, box in regions if (k, n) == (kind, net)] for net in ("OUTP", "OUTN", "VCM")}
        assert len(boxes["OUTP"]) == len(boxes["OUTN"]) > 0
        assert sum(box.area() for box in boxes["OUTP"]) == sum(box.area() for box in boxes["OUTN"])
        mirrored = sorted(2 * centre - box.center().x for box in boxes["OUTP"])
        assert mirrored == sorted(box.center().x for box in boxes["OUTN"])
        vcm = sorted(box.center().x for box in boxes["VCM"])
        assert sorted(2 * centre - x for x in vcm) == vcm


def test_outp_and_outn_see_the_same_wiring(drawn):
    layout, cell, block = drawn
    buses = bus_nets(layout, cell, block)
    vias = [polygon.bbox().center() for polygon in region(layout, cell, "via").each()]
    area = {net: sum(polygon.area() for polygon, name in buses if name == net) for net in ("OUTP", "OUTN")}
    count = {net: len([via for via in vias if via_net(buses, via) == net]) for net in ("OUTP", "OUTN")}
    assert area["OUTP"] == area["OUTN"]
    assert count["OUTP"] == count["OUTN"] > 0
    heights = {net: sorted(um(polygon.bbox().height()) for polygon, name in buses if name == net) for net in area}
    assert heights["OUTP"] == heights["OUTN"]
    assert min(heights["OUTP"]) >= 2.0


def test_pins_on_their_sides(drawn):
    layout, cell, block = drawn
    width, height = block.width, block.height
    sides = {"OUTP": "left", "OUTN": "left", "VCM": "left", "RST": "left", "VDD": "top", "VSS": "bottom"}
    assert set(block.pins) == set(sides)
    met3 = region(layout, cell, "met3")
    for net, boxes in block.pins.items():
        for layer, x1, y1, x2, y2 in boxes:
            assert layer == "met3"
            assert x2 - x1 >= 0.5 and y2 - y1 >= 0.5
            edge = {"left": x1 == 0.0, "top": y2 == height, "bottom": y1 == 0.0}[sides[net]]
            assert edge, f"{net} box {x1, y1, x2, y2} is not on the {sides[net]} edge"
            assert (db.Region(box_dbu(x1, y1, x2, y2)) - met3).is_empty()
    for net in ("OUTP", "OUTN", "VCM", "VDD", "VSS"):
        assert len(block.pins[net]) >= 2
    for net in ("VDD", "VSS"):
        assert all(x2 - x1 >= 1.0 for _, x1, _, x2, _ in block.pins[net])
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*LABEL["met3"])).each() if shape.is_text()}
    assert labels == set(sides)


def test_metal_three_only_under_pins_and_nothing_above(drawn):
    layout, cell, block = drawn
    pins = db.Region()
    for boxes in block.pins.values():
        for _, x1, y1, x2, y2 in boxes:
            pins.insert(box_dbu(x1, y1, x2, y2))
    assert (region(layout, cell, "met3") ^ pins.merged()).is_empty()
    for name in ("via3", "met4", "capm"):
        assert region(layout, cell, name).is_empty()


def test_outline_holds_everything(drawn):
    layout, cell, block = drawn
    assert block.bbox[:2] == (0.0, 0.0)
    box = cell.bbox()
    assert (um(box.left), um(box.bottom), um(box.right), um(box.top)) == block.bbox
    assert block.height <= 30.0


def test_guard_rings_are_closed(drawn):
    layout, cell, _ = drawn
    taps = region(layout, cell, "tap")
    assert taps.count() == 2
    nwell = region(layout, cell, "nwell")
    for implant, devices_implant, in_well in (("psdm", "nsdm", False), ("nsdm", "psdm", True)):
        ring = taps & region(layout, cell, implant)
        assert ring.count() == 1
        polygon = next(ring.each())
        assert polygon.holes() == 1, f"the {implant} ring is not closed"
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        inside = region(layout, cell, "diff") & region(layout, cell, devices_implant)
        assert inside.count() == 3
        assert (inside - hole).is_empty()
        assert (ring - nwell).is_empty() == in_well
    assert (region(layout, cell, "diff") - taps.sized(10000)).is_empty(), "a device lies over 10 um from its ring"


def test_sizes_just_inside_the_tolerance_are_drawn(monkeypatch):
    drawn = design.RESET_SHORT_NMOS.w
    monkeypatch.setattr(design, "RESET_SHORT_NMOS", design.Mos(design.NMOS, w=drawn + 0.35, l=0.15))
    fingers = reset.finger_plan()
    assert 2 * fingers.short * fingers.width["n"] == drawn
    reset.reset_block(Drawing("reset"))


@pytest.mark.parametrize("name, size", [
    ("RESET_SHORT_NMOS", (design.NMOS, design.RESET_SHORT_NMOS.w * 1.011, 0.15)),  # 1.1 % over what the fingers give
    ("RESET_SHORT_PMOS", (design.PMOS, design.RESET_SHORT_PMOS.w * 0.989, 0.35)),
    ("RESET_TIE_PMOS", (design.PMOS, design.RESET_TIE_NMOS.w + 5.0, 0.35)),  # one finger more than the NMOS
    ("RESET_INV_NMOS", (design.NMOS, 1.0, 0.18)),  # L other than the strip's
    ("RESET_INV_PMOS", (design.PMOS, 12.0, 0.35)),  # fingers wider than the strip
])
def test_sizes_that_cannot_be_drawn_are_refused(monkeypatch, name, size):
    monkeypatch.setattr(design, name, design.Mos(*size))
    with pytest.raises(ValueError):
        reset.reset_block(Drawing("reset"))
