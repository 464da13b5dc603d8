import pytest

from meridian_mac import design
from meridian_mac.layout import mac
from meridian_mac.layout.layers import LABEL

from drawn_row import centroids, slot_order
from gds import region, written

PORTS = {"INP", "INN", "VCM", "B0", "B1", "B2", "B3", "TRIM0", "TRIM1", "TRIM2", "RST", "OUTP", "OUTN", "VDD", "VSS"}


@pytest.fixture(scope="module")
def mac_gds(tmp_path_factory):
    return written(tmp_path_factory, mac.mac())


def plates(layout, cell):
    return [polygon.bbox() for polygon in region(layout, cell, "capm").each()]


# COMMON-CENTROID ROW
def test_row_order_holds_in_the_mac(mac_gds):
    order = slot_order(*mac_gds)
    assert order == design.row_slots()
    assert order == order[::-1]
    assert all(offset == 0 for offset in centroids(order).values())


# CAPACITORS
def test_three_plates_each_with_a_short_side_under_the_limit(mac_gds):
    layout, cell = mac_gds
    found = plates(layout, cell)
    assert len(found) == 3
    for box in found:
        short = min(box.width(), box.height()) * layout.dbu
        assert short < design.MIM_SHORT_SIDE_MAX, f"plate {box} has a short side of {short} um"


def test_plates_have_their_drawn_sizes(mac_gds):
    layout, cell = mac_gds
    sizes = sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                   for box in plates(layout, cell))
    expected = sorted((plate.w, plate.l) for plate in (design.INTEGRATION_CAP, design.INTEGRATION_CAP, design.VCM_CAP))
    assert sizes == expected


def test_nothing_lies_under_a_plate(mac_gds):
    layout, cell = mac_gds
    capm = region(layout, cell, "capm")
    for layer in ("diff", "tap", "poly", "li", "met1", "nwell"):
        assert (region(layout, cell, layer) & capm).is_empty(), f"{layer} under a capacitor plate"


# PORTS
def test_every_port_is_labelled_once_in_the_top_cell(mac_gds):
    layout, cell = mac_gds
    names = []
    for metal in LABEL:
        for shape in cell.shapes(layout.layer(*LABEL[metal])).each():
            if shape.is_text():
                names.append(shape.text.string)
    assert sorted(names) == sorted(PORTS)


def test_only_the_top_cell_has_labels(mac_gds):
    layout, cell = mac_gds
    for child in layout.each_cell():
        if child.cell_index() == cell.cell_index():
            continue
        for metal in LABEL:
            assert child.shapes(layout.layer(*LABEL[metal])).is_empty(), f"label in {child.name}"
