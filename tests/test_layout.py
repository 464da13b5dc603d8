import klayout.db as db
import pytest

from meridian_mac import design
from meridian_mac.layout import gm
from meridian_mac.layout.layers import DRAWING, LABEL


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*DRAWING[name]))).merged()


def labels(layout, cell, metal):
    found = {}
    for shape in cell.shapes(layout.layer(*LABEL[metal])).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "gm_row.gds"
    gm.gm_row().write(path)
    return read(path)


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
    expected = {f"A{bit}" for bit in range(4)} | {f"B{bit}" for bit in range(4)} | {"OUTP", "OUTN"}
    assert names == expected
    assert set(labels(layout, cell, "met1")) == {"VDD", "VSS"}


def test_drawn_unit_counts_and_dummies(row_gds):
    layout, cell = row_gds
    vias = bus_vias(layout, cell)
    for bit in range(design.BITS):
        assert len(vias[f"A{bit}"]) == design.units(bit)
        assert len(vias[f"B{bit}"]) == design.units(bit)
    assert len(vias["OUTP"]) == len(vias["OUTN"]) == 15

    n_strips = strips(layout, cell, "nsdm")
    p_strips = strips(layout, cell, "psdm")
    assert len(n_strips) == len(p_strips) == 17
    connected = {round(x, 3) for xs in vias.values() for x in xs}
    for end in (n_strips[0], n_strips[-1]):
        left, right = end.left * layout.dbu, end.right * layout.dbu
        assert not [x for x in connected if left <= x <= right], "an end slot is wired to a bus"
    for middle in n_strips[1:-1]:
        left, right = middle.left * layout.dbu, middle.right * layout.dbu
        assert len([x for x in connected if left <= x <= right]) == 4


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
        assert devices.count() == 17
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
