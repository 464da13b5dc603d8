import dataclasses
import math

import klayout.db as db
import pytest

from meridian_mac import design
from meridian_mac.layout import bitcell, gates
from meridian_mac.layout.primitives import Drawing, Placed

DBU = 0.001
H, W = bitcell.HEIGHT, bitcell.WIDTH

# layer: (minimum width, minimum spacing)
RULES = {
    "diff": (0.15, 0.27), "tap": (0.15, 0.27), "poly": (0.15, 0.21), "licon": (0.17, 0.17), "li": (0.17, 0.17),
    "mcon": (0.17, 0.19), "met1": (0.14, 0.14), "via": (0.15, 0.17), "met2": (0.14, 0.14), "npc": (0.27, 0.27),
    "nsdm": (0.38, 0.38), "psdm": (0.38, 0.38), "nwell": (0.84, 1.27),
}
KINDS = {
    "bitcell": bitcell.bitcell,
    "replica_dummy": lambda view: bitcell.replica(view, False),
    "replica_active": lambda view: bitcell.replica(view, True),
    "filler": bitcell.filler,
}
LINES = {"bitcell": {"WBL": bitcell.WBL_X, "WBLB": bitcell.WBLB_X, "RBL": bitcell.RBL_X},
         "replica_dummy": {"RBL": bitcell.RBL_X}, "replica_active": {"RBL": bitcell.RBL_X}, "filler": {}}


def dbu(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def draw(kind):
    drawing = Drawing(kind)
    block = KINDS[kind](Placed(drawing, 0, 0))
    return drawing, block


def tile(rows, columns, kind="bitcell"):
    """Cells side by side, odd rows mirrored about the top of the row below."""
    drawing = Drawing("tile")
    for row in range(rows):
        mirror = row % 2 == 1
        for column in range(columns):
            KINDS[kind](Placed(drawing, column * W, (row + mirror) * H, mirror_y=mirror))
    return drawing


def violations(drawing, layers=RULES):
    found = {}
    for layer, (width, space) in layers.items():
        shapes = drawing.region(layer)
        if layer in ("diff", "tap"):
            shapes = (drawing.region("diff") + drawing.region("tap")).merged()
        errors = shapes.width_check(dbu(width)).count() + shapes.space_check(dbu(space)).count()
        if errors:
            found[layer] = errors
    return found


@pytest.fixture(scope="module")
def cells():
    return {kind: draw(kind) for kind in KINDS}


# ROW TEMPLATE
def test_width_is_a_multiple_of_the_tap_pitch():
    assert W > 0
    assert math.isclose(W / bitcell.PITCH, round(W / bitcell.PITCH), abs_tol=1e-9)


@pytest.mark.parametrize("kind", KINDS)
def test_rails_taps_and_implants_span_the_width(cells, kind):
    drawing, block = cells[kind]
    assert block.bbox == (0.0, 0.0, W, H)
    assert block.pins["VSS"] == [("met1", 0.0, -0.24, W, 0.24)]
    assert block.pins["VDD"] == [("met1", 0.0, H - 0.24, W, H + 0.24)]
    for y in (0.0, H):
        assert (db.Region(box(0, y - 0.24, W, y + 0.24)) - drawing.region("met1")).is_empty()
        strip = [polygon.bbox() for polygon in drawing.region("tap").each()
                 if polygon.bbox().contains(db.Point(0, dbu(y)))]
        assert len(strip) == 1 and strip[0].left == 0 and strip[0].right == dbu(W)
        assert strip[0].top - dbu(y) == dbu(y) - strip[0].bottom
    for layer in ("nsdm", "psdm"):
        for polygon in drawing.region(layer).each():
            assert polygon.bbox().left == 0 and polygon.bbox().right == dbu(W)
    well, = drawing.region("nwell").each()
    assert well.bbox().left <= -dbu(0.18) and well.bbox().right >= dbu(W + 0.18)
    assert (db.Region(box(0, H, W, H + 0.5)) - drawing.region("nwell")).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_tap_and_rail_contacts_keep_one_pitch(cells, kind):
    drawing, _ = cells[kind]
    rails = db.Region(box(0, -0.24, W, 0.24)) + db.Region(box(0, H - 0.24, W, H + 0.24))
    for layer in ("licon", "mcon"):
        centres = [polygon.bbox().center().x * DBU for polygon in drawing.region(layer).each()
                   if rails.interacting(db.Region(polygon)).count()]
        assert centres
        for x in centres:
            steps = (x - bitcell.PITCH / 2) / bitcell.PITCH
            assert math.isclose(steps, round(steps), abs_tol=1e-6)


# TRACKS AND LINES
@pytest.mark.parametrize("kind", KINDS)
def test_wordline_tracks_cross_the_cell(cells, kind):
    drawing, block = cells[kind]
    for net, y in (("WWL", bitcell.WWL_Y), ("RWL", bitcell.RWL_Y)):
        (layer, x1, y1, x2, y2), = block.pins[net]
        assert layer == "met1" and (x1, x2) == (0.0, W)
        assert y2 - y1 >= 0.23 and math.isclose((y1 + y2) / 2, y, abs_tol=1e-9)
        assert (db.Region(box(x1, y1, x2, y2)) - drawing.region("met1")).is_empty()
        # the track is a strip of its own, not joined to a rail or to the other track
        piece = drawing.region("met1").interacting(db.Region(box(x1, y1, x2, y2)))
        assert piece.count() == 1 and piece.bbox().height() == dbu(y2 - y1)


@pytest.mark.parametrize("kind", KINDS)
def test_bitlines_run_the_full_height_and_nothing_else_on_metal_2(cells, kind):
    drawing, block = cells[kind]
    lines = LINES[kind]
    assert {"WBL", "WBLB", "RBL"} & set(block.pins) == set(lines)
    metal2 = drawing.region("met2")
    assert metal2.count() == len(lines)
    for net, x in lines.items():
        (layer, x1, y1, x2, y2), = block.pins[net]
        assert layer == "met2" and (y1, y2) == (0.0, H)
        assert math.isclose((x1 + x2) / 2, x, abs_tol=1e-9)
        assert any(polygon.bbox() == box(x1, 0, x2, H) for polygon in metal2.each())
    assert drawing.region("met3").is_empty()


def test_tracks_and_lines_clear_each_other():
    ys = sorted((bitcell.RWL_Y, bitcell.WWL_Y))
    assert ys[1] - ys[0] >= bitcell.TRACK + 0.14
    xs = sorted((bitcell.WBL_X, bitcell.RBL_X, bitcell.WBLB_X))
    assert all(b - a >= 0.26 + 0.14 for a, b in zip(xs, xs[1:]))


# EDGES
# half the layer's minimum spacing, rounded up to the 5 nm grid
EDGE_LAYERS = {"diff": 0.135, "poly": 0.105, "licon": 0.085, "li": 0.085, "mcon": 0.095, "met1": 0.07,
               "via": 0.085, "met2": 0.07, "npc": 0.135}


@pytest.mark.parametrize("kind", KINDS)
def test_inner_shapes_keep_clear_of_the_side_edges(cells, kind):
    drawing, block = cells[kind]
    frame = db.Region()
    for net in ("VDD", "VSS", "WWL", "RWL"):
        for _, x1, y1, x2, y2 in block.pins[net]:
            frame.insert(box(x1, y1, x2, y2))
    taps = drawing.region("tap")
    exempt = {"li": taps, "licon": taps, "met1": frame, "mcon": frame}
    for layer, margin in EDGE_LAYERS.items():
        inner = drawing.region(layer) - exempt.get(layer, db.Region())
        sides = db.Region(box(-1, -1, margin, H + 1)) + db.Region(box(W - margin, -1, W + 1, H + 1))
        assert (inner & sides).is_empty(), f"{kind}: {layer} within {margin} um of a side edge"


@pytest.mark.parametrize("kind", KINDS)
def test_clean_against_its_mirror_images(cells, kind):
    drawing, _ = cells[kind]
    for axis in (0.0, H):
        mirrored = Drawing("mirrored")
        KINDS[kind](Placed(mirrored, 0, 0))
        KINDS[kind](Placed(mirrored, 0, 2 * axis, mirror_y=True))
        assert violations(mirrored) == {}, f"{kind} mirrored about y = {axis}"


def test_single_cell_passes_the_width_and_spacing_rules(cells):
    for kind, (drawing, _) in cells.items():
        assert violations(drawing) == {}, kind


def test_mixed_row_abuts_cleanly():
    """The array's kinds side by side, with narrow periphery fillers among them, in two rows sharing VDD."""
    drawing = Drawing("row")
    for mirror in (False, True):
        x = 0.0
        for kind in ("gap", "filler", "bitcell", "gap", "bitcell", "replica_dummy", "gap", "replica_active", "gap"):
            view = Placed(drawing, x, 2 * H if mirror else 0.0, mirror_y=mirror)
            x += gates.filler(view, bitcell.PITCH).width if kind == "gap" else KINDS[kind](view).width
    assert violations(drawing) == {}


# TILE
@pytest.fixture(scope="module")
def tile_2x2():
    return tile(2, 2)


def test_tile_is_clean(tile_2x2):
    assert violations(tile_2x2) == {}


def test_tile_bitlines_are_continuous(tile_2x2):
    metal2 = tile_2x2.region("met2")
    assert metal2.count() == 2 * 3
    for column in range(2):
        for x in (bitcell.WBL_X, bitcell.WBLB_X, bitcell.RBL_X):
            x = column * W + x
            line = box(x - 0.13, 0, x + 0.13, 2 * H)
            assert any(polygon.bbox() == line for polygon in metal2.each())


def test_tile_rows_keep_their_own_tracks(tile_2x2):
    metal1 = tile_2x2.region("met1")
    tracks = {}
    for row, mirror in ((0, False), (1, True)):
        for net, y in (("WWL", bitcell.WWL_Y), ("RWL", bitcell.RWL_Y)):
            y = 2 * H - y if mirror else y
            probe = db.Region(box(0, y - 0.01, 2 * W, y + 0.01))
            piece = metal1.interacting(probe)
            assert piece.count() == 1
            assert piece.bbox().width() == dbu(2 * W) and piece.bbox().height() == dbu(bitcell.TRACK)
            tracks[(net, row)] = piece.bbox()
    assert len(set(tracks.values())) == 4


# DEVICES
def gate_sizes(drawing, implant):
    found = drawing.region("poly") & drawing.region("diff") & drawing.region(implant)
    return sorted((round(polygon.bbox().width() * DBU, 3), round(polygon.bbox().height() * DBU, 3))
                  for polygon in found.each())


def test_device_counts_and_sizes(cells):
    size = lambda device: (device.l, device.w)
    nmos = [design.CELL_PULL_DOWN] * 2 + [design.CELL_ACCESS] * 2 + [design.CELL_READ] * 2
    assert gate_sizes(cells["bitcell"][0], "nsdm") == sorted(size(device) for device in nmos)
    assert gate_sizes(cells["bitcell"][0], "psdm") == [size(design.CELL_PULL_UP)] * 2
    for kind in ("replica_dummy", "replica_active"):
        assert gate_sizes(cells[kind][0], "nsdm") == [size(design.CELL_READ)] * 2
        assert gate_sizes(cells[kind][0], "psdm") == []
    assert cells["filler"][0].region("poly").is_empty()
    assert cells["filler"][0].region("diff").is_empty()


def test_replica_drain_matches_the_bitcell(cells):
    """Around the RBL contact the replica is drawn exactly as the bitcell, so the bitline sees one drain."""
    p = bitcell.PLAN
    window = db.Region(box(bitcell.RBL_X - 0.2, p.read_bottom, bitcell.RBL_X + 0.2, p.read_bottom + design.CELL_READ.w))
    for layer in ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2"):
        reference = cells["bitcell"][0].region(layer) & window
        assert not reference.is_empty() or layer == "poly"
        for kind in ("replica_dummy", "replica_active"):
            assert ((cells[kind][0].region(layer) & window) ^ reference).is_empty(), f"{kind}: {layer}"
    probe = db.Region(box(bitcell.RBL_X - 0.01, 0, bitcell.RBL_X + 0.01, bitcell.WWL_Y))
    reference = cells["bitcell"][0].region("diff").interacting(probe)
    for kind in ("replica_dummy", "replica_active"):
        assert (cells[kind][0].region("diff").interacting(probe) ^ reference).is_empty()


# SIZE CHECKS
@pytest.mark.parametrize("name", ["CELL_READ", "CELL_PULL_UP"])
def test_unequal_gate_lengths_are_refused(monkeypatch, name):
    monkeypatch.setattr(design, name, dataclasses.replace(getattr(design, name), l=0.18))
    with pytest.raises(ValueError, match="one gate length"):
        bitcell.plan()


@pytest.mark.parametrize("name", ["CELL_ACCESS", "CELL_PULL_DOWN"])
def test_access_and_pull_down_of_unequal_width_are_refused(monkeypatch, name):
    monkeypatch.setattr(design, name, dataclasses.replace(getattr(design, name), w=0.5))
    with pytest.raises(ValueError, match="one width"):
        bitcell.plan()


def test_pull_up_too_wide_for_the_row_is_refused(monkeypatch):
    monkeypatch.setattr(design, "CELL_PULL_UP", dataclasses.replace(design.CELL_PULL_UP, w=0.65))
    with pytest.raises(ValueError, match="do not fit"):
        bitcell.plan()


def test_widest_pull_up_that_fits_is_accepted(monkeypatch):
    monkeypatch.setattr(design, "CELL_PULL_UP", dataclasses.replace(design.CELL_PULL_UP, w=0.645))
    assert bitcell.plan().width == W


def test_nwell_edge_is_the_periphery_rows_own():
    assert bitcell.PLAN.well_bottom == gates.row_frame().well_bottom


@pytest.mark.parametrize("edge, fits", [(2.625, False), (2.63, True), (3.27, True), (3.275, False)])
def test_periphery_nwell_edge_between_the_strips(monkeypatch, edge, fits):
    """The edge must clear the lower strip's n+ by 0.34 um (2.63) and enclose the PMOS by 0.18 um (3.27)."""
    frame = dataclasses.replace(gates.row_frame(), well_bottom=edge)
    monkeypatch.setattr(bitcell, "row_frame", lambda: frame)
    if fits:
        assert bitcell.plan().well_bottom == edge
    else:
        with pytest.raises(ValueError, match="nwell edge"):
            bitcell.plan()
