import math
from dataclasses import dataclass

from .. import design
from .gates import row_frame
from .primitives import (
    IMPLANT_ENCLOSURE, LI_LICON_ENCLOSURE_END, LICON, MCON, MET1_MCON_ENCLOSURE, MET1_MCON_ENCLOSURE_END,
    MET2_LINE, MET_VIA_ENCLOSURE, NPC_LICON_ENCLOSURE, NWELL_ENCLOSURE, POLY_ENDCAP, POLY_LICON_ENCLOSURE,
    POLY_LICON_ENCLOSURE_END, TAP_WIDTH, VIA, Block, licon_on_diff, poly_contact, snap, via_stack,
)

# ROW TEMPLATE (um)
HEIGHT = design.RF_ROW_HEIGHT
PITCH = 0.46  # cell widths and tap contacts
RAIL_HALF = 0.24
WELL_ABOVE_RAIL = 0.5

# RULES (um)
DIFF_LICON_END = 0.04  # licon.5, where the other direction has 0.06
GATE_LICON_SPACE = 0.055
SD_MIN = 0.25
DIFF_SPACE = 0.27
POLY_SPACE = 0.21
POLY_LICON_TO_DIFF = 0.19
POLY_LICON_TO_PSDM = 0.11
NPC_SPACE = 0.27
NPC_TO_GATE = 0.09
MET1_SPACE = 0.14
NDIFF_TO_NWELL = 0.34
GATE_TO_TAP = 0.3

# FLOORPLAN (um)
TRACK = 0.26  # both wordline tracks on metal 1
MARGIN = 0.025  # added to the tight rules of the vertical plan
PAD_X = VIA + 2 * MET_VIA_ENCLOSURE  # metal-1 landing of a bitline via, long in y
PAD_Y = 0.33  # past the via's end enclosure, for the metal-1 minimum area
LINE_X = MCON + 2 * MET1_MCON_ENCLOSURE  # metal-1 risers of Q and QB
CONTACT_HALF = LICON / 2 + LI_LICON_ENCLOSURE_END  # li over a diffusion contact, long in y
POLY_PAD_X = LICON / 2 + POLY_LICON_ENCLOSURE
POLY_PAD_Y = LICON / 2 + POLY_LICON_ENCLOSURE_END
NPC_HALF = LICON / 2 + NPC_LICON_ENCLOSURE


def cell_devices():
    """The four device sizes of the bitcell. Every gate is drawn with one length, and the access and
    pull-down devices share a strip."""
    devices = (design.CELL_PULL_DOWN, design.CELL_PULL_UP, design.CELL_ACCESS, design.CELL_READ)
    if len({device.l for device in devices}) != 1:
        raise ValueError("every bitcell device is drawn with one gate length")
    if design.CELL_ACCESS.w != design.CELL_PULL_DOWN.w:
        raise ValueError("the access and pull-down devices share one diffusion strip and so one width")
    return devices


@dataclass(frozen=True)
class Plan:
    """x and y positions in the bitcell, from its lower left corner."""

    width: float
    length: float  # of every gate
    contacts: tuple  # x of the five contacts of the lower NMOS strip: WBL, Q, VSS, QB, WBLB
    gates: tuple  # x of its four gates: WWL, QB, Q, WWL
    read_gate: float  # x of the RWL gate of the read stack
    read_contact: float  # x of the RBL contact
    read_end: float  # right end of the read stack diffusion
    end: float  # contact centre to the end of a strip
    rwl: float  # y of the RWL track
    read_bottom: float
    wwl: float  # y of the WWL track
    write_bottom: float  # of the lower NMOS strip
    couple_low: float  # y of the QB gate contact between the strips
    couple_high: float  # y of the Q gate contact
    p_bottom: float
    implant_split: float  # nsdm below, psdm above
    well_bottom: float
    wwl_left: float  # x of the left WWL gate contact


def plan():
    _, pull_up, access, read = cell_devices()
    length = access.l
    end = snap(max(LICON / 2 + DIFF_LICON_END, SD_MIN - GATE_LICON_SPACE - LICON / 2))
    pitch = snap(LICON + 2 * GATE_LICON_SPACE + length)
    strip = snap(2 * end + 4 * pitch)
    width = snap(math.ceil((strip + DIFF_SPACE) / PITCH - 1e-9) * PITCH)
    first = snap((width - strip) / 2 + end)
    contacts = tuple(snap(first + index * pitch) for index in range(5))
    gates = tuple(snap(first + (index + 0.5) * pitch) for index in range(4))

    # read stack: VSS under the Q contact, QB gate shared, an uncontacted inner node, then RWL and RBL
    read_gate = snap(gates[1] + length + POLY_SPACE)
    read_contact = snap(read_gate + length / 2 + GATE_LICON_SPACE + LICON / 2)
    read_end = snap(read_contact + end)

    # VERTICAL PLAN
    tap_half = TAP_WIDTH / 2
    psdm_top = tap_half + IMPLANT_ENCLOSURE
    contact_half = LICON / 2
    rwl = snap(max(RAIL_HALF + MET1_SPACE + TRACK / 2, psdm_top + POLY_LICON_TO_PSDM + contact_half) + MARGIN)
    read_bottom = snap(rwl + contact_half + POLY_LICON_TO_DIFF + MARGIN)
    read_middle = read_bottom + read.w / 2
    rbl_pad_top = read_middle + PAD_Y / 2
    wwl = snap(max(rbl_pad_top + MET1_SPACE + TRACK / 2,
                   read_bottom + read.w + POLY_LICON_TO_DIFF + contact_half) + MARGIN)
    write_bottom = snap(max(wwl + contact_half + POLY_LICON_TO_DIFF,
                            wwl + TRACK / 2 + MET1_SPACE + PAD_Y / 2 - access.w / 2) + MARGIN)
    write_top = write_bottom + access.w

    # The two gate contacts of the inverters sit side by side at one contact pitch, so their poly pads
    # must be staggered in y until the corners clear the poly spacing.
    couple_low = snap(write_top + max(POLY_LICON_TO_DIFF + contact_half, NPC_TO_GATE + NPC_HALF) + MARGIN)
    side_gap = pitch - 2 * POLY_PAD_X
    corner = math.sqrt(max(POLY_SPACE ** 2 - side_gap ** 2, 0.0))
    couple_high = snap(couple_low + 2 * POLY_PAD_Y + corner + MARGIN)
    p_bottom = snap(couple_high + contact_half
                    + max(POLY_LICON_TO_DIFF, POLY_LICON_TO_PSDM + IMPLANT_ENCLOSURE) + 2 * MARGIN)
    if snap(p_bottom + pull_up.w + GATE_TO_TAP) > snap(HEIGHT - tap_half):
        raise ValueError("the bitcell's strips do not fit in one row")
    implant_split = snap((couple_high + contact_half + POLY_LICON_TO_PSDM + p_bottom - IMPLANT_ENCLOSURE) / 2)

    # The nwell edge is the periphery rows' own, so that cells of both kinds leave no notch between them.
    well_bottom = row_frame().well_bottom
    if not snap(write_top + NDIFF_TO_NWELL) <= well_bottom <= snap(p_bottom - NWELL_ENCLOSURE):
        raise ValueError(f"the periphery's nwell edge at y = {well_bottom} um falls between no two bitcell strips")

    # left WWL contact, moved off its gate towards the edge, clear of the VSS li across the gap
    wwl_left = snap(max(NPC_SPACE / 2 + NPC_HALF, POLY_SPACE / 2 + POLY_PAD_X))
    return Plan(width, length, contacts, gates, read_gate, read_contact, read_end, end, rwl, read_bottom, wwl,
                write_bottom, couple_low, couple_high, p_bottom, implant_split, well_bottom, wwl_left)


PLAN = plan()
WIDTH = PLAN.width
WWL_Y = PLAN.wwl
RWL_Y = PLAN.rwl
WBL_X = PLAN.contacts[0]
WBLB_X = PLAN.contacts[4]
RBL_X = PLAN.read_contact


# ROW FRAME
def frame(view, block):
    """Rails, tap strips, implants and nwell of one row cell, and the wordline tracks."""
    width, tap_half = WIDTH, TAP_WIDTH / 2
    tap_implant = tap_half + IMPLANT_ENCLOSURE
    taps = [snap(PITCH / 2 + index * PITCH) for index in range(round(width / PITCH))]
    for y, implant, net in ((0.0, "psdm", "VSS"), (HEIGHT, "nsdm", "VDD")):
        view.rect("tap", 0, y - tap_half, width, y + tap_half)
        view.rect("li", 0, y - tap_half, width, y + tap_half)
        view.rect(implant, 0, y - tap_implant, width, y + tap_implant)
        view.rect("met1", 0, y - RAIL_HALF, width, y + RAIL_HALF)
        for x in taps:
            view.centred("licon", x, y, LICON, LICON)
            via_stack(view, x, y, "li", "met1")
        block.add(net, "met1", 0, y - RAIL_HALF, width, y + RAIL_HALF)
    view.rect("nsdm", 0, tap_implant, width, PLAN.implant_split)
    view.rect("psdm", 0, PLAN.implant_split, width, HEIGHT - tap_implant)

    # The nwell overhangs both side edges, so that the n+ tap at the end of a row is still enclosed.
    view.rect("nwell", -NWELL_ENCLOSURE, PLAN.well_bottom, width + NWELL_ENCLOSURE, HEIGHT + WELL_ABOVE_RAIL)

    for net, y in (("WWL", WWL_Y), ("RWL", RWL_Y)):
        view.rect("met1", 0, y - TRACK / 2, width, y + TRACK / 2)
        block.add(net, "met1", 0, y - TRACK / 2, width, y + TRACK / 2)


def bitline(view, block, net, x, y):
    """A metal-2 line over the full height, reached from the li at (x, y) through a metal-1 pad."""
    via_stack(view, x, y, "li", "met2")
    view.centred("met1", x, y, PAD_X, PAD_Y)
    view.rect("met2", x - MET2_LINE / 2, 0, x + MET2_LINE / 2, HEIGHT)
    block.add(net, "met2", x - MET2_LINE / 2, 0, x + MET2_LINE / 2, HEIGHT)


def gate(view, x, y1, y2):
    view.rect("poly", x - PLAN.length / 2, y1, x + PLAN.length / 2, y2)


# READ STACK
def read_stack(view, block, upper, lower):
    """The two NMOS from VSS to RBL. upper is the net of the RBL-side gate (RWL or VSS), lower that of the
    VSS-side gate (VDD, or QB, whose poly the bitcell draws)."""
    p, read = PLAN, design.CELL_READ
    bottom, top = p.read_bottom, p.read_bottom + read.w
    middle = snap(bottom + read.w / 2)
    vss_x = p.contacts[1]
    view.rect("diff", vss_x - p.end, bottom, p.read_end, top)
    for x in (vss_x, p.read_contact):
        licon_on_diff(view, x, middle)
    view.rect("li", vss_x - LICON / 2, 0, vss_x + LICON / 2, middle)
    bitline(view, block, "RBL", p.read_contact, middle)

    # RWL-side gate, its contact moved right of the QB gate's end
    contact_x = snap(p.gates[1] + p.length / 2 + POLY_SPACE + POLY_PAD_X)
    contact_x = max(contact_x, p.read_gate)
    gate(view, p.read_gate, p.rwl, top + POLY_ENDCAP)
    poly_contact(view, contact_x, p.rwl, metal1=upper == "RWL")
    if upper == "VSS":
        view.rect("li", contact_x - LICON / 2, 0, contact_x + LICON / 2, p.rwl)

    # VSS-side gate
    if lower == "VDD":
        tie = snap(p.write_bottom + design.CELL_ACCESS.w / 2)  # where the bitcell has its lower strip
        gate(view, p.gates[1], bottom - POLY_ENDCAP, tie)
        poly_contact(view, p.gates[1], tie, metal1=False)
        view.rect("li", p.gates[1] - LICON / 2, tie, p.gates[1] + LICON / 2, HEIGHT)


# BITCELL
def bitcell(view):
    p = PLAN
    pull_up, access = design.CELL_PULL_UP, design.CELL_ACCESS
    block = Block("bitcell", (0.0, 0.0, WIDTH, HEIGHT))
    frame(view, block)
    read_stack(view, block, "RWL", "QB")

    # lower strip: WBL, WWL, Q, QB, VSS, Q, QB, WWL, WBLB
    n_bottom, n_top = p.write_bottom, p.write_bottom + access.w
    n_middle = snap(n_bottom + access.w / 2)
    view.rect("diff", p.contacts[0] - p.end, n_bottom, p.contacts[4] + p.end, n_top)
    for x in p.contacts:
        licon_on_diff(view, x, n_middle)

    # upper strip: Q, QB, VDD, Q, QB
    p_bottom, p_top = p.p_bottom, p.p_bottom + pull_up.w
    p_middle = snap(p_bottom + pull_up.w / 2)
    view.rect("diff", p.contacts[1] - p.end, p_bottom, p.contacts[3] + p.end, p_top)
    for x in p.contacts[1:4]:
        licon_on_diff(view, x, p_middle)
    view.rect("li", p.contacts[2] - LICON / 2, p_middle, p.contacts[2] + LICON / 2, HEIGHT)

    # GATES
    # QB runs from the read stack through both strips, Q through both strips.
    gate(view, p.gates[1], p.read_bottom - POLY_ENDCAP, p_top + POLY_ENDCAP)
    gate(view, p.gates[2], n_bottom - POLY_ENDCAP, p_top + POLY_ENDCAP)
    for x in (p.gates[0], p.gates[3]):
        gate(view, x, p.wwl - POLY_PAD_Y, n_top + POLY_ENDCAP)
    poly_contact(view, p.wwl_left, p.wwl)
    view.rect("poly", p.wwl_left, p.wwl - POLY_PAD_Y, p.gates[0], p.wwl + POLY_PAD_Y)
    poly_contact(view, p.gates[3], p.wwl)

    # VSS from the lower strip to the read stack's source, across the WWL gap on li
    view.rect("li", p.contacts[2] - LICON / 2, p.wwl - LICON / 2, p.contacts[2] + LICON / 2, n_middle)
    view.rect("li", p.contacts[1] - LICON / 2, p.wwl - LICON / 2, p.contacts[2] + LICON / 2, p.wwl + LICON / 2)
    view.rect("li", p.contacts[1] - LICON / 2, p.read_bottom, p.contacts[1] + LICON / 2, p.wwl)

    # BITLINES
    bitline(view, block, "WBL", p.contacts[0], n_middle)
    bitline(view, block, "WBLB", p.contacts[4], n_middle)

    # CROSS-COUPLING
    # Q and QB rise on metal 1; each gate contact reaches the other side's riser on li.
    riser_end = MCON / 2 + MET1_MCON_ENCLOSURE_END
    for x in (p.contacts[1], p.contacts[3]):
        via_stack(view, x, n_middle, "li", "met1")
        via_stack(view, x, p_middle, "li", "met1")
        view.rect("met1", x - LINE_X / 2, n_middle - riser_end, x + LINE_X / 2, p_middle + riser_end)
    poly_contact(view, p.gates[1], p.couple_low, metal1=False)
    view.rect("li", p.gates[1] - CONTACT_HALF, p.couple_low - LICON / 2,
              p.contacts[3] + LICON / 2, p.couple_low + LICON / 2)
    via_stack(view, p.contacts[3], p.couple_low, "li", "met1")
    poly_contact(view, p.gates[2], p.couple_high, metal1=False)
    view.rect("li", p.contacts[1] - LICON / 2, p.couple_high - LICON / 2,
              p.gates[2] + CONTACT_HALF, p.couple_high + LICON / 2)
    via_stack(view, p.contacts[1], p.couple_high, "li", "met1")
    # one npc over both contacts, since two would stand closer than their spacing
    view.rect("npc", p.gates[1] - NPC_HALF, p.couple_low - NPC_HALF, p.gates[2] + NPC_HALF, p.couple_high + NPC_HALF)
    return block


# REPLICA AND FILLER
def replica(view, active):
    """The read stack alone, lower gate on VDD and upper gate on RWL (active) or VSS (dummy)."""
    block = Block("replica_active" if active else "replica_dummy", (0.0, 0.0, WIDTH, HEIGHT))
    frame(view, block)
    read_stack(view, block, "RWL" if active else "VSS", "VDD")
    return block


def filler(view):
    block = Block("filler", (0.0, 0.0, WIDTH, HEIGHT))
    frame(view, block)
    return block
