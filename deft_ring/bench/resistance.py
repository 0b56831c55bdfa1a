"""Series resistance of the secondary resistor leaf: extracted DC run against a hand sum of squares."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit as kitreader
from .spice import BenchError, need, run

# typical sheet resistances in Ohm/sq, SG13G2 RF Device Reference, Sections C.1 and C.8
SHEET = {"rppd": 260.0, "Metal1": 0.110, "Metal2": 0.088}


@dataclass
class Term:
    what: str
    squares: float
    sheet: float

    @property
    def ohms(self):
        return self.squares * self.sheet


def flat_region(cell, layer):
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def label_point(cell, layer, text):
    # the shape iterator is reused from step to step, so take each position while it is current
    found = []
    for item in cell.begin_shapes_rec(layer):
        shape = item.shape()
        if shape.is_text() and shape.text_string == text:
            found.append(shape.text.transformed(item.trans()).position())
    if len(found) != 1:
        raise BenchError(f"{cell.name}: expected one {text} label, found {len(found)}")
    return found[0]


def hand_sum(gds, cell_name, kit, ports=("pad", "rxin")):
    """Squares of the resistor body and of each straight Metal2 lead from a port label to its Via1 row."""
    gds = Path(gds)
    if not gds.is_file():
        raise BenchError(f"layout missing: {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise BenchError(f"{gds}: no cell {cell_name}")

    def index(name):
        return layout.find_layer(*kit.layer(name))

    terms = []
    body_layer = index("PolyRes.drawing")
    bodies = list(flat_region(cell, body_layer).each()) if body_layer is not None else []
    if len(bodies) != 1 or not bodies[0].is_box():
        raise BenchError(f"{gds}: expected one rectangular PolyRes body, found {len(bodies)}")
    body = bodies[0].bbox()
    long_side, short_side = max(body.width(), body.height()), min(body.width(), body.height())
    terms.append(Term("rppd body", long_side / short_side, SHEET["rppd"]))

    metal = flat_region(cell, index("Metal2.drawing"))
    vias = flat_region(cell, index("Via1.drawing"))
    for port in ports:
        text_layer = index("Metal2.text")
        if text_layer is None:
            raise BenchError(f"{gds}: no Metal2.text layer, so no port labels")
        point = label_point(cell, text_layer, port)
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        leads = list(metal.interacting(probe).each())
        if len(leads) != 1 or not leads[0].is_box():
            raise BenchError(f"{gds}: the {port} label is not on one rectangular Metal2 lead")
        lead = leads[0].bbox()
        row = vias & db.Region(lead)
        if row.is_empty():
            raise BenchError(f"{gds}: the {port} lead has no Via1")
        centre = row.bbox().center()
        vertical = lead.height() >= lead.width()
        length = abs(point.y - centre.y) if vertical else abs(point.x - centre.x)
        width = lead.width() if vertical else lead.height()
        terms.append(Term(f"Metal2 lead, {port} label to its Via1 row", length / width, SHEET["Metal2"]))
    return terms


def deck(header, cell):
    return f"""resistance bench: {cell}
.include {header}
X1 pad rxin 0 {cell}
Vpad pad 0 DC 1
Vrx rxin 0 DC 0
.control
set num_threads=1
op
let r = 1 / abs(i(Vpad))
echo r_sim = $&r
.endc
.end
"""


def report(terms, r_sim):
    total = sum(t.ohms for t in terms)
    lines = [f"{'term':45} {'squares':>9} {'Ohm/sq':>8} {'Ohm':>10}"]
    lines += [f"{t.what:45} {t.squares:9.3f} {t.sheet:8.3f} {t.ohms:10.3f}" for t in terms]
    lines.append(f"{'hand sum':45} {'':9} {'':8} {total:10.3f}")
    lines.append(f"{'extracted DC run':45} {'':9} {'':8} {r_sim:10.3f}")
    lines.append("not in the reference, so not in the hand sum: contact and via resistance, the rppd heads")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.resistance")
    parser.add_argument("--cell", default="dr_res_secondary")
    parser.add_argument("--gds", type=Path)
    args = parser.parse_args(argv)
    try:
        header, folder = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"resistance bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        kit = kitreader.load()
        terms = hand_sum(args.gds or Path("build/gds") / f"{args.cell}.gds", args.cell, kit)
        text = deck(header, args.cell).replace(f".include {header}", f".include {header}\n.include {netlist}")
        (r_sim,) = need(run(text, folder, "resistance", kit.root), "r_sim")
    except (BenchError, kitreader.KitError) as error:
        print(f"resistance bench: {error}", file=sys.stderr)
        return 1
    r_hand = sum(t.ohms for t in terms)
    table = report(terms, r_sim)
    (folder / "hand_sum.txt").write_text(table)
    print(table, end="")
    print(f"r_sim = {r_sim:.6g}")
    print(f"r_hand = {r_hand:.6g}")
    print(f"r_ratio = {r_sim / r_hand:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
