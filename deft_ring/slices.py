"""Slice recipes and the footprints of the leaves they place."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import guard, kit_edge
from .kit import KitError
from .layout import DBU

# the largest spacing that applies to each drawn layer, by rule name, wells and implants to their
# neighbours included; half of it is kept from a slice's side edges and from the next leaf
SPACING_RULES = {
    "Activ.drawing": ("Act_b", "NW_c1", "NW_d1"),
    "GatPoly.drawing": ("Gat_b", "Gat_b1"),
    "Cont.drawing": ("Cnt_b", "Cnt_b1"),
    "NWell.drawing": ("NW_b", "NW_b1"),
    "pSD.drawing": ("pSD_b",),
    # nSD is drawn only over an rhigh body, identical to its pSD (Rhi.b), so it keeps pSD's space
    "nSD.drawing": ("pSD_b",),
    "ThickGateOx.drawing": ("TGO_b", "TGO_e"),
    "EXTBlock.drawing": ("EXTB_b",),
    "SalBlock.drawing": ("Sal_b",),
    "PolyRes.drawing": ("Rppd_b",),
    "Metal1.drawing": ("M1_b", "M1_e", "M1_f"),
    "Metal2.drawing": ("Mn_b", "Mn_e", "Mn_f"),
    "Metal3.drawing": ("Mn_b", "Mn_e", "Mn_f"),
    "Metal4.drawing": ("Mn_b", "Mn_e", "Mn_f"),
    "Metal5.drawing": ("Mn_b", "Mn_e", "Mn_f"),
    "TopMetal1.drawing": ("TM1_b",),
    "TopMetal2.drawing": ("TM2_b",),
    "Via1.drawing": ("V1_b", "V1_b1"),
    "Via2.drawing": ("Vn_b", "Vn_b1"),
    "Via3.drawing": ("Vn_b", "Vn_b1"),
    "Via4.drawing": ("Vn_b", "Vn_b1"),
    "TopVia1.drawing": ("TV1_b",),
    "TopVia2.drawing": ("TV2_b",),
}

# recognition, pin and text layers carry no spacing rule of their own
MARKERS = {
    "Recog.diode", "Recog.esd", "HeatTrans.drawing", "HeatRes.drawing", "Substrate.drawing", "TEXT.drawing",
    "DigiBnd.drawing", "DigiSub.drawing", "prBoundary.boundary", "GatPoly.pin",
} | {f"{metal}.{purpose}" for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
     for purpose in ("pin", "text")}

ROUTING_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def layer_spacing(kit, layer):
    """The largest spacing rule of a drawn layer; markers have none."""
    if layer in MARKERS:
        return 0.0
    if layer not in SPACING_RULES:
        raise KitError(f"layer {layer} has no spacing rule known to the slice placer")
    return max(kit.rule(name) for name in SPACING_RULES[layer])


@dataclass
class Footprint:
    """What the placer and router know of a leaf: its box, halos, ports and metal."""
    cell: str
    width: float
    height: float
    halo: float          # kept from other leaves and from the pad and core edges
    ports: dict          # pin -> list of (metal, DBox), in the leaf's own coordinates
    metal: dict          # metal -> list of (DBox, wide, pin or None) from the leaf's merged shapes
    edge: float = None   # kept from the side edges: the edge rule and the guard bands there

    def __post_init__(self):
        if self.edge is None:
            self.edge = self.halo


def drawn_layers(kit, canvas):
    """(kit layer name, region) of each layer drawn in a canvas, through its hierarchy."""
    names = {value: name for name, value in kit.layers.items()}
    layout, top = canvas.layout, canvas.top
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            continue
        name = names.get((info.layer, info.datatype))
        if name is None:
            raise KitError(f"{canvas.name}: GDS layer {info.layer}/{info.datatype} is not in the kit's layer table")
        yield name, region


def footprint(kit, canvas):
    """The footprint of a drawn, normalised leaf."""
    box = canvas.top.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise KitError(f"{canvas.name}: the leaf must start at the origin")

    keep = guard.keep(kit)
    halo = edge = 0.0
    metal = {}
    for name, region in drawn_layers(kit, canvas):
        space = layer_spacing(kit, name)
        if space > 0:
            extent = region.bbox().to_dtype(DBU)
            inset = min(extent.left - box.left, extent.bottom - box.bottom,
                        box.right - extent.right, box.top - extent.top)
            halo = max(halo, space / 2 - inset)
            edge = max(edge, keep.get(name, space / 2) - inset)
        metal_name = name.split(".")[0]
        if name.endswith(".drawing") and metal_name in ROUTING_LAYERS:
            metal[metal_name] = merged_rects(kit, region.merged(), metal_name, canvas.ports)

    return Footprint(canvas.name, box.width(), box.height(), ceil_grid(kit, halo), canvas.ports, metal,
                     ceil_grid(kit, max(halo, edge)))


def merged_rects(kit, region, metal, ports):
    """Rectangles of each merged polygon, each marked wide or not and with the port it carries."""
    if metal.startswith("Via"):
        return [(polygon.bbox().to_dtype(DBU), False, None) for polygon in region.each()]
    wide_limit = kit.rule("M1_f_w" if metal == "Metal1" else "Mn_f_w")
    shrink = int(round(wide_limit / 2 / DBU)) - 1
    rects = []
    for polygon in region.each():
        single = db.Region(polygon)
        wide = not single.sized(-shrink).is_empty()
        pin = None
        for name, pieces in ports.items():
            for layer, piece in pieces:
                if layer == metal and not single.interacting(db.Region(piece.to_itype(DBU))).is_empty():
                    pin = name
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            rects.append((part.bbox().to_dtype(DBU), wide, pin))
    return rects


def edge_clearance(kit, canvas, pitch):
    """Shapes of a built slice that come nearer a side edge than the edge rule lets them (guard.clearance).

    Exempt are the rails on the kit's bands, on their own metals, and the guard bands as guard.shapes
    draws them, on the layers that the kit's bands carry; the bands' contacts and ties keep the rule.
    Returns (layer, box) for each offending piece; a layer without a known rule raises KitError.
    """
    height = kit.slice_height
    clear = guard.clearance(kit)
    exempt = {}
    for rail in kit.bands.values():
        for metal, spans in rail.items():
            for low, high in spans:
                exempt.setdefault(f"{metal}.drawing", []).append(db.DBox(0, low, pitch, high))
    band_layers = {layer for band in kit_edge.read(kit).bands for layer in band.spans}
    for shape in guard.shapes(kit, pitch):
        if shape.layer in band_layers:
            exempt.setdefault(shape.layer, []).append(db.DBox(shape.x0, shape.y0, shape.x1, shape.y1))
    offending = []
    for name, region in drawn_layers(kit, canvas):
        if name in MARKERS:
            continue
        if name not in clear:
            raise KitError(f"layer {name} has no spacing rule known to the slice placer")
        keep = clear[name]
        if keep == 0:
            continue
        strips = db.Region(db.DBox(0, 0, keep, height).to_itype(DBU))
        strips += db.Region(db.DBox(pitch - keep, 0, pitch, height).to_itype(DBU))
        for box in exempt.get(name, []):
            strips -= db.Region(box.to_itype(DBU))
        for polygon in (region & strips).each():
            offending.append((name, polygon.bbox().to_dtype(DBU)))
    return offending


def ceil_grid(kit, value):
    grid = kit.rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


# recipes

@dataclass(frozen=True)
class Part:
    name: str
    cell: str
    mirror: bool = True   # the placer may mirror it about its vertical axis


@dataclass(frozen=True)
class NearPad:
    """The part's bottom lies within `within` um of the pad edge (y = 0)."""
    part: str
    within: float

    @property
    def label(self):
        return f"near_pad:{self.part}"


@dataclass(frozen=True)
class NearCore:
    """The part's top lies within `within` um of the core edge (y = slice height)."""
    part: str
    within: float

    @property
    def label(self):
        return f"near_core:{self.part}"


@dataclass(frozen=True)
class Above:
    """upper lies wholly above lower, halos apart."""
    lower: str
    upper: str

    @property
    def label(self):
        return f"above:{self.upper}>{self.lower}"


@dataclass(frozen=True)
class InBand:
    """The part lies inside the y span of the given rails' bands (core-side logic under vdd and vss).

    The bands are metal above the leaves, so no halo is kept from their edges.
    """
    part: str
    rails: tuple

    @property
    def label(self):
        return f"in_band:{self.part}"


@dataclass(frozen=True)
class Strap:
    """The part's pin reaches the nearest band of its rail above it as one Metal2 strap of the given width.

    No other leaf may stand between the part's top and the band, over the strap's width and the spacing
    on either side; the strap may lie anywhere along the pin's port.
    """
    part: str
    pin: str
    width: float

    @property
    def label(self):
        return f"strap:{self.part}.{self.pin}"


TIE = 1.0          # um, width of a Metal2 strap that joins two bands of one rail
STRAP_RUN = 4.0     # um of a strap that runs on into its band, over its Via2 array
STRAP_STEP = 1.0    # um between the positions the router tries for a strap along its port


@dataclass(frozen=True)
class Corridor:
    """The way of a strap that the placer keeps free of other parts.

    Across, it lies within the port's span [low, high] in the unmirrored part, is width wide (the strap
    and one router step) and keeps clear on either side. Along, it runs from start above the part's y
    up to end, in slice coordinates. A mirrored part moves the span by shift.
    """
    part: str
    low: float
    high: float
    width: float
    clear: float
    start: float
    end: float
    shift: float


@dataclass(frozen=True)
class TieWay:
    """The way of the Metal2 strap that joins two Metal3 bands of one rail inside the slice.

    Along, it is fixed: from a via landing inside the lower band to one inside the upper. Across, it may
    lie anywhere that a leaf's metal may, is width wide and keeps clear on either side.
    """
    net: str
    low: float        # bottom of the lower band
    high: float       # bottom of the upper band
    y0: float
    y1: float
    width: float
    clear: float
    edge: float

    @property
    def label(self):
        return f"way:tie:{self.net}:{self.low:g}-{self.high:g}"


def tie_ways(kit):
    """Every pair of neighbouring Metal3 bands of a rail, which the router joins by one strap of TIE."""
    landing = guard.landing(kit)
    clear = max(kit.rule("M1_f"), kit.rule("Mn_f")) / 2
    # a tie keeps what a leaf's metal keeps from the side edges, where the guard bands' ties stand
    sides = guard.keep(kit)
    edge = ceil_grid(kit, max(sides[f"{layer}.drawing"] for layer in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")))
    ways = []
    for rail, layers in kit.bands.items():
        spans = layers.get("Metal3", [])
        for (low, top), (high, _) in zip(spans, spans[1:]):
            ways.append(TieWay(rail, low, high, round(top - landing, 6), round(high + landing, 6), TIE, clear, edge))
    return ways


def strap_corridor(kit, recipe, footprints, strap):
    fp = footprints[strap.part]
    if strap.pin not in fp.ports:
        raise KitError(f"recipe {recipe.name}: {fp.cell} has no port {strap.pin} for {strap.label}")
    rail = next((net.name for net in recipe.nets if f"{strap.part}.{strap.pin}" in net.pins), None)
    if rail not in kit.bands:
        raise KitError(f"recipe {recipe.name}: {strap.label} is on {rail}, which has no band of the kit")
    _, port = fp.ports[strap.pin][0]
    width = strap.width + STRAP_STEP
    if port.width() < width - 1e-6:
        raise KitError(f"recipe {recipe.name}: the port {strap.part}.{strap.pin} is {port.width():g} um wide, "
                       f"under the {width:g} um that a strap of {strap.width:g} um needs")
    above = [low for low, _ in kit.bands[rail]["Metal3"] if low >= port.top]
    if not above:
        raise KitError(f"recipe {recipe.name}: no {rail} band lies above {strap.part}.{strap.pin}")
    clear = max(kit.rule("M1_f"), kit.rule("Mn_f")) / 2
    return Corridor(strap.part, port.left, port.right, width, clear, fp.height + fp.halo, min(above) + STRAP_RUN,
                    fp.width - port.left - port.right)


@dataclass(frozen=True)
class Net:
    name: str
    pins: tuple           # "part.pin" or a slice pin: "PAD", "CORE"
    weight: float = 1.0
    width: float = None   # strap width; None takes the layer's minimum
    supply: bool = False  # reaches its rail bands through via stacks


@dataclass(frozen=True)
class Recipe:
    name: str
    pad_class: str        # LEF CLASS PAD subclass
    parts: tuple
    nets: tuple
    intent: tuple = ()
    core_pins: tuple = ()  # nets that leave at the core edge on Metal2
    pad_net: str = None    # net of the bond-pad pin on the bottom edge
    pad_rail: str = None   # a supply pad's rail, which its bond pad carries up to the rail's band
    substrate: dict = field(default_factory=dict)  # part -> ground it taps, where that is not iovss


ESD_STRAP = 10.0   # um, the width of every routed strap that carries the zap current

INPUT_3V3 = Recipe(
    name="dr_input_3v3",
    pad_class="INPUT",
    parts=(
        Part("primary", "dr_diode_pn"),
        Part("driver", "dr_driver_hv"),
        Part("resistor", "dr_res_secondary"),
        Part("secondary", "dr_diode_secondary"),
        Part("receiver", "dr_schmitt_hv"),
    ),
    nets=(
        Net("pad", ("PAD", "primary.pad", "driver.pad", "resistor.pad"), weight=10.0, width=ESD_STRAP),
        Net("rxin", ("resistor.rxin", "secondary.rxin", "receiver.rxin"), weight=2.0),
        Net("p2c", ("receiver.p2c", "CORE")),
        Net("iovss", ("primary.iovss", "driver.iovss", "driver.ngate", "resistor.iovss", "secondary.iovss"),
            supply=True),
        Net("iovdd", ("primary.iovdd", "driver.iovdd", "driver.pgate", "secondary.iovdd", "receiver.iovdd"),
            supply=True),
        Net("vdd", ("receiver.vdd",), supply=True),
        Net("vss", ("receiver.vss",), supply=True),
    ),
    intent=(
        NearPad("primary", 20.0),
        Above("primary", "driver"),
        Above("primary", "resistor"),
        Above("driver", "resistor"),
        Above("driver", "secondary"),
        InBand("receiver", ("vdd", "vss")),
    ),
    core_pins=("p2c",),
    pad_net="pad",
    substrate={"receiver": "vss"},
)

# supply pads: the bond pad joins its rail on the top metals, the clamp of the rail's domain stands across
# the bands, and the anti-parallel pair near the pad edge reaches the vss band by a wide strap
RAIL_IOVDD = Recipe(
    name="dr_rail_iovdd",
    pad_class="POWER",
    parts=(
        Part("ap", "dr_diode_ap"),
        Part("clamp", "dr_clamp_hv"),
    ),
    nets=(
        Net("iovdd", ("clamp.iovdd",), supply=True),
        Net("iovss", ("clamp.iovss", "ap.iovss"), supply=True),
        Net("vss", ("ap.vss",), supply=True),
    ),
    intent=(
        NearPad("ap", 20.0),
        Strap("ap", "vss", ESD_STRAP),
        Above("ap", "clamp"),
    ),
    pad_rail="iovdd",
)

RAIL_VDD = Recipe(
    name="dr_rail_vdd",
    pad_class="POWER",
    parts=(
        Part("ap", "dr_diode_ap"),
        Part("clamp", "dr_clamp_lv"),
    ),
    nets=(
        Net("vdd", ("clamp.vdd",), supply=True),
        Net("vss", ("clamp.vss", "ap.vss"), supply=True),
        Net("iovss", ("ap.iovss",), supply=True),
    ),
    intent=(
        NearPad("ap", 20.0),
        Strap("ap", "vss", ESD_STRAP),
        NearCore("clamp", 2.0),
    ),
    pad_rail="vdd",
    substrate={"clamp": "vss"},
)

RECIPES = {recipe.name: recipe for recipe in (INPUT_3V3, RAIL_IOVDD, RAIL_VDD)}


def recipe(name):
    try:
        return RECIPES[name]
    except KeyError:
        raise KitError(f"no slice {name}; slices: {', '.join(sorted(RECIPES))}") from None
