import klayout.db as db

from meridian_mac.layout.layers import DRAWING, LABEL


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*DRAWING[name]))).merged()


def labels(layout, cell, metal):
    """Each label on the metal's label layer of the top cell, with its position."""
    return {shape.text.string: shape.text.trans.disp
            for shape in cell.shapes(layout.layer(*LABEL[metal])).each() if shape.is_text()}


def written(tmp_path_factory, drawing):
    """A generator's Drawing written to a scratch GDS and read back, as sign-off would see it."""
    path = tmp_path_factory.mktemp("gds") / f"{drawing.cell.name}.gds"
    drawing.write(path)
    return read(path)
