from dataclasses import dataclass

from .. import design
from .primitives import (
    IMPLANT_ENCLOSURE, LICON, LVTN_GATE_ENCLOSURE, MCON, MET1_LINE,
    MET1_MCON_ENCLOSURE_END, MET2_LINE, NWELL_ENCLOSURE, POLY_ENDCAP, POLY_LICON_ENCLOSURE,
    POLY_LICON_ENCLOSURE_END, SD_LENGTH, TAP_WIDTH, Block, Drawing, licon_on_diff, mos_strip,
    poly_contact, snap, tap_ring, via_stack,
)

# FLOORPLAN (um)
UNIT_PITCH = 3.4
DIFF_TO_RING = 0.7
GATE_CONTACT_OFFSET = 0.35  # diffusion edge to poly-contact centre
POLY_TO_RING = 0.3
BUS_PITCH = 0.5
BUS_MARGIN = 0.6  # poly-contact centre to the nearest bus
WELL_MARGIN = 0.3


@dataclass(frozen=True)
class Slot:
    gate_a: str | None  # None for a dummy
    gate_b: str | None
    drain_a: str = "OUTN"
    drain_b: str = "OUTP"


def unit_columns():
    """x positions inside one unit slice: the two strips, their gates and the four metal-1 lines."""
    n, p = design.UNIT_NMOS, design.UNIT_PMOS
    if p.l > n.l:
        raise ValueError("the unit slice assumes the PMOS is no longer than the NMOS")
    length = 3 * SD_LENGTH + 2 * n.l
    p_drain = snap((length - SD_LENGTH - 2 * p.l) / 2)
    n_regions = [("sd", SD_LENGTH), ("gate", n.l), ("sd", SD_LENGTH), ("gate", n.l), ("sd", SD_LENGTH)]
    p_regions = [("sd", p_drain), ("gate", p.l), ("sd", SD_LENGTH), ("gate", p.l), ("sd", p_drain)]
    gate_a = snap(p_drain + p.l / 2)
    gate_b = snap(length - p_drain - p.l / 2)
    for centre, (left, right) in ((gate_a, (SD_LENGTH, SD_LENGTH + n.l)),
                                  (gate_b, (2 * SD_LENGTH + n.l, 2 * SD_LENGTH + 2 * n.l))):
        half = LICON / 2 + POLY_LICON_ENCLOSURE
        if not (left + half <= centre <= right - half):
            raise ValueError("the gate contacts of the two strips do not line up")
    if length + 0.27 > UNIT_PITCH:
        raise ValueError(f"unit slice of {length} um does not fit the pitch of {UNIT_PITCH} um")
    return {
        "length": snap(length),
        "n_regions": n_regions,
        "p_regions": p_regions,
        "gate_a": gate_a,
        "gate_b": gate_b,
        "drain_a": snap(SD_LENGTH / 2),
        "drain_b": snap(length - SD_LENGTH / 2),
        "source": snap(length / 2),
    }


def unit_rows(bus_count):
    """y positions of the row, from the outer edge of the p+ ring upwards."""
    n, p = design.UNIT_NMOS, design.UNIT_PMOS
    rows = {}
    rows["n_ring_inner_bottom"] = TAP_WIDTH
    rows["n_diff"] = snap(TAP_WIDTH + DIFF_TO_RING)
    rows["n_diff_top"] = snap(rows["n_diff"] + n.w)
    rows["n_gate_contact"] = snap(rows["n_diff_top"] + GATE_CONTACT_OFFSET)
    rows["n_ring_inner_top"] = snap(rows["n_gate_contact"] + LICON / 2 + POLY_LICON_ENCLOSURE_END + POLY_TO_RING)
    rows["buses"] = [snap(rows["n_gate_contact"] + BUS_MARGIN + index * BUS_PITCH) for index in range(bus_count)]
    rows["p_gate_contact"] = snap(rows["buses"][-1] + BUS_MARGIN)
    rows["p_ring_inner_bottom"] = snap(rows["p_gate_contact"] - LICON / 2 - POLY_LICON_ENCLOSURE_END - POLY_TO_RING)
    rows["p_diff"] = snap(rows["p_gate_contact"] + GATE_CONTACT_OFFSET)
    rows["p_diff_top"] = snap(rows["p_diff"] + p.w)
    rows["p_ring_inner_top"] = snap(rows["p_diff_top"] + DIFF_TO_RING)
    rows["top"] = snap(rows["p_ring_inner_top"] + TAP_WIDTH)
    return rows


def transconductor_row(name, slots, buses):
    """A row of unit slices inside one p+ ring (NMOS) and one n+ ring in an n-well (PMOS).

    buses lists the metal-2 nets from bottom to top; they must include OUTP and OUTN and every gate net.
    """
    drawing = Drawing(name)
    block = draw_row(drawing, slots, buses)
    for net in buses:
        layer, x1, y1, x2, y2 = block.pins[net][0]
        drawing.pin(layer, net, x1, y1, x1 + 0.5, y2)
    for net in ("VSS", "VDD"):
        layer, x1, y1, x2, y2 = block.pins[net][0]
        drawing.pin(layer, net, x1, y1, x1 + 0.5, y2)
    return drawing


def draw_row(drawing, slots, buses):
    """Draws the row into drawing without labels. The pins are each bus's whole metal-2 line and the
    metal-1 sides of the rings (VSS below, VDD above)."""
    columns = unit_columns()
    rows = unit_rows(len(buses))
    bus_y = dict(zip(buses, rows["buses"]))
    n, p = design.UNIT_NMOS, design.UNIT_PMOS
    half_contact = MCON / 2 + MET1_MCON_ENCLOSURE_END

    first = 0.0
    last = snap((len(slots) - 1) * UNIT_PITCH + columns["length"])
    n_mid = snap(rows["n_diff"] + n.w / 2)
    p_mid = snap(rows["p_diff"] + p.w / 2)

    for index, slot in enumerate(slots):
        x0 = snap(index * UNIT_PITCH)

        # STRIPS
        n_spans = mos_strip(drawing, "n", n.w, x0, rows["n_diff"], columns["n_regions"])
        p_spans = mos_strip(drawing, "p", p.w, x0, rows["p_diff"], columns["p_regions"])

        # GATES
        for span in (n_spans[1], n_spans[3]):
            drawing.rect("poly", span[0], rows["n_diff"] - POLY_ENDCAP, span[1],
                         rows["n_gate_contact"] + LICON / 2 + POLY_LICON_ENCLOSURE_END)
        for span in (p_spans[1], p_spans[3]):
            drawing.rect("poly", span[0], rows["p_gate_contact"] - LICON / 2 - POLY_LICON_ENCLOSURE_END,
                         span[1], rows["p_diff_top"] + POLY_ENDCAP)
        for key in ("gate_a", "gate_b"):
            poly_contact(drawing, x0 + columns[key], rows["n_gate_contact"])
            poly_contact(drawing, x0 + columns[key], rows["p_gate_contact"])

        # SOURCES AND DRAINS
        for key in ("drain_a", "source", "drain_b"):
            licon_on_diff(drawing, x0 + columns[key], n_mid)
            licon_on_diff(drawing, x0 + columns[key], p_mid)
        for key in ("drain_a", "drain_b"):
            via_stack(drawing, x0 + columns[key], n_mid, "li", "met1")
            via_stack(drawing, x0 + columns[key], p_mid, "li", "met1")
        source = x0 + columns["source"]
        drawing.rect("li", source - LICON / 2, TAP_WIDTH / 2, source + LICON / 2, n_mid)
        drawing.rect("li", source - LICON / 2, p_mid, source + LICON / 2, rows["top"] - TAP_WIDTH / 2)

        # METAL-1 LINES
        dummy = slot.gate_a is None
        for key in ("gate_a", "gate_b"):
            x = x0 + columns[key]
            bottom = 0.0 if dummy else rows["n_gate_contact"] - half_contact
            drawing.rect("met1", x - MET1_LINE / 2, bottom, x + MET1_LINE / 2, rows["p_gate_contact"] + half_contact)
        for key in ("drain_a", "drain_b"):
            x = x0 + columns[key]
            top = rows["top"] if dummy else p_mid + half_contact
            drawing.rect("met1", x - MET1_LINE / 2, n_mid - half_contact, x + MET1_LINE / 2, top)
        if not dummy:
            for key, net in (("gate_a", slot.gate_a), ("gate_b", slot.gate_b), ("drain_a", slot.drain_a), ("drain_b", slot.drain_b)):
                via_stack(drawing, x0 + columns[key], bus_y[net], "met1", "met2")

    # IMPLANTS AND THRESHOLD
    for bottom, width, implant in ((rows["n_diff"], n.w, "nsdm"), (rows["p_diff"], p.w, "psdm")):
        drawing.rect(implant, first - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
                     last + IMPLANT_ENCLOSURE, bottom + width + IMPLANT_ENCLOSURE)
        drawing.rect("lvtn", first - LVTN_GATE_ENCLOSURE, bottom - LVTN_GATE_ENCLOSURE,
                     last + LVTN_GATE_ENCLOSURE, bottom + width + LVTN_GATE_ENCLOSURE)

    # GUARD RINGS
    left = snap(first - DIFF_TO_RING)
    right = snap(last + DIFF_TO_RING)
    tap_ring(drawing, "p", left, rows["n_ring_inner_bottom"], right, rows["n_ring_inner_top"], metal_sides=("bottom",))
    outer = tap_ring(drawing, "n", left, rows["p_ring_inner_bottom"], right, rows["p_ring_inner_top"], metal_sides=("top",))
    drawing.rect("nwell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    assert WELL_MARGIN >= NWELL_ENCLOSURE

    # BUSES
    bus_left, bus_right = left - TAP_WIDTH, right + TAP_WIDTH
    block = Block("row", (bus_left, -IMPLANT_ENCLOSURE, bus_right, rows["top"] + WELL_MARGIN))
    for net, y in bus_y.items():
        drawing.rect("met2", bus_left, y - MET2_LINE / 2, bus_right, y + MET2_LINE / 2)
        block.add(net, "met2", bus_left, y - MET2_LINE / 2, bus_right, y + MET2_LINE / 2)
    block.add("VSS", "met1", bus_left, 0.0, bus_right, TAP_WIDTH)
    block.add("VDD", "met1", bus_left, rows["top"] - TAP_WIDTH, bus_right, rows["top"])
    return block


# CELLS
def gm_unit():
    return transconductor_row("gm_unit", [Slot("A", "B")], ["OUTN", "A", "B", "OUTP"])


ROW_BUSES = (["OUTN"] + [f"A{bit}" for bit in range(design.BITS)] + ["VCM"]
             + [f"B{bit}" for bit in range(design.BITS)] + ["OUTP"])


def row_slots():
    slots = []
    for entry in design.row_slots():
        if entry == design.DUMMY:
            slots.append(Slot(None, None))
        elif entry == design.REPLICA:
            slots.append(Slot("VCM", "VCM", "VCM", "VCM"))
        else:
            slots.append(Slot(f"A{entry}", f"B{entry}"))
    return slots


def gm_row_block(drawing):
    return draw_row(drawing, row_slots(), ROW_BUSES)


def gm_row():
    return transconductor_row("gm_row", row_slots(), ROW_BUSES)


CELLS = {"gm_unit": gm_unit, "gm_row": gm_row}
