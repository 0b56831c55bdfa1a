"""The kit's IO cells at their side edges, read from sg13g2_io's GDS and LEF at build time.

Two things are read. The guard bands: the shapes below Metal2 that the kit's pad carries across its
side edges (NWell, Activ, pSD and Metal1 at fixed heights), each with the rail that a kit pad ties it
to, which a slice continues at both its side edges. The clearance: for each drawn layer, how far a
slice's shapes other than those bands and the rails keep from a side edge so that any macro of
sg13g2_io may stand beside it. That is the kit shape's signed distance to its own edge (positive
across it) plus the spacing that applies between the two layers, the wide-metal spacing where the kit
shape is wide, and NW.b1 between wells, whose nets a slice cannot know to be the same.
"""

from dataclasses import dataclass

import klayout.db as db

from .kit import IO_LIBRARY, PITCH_MACRO, RAILS, KitError, read_io_lef

# The spacing between a kit shape on one layer and a slice shape on another, by rule name in the
# SG13_dev table: slice layer -> {kit layer: (rules, rules where the kit shape is wide)}.
# Wells of two cells are taken to be on different nets (NW.b1); Activ keeps from a well the larger of
# the n+ and p+ tie spacings inside thick oxide (NW.d1, NW.f1), which cover those outside it.
PAIRS = {
    "NWell.drawing": {"NWell.drawing": ("NW_b1",), "Activ.drawing": ("NW_d1", "NW_f1")},
    "Activ.drawing": {"Activ.drawing": ("Act_b",), "NWell.drawing": ("NW_d1", "NW_f1"),
                      "pSD.drawing": ("pSD_d",), "ThickGateOx.drawing": ("TGO_b",)},
    "pSD.drawing": {"pSD.drawing": ("pSD_b",), "Activ.drawing": ("pSD_d",)},
    # nSD is drawn only over an rhigh body, identical to its pSD (Rhi.b), so it keeps pSD's space
    "nSD.drawing": {"nSD.drawing": ("pSD_b",), "pSD.drawing": ("pSD_b",)},
    "ThickGateOx.drawing": {"ThickGateOx.drawing": ("TGO_e",), "Activ.drawing": ("TGO_b",)},
    "GatPoly.drawing": {"GatPoly.drawing": ("Gat_b",)},
    "Cont.drawing": {"Cont.drawing": ("Cnt_b",)},
    "EXTBlock.drawing": {"EXTBlock.drawing": ("EXTB_b",)},
    "SalBlock.drawing": {"SalBlock.drawing": ("Sal_b",)},
    "PolyRes.drawing": {"PolyRes.drawing": ("Rppd_b",)},
    "Metal1.drawing": {"Metal1.drawing": (("M1_b",), ("M1_f",))},
    "Via1.drawing": {"Via1.drawing": ("V1_b",)},
    "TopMetal1.drawing": {"TopMetal1.drawing": ("TM1_b",)},
    "TopMetal2.drawing": {"TopMetal2.drawing": ("TM2_b",)},
    "TopVia1.drawing": {"TopVia1.drawing": ("TV1_b",)},
    "TopVia2.drawing": {"TopVia2.drawing": ("TV2_b",)},
}
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    PAIRS[f"{_metal}.drawing"] = {f"{_metal}.drawing": (("Mn_b",), ("Mn_f",))}
for _via in ("Via2", "Via3", "Via4"):
    PAIRS[f"{_via}.drawing"] = {f"{_via}.drawing": ("Vn_b",)}

# the guard bands lie below Metal2; their Metal1 carries each band's net
BAND_METAL = "Metal1"
WIDE = {"Metal1": "M1_f_w", "Metal2": "Mn_f_w", "Metal3": "Mn_f_w", "Metal4": "Mn_f_w", "Metal5": "Mn_f_w"}
BOUNDARY = "prBoundary.boundary"
# a kit shape further inside its cell than the widest spacing in PAIRS cannot constrain a neighbour
WINDOW = 3.0
SLIVER = 1      # database units: the strip along an edge in which the cross-section is read


@dataclass(frozen=True)
class Band:
    """A guard band that the kit's cells carry across their side edges."""
    rail: str
    metal: tuple        # (y0, y1) of its Metal1 at the edge
    spans: dict         # layer -> list of (y0, y1) at the edge, Metal1 included
    reach: dict         # layer -> how far the kit's shapes of the band cross the edge, um


@dataclass(frozen=True)
class Need:
    """The clearance of one layer from a side edge and what sets it."""
    layer: str
    clearance: float    # um from the side edge
    macro: str          # the kit cell whose shape sets it
    edge: str
    kit_layer: str
    reach: float        # the kit shape's signed distance across its edge, um
    rule: str


@dataclass(frozen=True)
class Edge:
    bands: tuple        # Band
    needs: dict         # slice layer -> Need


def gds_path(kit):
    return kit.root / "libs.ref" / IO_LIBRARY / "gds" / f"{IO_LIBRARY}.gds"


def lef_path(kit):
    return kit.root / "libs.ref" / IO_LIBRARY / "lef" / f"{IO_LIBRARY}.lef"


_READ = {}


def read(kit):
    """The kit's edge bands and clearances, read once for each kit folder."""
    key = str(kit.root)
    if key not in _READ:
        _READ[key] = read_edge(kit)
    return _READ[key]


def read_edge(kit):
    io = read_io_lef(lef_path(kit))
    layout = read_gds(gds_path(kit))
    names = {value: name for name, value in kit.layers.items()}
    macros = [name for name in sorted(io.macros) if name.startswith("sg13g2_")]
    missing = [name for name in macros if not layout.has_cell(name)]
    if missing:
        raise KitError(f"{gds_path(kit)}: no cell for the LEF macros {', '.join(missing)}")
    if PITCH_MACRO not in macros:
        raise KitError(f"{lef_path(kit)}: MACRO {PITCH_MACRO} is missing")
    bands = read_bands(kit, io, layout, names)
    return Edge(bands=tuple(bands), needs=read_needs(kit, io, layout, names, macros))


def read_gds(path):
    if not path.is_file():
        raise KitError(f"the kit's IO GDS is missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"the kit's IO GDS cannot be read: {path}: {error}") from None
    return layout


def layer_regions(layout, cell, names):
    """kit layer name -> merged region of a cell through its hierarchy; unnamed GDS layers are skipped."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            found[name] = region.merged()
    return found


def boundary(kit, layout, cell, regions):
    if BOUNDARY not in regions or regions[BOUNDARY].is_empty():
        raise KitError(f"{gds_path(kit)}: {cell.name} has no {BOUNDARY}")
    return regions[BOUNDARY].bbox()


def abutting_edges(macro):
    """The sides of a macro that every rail's pins reach: left and right for a pad or filler, right and top
    for the corner. A supply pad's own rail also reaches its bottom edge, through its bond pad."""
    reached = {}
    for rail in RAILS:
        for _, rect in macro.pins.get(rail, []):
            for edge, touches in (("left", abs(rect.x0) < 1e-6), ("right", abs(rect.x1 - macro.width) < 1e-6),
                                  ("top", abs(rect.y1 - macro.height) < 1e-6), ("bottom", abs(rect.y0) < 1e-6)):
                if touches:
                    reached.setdefault(edge, set()).add(rail)
    edges = {edge for edge, rails in reached.items() if rails == set(RAILS)}
    if not edges:
        raise KitError(f"{macro.name}: no edge of the cell is reached by the pins of all of {', '.join(RAILS)} "
                       "in the kit's LEF")
    return sorted(edges)


def turned(region, box, edge):
    """The region in a frame where the given edge is a right edge at x = 0 and the cell lies at x < 0."""
    if edge == "right":
        trans = db.Trans(db.Vector(-box.right, 0))
    elif edge == "left":
        trans = db.Trans(db.Trans.M90, db.Vector(box.left, 0))
    elif edge == "top":
        # a quarter turn clockwise takes the top edge to the right
        trans = db.Trans(db.Trans.R270, db.Vector(-box.top, 0))
    else:
        trans = db.Trans(db.Trans.R90, db.Vector(box.bottom, 0))
    return region.transformed(trans)


def read_needs(kit, io, layout, names, macros):
    """Each slice layer's clearance: the largest over every macro's abutting edges of reach plus spacing."""
    dbu = layout.dbu
    window = int(round(WINDOW / dbu))
    # a kit shape is judged wide on what lies within this much of its edge, which holds a square of the
    # wide-metal limit beside any shape that reaches the window
    depth = int(round((WINDOW + 2 * max(kit.rule(rule) for rule in WIDE.values())) / dbu))
    indexes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if any(name in kits for kits in PAIRS.values()):
            indexes[name] = index
    rules = {layer: {kit_layer: tuple(max((kit.rule(r), r) for r in names_) for names_ in
                                      (found if isinstance(found[0], tuple) else (found, found)))
                     for kit_layer, found in kits.items()}
             for layer, kits in PAIRS.items()}
    needs = {}
    for name in macros:
        cell = layout.cell(name)
        box = boundary(kit, layout, cell, {BOUNDARY: db.Region(
            cell.begin_shapes_rec(layout.layer(*kit.layer(BOUNDARY))))})
        for edge in abutting_edges(io.macros[name]):
            clip = edge_box(box, edge, depth)
            for kit_layer, index in indexes.items():
                region = db.Region(cell.begin_shapes_rec_touching(index, clip))
                if region.is_empty():
                    continue
                metal = kit_layer.split(".")[0]
                near = turned(region, box, edge) & db.Region(db.Box(-window, -10 ** 9, 10 ** 9, 10 ** 9))
                if near.is_empty():
                    continue
                # the largest reach of any shape, and of the wide ones alone
                reaches = [(near.bbox().right, False)]
                if metal in WIDE:
                    shrink = int(round(kit.rule(WIDE[metal]) / 2 / dbu))
                    wide = turned(region & db.Region(clip), box, edge).merged()
                    wide = wide.interacting(wide.sized(-shrink)) & near
                    if not wide.is_empty():
                        reaches.append((wide.bbox().right, True))
                for reach, is_wide_shape in reaches:
                    for layer, kits in rules.items():
                        if kit_layer not in kits:
                            continue
                        space, rule = kits[kit_layer][1 if is_wide_shape else 0]
                        value = round(reach * dbu + space, 6)
                        if layer not in needs or value > needs[layer].clearance + 1e-9:
                            needs[layer] = Need(layer, value, name, edge, kit_layer, round(reach * dbu, 6), rule)
    return needs


def edge_box(box, edge, depth):
    """The strip of a cell within depth of one edge, and as far past it as any shape reaches."""
    far = 10 * depth
    if edge == "right":
        return db.Box(box.right - depth, box.bottom - far, box.right + far, box.top + far)
    if edge == "left":
        return db.Box(box.left - far, box.bottom - far, box.left + depth, box.top + far)
    if edge == "top":
        return db.Box(box.left - far, box.top - depth, box.right + far, box.top + far)
    return db.Box(box.left - far, box.bottom - far, box.right + far, box.bottom + depth)


def cross_section(region, x, dbu):
    """(y0, y1) spans of a region along the vertical line just inside x, in um."""
    strip = db.Region(db.Box(x - SLIVER, -10 ** 9, x, 10 ** 9)) if x > 0 else \
        db.Region(db.Box(x, -10 ** 9, x + SLIVER, 10 ** 9))
    return sorted((round(p.bbox().bottom * dbu, 6), round(p.bbox().top * dbu, 6))
                  for p in (region & strip).merged().each())


def read_bands(kit, io, layout, names):
    """The pitch macro's shapes below the rails that cross or touch both side edges, grouped under their Metal1."""
    from .slices import MARKERS

    cell = layout.cell(PITCH_MACRO)
    regions = layer_regions(layout, cell, names)
    box = boundary(kit, layout, cell, regions)
    dbu = layout.dbu
    above = {f"{name}.drawing" for name in CONDUCTORS[CONDUCTORS.index(BAND_METAL) + 1:]}
    sections = {}
    reach = {}
    for layer, region in regions.items():
        if layer in MARKERS or layer == BOUNDARY or not layer.endswith(".drawing"):
            continue
        if layer in above:
            continue
        left, right = cross_section(region, box.left, dbu), cross_section(region, box.right, dbu)
        if left != right:
            raise KitError(f"{gds_path(kit)}: {PITCH_MACRO} has {layer} at its left edge at {left} "
                           f"and at its right edge at {right}, so its bands are not one profile")
        if left:
            sections[layer] = left
            reaches = [round(max(p.bbox().right for p in turned(region, box, edge).each()
                                 if p.bbox().right >= 0) * dbu, 6) for edge in ("left", "right")]
            if reaches[0] != reaches[1]:
                raise KitError(f"{gds_path(kit)}: {PITCH_MACRO}'s {layer} reaches {reaches[0]:g} um across its "
                               f"left edge and {reaches[1]:g} um across its right edge, so its bands are not one "
                               "profile")
            reach[layer] = reaches[0]
    metal = f"{BAND_METAL}.drawing"
    if metal not in sections:
        raise KitError(f"{gds_path(kit)}: {PITCH_MACRO} carries no {BAND_METAL} across its side edges")

    rails = band_rails(kit, io, layout, names, sections[metal])
    bands = []
    for span, rail in zip(sections[metal], rails):
        spans = {layer: [s for s in found if s[0] < span[1] and span[0] < s[1]] for layer, found in sections.items()}
        bands.append(Band(rail, span, {layer: found for layer, found in spans.items() if found},
                          {layer: reach[layer] for layer, found in spans.items() if found}))
    claimed = {(layer, s) for band in bands for layer, found in band.spans.items() for s in found}
    stray = [(layer, s) for layer, found in sections.items() for s in found if (layer, s) not in claimed]
    if stray:
        raise KitError(f"{gds_path(kit)}: {PITCH_MACRO} carries shapes across its edges under no Metal1 band: "
                       + ", ".join(f"{layer} {s[0]:g} to {s[1]:g}" for layer, s in stray))
    return bands


CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def band_rails(kit, io, layout, names, spans):
    """The rail of each Metal1 band: the rail pin that its net reaches inside a kit pad.

    A band left unjoined in one pad is tied in another (the NWell bands only in sg13g2_IOPadIOVdd); every
    pad that ties a band must tie it to the same rail.
    """
    found = [set() for _ in spans]
    pads = [name for name in sorted(io.macros) if name.startswith("sg13g2_IOPad")]
    for name in pads:
        macro = io.macros[name]
        # flat, so that every probe answers with a net of the pad itself
        flat = db.Layout()
        flat.dbu = layout.dbu
        cell = flat.create_cell(name)
        cell.copy_tree(layout.cell(name))
        cell.flatten(True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        layers = {}
        for metal in CONDUCTORS:
            number, datatype = kit.layer(f"{metal}.drawing")
            layers[metal] = l2n.make_layer(flat.layer(number, datatype), metal)
            l2n.connect(layers[metal])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.extract_netlist()

        def net(metal, x, y):
            found_net = l2n.probe_net(layers[metal], db.DPoint(x, y))
            return None if found_net is None else found_net.cluster_id

        pins = {}
        for rail in RAILS:
            for metal, rect in macro.pins.get(rail, []):
                if metal in layers:
                    probe = net(metal, (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
                    if probe is not None:
                        pins.setdefault(probe, set()).add(rail)
        for index, (low, high) in enumerate(spans):
            probe = net(BAND_METAL, 0.0005, (low + high) / 2)
            if probe in pins:
                found[index] |= pins[probe]
    rails = []
    for (low, high), tied in zip(spans, found):
        if len(tied) != 1:
            raise KitError(f"{gds_path(kit)}: the Metal1 band at {low:g} to {high:g} um is tied to "
                           + (f"more than one rail ({', '.join(sorted(tied))})" if tied else "no rail in any pad"))
        rails.append(tied.pop())
    return rails
