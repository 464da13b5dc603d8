from dataclasses import dataclass
from math import ceil

from .. import design
from .primitives import (
    IMPLANT_ENCLOSURE, LICON, LICON_PITCH, LVTN_GATE_ENCLOSURE, MCON,
    MET1_MCON_ENCLOSURE_END, MET_VIA_ENCLOSURE_END, NPC_LICON_ENCLOSURE, NWELL_ENCLOSURE, POLY_ENDCAP,
    POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_END, SD_LENGTH, TAP_WIDTH, VIA, VIA2, Block, contact_column, mos_strip,
    pitch_positions, snap, standalone, tap_ring,
)

# FLOORPLAN (um)
FINGER_MAX = 5.0
WIDTH_TOLERANCE = 0.01  # drawn against netlist width, as LVS compares them
COLUMN_PITCH = 0.64  # source/drain pitch of both strips, so that one metal-1 column serves an NMOS and a PMOS region
CENTRE_GAP = 3  # pitches from the axis to the first switch column
INVERTER_FINGERS = 2
DIFF_TO_RING = 0.7
GATE_CONTACT_OFFSET = 0.35  # diffusion edge to gate-bar centre
POLY_TO_RING = 0.3
GATE_BAR = LICON + 2 * POLY_LICON_ENCLOSURE_END
POLY_SPACE = 0.21
COLUMN_WIDTH = 0.36
CONTACT_MARGIN = 0.1  # diffusion edge to the first contact
BUS_GAP = 0.2
BUS_INSET = 0.3  # diffusion edge to the OUTP and OUTN buses
MIDDLE_CLEARANCE = 0.1  # diffusion edge to the VCM buses, which cover the gate bars
NECK_HALF = 1.3  # half length of the narrowed part of a bus over the inverter
NECK_MARGIN = 0.3
NECK_MIN = 0.6
VCM_BUS = 1.6
RST_BUS = 0.6
RING_GAP_MIN = 0.6  # p+ ring to n-well
WELL_MARGIN = 0.3
VIA_PITCH = 0.35
VIA2_PITCH = 0.4
VIA2_MARGIN = 0.1  # via2 edge to the pin-box edge
PIN_LENGTH = 1.0
PIN_INSET = 0.05  # keeps neighbouring met3 boxes 0.3 um apart over buses 0.2 um apart
SUPPLY_PIN_LENGTH = 1.5
SUPPLY_PIN_REACH = 0.1  # met3 beyond the ring's inner edge

SWAP = {"OUTP": "OUTN", "OUTN": "OUTP", "VCM": "VCM"}


@dataclass(frozen=True)
class Fingers:
    tie: int  # fingers of each tie switch
    short: int  # fingers of the short switch in each half
    width: dict  # finger width per kind ("n", "p")
    length: dict
    inverter_width: dict


def finger_plan():
    """Finger counts and widths. Each half strip holds a tie switch and half the short switch at one width."""
    counts, widths, lengths, inverter = {}, {}, {}, {}
    kinds = (("n", design.RESET_TIE_NMOS, design.RESET_SHORT_NMOS, design.RESET_INV_NMOS),
             ("p", design.RESET_TIE_PMOS, design.RESET_SHORT_PMOS, design.RESET_INV_PMOS))
    for kind, tie, short, inv in kinds:
        if not tie.l == short.l == inv.l:
            raise ValueError(f"reset {kind}-strip: the tie, short and inverter devices must share one L")
        if COLUMN_PITCH - tie.l < SD_LENGTH - 1e-9:
            raise ValueError(f"reset {kind}-strip: L = {tie.l} um leaves no room for a contact at the column pitch")
        tie_count = ceil(tie.w / FINGER_MAX - 1e-9)
        width = snap(tie.w / tie_count)
        short_count = max(1, round(short.w / 2 / width))
        for name, device, drawn in (("tie", tie, tie_count * width), ("short", short, 2 * short_count * width)):
            if abs(drawn - device.w) > WIDTH_TOLERANCE * device.w:
                raise ValueError(f"reset {kind}-strip: {name} switch drawn as {drawn:.3f} um against {device.w} um "
                                 f"with {width} um fingers")
        finger = snap(inv.w / INVERTER_FINGERS)
        if abs(INVERTER_FINGERS * finger - inv.w) > WIDTH_TOLERANCE * inv.w or finger > width:
            raise ValueError(f"reset {kind}-strip: inverter of {inv.w} um does not fit {INVERTER_FINGERS} fingers "
                             f"within the {width} um strip")
        counts[kind] = (tie_count, short_count)
        widths[kind], lengths[kind], inverter[kind] = width, tie.l, finger
    if counts["n"] != counts["p"]:
        raise ValueError(f"reset: NMOS fingers {counts['n']} and PMOS fingers {counts['p']} must agree")
    tie_count, short_count = counts["n"]
    return Fingers(tie_count, short_count, widths, lengths, inverter)


def column_nets(fingers):
    """Nets of the source/drain regions of the left strip, outside in: the tie switch, then half the short switch.

    The right strip is its mirror image with OUTP and OUTN exchanged.
    """
    tie = ["OUTP" if (fingers.tie - index) % 2 == 0 else "VCM" for index in range(fingers.tie + 1)]
    short = ["OUTN" if index % 2 else "OUTP" for index in range(1, fingers.short + 1)]
    return tie + short


def columns(fingers):
    """(x, net) of every switch source/drain column, left to right, with the axis at x = 0."""
    left_nets = column_nets(fingers)
    count = len(left_nets)
    left = [(snap(-(CENTRE_GAP + count - 1 - index) * COLUMN_PITCH), net) for index, net in enumerate(left_nets)]
    right = [(snap(-x), SWAP[net]) for x, net in reversed(left)]
    return left, right


def bus_pair(bottom, top):
    split = (bottom + top) / 2
    return (snap(bottom), snap(split - BUS_GAP / 2)), (snap(split + BUS_GAP / 2), snap(top))


def rows(fingers):
    """y positions from the outer bottom edge of the p+ ring upwards."""
    wn, wp = fingers.width["n"], fingers.width["p"]
    y = {}
    y["n_diff"] = snap(TAP_WIDTH + DIFF_TO_RING)
    y["n_top"] = snap(y["n_diff"] + wn)
    y["n_bar"] = snap(y["n_top"] + GATE_CONTACT_OFFSET)
    y["p_ring_inner_top"] = snap(y["n_bar"] + GATE_BAR / 2 + POLY_TO_RING)
    y["OUTP_n"], y["OUTN_n"] = bus_pair(y["n_diff"] + BUS_INSET, y["n_top"] - BUS_INSET)
    middle = snap(y["n_top"] + MIDDLE_CLEARANCE)
    y["VCM_a"] = (middle, snap(middle + VCM_BUS))
    y["RST"] = (snap(y["VCM_a"][1] + BUS_GAP), snap(y["VCM_a"][1] + BUS_GAP + RST_BUS))
    y["VCM_b"] = (snap(y["RST"][1] + BUS_GAP), snap(y["RST"][1] + BUS_GAP + VCM_BUS))
    y["p_diff"] = snap(y["VCM_b"][1] + MIDDLE_CLEARANCE)
    y["p_top"] = snap(y["p_diff"] + wp)
    y["OUTP_p"], y["OUTN_p"] = bus_pair(y["p_diff"] + BUS_INSET, y["p_top"] - BUS_INSET)
    y["p_bar"] = snap(y["p_diff"] - GATE_CONTACT_OFFSET)
    y["n_ring_inner_bottom"] = snap(y["p_bar"] - GATE_BAR / 2 - POLY_TO_RING)
    y["n_ring_inner_top"] = snap(y["p_top"] + DIFF_TO_RING)
    y["top"] = snap(y["n_ring_inner_top"] + TAP_WIDTH)
    gap = y["n_ring_inner_bottom"] - TAP_WIDTH - WELL_MARGIN - (y["p_ring_inner_top"] + TAP_WIDTH)
    if gap < RING_GAP_MIN - 1e-9:
        raise ValueError(f"reset: the p+ ring comes within {gap:.3f} um of the n-well")
    return y


# Over each strip the two buses cover equal lengths of every gate. The VCM buses lie over the gate bars and screen
# them from OUTN over the NMOS and OUTP over the PMOS, which would otherwise take a differential kick as RST falls.
BUSES = ("OUTP_n", "OUTN_n", "VCM_a", "RST", "VCM_b", "OUTP_p", "OUTN_p")
NECKS = {"OUTP_n": "bottom", "OUTN_n": "bottom", "OUTN_p": "top", "OUTP_p": "top"}  # edge that each neck keeps


def bus_net(bus):
    return bus.split("_")[0]


# CONTACT COLUMNS
def sd_column(drawing, x, y0, y1, mcon=True):
    return contact_column(drawing, x, y0, y1, CONTACT_MARGIN, LICON_PITCH, mcon)


def via_column(drawing, x, y0, y1):
    for y in pitch_positions(y0 + MET_VIA_ENCLOSURE_END, y1 - MET_VIA_ENCLOSURE_END, VIA_PITCH, VIA):
        drawing.centred("via", x, y, VIA, VIA)


def via2_array(drawing, x0, y0, x1, y1):
    for x in pitch_positions(x0 + VIA2_MARGIN, x1 - VIA2_MARGIN, VIA2_PITCH, VIA2):
        for y in pitch_positions(y0 + VIA2_MARGIN, y1 - VIA2_MARGIN, VIA2_PITCH, VIA2):
            drawing.centred("via2", x, y, VIA2, VIA2)


def strip(drawing, kind, width, length, xs, y0):
    """One diffusion strip with a source/drain region centred on every x in xs; returns the gate centres."""
    sd = snap(COLUMN_PITCH - length)
    regions = [("sd", sd)]
    for _ in xs[1:]:
        regions += [("gate", length), ("sd", sd)]
    mos_strip(drawing, kind, width, xs[0] - sd / 2, y0, regions)
    return [snap((a + b) / 2) for a, b in zip(xs, xs[1:])]


# BLOCK
def reset_block(drawing):
    fingers = finger_plan()
    left, right = columns(fingers)
    switch_columns = left + right
    y = rows(fingers)
    wn, wp = fingers.width["n"], fingers.width["p"]
    ln, lp = fingers.length["n"], fingers.length["p"]
    sd_n, sd_p = snap(COLUMN_PITCH - ln), snap(COLUMN_PITCH - lp)
    inverter_xs = [snap(index * COLUMN_PITCH) for index in (-1, 0, 1)]
    inv_n_bottom = snap(y["n_top"] - fingers.inverter_width["n"])
    inv_p_top = snap(y["p_diff"] + fingers.inverter_width["p"])

    inner_left = snap(left[0][0] - max(sd_n, sd_p) / 2 - DIFF_TO_RING)
    inner_right = -inner_left
    outer_left = inner_left - TAP_WIDTH
    bbox_left = snap(outer_left - WELL_MARGIN)
    bbox_bottom = -IMPLANT_ENCLOSURE
    draw = drawing.placed(-bbox_left, -bbox_bottom)

    # STRIPS
    n_gates, p_gates = [], []
    for xs in ([x for x, _ in left], [x for x, _ in right]):
        n_gates.append(strip(draw, "n", wn, ln, xs, y["n_diff"]))
        p_gates.append(strip(draw, "p", wp, lp, xs, y["p_diff"]))
    n_inverter = strip(draw, "n", fingers.inverter_width["n"], ln, inverter_xs, inv_n_bottom)
    p_inverter = strip(draw, "p", fingers.inverter_width["p"], lp, inverter_xs, y["p_diff"])

    # GATES
    bar_half = GATE_BAR / 2
    for x in n_gates[0] + n_gates[1]:
        draw.rect("poly", x - ln / 2, y["n_diff"] - POLY_ENDCAP, x + ln / 2, y["n_bar"])
    for x in n_inverter:
        draw.rect("poly", x - ln / 2, inv_n_bottom - POLY_ENDCAP, x + ln / 2, y["n_bar"])
    for x in p_gates[0] + p_gates[1]:
        draw.rect("poly", x - lp / 2, y["p_bar"], x + lp / 2, y["p_top"] + POLY_ENDCAP)
    for x in p_inverter:
        draw.rect("poly", x - lp / 2, y["p_bar"], x + lp / 2, inv_p_top + POLY_ENDCAP)

    # gate bars: RST along the NMOS row, RSTB along each half of the PMOS row, RST for the inverter PMOS
    n_first, n_last = n_gates[0][0], n_gates[1][-1]
    n_bar_end = max(ln / 2, LICON / 2 + POLY_LICON_ENCLOSURE)
    draw.rect("poly", n_first - n_bar_end, y["n_bar"] - bar_half, n_last + n_bar_end, y["n_bar"] + bar_half)
    p_bars = [(p_gates[0][0] - lp / 2, p_gates[0][-1] + lp / 2), (p_gates[1][0] - lp / 2, p_gates[1][-1] + lp / 2),
              (p_inverter[0] - lp / 2, p_inverter[-1] + lp / 2)]
    if p_bars[2][0] - p_bars[0][1] < POLY_SPACE or p_bars[1][0] - p_bars[2][1] < POLY_SPACE:
        raise ValueError("reset: the inverter gate comes too close to the RSTB gate bars")
    for x1, x2 in p_bars:
        draw.rect("poly", x1, y["p_bar"] - bar_half, x2, y["p_bar"] + bar_half)
    for x in n_gates[0] + n_inverter + n_gates[1]:
        draw.centred("licon", x, y["n_bar"], LICON, LICON)
    for x in p_gates[0] + p_gates[1] + [0.0]:
        draw.centred("licon", x, y["p_bar"], LICON, LICON)
    npc = LICON / 2 + NPC_LICON_ENCLOSURE
    for first, last, bar in ((n_first, n_last, y["n_bar"]), (p_gates[0][0], p_gates[1][-1], y["p_bar"])):
        draw.rect("npc", first - npc, bar - npc, last + npc, bar + npc)

    li_half = LICON / 2
    draw.rect("li", n_first - li_half, y["n_bar"] - bar_half, n_last + li_half, y["n_bar"] + bar_half)
    rstb_left, rstb_right = inverter_xs[0], inverter_xs[-1]
    draw.rect("li", p_gates[0][0] - li_half, y["p_bar"] - bar_half, rstb_left + li_half, y["p_bar"] + bar_half)
    draw.rect("li", rstb_right - li_half, y["p_bar"] - bar_half, p_gates[1][-1] + li_half, y["p_bar"] + bar_half)
    draw.rect("li", -li_half, y["p_bar"] - bar_half, li_half, y["p_bar"] + bar_half)
    for x, bar in ((0.0, y["n_bar"]), (0.0, y["p_bar"]), (rstb_left, y["p_bar"]), (rstb_right, y["p_bar"])):
        draw.centred("mcon", x, bar, MCON, MCON)

    # SOURCES AND DRAINS
    column_half = COLUMN_WIDTH / 2
    for x, net in switch_columns:
        sd_column(draw, x, y["n_diff"], y["n_top"])
        sd_column(draw, x, y["p_diff"], y["p_top"])
        draw.rect("met1", x - column_half, y["n_diff"], x + column_half, y["p_top"])
        for bus in BUSES:
            if bus_net(bus) == net:
                via_column(draw, x, *y[bus])

    # INVERTER
    # RST comes down the axis onto the NMOS gate bar, so that both halves switch together
    contact_half = MCON / 2 + MET1_MCON_ENCLOSURE_END
    n_contacts = sd_column(draw, 0.0, inv_n_bottom, y["n_top"], mcon=False)
    p_contacts = sd_column(draw, 0.0, y["p_diff"], inv_p_top, mcon=False)
    draw.rect("li", -li_half, TAP_WIDTH / 2, li_half, n_contacts[0])
    draw.rect("li", -li_half, p_contacts[-1], li_half, y["top"] - TAP_WIDTH / 2)
    # RSTB is drawn mirror-symmetric about the middle of the block, as are the necks of the buses over it
    mirror = y["n_top"] + y["p_diff"]
    for x in (rstb_left, rstb_right):
        low = sd_column(draw, x, inv_n_bottom, y["n_top"])
        high = sd_column(draw, x, y["p_diff"], inv_p_top)
        rstb_top = max(high[-1], mirror - low[0]) + contact_half
        draw.rect("met1", x - column_half, mirror - rstb_top, x + column_half, rstb_top)
    for bridge in (high[-1], mirror - high[-1]):
        draw.rect("met1", rstb_left, bridge - contact_half, rstb_right, bridge + contact_half)
    draw.rect("met1", -column_half, y["n_bar"] - contact_half, column_half, y["p_bar"] + contact_half)
    via_column(draw, 0.0, *y["RST"])

    # IMPLANTS AND THRESHOLD
    n_left, n_right = left[0][0] - sd_n / 2, right[-1][0] + sd_n / 2
    p_left, p_right = left[0][0] - sd_p / 2, right[-1][0] + sd_p / 2
    for x1, x2, bottom, top, implant in ((n_left, n_right, y["n_diff"], y["n_top"], "nsdm"),
                                         (p_left, p_right, y["p_diff"], y["p_top"], "psdm")):
        draw.rect(implant, x1 - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, x2 + IMPLANT_ENCLOSURE,
                  top + IMPLANT_ENCLOSURE)
        draw.rect("lvtn", x1 - LVTN_GATE_ENCLOSURE, bottom - LVTN_GATE_ENCLOSURE, x2 + LVTN_GATE_ENCLOSURE,
                  top + LVTN_GATE_ENCLOSURE)

    # GUARD RINGS
    tap_ring(draw, "p", inner_left, TAP_WIDTH, inner_right, y["p_ring_inner_top"], metal_sides=("bottom",))
    outer = tap_ring(draw, "n", inner_left, y["n_ring_inner_bottom"], inner_right, y["n_ring_inner_top"],
                     metal_sides=("top",))
    draw.rect("nwell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    assert WELL_MARGIN >= NWELL_ENCLOSURE

    # BUSES AND PINS
    dx, dy = -bbox_left, -bbox_bottom
    width = snap(2 * (outer[2] + WELL_MARGIN))
    height = snap(outer[3] + WELL_MARGIN + dy)
    block = Block("reset", (0.0, 0.0, width, height))
    # OUTP and OUTN narrow alike over the inverter, so that neither bus crosses RST or RSTB there
    keep_out = max(inv_p_top + POLY_ENDCAP, rstb_top) + NECK_MARGIN
    neck = snap(y["OUTP_p"][1] - keep_out)
    if neck < NECK_MIN or snap(mirror - keep_out - y["OUTN_n"][0]) != neck:
        raise ValueError(f"reset: the buses over the inverter narrow to {neck:.3f} um")
    if NECK_HALF > switch_columns[len(left)][0] - COLUMN_WIDTH / 2 - MET_VIA_ENCLOSURE_END:
        raise ValueError("reset: the bus necks reach the first switch columns")
    for bus in BUSES:
        y0, y1 = y[bus]
        if bus in NECKS:
            draw.rect("met2", bbox_left, y0, -NECK_HALF, y1)
            draw.rect("met2", NECK_HALF, y0, inner_right, y1)
            kept = (y0, y0 + neck) if NECKS[bus] == "bottom" else (y1 - neck, y1)
            draw.rect("met2", -NECK_HALF, kept[0], NECK_HALF, kept[1])
        else:
            draw.rect("met2", bbox_left, y0, inner_right, y1)
        pin = (0.0, snap(y0 + PIN_INSET + dy), PIN_LENGTH, snap(y1 - PIN_INSET + dy))
        drawing.rect("met3", *pin)
        via2_array(drawing, *pin)
        block.add(bus_net(bus), "met3", *pin)

    for net, ring_y0, ring_y1, pin_y0, pin_y1 in (
            ("VDD", y["top"] - TAP_WIDTH, y["top"], y["top"] - TAP_WIDTH - SUPPLY_PIN_REACH, y["top"] + WELL_MARGIN),
            ("VSS", 0.0, TAP_WIDTH, bbox_bottom, TAP_WIDTH + SUPPLY_PIN_REACH)):
        for centre in (inner_left / 2, inner_right / 2):
            x0, x1 = snap(centre - SUPPLY_PIN_LENGTH / 2), snap(centre + SUPPLY_PIN_LENGTH / 2)
            draw.rect("met2", x0, ring_y0, x1, ring_y1)
            for x in pitch_positions(x0 + VIA2_MARGIN, x1 - VIA2_MARGIN, VIA_PITCH, VIA):
                draw.centred("via", x, (ring_y0 + ring_y1) / 2, VIA, VIA)
            for x in pitch_positions(x0 + VIA2_MARGIN, x1 - VIA2_MARGIN, VIA2_PITCH, VIA2):
                draw.centred("via2", x, (ring_y0 + ring_y1) / 2, VIA2, VIA2)
            pin = (snap(x0 + dx), snap(pin_y0 + dy), snap(x1 + dx), snap(pin_y1 + dy))
            drawing.rect("met3", *pin)
            block.add(net, "met3", *pin)
    return block


def reset():
    return standalone(reset_block, "reset")


CELLS = {"reset": reset}
