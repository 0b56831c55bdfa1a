import klayout.db as db

from deft_ring.layout import Canvas

PITCH = 80.0
CELL = "dr_edge_case"
WIDTH = 2.0             # um across every box placed near an edge
OFF_BANDS = (61.0, 65.0)  # y between the iovss and iovdd bands, where no rail lies on any metal


def near_edge(layer, side, inset, y=OFF_BANDS, pitch=PITCH):
    """A box of a layer whose nearest edge lies inset um inside the slice's left or right edge."""
    if side == "left":
        return (layer, inset, y[0], inset + WIDTH, y[1])
    return (layer, pitch - inset - WIDTH, y[0], pitch - inset, y[1])


def slice_cell(kit, path, shapes=(), pitch=PITCH, boundary=(0.0, 0.0), foreign=(), cell=CELL):
    """A bare slice: its prBoundary from the given corner, and (layer, x0, y0, x1, y1) boxes.

    boundary None leaves the prBoundary out; foreign boxes go on a raw (layer, datatype) of the GDS.
    """
    canvas = Canvas(kit, cell)
    if boundary is not None:
        x, y = boundary
        canvas.box("prBoundary.boundary", x, y, x + pitch, y + kit.slice_height)
    for layer, *box in shapes:
        canvas.box(layer, *box)
    for (number, datatype), *box in foreign:
        index = canvas.layout.layer(number, datatype)
        canvas.top.shapes(index).insert(db.DBox(*box))
    canvas.write(path)
    return path
