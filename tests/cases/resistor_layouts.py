"""Small resistor layouts for the hand-sum tests, drawn on the kit's layers."""

import klayout.db as db


def draw(kit, path, body=(0, 0, 2, 16), leads=True, label_pad=True, lead_shape="box"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("res_case")

    def layer(name):
        return layout.layer(*kit.layer(name))

    cell.shapes(layer("PolyRes.drawing")).insert(db.DBox(*body))
    if leads:
        # pad lead: 2 um wide, label 6 um below the via row's centre
        cell.shapes(layer("Metal2.drawing")).insert(db.DBox(0, -8, 2, -0.1))
        cell.shapes(layer("Via1.drawing")).insert(db.DBox(0.2, -0.6, 0.4, -0.4))
        if lead_shape == "ell":
            cell.shapes(layer("Metal2.drawing")).insert(db.DBox(0, -8, 6, -7))
        # rxin lead: 1 um wide, label 3 um above the via row's centre
        cell.shapes(layer("Metal2.drawing")).insert(db.DBox(0.5, 16.1, 1.5, 20))
        cell.shapes(layer("Via1.drawing")).insert(db.DBox(0.9, 16.4, 1.1, 16.6))
        if label_pad:
            cell.shapes(layer("Metal2.text")).insert(db.DText("pad", db.DTrans(db.DVector(1, -6.5))))
        cell.shapes(layer("Metal2.text")).insert(db.DText("rxin", db.DTrans(db.DVector(1, 19.5))))
    layout.write(str(path))
    return path
