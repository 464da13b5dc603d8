from dataclasses import dataclass

from .. import design
from .primitives import (
    DIFF_LICON_ENCLOSURE, IMPLANT_ENCLOSURE, LI_LICON_ENCLOSURE_END, LICON, LVTN_GATE_ENCLOSURE, MCON,
    MCON_PITCH, MET1_LINE, MET1_MCON_ENCLOSURE_END, MET_VIA_ENCLOSURE_END, PAD,
    POLY_ENDCAP, POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_END, SD_LENGTH, TAP_WIDTH, VIA, Block,
    Placed, contact_column, pitch_positions, poly_contact, snap, standalone, tap_ring, via_stack,
)

# FLOORPLAN (um)
DIFF_TO_RING = 0.5
GATE_CONTACT_OFFSET = 0.35  # diffusion edge to gate-contact centre
POLY_SPACE = 0.21
BAR_WIDTH = 0.2
LICON_SPACE = 0.17
LICON_TO_TAP = 0.19
LI_SPACE = 0.17
MET1_SPACE = 0.14
WELL_GAP = 0.94  # outer edge of the p+ ring to the n-well; room for eleven buses above it
WELL_MARGIN = 0.2
BUS_PITCH = 0.45
BUS_WIDTH = 0.28  # wide enough for a via2 at a pin
BUS_TO_CONTACT = 0.3  # strip contact row to the nearest bus
SPINE_PITCH = 0.5
EDGE_MARGIN = 0.3
PIN = 0.5
SUPPLY_PIN_LENGTH = 1.0

# one slice is seven contact columns on one pitch: the four gates' INA, SA, VCM, SB and INB,
# then the inverter's ENB and supply
INA, SA, VCM, SB, INB, ENB, SUPPLY = range(7)
COLUMNS = 7
EN_COLUMN = SUPPLY  # the EN riser shares the supply column, whose contacts use li only

# gates between columns k and k + 1, as (NMOS gate net, PMOS gate net)
GATES = {
    INA: ("EN", "ENB"),
    SA: ("ENB", "EN"),
    VCM: ("ENB", "EN"),
    SB: ("EN", "ENB"),
    ENB: ("EN", "EN"),
}

# column of each port of the slice that lands on a bus
BUS_COLUMNS = {"INA": INA, "SA": SA, "VCM": VCM, "SB": SB, "INB": INB, "EN": EN_COLUMN}


def contact_pitch():
    gate = max(design.TGATE_NMOS.l, design.TGATE_PMOS.l, design.LOCAL_INV_NMOS.l, design.LOCAL_INV_PMOS.l)
    return snap(gate + SD_LENGTH)


CONTACT_PITCH = contact_pitch()
SLICE_PITCH = snap(COLUMNS * CONTACT_PITCH)


# ROWS
@dataclass(frozen=True)
class RowPlan:
    """y positions of one row of slices, from the outer edge of its p+ ring (NMOS side) upwards."""

    n_diff: float
    n_mid: float
    n_inverter_mid: float
    n_contact: float
    n_bar: float
    p_ring_inner_top: float
    n_ring_inner_bottom: float
    p_bar: float
    p_contact: float
    p_diff: float
    p_mid: float
    p_inverter_mid: float
    n_ring_inner_top: float
    top: float
    bus_low: float
    bus_high: float


def row_plan():
    n_tgate, p_tgate = design.TGATE_NMOS, design.TGATE_PMOS
    n_inv, p_inv = design.LOCAL_INV_NMOS, design.LOCAL_INV_PMOS
    contact_half = LICON / 2 + POLY_LICON_ENCLOSURE_END
    # ring side to bar centre: licon to tap or li to li, whichever is larger
    bar_to_ring = snap(max(LICON / 2 + LICON_TO_TAP, LICON / 2 + LI_LICON_ENCLOSURE_END + LI_SPACE))
    contact_to_bar = snap(contact_half + POLY_SPACE + BAR_WIDTH / 2)

    n_diff = snap(TAP_WIDTH + DIFF_TO_RING)
    n_top = snap(n_diff + max(n_tgate.w, n_inv.w))
    n_contact = snap(n_top + GATE_CONTACT_OFFSET)
    n_bar = snap(n_contact + contact_to_bar)
    p_ring_inner_top = snap(n_bar + bar_to_ring)
    n_ring_inner_bottom = snap(p_ring_inner_top + TAP_WIDTH + WELL_GAP + WELL_MARGIN + TAP_WIDTH)
    p_bar = snap(n_ring_inner_bottom + bar_to_ring)
    p_contact = snap(p_bar + contact_to_bar)
    p_diff = snap(p_contact + GATE_CONTACT_OFFSET)
    p_top = snap(p_diff + max(p_tgate.w, p_inv.w))
    n_ring_inner_top = snap(p_top + DIFF_TO_RING)
    n_mid = snap(n_diff + n_tgate.w / 2)
    p_mid = snap(p_top - p_tgate.w / 2)
    return RowPlan(
        n_diff=n_diff,
        n_mid=n_mid,
        n_inverter_mid=snap(n_diff + n_inv.w / 2),
        n_contact=n_contact,
        n_bar=n_bar,
        p_ring_inner_top=p_ring_inner_top,
        n_ring_inner_bottom=n_ring_inner_bottom,
        p_bar=p_bar,
        p_contact=p_contact,
        p_diff=p_diff,
        p_mid=p_mid,
        p_inverter_mid=snap(p_top - p_inv.w / 2),
        n_ring_inner_top=n_ring_inner_top,
        top=snap(n_ring_inner_top + TAP_WIDTH),
        bus_low=snap(n_mid + BUS_TO_CONTACT),
        bus_high=snap(p_mid - BUS_TO_CONTACT),
    )


def bus_positions(plan, count):
    """Bus centres, evenly on BUS_PITCH about the middle of the room between the strips."""
    middle = (plan.bus_low + plan.bus_high) / 2
    positions = [snap(middle + (index - (count - 1) / 2) * BUS_PITCH) for index in range(count)]
    if positions[0] < plan.bus_low or positions[-1] > plan.bus_high:
        raise ValueError(f"{count} buses do not fit between the strips of a switch row")
    return positions


# SLICE
def sd_contact(view, x, y1, y2):
    """Contacts along a source or drain region from y1 to y2, under one li strip."""
    contact_column(view, x, y1, y2, DIFF_LICON_ENCLOSURE, LICON + LICON_SPACE)


def gate_poly(view, x, length, y1, y2):
    view.rect("poly", x - length / 2, y1, x + length / 2, y2)


def switch_slice_drawing(view, x0, plan, bus_y):
    """One slice with its left contact column at x0. bus_y gives the bus of each port that meets a bus."""
    n_tgate, p_tgate = design.TGATE_NMOS, design.TGATE_PMOS
    n_inv, p_inv = design.LOCAL_INV_NMOS, design.LOCAL_INV_PMOS
    column = [snap(x0 + index * CONTACT_PITCH) for index in range(COLUMNS)]
    gate_x = {index: snap(column[index] + CONTACT_PITCH / 2) for index in GATES}
    edge = SD_LENGTH / 2
    n_top = plan.n_diff + n_tgate.w
    p_top = plan.p_diff + max(p_tgate.w, p_inv.w)
    contact_half = LICON / 2 + POLY_LICON_ENCLOSURE_END

    # DIFFUSION
    view.rect("diff", column[INA] - edge, plan.n_diff, column[INB] + edge, n_top)
    view.rect("diff", column[ENB] - edge, plan.n_diff, column[SUPPLY] + edge, plan.n_diff + n_inv.w)
    view.rect("diff", column[INA] - edge, p_top - p_tgate.w, column[INB] + edge, p_top)
    view.rect("diff", column[ENB] - edge, p_top - p_inv.w, column[SUPPLY] + edge, p_top)

    # GATES
    n_bar_top = plan.n_bar + BAR_WIDTH / 2
    p_bar_bottom = plan.p_bar - BAR_WIDTH / 2
    for index, (n_net, p_net) in GATES.items():
        x = gate_x[index]
        inverter = index == ENB
        n_length = (n_inv if inverter else n_tgate).l
        p_length = (p_inv if inverter else p_tgate).l
        n_bottom = plan.n_diff - POLY_ENDCAP
        p_upper = p_top + POLY_ENDCAP
        if n_net == "EN":
            gate_poly(view, x, n_length, n_bottom, n_bar_top)
        else:
            gate_poly(view, x, n_length, n_bottom, plan.n_contact)
            poly_contact(view, x, plan.n_contact, metal1=False)
        if p_net == "EN":
            gate_poly(view, x, p_length, p_bar_bottom, p_upper)
        else:
            gate_poly(view, x, p_length, plan.p_contact, p_upper)
            poly_contact(view, x, plan.p_contact, metal1=False)

    # EN BARS
    # Each strip's EN gates are joined by a poly bar, which the ENB li track crosses without a contact.
    # The bar is as tall as the contact pad from the inverter gate on, to leave no notch beside the pad.
    pad_half = LICON / 2 + POLY_LICON_ENCLOSURE
    for side, bar in (("n", plan.n_bar), ("p", plan.p_bar)):
        en_gates = [gate_x[index] for index, nets in GATES.items() if nets[0 if side == "n" else 1] == "EN"]
        length = n_tgate.l if side == "n" else p_tgate.l
        inverter_length = n_inv.l if side == "n" else p_inv.l
        view.rect("poly", min(en_gates) - length / 2, bar - BAR_WIDTH / 2, column[EN_COLUMN] + pad_half, bar + BAR_WIDTH / 2)
        view.rect("poly", gate_x[ENB] - inverter_length / 2, bar - contact_half, column[EN_COLUMN] + pad_half, bar + contact_half)
        poly_contact(view, column[EN_COLUMN], bar)

    # ENB TRACKS
    for side, bar, contact in (("n", plan.n_bar, plan.n_contact), ("p", plan.p_bar, plan.p_contact)):
        enb_gates = [gate_x[index] for index, nets in GATES.items() if nets[0 if side == "n" else 1] == "ENB"]
        view.rect("li", min(enb_gates) - LICON / 2, bar - LICON / 2, column[ENB] + LICON / 2, bar + LICON / 2)
        for x in enb_gates:
            view.rect("li", x - LICON / 2, min(bar, contact), x + LICON / 2, max(bar, contact))
        via_stack(view, column[ENB], bar, "li", "met1")

    # SOURCES AND DRAINS
    n_inv_top = plan.n_diff + n_inv.w
    p_inv_bottom = p_top - p_inv.w
    for index in range(INA, INB + 1):
        sd_contact(view, column[index], plan.n_diff, n_top)
        sd_contact(view, column[index], p_top - p_tgate.w, p_top)
        via_stack(view, column[index], plan.n_mid, "li", "met1")
        via_stack(view, column[index], plan.p_mid, "li", "met1")
    for index in (ENB, SUPPLY):
        sd_contact(view, column[index], plan.n_diff, n_inv_top)
        sd_contact(view, column[index], p_inv_bottom, p_top)
    via_stack(view, column[ENB], plan.n_inverter_mid, "li", "met1")
    via_stack(view, column[ENB], plan.p_inverter_mid, "li", "met1")
    supply = column[SUPPLY]
    view.rect("li", supply - LICON / 2, TAP_WIDTH / 2, supply + LICON / 2, plan.n_inverter_mid)
    view.rect("li", supply - LICON / 2, plan.p_inverter_mid, supply + LICON / 2, plan.top - TAP_WIDTH / 2)

    # METAL-1 COLUMNS
    end = MCON / 2 + MET1_MCON_ENCLOSURE_END
    for index in range(INA, INB + 1):
        view.rect("met1", column[index] - MET1_LINE / 2, plan.n_mid - end, column[index] + MET1_LINE / 2, plan.p_mid + end)
    view.rect("met1", column[ENB] - MET1_LINE / 2, plan.n_inverter_mid - end,
              column[ENB] + MET1_LINE / 2, plan.p_inverter_mid + end)
    low = min(plan.n_bar - end, plan.bus_low - VIA / 2 - MET_VIA_ENCLOSURE_END)
    high = max(plan.p_bar + end, plan.bus_high + VIA / 2 + MET_VIA_ENCLOSURE_END)
    view.rect("met1", column[EN_COLUMN] - MET1_LINE / 2, low, column[EN_COLUMN] + MET1_LINE / 2, high)

    # BUS VIAS
    for port, y in bus_y.items():
        via_stack(view, column[BUS_COLUMNS[port]], y, "met1", "met2")
    return column


def row_extent(count):
    """x of the first diffusion edge and of the last, for count slices from x = 0."""
    edge = SD_LENGTH / 2
    return snap(-edge), snap((count - 1) * SLICE_PITCH + (COLUMNS - 1) * CONTACT_PITCH + edge)


def switch_row(view, plan, slices, buses, bus_left, bus_right):
    """A row of slices inside one p+ ring and one n+ ring, with its met2 buses.

    slices gives, per slice, the bus net of each port that meets a bus; buses lists the bus nets from the
    NMOS side, SHIELD for a VCM shield. bus_left and bus_right give the ends of each bus. Returns the y of
    each bus and of each shield.
    """
    positions = bus_positions(plan, len(buses))
    bus_y = {net: y for net, y in zip(buses, positions) if net != SHIELD}
    shield_ys = [y for net, y in zip(buses, positions) if net == SHIELD]
    for index, ports in enumerate(slices):
        switch_slice_drawing(view, index * SLICE_PITCH, plan, {port: bus_y[net] for port, net in ports.items()})

    # IMPLANTS AND THRESHOLD
    first, last = row_extent(len(slices))
    p_top = plan.p_diff + max(design.TGATE_PMOS.w, design.LOCAL_INV_PMOS.w)
    for y1, y2, implant in ((plan.n_diff, plan.n_diff + design.TGATE_NMOS.w, "nsdm"),
                            (plan.p_diff, p_top, "psdm")):
        view.rect(implant, first - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, last + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
        view.rect("lvtn", first - LVTN_GATE_ENCLOSURE, y1 - LVTN_GATE_ENCLOSURE, last + LVTN_GATE_ENCLOSURE, y2 + LVTN_GATE_ENCLOSURE)

    # GUARD RINGS
    left, right = snap(first - DIFF_TO_RING), snap(last + DIFF_TO_RING)
    tap_ring(view, "p", left, TAP_WIDTH, right, plan.p_ring_inner_top)
    outer = tap_ring(view, "n", left, plan.n_ring_inner_bottom, right, plan.n_ring_inner_top)
    view.rect("nwell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)

    # BUSES
    for net, y in [*bus_y.items(), *((SHIELD, y) for y in shield_ys)]:
        view.rect("met2", bus_left[net], y - BUS_WIDTH / 2, bus_right[net], y + BUS_WIDTH / 2)
    return bus_y, shield_ys


def rail_metal(view, x1, x2, y):
    """Metal 1 over a horizontal ring side centred on y, with contacts down to its li."""
    view.rect("met1", x1, y - TAP_WIDTH / 2, x2, y + TAP_WIDTH / 2)
    for x in pitch_positions(x1 + 0.1, x2 - 0.1, MCON_PITCH, MCON):
        via_stack(view, x, y, "li", "met1")


def supply_pins(view, block, net, x1, x2, rail_y, edge_y):
    """Two metal-3 boxes on a metal-1 rail, each reaching the block edge at edge_y."""
    for centre in (x1 + (x2 - x1) / 4, x1 + 3 * (x2 - x1) / 4):
        centre = snap(centre)
        half = SUPPLY_PIN_LENGTH / 2
        vias = (snap(centre - 0.25), snap(centre + 0.25))
        for x in vias:
            via_stack(view, x, rail_y, "met1", "met3")
        view.rect("met2", vias[0] - PAD["met2"] / 2, rail_y - PAD["met2"] / 2, vias[1] + PAD["met2"] / 2, rail_y + PAD["met2"] / 2)
        inner = rail_y - PIN / 2 if edge_y > rail_y else rail_y + PIN / 2
        view.rect("met3", centre - half, inner, centre + half, edge_y)
        block.add(net, "met3", *view.box(centre - half, inner, centre + half, edge_y))


def side_pin(view, block, net, edge_x, y, inward):
    """A metal-3 box at the end of a bus, touching the block edge at edge_x."""
    x = snap(edge_x + inward * PIN / 2)
    via_stack(view, x, y, "met2", "met3")
    view.rect("met3", edge_x, y - PIN / 2, edge_x + inward * PIN, y + PIN / 2)
    block.add(net, "met3", *view.box(edge_x, y - PIN / 2, edge_x + inward * PIN, y + PIN / 2))


def spine(view, x, y1, y2):
    end = VIA / 2 + MET_VIA_ENCLOSURE_END
    view.rect("met1", x - MET1_LINE / 2, y1 - end, x + MET1_LINE / 2, y2 + end)
    for y in (y1, y2):
        via_stack(view, x, y, "met1", "met2")


# SINGLE SLICE
SLICE_PORTS = ("INA", "INB", "VCM", "EN", "SA", "SB", "VDD", "VSS")
SLICE_PORT_MAP = {"INA": "INA", "SA": "SA", "VCM": "VCM", "SB": "SB", "INB": "INB", "EN": "EN"}
SLICE_BUSES = ("INA", "SA", "VCM", "SB", "EN", "INB")
SLICE_PIN_SIDES = {"INA": "left", "VCM": "left", "EN": "left", "SA": "right", "SB": "right", "INB": "right"}


def switch_slice_block(drawing):
    plan = row_plan()
    first, last = row_extent(1)
    ring_left, ring_right = snap(first - DIFF_TO_RING - TAP_WIDTH), snap(last + DIFF_TO_RING + TAP_WIDTH)
    left, right = snap(ring_left - EDGE_MARGIN), snap(ring_right + EDGE_MARGIN)
    bottom = -IMPLANT_ENCLOSURE
    top = snap(plan.top + WELL_MARGIN)
    view = Placed(drawing, -left, -bottom)
    block = Block("switch_slice", (0.0, 0.0, snap(right - left), snap(top - bottom)))

    ends = {net: left for net in SLICE_BUSES}
    ends_right = {net: right for net in SLICE_BUSES}
    bus_y, _ = switch_row(view, plan, [SLICE_PORT_MAP], list(SLICE_BUSES), ends, ends_right)
    rail_metal(view, ring_left, ring_right, TAP_WIDTH / 2)
    rail_metal(view, ring_left, ring_right, plan.top - TAP_WIDTH / 2)

    for net in SLICE_PORTS:
        if net in SLICE_PIN_SIDES:
            side = SLICE_PIN_SIDES[net]
            side_pin(view, block, net, left if side == "left" else right, bus_y[net], 1 if side == "left" else -1)
    supply_pins(view, block, "VSS", ring_left, ring_right, TAP_WIDTH / 2, bottom)
    supply_pins(view, block, "VDD", ring_left, ring_right, plan.top - TAP_WIDTH / 2, top)
    block.pins = {net: block.pins[net] for net in SLICE_PORTS}
    return block


# SWITCH BOXES
@dataclass(frozen=True)
class SwitchRow:
    bits: tuple  # bit of each slice, left to right
    buses: tuple  # bus nets from the NMOS side
    mirror: bool


# Bit 3 fills the bottom row and most of the middle one, so only SA3 and SB3 need risers on the right.
# The small bits sit at the right end of their rows, where their output buses start, so that those buses
# are short. Buses mirror about the middle (SA with SB, INP with INN) as the columns of a slice do, so that
# both sides of a differential pair see the same neighbours. A B line next to one switch node alone kicks
# that node at every edge, which the extracted mac showed as up to 0.67 LSB of DNL, so each B line has
# only VCM and VCM shields beside it. Pins on one side of a row sit on every other bus, so that their
# metal-3 boxes keep their spacing.
SHIELD = "shield"
BOX_ROWS = (
    SwitchRow((3, 3, 3, 3, 3), ("SA3", "INP", "VCM", "B3", SHIELD, "INN", "SB3"), False),
    SwitchRow((3, 3, 3, 1, 1), ("B1", SHIELD, "SA1", "INP", "SA3", "VCM", "SB3", "INN", "SB1", SHIELD, "B3"), True),
    SwitchRow((2, 2, 2, 2, 0), ("B2", SHIELD, "SA2", "INP", "SA0", "VCM", "SB0", "INN", "SB2", SHIELD, "B0"), False),
)
LEFT_PINS = {"B3": 0, "B1": 1, "INP": 1, "VCM": 1, "INN": 1, "B2": 2, "B0": 2}  # net: row of its pin
RIGHT_PINS = {"SA3": 0, "SB3": 0, "SA1": 1, "SB1": 1, "SA2": 2, "SB2": 2, "SA0": 2, "SB0": 2}
INPUT_NETS = ("INP", "INN", "VCM") + tuple(f"B{bit}" for bit in range(design.BITS))
OUTPUT_NETS = tuple(f"S{side}{bit}" for side in "AB" for bit in range(design.BITS))
BOX_PORTS = INPUT_NETS + OUTPUT_NETS + ("VDD", "VSS")


def slice_ports(bit):
    ina, inb = ("INN", "INP") if design.BIT_SIGN[bit] < 0 else ("INP", "INN")
    return {"INA": ina, "INB": inb, "VCM": "VCM", "EN": f"B{bit}", "SA": f"SA{bit}", "SB": f"SB{bit}"}


def check_bus_symmetry(buses):
    """SA and SB, INP and INN mirror each other; a B line has only VCM or shields beside it."""
    quiet = {"VCM", SHIELD}
    for net, other in zip(buses, reversed(buses)):
        pair = {net, other}
        switch_pair = {f"SA{net[-1]}", f"SB{net[-1]}"}
        if not (pair <= {"INP", "INN"} or pair <= {*quiet, *(f"B{bit}" for bit in range(design.BITS))}
                or pair == switch_pair):
            raise ValueError(f"buses {buses} do not mirror about the middle: {net} faces {other}")
    for index, net in enumerate(buses):
        if net.startswith("B") and not all(buses[j] in quiet for j in (index - 1, index + 1) if 0 <= j < len(buses)):
            raise ValueError(f"{net} has a bus other than VCM or a shield beside it")


def check_box_rows(rows=BOX_ROWS, left_pins=LEFT_PINS, right_pins=RIGHT_PINS):
    bits = [bit for row in rows for bit in row.bits]
    for bit in range(design.BITS):
        if bits.count(bit) != design.slices(bit):
            raise ValueError(f"switch rows hold {bits.count(bit)} slices of bit {bit}, not {design.slices(bit)}")
    if len({len(row.bits) for row in rows}) != 1:
        raise ValueError("switch rows of unequal length cannot share their rings")
    if any(row.mirror != bool(index % 2) for index, row in enumerate(rows)):
        raise ValueError("switch rows must alternate from an upright bottom row, so that they share their rings")
    if len(rows) % 2 == 0:
        raise ValueError("an even count of switch rows would put a VSS ring on top, where the VDD pins go")
    for row in rows:
        needed = {net for bit in set(row.bits) for net in slice_ports(bit).values()}
        nets = [net for net in row.buses if net != SHIELD]
        if needed != set(nets) or len(nets) != len(needed):
            raise ValueError(f"a switch row has buses {sorted(nets)} for nets {sorted(needed)}")
        check_bus_symmetry(row.buses)
    if set(left_pins) != set(INPUT_NETS) or set(right_pins) != set(OUTPUT_NETS):
        raise ValueError("every input needs a pin on the left and every output one on the right")
    for pins in (left_pins, right_pins):
        for net, row_index in pins.items():
            if not 0 <= row_index < len(rows) or net not in rows[row_index].buses:
                raise ValueError(f"the pin of {net} is on a switch row without its bus")
        for row_index, row in enumerate(rows):
            places = sorted(row.buses.index(net) for net, pin_row in pins.items() if pin_row == row_index)
            if any(b - a < 2 for a, b in zip(places, places[1:])):
                raise ValueError("two pins on one side of a switch row sit on neighbouring buses")


check_box_rows()


def row_offsets(plan):
    """y of the local origin of each row; neighbouring rows share a ring side."""
    offsets, y = [], 0.0
    for row in BOX_ROWS:
        offsets.append(snap(y + plan.top) if row.mirror else snap(y))
        y = snap(y + plan.top - TAP_WIDTH)
    return offsets


def switch_boxes_block(drawing):
    plan = row_plan()
    count = len(BOX_ROWS[0].bits)
    first, last = row_extent(count)
    ring_left, ring_right = snap(first - DIFF_TO_RING - TAP_WIDTH), snap(last + DIFF_TO_RING + TAP_WIDTH)
    ring_inner_left, ring_inner_right = snap(ring_left + TAP_WIDTH), snap(ring_right - TAP_WIDTH)

    # risers for nets that more than one row carries
    rows_of = {}
    for row_index, row in enumerate(BOX_ROWS):
        for net in row.buses:
            rows_of.setdefault(net, []).append(row_index)
    # INP and INN outermost and side by side
    left_order = tuple(f"B{bit}" for bit in reversed(range(design.BITS))) + ("VCM", "INP", "INN")
    left_risers = [net for net in left_order if len(rows_of.get(net, ())) > 1]
    right_risers = [net for net in OUTPUT_NETS if len(rows_of.get(net, ())) > 1]
    riser_x = {}
    for index, net in enumerate(left_risers):
        riser_x[net] = snap(ring_left - MET1_SPACE - MET1_LINE / 2 - index * SPINE_PITCH)
    for index, net in enumerate(right_risers):
        riser_x[net] = snap(ring_right + MET1_SPACE + MET1_LINE / 2 + index * SPINE_PITCH)
    left = snap(min([ring_left - WELL_MARGIN] + [x - MET1_LINE / 2 for x in riser_x.values()]) - EDGE_MARGIN)
    right = snap(max([ring_right + WELL_MARGIN] + [x + MET1_LINE / 2 for x in riser_x.values()]) + EDGE_MARGIN)

    offsets = row_offsets(plan)
    height = offsets[-1] if BOX_ROWS[-1].mirror else snap(offsets[-1] + plan.top)
    bottom = -IMPLANT_ENCLOSURE
    top = snap(height + WELL_MARGIN)
    shift = Placed(drawing, -left, -bottom)
    block = Block("switch_boxes", (0.0, 0.0, snap(right - left), snap(top - bottom)))

    # ROWS
    # Inputs run from the left edge across the row. Outputs start at the first slice of their bit.
    bus_y, shield_ys = {}, []
    for row_index, (row, offset) in enumerate(zip(BOX_ROWS, offsets)):
        view = Placed(drawing, -left, offset - bottom, mirror_y=row.mirror)
        slices = [slice_ports(bit) for bit in row.bits]
        bus_left, bus_right = {SHIELD: left}, {SHIELD: ring_right}
        for net in row.buses:
            if net == SHIELD:
                continue
            if net in INPUT_NETS:
                bus_left[net], bus_right[net] = left, ring_right
            else:
                start = min(index for index, ports in enumerate(slices) if net in ports.values())
                bus_left[net], bus_right[net] = snap(start * SLICE_PITCH + first), right
        local, shields = switch_row(view, plan, slices, list(row.buses), bus_left, bus_right)
        sign = -1 if row.mirror else 1
        for net, y in local.items():
            bus_y[(net, row_index)] = snap(offset + sign * y)
        shield_ys += [snap(offset + sign * y) for y in shields]

    # RISERS
    # The shields hang on the VCM riser.
    for net, x in riser_x.items():
        ys = sorted([bus_y[(net, row_index)] for row_index in rows_of[net]] + (shield_ys if net == "VCM" else []))
        spine(shift, x, ys[0], ys[-1])
        for y in ys[1:-1]:
            via_stack(shift, x, y, "met1", "met2")

    # SUPPLY RAILS
    # Rings alternate between VSS and VDD from the bottom. A VDD riser runs over the left sides of the rings
    # and a VSS riser over the right sides, so each rail's metal 1 stops short of the other net's riser.
    rails = [snap(index * (plan.top - TAP_WIDTH) + TAP_WIDTH / 2) for index in range(len(BOX_ROWS) + 1)]
    nets = ["VSS" if index % 2 == 0 else "VDD" for index in range(len(rails))]
    vdd_rails = [y for y, net in zip(rails, nets) if net == "VDD"]
    vss_rails = [y for y, net in zip(rails, nets) if net == "VSS"]
    crosses = lambda y, riser: min(riser) < y < max(riser)
    for y, net in zip(rails, nets):
        x1 = snap(ring_inner_left + MET1_SPACE) if net == "VSS" and crosses(y, vdd_rails) else ring_left
        x2 = snap(ring_inner_right - MET1_SPACE) if net == "VDD" and crosses(y, vss_rails) else ring_right
        rail_metal(shift, x1, x2, y)
    if len(vdd_rails) > 1:
        shift.rect("met1", ring_left, min(vdd_rails) - TAP_WIDTH / 2, ring_inner_left, max(vdd_rails) + TAP_WIDTH / 2)
    if len(vss_rails) > 1:
        shift.rect("met1", ring_inner_right, min(vss_rails) - TAP_WIDTH / 2, ring_right, max(vss_rails) + TAP_WIDTH / 2)

    # PINS
    for net, row_index in LEFT_PINS.items():
        side_pin(shift, block, net, left, bus_y[(net, row_index)], 1)
    for net, row_index in RIGHT_PINS.items():
        side_pin(shift, block, net, right, bus_y[(net, row_index)], -1)
    supply_pins(shift, block, "VSS", ring_left, ring_right, rails[0], bottom)
    supply_pins(shift, block, "VDD", ring_left, ring_right, rails[-1], top)
    block.pins = {net: block.pins[net] for net in BOX_PORTS}
    return block


# CELLS
def switch_slice():
    return standalone(switch_slice_block, "switch_slice")


def switch_boxes():
    return standalone(switch_boxes_block, "switch_boxes")


CELLS = {"switch_slice": switch_slice, "switch_boxes": switch_boxes}
