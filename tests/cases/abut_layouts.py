import klayout.db as db

from deft_ring.layout import Canvas

PITCH = 80.0
PAD = (5.0, 0.0, 75.0, 3.0)
CORE = (61.0, 179.0, 61.5, 180.0)


def subcell(canvas, name, box):
    cell = canvas.layout.create_cell(name)
    cell.shapes(canvas.layer("Metal1")).insert(db.DBox(*box))
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))


def made_up_slice(kit, gds, cells, name, ports, pitch=PITCH, part=(10.0, 10.0, 12.0, 12.0), subckt=None):
    """A stand-in slice: a Metal3 band for each rail, a Metal2 pad bar and core pin, and two subcells.

    Every slice shares the subcell "leaf"; "part" is drawn where part says, so two slices can differ in it.
    """
    canvas = Canvas(kit, name)
    for port in ports:
        if port in kit.bands:
            low, high = kit.bands[port]["Metal3"][0]
            box = (0.0, low, pitch, high)
            metal = "Metal3"
        else:
            box, metal = {"pad": (PAD, "Metal2"), "p2c": (CORE, "Metal2")}[port]
        canvas.box(metal, *box)
        canvas.port(port, metal, *box)
    subcell(canvas, "leaf", (30.0, 20.0, 31.0, 21.0))
    subcell(canvas, "part", part)
    canvas.box("prBoundary.boundary", 0, 0, pitch, kit.slice_height)
    canvas.write(gds / f"{name}.gds")

    cells.mkdir(parents=True, exist_ok=True)
    line = subckt if subckt is not None else f".subckt {name} {' '.join(ports)}"
    (cells / f"{name}.spice").write_text(f"* {name}: stand-in slice for tests/test_abut.py\n\n{line}\n.ends {name}\n")


def joined(text):
    """SPICE lines with their "+" lines joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += line[1:]
        else:
            lines.append(line)
    return lines
