from dataclasses import dataclass, field

import klayout.db as db

from meridian_mac import tile

from . import route
from .layers import DRAWING, LABEL, PIN
from .mac import Wires, mac
from .primitives import Drawing, snap, to_dbu
from .regfile import SUPPLY_STRAP, regfile_layout
from .tapreg import tapreg_layout

# FLOORPLAN (um)
# mac is mirrored, so that its B, INP, INN and VCM pins face the seam, and its TRIM and RST pins the left
# edge. tapreg and regfile share the row of the register file's bottom edge, and the channel under them
# takes RDATA and RCLK across, with the digital supplies below.
LEFT_CHANNEL = 6.0
SEAM_MARGIN = 0.6  # mac edge to the first seam column, last column to tapreg
SEAM_PITCH = route.TRACK_PITCH
BLOCK_GAP = 1.4  # tapreg to regfile, more than the n-well spacing
TRACK = route.TRACK  # met3 and met4 signal wires, enclosing via3 without pads
TRACK_PITCH = route.TRACK_PITCH
OUTPUT_CLEARANCE = 0.6  # tapreg's top edge to the first wire above it
SPINE = 1.5
VSS_BUS = (0.4, 1.4)  # met2, y span
VDDD_BUS = (1.7, 2.5)  # met3, y span
FIRST_TRACK = 3.05  # RDATA and RCLK tracks, met3
PIN_DEPTH = 0.6
# via4 and metal 5 carry TRIM over the MAC
VIA4 = 0.8
MET4_VIA4 = 1.2
MET5 = 1.6
MET5_PITCH = 3.2
TRIM_MET5_TOP = 28.0  # highest of the TRIM metal-5 lines, under the MAC's TRIM pins
LEFT_PITCH = 1.6  # TRIM columns in the left channel


# BLOCKS
@dataclass
class Block:
    """A block drawing copied into the tile, and its pins in tile coordinates."""

    name: str
    bbox: tuple
    pins: dict = field(default_factory=dict)  # net -> (layer, x1, y1, x2, y2)

    def pin(self, net):
        if net not in self.pins:
            raise ValueError(f"{self.name} has no pin {net}")
        return self.pins[net]

    def centre(self, net):
        _, x1, y1, x2, y2 = self.pin(net)
        return (x1 + x2) / 2, (y1 + y2) / 2


def block_pins(drawing):
    """Each labelled pin of a block drawing: its name and its pin box."""
    layout, cell = drawing.layout, drawing.cell
    pins = {}
    for metal, (number, datatype) in LABEL.items():
        label_layer = layout.find_layer(number, datatype)
        pin_layer = layout.find_layer(*PIN[metal])
        if label_layer is None or pin_layer is None:
            continue
        boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
        for shape in cell.shapes(label_layer).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            found = [box for box in boxes if box.contains(point)]
            if len(found) != 1:
                raise ValueError(f"{cell.name}: label {shape.text.string} has {len(found)} pin boxes under it")
            pins[shape.text.string] = (metal, found[0])
    return pins


def copy_block(target, drawing, x, y, mirror_x=False):
    """Copies every drawn shape of a block, without its labels and pin shapes, with the lower left corner of
    its outline at (x, y). Returns the block's outline and pins in the target's coordinates."""
    source, cell = drawing.layout, drawing.cell
    bbox = cell.bbox()
    if mirror_x:
        trans = db.Trans(db.Trans.M90, db.Vector(to_dbu(x) + bbox.right, to_dbu(y) - bbox.bottom))
    else:
        trans = db.Trans(db.Vector(to_dbu(x) - bbox.left, to_dbu(y) - bbox.bottom))
    skipped = set(LABEL.values()) | set(PIN.values())
    for index in source.layer_indexes():
        info = source.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        target.cell.shapes(target.layout.layer(info.layer, info.datatype)).insert(cell.shapes(index), trans)
    um = lambda box: tuple(value * source.dbu for value in (box.left, box.bottom, box.right, box.top))
    pins = {net: (metal, *um(box.transformed(trans))) for net, (metal, box) in block_pins(drawing).items()}
    return Block(cell.name, um(bbox.transformed(trans)), pins)


# WIRING
def via4(drawing, x, y):
    drawing.centred("via4", x, y, VIA4, VIA4)
    drawing.centred("met4", x, y, MET4_VIA4, MET4_VIA4)
    drawing.centred("met5", x, y, MET5, MET5)


def cut3(drawing, x, y):
    drawing.centred("via3", x, y, 0.2, 0.2)


def column_to(wires, block, net, y, end=route.TRACK_END):
    """Extends a block's met4 edge pin along its column to y, and end beyond it for a via there. Returns its x."""
    _, x1, y1, x2, y2 = block.pin(net)
    x = snap((x1 + x2) / 2)
    if y > y1:
        wires.vertical("met4", x, y1, y + end, TRACK)
    else:
        wires.vertical("met4", x, y2, y - end, TRACK)
    return x


def lowest(drawing, layer):
    """Height of a block's lowest shape on layer above the bottom of its outline."""
    return (drawing.region(layer).bbox().bottom - drawing.cell.bbox().bottom) * drawing.layout.dbu


def labels(drawing, names_boxes):
    for net, (layer, x1, y1, x2, y2) in names_boxes:
        drawing.pin(layer, net, x1, y1, x2, y2)


def tile_layout():
    drawing = Drawing("tile")
    wires = Wires(drawing)
    made = {name: function() for name, function in (("mac", mac), ("tapreg", tapreg_layout), ("regfile", regfile_layout))}
    heights = {name: made[name].cell.dbbox().height() for name in made}
    height = heights["mac"]
    if heights["regfile"] > height:
        raise ValueError(f"regfile is {heights['regfile']:.2f} um tall, more than mac's {height:.2f} um")

    # PLACEMENT
    macro = copy_block(drawing, made["mac"], LEFT_CHANNEL, 0.0, mirror_x=True)
    # B and TRIM alternate, so that a static TRIM wire stands between every two B wires
    b_nets = tuple(tile.B_SOURCES)
    seam_nets = ("INP", "VCM", "INN") + tuple(net for pair in zip(b_nets, tile.TRIM_NETS) for net in pair) + b_nets[len(tile.TRIM_NETS):]
    seam_x = {net: snap(macro.bbox[2] + SEAM_MARGIN + TRACK / 2 + index * SEAM_PITCH) for index, net in enumerate(seam_nets)}
    row_bottom = snap(height - heights["regfile"])
    tap_x = snap(max(seam_x.values()) + TRACK / 2 + SEAM_MARGIN)
    taps = copy_block(drawing, made["tapreg"], tap_x, row_bottom, mirror_x=True)
    memory = copy_block(drawing, made["regfile"], snap(taps.bbox[2] + BLOCK_GAP), row_bottom, mirror_x=True)
    ports = []

    # RDATA AND RCLK UNDER THE ROW
    track_ceiling = row_bottom + min(lowest(made[name], "met3") for name in ("tapreg", "regfile"))
    tracks = list(tile.RDATA_NETS) + ["RCLK"]
    for index, net in enumerate(tracks):
        y = snap(FIRST_TRACK + index * TRACK_PITCH)
        xs = [column_to(wires, taps, net, y), column_to(wires, memory, net, y) if net != "RCLK" else None]
        if net == "RCLK":
            _, x1, y1, x2, y2 = memory.pin("RCLK")
            xs[1] = snap((x1 + x2) / 2)
            wires.vertical("met4", xs[1], 0.0, y2, TRACK)
            ports.append(("RCLK", ("met4", xs[1] - TRACK / 2, 0.0, xs[1] + TRACK / 2, PIN_DEPTH)))
        if y + TRACK / 2 + route.TRACK_SPACE > track_ceiling:
            raise ValueError("the channel under the register file has no room for its tracks")
        wires.horizontal("met3", y, min(xs) - route.TRACK_END, max(xs) + route.TRACK_END, TRACK)
        for x in xs:
            cut3(drawing, x, y)

    # INPUTS AT THE BOTTOM EDGE
    write_control = tuple(net for net in tile.WRITE_PORTS if net not in tile.WDATA_PORTS)
    for block, nets in ((taps, tile.TAPREG_PORTS), (memory, write_control + tile.READ_PORTS[1:])):
        for net in nets:
            x = column_to(wires, block, net, 0.0, end=0.0)
            ports.append((net, ("met4", x - TRACK / 2, 0.0, x + TRACK / 2, PIN_DEPTH)))
    for net in tile.WDATA_PORTS:
        x = column_to(wires, memory, net, height, end=0.0)
        ports.append((net, ("met4", x - TRACK / 2, height - PIN_DEPTH, x + TRACK / 2, height)))

    # MAC PORTS IN THE SEAM
    for net in ("INP", "VCM", "INN"):
        _, x1, y1, x2, y2 = macro.pin(net)
        y, x = snap((y1 + y2) / 2), seam_x[net]
        wires.horizontal("met4", y, x1, x + TRACK / 2, TRACK)
        cut3(drawing, x, y)
        wires.vertical("met3", x, 0.0, y + route.TRACK_END, TRACK)
        ports.append((net, ("met3", x - TRACK / 2, 0.0, x + TRACK / 2, PIN_DEPTH)))

    # B AND TRIM OVER THE TAPREG
    # Each output rises on its column to a met3 wire of its own that runs left to its seam column. The wire
    # of a column nearer the MAC lies higher, so no wire crosses another column in the seam.
    outputs = {source: b_input for b_input, source in tile.B_SOURCES.items()} | {net: net for net in tile.TRIM_NETS}
    above = snap(max(macro.centre(net)[1] for net in tile.B_SOURCES) + TRACK_PITCH)
    over_tapreg = snap(taps.bbox[3] + OUTPUT_CLEARANCE)
    first = max(above, over_tapreg)
    for tapreg_net, tile_net in outputs.items():
        order = len(seam_nets) - 1 - seam_nets.index(tile_net)
        y = snap(first + order * TRACK_PITCH)
        x_out = column_to(wires, taps, tapreg_net, y)
        x_seam = seam_x[tile_net]
        cut3(drawing, x_out, y)
        wires.horizontal("met3", y, x_seam - TRACK / 2, x_out + route.TRACK_END, TRACK)
        if tile_net in tile.B_SOURCES:
            _, x1, y1, x2, y2 = macro.pin(tile_net)
            pin_y = snap((y1 + y2) / 2)
            wires.vertical("met3", x_seam, pin_y - route.TRACK_END, y, TRACK)
            cut3(drawing, x_seam, pin_y)
            wires.horizontal("met4", pin_y, x1, x_seam + route.TRACK_END, TRACK)

    # TRIM OVER THE MAC ON METAL 5
    # TRIM2's pin is the highest, so its left column lies furthest out and no left-channel wire crosses another.
    trims = sorted(tile.TRIM_NETS, key=lambda net: macro.centre(net)[1])
    for index, net in enumerate(trims):
        y5 = snap(TRIM_MET5_TOP - (len(trims) - 1 - index) * MET5_PITCH)
        x_seam = seam_x[net]
        order = len(seam_nets) - 1 - seam_nets.index(net)
        wires.vertical("met3", x_seam, y5 - route.TRACK_END, snap(first + order * TRACK_PITCH), TRACK)
        cut3(drawing, x_seam, y5)
        via4(drawing, x_seam, y5)
        x_left = snap(LEFT_CHANNEL - 1.6 - index * LEFT_PITCH)
        via4(drawing, x_left, y5)
        wires.horizontal("met5", y5, x_left, x_seam, MET5)
        _, x1, y1, x2, y2 = macro.pin(net)
        pin_y = snap((y1 + y2) / 2)
        wires.vertical("met4", x_left, y5, pin_y + TRACK / 2, TRACK)
        wires.horizontal("met4", pin_y, x_left - TRACK / 2, x2, TRACK)

    # RST AT THE LEFT EDGE
    _, x1, y1, x2, y2 = macro.pin("RST")
    wires.horizontal("met4", (y1 + y2) / 2, 0.0, x2, y2 - y1)
    ports.append(("RST", ("met4", 0.0, y1, PIN_DEPTH, y2)))
    for net in ("OUTP", "OUTN"):
        ports.append((net, macro.pin(net)))

    # SUPPLIES
    # VDDA and VSS are the MAC's spines, run down to the bottom edge. The digital VSS leaves the VSS pin on
    # its own met2 bus, and VDDD has a met3 bus, both under the tracks, to the straps of tapreg and regfile.
    spines = {}
    for net, macro_net in (("VDDA", "VDD"), ("VSS", "VSS")):
        x, _ = macro.centre(macro_net)
        spines[net] = x
        wires.vertical("met3", x, 0.0, 2.0, SPINE)
        ports.append((net, ("met3", x - SPINE / 2, 0.0, x + SPINE / 2, PIN_DEPTH)))
    # tapreg's straps are its pins. regfile has straps at both sides, pins on those at its right in the tile,
    # and is fed on its left, where its straps lie as far from its edge as the pinned ones do from the right.
    straps = {net: [snap(taps.centre(net)[0]), snap(memory.bbox[0] + memory.bbox[2] - memory.centre(net)[0])]
              for net in ("VSS", "VDD")}
    vss_y = (VSS_BUS[0] + VSS_BUS[1]) / 2
    vdd_y = (VDDD_BUS[0] + VDDD_BUS[1]) / 2
    drawing.rect("met2", spines["VSS"] - SPINE / 2, VSS_BUS[0], max(straps["VSS"]) + SUPPLY_STRAP / 2, VSS_BUS[1])
    for dx in (-0.4, 0.4):
        drawing.centred("via2", spines["VSS"] + dx, vss_y, 0.2, 0.2)
    for x in straps["VSS"]:
        drawing.rect("met2", x - SUPPLY_STRAP / 2, VSS_BUS[0], x + SUPPLY_STRAP / 2, row_bottom + 0.5)
    vddd_x = seam_x[seam_nets[-1]]
    drawing.rect("met3", vddd_x - 0.5, VDDD_BUS[0], max(straps["VDD"]) + SUPPLY_STRAP / 2, VDDD_BUS[1])
    drawing.rect("met3", vddd_x - 0.5, 0.0, vddd_x + 0.5, VDDD_BUS[1])
    ports.append(("VDDD", ("met3", vddd_x - 0.5, 0.0, vddd_x + 0.5, PIN_DEPTH)))
    for x in straps["VDD"]:
        drawing.rect("met2", x - SUPPLY_STRAP / 2, VDDD_BUS[0], x + SUPPLY_STRAP / 2, row_bottom + 0.5)
        for dy in (-0.2, 0.2):
            drawing.centred("via2", x, vdd_y + dy, 0.2, 0.2)

    # LABELS
    labels(drawing, ports)
    for net in tile.LABELLED:
        _, x1, y1, x2, y2 = macro.pin(net)
        drawing.cell.shapes(drawing.layer("met4", LABEL)).insert(db.Text(net, db.Trans(db.Point(to_dbu((x1 + x2) / 2), to_dbu((y1 + y2) / 2)))))
    drawing.blocks = {"mac": macro, "tapreg": taps, "regfile": memory}
    return drawing


CELLS = {"tile": tile_layout}
