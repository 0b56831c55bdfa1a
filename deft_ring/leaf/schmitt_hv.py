"""hv Schmitt receiver with its level-down pair and lv output inverter, inside one p+ guard ring."""

import math

import klayout.db as db

from ..layout import Canvas, ring
from . import mos

CELL = "dr_schmitt_hv"

# finger blocks, with the nets of their stripes from left to right
P_MAIN = mos.Fingers("pmosHV", 2.0, 0.4, 5)         # XPI, XP1, XP2, XP2, XP1
P_MAIN_NETS = ("schmitt_b", "iovdd", "mid_p", "schmitt", "mid_p", "iovdd")
P_FEEDBACK = mos.Fingers("pmosHV", 2.0, 0.4, 1)     # XP3
P_FEEDBACK_NETS = ("mid_p", "vss")
N_MAIN = mos.Fingers("nmosHV", 1.0, 0.45, 7)        # XNI, XN1, XN2, XN2, XN1, XND, XNU
N_MAIN_NETS = ("schmitt_b", "vss", "mid_n", "schmitt", "mid_n", "vss", "level_down", "vdd")
N_FEEDBACK = mos.Fingers("nmosHV", 1.0, 0.45, 1)    # XN3
N_FEEDBACK_NETS = ("iovdd", "mid_n")
P_OUT = mos.Fingers("pmos", 1.5, 0.13, 2)           # XPO
P_OUT_NETS = ("vdd", "p2c", "vdd")
N_OUT = mos.Fingers("nmos", 0.75, 0.13, 2)          # XNO
N_OUT_NETS = ("vss", "p2c", "vss")

# design values
TAP = 0.78          # guard-ring width: two contact rows
STRAP = 0.36        # well-tap strips: one contact row
STRAP_GAP = 0.5     # p+ Activ to the tap strip above it, over pSD.i1 + pSD.d1
CHANNEL = 1.3       # p row to n row, over NW.c1 + NW.d1, for the gate bars
BLOCK_GAP = 0.3     # Activ between finger blocks in one row
BAR_LIFT = 0.25     # right schmitt bar above the end of the XND gate, over Gat.b
TRACK_INSET = 0.2   # Metal2 track centre inside the edge of an n row
LEVEL_OFFSET = 0.35  # level_down contact left of the lv Activ


def draw(kit):
    canvas = Canvas(kit, CELL)
    cut = kit.rule("Cnt_a")
    poly_over = kit.rule("Cnt_d")
    poly_end = kit.rule("Gat_c")
    space = kit.rule("M1_b")
    head = cut / 2 + kit.rule("M1_c1")
    via_half = kit.rule("V1_a") / 2

    # rxin pad: square, over the Via1 end enclosure and the Metal1 area (M1.d)
    pad_half = canvas.snap(max(via_half + kit.rule("V1_c1"), math.sqrt(kit.rule("M1_d")) / 2) + canvas.grid)

    # rows: n at the origin, p above the channel, the schmitt stripes on one line
    n_main = mos.place(canvas, N_MAIN, 0, 0)
    n_bottom, n_top = n_main.activ.bottom, n_main.activ.top
    p_bottom = n_top + CHANNEL
    shift = centre(n_main.stripes[3]) - centre(measure(kit, P_MAIN).stripes[3])
    p_main = mos.place(canvas, P_MAIN, shift, p_bottom)
    p_feedback = mos.place(canvas, P_FEEDBACK, p_main.activ.right + BLOCK_GAP, p_bottom)
    feedback_width = measure(kit, N_FEEDBACK).activ.width()
    n_feedback = mos.place(canvas, N_FEEDBACK, n_main.activ.left - BLOCK_GAP - feedback_width, n_bottom)
    p_top = p_main.activ.top
    strap_y0 = p_top + STRAP_GAP
    strap_y1 = strap_y0 + STRAP

    # iovdd well, and the lv inverter beyond the well space of NW.b1
    well_over = kit.rule("NW_c1")
    well = db.DBox(p_main.activ.left - well_over, p_bottom - well_over,
                   p_feedback.activ.right + well_over, strap_y1 + kit.rule("NW_e1"))
    out_x = well.right + kit.rule("NW_b1") + kit.rule("NW_c")
    p_out = mos.place(canvas, P_OUT, out_x, p_bottom)
    n_out = mos.place(canvas, N_OUT, out_x, n_top - N_OUT.width)
    out_well = db.DBox(p_out.activ.left - kit.rule("NW_c"), p_bottom - kit.rule("NW_c"),
                       p_out.activ.right + kit.rule("NW_c"), strap_y1 + kit.rule("NW_e"))
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)
    canvas.box("NWell", out_well.left, out_well.bottom, out_well.right, out_well.top)

    # one thick-oxide region over every hv device, its tap and the channel between the rows
    oxide = db.DBox(well)
    for box in canvas.instance_boxes("ThickGateOx"):
        oxide += box
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # well taps
    for left, right in ((p_main.activ.left, p_main.activ.right), (p_out.activ.left, p_out.activ.right)):
        canvas.box("Activ", left, strap_y0, right, strap_y1)
        canvas.contacts(left, strap_y0, right, strap_y1)
    iovdd_strap = (pick(n_feedback, N_FEEDBACK_NETS, "iovdd")[0].left, strap_y0, p_main.activ.right, strap_y1)
    vdd_strap = (p_out.activ.left, strap_y0, p_out.activ.right, strap_y1)
    canvas.box("Metal1", *iovdd_strap)
    canvas.box("Metal1", *vdd_strap)

    # gate bars in the channel: schmitt left and right of rxin
    bar_bottom = n_top + poly_end
    bar_top = p_bottom - poly_end
    lower = max(n_top + space + pad_half, bar_bottom + poly_over + cut / 2)
    left_bar = db.DBox(n_feedback.gates[0].left, bar_bottom,
                       max(p_main.gates[0].right, n_main.gates[0].right), bar_top)
    rxin_bar = db.DBox(min(p_main.gates[1].left, n_main.gates[1].left), bar_bottom,
                       max(p_main.gates[4].right, n_main.gates[4].right), lower + cut / 2 + poly_over)
    pull_up = n_main.gates[6]
    right_bar = db.DBox(min(p_feedback.gates[0].left, pull_up.left), bar_bottom + BAR_LIFT,
                        max(p_feedback.gates[0].right, pull_up.right), bar_top)
    level_x = n_out.activ.left - LEVEL_OFFSET
    out_bar = db.DBox(level_x - cut / 2 - poly_over, bar_bottom,
                      max(p_out.gates[-1].right, n_out.gates[-1].right), bar_top)
    for bar in (left_bar, rxin_bar, right_bar, out_bar):
        canvas.box("GatPoly", bar.left, bar.bottom, bar.right, bar.top)
    canvas.box("GatPoly", pull_up.left, bar_bottom, pull_up.right, right_bar.bottom)

    # the rxin bar stays low and only the p gates reach down to it, so that little schmitt Metal1 lies over rxin
    for gate in p_main.gates[1:5]:
        canvas.box("GatPoly", gate.left, rxin_bar.top, gate.right, bar_top)

    # schmitt: the drain link across the channel and a Metal1 row joining both bars' contacts
    upper = bar_top - poly_over - cut / 2
    left_x = left_bar.right - poly_over - cut / 2
    right_x = centre(pull_up)
    for x in (left_x, right_x):
        square(canvas, "Cont", x, upper, cut / 2)
    canvas.box("Metal1", left_x - head, upper - head, right_x + head, upper + head)
    link(canvas, p_main.stripes[3], n_main.stripes[3], n_top, p_bottom)
    link(canvas, p_main.stripes[0], n_main.stripes[0], n_top, p_bottom)

    # rxin: one contact with a Via1 on it, low in the channel
    rxin_x = rxin_bar.left + poly_over + pad_half
    square(canvas, "Cont", rxin_x, lower, cut / 2)
    square(canvas, "Metal1", rxin_x, lower, pad_half)
    square(canvas, "Via1", rxin_x, lower, via_half)

    # schmitt_b to the XND gate: a contacted head below the n row, reached on Metal2
    pull_down = n_main.gates[5]
    down_x = centre(pull_down)
    head_top = n_bottom - poly_end
    canvas.box("GatPoly", pull_down.left, head_top - cut - 2 * poly_over, pull_down.right, head_top)
    square(canvas, "Cont", down_x, head_top - poly_over - cut / 2, cut / 2)
    pad_top = head_top - poly_over + kit.rule("M1_c1")
    pad_bottom = head_top - poly_over - cut - 2 * (via_half + kit.rule("V1_c1"))
    canvas.box("Metal1", down_x - head, pad_bottom, down_x + head, pad_top)
    down_y = pad_bottom + kit.rule("V1_c1") + via_half
    square(canvas, "Via1", down_x, down_y, via_half)
    bottom_track = n_bottom + TRACK_INSET
    mid_n_track = n_top - TRACK_INSET
    schmitt_b = pick(n_main, N_MAIN_NETS, "schmitt_b")
    vias(canvas, schmitt_b, bottom_track)
    wire(canvas, centre(schmitt_b[0]), bottom_track, down_x, bottom_track)
    wire(canvas, down_x, down_y, down_x, bottom_track)

    # mid_n and mid_p on Metal2 tracks over their rows
    mid_n = pick(n_feedback, N_FEEDBACK_NETS, "mid_n") + pick(n_main, N_MAIN_NETS, "mid_n")
    vias(canvas, mid_n, mid_n_track)
    wire(canvas, centre(mid_n[0]), mid_n_track, centre(mid_n[-1]), mid_n_track)
    mid_p_track = p_bottom + P_MAIN.width / 2
    mid_p = pick(p_main, P_MAIN_NETS, "mid_p") + pick(p_feedback, P_FEEDBACK_NETS, "mid_p")
    vias(canvas, mid_p, mid_p_track)
    wire(canvas, centre(mid_p[0]), mid_p_track, centre(mid_p[-1]), mid_p_track)

    # iovdd: p stripes up to the strip, and the XN3 source up beside the well
    for stripe in pick(p_main, P_MAIN_NETS, "iovdd"):
        canvas.box("Metal1", stripe.left, p_top, stripe.right, strap_y0)
    for stripe in pick(n_feedback, N_FEEDBACK_NETS, "iovdd"):
        canvas.box("Metal1", stripe.left, n_top, stripe.right, strap_y0)

    # vdd: the XNU drain up past XP3 and across to the lv tap strip
    for stripe in pick(n_main, N_MAIN_NETS, "vdd"):
        canvas.box("Metal1", stripe.left, n_top, stripe.right, strap_y1)
        canvas.box("Metal1", stripe.left, strap_y0, vdd_strap[0], strap_y1)
    for stripe in pick(p_out, P_OUT_NETS, "vdd"):
        canvas.box("Metal1", stripe.left, p_out.activ.top, stripe.right, strap_y0)

    # level_down: XND/XNU node down, under the n row and up to the lv gate bar
    level_y = bar_bottom + poly_over + cut / 2
    square(canvas, "Cont", level_x, level_y, cut / 2)
    level_top = n_bottom - space
    level_bottom = level_top - 2 * (via_half + kit.rule("Vn_c"))
    level = pick(n_main, N_MAIN_NETS, "level_down")[0]
    canvas.box("Metal1", level.left, level_bottom, level.right, n_bottom)
    canvas.box("Metal1", level.left, level_bottom, level_x + head, level_top)
    canvas.box("Metal1", level_x - head, level_bottom, level_x + head, level_y + head)

    # p2c: drains joined across the channel, with a Via1 at the middle
    out_link = link(canvas, p_out.stripes[1], n_out.stripes[1], n_top, p_bottom)
    p2c_x = canvas.snap(centre(out_link))
    p2c_y = canvas.snap((n_top + p_bottom) / 2)
    wide = via_half + kit.rule("V1_c")
    canvas.box("Metal1", p2c_x - wide, p2c_y - via_half - kit.rule("V1_c1"),
               p2c_x + wide, p2c_y + via_half + kit.rule("V1_c1"))
    square(canvas, "Via1", p2c_x, p2c_y, via_half)

    # guard ring, clear of the thick oxide (TGO.b), the XND head, the lv well (NW.f) and the XPO pSD (pSD.b)
    gap = kit.rule("TGO_b")
    implant = max(box.right for box in canvas.instance_boxes("pSD"))
    right = max(out_well.right + kit.rule("NW_f"), implant + kit.rule("pSD_b") + kit.rule("pSD_c"))
    inner = db.DBox(oxide.left - gap, min(oxide.bottom - gap, pad_bottom - space),
                    right, max(oxide.top, out_well.top) + gap)
    x0, y0, x1, y1 = inner.left - TAP, inner.bottom - TAP, inner.right + TAP, inner.top + TAP
    ring(canvas, "p", x0, y0, x1, y1, TAP)

    # vss: n sources down and the XP3 source up into the ring
    for stripe in pick(n_main, N_MAIN_NETS, "vss"):
        canvas.box("Metal1", stripe.left, y0 + TAP / 2, stripe.right, n_bottom)
    for stripe in pick(n_out, N_OUT_NETS, "vss"):
        canvas.box("Metal1", stripe.left, y0 + TAP / 2, stripe.right, n_out.activ.bottom)
    for stripe in pick(p_feedback, P_FEEDBACK_NETS, "vss"):
        canvas.box("Metal1", stripe.left, p_top, stripe.right, y1 - TAP / 2)

    # signal ports on Metal2 out to the cell's sides: rxin left, p2c right
    outline = canvas.bbox()
    wire(canvas, outline.left, lower, rxin_x, lower, open_start=True)
    wire(canvas, p2c_x, p2c_y, outline.right, p2c_y, open_end=True)
    track_half = via_half + kit.rule("Vn_c")
    canvas.port("rxin", "Metal2", outline.left, lower - track_half, outline.left + TAP, lower + track_half)
    canvas.port("p2c", "Metal2", outline.right - TAP, p2c_y - track_half, outline.right, p2c_y + track_half)
    canvas.port("iovdd", "Metal1", *iovdd_strap)
    canvas.port("vdd", "Metal1", *vdd_strap)
    canvas.port("vss", "Metal1", x0, y0, x1, y0 + TAP)
    canvas.normalise()
    return canvas


def measure(kit, spec):
    """The finger block of a spec with its Activ at the origin, drawn apart."""
    return mos.place(Canvas(kit, "measure"), spec, 0, 0)


def pick(block, nets, net):
    return [stripe for stripe, name in zip(block.stripes, nets) if name == net]


def centre(box):
    return (box.left + box.right) / 2


def square(canvas, layer, x, y, half):
    canvas.box(layer, x - half, y - half, x + half, y + half)


def link(canvas, upper, lower, y0, y1):
    """Metal1 across the channel between a p stripe and the n stripe below it."""
    return canvas.box("Metal1", min(upper.left, lower.left), y0, max(upper.right, lower.right), y1)


def vias(canvas, stripes, y):
    """A Via1 on each stripe, centred at y."""
    k = canvas.kit
    reach = k.rule("V1_a") / 2 + max(k.rule("V1_c1"), k.rule("Vn_c1"))
    mos.via_stripes(canvas, stripes, y - reach, y + reach)


def wire(canvas, x0, y0, x1, y1, open_start=False, open_end=False):
    """Metal2 from one Via1 centre to another, left to right or bottom to top, with end enclosure past each via."""
    k = canvas.kit
    half = k.rule("V1_a") / 2 + k.rule("Vn_c")
    end = k.rule("V1_a") / 2 + k.rule("Mn_c1")
    start = 0 if open_start else end
    stop = 0 if open_end else end
    if abs(y1 - y0) < 1e-9:
        canvas.box("Metal2", x0 - start, y0 - half, x1 + stop, y0 + half)
    else:
        canvas.box("Metal2", x0 - half, y0 - start, x0 + half, y1 + stop)
