import argparse
import struct
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db
import klayout.lay as lay

from meridian_mac import design
from meridian_mac.layout import regfile
from meridian_mac.layout.layers import DRAWING

GENERATOR = "scripts/plot_floorplan.py"
HEIGHT = 1200  # px

# name, fill and frame colour, dither pattern, drawn in this order
STYLES = (
    ("diff", 0xa8dca8, 0),
    ("poly", 0xd62728, 5),
    ("li", 0xa040c0, 7),
    ("met1", 0x1f4fff, 11),
    ("met2", 0xd09000, 35),
    ("met3", 0x00a0a0, 40),
    ("met4", 0x6f6f00, 45),
)
FRAMES = (1000, 0)
OUTLINE = (1001, 0)
TEXTS = (1002, 0)
BACKING = (1003, 0)
REGION_COLOUR = 0x000000
OUTLINE_COLOUR = 0xe00000
FONT_SIZE = 2  # of klayout's bitmap fonts, 0 the smallest
FONT = (11, 20)  # advance and height of that font in px, descenders included
PADDING = 3  # px
MARGIN = 2 * (FONT[1] + 2 * PADDING) + 4 * PADDING  # px above and below the cell, for two lines of labels

REQUIRED = ("H", "EDGE", "WRITE_STRIP_WIDTH", "READ_STRIP_WIDTH", "SLICE_ROWS", "FIRST_WORD", "ROWS",
            "left_array", "array_width", "driver_width", "right_strip", "total_width")


def fail(message):
    sys.exit(f"plot_floorplan: {message}")


def regions():
    """(label, box in um) of each floorplan region, from the generator's own figures."""
    missing = [name for name in REQUIRED if not hasattr(regfile, name)]
    if not hasattr(design, "RF_WORDS"):
        missing.append("design.RF_WORDS")
    if missing:
        fail(f"meridian_mac.layout.regfile no longer defines {', '.join(missing)}; the regions cannot be drawn")

    row = regfile.H
    words = design.RF_WORDS
    first = regfile.FIRST_WORD
    top = regfile.ROWS * row
    strip_end = regfile.EDGE + regfile.WRITE_STRIP_WIDTH
    array_left = regfile.left_array()
    array_right = array_left + regfile.array_width()
    read_left = regfile.right_strip()
    drivers = regfile.driver_width()

    # the replica row has a read driver but no write driver
    return (
        ("write strip", db.DBox(regfile.EDGE, 0, strip_end, top)),
        ("write row drivers", db.DBox(strip_end, first * row, strip_end + drivers, (first + words) * row)),
        (f"array, words 0-{words - 1}", db.DBox(array_left, first * row, array_right, (first + words) * row)),
        ("replica row", db.DBox(array_left, (first + words) * row, array_right, (first + words + 1) * row)),
        ("column slices", db.DBox(array_left, 0, array_right, regfile.SLICE_ROWS * row)),
        ("read row drivers", db.DBox(read_left - drivers, first * row, read_left, (first + words + 1) * row)),
        ("read strip", db.DBox(read_left, 0, read_left + regfile.READ_STRIP_WIDTH, top)),
    )


def read_top(path):
    if not path.is_file():
        fail(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        fail(f"{path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), not one")
    taken = [f"{layer}/{datatype}" for layer, datatype in (FRAMES, OUTLINE, TEXTS, BACKING)
             if layout.find_layer(layer, datatype) is not None]
    if taken:
        fail(f"{path} already draws on {', '.join(taken)}, the layers kept for the overlay")
    return layout, tops[0]


class Overlay:
    """Region outlines and their labels, added to the top cell on layers of their own."""

    def __init__(self, layout, top, scale):
        self.frames = top.shapes(layout.layer(*FRAMES))
        self.outline = top.shapes(layout.layer(*OUTLINE))
        self.texts = top.shapes(layout.layer(*TEXTS))
        self.backing = top.shapes(layout.layer(*BACKING))
        self.scale = scale  # px per um

    def width(self, text):
        return (len(text) * FONT[0] + 2 * PADDING) / self.scale

    def label(self, text, x, y, halign=db.HAlign.HAlignCenter):
        """A label hanging from (x, y), on a white ground so it reads over the layout."""
        shape = db.DText(text, db.DTrans(db.DVector(x, y)))
        shape.halign, shape.valign = halign, db.VAlign.VAlignTop
        self.texts.insert(shape)
        width = self.width(text)
        left = {db.HAlign.HAlignLeft: x, db.HAlign.HAlignRight: x - width}.get(halign, x - width / 2)
        pad = PADDING / self.scale
        self.backing.insert(db.DBox(left - pad, y - (FONT[1] + PADDING) / self.scale, left + width - pad, y + pad))

    def line(self):
        return (FONT[1] + 2 * PADDING) / self.scale


def add_overlay(layout, top, outline, scale):
    overlay = Overlay(layout, top, scale)
    gap = 2 * PADDING / scale
    below = outline.bottom - gap
    for name, box in regions():
        overlay.frames.insert(box)
        if overlay.width(name) < box.width() - gap:
            overlay.label(name, box.center().x, box.top - gap)
            continue

        # too narrow to hold its label, so the label goes under the cell on a leader
        x = box.center().x
        overlay.frames.insert(db.DPath([db.DPoint(x, box.bottom), db.DPoint(x, below)], 0))
        halign = db.HAlign.HAlignRight if x < outline.center().x else db.HAlign.HAlignLeft
        overlay.label(name, x, below, halign)

    overlay.outline.insert(outline)
    overlay.label(f"bounding box {outline.width():.2f} x {outline.height():.2f} um", outline.center().x,
                  outline.top + gap + overlay.line())
    overlay.label(f"floorplan width {regfile.total_width():.2f} um, {regfile.ROWS} rows of {regfile.H} um",
                  outline.center().x, below - overlay.line())


def node(source, name, colour, dither, width):
    properties = lay.LayerPropertiesNode()
    properties.source = source
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.width = width
    return properties


def render(layout, top, plotted, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-font-size", str(FONT_SIZE))
    # the view takes the layout over and frees it when the view goes
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.max_hier()

    view.clear_layers()
    for name, colour, dither in STYLES:
        layer, datatype = DRAWING[name]
        view.insert_layer(view.end_layers(), node(f"{layer}/{datatype}@1", name, colour, dither, 1))
    overlays = (
        ("label ground", BACKING, 0xffffff, 0, 0),
        ("regions", FRAMES, REGION_COLOUR, 1, 2),
        ("bounding box", OUTLINE, OUTLINE_COLOUR, 1, 2),
        ("labels", TEXTS, REGION_COLOUR, 1, 1),
    )
    for name, (layer, datatype), colour, dither, line in overlays:
        view.insert_layer(view.end_layers(), node(f"{layer}/{datatype}@1", name, colour, dither, line))

    view.zoom_box(plotted)
    return view.get_pixels_with_options(width, HEIGHT, 0, 1, 0.0, plotted).to_png_data()


def with_text(png, entries):
    """The PNG with tEXt chunks placed right after its header chunk."""
    header_end = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
    chunks = b""
    for key, value in entries.items():
        body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1", errors="replace")
        chunks += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return png[:header_end] + chunks + png[header_end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the register file's GDS with its floorplan regions.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)

    layout, top = read_top(arguments.gds)
    outline = top.dbbox()
    if outline.empty():
        fail(f"top cell {top.name} of {arguments.gds} is empty")

    plotted = db.DBox(outline)
    for _, box in regions():
        plotted += box
    plotted = plotted.enlarged(0.02 * plotted.width(), MARGIN * plotted.height() / (HEIGHT - 2 * MARGIN))
    width = round(HEIGHT * plotted.width() / plotted.height())

    name = top.name
    add_overlay(layout, top, outline, HEIGHT / plotted.height())
    png = render(layout, top, plotted, width)
    png = with_text(png, {
        "Title": f"{name} floorplan",
        "Software": GENERATOR,
        "Description": f"Generated by {GENERATOR} from {arguments.gds}; do not edit.",
    })
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    arguments.png.write_bytes(png)
    print(f"{arguments.png}: {width} x {HEIGHT} px, {len(png)} bytes, {name} "
          f"{outline.width():.2f} x {outline.height():.2f} um")


if __name__ == "__main__":
    main()
