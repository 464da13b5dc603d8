from .. import design
from .gm import gm_row_block
from .primitives import Drawing, Placed, mim_cap, snap, via_stack
from .reset import reset_block
from .switches import switch_boxes_block
from .trim import compensation_block

# FLOORPLAN (um)
TRACK_PITCH = 0.8
TRACK = 0.3  # metal-3 channel track
JOG = 0.3  # metal-4 jog from a pin to its track
CHANNEL_MARGIN = 1.0
STRAP = 1.5  # metal-4 supply strap
COMP_STRAP = 1.0  # over the compensation block's supply pins, which are 0.3 um apart
STRAP_GAP = 1.2  # block edge to the nearest strap
SPINE = 1.5  # metal-3 supply spine at each side
SPINE_GAP = 1.0
PORT = 0.5
FEED = 0.6  # metal-3 feed from a bus up to a capacitor
FEEDS_PER_PLATE = 3
PLATE_GAP = 2.0
# Magic's capm.11 keeps unrelated metal 3 1.34 um from a plate, so a feed's via3 sits this far below it.
PLATE_RISE = 2.4  # top of the capacitors' VSS strap to the bottom of a plate
VIA_CLEAR = 0.55  # strap edge to the centre of a via3 beside it
PLATE_CLEARANCE = 2.0  # plate to the spines
FEED_SPACE = 1.2  # between the centres of two metal-3 verticals that cross the row
TAB = 2.0  # metal-3 tab from a bottom plate down to its strap
COMP_GAP = 3.0  # between the row's band and the compensation block
EDGE = 0.5  # outermost metal to the cell outline


class Wires:
    """Wires of the top level, drawn as metal-3 verticals, metal-4 horizontals and the vias between them."""

    def __init__(self, drawing):
        self.drawing = drawing

    def vertical(self, layer, x, y1, y2, width):
        bottom, top = sorted((y1, y2))
        self.drawing.rect(layer, snap(x - width / 2), snap(bottom), snap(x + width / 2), snap(top))

    def horizontal(self, layer, y, x1, x2, width):
        left, right = sorted((x1, x2))
        self.drawing.rect(layer, snap(left), snap(y - width / 2), snap(right), snap(y + width / 2))

    def via(self, x, y, lower, upper):
        via_stack(self.drawing, snap(x), snap(y), lower, upper, pads=True)


def probe(block_function):
    return block_function(Drawing("probe"))


def place(drawing, block_function, size, x, y, mirror_x=False):
    """Draws a block, whose probe is size, with the lower left corner of its outline at (x, y), mirrored in x
    if asked."""
    dx = snap(x + size.bbox[2] if mirror_x else x - size.bbox[0])
    dy = snap(y - size.bbox[1])
    return block_function(Placed(drawing, dx, dy, mirror_x=mirror_x)).moved(dx, dy, mirror_x=mirror_x)


def centre(box):
    layer, x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


def boxes(block, net):
    if not block.pins.get(net):
        raise ValueError(f"block {block.name} has no pin for {net}")
    return block.pins[net]


# CHANNELS
def channel(wires, pairs, first_track, step):
    """Joins each block pin (metal 3, at a block edge) to a row bus (metal 2) across a channel.

    pairs is a list of (pin box, bus box, bus end x). Track i is at first_track + i * step. The pin is taken
    up to metal 4 and across to the track, the track runs down or up on metal 3 to the bus's height, and a
    metal-2 stub joins the track to the bus end.
    """
    for index, (pin, bus, bus_end) in enumerate(pairs):
        x = first_track + index * step
        pin_x, pin_y = centre(pin)
        bus_y = (bus[2] + bus[4]) / 2
        wires.via(pin_x, pin_y, "met3", "met4")
        wires.horizontal("met4", pin_y, pin_x, x, JOG)
        wires.via(x, pin_y, "met3", "met4")
        wires.vertical("met3", x, pin_y, bus_y, TRACK)
        wires.via(x, bus_y, "met2", "met3")
        wires.horizontal("met2", bus_y, x, bus_end, bus[4] - bus[2])


# SUPPLIES
def strap(wires, y, left, right, width=STRAP):
    wires.horizontal("met4", y, left, right, width)


def drop(wires, x, from_y, to_y, lower):
    """A supply connection at x from metal `lower` at from_y to a metal-4 strap at to_y."""
    if lower != "met3":
        wires.via(x, from_y, lower, "met3")
    wires.vertical("met3", x, from_y, to_y, 1.0)
    wires.via(x, to_y, "met3", "met4")


def mac():
    drawing = Drawing("mac")
    wires = Wires(drawing)

    # PLACEMENT
    # The row's band holds the switch boxes, the row and the reset side by side, with a routing channel
    # either side of the row. The compensation block sits under the row, mirrored so that its trim pins
    # face right, with the VCM capacitor to its left; the integration capacitors lie above the band.
    row = place(drawing, gm_row_block, probe(gm_row_block), 0, 0)
    row_cx, row_cy = (row.bbox[0] + row.bbox[2]) / 2, (row.bbox[1] + row.bbox[3]) / 2
    left_nets = [f"S{side}{bit}" for bit in range(design.BITS) for side in "AB"] + ["VCM"]
    left_channel = 2 * CHANNEL_MARGIN + (len(left_nets) - 1) * TRACK_PITCH
    switch_size = probe(switch_boxes_block)
    switch = place(drawing, switch_boxes_block, switch_size, row.bbox[0] - left_channel - switch_size.width,
                   row_cy - switch_size.height / 2)
    right_nets = ["OUTP", "VCM", "OUTN"]
    right_channel = 2 * CHANNEL_MARGIN + (len(right_nets) - 1) * TRACK_PITCH
    reset_size = probe(reset_block)
    reset = place(drawing, reset_block, reset_size, row.bbox[2] + right_channel, row_cy - reset_size.height / 2)

    band_bottom = min(block.bbox[1] for block in (row, switch, reset))
    band_top = max(block.bbox[3] for block in (row, switch, reset))
    band_cx = (switch.bbox[0] + reset.bbox[2]) / 2
    vss_y = band_bottom - STRAP_GAP - STRAP / 2
    vdd_y = band_top + STRAP_GAP + STRAP / 2
    comp_size = probe(compensation_block)
    comp = place(drawing, compensation_block, comp_size, row_cx - comp_size.width / 2,
                 vss_y - STRAP / 2 - COMP_GAP - comp_size.height, mirror_x=True)

    # CAPACITORS
    cap_vss_y = vdd_y + STRAP + STRAP_GAP
    plate_y = cap_vss_y + STRAP / 2 + PLATE_RISE
    cint, cvcm = design.INTEGRATION_CAP, design.VCM_CAP
    plates = {
        "OUTP": (snap(band_cx - PLATE_GAP / 2 - cint.w), plate_y, cint),
        "OUTN": (snap(band_cx + PLATE_GAP / 2), plate_y, cint),
        "VCM": (snap(comp.bbox[0] - PLATE_GAP - cvcm.w), snap(comp.bbox[3] - cvcm.l), cvcm),
    }
    tops = {}
    bottoms = {}
    for net, (x, y, plate) in plates.items():
        bottoms[net], tops[net] = mim_cap(drawing, x, y, plate.w, plate.l)

    # OUTLINE AND SPINES
    inner_left = min(switch.bbox[0] - SPINE_GAP, plates["VCM"][0] - PLATE_CLEARANCE,
                     plates["OUTP"][0] - PLATE_CLEARANCE)
    inner_right = max(reset.bbox[2] + SPINE_GAP, comp.bbox[2] + SPINE_GAP,
                      plates["OUTN"][0] + cint.w + PLATE_CLEARANCE)
    spines = {
        "VSS": (inner_left - SPINE / 2, inner_right + SPINE / 2),
        "VDD": (inner_left - SPINE - SPINE_GAP - SPINE / 2, inner_right + SPINE + SPINE_GAP + SPINE / 2),
    }
    outer_left = spines["VDD"][0] - SPINE / 2 - SPINE_GAP
    outer_right = spines["VDD"][1] + SPINE / 2 + SPINE_GAP
    comp_vdd_y = centre(boxes(comp, "VDD")[0])[1]
    comp_vss_y = centre(boxes(comp, "VSS")[0])[1]
    spine_top = cap_vss_y + STRAP / 2
    spine_bottom = {"left": min(vss_y - STRAP, bottoms["VCM"][1]), "right": comp_vdd_y - STRAP}
    for net, (left_x, right_x) in spines.items():
        wires.vertical("met3", left_x, spine_bottom["left"], spine_top, SPINE)
        wires.vertical("met3", right_x, spine_bottom["right"], spine_top, SPINE)

    # SUPPLY STRAPS
    # The compensation block's straps run over it from its left pins to the right spines only, so that
    # they stay clear of the VCM capacitor.
    for net, y in (("VSS", vss_y), ("VSS", cap_vss_y), ("VDD", vdd_y)):
        strap(wires, y, spines[net][0] - SPINE / 2, spines[net][1] + SPINE / 2)
        for x in spines[net]:
            wires.via(x, y, "met3", "met4")
    for net, y in (("VSS", comp_vss_y), ("VDD", comp_vdd_y)):
        strap(wires, y, comp.bbox[0], spines[net][1] + SPINE / 2, COMP_STRAP)
        wires.via(spines[net][1], y, "met3", "met4")
        for box in boxes(comp, net):
            wires.via(*centre(box), "met3", "met4")

    # switch and reset supply pads reach the straps above and below the band
    for block in (switch, reset):
        for box in boxes(block, "VDD"):
            x, y = centre(box)
            drop(wires, x, y, vdd_y, "met3")
        for box in boxes(block, "VSS"):
            x, y = centre(box)
            drop(wires, x, y, vss_y, "met3")

    # FEED PLACES
    # Three feeds rise from each output bus under its plate, clear of the compensation block's feeds.
    comp_feeds = [centre(box)[0] for net in ("OUTP", "OUTN") for box in boxes(comp, net)]
    feed_xs = {net: [] for net in ("OUTP", "OUTN")}
    for net in ("OUTP", "OUTN"):
        x, _, plate = plates[net]
        low, high = max(x, row.bbox[0] + 1.0), min(x + plate.w, row.bbox[2] - 1.0)
        for index in range(FEEDS_PER_PLATE):
            wanted = snap(low + (high - low) * (index + 1) / (FEEDS_PER_PLATE + 1))
            while any(abs(wanted - other) < FEED_SPACE for other in comp_feeds):
                wanted = snap(wanted + FEED_SPACE / 2)
            feed_xs[net].append(wanted)

    # ROW SUPPLIES
    # The rings' metal-1 sides reach the straps at a few places clear of the feeds.
    busy = [x for xs in feed_xs.values() for x in xs] + comp_feeds
    ring_xs = []
    x = row.bbox[0] + 3.0
    while x < row.bbox[2] - 3.0:
        if all(abs(x - other) > 2.0 for other in busy):
            ring_xs.append(snap(x))
            x += 8.0
        else:
            x += 0.5
    for net, y_strap in (("VDD", vdd_y), ("VSS", vss_y)):
        layer, x1, y1, x2, y2 = boxes(row, net)[0]
        for x in ring_xs:
            drop(wires, x, (y1 + y2) / 2, y_strap, "met1")

    # SWITCH BOXES TO THE ROW
    bus_left = row.bbox[0]
    pairs = []
    for bit in range(design.BITS):
        for side in "AB":
            pairs.append((boxes(switch, f"S{side}{bit}")[0], boxes(row, f"{side}{bit}")[0], bus_left))
    vcm_x = switch.bbox[2] + CHANNEL_MARGIN
    channel(wires, pairs, vcm_x + TRACK_PITCH, TRACK_PITCH)

    # VCM: the switch boxes' pin on their left edge, across them on metal 4 to the first track, which
    # joins the row's bus and runs down to its capacitor.
    vcm_pin_x, vcm_pin_y = centre(boxes(switch, "VCM")[0])
    vcm_bus = boxes(row, "VCM")[0]
    vcm_bus_y = (vcm_bus[2] + vcm_bus[4]) / 2
    vcm_plate_x, _, vcm_plate = plates["VCM"]
    vcm_feed_y = tops["VCM"][3] + PLATE_RISE - VIA_CLEAR
    if not vcm_plate_x + 1.0 < vcm_x < vcm_plate_x + vcm_plate.w - 1.0:
        raise ValueError("the VCM track does not come down over its capacitor")
    wires.via(vcm_pin_x, vcm_pin_y, "met3", "met4")
    wires.horizontal("met4", vcm_pin_y, outer_left, vcm_x, JOG)
    wires.via(vcm_x, vcm_pin_y, "met3", "met4")
    wires.vertical("met3", vcm_x, max(vcm_pin_y, vcm_bus_y), vcm_feed_y, TRACK)
    wires.via(vcm_x, vcm_bus_y, "met2", "met3")
    wires.horizontal("met2", vcm_bus_y, vcm_x, bus_left, vcm_bus[4] - vcm_bus[2])
    wires.via(vcm_x, vcm_feed_y, "met3", "met4")
    wires.vertical("met4", vcm_x, vcm_feed_y, tops["VCM"][3] - 1.0, PORT)

    # ROW TO THE RESET
    bus_right = row.bbox[2]
    reset_pairs = [(boxes(reset, net)[0], boxes(row, net)[0], bus_right) for net in right_nets]
    channel(wires, reset_pairs, reset.bbox[0] - CHANNEL_MARGIN, -TRACK_PITCH)

    # COMPENSATION TO THE ROW
    for net in ("OUTP", "OUTN"):
        bus = boxes(row, net)[0]
        bus_y = (bus[2] + bus[4]) / 2
        for box in boxes(comp, net):
            x, y = centre(box)
            wires.vertical("met3", x, y, bus_y, TRACK)
            wires.via(x, bus_y, "met2", "met3")

    # ROW TO THE CAPACITORS
    feed_y = cap_vss_y + STRAP / 2 + VIA_CLEAR
    for net, xs in feed_xs.items():
        bus = boxes(row, net)[0]
        bus_y = (bus[2] + bus[4]) / 2
        for x in xs:
            wires.via(x, bus_y, "met2", "met3")
            wires.vertical("met3", x, bus_y, feed_y, FEED)
            wires.via(x, feed_y, "met3", "met4")
            wires.vertical("met4", x, feed_y, tops[net][1] + 1.0, PORT)

    # bottom plates to their VSS straps, clear of the feeds
    rising = [x for xs in feed_xs.values() for x in xs]
    for net in ("OUTP", "OUTN"):
        x, _, plate = plates[net]
        for tab_x in (x + TAB, x + plate.w / 2, x + plate.w - TAB):
            if any(abs(tab_x - other) < TAB / 2 + FEED / 2 + 1.0 for other in rising):
                continue
            wires.vertical("met3", tab_x, cap_vss_y, bottoms[net][1] + 0.1, TAB)
            wires.via(tab_x, cap_vss_y, "met3", "met4")
    x1, y1, x2, y2 = bottoms["VCM"]
    wires.horizontal("met3", (y1 + y2) / 2, spines["VSS"][0], x1 + 0.1, TAB)

    # PORTS
    top_edge = max(top[3] for top in tops.values()) + EDGE + 1.0
    for net in ("OUTP", "OUTN"):
        x1, y1, x2, y2 = tops[net]
        wires.vertical("met4", (x1 + x2) / 2, y2 - 1.0, top_edge, 2.0)
        drawing.pin("met4", net, (x1 + x2) / 2 - 1.0, top_edge - 1.0, (x1 + x2) / 2 + 1.0, top_edge)
    drawing.pin("met4", "VCM", outer_left, vcm_pin_y - JOG / 2, outer_left + PORT, vcm_pin_y + JOG / 2)
    for net in ["INP", "INN"] + [f"B{bit}" for bit in range(design.BITS)]:
        x, y = centre(boxes(switch, net)[0])
        wires.via(x, y, "met3", "met4")
        wires.horizontal("met4", y, outer_left, x, JOG)
        drawing.pin("met4", net, outer_left, y - JOG / 2, outer_left + PORT, y + JOG / 2)
    for net, block in [(f"TRIM{bit}", comp) for bit in range(design.TRIM_BITS)] + [("RST", reset)]:
        x, y = centre(boxes(block, net)[0])
        wires.via(x, y, "met3", "met4")
        wires.horizontal("met4", y, x, outer_right, JOG)
        drawing.pin("met4", net, outer_right - PORT, y - JOG / 2, outer_right, y + JOG / 2)
    for net in ("VDD", "VSS"):
        x = spines[net][0]
        drawing.pin("met3", net, x - SPINE / 2, spine_top - 1.0, x + SPINE / 2, spine_top)
    return drawing


CELLS = {"mac": mac}
