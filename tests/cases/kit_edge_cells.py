import dataclasses

import klayout.db as db

from deft_ring.kit import PITCH_MACRO

HEIGHT = 100.0
PITCH = 10.0
FILLER = 20.0
# rails on Metal3 across every cell, and one Metal1 band under the iovdd rail
RAILS = {"iovdd": (10.0, 20.0), "iovss": (30.0, 40.0), "vdd": (50.0, 60.0), "vss": (70.0, 80.0)}
BAND = (12.0, 18.0)


@dataclasses.dataclass
class Cell:
    name: str
    width: float
    shapes: list            # (layer, x0, y0, x1, y1), layer as in kit.layer()
    boundary: bool = True


def pad(name=PITCH_MACRO, rail="iovdd", shapes=()):
    """A pad of PITCH width carrying the band across both edges, tied to a rail in its middle, or untied."""
    drawn = [(layer, 0.0, BAND[0], PITCH, BAND[1]) for layer in ("Metal1", "Activ")]
    drawn += [("Metal3", 0.0, low, PITCH, high) for low, high in RAILS.values()]
    if rail is not None:
        band_y = sum(BAND) / 2
        rail_y = sum(RAILS[rail]) / 2
        drawn += [("Via1", 4.5, band_y - 0.5, 5.5, band_y + 0.5),
                  ("Metal2", 4.0, min(band_y, rail_y) - 1.0, 6.0, max(band_y, rail_y) + 1.0),
                  ("Via2", 4.5, rail_y - 0.5, 5.5, rail_y + 0.5)]
    return Cell(name, PITCH, drawn + list(shapes))


def filler(name, shapes=(), width=FILLER, boundary=True):
    return Cell(name, width, list(shapes), boundary)


def lef_text(cells):
    lines = ["VERSION 5.7 ;", ""]
    for cell in cells:
        lines += [f"MACRO {cell.name}", "    CLASS PAD ;", f"    SIZE {cell.width:.3f} BY {HEIGHT:.3f} ;"]
        for rail, (low, high) in RAILS.items():
            lines += [f"  PIN {rail}", "    PORT", "      LAYER Metal3 ;",
                      f"        RECT 0.000 {low:.3f} {cell.width:.3f} {high:.3f} ;", "    END", f"  END {rail}"]
        lines += [f"END {cell.name}", ""]
    return "\n".join(lines + ["END LIBRARY", ""])


def write_gds(kit, path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in cells:
        top = layout.create_cell(cell.name)
        drawn = list(cell.shapes)
        if cell.boundary:
            drawn.append(("prBoundary.boundary", 0.0, 0.0, cell.width, HEIGHT))
        for layer, *box in drawn:
            top.shapes(layout.layer(*kit.layer(layer))).insert(db.DBox(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def made_kit(kit, root, cells, lef_only=(), gds=True):
    """A kit whose sg13g2_io is the given cells; lef_only names macros of the LEF that the GDS lacks."""
    library = root / "libs.ref" / "sg13g2_io"
    lef = library / "lef" / "sg13g2_io.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(lef_text(list(cells) + [filler(name) for name in lef_only]))
    if gds:
        write_gds(kit, library / "gds" / "sg13g2_io.gds", cells)
    return dataclasses.replace(kit, root=root)
