"""A slice from its recipe: leaves placed and wired, rails on the kit's bands, the bond-pad pin and the core pins."""

import time
from dataclasses import dataclass

import klayout.db as db

from . import guard
from . import place as placer
from . import route as router
from .kit import KitError
from .layout import Canvas
from .leaf import LEAVES
from .slices import Strap, ceil_grid, footprint, tie_ways

# the metal stack of the rails and the pad pin, each with the cut below it:
# (metal, cut from the metal below, cut size rule, pitch of single cuts, enclosure rules below and above)
STACK = (
    ("Metal3", "Via2", "Vn_a", 2.0, ("Vn_c1", "Vn_c1")),
    ("Metal4", "Via3", "Vn_a", 2.0, ("Vn_c1", "Vn_c1")),
    ("Metal5", "Via4", "Vn_a", 2.0, ("Vn_c1", "Vn_c1")),
    ("TopMetal1", "TopVia1", "TV1_a", 2.0, ("TV1_c", "TV1_d")),
    ("TopMetal2", "TopVia2", "TV2_a", 3.0, ("TV2_c", "TV2_d")),
)
FINGER = 2.0          # um, width of a Metal4 finger that joins a rail's Metal3 band to its Metal4 band
FINGER_STEP = 10.0    # um between fingers of the two core rails
DIGITAL_MARKER = guard.DIGITAL_MARKER
# um between the strips of a supply pad's TopMetal2 plate: over TM2.b, the recommended space beside lines
# over 5 um wide that run side by side for more than 50 um (TM2.bR), which the PCell rule table lacks
PLATE_GAP = 5.0


@dataclass
class Slice:
    canvas: Canvas
    placement: dict
    wires: list
    status: str
    seconds: dict


def draw_leaves(kit, recipe, drawn=None):
    """The recipe's leaves, each drawn once into drawn (by cell), and each part's footprint."""
    drawn = {} if drawn is None else drawn
    canvases, prints = {}, {}
    for part in recipe.parts:
        if part.cell not in canvases:
            if part.cell not in LEAVES:
                raise KitError(f"recipe {recipe.name}: no leaf generator for {part.cell}")
            if part.cell not in drawn:
                drawn[part.cell] = LEAVES[part.cell].draw(kit)
            canvases[part.cell] = drawn[part.cell]
            prints[part.cell] = footprint(kit, canvases[part.cell])
    return canvases, {part.name: prints[part.cell] for part in recipe.parts}


def net_of(recipe):
    """part.pin -> net."""
    table = {}
    for net in recipe.nets:
        for pin in net.pins:
            table[pin] = net.name
    return table


def placing(placed, width):
    """The transformation of a placed leaf: mirrored about its vertical axis where the placer chose so."""
    if placed.mirror:
        return db.DTrans(db.DTrans.M90, db.DVector(placed.x + width, placed.y))
    return db.DTrans(db.DVector(placed.x, placed.y))


def moved(box, placed, width):
    """A leaf box in slice coordinates."""
    box = box.transformed(placing(placed, width))
    return round(box.left, 6), round(box.bottom, 6), round(box.right, 6), round(box.top, 6)


def pad_bar(kit, pitch):
    """The bond-pad pin: the kit's x inset from both sides, on the bottom edge."""
    inset = kit.pad_pin.x0
    return router.Rect("Metal2", inset, kit.pad_pin.y0, pitch - inset, kit.pad_pin.y1)


def build(kit, recipe, pitch, leaves=None):
    """Place, wire and draw a slice at a pitch; return the Slice."""
    seconds = {}
    start = time.perf_counter()
    canvases, footprints = leaves or draw_leaves(kit, recipe)
    placement = placer.place(kit, recipe, footprints, pitch)
    seconds["place"] = time.perf_counter() - start

    nets = net_of(recipe)
    world = router.World(kit, pitch, wide_nets=[net.name for net in recipe.nets if net.width])
    for shape in guard.shapes(kit, pitch):
        metal = shape.layer.split(".")[0]
        if metal in router.ROUTED:
            world.add(router.Fixed(router.Rect(metal, shape.x0, shape.y0, shape.x1, shape.y1), shape.net))
    for rail, layers in kit.bands.items():
        for low, high in layers.get("Metal3", []):
            world.add(router.Fixed(router.Rect("Metal3", 0, low, pitch, high), rail, wide=True))
    bar = pad_bar(kit, pitch)
    pad = recipe.pad_rail or recipe.pad_net
    world.add(router.Fixed(bar, pad, wide=True))
    world.add(router.Fixed(router.Rect("Metal3", bar.x0, bar.y0, bar.x1, bar.y1), pad, wide=True))

    pins = []
    for part in recipe.parts:
        fp, placed = footprints[part.name], placement[part.name]
        for metal, rects in fp.metal.items():
            for box, wide, pin in rects:
                net = nets.get(f"{part.name}.{pin}") if pin else None
                world.add(router.Fixed(router.Rect(metal, *moved(box, placed, fp.width)), net, wide))
        for pin, shapes in fp.ports.items():
            net = nets.get(f"{part.name}.{pin}")
            if net is None:
                continue
            metal, box = shapes[0]
            access = [router.Rect(m, *moved(b, placed, fp.width))
                      for m, rects in fp.metal.items() for b, _, p in rects if p == pin]
            pins.append(router.Pin(net, f"{part.name}.{pin}", router.Rect(metal, *moved(box, placed, fp.width)),
                                   access))

    specs = {}
    bands = {}
    for net in recipe.nets:
        straps = {f"{rule.part}.{rule.pin}": rule.width for rule in recipe.intent
                  if isinstance(rule, Strap) and f"{rule.part}.{rule.pin}" in net.pins}
        specs[net.name] = {"supply": net.supply, "pad": net.name == recipe.pad_net, "width": net.width,
                           "core": net.name in recipe.core_pins, "weight": net.weight, "straps": straps}
        if net.supply:
            bands[net.name] = kit.bands[net.name]["Metal3"]
    start = time.perf_counter()
    # every rail's Metal3 bands are joined inside each slice, those of rails that no leaf uses included,
    # because a supply pad's plate cuts the other rails' TopMetal2 bands
    wires, status = router.route(world, pins, bands, kit.slice_height, specs, ties=tie_ways(kit))
    seconds["route"] = time.perf_counter() - start

    canvas = draw(kit, recipe, pitch, canvases, footprints, placement, wires, bar)
    return Slice(canvas, placement, wires, status, seconds)


def draw(kit, recipe, pitch, canvases, footprints, placement, wires, bar):
    canvas = Canvas(kit, recipe.name)
    layout = canvas.layout

    # leaves as subcells, mirrored about their vertical axis where the placer chose so
    copies = {}
    for part in recipe.parts:
        if part.cell not in copies:
            cell = layout.create_cell(part.cell)
            cell.copy_tree(canvases[part.cell].top)
            copies[part.cell] = cell
        fp, placed = footprints[part.name], placement[part.name]
        canvas.top.insert(db.DCellInstArray(copies[part.cell].cell_index(), placing(placed, fp.width)))
        if part.name in recipe.substrate:
            x0, y0, x1, y1 = moved(db.DBox(0, 0, fp.width, fp.height), placed, fp.width)
            canvas.box(DIGITAL_MARKER, x0, y0, x1, y1)
            canvas.box(guard.DIGITAL_SUBSTRATE, x0, y0, x1, y1)

    for wire in wires:
        for rect in wire.rects:
            if rect.layer == "Via1":
                canvas.via1(rect.x0, rect.y0, rect.x1, rect.y1)
            elif rect.layer == "Via2":
                canvas.via2(rect.x0, rect.y0, rect.x1, rect.y1)
            else:
                canvas.box(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)

    rails(canvas, pitch, (bar, recipe.pad_rail) if recipe.pad_rail else None)
    for shape in guard.shapes(kit, pitch):
        canvas.box(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1)
    pad_stack(canvas, bar, recipe.pad_rail or "pad")
    if recipe.pad_rail:
        pad_plate(canvas, bar, recipe.pad_rail)
    for wire in wires:
        if wire.connection.startswith("trunk:") and wire.net in recipe.core_pins:
            core_pin(canvas, wire)

    # the layout keeps the slice's own box even where no shape reaches an edge
    canvas.box("prBoundary.boundary", 0, 0, pitch, kit.slice_height)
    return canvas


def rails(canvas, pitch, plate=None):
    """Every rail on the kit's bands across the whole pitch, its layers joined by cut arrays.

    plate: (bond-pad bar, rail) of a supply pad, whose TopMetal2 plate runs up from the bond pad; below
    the plate's top the other rails keep only stubs at the side edges on that layer, as in the kit's
    supply pads.
    """
    kit = canvas.kit
    clear = guard.clearance(kit)
    metals = [layer for layer, *_ in STACK]
    if plate:
        bar, pad_rail = plate
        stub = bar.x0 - kit.rule("TM2_b")
        top = plate_top(kit, pad_rail)
    for rail, layers in kit.bands.items():
        boxes = {metal: [(0.0, low, pitch, high) for low, high in layers.get(metal, [])] for metal in metals}
        if plate:
            pieces = []
            for low, high in layers.get("TopMetal2", []):
                if low < top and rail != pad_rail:
                    pieces += [(0.0, low, stub, high), (pitch - stub, low, pitch, high)]
                else:
                    pieces.append((0.0, low, pitch, high))
            boxes["TopMetal2"] = pieces
        for metal, pieces in boxes.items():
            for piece in pieces:
                canvas.box(metal, *piece)
                canvas.port(rail, metal, *piece)
        for (lower, *_), (upper, cut, size, step, (below, above)) in zip(STACK, STACK[1:]):
            # the cuts keep the edge rule, which beside the kit's cells can exceed the metals' enclosure
            keep = clear[f"{cut}.drawing"]
            for a in boxes[lower]:
                for b in boxes[upper]:
                    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
                    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
                    if y1 <= y0 or x1 <= x0:
                        continue
                    enclose = max(kit.rule(below), kit.rule(above))
                    canvas.stitch(cut, max(x0 + enclose, keep), y0 + enclose, min(x1 - enclose, pitch - keep),
                                  y1 - enclose, kit.rule(size), step)
    core_fingers(canvas, pitch)


def core_fingers(canvas, pitch):
    """Metal4 fingers that join vdd and vss on Metal3 to their Metal4 bands, which the kit interleaves."""
    kit = canvas.kit
    space = kit.rule("Mn_f")
    cut = kit.rule("Vn_a")
    enclose = kit.rule("Vn_c1")
    pairs = []
    for rail in ("vdd", "vss"):
        metal3, metal4 = kit.bands[rail].get("Metal3", []), kit.bands[rail].get("Metal4", [])
        if len(metal3) != 1 or len(metal4) != 1:
            raise KitError(f"the {rail} bands of the kit are not one Metal3 and one Metal4 band")
        pairs.append((rail, metal3[0], metal4[0]))
    other = {pairs[0][0]: pairs[1][2], pairs[1][0]: pairs[0][2]}
    for slot, (rail, (low3, high3), (low4, high4)) in enumerate(pairs):
        if low3 <= high4 and low4 <= high3:
            continue
        other_low, other_high = other[rail]
        if low3 >= high4:
            y0, y1 = high4, min(low3 + 1.0, other_low - space)
            overlap = (low3, y1)
        else:
            y0, y1 = max(high3 - 1.0, other_high + space), low4
            overlap = (y0, high3)
        if overlap[1] - overlap[0] < cut + 2 * enclose:
            raise KitError(f"no room for a Metal4 finger of {rail} between the kit's core bands")
        x = 2 * space + slot * FINGER_STEP / 2
        while x + FINGER <= pitch - 2 * space:
            canvas.box("Metal4", x, y0, x + FINGER, y1)
            canvas.stitch("Via3", x + enclose, overlap[0] + enclose, x + FINGER - enclose, overlap[1] - enclose,
                          cut, cut + kit.rule("Vn_b1"))
            x += FINGER_STEP


def pad_stack(canvas, bar, name="pad"):
    """The bond-pad pin on every metal from Metal2 up, joined by cut arrays; a supply pad's pin is its rail."""
    kit = canvas.kit
    canvas.box("Metal2", bar.x0, bar.y0, bar.x1, bar.y1)
    canvas.port(name, "Metal2", bar.x0, bar.y0, bar.x1, bar.y1)
    for metal, cut, size, step, (below, above) in STACK:
        canvas.box(metal, bar.x0, bar.y0, bar.x1, bar.y1)
        canvas.port(name, metal, bar.x0, bar.y0, bar.x1, bar.y1)
        enclose = max(kit.rule(below), kit.rule(above))
        canvas.stitch(cut, bar.x0 + enclose, bar.y0 + enclose, bar.x1 - enclose, bar.y1 - enclose,
                      kit.rule(size), step)


def plate_top(kit, rail):
    """Where a supply pad's TopMetal2 plate ends: the top of its rail's highest band on TopMetal1."""
    bands = kit.bands[rail].get("TopMetal1", [])
    if not bands:
        raise KitError(f"the {rail} rail has no TopMetal1 band for its pad's plate")
    return max(high for _, high in bands)


def plate_strips(kit, x0, x1):
    """x spans of the plate's strips: the fewest that keep each under the width that needs a slit (Slt.c)."""
    limit = kit.rule("Slt_c")
    count = 1
    while (x1 - x0 - (count - 1) * PLATE_GAP) / count >= limit:
        count += 1
    width = (x1 - x0 - (count - 1) * PLATE_GAP) / count
    if width < kit.rule("TM2_a"):
        raise KitError(f"no TopMetal2 strips fit a bond pad {x1 - x0:g} um wide")
    return [(round(x0 + i * (width + PLATE_GAP), 3), round(x0 + i * (width + PLATE_GAP) + width, 3))
            for i in range(count)]


def pad_plate(canvas, bar, rail):
    """TopMetal2 strips from the bond pad up over the rail's TopMetal1 bands, joined to them by TopVia2 arrays."""
    kit = canvas.kit
    top = plate_top(kit, rail)
    enclose = max(kit.rule("TV2_c"), kit.rule("TV2_d"))
    size = kit.rule("TV2_a")
    step = dict((layer, pitch) for layer, _, _, pitch, _ in STACK)["TopMetal2"]
    for x0, x1 in plate_strips(kit, bar.x0, bar.x1):
        canvas.box("TopMetal2", x0, bar.y0, x1, top)
        for low, high in kit.bands[rail]["TopMetal1"]:
            if any(low < b_high and b_low < high for b_low, b_high in kit.bands[rail].get("TopMetal2", [])):
                continue
            canvas.stitch("TopVia2", x0 + enclose, low + enclose, x1 - enclose, high - enclose, size, step)


def core_pin(canvas, trunk):
    """A core pin: the trunk's top on Metal2, and a Metal3 stub at the core edge over one Via2."""
    kit = canvas.kit
    rect = trunk.rects[0]
    top = kit.slice_height
    cut, enclose = kit.rule("Vn_a"), kit.rule("Vn_c1")
    stub = cut + 2 * enclose
    centre = (rect.x0 + rect.x1) / 2
    half = ceil_grid(kit, max(stub, kit.rule("Mn_d") / stub)) / 2
    canvas.box("Metal3", centre - half, top - stub, centre + half, top)
    canvas.box("Via2", centre - cut / 2, top - stub + enclose, centre + cut / 2, top - enclose)
    canvas.port(trunk.net, "Metal2", rect.x0, max(rect.y0, top - 2 * stub), rect.x1, top)
    canvas.port(trunk.net, "Metal3", centre - half, top - stub, centre + half, top)
