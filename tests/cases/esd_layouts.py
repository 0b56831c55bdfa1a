import klayout.db as db

from deft_ring.layout import Canvas, ring
from deft_ring.leaf import mos

# one dantenna stripe as the kit's PCell draws it, cut to nine contacts a column
STRIPE = 1.26
LENGTH = 3.04
COLUMNS = (0.21, 0.55, 0.89)
CUT = 0.16
COLUMN = (0.08,) + (0.18,) * 8

# guard rings and well, as in the diode leaf
GAP = 0.6
TAP = 0.78
WELL_OVER = 0.5
WELL_GAP = 0.8

# a two-finger nmosHV block as the kit's PCell draws it
FINGER = 2.0
GATE = 0.45
OUTER = 0.34
INNER = 0.38
CLEAR = 1.0
MOS_COLUMN = (0.07,) + (0.18,) * 5

# slice straps and the pad bar
STRAP_LEFT = -4.0
BAR = (-10.0, 12.0)
BAR_HEIGHT = 10.0


def bottoms(gaps):
    """Bottom edges of a contact column from its gaps, the first from the Activ end."""
    edges = []
    top = 0.0
    for gap in gaps:
        edges.append(round(top + gap, 6))
        top = edges[-1] + CUT
    return edges


def clear(canvas, name, box, whole=False):
    """Cut a box out of a layer in the top cell; whole takes out every shape that touches it."""
    shapes = canvas.top.shapes(canvas.layer(name))
    region = db.Region(shapes)
    cut = db.Region(box.to_itype(canvas.layout.dbu))
    kept = region.not_interacting(cut) if whole else region - cut
    shapes.clear()
    shapes.insert(kept)


def guard(canvas, diffusion, x0, y0, x1, y1, state):
    """A tap ring, closed, cut open across its right side, or left out."""
    if state is None:
        return
    ring(canvas, diffusion, x0, y0, x1, y1, TAP)
    if state == "open":
        middle = (y0 + y1) / 2
        gap = db.DBox(x1 - TAP - 0.3, middle - 0.3, x1 + 0.5, middle + 0.3)
        for name in ("Activ", "pSD", "Metal1"):
            clear(canvas, name, gap)
        clear(canvas, "Cont", gap, whole=True)


def draw_diode(canvas, columns=None, well=False, p_ring="closed", n_ring="closed", vias=True, label=True,
               tap_contacts=True):
    """A primary-diode stripe at the origin with its rings; n+ in the substrate, or p+ in NWell."""
    columns = columns or {}

    # stripe and its contacts
    canvas.box("Activ", 0, 0, STRIPE, LENGTH)
    canvas.box("Recog.diode", -0.02, -0.02, STRIPE + 0.02, LENGTH + 0.02)
    for index, left in enumerate(COLUMNS):
        gaps = columns.get(index, COLUMN)
        if gaps is None:
            continue
        for bottom in bottoms(gaps):
            if bottom + CUT > LENGTH:
                raise ValueError(f"column {index} runs past the stripe's end: {gaps}")
            canvas.box("Cont", left, bottom, left + CUT, bottom + CUT)

    # pad plate
    canvas.box("Metal1", 0, 0, STRIPE, LENGTH)
    if vias:
        canvas.via1(0, 0, STRIPE, LENGTH)
    canvas.box("Metal2", 0, 0, STRIPE, LENGTH)
    if label:
        canvas.port("pad", "Metal2", 0, 0, STRIPE, LENGTH)

    # rings
    x0, y0, x1, y1 = -GAP - TAP, -GAP - TAP, STRIPE + GAP + TAP, LENGTH + GAP + TAP
    if well:
        canvas.box("pSD", -0.18, -0.18, STRIPE + 0.18, LENGTH + 0.18)
        guard(canvas, "n", x0, y0, x1, y1, n_ring)
        x0, y0, x1, y1 = x0 - WELL_OVER, y0 - WELL_OVER, x1 + WELL_OVER, y1 + WELL_OVER
        canvas.box("NWell", x0, y0, x1, y1)
        x0, y0, x1, y1 = x0 - WELL_GAP - TAP, y0 - WELL_GAP - TAP, x1 + WELL_GAP + TAP, y1 + WELL_GAP + TAP
    guard(canvas, "p", x0, y0, x1, y1, p_ring)
    if not tap_contacts:
        shapes = canvas.top.shapes(canvas.layer("Cont"))
        stripe = db.Region(db.DBox(0, 0, STRIPE, LENGTH).to_itype(canvas.layout.dbu))
        kept = db.Region(shapes).inside(stripe)
        shapes.clear()
        shapes.insert(kept)
    return db.DBox(x0, y0, x1, y1)


def diode(kit, path, leave_out=(), **options):
    """A diode stripe cell; options go to draw_diode, leave_out names layers to drop."""
    canvas = Canvas(kit, "diode_case")
    draw_diode(canvas, **options)
    for name in leave_out:
        canvas.layout.clear_layer(canvas.layer(name))
    canvas.write(path)
    return path


def driver(kit, path, missing=None):
    """A two-finger nmosHV block in a p+ ring, drains on a pad plate and sources on the ring.

    missing is (diffusion, contact) of one contact to leave out, diffusions counted from the left.
    """
    canvas = Canvas(kit, "driver_case")
    extension = kit.rule("Gat_c")

    # diffusions between the fingers
    widths = (OUTER, INNER, OUTER)
    diffusions = []
    left = 0.0
    for width in widths:
        diffusions.append((left, left + width))
        left += width + GATE
    right = diffusions[-1][1]
    canvas.box("Activ", 0, 0, right, FINGER)
    canvas.box("ThickGateOx", -0.27, -0.52, right + 0.27, FINGER + 0.52)

    # gates joined by a bar beyond the top end
    gates = [(a[1], b[0]) for a, b in zip(diffusions, diffusions[1:])]
    for gate_left, gate_right in gates:
        canvas.box("GatPoly", gate_left, -extension, gate_right, FINGER + extension)
    canvas.box("GatPoly", gates[0][0], FINGER + extension, gates[-1][1], FINGER + extension + 0.3)

    # contact columns, each 0.11 um from its gates
    stripes = []
    for index, (low, high) in enumerate(diffusions):
        cut_left = high - kit.rule("Cnt_f") - CUT if index == 0 else low + kit.rule("Cnt_f")
        for number, bottom in enumerate(bottoms(MOS_COLUMN)):
            if (index, number) != missing:
                canvas.box("Cont", cut_left, bottom, cut_left + CUT, bottom + CUT)
        stripes.append(db.DBox(cut_left, 0, cut_left + CUT, FINGER))
        canvas.box("Metal1", cut_left, 0, cut_left + CUT, FINGER)

    # ring, sources down to it, drain up to the pad plate
    x0, y0 = -CLEAR - TAP, -CLEAR - TAP
    ring(canvas, "p", x0, y0, right + CLEAR + TAP, FINGER + CLEAR + TAP, TAP)
    for source in stripes[0::2]:
        canvas.box("Metal1", source.left, y0 + TAP / 2, source.right, source.bottom)
    columns = mos.via_stripes(canvas, stripes[1::2], 0.6, FINGER - 0.6)
    plate = (columns[0].left, columns[0].bottom, columns[-1].right, columns[-1].top)
    canvas.box("Metal2", *plate)
    canvas.port("pad", "Metal2", *plate)
    canvas.write(path)
    return path


def slice_cell(kit, path, strap=10.0, reach=12.0, wire=None, rail=None, tap_contacts=True):
    """A top cell with the diode stripe as its leaf, routed to a pad bar on Metal2 and Metal3.

    strap is the width of the Metal2 strap from the leaf's plate up to the bar, reach the bar's height
    over the plate; with strap None the bar comes down on Metal3 alone and takes the plate by Via2.
    wire is the length of a 1 um pad wire under a 20 um Metal3 band beside the bar, starting 1 um in.
    rail is the width of a Metal1 strap down from the p+ ring of the leaf, and tap_contacts False leaves
    that ring without contacts.
    """
    canvas = Canvas(kit, "leaf_case")
    outline = draw_diode(canvas, tap_contacts=tap_contacts)
    leaf = canvas.top
    top = canvas.layout.create_cell("slice_case")
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
    canvas.top = top
    left, right = BAR

    # pad bar and strap
    if strap is None:
        canvas.box("Metal3", left, 0, right, BAR_HEIGHT)
        canvas.via2(0, 0, STRIPE, LENGTH)
        canvas.port("pad", "Metal3", left, 0, right, BAR_HEIGHT)
    else:
        bottom, top_edge = reach, reach + BAR_HEIGHT
        canvas.box("Metal2", left, bottom, right, top_edge)
        canvas.box("Metal3", left, bottom, right, top_edge)
        canvas.via2(left, bottom, right, top_edge)
        canvas.port("pad", "Metal3", left, bottom, right, top_edge)
        canvas.box("Metal2", STRAP_LEFT, 0, STRAP_LEFT + strap, reach + 1)

    # band beside the bar
    if wire is not None:
        middle = (reach if strap is not None else 0) + BAR_HEIGHT / 2
        canvas.box("Metal3", right, middle - 1, right + 20, middle + 1)
        canvas.box("Metal2", right + 1, middle - 0.5, right + 1 + wire, middle + 0.5)
        canvas.via2(right + 1, middle - 0.5, min(right + 1 + wire, right + 20), middle + 0.5)

    # rail strap
    if rail is not None:
        canvas.box("Metal1", outline.left, outline.bottom - 12, outline.left + rail, outline.bottom + TAP)

    canvas.write(path)
    return path
