"""The edge rule on built slices: shapes other than the rails and the kit's guard bands keep the edge clearance.

The clearance of each layer is guard.clearance: the larger of half the layer's spacing, so that slices
abut each other, and the need of the kit's IO cells, so that they abut every macro of sg13g2_io.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import KitError
from ..layout import DBU
from .. import guard
from ..slices import MARKERS, drawn_layers, edge_clearance

BOUNDARY = "prBoundary.boundary"


class EdgeError(Exception):
    """The check cannot run on this layout, so it has no verdict."""


@dataclass(frozen=True)
class Offence:
    layer: str
    box: db.DBox     # um
    needed: float    # um from the side edge
    side: str        # "left", "right" or "outside"


@dataclass
class Result:
    cell: str
    pitch: float
    layers: int      # layers with a spacing rule that were measured
    offences: list


@dataclass
class Drawn:
    """A cell read from GDS, with what slices.drawn_layers expects of a canvas."""
    layout: db.Layout
    top: db.Cell
    name: str


def read(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise EdgeError(f"{cell}: no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise EdgeError(f"{cell}: {gds} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise EdgeError(f"{cell}: {gds} has no cell of that name")
    # the measuring turns micrometres into integer units at the build's own database unit
    if abs(layout.dbu - DBU) > 1e-12:
        raise EdgeError(f"{cell}: {gds} has a database unit of {layout.dbu:g} um, not the {DBU:g} um of a build")
    return Drawn(layout, top, cell)


def boundary_pitch(kit, drawn):
    """The width of the slice's own prBoundary, which must span 0 to pitch and 0 to the slice height."""
    number, datatype = kit.layer(BOUNDARY)
    index = drawn.layout.find_layer(number, datatype)
    boxes = [] if index is None else [p.bbox() for p in db.Region(drawn.top.shapes(index)).merged().each()]
    if len(boxes) != 1:
        raise EdgeError(f"{drawn.name}: {len(boxes)} {BOUNDARY} boxes in the top cell where one gives the pitch; "
                        "give --pitch to measure it anyway")
    box = boxes[0].to_dtype(DBU)
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 or abs(box.top - kit.slice_height) > 1e-6:
        raise EdgeError(f"{drawn.name}: {BOUNDARY} is {box}, not 0 to the pitch by 0 to {kit.slice_height:g} um")
    return box.width()


def measure(kit, gds, cell, pitch=None):
    """Every shape of the slice that breaks the edge rule, at the given pitch or that of its prBoundary."""
    drawn = read(gds, cell)
    try:
        pitch = kit.check_pitch(boundary_pitch(kit, drawn) if pitch is None else pitch)
        clear = guard.clearance(kit)
        spaced = {name: region for name, region in drawn_layers(kit, drawn)
                  if name not in MARKERS and clear.get(name, 1.0) > 0}
        if not spaced:
            raise EdgeError(f"{cell}: no shape on a layer with a spacing rule, so there is nothing to measure")
        offences = []
        for name, box in edge_clearance(kit, drawn, pitch):
            side = "left" if box.center().x < pitch / 2 else "right"
            offences.append(Offence(name, box, clear[name], side))

        # edge_clearance looks inside the slice only, so a shape past an edge is caught here
        inside = db.Region(db.DBox(0, 0, pitch, kit.slice_height).to_itype(DBU))
        for name, region in spaced.items():
            for polygon in (region - inside).merged().each():
                offences.append(Offence(name, polygon.bbox().to_dtype(DBU), clear[name], "outside"))
    except KitError as error:
        raise EdgeError(f"{cell}: {error}") from None
    return Result(cell, pitch, len(spaced), offences)


def line(offence):
    box = offence.box
    corners = f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"
    where = "outside the slice" if offence.side == "outside" else f"{offence.side} edge"
    return f"{offence.layer:20} {corners:40} {offence.needed:.3f} um, {where}"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def summary(result):
    verdict = "clean" if not result.offences else f"{count(len(result.offences), 'shape')} inside the edge limit"
    return f"{result.cell}: pitch {result.pitch:g} um, {count(result.layers, 'layer')} measured, {verdict}"


def write_report(result, out):
    lines = [summary(result), "", f"{'layer':20} {'box (um)':40} clearance needed from the side edge"]
    lines += [line(offence) for offence in result.offences]
    path = Path(out) / f"{result.cell}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
