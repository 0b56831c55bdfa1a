"""The kit's guard bands continued at a slice's side edges, and what the rest of the slice keeps from them.

At each side edge a slice draws every guard band of the kit (kit_edge.read) on the kit's heights: its
well or implant, Activ and Metal1 from the edge inward, contacts, and a tie from its Metal1 to a
Metal3 band of its rail, through a Via1, Metal2 and Via2 in place where that band lies over it, or
along a Metal2 strap to the nearest such band. A kit cell beside the slice then meets a band of its
own net, and a run of kit cells between two slices is never left with a floating band. A p+ band of a
ground other than the substrate's lies under the kit's digital marker, which gives its taps their own
substrate, as the core-side logic's.
"""

import math
from dataclasses import dataclass

from . import kit_edge
from .kit import KitError
from .kit_edge import PAIRS

SUBSTRATE_RAIL = "iovss"       # the rail that the substrate outside the digital marker belongs to
DIGITAL_MARKER = "DigiBnd.drawing"
# the same region for the kit's KLayout deck, which extracts cells that hold ESD devices: its pwell is cut at
# the DigiSub outline, as Magic's is at DigiBnd
DIGITAL_SUBSTRATE = "DigiSub.drawing"
WELLS = ("NWell.drawing",)
IMPLANTS = ("pSD.drawing",)


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None

    def mirrored(self, pitch):
        return Shape(self.layer, round(pitch - self.x1, 6), self.y0, round(pitch - self.x0, 6), self.y1, self.net)


def up(kit, value):
    grid = kit.rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def half_spacing(kit, layer):
    # slices imports this module for the leaves' edge halos, so its spacing table is read at call time
    from .slices import layer_spacing
    return layer_spacing(kit, layer) / 2


def clearance(kit):
    """The edge rule: layer -> um that a slice's shapes other than rails and guard bands keep from a side edge.

    The larger of half the layer's spacing, so that two slices abut, and the kit's need, so that any
    macro of sg13g2_io abuts.
    """
    needs = kit_edge.read(kit).needs
    table = {}
    for layer in PAIRS:
        half = half_spacing(kit, layer)
        need = needs[layer].clearance if layer in needs else 0.0
        table[layer] = up(kit, max(half, need))
    return table


def landing(kit):
    """The side of a square Metal2 landing that holds one Via1 or Via2 and meets Metal2's minimum area."""
    via = max(kit.rule("V1_a"), kit.rule("Vn_a")) + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    return up(kit, max(via, math.sqrt(kit.rule("Mn_d"))))


def left_edge(kit):
    """The guard bands at a slice's left edge, with their contacts and ties, as Shapes on the kit's layers."""
    edge = kit_edge.read(kit)
    clear = clearance(kit)
    bands_m3 = {rail: layers.get("Metal3", []) for rail, layers in kit.bands.items()}
    cut, space, enclose = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
    side = landing(kit)
    v1, v2 = kit.rule("V1_a"), kit.rule("Vn_a")
    tie_x = up(kit, max(clear["Metal2.drawing"], clear["Via1.drawing"] - (side - v1) / 2,
                        clear["Via2.drawing"] - (side - v2) / 2))
    step = round(side + kit.rule("Mn_b"), 6)
    shapes, ties = [], []
    for band in edge.bands:
        net = band.rail
        low, high = band.metal
        m_low, m_high = metal_span(kit, band)
        # each tie takes the first column in which its Metal2 keeps clear of the other nets' ties
        column = 0
        while True:
            x = round(tie_x + column * step, 6)
            found = tie(kit, band, (m_low, m_high), bands_m3.get(net, []), x, side)
            strap = found[0]
            if not any(other.net != net and other.x0 == strap.x0 and other.y0 < strap.y1 + kit.rule("Mn_b")
                       and strap.y0 < other.y1 + kit.rule("Mn_b") for other in ties):
                break
            column += 1
        ties.append(strap)
        shapes += found
        shapes.append(Shape("Metal1.drawing", 0.0, m_low, strap.x1, m_high, net))
        if "Activ.drawing" not in band.spans:
            raise KitError(f"the kit's guard band at {low:g} to {high:g} um has no Activ at the edge")
        # the band's Activ stays inside its own well or implant at the slice's edge, where these end,
        # and an Activ space from the kit's, which may run to the edge
        wells = [layer for layer in WELLS if layer in band.spans]
        inner = kit.rule("NW_e") if wells else kit.rule("pSD_c1")
        a_x0 = up(kit, max(inner, kit.rule("Act_b") - band.reach["Activ.drawing"],
                           clear["Cont.drawing"] - enclose))
        a_x1 = round(a_x0 + 2 * enclose + cut, 6)
        for a_low, a_high in band.spans["Activ.drawing"]:
            # a thin band's Activ grows about its centre to the least Activ area (Act.d)
            grow = max(0.0, up(kit, (kit.rule("Act_d") / (a_x1 - a_x0) - (a_high - a_low)) / 2))
            a_low, a_high = round(a_low - grow, 6), round(a_high + grow, 6)
            shapes.append(Shape("Activ.drawing", a_x0, a_low, a_x1, a_high, net))
            y0, y1 = max(a_low, m_low) + enclose, min(a_high, m_high) - enclose
            count = int(math.floor((y1 - y0 + space) / (cut + space) + 1e-9))
            if count < 1:
                raise KitError(f"no contact fits the kit's guard band at {a_low:g} to {a_high:g} um")
            start = y0 + round(((y1 - y0) - (count * cut + (count - 1) * space)) / 2 / kit.rule("grid")) \
                * kit.rule("grid")
            x = round(a_x0 + enclose, 6)
            for index in range(count):
                y = round(start + index * (cut + space), 6)
                shapes.append(Shape("Cont.drawing", x, y, round(x + cut, 6), round(y + cut, 6), net))
        for layer in WELLS:
            for w_low, w_high in band.spans.get(layer, []):
                depth = up(kit, max(band.reach[layer], a_x1 + kit.rule("NW_e")))
                shapes.append(Shape(layer, 0.0, w_low, depth, w_high, net))
        for layer in IMPLANTS:
            for p_low, p_high in band.spans.get(layer, []):
                depth = up(kit, max(band.reach[layer], a_x1 + kit.rule("pSD_c1")))
                shapes.append(Shape(layer, 0.0, p_low, depth, p_high, net))
                if net != SUBSTRATE_RAIL and not any(w in band.spans for w in WELLS):
                    shapes.append(Shape(DIGITAL_MARKER, 0.0, p_low, depth, p_high, net))
                    shapes.append(Shape(DIGITAL_SUBSTRATE, 0.0, p_low, depth, p_high, net))
    return shapes


def metal_span(kit, band):
    """The band's Metal1 in a slice: at least a landing high, centred on the kit's."""
    low, high = band.metal
    grow = max(0.0, (landing(kit) - (high - low)) / 2)
    return round(low - grow, 6), round(high + grow, 6)


def tie(kit, band, metal, targets, x, side):
    """Via1, Metal2 and Via2 from the band's Metal1 to a Metal3 band of its rail: in place, or by a strap."""
    net = band.rail
    low, high = metal
    if not targets:
        raise KitError(f"the {net} rail of the kit's guard band at {low:g} to {high:g} um has no Metal3 band")
    v1, v2 = kit.rule("V1_a"), kit.rule("Vn_a")
    x1 = round(x + side, 6)

    def cut(layer, size, y_centre):
        half = size / 2
        centre = x + side / 2
        return Shape(layer, round(centre - half, 6), round(y_centre - half, 6), round(centre + half, 6),
                     round(y_centre + half, 6), net)

    over = [(max(low, t_low), min(high, t_high)) for t_low, t_high in targets]
    over = [(a, b) for a, b in over if b - a >= side - 1e-9]
    if over:
        a, b = max(over, key=lambda span: span[1] - span[0])
        y = round((a + b) / 2, 3)
        return [Shape("Metal2.drawing", x, round(y - side / 2, 6), x1, round(y + side / 2, 6), net),
                cut("Via1.drawing", v1, y), cut("Via2.drawing", v2, y)]

    def distance(target):
        t_low, t_high = target
        return max(t_low - high, low - t_high)
    t_low, t_high = min(targets, key=distance)
    # the Via1 sits in the landing nearest the target within the band's Metal1, the Via2 a landing
    # into the target band, and the strap joins the two landings
    if t_low + t_high > low + high:
        via1 = (max(low, high - side) + high) / 2
        via2 = t_low + side / 2
    else:
        via1 = (low + min(high, low + side)) / 2
        via2 = t_high - side / 2
    via1, via2 = round(via1, 3), round(via2, 3)
    y0, y1 = min(via1, via2) - side / 2, max(via1, via2) + side / 2
    return [Shape("Metal2.drawing", x, round(y0, 6), x1, round(y1, 6), net),
            cut("Via1.drawing", v1, via1), cut("Via2.drawing", v2, via2)]


def shapes(kit, pitch):
    """The guard bands at both side edges of a slice of the given pitch."""
    left = left_edge(kit)
    return left + [shape.mirrored(pitch) for shape in left]


def keep(kit):
    """layer -> um that a leaf's shapes keep from a side edge: the edge rule, and the spacing to the bands."""
    clear = clearance(kit)
    table = dict(clear)
    for shape in left_edge(kit):
        for layer, kits in PAIRS.items():
            if shape.layer not in kits:
                continue
            rules = kits[shape.layer]
            if isinstance(rules[0], tuple):
                rules = rules[0]     # the bands and ties are narrower than the wide-metal limit
            space = max(kit.rule(rule) for rule in rules)
            table[layer] = up(kit, max(table[layer], shape.x1 + space))
    return table
