"""Pad-net diode pair from the kit's ESD units (SG13_dev esd PCell): diodevss_2kv beside diodevdd_2kv.

Each unit is one fixed 9.72 by 37.05 um stripe diode in its own guard rings, with three terminals:

    diodevss_2kv  n+/substrate  PAD = stripe, VSS = inner p+ ring, VDD = outer n+ ring in NWell
    diodevdd_2kv  p+/NWell      PAD = stripe, VDD = inner n+ ring, VSS = outer p+ ring

The PCell brings PAD out on a Metal2 spine at its left side and the inner ring on one at its right side,
both reaching 2.1 um past the unit. Units of one kind stand in rows, every second one mirrored, so that
neighbours share their spines; the spines are drawn on as Metal2 columns through the rows. The
diodevss units form the left half and the diodevdd units the right half:

    pad     Metal2 bars under and over both halves, joined by every PAD column
    iovss   Metal1 bar over both halves: the diodevdd half's outer rings and, through Via1, the diodevss
            half's inner columns
    iovdd   Metal1 bar over the iovss bar: the diodevdd half's inner columns and, through Metal2 drops
            and Via1, the diodevss half's outer rings
"""

from dataclasses import dataclass

import klayout.db as db

from ..kit import KitError
from ..layout import DBU, Canvas, sg13_dev

UNIT_W, UNIT_H = 9.72, 37.05   # the PCell's Recog.esd box, the same for both 2 kV units
GAP = 0.72       # between units of a row: the Metal2 spacing that the PCell keeps inside (0.46) past its
                 # spines' overhang, so that a mirrored neighbour's spine clears this unit's comb bars
HALF_GAP = 0.60  # between the two halves' facing columns, and between bars of different nets
BAR = 2.6        # height of the pad, iovss and iovdd bars
DROP = 3.0       # least width of a Metal2 drop from the iovdd bar to the diodevss half's outer rings
RING = 1.35      # width of a unit's outer ring on Metal1, from the PCell

JUNCTION = {"diodevss_2kv": (35.0, 58.08), "diodevdd_2kv": (35.0, 58.08)}  # DEV_A um2, DEV_P um of a unit


@dataclass(frozen=True)
class EsdPair:
    cell: str
    signal: str      # the net on both stripes: pad for the primary pair, rxin for the secondary
    units: int       # units of each diode
    columns: int     # units in a row of each half

    @property
    def rows(self):
        if self.units % self.columns:
            raise KitError(f"{self.cell}: {self.units} units do not fill rows of {self.columns}")
        return self.units // self.columns

    @property
    def area(self):
        """Junction area of each diode in um2, as the kit's subcircuit gives a unit (DEV_A)."""
        return self.units * JUNCTION["diodevss_2kv"][0]

    @property
    def perimeter(self):
        return self.units * JUNCTION["diodevss_2kv"][1]


PRIMARY = EsdPair("dr_diode_pn", "pad", 6, 3)
SECONDARY = EsdPair("dr_diode_secondary", "rxin", 1, 1)


def spines(canvas, model):
    """(PAD box, inner box) of the PCell's Metal2 pins in its own frame."""
    sg13_dev(canvas.kit)
    cell = canvas.layout.create_cell("esd", "SG13_dev", {"model": model})
    pins = [polygon.bbox().to_dtype(DBU) for polygon in
            db.Region(cell.begin_shapes_rec(canvas.layer("Metal2.pin"))).merged().each()]
    if len(pins) != 2:
        raise KitError(f"{model}: expected two Metal2 pins in the esd PCell, found {len(pins)}")
    pad, inner = sorted(pins, key=lambda box: box.center().x)
    return pad, inner


def half(canvas, pair, model, x0, y0):
    """One half: rows of units from (x0, y0); returns (PAD columns, inner columns) as (x0, x1) spans and
    the Metal2 pin boxes' vertical extents (pad_top, inner_bottom) in the slice frame."""
    pad_pin, inner_pin = spines(canvas, model)
    pitch = UNIT_W + GAP
    seams = {}
    for row in range(pair.rows):
        for column in range(pair.columns):
            x, y = x0 + column * pitch, y0 + row * UNIT_H
            mirrored = column % 2 == 1
            if mirrored:
                # mirrored about its own vertical axis: PAD on the right, inner ring on the left
                canvas.pcell_trans("esd", {"model": model}, db.DCplxTrans(1.0, 180.0, True, x + UNIT_W, y))
                pad_span = (x + UNIT_W - pad_pin.right, x + UNIT_W - pad_pin.left)
                inner_span = (x + UNIT_W - inner_pin.right, x + UNIT_W - inner_pin.left)
            else:
                canvas.pcell_trans("esd", {"model": model}, db.DCplxTrans(1.0, 0.0, False, x, y))
                pad_span = (x + pad_pin.left, x + pad_pin.right)
                inner_span = (x + inner_pin.left, x + inner_pin.right)
            for kind, span in (("pad", pad_span), ("inner", inner_span)):
                key = (kind, round((sum(span) / 2 - x0) / pitch))
                low, high = seams.get(key, span)
                seams[key] = (min(low, span[0]), max(high, span[1]))
        # the outer rings of neighbours are one net: close the gaps between them on the ring's layers
        for column in range(pair.columns - 1):
            left = x0 + column * pitch + UNIT_W
            for layer in ring_layers(model):
                canvas.box(layer, left, y0 + row * UNIT_H, left + GAP, y0 + (row + 1) * UNIT_H)
    pads = sorted(span for (kind, _), span in seams.items() if kind == "pad")
    inners = sorted(span for (kind, _), span in seams.items() if kind == "inner")
    top_row = y0 + (pair.rows - 1) * UNIT_H
    return pads, inners, top_row + pad_pin.top, y0 + inner_pin.bottom


def ring_layers(model):
    """Layers of a unit's outer ring that reach its edge: the gap between two units is filled on these."""
    if model == "diodevss_2kv":
        return ("NWell", "Metal1")   # n+ ring in its NWell ring
    return ("pSD", "Metal1")         # p+ ring


def draw(kit, pair):
    canvas = Canvas(kit, pair.cell)
    if kit.rule("Mn_f") > HALF_GAP or kit.rule("M1_f") > HALF_GAP:
        raise KitError(f"{pair.cell}: HALF_GAP {HALF_GAP} um is under the kit's wide-metal spacing")
    width_half = pair.columns * UNIT_W + (pair.columns - 1) * GAP
    block_h = pair.rows * UNIT_H
    y0 = BAR + HALF_GAP
    # left half: diodevss; its last column and the right half's first keep HALF_GAP apart
    left_pads, left_inners, pad_top, _ = half(canvas, pair, "diodevss_2kv", 0.0, y0)
    _, probe_inner = spines(canvas, "diodevss_2kv")
    right_reach = max(high for _, high in left_pads + left_inners) - width_half
    pad_pin, _ = spines(canvas, "diodevdd_2kv")
    x_right = width_half + right_reach + HALF_GAP - pad_pin.left
    right_pads, right_inners, _, _ = half(canvas, pair, "diodevdd_2kv", x_right, y0)

    spans = left_pads + left_inners + right_pads + right_inners
    x_min, x_max = min(low for low, _ in spans), max(high for _, high in spans)
    top = y0 + block_h
    vss_bar = (top + HALF_GAP, top + HALF_GAP + BAR)
    vdd_bar = (vss_bar[1] + HALF_GAP, vss_bar[1] + HALF_GAP + BAR)
    pad_bar = (vdd_bar[1] + HALF_GAP, vdd_bar[1] + HALF_GAP + BAR)
    inner_bottom = y0 + probe_inner.bottom

    # signal: every PAD column from the bar under the block to the bar over it; the lower bar is the port
    # that reaches the pad, the upper one what the leaves above land their pad straps on
    for low, high in left_pads + right_pads:
        canvas.box("Metal2", low, 0, high, pad_bar[1])
    canvas.box("Metal2", x_min, 0, x_max, BAR)
    canvas.box("Metal2", x_min, pad_bar[0], x_max, pad_bar[1])
    canvas.port(pair.signal, "Metal2", x_min, 0, x_max, BAR)
    canvas.port(pair.signal, "Metal2", x_min, pad_bar[0], x_max, pad_bar[1])

    # iovss: a Metal1 bar run down onto the diodevdd half's top ring, and the diodevss half's inner columns
    # up to it through Via1; the columns are ports too, where the router stacks vias to the iovss bands
    canvas.box("Metal1", x_min, vss_bar[0], x_max, vss_bar[1])
    canvas.box("Metal1", x_right, top - RING, x_right + width_half, vss_bar[1])
    canvas.port("iovss", "Metal1", x_min, vss_bar[0], x_max, vss_bar[1])
    for low, high in left_inners:
        canvas.box("Metal2", low, inner_bottom, high, vss_bar[1])
        canvas.via1(low, vss_bar[0], high, vss_bar[1])
        canvas.port("iovss", "Metal2", low, inner_bottom, high, vss_bar[1])

    # iovdd: a Metal1 bar over the iovss bar, which the diodevdd half's inner columns reach through Via1,
    # and Metal2 drops from it onto the diodevss half's top ring between that half's columns
    canvas.box("Metal1", x_min, vdd_bar[0], x_max, vdd_bar[1])
    canvas.port("iovdd", "Metal1", x_min, vdd_bar[0], x_max, vdd_bar[1])
    for low, high in right_inners:
        canvas.box("Metal2", low, inner_bottom, high, vdd_bar[1])
        canvas.via1(low, vdd_bar[0], high, vdd_bar[1])
        canvas.port("iovdd", "Metal2", low, inner_bottom, high, vdd_bar[1])
    columns = sorted(left_pads + left_inners)
    drops = [(a + HALF_GAP, b - HALF_GAP) for (_, a), (b, _) in zip(columns, columns[1:])
             if b - a - 2 * HALF_GAP >= DROP]
    if not drops:
        raise KitError(f"{pair.cell}: no Metal2 drop of {DROP} um fits between the diodevss half's columns")
    for x0, x1 in drops:
        canvas.box("Metal2", x0, top - RING, x1, vdd_bar[1])
        canvas.via1(x0, top - RING, x1, top)
        canvas.via1(x0, vdd_bar[0], x1, vdd_bar[1])
    canvas.normalise()
    return canvas
