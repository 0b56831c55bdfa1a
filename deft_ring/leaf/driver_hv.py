"""hv output driver: NMOS and PMOS finger blocks whose drains share a Metal2 pad strap."""

from dataclasses import dataclass

import klayout.db as db

from ..layout import Canvas, ring
from . import mos

CELL = "dr_driver_hv"

# design values, each above the kit's minimum
TAP = 0.78         # guard-ring width: two contact columns
CLEAR = 1.0        # device Activ or gate bar to guard-ring Activ, clear of ThickGateOx and the implants
WELL_OVER = 0.7    # NWell beyond the n+ ring
WELL_GAP = 0.8     # NWell to p+ Activ
VIA_MARGIN = 0.6   # drain Via1 columns stop short of the Activ ends, so the pad strap keeps Mn.f from the gate leads
GATE_VIAS = 3      # Via1 at the outer end of each gate strip
LEAD = 0.5         # Metal2 gate lead width


@dataclass(frozen=True)
class Driver:
    nmos: mos.Fingers
    pmos: mos.Fingers


# 16 mA at 0.4 V from either rail at the slow corner needs about 100 um of NMOS and 375 um of PMOS
DRIVER = Driver(mos.Fingers("nmosHV", 10.0, 0.45, 12), mos.Fingers("pmosHV", 10.0, 0.45, 42))


def draw(kit, driver=DRIVER):
    canvas = Canvas(kit, CELL)
    reach = mos.gate_reach(kit)

    # NMOS on the left, a p+ bar, then the NWell with its n+ ring around the PMOS; gate bars on top
    nmos = mos.place(canvas, driver.nmos, 0, 0)
    bar_x0 = nmos.activ.right + CLEAR
    well_x0 = bar_x0 + TAP + WELL_GAP
    ring_x0 = well_x0 + WELL_OVER
    pmos = mos.place(canvas, driver.pmos, ring_x0 + TAP + CLEAR, 0)
    ngate = mos.gate_bar(canvas, nmos, "top")
    pgate = mos.gate_bar(canvas, pmos, "top")

    ring_y0 = -CLEAR - TAP
    ring_y1 = max(nmos.activ.top, pmos.activ.top) + reach + CLEAR + TAP
    ring_x1 = pmos.activ.right + CLEAR + TAP
    well = db.DBox(well_x0, ring_y0 - WELL_OVER, ring_x1 + WELL_OVER, ring_y1 + WELL_OVER)
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)
    ring(canvas, "n", ring_x0, ring_y0, ring_x1, ring_y1, TAP)

    outer_x0 = nmos.activ.left - CLEAR - TAP
    outer_x1 = well.right + WELL_GAP + TAP
    outer_y0 = well.bottom - WELL_GAP - TAP
    outer_y1 = well.top + WELL_GAP + TAP
    ring(canvas, "p", outer_x0, outer_y0, outer_x1, outer_y1, TAP, bars=[bar_x0])

    # sources strapped down to their rings, NMOS to iovss and PMOS to iovdd
    for source in nmos.sources:
        canvas.box("Metal1", source.left, outer_y0 + TAP / 2, source.right, source.bottom)
    for source in pmos.sources:
        canvas.box("Metal1", source.left, ring_y0 + TAP / 2, source.right, source.bottom)

    # drains on Metal2 plates joined across the wells: the pad strap
    y0, y1 = VIA_MARGIN, min(nmos.activ.top, pmos.activ.top) - VIA_MARGIN
    plates = []
    for block in (nmos, pmos):
        columns = mos.via_stripes(canvas, block.drains, y0, y1)
        plates.append(db.DBox(columns[0].left, y0, columns[-1].right, y1))
    strap = plates[0] + plates[1]
    canvas.box("Metal2", strap.left, strap.bottom, strap.right, strap.top)
    canvas.port("pad", "Metal2", strap.left, strap.bottom, strap.right, strap.top)

    # gate leads on Metal2 from the strips' outer ends across the rings to the cell's sides
    edge_x0, edge_x1 = outer_x0 - kit.rule("pSD_c"), outer_x1 + kit.rule("pSD_c")
    lead = gate_lead(canvas, ngate, edge_x0, "left")
    canvas.port("ngate", "Metal2", edge_x0, lead.bottom, edge_x0 + TAP, lead.top)
    lead = gate_lead(canvas, pgate, edge_x1, "right")
    canvas.port("pgate", "Metal2", edge_x1 - TAP, lead.bottom, edge_x1, lead.top)

    canvas.port("iovss", "Metal1", outer_x0, outer_y0, outer_x1, outer_y0 + TAP)
    canvas.port("iovdd", "Metal1", ring_x0, ring_y1 - TAP, ring_x1, ring_y1)
    canvas.normalise()
    return canvas


def gate_lead(canvas, strip, x_edge, side):
    """Via1 at one end of a gate strip and a Metal2 lead from there to x_edge."""
    k = canvas.kit
    cut, space, end = k.rule("V1_a"), k.rule("V1_b"), max(k.rule("V1_c1"), k.rule("Vn_c1"))
    centre = canvas.snap((strip.bottom + strip.top) / 2)
    step = cut + space
    if side == "left":
        starts = [strip.left + end + i * step for i in range(GATE_VIAS)]
        inner = starts[-1] + cut + end
        lead = db.DBox(x_edge, centre - LEAD / 2, inner, centre + LEAD / 2)
    else:
        starts = [strip.right - end - cut - i * step for i in range(GATE_VIAS)]
        inner = starts[-1] - end
        lead = db.DBox(inner, centre - LEAD / 2, x_edge, centre + LEAD / 2)
    for x in starts:
        canvas.box("Via1", x, centre - cut / 2, x + cut, centre + cut / 2)
    canvas.box("Metal2", lead.left, lead.bottom, lead.right, lead.top)
    return lead
