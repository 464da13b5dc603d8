"""The enclosure of diffusion and tap by their implant: nsd.5a and psd.5a of the sky130 rules, 0.125 um, but
at a butting edge, where the diffusion goes on under the other implant.

The kit's KLayout deck that sign-off runs checks the width and space of nsdm and psdm, but not this
enclosure, and cells that broke it passed Magic's full rules in sign-off too. The layout build therefore
checks each cell that it writes, on the GDS as written."""

import klayout.db as db

from .layers import DRAWING
from .primitives import IMPLANT_ENCLOSURE

RULES = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))


def read(path):
    """(layout, top cell) of a GDS file. Raises ValueError for a file that can't be read or that has not
    exactly one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: can't be read as a layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: has {len(tops)} top cells, not one")
    return layout, tops[0]


def unenclosed(path):
    """{rule: [(x, y), ...]} of the places in the GDS at path where diffusion or tap is enclosed by its
    implant by less than IMPLANT_ENCLOSURE. A place is the centre of one piece of the band of that width
    outside the diffusion's edges that the implant doesn't cover and that isn't a butting edge. Edges are
    measured square to themselves; corners are not checked. A rule with no place is left out."""
    layout, cell = read(path)
    step = round(IMPLANT_ENCLOSURE / layout.dbu)

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*DRAWING[name]))).merged()

    difftap = (region("diff") + region("tap")).merged()
    found = {}
    for rule, implant, other in RULES:
        own, butting = region(implant), difftap & region(other)
        band = (difftap & own).merged().edges().extended_out(step)
        places = [(round(piece.bbox().center().x * layout.dbu, 3), round(piece.bbox().center().y * layout.dbu, 3))
                  for piece in (band - own - butting).merged().each()]
        if places:
            found[rule] = sorted(places)
    return found


def describe(cell, found):
    """One line for each rule of found, with its first three places in um."""
    implants = {rule: implant for rule, implant, _ in RULES}
    lines = []
    for rule, places in sorted(found.items()):
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        lines.append(f"{cell}/{rule}: {len(places)} places where diffusion or tap is enclosed by {implants[rule]} "
                     f"by less than {IMPLANT_ENCLOSURE} um, at {shown}{more}")
    return lines
