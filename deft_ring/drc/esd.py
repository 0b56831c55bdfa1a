"""ESD layout rules that the kit's deck does not check: contact rows, strap width and guard-ring closure."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..kit import KitError

PAD = "pad"
STRAP_WIDTH = 10.0  # um, see limits()


@dataclass(frozen=True)
class Limit:
    rule: str
    limit: str
    reason: str


def limits(kit):
    """The limits of the deft-ring architecture, section ESD, each with its reason; set here and nowhere else."""
    pitch = contact_pitch(kit)
    return (
        Limit("rows", f"no gap over the contact pitch, Cnt.a + Cnt.b = {pitch:.2f} um",
              "every primary-diode stripe and driver finger, and every side of a kit ESD unit's two rings, "
              "keeps a full array of contacts along and across it, from each Activ edge to the next contact; "
              "a missing contact crowds the zap current into its neighbours"),
        Limit("straps", f"{STRAP_WIDTH:g} um across, Metal1 and Metal2 taken together",
              "the routed straps of the pad net and of the primary diodes' rails carry the 1.33 A peak of "
              "a 2 kV HBM zap; metal that lies on its own net's Metal3 (a rail band or the bond-pad bar) "
              "hands the current up to that layer and bounds no strap"),
        Limit("rings", "closed",
              "every primary-diode stripe and driver finger block lies in a window of a closed p+ ring, and "
              "those in NWell, and the stripe of a kit ESD unit, also in a window of a closed n+ ring, so "
              "that the carriers that a zap injects are collected all round"),
    )


def contact_pitch(kit):
    return kit.rule("Cnt_a") + kit.rule("Cnt_b")


LAYERS = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "diode": "Recog.diode",
    "esd": "Recog.esd",
}
LABELS = {"metal1": "Metal1.text", "metal2": "Metal2.text", "metal3": "Metal3.text"}

# layers without which a rule cannot come to a verdict
NEEDS = {
    "rows": ("activ", "cont", "metal1"),
    "rings": ("activ", "psd"),
    "straps": ("metal2", "metal3"),
}


class DeckError(Exception):
    """The deck cannot run on this layout, so it has no verdict."""


@dataclass
class Violation:
    rule: str
    text: str
    where: object   # DBox or DEdgePair in um


@dataclass
class Result:
    cell: str
    checked: dict = field(default_factory=dict)   # rule -> items checked, or None where it does not apply
    violations: list = field(default_factory=list)

    def count(self, rule):
        return sum(1 for v in self.violations if v.rule == rule)


class Cell:
    """One cell of a GDS file as flat regions on the deck's layers, with its nets."""

    def __init__(self, kit, gds, cell, rules):
        gds = Path(gds)
        if not gds.is_file():
            raise DeckError(f"{cell}: no layout at {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise DeckError(f"{cell}: {gds} cannot be read: {error}") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise DeckError(f"{cell}: {gds} has no cell of that name")
        self.name = cell
        self.dbu = self.layout.dbu
        self.indexes = {key: self.find(kit, name) for key, name in LAYERS.items()}
        self.label_indexes = {key: self.find(kit, name) for key, name in LABELS.items()}
        self.flat = {key: self.region(index) for key, index in self.indexes.items()}
        for rule in rules:
            for key in NEEDS[rule]:
                if self.flat[key].is_empty():
                    number, datatype = kit.layer(LAYERS[key])
                    raise DeckError(f"{cell}: no {LAYERS[key]} ({number}/{datatype}) shapes, which the {rule} "
                                    "rule reads")
        self.extract()

    def find(self, kit, name):
        number, datatype = kit.layer(name)
        return self.layout.find_layer(number, datatype)

    def region(self, index, depth=None):
        """Flat shapes of a layer; depth "own" keeps the cell's own, "leaves" those of its instances."""
        if index is None:
            return db.Region()
        if depth == "own":
            return db.Region(self.top.shapes(index)).merged()
        shapes = self.top.begin_shapes_rec(index)
        if depth == "leaves":
            shapes.min_depth = 1
        return db.Region(shapes).merged()

    def extract(self):
        flat = self.flat
        self.diff = (flat["activ"] - flat["gatpoly"]).merged()
        self.gates = (flat["activ"] & flat["gatpoly"]).merged()
        self.l2n = db.LayoutToNetlist(self.name, self.dbu)
        stack = [self.diff, flat["cont"], flat["metal1"], flat["via1"], flat["metal2"], flat["via2"],
                 flat["metal3"]]
        for name, region in zip(("diff", "cont", "metal1", "via1", "metal2", "via2", "metal3"), stack):
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        for key, index in self.label_indexes.items():
            if index is not None:
                texts = db.Texts(self.top.begin_shapes_rec(index))
                self.l2n.register(texts, f"{key}_labels")
                self.l2n.connect(flat[key], texts)
        self.l2n.extract_netlist()

    def net_shapes(self, net, key):
        region = self.diff if key == "diff" else self.flat[key]
        return self.l2n.shapes_of_net(net, region, True).merged()

    def pad_net(self):
        """The net under the cell's own pad label; a leaf labels its port, a slice its pin."""
        for key, index in self.label_indexes.items():
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == PAD:
                    net = self.l2n.probe_net(self.flat[key], shape.dtext.position())
                    if net is None:
                        raise DeckError(f"{self.name}: the {PAD} label at {shape.dtext.position()} is on no "
                                        f"{LAYERS[key]}")
                    return net
        raise DeckError(f"{self.name}: no {PAD} label in the cell on {', '.join(LABELS.values())}, so the deck "
                        "cannot tell which devices carry the zap")

    def net_at(self, polygon):
        """The net of a diffusion polygon, read at one of its contacts; None where it has none."""
        cuts = self.flat["cont"] & db.Region(polygon)
        for cut in cuts.each():
            return self.l2n.probe_net(self.diff, cut.bbox().center().to_dtype(self.dbu))
        return None

    def um(self, box):
        return box.to_dtype(self.dbu)


@dataclass
class Devices:
    pad: object
    stripes: db.Region     # primary-diode stripes on the pad net
    fingers: db.Region     # source and drain diffusions of the driver fingers
    blocks: db.Region      # Activ of each driver finger block


def find_devices(cell):
    """The ESD devices, found from the layout alone.

    Primary-diode stripes are Activ under Recog.diode, or under the Recog.esd of a kit ESD unit, on the pad
    net. Driver fingers are the source and drain diffusions beside every gate that has a drain on the pad
    net.
    """
    flat = cell.flat
    pad = cell.pad_net()
    pad_diff = cell.net_shapes(pad, "diff")
    markers = (flat["diode"] + flat["esd"]).merged()
    stripes = pad_diff.overlapping(markers)
    drains = pad_diff.not_overlapping(markers)
    driver_gates = cell.gates.interacting(drains)
    fingers = cell.diff.not_overlapping(markers).interacting(driver_gates)
    blocks = flat["activ"].interacting(driver_gates)
    return Devices(pad, stripes, fingers, blocks)


def check_rows(cell, devices, pitch, unit_rings=()):
    """Contact gaps along and across every ESD stripe and every side of an ESD unit's rings, the Activ
    edges counted as ends."""
    limit = round(pitch / cell.dbu)
    found = []
    checked = 0
    items = [("primary-diode stripe", polygon) for polygon in devices.stripes.each()]
    items += [("driver finger", polygon) for polygon in devices.fingers.each()]
    items += [("ESD unit ring", ring) for ring in unit_rings]
    for kind, polygon in items:
        checked += 1
        where = cell.um(polygon.bbox())
        if kind == "ESD unit ring":
            sides = ring_sides(polygon)
            if sides is None:
                found.append(Violation("rows", f"{kind} at {where} is not a rectangular ring, so its rows "
                                                "cannot be read", where))
                continue
        elif polygon.is_box():
            sides = [polygon.bbox()]
        else:
            found.append(Violation("rows", f"{kind} at {where} is not a rectangle, so its rows cannot be "
                                            "read", where))
            continue
        for box in sides:
            cuts = [c.bbox() for c in (cell.flat["cont"] & db.Region(box)).each()]
            if not cuts:
                found.append(Violation("rows", f"{kind} at {where} has no contact on {cell.um(box)}", where))
                continue
            for gap in row_gaps(box, cuts):
                if gap.size > limit:
                    found.append(Violation(
                        "rows", f"contact gap of {gap.size * cell.dbu:.3f} um {gap.direction} the {kind} at "
                                f"{where}, over the {pitch:.2f} um contact pitch", cell.um(gap.box)))
    return checked, found


def ring_sides(ring):
    """The four sides of a rectangular ring, each read as a stripe, or None for any other shape.

    The two shorter sides run over the ring's whole outer length, corners included, and the two longer
    sides between them, as the kit's ESD units set their contacts.
    """
    if ring.holes() != 1 or ring.num_points_hull() != 4 or ring.num_points_hole(0) != 4:
        return None
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    if (outer & inner) != inner or inner == outer:
        return None
    if outer.width() <= outer.height():
        return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                db.Box(outer.left, inner.top, outer.right, outer.top),
                db.Box(outer.left, inner.bottom, inner.left, inner.top),
                db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    return [db.Box(outer.left, outer.bottom, inner.left, outer.top),
            db.Box(inner.right, outer.bottom, outer.right, outer.top),
            db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            db.Box(inner.left, inner.top, inner.right, outer.top)]


@dataclass
class Gap:
    size: int          # dbu
    direction: str     # "along" or "across"
    box: db.Box


def row_gaps(box, cuts):
    """Every gap between contacts, and between the outer contacts and the Activ edges, in both directions.

    Rows run along the stripe's longer side. Contacts whose spans across the stripe overlap form one row.
    """
    vertical = box.height() >= box.width()

    def along(b):
        return (b.bottom, b.top) if vertical else (b.left, b.right)

    def across(b):
        return (b.left, b.right) if vertical else (b.bottom, b.top)

    def make(a0, a1, c0, c1):
        return db.Box(c0, a0, c1, a1) if vertical else db.Box(a0, c0, a1, c1)

    rows = []
    for cut in sorted(cuts, key=lambda b: across(b)[0]):
        low, high = across(cut)
        if rows and low < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], high)
            rows[-1][2].append(cut)
        else:
            rows.append([low, high, [cut]])

    gaps = []
    start, end = along(box)
    for low, high, members in rows:
        edges = [start] + [v for cut in sorted(members, key=lambda b: along(b)[0]) for v in along(cut)] + [end]
        for a0, a1 in zip(edges[0::2], edges[1::2]):
            gaps.append(Gap(a1 - a0, "along", make(a0, a1, low, high)))
    side0, side1 = across(box)
    edges = [side0] + [v for low, high, _ in rows for v in (low, high)] + [side1]
    for c0, c1 in zip(edges[0::2], edges[1::2]):
        gaps.append(Gap(c1 - c0, "across", make(start, end, c0, c1)))
    return gaps


def check_rings(cell, devices):
    """Each ESD device in a window of a closed p+ ring, and in NWell also of a closed n+ ring; the stripe of
    a kit ESD unit in a window of both, as the unit is drawn with one of each.

    Returns the items checked, the violations, the rings that enclose a primary-diode stripe and those of
    them that lie in an ESD unit's own Recog.esd.
    """
    flat = cell.flat
    taps = (flat["activ"] - flat["diode"]).not_interacting(cell.gates)
    p_taps = with_holes((taps & flat["psd"]) - flat["nwell"])
    n_taps = with_holes((taps & flat["nwell"]) - flat["psd"])
    found = []
    primary_rings = []
    unit_rings = []
    checked = 0
    items = [("primary-diode stripe", p) for p in devices.stripes.each()]
    items += [("driver finger block", p) for p in devices.blocks.each()]
    for kind, polygon in items:
        checked += 1
        device = db.Region(polygon)
        marker = flat["esd"].interacting(device) if kind == "primary-diode stripe" else db.Region()
        needs = [("p+", p_taps)]
        if not device.overlapping(flat["nwell"]).is_empty() or not marker.is_empty():
            needs.append(("n+", n_taps))
        for ring_kind, rings in needs:
            around = [ring for ring, holes in rings if not device.inside(holes).is_empty()]
            if not around:
                where = cell.um(polygon.bbox())
                found.append(Violation("rings", f"{kind} at {where} lies in no window of a closed {ring_kind} "
                                                "guard ring", where))
            elif kind == "primary-diode stripe":
                primary_rings += around
                unit_rings += [ring for ring in around if not db.Region(ring).inside(marker).is_empty()]
    return checked, found, primary_rings, unique(unit_rings)


def with_holes(region):
    return [(polygon, db.Region(polygon).holes()) for polygon in region.merged().each()]


def unique(polygons):
    return list({str(polygon): polygon for polygon in polygons}.values())


def check_straps(cell, devices, primary_rings):
    """Routed Metal1 and Metal2 of the pad net and of the primary diodes' rails, at least STRAP_WIDTH across."""
    own = {key: cell.region(cell.indexes[key], "own") for key in ("metal1", "metal2")}
    leaves = {key: cell.region(cell.indexes[key], "leaves") for key in ("metal1", "metal2")}
    limit = round(STRAP_WIDTH / cell.dbu)
    found = []
    terminals = {}
    for ring in unique(primary_rings):
        net = cell.net_at(ring)
        if net is None:
            where = cell.um(ring.bbox())
            found.append(Violation("straps", f"the primary diodes' guard ring at {where} has no contact", where))
            continue
        metal = cell.net_shapes(net, "metal1").interacting(db.Region(ring))
        name = net.expanded_name()
        terminals[name] = (net, terminals[name][1] + metal if name in terminals else metal)
    nets = [(devices.pad.expanded_name(), devices.pad, None)]
    nets += [(name, net, metal) for name, (net, metal) in terminals.items()]

    checked = 0
    for name, net, terminal in nets:
        metal = {key: cell.net_shapes(net, key) for key in ("metal1", "metal2")}
        routed = ((own["metal1"] & metal["metal1"]) + (own["metal2"] & metal["metal2"])).merged()
        upper = cell.net_shapes(net, "metal3")
        ports = (leaves["metal1"] & metal["metal1"]) + (leaves["metal2"] & metal["metal2"])
        pieces = (routed - upper).merged()
        if terminal is not None:
            pieces = pieces.interacting(terminal)
        elif pieces.is_empty():
            found.append(Violation("straps", f"no routed strap on the {name} net", cell.um(cell.top.bbox())))
        checked += pieces.count()
        # an edge wholly on the net's Metal3 or on a leaf's own metal of the net is where the strap hands over
        handed = (upper + ports).merged().sized(1)
        for pair in pieces.width_check(limit, False, db.Metrics.Projection):
            if any(db.Edges([edge]).outside_part(handed).is_empty() for edge in (pair.first, pair.second)):
                continue
            width = pair.distance() * cell.dbu
            found.append(Violation("straps", f"{name} strap {width:.3f} um across at {cell.um(pair.bbox())}, "
                                             f"under {STRAP_WIDTH:g} um", pair.to_dtype(cell.dbu)))
    return checked, found


def check(kit, gds, cell, straps):
    """Run every rule on one cell; straps only where the cell routes its own (a slice)."""
    rules = ["rows", "rings"] + (["straps"] if straps else [])
    drawn = Cell(kit, gds, cell, rules)
    result = Result(cell)
    devices = find_devices(drawn)
    if devices.stripes.is_empty() and devices.fingers.is_empty():
        raise DeckError(f"{cell}: no primary-diode stripe or driver finger on the {PAD} net, so the deck has "
                        "nothing to check")
    rings_checked, rings_found, primary_rings, unit_rings = check_rings(drawn, devices)
    result.checked["rows"], found = check_rows(drawn, devices, contact_pitch(kit), unit_rings)
    result.violations += found
    result.checked["rings"] = rings_checked
    result.violations += rings_found
    if straps:
        result.checked["straps"], found = check_straps(drawn, devices, primary_rings)
        result.violations += found
    else:
        result.checked["straps"] = None
    return result


def write_report(kit, results, path):
    """A KLayout report database with one category a rule and one item a violation."""
    database = rdb.ReportDatabase("deft-ring ESD rules")
    database.description = "; ".join(f"{limit.rule}: {limit.limit} ({limit.reason})" for limit in limits(kit))
    categories = {limit.rule: database.create_category(limit.rule) for limit in limits(kit)}
    for limit in limits(kit):
        categories[limit.rule].description = f"{limit.limit}: {limit.reason}"
    for result in results:
        cell = database.create_cell(result.cell)
        for violation in result.violations:
            item = database.create_item(cell.rdb_id(), categories[violation.rule].rdb_id())
            item.add_value(violation.text)
            item.add_value(violation.where)
    path.parent.mkdir(parents=True, exist_ok=True)
    database.save(str(path))
    return path


def summary(results):
    lines = [f"{'rule':8} {'cell':16} {'checked':>8} {'violations':>10}"]
    for result in results:
        for rule, checked in result.checked.items():
            shown = "-" if checked is None else str(checked)
            lines.append(f"{rule:8} {result.cell:16} {shown:>8} {result.count(rule):>10}")
    return "\n".join(lines)


def run(kit, cells, gds_folder, out):
    """Run the deck on (cell, straps) pairs; return the results and the report's path."""
    results = []
    for cell, straps in cells:
        try:
            results.append(check(kit, Path(gds_folder) / f"{cell}.gds", cell, straps))
        except KitError as error:
            raise DeckError(f"{cell}: {error}") from None
    report = write_report(kit, results, Path(out) / "esd.lyrdb")
    return results, report
