import klayout.db as db

from deft_ring.layout import Canvas

from conftest import CASES

CDL = CASES / "io_neighbours.cdl"
LEF = CASES / "io_neighbours.lef"
# name -> width in um as io_neighbours.lef gives it; the last cell stands in no row of the tests
CELLS = {"sg13g2_Filler200": 1.0, "sg13g2_IOPadVss": 80.0, "sg13g2_Corner": 180.0, "sg13g2_Filler10000": 50.0}
RAIL_BANDS = {"iovdd": (66.0, 91.5), "iovss": (7.0, 32.5), "vdd": (160.0, 178.0), "vss": (140.0, 158.0)}


def made_up_kit(kit, path, leave_out=()):
    """A stand-in of the kit's GDS: each cell a prBoundary and a Metal3 band for each rail, under a gallery cell.

    The supply pad holds a subcell, so that a copied cell tree shows; the corner's bands end at its right edge.
    """
    canvas = Canvas(kit, "sg12g2_Gallery")
    diode = canvas.layout.create_cell("sg13g2_DCNDiode")
    diode.shapes(canvas.layer("Metal1")).insert(db.DBox(10.0, 40.0, 12.0, 42.0))
    for index, (name, width) in enumerate(CELLS.items()):
        if name in leave_out:
            continue
        cell = canvas.layout.create_cell(name)
        cell.shapes(canvas.layer("prBoundary.boundary")).insert(db.DBox(0.0, 0.0, width, kit.slice_height))
        left = width - 2.0 if name == "sg13g2_Corner" else 0.0
        for low, high in RAIL_BANDS.values():
            cell.shapes(canvas.layer("Metal3")).insert(db.DBox(left, low, width, high))
        if name == "sg13g2_IOPadVss":
            cell.insert(db.DCellInstArray(diode.cell_index(), db.DTrans()))
        canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0.0, 200.0 * index))))
    canvas.write(path)
    return path
