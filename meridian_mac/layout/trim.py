import math
from dataclasses import dataclass

from .. import design
from .primitives import (
    IMPLANT_ENCLOSURE, LICON, LVTN_GATE_ENCLOSURE, MCON, MET1_LINE, MET1_MCON_ENCLOSURE_END, MET2_LINE,
    MET_VIA_ENCLOSURE_END, NWELL_ENCLOSURE, POLY_ENDCAP, POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_END,
    SD_LENGTH, TAP_WIDTH, VIA, VIA2, Block, Placed, licon_on_diff, mos_strip, poly_contact, snap, standalone,
    tap_ring, via_stack,
)

# FLOORPLAN (um)
EDGE = 0.3  # block edge to the outer edge of the first ring
DIFF_TO_RING = 0.7
GATE_CONTACT_OFFSET = 0.35  # diffusion edge to poly-contact centre
CONTACT_INSET = 0.065  # end of a long gate to the side of its contact pad
POLY_TO_RING = 0.3
POLY_SPACE = 0.21
RING_TO_WELL = 0.3  # p+ ring to the n-well edge
WELL_MARGIN = 0.3
ROW_GRID = 0.05
BUS_PITCH = 0.5
LINE_PITCH = 0.5
PIN = 0.5
PIN_PITCH = 0.8
SUPPLY_LINE = 1.0
SUPPLY_SPACE = 0.3
MET1_SPACE = 0.14
CONTACT_ROW = 0.21  # diffusion bottom to the lowest source or drain contact, mid-height of a 0.42 um strip

LINE_END = VIA / 2 + MET_VIA_ENCLOSURE_END  # via centre to the end of its metal line
CONTACT_END = MCON / 2 + MET1_MCON_ENCLOSURE_END


def row_pitch(width):
    """Diffusion bottom to the next row's diffusion bottom, with gate contacts above every strip."""
    pad_top = width + GATE_CONTACT_OFFSET + LICON / 2 + POLY_LICON_ENCLOSURE_END
    return snap(math.ceil((pad_top + POLY_SPACE + POLY_ENDCAP) / ROW_GRID - 1e-6) * ROW_GRID)


@dataclass(frozen=True)
class Row:
    kind: str  # "cell" or "inverter"
    gate: str
    drain: str
    enable: str | None = None
    enable_b: str | None = None
    side: str | None = None  # "p" or "n", for the OUTP or OUTN side
    role: str | None = None  # gm2, gm3 or tF for finger F


def column_plan():
    """x positions inside one column, from the outer edge of its p+ ring; the n+ ring closes the column."""
    n, p = design.TRIM_NMOS, design.TRIM_PMOS
    sn, sp = design.TRIM_SWITCH_NMOS, design.TRIM_SWITCH_PMOS
    if len({n.w, p.w, sn.w, sp.w}) != 1:
        raise ValueError("a trim cell is drawn as two strips of one width")
    plan = {"width": n.w}
    plan["n_regions"] = [("sd", SD_LENGTH), ("gate", sn.l), ("sd", SD_LENGTH), ("gate", n.l), ("sd", SD_LENGTH)]
    plan["p_regions"] = [("sd", SD_LENGTH), ("gate", p.l), ("sd", SD_LENGTH), ("gate", sp.l), ("sd", SD_LENGTH)]
    n_length = sum(length for _, length in plan["n_regions"])
    p_length = sum(length for _, length in plan["p_regions"])
    half_pad = LICON / 2 + POLY_LICON_ENCLOSURE
    if SD_LENGTH - max(0.0, half_pad - sn.l / 2) < POLY_SPACE:
        raise ValueError("the switch gate contact is too close to the long gate")

    plan["p_ring_inner_left"] = TAP_WIDTH
    plan["n_diff"] = snap(TAP_WIDTH + DIFF_TO_RING)
    plan["n_end"] = snap(plan["n_diff"] + n_length)
    plan["p_ring_inner_right"] = snap(plan["n_end"] + DIFF_TO_RING)
    plan["p_ring_outer_right"] = snap(plan["p_ring_inner_right"] + TAP_WIDTH)
    plan["well_left"] = snap(plan["p_ring_outer_right"] + RING_TO_WELL)
    plan["n_ring_outer_left"] = snap(plan["well_left"] + WELL_MARGIN)
    plan["n_ring_inner_left"] = snap(plan["n_ring_outer_left"] + TAP_WIDTH)
    plan["p_diff"] = snap(plan["n_ring_inner_left"] + DIFF_TO_RING)
    plan["p_end"] = snap(plan["p_diff"] + p_length)
    plan["n_ring_inner_right"] = snap(plan["p_end"] + DIFF_TO_RING)
    plan["length"] = snap(plan["n_ring_inner_right"] + TAP_WIDTH)

    # contacts
    plan["vss"] = snap(plan["n_diff"] + SD_LENGTH / 2)
    plan["enable"] = snap(plan["n_diff"] + SD_LENGTH + sn.l / 2)
    plan["n_gate"] = snap(plan["n_end"] - SD_LENGTH - half_pad - CONTACT_INSET)
    plan["n_drain"] = snap(plan["n_end"] - SD_LENGTH / 2)
    plan["p_drain"] = snap(plan["p_diff"] + SD_LENGTH / 2)
    plan["p_gate"] = snap(plan["p_diff"] + SD_LENGTH + half_pad + CONTACT_INSET)
    plan["enable_b"] = snap(plan["p_end"] - SD_LENGTH - sp.l / 2)
    plan["vdd"] = snap(plan["p_end"] - SD_LENGTH / 2)

    # bus slots: a tie and the trim bits for each switch gate, the outputs between the strips
    slots = 1 + design.TRIM_BITS
    first = plan["enable"] + BUS_PITCH
    plan["enable_slots"] = [snap(first + index * BUS_PITCH) for index in range(slots)]
    middle = (plan["n_drain"] + plan["p_drain"]) / 2
    plan["output_slots"] = [snap(middle - BUS_PITCH), snap(middle + BUS_PITCH)]
    first = plan["p_gate"] + CONTACT_END + MET1_SPACE + LINE_END
    plan["enable_b_slots"] = [snap(first + index * BUS_PITCH) for index in range(slots)]
    if plan["enable_b_slots"][-1] + LINE_END + MET1_SPACE > plan["enable_b"] - CONTACT_END:
        raise ValueError("the enable-bar buses do not fit over the PMOS gate")
    if plan["enable_slots"][-1] + LINE_END + MET1_SPACE > plan["n_gate"] - CONTACT_END:
        raise ValueError("the enable buses run into the NMOS gate contact")
    return plan


# DEVICES
def gate(view, span, diff_bottom, diff_top, contact_x, contact_y):
    """A gate over a strip, with a tab up to its poly contact above the strip."""
    view.rect("poly", span[0], diff_bottom - POLY_ENDCAP, span[1], diff_top + POLY_ENDCAP)
    half = LICON / 2 + POLY_LICON_ENCLOSURE
    view.rect("poly", max(span[0], contact_x - half), diff_top, min(span[1], contact_x + half), contact_y)
    poly_contact(view, contact_x, contact_y)


def sd_contacts(view, x, y0, width):
    """Diffusion contacts up a source or drain region, joined on li; returns the lowest contact's y."""
    low, high = snap(y0 + CONTACT_ROW), snap(y0 + width - CONTACT_ROW)
    if high == low:
        licon_on_diff(view, x, low)
        return low
    if high - low < 2 * LICON:
        raise ValueError(f"a {width} um strip takes neither one contact nor two")
    for y in (low, high):
        licon_on_diff(view, x, y)
    view.rect("li", x - LICON / 2, low, x + LICON / 2, high)
    return low


def line(view, y, x1, x2):
    view.rect("met1", min(x1, x2), y - MET1_LINE / 2, max(x1, x2), y + MET1_LINE / 2)


def draw_trim_cell(view, plan, y0, slots, landings):
    """One trim cell: the long NMOS after its switch, the long PMOS before its switch, and their wiring.

    slots gives the bus x for each of the cell's nets IN, OUT, EN, ENB; landings collects the via heights per bus x.
    """
    width = plan["width"]
    top = y0 + width
    mid = snap(y0 + width / 2)
    contact_y = snap(top + GATE_CONTACT_OFFSET)
    n_spans = mos_strip(view, "n", width, plan["n_diff"], y0, plan["n_regions"])
    p_spans = mos_strip(view, "p", width, plan["p_diff"], y0, plan["p_regions"])

    # GATES
    gate(view, n_spans[1], y0, top, plan["enable"], contact_y)
    gate(view, n_spans[3], y0, top, plan["n_gate"], contact_y)
    gate(view, p_spans[1], y0, top, plan["p_gate"], contact_y)
    gate(view, p_spans[3], y0, top, plan["enable_b"], contact_y)

    # SOURCES AND DRAINS
    for x in (plan["vss"], plan["n_drain"], plan["p_drain"], plan["vdd"]):
        sd_contacts(view, x, y0, width)
    for x in (plan["n_drain"], plan["p_drain"]):
        via_stack(view, x, mid, "li", "met1")
    view.rect("li", plan["p_ring_inner_left"] - 0.1, mid - LICON / 2, plan["vss"], mid + LICON / 2)
    view.rect("li", plan["vdd"], mid - LICON / 2, plan["n_ring_inner_right"] + 0.1, mid + LICON / 2)

    # METAL 1
    line(view, mid, plan["n_drain"] - CONTACT_END, plan["p_drain"] + CONTACT_END)
    line(view, contact_y, plan["n_gate"] - CONTACT_END, plan["p_gate"] + CONTACT_END)
    line(view, contact_y, plan["enable"] - CONTACT_END, plan["enable_slots"][-1] + LINE_END)
    line(view, contact_y, plan["enable_b_slots"][0] - LINE_END, plan["enable_b"] + CONTACT_END)
    for net, y in (("OUT", mid), ("IN", contact_y), ("EN", contact_y), ("ENB", contact_y)):
        via_stack(view, slots[net], y, "met1", "met2")
        landings.setdefault(slots[net], []).append(y)


def draw_inverter(view, plan, y0, slots, landings):
    """The local inverter across the column: its NMOS at the VSS end of the NMOS strips, its PMOS at the VDD end."""
    n, p = design.LOCAL_INV_NMOS, design.LOCAL_INV_PMOS
    top = y0 + max(n.w, p.w)
    contact_y = snap(top + GATE_CONTACT_OFFSET)
    n_spans = mos_strip(view, "n", n.w, plan["n_diff"], y0, [("sd", SD_LENGTH), ("gate", n.l), ("sd", SD_LENGTH)])
    p_start = snap(plan["p_end"] - 2 * SD_LENGTH - p.l)
    p_spans = mos_strip(view, "p", p.w, p_start, y0, [("sd", SD_LENGTH), ("gate", p.l), ("sd", SD_LENGTH)])
    n_gate = snap(sum(n_spans[1]) / 2)
    p_gate = snap(sum(p_spans[1]) / 2)
    gate(view, n_spans[1], y0, y0 + n.w, n_gate, contact_y)
    gate(view, p_spans[1], y0, y0 + p.w, p_gate, contact_y)

    n_source, n_drain = (snap(sum(span) / 2) for span in (n_spans[0], n_spans[2]))
    p_drain, p_source = (snap(sum(span) / 2) for span in (p_spans[0], p_spans[2]))
    mid = sd_contacts(view, n_source, y0, n.w)
    sd_contacts(view, n_drain, y0, n.w)
    if sd_contacts(view, p_drain, y0, p.w) != mid or sd_contacts(view, p_source, y0, p.w) != mid:
        raise ValueError("the inverter's strips do not share a contact row")
    for x in (n_drain, p_drain):
        via_stack(view, x, mid, "li", "met1")
    view.rect("li", plan["p_ring_inner_left"] - 0.1, mid - LICON / 2, n_source, mid + LICON / 2)
    view.rect("li", p_source, mid - LICON / 2, plan["n_ring_inner_right"] + 0.1, mid + LICON / 2)

    line(view, mid, n_drain - CONTACT_END, p_drain + CONTACT_END)
    line(view, contact_y, n_gate - CONTACT_END, p_gate + CONTACT_END)
    for net, y in (("Y", mid), ("A", contact_y)):
        via_stack(view, slots[net], y, "met1", "met2")
        landings.setdefault(slots[net], []).append(y)


# RINGS
# COLUMN
def row_width(row):
    if row.kind == "inverter":
        return max(design.LOCAL_INV_NMOS.w, design.LOCAL_INV_PMOS.w)
    return design.TRIM_NMOS.w


def row_origins(rows):
    """Row origins from the first diffusion, and the top of the last gate contact."""
    origins, y = [], 0.0
    for row in rows:
        origins.append(snap(y))
        y += row_pitch(row_width(row))
    pad_top = row_width(rows[-1]) + GATE_CONTACT_OFFSET + LICON / 2 + POLY_LICON_ENCLOSURE_END
    return origins, snap(origins[-1] + pad_top)


def draw_column(view, plan, bottom, rows, buses, shared=()):
    """Rings, rows and devices of one column whose rings start at height bottom.

    buses maps every net a row touches to its slot x; shared names the ring sides ("p", "n") whose cuts a
    neighbouring column draws. Returns the via heights per slot x and the rings' outer top.
    """
    landings = {}
    origins, top = row_origins(rows)
    first = snap(bottom + TAP_WIDTH + DIFF_TO_RING)
    for origin, row in zip(origins, rows):
        y0 = snap(first + origin)
        if row.kind == "inverter":
            draw_inverter(view, plan, y0, {"A": buses[row.gate], "Y": buses[row.drain]}, landings)
        else:
            slots = {"IN": buses[row.gate], "OUT": buses[row.drain], "EN": buses[row.enable],
                     "ENB": buses[row.enable_b]}
            draw_trim_cell(view, plan, y0, slots, landings)
    last_diff = first + origins[-1] + row_width(rows[-1])

    # IMPLANTS AND THRESHOLD
    for left, right, implant in ((plan["n_diff"], plan["n_end"], "nsdm"), (plan["p_diff"], plan["p_end"], "psdm")):
        view.rect(implant, left - IMPLANT_ENCLOSURE, first - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE,
                  last_diff + IMPLANT_ENCLOSURE)
        view.rect("lvtn", left - LVTN_GATE_ENCLOSURE, first - LVTN_GATE_ENCLOSURE, right + LVTN_GATE_ENCLOSURE,
                  last_diff + LVTN_GATE_ENCLOSURE)

    # GUARD RINGS
    inner_bottom = snap(bottom + TAP_WIDTH)
    inner_top = snap(first + top + POLY_TO_RING)
    tap_ring(view, "p", plan["p_ring_inner_left"], inner_bottom, plan["p_ring_inner_right"], inner_top,
             metal_sides=("bottom",), shared=("left",) if "p" in shared else ())
    outer = tap_ring(view, "n", plan["n_ring_inner_left"], inner_bottom, plan["n_ring_inner_right"], inner_top,
                     metal_sides=("bottom",), shared=("right",) if "n" in shared else ())
    view.rect("nwell", plan["well_left"], outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    assert WELL_MARGIN >= NWELL_ENCLOSURE
    return landings, snap(outer[3])


def draw_buses(view, landings, ends):
    """Metal-2 buses through every via height of a slot, stretched to the heights in ends."""
    for x, heights in landings.items():
        heights = heights + ends.get(x, [])
        view.rect("met2", x - MET2_LINE / 2, min(heights) - LINE_END, x + MET2_LINE / 2, max(heights) + LINE_END)


# SUPPLIES
def supply_lines(drawing, block, width):
    """VDD and VSS on metal 1 along the bottom, with a metal-3 pin at either end. Returns their centre heights."""
    centres = {}
    for index, net in enumerate(("VDD", "VSS")):
        y1 = snap(index * (SUPPLY_LINE + SUPPLY_SPACE))
        y2 = snap(y1 + SUPPLY_LINE)
        drawing.rect("met1", 0.0, y1, width, y2)
        for x1 in (0.0, snap(width - SUPPLY_LINE)):
            x2 = snap(x1 + SUPPLY_LINE)
            drawing.rect("met2", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
            drawing.rect("met3", x1, y1, x2, y2)
            for x in (x1 + 0.25, x2 - 0.25):
                for y in (y1 + 0.25, y2 - 0.25):
                    drawing.centred("via", x, y, VIA, VIA)
                    drawing.centred("via2", x, y, VIA2, VIA2)
            block.add(net, "met3", x1, y1, x2, y2)
        centres[net] = snap((y1 + y2) / 2)
    return centres, snap(2 * SUPPLY_LINE + SUPPLY_SPACE)


def tie_rings(view, plan, rings_bottom, supply_top, vdd_y, taps):
    """The p+ ring onto the VSS line by metal 1, the n+ ring down to the VDD line by metal-2 straps at taps."""
    view.rect("met1", 0.0, supply_top, plan["p_ring_outer_right"], rings_bottom)
    ring_y = snap(rings_bottom + TAP_WIDTH / 2)
    for x in taps:
        via_stack(view, x, ring_y, "met1", "met2")
        via_stack(view, x, vdd_y, "met1", "met2")
        view.rect("met2", x - MET2_LINE / 2, vdd_y - LINE_END, x + MET2_LINE / 2, ring_y + LINE_END)


def vdd_taps(plan):
    """Strap positions on the n+ ring's bottom side, clear of the buses that cross it."""
    return [snap((plan["output_slots"][-1] + plan["p_gate"]) / 2), snap((plan["enable_b_slots"][-1] + plan["vdd"]) / 2)]


def top_pin(drawing, block, net, x, top):
    via_stack(drawing, x, top - PIN / 2, "met2", "met3", pads=True)
    block.add(net, "met3", x - PIN / 2, top - PIN, x + PIN / 2, top)


# TRIM CELL
def trim_cell_block(drawing):
    plan = column_plan()
    block_width = snap(2 * EDGE + plan["length"])
    block = Block("trim_cell", (0.0, 0.0, block_width, 0.0))
    supplies, supply_top = supply_lines(drawing, block, block_width)
    rings_bottom = snap(supply_top + SUPPLY_SPACE)
    buses = {"EN": plan["enable_slots"][-1], "OUT": plan["output_slots"][0], "IN": plan["output_slots"][1],
             "ENB": plan["enable_b_slots"][0]}
    view = Placed(drawing, EDGE, 0.0)
    row = Row("cell", "IN", "OUT", "EN", "ENB")
    landings, rings_top = draw_column(view, plan, rings_bottom, [row], buses)
    tie_rings(view, plan, rings_bottom, supply_top, supplies["VDD"], vdd_taps(plan))

    top = snap(rings_top + 1.0)
    draw_buses(view, landings, {x: [top - PIN / 2] for x in landings})
    for net in ("IN", "OUT", "EN", "ENB"):
        top_pin(drawing, block, net, view.x(buses[net]), top)
    block.bbox = (0.0, 0.0, block_width, top)
    return block


# COMPENSATION
SIDE_ORDER = ("p", "n", "n", "p") * 4  # per column; the middle column starts on the other side
ROLE_ORDER = ("gm2", "gm3", "gm3", "gm2") * 2  # along one side's eight cells of a column
GM3_ORDER = (("t2", "gm3", "gm3", "t1"), ("t2", "t0", "gm3", "t2"), ("t1", "gm3", "gm3", "t2"))


def compensation_rows():
    """Per column, the inverter that drives TRIMB of the column's own bit, then sixteen trim cells."""
    columns = []
    for column in range(3):
        sides = SIDE_ORDER if column != 1 else tuple("n" if side == "p" else "p" for side in SIDE_ORDER)
        rows = [Row("inverter", f"TRIM{column}", f"TRIMB{column}")]
        seen = {"p": 0, "n": 0}
        for side in sides:
            index = seen[side]
            seen[side] += 1
            role = ROLE_ORDER[index]
            if role == "gm3":
                role = GM3_ORDER[column][ROLE_ORDER[:index].count("gm3")]
            own, other = ("OUTP", "OUTN") if side == "p" else ("OUTN", "OUTP")
            if role == "gm2":
                rows.append(Row("cell", other, own, "VDD", "VSS", side, role))
            elif role == "gm3":
                rows.append(Row("cell", own, own, "VDD", "VSS", side, role))
            else:
                bit = int(role[1])
                rows.append(Row("cell", own, own, f"TRIM{bit}", f"TRIMB{bit}", side, role))
        columns.append(rows)
    check_rows(columns)
    return columns


def check_rows(columns):
    cells = [row for rows in columns for row in rows if row.kind == "cell"]
    for side in "pn":
        roles = [row.role for row in cells if row.side == side]
        expected = {"gm2": design.GM2_CELLS, "gm3": design.GM3_BASE_CELLS}
        expected.update({f"t{bit}": count for bit, count in enumerate(design.TRIM_FINGER_CELLS)})
        if {role: roles.count(role) for role in expected} != expected or len(roles) != sum(expected.values()):
            raise ValueError(f"the {side} side holds {roles}, not the cells of the compensation netlist")
    inverters = sorted(row.gate for rows in columns for row in rows if row.kind == "inverter")
    if inverters != [f"TRIM{bit}" for bit in range(design.TRIM_BITS)]:
        raise ValueError("one inverter per trim bit")


def compensation_buses(plan):
    enable = ["VDD"] + [f"TRIM{bit}" for bit in range(design.TRIM_BITS)]
    enable_b = [f"TRIMB{bit}" for bit in range(design.TRIM_BITS)] + ["VSS"]
    buses = dict(zip(enable, plan["enable_slots"]))
    buses.update(zip(("OUTP", "OUTN"), plan["output_slots"]))
    buses.update(zip(enable_b, plan["enable_b_slots"]))
    return buses


def compensation_block(drawing):
    plan = column_plan()
    buses = compensation_buses(plan)
    columns = compensation_rows()

    # column frames: the middle one mirrored, sharing the n+ ring side with the first and the p+ side with the last
    axis = snap(EDGE + plan["n_ring_inner_right"] + plan["length"])
    views = [Placed(drawing, EDGE, 0.0), Placed(drawing, axis, 0.0, mirror_x=True), Placed(drawing, snap(axis - TAP_WIDTH), 0.0)]
    block_width = snap(views[2].x(plan["length"]) + WELL_MARGIN)
    block = Block("compensation", (0.0, 0.0, block_width, 0.0))
    supplies, supply_top = supply_lines(drawing, block, block_width)
    rings_bottom = snap(supply_top + SUPPLY_SPACE)

    found = []
    for view, rows, shared in zip(views, columns, ((), ("p", "n"), ())):
        landings, rings_top = draw_column(view, plan, rings_bottom, rows, buses, shared)
        tie_rings(view, plan, rings_bottom, supply_top, supplies["VDD"], vdd_taps(plan))
        found.append(landings)

    # CHANNEL LINES
    lines = ["OUTP", "OUTN"] + [f"TRIMB{bit}" for bit in range(design.TRIM_BITS)]
    heights = {net: snap(rings_top + WELL_MARGIN + 0.2 + index * LINE_PITCH) for index, net in enumerate(lines)}
    start = heights[lines[-1]] + PIN_PITCH
    for bit in range(design.TRIM_BITS):
        heights[f"TRIM{bit}"] = snap(start + bit * PIN_PITCH)
    top = snap(max(heights.values()) + PIN / 2 + 0.3)

    inputs = {f"TRIM{bit}" for bit in range(design.TRIM_BITS)}
    for net, y in heights.items():
        xs = [view.x(buses[net]) for view, landings in zip(views, found) if buses[net] in landings]
        for x in xs:
            via_stack(drawing, x, y, "met1", "met2")
        if net in inputs:
            xs.append(PIN / 2)
            via_stack(drawing, PIN / 2, y, "met1", "met3", pads=True)
            block.add(net, "met3", 0.0, y - PIN / 2, PIN, y + PIN / 2)
        line(drawing, y, min(xs) - LINE_END, max(xs) + LINE_END)

    # BUSES AND PINS
    for view, landings in zip(views, found):
        ends = {buses[net]: [y] for net, y in heights.items()}
        ends[buses["VDD"]] = [supplies["VDD"]]
        ends[buses["VSS"]] = [supplies["VSS"]]
        for net in ("OUTP", "OUTN"):
            ends[buses[net]].append(top - PIN / 2)
        draw_buses(view, landings, ends)
        via_stack(view, buses["VDD"], supplies["VDD"], "met1", "met2")
        via_stack(view, buses["VSS"], supplies["VSS"], "met1", "met2")
    for net in ("OUTP", "OUTN"):
        for view in views:
            top_pin(drawing, block, net, view.x(buses[net]), top)
    block.bbox = (0.0, 0.0, block_width, top)
    return block


# CELLS
CELLS = {
    "trim_cell": lambda: standalone(trim_cell_block, "trim_cell"),
    "compensation": lambda: standalone(compensation_block, "compensation"),
}
