from dataclasses import dataclass, field

import klayout.db as db

from .layers import DRAWING, LABEL, PIN

DBU = 0.001
GRID = 0.005

# RULES (um)
LICON = 0.17
MCON = 0.17
VIA = 0.15
VIA2 = 0.2
VIA3 = 0.2
POLY_LICON_ENCLOSURE = 0.05
POLY_LICON_ENCLOSURE_END = 0.08
DIFF_LICON_ENCLOSURE = 0.06
TAP_LICON_ENCLOSURE = 0.12
LI_LICON_ENCLOSURE_END = 0.08
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_ENCLOSURE_END = 0.06
MET_VIA_ENCLOSURE = 0.055
MET_VIA_ENCLOSURE_END = 0.085
NPC_LICON_ENCLOSURE = 0.1
GATE_LICON_SPACE = 0.055
POLY_ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
LVTN_GATE_ENCLOSURE = 0.18
NWELL_ENCLOSURE = 0.18
LICON_PITCH = 0.5
MCON_PITCH = 0.5

SD_LENGTH = LICON + 2 * DIFF_LICON_ENCLOSURE  # source or drain region with one contact
TAP_WIDTH = LICON + 2 * TAP_LICON_ENCLOSURE
MET1_LINE = VIA + 2 * MET_VIA_ENCLOSURE
MET2_LINE = VIA + 2 * MET_VIA_ENCLOSURE

# landing pads of a via stack, square, each big enough for its metal's minimum area
PAD = {"li": LICON + 2 * LI_LICON_ENCLOSURE_END, "met1": VIA + 2 * MET_VIA_ENCLOSURE_END,
       "met2": VIA2 + 2 * 0.085, "met3": 0.5, "met4": 0.5}

# MIM (cap_mim_m3_1): bottom plate on metal 3, top plate reached by via3 from metal 4
CAPM_MET3_ENCLOSURE = 0.14
CAPM_VIA3_ENCLOSURE = 0.2
CAPM_VIA3_PITCH = 1.0
CAPM_MET4_ENCLOSURE = 0.1  # inside the capm edge, so metal 4 never overhangs the plate


def to_dbu(value):
    return int(round(value / DBU))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, key, table=DRAWING):
        if (key, id(table)) not in self._layers:
            number, datatype = table[key]
            self._layers[(key, id(table))] = self.layout.layer(number, datatype)
        return self._layers[(key, id(table))]

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        box = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def centred(self, layer, x, y, width, height):
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        box = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
        self.cell.shapes(self.layer(layer, PIN)).insert(box)
        text = db.Text(name, db.Trans(box.center()))
        self.cell.shapes(self.layer(layer, LABEL)).insert(text)

    def placed(self, dx, dy):
        return Placed(self, dx, dy)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer))).merged()

    def write(self, path):
        self.layout.write(str(path))


class Placed:
    """A Drawing seen from an offset, so that a block can be drawn in its own coordinates.

    A mirror about the local x = 0 or y = 0 axis is applied before the shift.
    """

    def __init__(self, drawing, dx, dy, mirror_x=False, mirror_y=False):
        self.drawing, self.dx, self.dy = drawing, dx, dy
        self.sign_x = -1 if mirror_x else 1
        self.sign_y = -1 if mirror_y else 1

    def x(self, local):
        return snap(self.dx + self.sign_x * local)

    def y(self, local):
        return snap(self.dy + self.sign_y * local)

    def rect(self, layer, x1, y1, x2, y2):
        return self.drawing.rect(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def centred(self, layer, x, y, width, height):
        return self.drawing.centred(layer, self.x(x), self.y(y), width, height)

    def pin(self, layer, name, x1, y1, x2, y2):
        return self.drawing.pin(layer, name, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def box(self, x1, y1, x2, y2):
        """A box of this view in the coordinates of the drawing underneath."""
        left, right = sorted((self.x(x1), self.x(x2)))
        bottom, top = sorted((self.y(y1), self.y(y2)))
        return (left, bottom, right, top)

    def placed(self, dx, dy):
        return Placed(self, dx, dy)


@dataclass
class Block:
    """What a block generator leaves for the level above: its outline and, per net, boxes of metal to connect to.

    Boxes are (layer, x1, y1, x2, y2) in um, in the block's own coordinates until moved.
    """

    name: str
    bbox: tuple
    pins: dict = field(default_factory=dict)

    def add(self, net, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.pins.setdefault(net, []).append((layer, left, bottom, right, top))

    def moved(self, dx, dy, mirror_x=False):
        """The block as seen through Placed(drawing, dx, dy, mirror_x)."""
        view = Placed(None, dx, dy, mirror_x=mirror_x)
        pins = {net: [(layer, *view.box(*box)) for layer, *box in boxes] for net, boxes in self.pins.items()}
        return Block(self.name, view.box(*self.bbox), pins)

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def standalone(block_function, name):
    """A cell that holds one block at the origin, with a pin label on the first box of each net."""
    drawing = Drawing(name)
    block = block_function(drawing)
    for net, boxes in block.pins.items():
        layer, x1, y1, x2, y2 = boxes[0]
        drawing.pin(layer, net, x1, y1, x2, y2)
    return drawing


# CONTACTS
def licon_on_diff(drawing, x, y):
    """A diffusion contact with its local-interconnect landing, long in y."""
    drawing.centred("licon", x, y, LICON, LICON)
    drawing.centred("li", x, y, LICON, LICON + 2 * LI_LICON_ENCLOSURE_END)


def poly_contact(drawing, x, y, metal1=True):
    """A poly contact: pad, licon, npc, li and, unless metal1 is False (gates joined on li), an mcon up to
    metal 1."""
    drawing.centred("poly", x, y, LICON + 2 * POLY_LICON_ENCLOSURE, LICON + 2 * POLY_LICON_ENCLOSURE_END)
    drawing.centred("licon", x, y, LICON, LICON)
    drawing.centred("npc", x, y, LICON + 2 * NPC_LICON_ENCLOSURE, LICON + 2 * NPC_LICON_ENCLOSURE)
    drawing.centred("li", x, y, LICON, LICON + 2 * LI_LICON_ENCLOSURE_END)
    if metal1:
        via_stack(drawing, x, y, "li", "met1")


def contact_column(drawing, x, y1, y2, margin, pitch, mcon=False):
    """Diffusion contacts along x from y1 + margin to y2 - margin, no closer than pitch, joined on li and,
    with mcon, each taken up to metal 1. Returns the contact centres."""
    centres = pitch_positions(y1 + margin, y2 - margin, pitch, LICON)
    if not centres:
        raise ValueError(f"no room for a diffusion contact between y = {y1} and {y2} um")
    for y in centres:
        drawing.centred("licon", x, y, LICON, LICON)
        if mcon:
            drawing.centred("mcon", x, y, MCON, MCON)
    reach = LICON / 2 + LI_LICON_ENCLOSURE_END
    drawing.rect("li", x - LICON / 2, centres[0] - reach, x + LICON / 2, centres[-1] + reach)
    return centres


# cut between a metal and the next one up, and its size
METALS = ("li", "met1", "met2", "met3", "met4")
CUTS = {"li": ("mcon", MCON), "met1": ("via", VIA), "met2": ("via2", VIA2), "met3": ("via3", VIA3)}


def via_stack(drawing, x, y, bottom, top, pads=False):
    """Cuts from metal bottom up to metal top at one point.

    Without pads the metals must already cover the point with their enclosures. With pads every metal from
    bottom to top gets a square landing pad of its minimum area.
    """
    lower, upper = METALS.index(bottom), METALS.index(top)
    if lower >= upper:
        raise ValueError(f"a via stack runs upwards, not from {bottom} to {top}")
    for metal in METALS[lower:upper]:
        cut, size = CUTS[metal]
        drawing.centred(cut, x, y, size, size)
    if pads:
        for metal in METALS[lower:upper + 1]:
            drawing.centred(metal, x, y, PAD[metal], PAD[metal])


def pitch_positions(start, stop, pitch, size):
    """Centres of contacts of one size along [start, stop], evenly spread at no less than pitch."""
    span = stop - start - size
    if span < 0:
        return []
    count = int(span // pitch) + 1
    if count == 1:
        return [snap((start + stop) / 2)]
    step = span / (count - 1)
    return [snap(start + size / 2 + index * step) for index in range(count)]


# TAPS AND RINGS
def tap_ring(drawing, kind, x1, y1, x2, y2, metal_sides=(), shared=()):
    """A closed tap ring whose inner edge is the box given.

    kind is "p" (p+ tap on the substrate) or "n" (n+ tap, which needs an n-well drawn by the caller).
    The ring carries li all round; sides named in metal_sides ("bottom", "top") also get metal 1. Sides
    named in shared ("left", "right") are shared with a neighbouring ring, which places the contacts there,
    so that none is drawn twice. Returns the outer box.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    w = TAP_WIDTH
    outer = (x1 - w, y1 - w, x2 + w, y2 + w)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], y1),
        "top": (outer[0], y2, outer[2], outer[3]),
        "left": (outer[0], y1, x1, y2),
        "right": (x2, y1, outer[2], y2),
    }
    for side in sides.values():
        drawing.rect("tap", *side)
        drawing.rect("li", *side)
    drawing.rect(implant, outer[0] - IMPLANT_ENCLOSURE, outer[1] - IMPLANT_ENCLOSURE, outer[2] + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    drawing.rect(implant, outer[0] - IMPLANT_ENCLOSURE, y2 - IMPLANT_ENCLOSURE, outer[2] + IMPLANT_ENCLOSURE, outer[3] + IMPLANT_ENCLOSURE)
    drawing.rect(implant, outer[0] - IMPLANT_ENCLOSURE, y1, x1 + IMPLANT_ENCLOSURE, y2)
    drawing.rect(implant, x2 - IMPLANT_ENCLOSURE, y1, outer[2] + IMPLANT_ENCLOSURE, y2)

    left = x1 if "left" in shared else outer[0]
    right = x2 if "right" in shared else outer[2]
    for name, (sx1, sy1, sx2, sy2) in sides.items():
        if name in ("bottom", "top"):
            yc = snap((sy1 + sy2) / 2)
            for x in pitch_positions(left + 0.1, right - 0.1, LICON_PITCH, LICON):
                drawing.centred("licon", x, yc, LICON, LICON)
            if name in metal_sides:
                drawing.rect("met1", sx1, sy1, sx2, sy2)
                for x in pitch_positions(left + 0.1, right - 0.1, MCON_PITCH, MCON):
                    via_stack(drawing, x, yc, "li", "met1")
        elif name not in shared:
            xc = snap((sx1 + sx2) / 2)
            for y in pitch_positions(sy1 + 0.15, sy2 - 0.15, LICON_PITCH, LICON):
                drawing.centred("licon", xc, y, LICON, LICON)
    return outer


# TRANSISTORS
def mos_strip(drawing, kind, width, x0, y0, regions):
    """A horizontal diffusion strip of gates and source/drain regions.

    regions runs left to right as ("sd", length) or ("gate", length); the strip is width tall from y0.
    Returns the x spans of every region in order. Implant and threshold layers are left to the caller,
    so that neighbouring strips can share them.
    """
    spans = []
    x = x0
    for _, length in regions:
        spans.append((snap(x), snap(x + length)))
        x += length
    drawing.rect("diff", x0, y0, x, y0 + width)
    return spans


# CAPACITORS
def mim_cap(drawing, x1, y1, w, l):
    """A cap_mim_m3_1 plate of w x l um from (x1, y1): capm over a metal-3 bottom plate, and metal 4 over the
    via3 array of the top plate. Returns the bottom plate's metal-3 box and the top plate's metal-4 box.
    """
    drawing.rect("capm", x1, y1, x1 + w, y1 + l)
    bottom = (snap(x1 - CAPM_MET3_ENCLOSURE), snap(y1 - CAPM_MET3_ENCLOSURE),
              snap(x1 + w + CAPM_MET3_ENCLOSURE), snap(y1 + l + CAPM_MET3_ENCLOSURE))
    drawing.rect("met3", *bottom)
    top = (snap(x1 + CAPM_MET4_ENCLOSURE), snap(y1 + CAPM_MET4_ENCLOSURE),
           snap(x1 + w - CAPM_MET4_ENCLOSURE), snap(y1 + l - CAPM_MET4_ENCLOSURE))
    drawing.rect("met4", *top)
    margin = CAPM_VIA3_ENCLOSURE
    for x in pitch_positions(x1 + margin, x1 + w - margin, CAPM_VIA3_PITCH, VIA3):
        for y in pitch_positions(y1 + margin, y1 + l - margin, CAPM_VIA3_PITCH, VIA3):
            drawing.centred("via3", x, y, VIA3, VIA3)
    return bottom, top
