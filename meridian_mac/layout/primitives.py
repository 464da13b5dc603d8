import klayout.db as db

from .layers import DRAWING, LABEL, PIN

DBU = 0.001
GRID = 0.005

# RULES (um)
LICON = 0.17
MCON = 0.17
VIA = 0.15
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

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer))).merged()

    def write(self, path):
        self.layout.write(str(path))


# CONTACTS
def licon_on_diff(drawing, x, y):
    """A diffusion contact with its local-interconnect landing, long in y."""
    drawing.centred("licon", x, y, LICON, LICON)
    drawing.centred("li", x, y, LICON, LICON + 2 * LI_LICON_ENCLOSURE_END)


def poly_contact(drawing, x, y):
    """A poly contact: pad, licon, npc, li and an mcon up to metal 1."""
    drawing.centred("poly", x, y, LICON + 2 * POLY_LICON_ENCLOSURE, LICON + 2 * POLY_LICON_ENCLOSURE_END)
    drawing.centred("licon", x, y, LICON, LICON)
    drawing.centred("npc", x, y, LICON + 2 * NPC_LICON_ENCLOSURE, LICON + 2 * NPC_LICON_ENCLOSURE)
    drawing.centred("li", x, y, LICON, LICON + 2 * LI_LICON_ENCLOSURE_END)
    via_stack(drawing, x, y, "li", "met1")


# cut between a metal and the next one up, and its size
METALS = ("li", "met1", "met2")
CUTS = {"li": ("mcon", MCON), "met1": ("via", VIA)}


def via_stack(drawing, x, y, bottom, top):
    """Cuts from metal bottom up to metal top at one point. The metals must already cover it with their enclosures."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    if lower >= upper:
        raise ValueError(f"a via stack runs upwards, not from {bottom} to {top}")
    for metal in METALS[lower:upper]:
        cut, size = CUTS[metal]
        drawing.centred(cut, x, y, size, size)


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
def tap_ring(drawing, kind, x1, y1, x2, y2, metal_sides=()):
    """A closed tap ring whose inner edge is the box given.

    kind is "p" (p+ tap on the substrate) or "n" (n+ tap, which needs an n-well drawn by the caller).
    The ring carries li all round; sides named in metal_sides ("bottom", "top") also get metal 1.
    Returns the outer box.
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

    for name, (sx1, sy1, sx2, sy2) in sides.items():
        if name in ("bottom", "top"):
            yc = snap((sy1 + sy2) / 2)
            for x in pitch_positions(sx1 + 0.1, sx2 - 0.1, LICON_PITCH, LICON):
                drawing.centred("licon", x, yc, LICON, LICON)
            if name in metal_sides:
                drawing.rect("met1", sx1, sy1, sx2, sy2)
                for x in pitch_positions(sx1 + 0.1, sx2 - 0.1, MCON_PITCH, MCON):
                    via_stack(drawing, x, yc, "li", "met1")
        else:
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
