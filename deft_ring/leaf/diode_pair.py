"""Striped p+/NWell and n+/substrate antenna-diode pair with guard rings."""

from dataclasses import dataclass

import klayout.db as db

from ..layout import Canvas, ring

# design values, each above the kit's minimum
TAP = 0.78           # tap and guard-ring width: two contact columns
GAP = 0.60           # diode Activ to tap Activ, over pSD_c + pSD_d
WELL_OVER = 0.50     # NWell beyond the n+ guard ring, over NW_e
WELL_GAP = 0.80      # NWell to the outer p+ ring, over NW_f


@dataclass(frozen=True)
class DiodePair:
    cell: str
    signal: str          # the net on both diodes: pad for the primary pair
    stripe_width: float  # PCell w, across the stripe
    stripe_length: float  # PCell l, along the stripe
    stripes: int         # stripes of each diode
    well: str = "iovdd"  # net of the n+ comb; on the ring's own net the comb is joined to the ring

    @property
    def stripe_area(self):
        return self.stripe_width * self.stripe_length

    @property
    def area(self):
        """Drawn junction area of each diode in um2."""
        return self.stripes * self.stripe_area

    @property
    def perimeter(self):
        """Drawn junction perimeter of each diode in um."""
        return self.stripes * 2 * (self.stripe_width + self.stripe_length)


PRIMARY = DiodePair("dr_diode_pn", "pad", 1.26, 26.5, 6)
SECONDARY = DiodePair("dr_diode_secondary", "rxin", 1.26, 26.5, 1)
# anti-parallel pair between the two grounds of a rail slice: vss on the stripes, iovss on both rings
ANTI_PARALLEL = DiodePair("dr_diode_ap", "vss", 1.26, 26.5, 3, well="iovss")


def draw(kit, pair):
    canvas = Canvas(kit, pair.cell)
    window = pair.stripe_width + 2 * GAP
    pitch = window + TAP

    # n+ comb of the p+/NWell diode, its well and the outer p+ ring's inner height
    comb_width = TAP + pair.stripes * pitch
    comb_height = 2 * TAP + pair.stripe_length + 2 * GAP
    well_width = comb_width + 2 * WELL_OVER
    well_height = comb_height + 2 * WELL_OVER
    inner_height = well_height + 2 * WELL_GAP
    height = inner_height + 2 * TAP

    # outer p+ ring: windows for the n+ stripes, then one for the NWell block
    bars = [TAP + window + i * pitch for i in range(pair.stripes)]
    width = bars[-1] + TAP + well_width + 2 * WELL_GAP + TAP
    p_windows = ring(canvas, "p", 0, 0, width, height, TAP, bars)

    stripe_y0 = canvas.snap((height - pair.stripe_length) / 2)
    stripes = [place_stripe(canvas, "dantenna", pair, w.left + GAP, stripe_y0) for w in p_windows[:pair.stripes]]

    well_x0 = p_windows[-1].left + WELL_GAP
    well_y0 = TAP + WELL_GAP
    comb_x0, comb_y0 = well_x0 + WELL_OVER, well_y0 + WELL_OVER
    canvas.box("NWell", well_x0, well_y0, well_x0 + well_width, well_y0 + well_height)
    n_bars = [comb_x0 + TAP + window + i * pitch for i in range(pair.stripes - 1)]
    n_windows = ring(canvas, "n", comb_x0, comb_y0, comb_x0 + comb_width, comb_y0 + comb_height, TAP, n_bars)
    stripes += [place_stripe(canvas, "dpantenna", pair, w.left + GAP, stripe_y0) for w in n_windows]

    # Metal1 over each whole stripe gives the contacts the end-of-line enclosure (M1.c1) that the PCell lacks
    for activ in stripes:
        canvas.box("Metal1", activ.left, activ.bottom, activ.right, activ.top)
        canvas.via1(activ.left, activ.bottom, activ.right, activ.top)

    plate = (stripes[0].left, stripe_y0, stripes[-1].right, stripe_y0 + pair.stripe_length)
    plate = tuple(canvas.snap(v) for v in plate)
    canvas.box("Metal2", *plate)
    canvas.port(pair.signal, "Metal2", *plate)
    canvas.port("iovss", "Metal1", 0, 0, width, TAP)
    # the well tie's port is the comb's top bar, so that a wide strap can leave it towards the core
    comb_y1 = comb_y0 + comb_height
    canvas.port(pair.well, "Metal1", comb_x0, comb_y1 - TAP, comb_x0 + comb_width, comb_y1)
    if pair.well == "iovss":
        canvas.box("Metal1", comb_x0, comb_y1 - TAP, comb_x0 + comb_width, height)
    canvas.normalise()
    return canvas


def place_stripe(canvas, device, pair, x, y):
    """One diode stripe; the PCell's Activ spans (0, 0) to (w, l) in its own frame."""
    canvas.pcell(device, {"w": f"{pair.stripe_width}u", "l": f"{pair.stripe_length}u"}, x, y)
    x, y = canvas.snap(x), canvas.snap(y)
    return db.DBox(x, y, x + pair.stripe_width, y + pair.stripe_length)
