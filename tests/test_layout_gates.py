import klayout.db as db
import pytest

from meridian_mac import design, regfile
from meridian_mac.layout import gates
from meridian_mac.layout.primitives import Drawing, Placed, standalone

from gds import labels, region, written

DBU = 0.001
H = design.RF_ROW_HEIGHT
KINDS = list(regfile.KINDS)
UPPER_LAYERS = ("via", "met2", "via2", "met3", "via3", "met4", "capm")

# spacing and width rules for the abutted and mirrored rows (um)
SPACE = {"diff": 0.27, "poly": 0.21, "licon": 0.17, "li": 0.17, "mcon": 0.19, "met1": 0.14, "npc": 0.27,
         "nsdm": 0.38, "psdm": 0.38, "nwell": 1.27}
WIDTH = {"poly": 0.15, "li": 0.17, "met1": 0.14, "npc": 0.27, "nsdm": 0.38, "psdm": 0.38, "nwell": 0.84}


def um(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


def centres(shapes):
    return sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in shapes.each())


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Every kind as the standalone GDS that sign-off reads, with the Block that drew it."""
    found = {}
    for kind in KINDS:
        blocks = {}
        drawing = standalone(lambda view, kind=kind: blocks.setdefault(kind, gates.draw(view, kind)), f"rf_{kind}")
        layout, cell = written(tmp_path_factory, drawing)
        found[kind] = (layout, cell, blocks[kind])
    return found


# OUTLINE AND PINS
@pytest.mark.parametrize("kind", KINDS)
def test_width_is_whole_tracks(cells, kind):
    _, _, block = cells[kind]
    width = gates.WIDTH[kind]
    assert width == pytest.approx(round(width / 0.46) * 0.46, abs=1e-9)
    assert block.bbox == (0.0, 0.0, width, H)


def test_widths():
    assert gates.WIDTH == {"inv1": 1.38, "inv2": 1.38, "inv4": 2.3, "inv8": 4.14, "nand2": 1.38, "nand3": 1.84,
                           "nand2x2": 2.76, "nand3x2": 3.22, "nor2": 1.38, "nor3": 1.84, "precharge": 1.38,
                           "keeper": 1.84}


def test_pin_points():
    """The assembled block places its wiring on these points."""
    assert gates.PIN_POINTS == {
        "inv1": {"A": (0.23, 1.5), "Y": (0.69, 2.4)},
        "inv2": {"A": (0.23, 1.5), "Y": (0.69, 2.4)},
        "inv4": {"A": (0.23, 1.5), "Y": (0.69, 2.4)},
        "inv8": {"A": (0.23, 1.5), "Y": (0.69, 2.4)},
        "nand2": {"A": (1.15, 2.4), "B": (0.23, 1.5), "Y": (0.69, 1.5)},
        "nand3": {"A": (1.15, 2.4), "B": (0.69, 1.5), "C": (0.23, 1.5), "Y": (1.61, 1.5)},
        "nand2x2": {"A": (0.23, 1.85), "B": (1.15, 2.15), "Y": (2.07, 1.85)},
        "nand3x2": {"A": (0.23, 1.85), "B": (0.69, 2.4), "C": (1.61, 2.5), "Y": (2.99, 1.85)},
        "nor2": {"A": (1.15, 2.4), "B": (0.23, 1.5), "Y": (0.69, 1.5)},
        "nor3": {"A": (1.61, 1.85), "B": (1.15, 2.7), "C": (0.23, 1.5), "Y": (0.69, 1.5)},
        "precharge": {"G": (0.23, 2.4), "D": (0.69, 2.4)},
        "keeper": {"G": (0.69, 2.4), "D": (1.61, 2.4)},
    }


@pytest.mark.parametrize("kind", KINDS)
def test_pins_are_pads_at_their_points(cells, kind):
    layout, cell, block = cells[kind]
    assert list(block.pins) == list(regfile.KINDS[kind]) + ["VDD", "VSS"]
    met1, li, mcon = (region(layout, cell, name) for name in ("met1", "li", "mcon"))
    found = labels(layout, cell, "met1")
    for name in regfile.KINDS[kind]:
        x, y = gates.PIN_POINTS[kind][name]
        [(layer, x1, y1, x2, y2)] = block.pins[name]
        assert layer == "met1"
        assert ((x1 + x2) / 2, (y1 + y2) / 2) == (pytest.approx(x), pytest.approx(y))
        assert x2 - x1 >= 0.32 - 1e-9 and y2 - y1 >= 0.32 - 1e-9
        pad = box(x1, y1, x2, y2)
        assert (pad - met1).is_empty()
        assert (found[name].x, found[name].y) == (um(x), um(y))
        cuts = mcon & pad
        assert not cuts.is_empty() and (cuts - li).is_empty(), f"{name} has no mcon down to li"
        others = [gates.PIN_POINTS[kind][other] for other in regfile.KINDS[kind] if other != name]
        own = met1.interacting(pad)
        assert all(own.interacting(box(ox, oy, ox + 0.001, oy + 0.001)).is_empty() for ox, oy in others)


@pytest.mark.parametrize("kind", KINDS)
def test_pin_points_keep_the_template(kind):
    width = gates.WIDTH[kind]
    points = gates.PIN_POINTS[kind]
    assert list(points) == list(regfile.KINDS[kind])
    for x, y in points.values():
        assert 1.2 <= y <= 3.4
        assert 0.23 - 1e-9 <= x <= width - 0.23 + 1e-9
    xs = sorted(x for x, _ in points.values())
    assert all(right - left >= 0.46 - 1e-9 for left, right in zip(xs, xs[1:]))


@pytest.mark.parametrize("kind", KINDS)
def test_side_edges_keep_half_spacing(cells, kind):
    layout, cell, _ = cells[kind]
    width = gates.WIDTH[kind]
    rails = box(0.0, -0.24, width, 0.24) + box(0.0, H - 0.24, width, H + 0.24)
    tap_li = box(0.0, -0.085, width, 0.085) + box(0.0, H - 0.085, width, H + 0.085)
    assert gates.EDGE == {"diff": 0.135, "poly": 0.105, "licon": 0.085, "li": 0.085, "mcon": 0.095, "met1": 0.07,
                          "npc": 0.135}
    for name, margin in gates.EDGE.items():
        shapes = region(layout, cell, name)
        shapes -= {"met1": rails, "li": tap_li}.get(name, db.Region())
        assert (shapes - box(margin, -1.0, width - margin, H + 1.0)).is_empty(), f"{name} within {margin} um of a side"
    for name in ("tap", "psdm", "nsdm"):
        assert (region(layout, cell, name) - box(0.0, -1.0, width, H + 1.0)).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_no_metal_2_or_above(cells, kind):
    layout, cell, _ = cells[kind]
    for name in UPPER_LAYERS:
        assert region(layout, cell, name).is_empty(), f"{name} drawn in rf_{kind}"


# ROW TEMPLATE
@pytest.mark.parametrize("kind", KINDS)
def test_rails_taps_implants_and_well_span_the_width(cells, kind):
    layout, cell, block = cells[kind]
    width = gates.WIDTH[kind]
    frame = gates.row_frame()
    assert block.pins["VSS"] == [("met1", 0.0, -0.24, width, 0.24)]
    assert block.pins["VDD"] == [("met1", 0.0, H - 0.24, width, H + 0.24)]
    met1, li = region(layout, cell, "met1"), region(layout, cell, "li")
    for y in (0.0, H):
        assert (box(0.0, y - 0.24, width, y + 0.24) - met1).is_empty()
        assert (box(0.0, y - 0.085, width, y + 0.085) - li).is_empty()

    taps = box(0.0, -0.205, width, 0.205) + box(0.0, H - 0.205, width, H + 0.205)
    assert (region(layout, cell, "tap") ^ taps).is_empty()
    psdm = box(0.0, -0.33, width, 0.33) + box(0.0, frame.p_implant_bottom, width, H - 0.33)
    nsdm = box(0.0, 0.33, width, frame.n_implant_top) + box(0.0, H - 0.33, width, H + 0.33)
    assert (region(layout, cell, "psdm") ^ psdm).is_empty()
    assert (region(layout, cell, "nsdm") ^ nsdm).is_empty()
    well = region(layout, cell, "nwell")
    assert (well ^ box(-0.18, frame.well_bottom, width + 0.18, H + 0.5)).is_empty()

    diff = region(layout, cell, "diff")
    pmos, nmos = diff & region(layout, cell, "psdm"), diff & region(layout, cell, "nsdm")
    assert ((pmos + nmos) ^ diff).is_empty() and (pmos & nmos).is_empty()
    assert (pmos.sized(um(0.18)) - well).is_empty()
    assert (nmos.sized(um(0.34)) & well).is_empty()
    assert (nmos.sized(um(0.125)) - nsdm).is_empty() and (pmos.sized(um(0.125)) - psdm).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_tap_and_rail_contacts_on_the_track_middles(cells, kind):
    layout, cell, _ = cells[kind]
    width = gates.WIDTH[kind]
    expected = [um(0.23 + 0.46 * index) for index in range(round(width / 0.46))]
    for name, half in (("licon", 0.205), ("mcon", 0.24)):
        for y in (0.0, H):
            found = centres(region(layout, cell, name) & box(0.0, y - half, width, y + half))
            assert found == [(x, um(y)) for x in expected]


def test_filler_draws_only_the_row():
    drawing = Drawing("rf_filler")
    block = gates.filler(drawing, 0.92)
    assert block.bbox == (0.0, 0.0, 0.92, H)
    assert set(block.pins) == {"VDD", "VSS"}
    for name in ("diff", "poly", "npc") + UPPER_LAYERS:
        assert drawing.region(name).is_empty()
    assert (drawing.region("li") ^ (box(0.0, -0.085, 0.92, 0.085) + box(0.0, H - 0.085, 0.92, H + 0.085))).is_empty()
    assert (drawing.region("met1") ^ (box(0.0, -0.24, 0.92, 0.24) + box(0.0, H - 0.24, 0.92, H + 0.24))).is_empty()


@pytest.mark.parametrize("width", [0.915, 0.925, 0.0, -0.46])
def test_filler_refuses_a_width_off_the_tracks(width):
    with pytest.raises(ValueError, match="tracks"):
        gates.filler(Drawing("rf_filler"), width)


@pytest.mark.parametrize("kind", ["nand4", "", None])
def test_unknown_kind_is_refused(kind):
    with pytest.raises(ValueError, match="no gate kind"):
        gates.draw(Drawing("bad"), kind)


def test_kind_without_a_layout_is_refused(monkeypatch):
    monkeypatch.setitem(regfile.KINDS, "xor2", ("A", "B", "Y"))
    with pytest.raises(ValueError, match="no layout"):
        gates.plan("xor2")


@pytest.mark.parametrize("kind, fingers", [("nand2x2", 4), ("nor2", 2)])
def test_finger_count_without_a_layout_is_refused(monkeypatch, kind, fingers):
    monkeypatch.setitem(regfile.FINGERS, kind, fingers)
    with pytest.raises(ValueError, match="no layout"):
        gates.plan(kind)


def test_nand_of_four_is_refused():
    with pytest.raises(ValueError, match="4 inputs"):
        gates.nand_plan(gates.row_frame(), 4)


@pytest.mark.parametrize("planner, count", [("nor_plan", 4), ("nor_plan", 1), ("doubled_nand_plan", 4),
                                            ("doubled_nand_plan", 1)])
def test_stacks_of_other_lengths_are_refused(planner, count):
    with pytest.raises(ValueError, match=f"{count} inputs"):
        getattr(gates, planner)(gates.row_frame(), count)


# DEVICES
def devices(layout, cell, implant):
    found = region(layout, cell, "poly") & region(layout, cell, "diff") & region(layout, cell, implant)
    assert all(polygon.is_box() for polygon in found.each())
    return sorted((round(polygon.bbox().width() * DBU, 3), round(polygon.bbox().height() * DBU, 3))
                  for polygon in found.each())


@pytest.mark.parametrize("kind", KINDS)
def test_devices_have_the_design_sizes(cells, kind):
    layout, cell, _ = cells[kind]
    n, p = design.GATE_NMOS, design.GATE_PMOS
    if kind in regfile.FINGERS:
        count = regfile.FINGERS[kind] * (len(regfile.KINDS[kind]) - 1)
        expected = ([(n.l, n.w)] * count, [(p.l, p.w)] * count)
    else:
        device = design.PRECHARGE_PMOS if kind == "precharge" else design.KEEPER_PMOS
        expected = ([], [(device.l, device.w)])
    assert (devices(layout, cell, "nsdm"), devices(layout, cell, "psdm")) == expected


def input_gate(layout, cell, kind, pin):
    """The NMOS gate driven from a pin's pad: pad, mcon, li, poly licon, poly."""
    x, y = gates.PIN_POINTS[kind][pin]
    li = region(layout, cell, "li").interacting(region(layout, cell, "mcon") & box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
    poly = region(layout, cell, "poly")
    licon = region(layout, cell, "licon").interacting(li) & poly
    gates_n = poly & region(layout, cell, "diff") & region(layout, cell, "nsdm")
    [gate] = list(gates_n.interacting(poly.interacting(licon)).each())
    return gate.bbox().center().x


@pytest.mark.parametrize("kind", ["nand2", "nand3"])
def test_nand_stack_runs_from_a_at_the_output(cells, kind):
    """The schematic puts A nearest Y and the last input on VSS; the layout must stack them alike."""
    layout, cell, _ = cells[kind]
    x, y = gates.PIN_POINTS[kind]["Y"]
    li = region(layout, cell, "li").interacting(region(layout, cell, "mcon") & box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
    ndiff = region(layout, cell, "diff") & region(layout, cell, "nsdm")
    [(drain_x, _)] = {(cx, 0) for cx, _ in centres(region(layout, cell, "licon") & li & ndiff)}
    order = sorted(regfile.KINDS[kind][:-1], key=lambda pin: abs(input_gate(layout, cell, kind, pin) - drain_x))
    assert order == list(regfile.KINDS[kind][:-1])


def pin_net(layout, cell, kind, pin):
    """The merged li reached from a pin's mcon."""
    x, y = gates.PIN_POINTS[kind][pin]
    cut = region(layout, cell, "mcon") & box(x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return region(layout, cell, "li").interacting(cut)


@pytest.mark.parametrize("kind, implant", [("nor2", "psdm"), ("nor3", "psdm"), ("nand2x2", "nsdm"),
                                           ("nand3x2", "nsdm")])
def test_series_stack_runs_from_a_at_the_output(cells, kind, implant):
    """Counted along each stack from its own output contact, the gates of A come first and those of the last
    input sit on the rail; each input has a gate in every stack."""
    layout, cell, _ = cells[kind]
    poly, licon = region(layout, cell, "poly"), region(layout, cell, "licon")
    diff = region(layout, cell, "diff") & region(layout, cell, implant)
    drains = sorted({x for x, _ in centres(licon & diff & pin_net(layout, cell, kind, "Y"))})
    every = [x for x, _ in centres(poly & diff)]

    def depth(x):
        drain = min(drains, key=lambda drain: abs(x - drain))
        return sum(1 for other in every if min(drain, x) <= other <= max(drain, x))

    inputs = regfile.KINDS[kind][:-1]
    rank = {}
    for pin in inputs:
        driven = poly.interacting(licon.interacting(pin_net(layout, cell, kind, pin)) & poly)
        xs = [x for x, _ in centres(poly & diff & driven)]
        assert len(xs) == regfile.FINGERS[kind]
        rank[pin] = {depth(x) for x in xs}
        assert len(rank[pin]) == 1, f"{pin} sits at different depths in the two stacks"
    assert [rank[pin] for pin in inputs] == [{index + 1} for index in range(len(inputs))]
    assert len(drains) == regfile.FINGERS[kind]


@pytest.mark.parametrize("kind", KINDS)
def test_npc_covers_poly_contacts_only(cells, kind):
    layout, cell, _ = cells[kind]
    licon, poly, npc = (region(layout, cell, name) for name in ("licon", "poly", "npc"))
    on_poly = licon & poly
    on_diff = licon & (region(layout, cell, "diff") + region(layout, cell, "tap"))
    # the doubled NANDs contact each outer input at both of its gates
    expected = {"nand2x2": 3, "nand3x2": 5}.get(kind, len(regfile.KINDS[kind]) - 1)
    assert len(list(on_poly.each())) == expected
    assert (on_poly.sized(um(0.1)) - npc).is_empty()
    assert (on_diff.sized(um(0.09)) & npc).is_empty()


# ROWS
def rows_drawing():
    """Every ordered pair of kinds abutted in one row, with that row mirrored about y = H above it and about
    y = 0 below it, and a filler track at each end."""
    sequence = ["filler"] + [kind for first in KINDS for kind in (first, *KINDS)] + ["filler"]
    drawing = Drawing("rows")
    for dy, mirror in ((0.0, False), (2 * H, True), (0.0, True)):
        x = 0.0
        for kind in sequence:
            view = Placed(drawing, x, dy, mirror_y=mirror)
            block = gates.filler(view, 0.46) if kind == "filler" else gates.draw(view, kind)
            x = round(x + block.width, 3)
    return drawing


@pytest.fixture(scope="module")
def rows():
    return rows_drawing()


@pytest.mark.parametrize("name", sorted(SPACE))
def test_rows_keep_spacing(rows, name):
    shapes = rows.region(name)
    if name == "diff":
        shapes = (shapes + rows.region("tap")).merged()
    assert shapes.space_check(um(SPACE[name])).count() == 0, f"{name} closer than {SPACE[name]} um"


@pytest.mark.parametrize("name", sorted(WIDTH))
def test_rows_keep_width(rows, name):
    assert rows.region(name).width_check(um(WIDTH[name])).count() == 0, f"{name} narrower than {WIDTH[name]} um"


def test_rows_share_one_well_and_one_tap_per_rail(rows):
    assert len(list(rows.region("nwell").each())) == 2
    assert len(list(rows.region("tap").each())) == 4
    assert (rows.region("nsdm") & rows.region("psdm")).is_empty()


# FRAME AND PLANS
def replace(monkeypatch, name, w=None, l=None):
    device = getattr(design, name)
    monkeypatch.setattr(design, name, design.Mos(device.device, w=w or device.w, l=l or device.l))


def test_pin_rows_at_nominal_sizes():
    frame = gates.row_frame()
    assert (frame.low, frame.high, frame.nand3_jogs) == (1.5, 2.4, (1.95, 2.85))


@pytest.mark.parametrize("name, fits, too_wide", [("GATE_NMOS", 0.82, 0.825), ("GATE_PMOS", 1.0, 1.005)])
def test_strips_too_wide_for_the_middle_are_refused(monkeypatch, name, fits, too_wide):
    replace(monkeypatch, name, w=fits)
    gates.row_frame()
    replace(monkeypatch, name, w=too_wide)
    with pytest.raises(ValueError, match="no room"):
        gates.row_frame()


@pytest.mark.parametrize("name", ["PRECHARGE_PMOS", "KEEPER_PMOS"])
def test_widest_pull_up_bounds_the_upper_row(monkeypatch, name):
    replace(monkeypatch, name, w=1.405)
    assert gates.row_frame().p_lowest == 2.72
    replace(monkeypatch, name, w=1.41)
    with pytest.raises(ValueError, match="poly contact"):
        gates.row_frame()


@pytest.mark.parametrize("precharge, keeper", [(1.2, 0.42), (0.42, 1.2)])
def test_well_and_implant_follow_the_widest_pmos(monkeypatch, precharge, keeper):
    replace(monkeypatch, "PRECHARGE_PMOS", w=precharge)
    replace(monkeypatch, "KEEPER_PMOS", w=keeper)
    frame = gates.row_frame()
    assert frame.p_lowest == pytest.approx(4.125 - 1.2)
    assert frame.well_bottom == pytest.approx(frame.p_lowest - 0.18)
    assert frame.p_implant_bottom == pytest.approx(frame.p_lowest - 0.125)


def test_heights_of_the_added_kinds_at_nominal_sizes():
    assert gates.plan("nor2").jogs == {"upper": 3.18}
    assert gates.plan("nor3").jogs == {"lower": 1.39, "upper": 2.27}
    assert gates.plan("nand2x2").jogs == {"lower": 1.39, "A": 1.73, "upper": 2.57}
    assert gates.plan("nand3x2").jogs == {"lower": 1.39, "A": 1.73, "B": 2.07, "upper": 2.92}


@pytest.mark.parametrize("name, fits, too_wide", [("GATE_NMOS", 0.7, 0.705), ("GATE_PMOS", 0.93, 0.935)])
def test_nand3x2_jogs_too_tall_for_the_middle_are_refused(monkeypatch, name, fits, too_wide):
    replace(monkeypatch, name, w=fits)
    gates.plan("nand3x2")
    replace(monkeypatch, name, w=too_wide)
    with pytest.raises(ValueError, match="no room"):
        gates.plan("nand3x2")


@pytest.mark.parametrize("clearance, fits", [(0.5, True), (0.505, False)])
def test_nor3_upper_contact_keeps_off_the_pmos(monkeypatch, clearance, fits):
    monkeypatch.setattr(gates, "POLY_CONTACT_TO_PDIFF", clearance)
    if fits:
        gates.plan("nor3")
    else:
        with pytest.raises(ValueError, match="poly contact"):
            gates.plan("nor3")


@pytest.mark.parametrize("clearance, low", [(0.19, 1.5), (0.4, 1.6)])
def test_lower_row_takes_the_larger_clearance(monkeypatch, clearance, low):
    monkeypatch.setattr(gates, "POLY_CONTACT_TO_DIFF", clearance)
    assert gates.row_frame().low == low


@pytest.mark.parametrize("length, contact, drain", [(1.0, 0.69, 1.61), (0.8, 0.69, 1.15), (0.4, 0.32, 1.15)])
def test_keeper_contact_and_drain_pin(monkeypatch, length, contact, drain):
    replace(monkeypatch, "KEEPER_PMOS", l=length)
    plan = gates.plan("keeper")
    assert plan.inputs["G"].licon_x == contact
    assert plan.output_pin[0] == drain
    drawing = Drawing("keeper")
    gates.draw(drawing, "keeper")
    poly = drawing.region("poly")
    [gate] = list((poly & drawing.region("diff")).each())
    assert round(gate.bbox().width() * DBU, 3) == length
    x, y = plan.inputs["G"].licon_x, plan.inputs["G"].y
    assert not poly.interacting(box(x, y, x + 0.001, y + 0.001)).interacting(db.Region(gate)).is_empty()


class Recorder:
    def __init__(self):
        self.shapes = []

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@pytest.mark.parametrize("li_x, mcon_x", [(0.9, 0.955), (1.1, 1.045), (1.02, 1.02)])
def test_pad_mcon_stays_inside_the_pad(li_x, mcon_x):
    view = Recorder()
    assert gates.pad(view, 1.0, 2.0, li_x) == mcon_x
    [cut] = [shape for layer, *shape in view.shapes if layer == "mcon"]
    [metal] = [shape for layer, *shape in view.shapes if layer == "met1"]
    assert min(cut[0] - metal[0], metal[2] - cut[2]) >= 0.03 - 1e-9
    [li] = [shape for layer, *shape in view.shapes if layer == "li"]
    assert li[0] <= min(cut[0], li_x - 0.085) + 1e-9 and li[2] >= max(cut[2], li_x + 0.085) - 1e-9
