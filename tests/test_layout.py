import klayout.db as db
import pytest

from meridian_mac import design
from meridian_mac.layout import gm

from drawn_row import DrawnRowError, centroids, slot_order
from gds import labels, read, region, written








@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    return written(tmp_path_factory, gm.gm_row())


def bus_vias(layout, cell):
    """x of every via on each metal-2 bus, found from the drawn labels and vias."""
    buses = labels(layout, cell, "met2")
    vias = region(layout, cell, "via")
    found = {name: [] for name in buses}
    for polygon in vias.each():
        centre = polygon.bbox().center()
        for name, point in buses.items():
            if centre.y == point.y:
                found[name].append(centre.x * layout.dbu)
    return found


def strips(layout, cell, implant):
    diff = region(layout, cell, "diff") & region(layout, cell, implant)
    return sorted((polygon.bbox() for polygon in diff.each()), key=lambda box: box.left)


def test_every_bus_has_its_label(row_gds):
    layout, cell = row_gds
    names = set(labels(layout, cell, "met2"))
    expected = {f"A{bit}" for bit in range(4)} | {f"B{bit}" for bit in range(4)} | {"OUTP", "OUTN", "VCM"}
    assert names == expected
    assert set(labels(layout, cell, "met1")) == {"VDD", "VSS"}


def test_drawn_unit_counts_and_dummies(row_gds):
    layout, cell = row_gds
    vias = bus_vias(layout, cell)
    for bit in range(design.BITS):
        assert len(vias[f"A{bit}"]) == design.units(bit)
        assert len(vias[f"B{bit}"]) == design.units(bit)
    assert len(vias["OUTP"]) == len(vias["OUTN"]) == 15
    assert len(vias["VCM"]) == 4 * design.row_slots().count(design.REPLICA) == 16

    n_strips = strips(layout, cell, "nsdm")
    p_strips = strips(layout, cell, "psdm")
    assert len(n_strips) == len(p_strips) == len(design.row_slots()) == 21


def test_drawn_order_is_the_design_order(row_gds):
    order = slot_order(*row_gds)
    assert order == design.row_slots()
    assert order[0] == order[-1] == design.DUMMY
    assert [entry for entry in order if entry not in (design.DUMMY, design.REPLICA)] == list(design.ROW_ORDER)


def test_drawn_order_is_common_centroid(row_gds):
    order = slot_order(*row_gds)
    assert order == order[::-1]
    for entry, offset in centroids(order).items():
        assert offset == 0, f"{entry} has its centroid {offset} slots off the centre"


def test_miswired_slot_is_refused(tmp_path):
    slots = [gm.Slot(None, None), gm.Slot("A0", "B0", drain_a="OUTP", drain_b="OUTN"), gm.Slot(None, None)]
    path = tmp_path / "miswired.gds"
    gm.transconductor_row("miswired", slots, gm.ROW_BUSES).write(path)
    with pytest.raises(DrawnRowError, match="wired as"):
        slot_order(*read(path))


def test_layout_without_units_is_refused(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(path))
    with pytest.raises(DrawnRowError, match="no unit"):
        slot_order(*read(path))


def test_centroids_find_an_offset_in_either_direction():
    assert centroids((0, 1, 1))[0] == -1
    assert centroids((1, 1, 0))[0] == 1


def test_drawn_centroids_at_row_centre(row_gds):
    layout, cell = row_gds
    vias = bus_vias(layout, cell)
    n_strips = strips(layout, cell, "nsdm")
    centre = (n_strips[0].left + n_strips[-1].right) / 2 * layout.dbu
    # gate A and gate B of a slice sit either side of its centre, so a bit's centroid takes both
    for bit in range(design.BITS):
        xs = vias[f"A{bit}"] + vias[f"B{bit}"]
        assert sum(xs) / len(xs) == pytest.approx(centre, abs=0.001)


def test_guard_rings_are_closed_and_the_only_taps(row_gds):
    layout, cell = row_gds
    taps = region(layout, cell, "tap")
    assert taps.count() == 2
    for implant, well_inside in (("psdm", False), ("nsdm", True)):
        ring = taps & region(layout, cell, implant)
        assert ring.count() == 1
        polygon = next(ring.each())
        assert polygon.holes() == 1, f"the {implant} ring is not closed"
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        devices = region(layout, cell, "diff") & region(layout, cell, "nsdm" if implant == "psdm" else "psdm")
        assert devices.count() == len(design.row_slots())
        assert (devices - hole).is_empty(), f"a device lies outside the {implant} ring"
        nwell = region(layout, cell, "nwell")
        assert (ring - nwell).is_empty() == well_inside


def test_unit_cell_has_one_slice(tmp_path):
    path = tmp_path / "gm_unit.gds"
    gm.gm_unit().write(path)
    layout, cell = read(path)
    assert set(labels(layout, cell, "met2")) == {"A", "B", "OUTP", "OUTN"}
    assert len(strips(layout, cell, "nsdm")) == 1
    assert {name: len(xs) for name, xs in bus_vias(layout, cell).items()} == {"A": 1, "B": 1, "OUTP": 1, "OUTN": 1}


def test_unknown_cell_is_refused(tmp_path):
    from meridian_mac.layout.__main__ import main
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path), "nokit_cell"])
    assert "no layout generator" in str(stop.value)
