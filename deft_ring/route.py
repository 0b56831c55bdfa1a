"""CP-SAT wiring of a placed slice: one candidate wire for each connection, none too near another net."""

import math
from collections import defaultdict
from dataclasses import dataclass, field

import numpy
from ortools.sat.python import cp_model

from . import guard
from .kit import KitError
from .place import sat_solver
from .slices import STRAP_RUN, STRAP_STEP

CONFLICT_LIMIT = 100_000
BUCKET = 5.0            # um, spatial hash cell
CHUNK = 4.0             # um of rail band covered by one supply via stack
TIE_STEP = 0.1          # um between the positions tried for a tie strap, finer than the gap beside a wide leaf
WINDOW = 12.0           # um beyond a net's pins that its trunk may stray
ROUTED = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


class RoutingError(KitError):
    """No wiring was found; the message names the connections left without a candidate."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def short_side(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)


@dataclass
class Fixed:
    rect: Rect
    net: str            # None: a shape of unknown net, which nothing may touch
    wide: bool = False


@dataclass
class Candidate:
    net: str
    connection: str
    rects: list          # Rect on Metal1..3, and on Via1/Via2 the boxes that hold cut arrays
    cost: int
    optional: bool = False  # extra supply stacks: picked where they fit, for current
    index: int = -1


@dataclass
class Grid:
    """The trunk pitch from the rule table: the widest via landing or wire, plus spacing."""
    metal2: float
    wire: float         # width of a signal wire and of a via landing
    landing: float      # side of a square via landing that meets the minimum area on Metal1 and Metal2
    edge: float         # routed shapes keep this much from a slice's side edges (guard.clearance)


def grid(kit):
    snap = kit.rule("grid")

    def up(value):
        return round(math.ceil(value / snap - 1e-9) * snap, 6)

    via = kit.rule("V1_a") + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    wire = up(max(via, kit.rule("M1_a"), kit.rule("Mn_a")))
    landing = up(max(wire, math.sqrt(kit.rule("Mn_d")), math.sqrt(kit.rule("M1_d"))))
    clear = guard.clearance(kit)
    edge = up(max(clear[f"{layer}.drawing"] for layer in ROUTED))
    return Grid(metal2=up(wire + kit.rule("Mn_b")), wire=wire,
                landing=landing, edge=edge)


class Rules:
    """The spacing rules the router applies, read from the rule table once."""

    def __init__(self, kit):
        self.table = {
            "Metal1": (kit.rule("M1_b"), kit.rule("M1_e"), kit.rule("M1_e_w"), kit.rule("M1_f"), kit.rule("M1_f_w")),
        }
        for metal in ("Metal2", "Metal3"):
            self.table[metal] = (kit.rule("Mn_b"), kit.rule("Mn_e"), kit.rule("Mn_e_w"), kit.rule("Mn_f"),
                                 kit.rule("Mn_f_w"))
        self.cuts = {"Via1": kit.rule("V1_b1"), "Via2": kit.rule("Vn_b1")}

    def spacing(self, layer, a_short, b_short, wide):
        """The spacing between two wires of different nets, by the wide-metal rules of their layer."""
        if layer in self.cuts:
            return self.cuts[layer]
        if layer not in self.table:
            raise KitError(f"the router has no spacing rule for {layer}")
        base, mid, mid_width, big, big_width = self.table[layer]
        widest = max(a_short, b_short)
        if wide or widest >= big_width:
            return big
        if widest > mid_width:
            return mid
        return base

    def too_close(self, a, net_a, b, net_b, wide_nets, wide=False):
        """Whether two shapes on one layer break a spacing rule.

        Metal of one net may touch, but must not leave a notch under the minimum space. Cuts keep the
        array spacing from every other cut, whatever its net, since two arrays never merge cleanly.
        """
        distance = gap(a, b)
        if a.layer in self.cuts:
            return distance < self.cuts[a.layer] - 1e-6
        if net_a == net_b and net_a is not None:
            return 1e-6 < distance < self.spacing(a.layer, 0, 0, False) - 1e-6
        wide = wide or net_a in wide_nets or net_b in wide_nets
        return distance < self.spacing(a.layer, a.short_side, b.short_side, wide) - 1e-6


def gap(a, b):
    """Euclidean distance between two rectangles; negative or zero where they touch."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    if dx <= 0 and dy <= 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0.0), max(dy, 0.0))


class World:
    """Fixed shapes of a placed slice, hashed by position for spacing queries."""

    def __init__(self, kit, pitch, wide_nets=()):
        self.kit = kit
        self.pitch = pitch
        self.grid = grid(kit)
        self.rules = Rules(kit)
        self.wide_nets = set(wide_nets)
        self.fixed = []
        self.buckets = defaultdict(list)

    def add(self, fixed):
        self.fixed.append(fixed)
        for key in cells(fixed.rect):
            self.buckets[key].append(fixed)

    def clashes(self, rect, net):
        """True where a wire of net on rect would break a spacing rule against a fixed shape."""
        seen = set()
        for key in cells(rect, margin=1.0):
            for fixed in self.buckets.get(key, ()):
                if id(fixed) in seen or fixed.rect.layer != rect.layer:
                    continue
                seen.add(id(fixed))
                if self.rules.too_close(rect, net, fixed.rect, fixed.net, self.wide_nets, fixed.wide):
                    return True
        return False

    def inside(self, rect):
        """The edge rule: every routed shape keeps the largest clearance of the routed layers from the side edges."""
        return rect.x0 >= self.grid.edge - 1e-6 and rect.x1 <= self.pitch - self.grid.edge + 1e-6


def cells(rect, margin=0.0):
    x0, x1 = int(math.floor((rect.x0 - margin) / BUCKET)), int(math.floor((rect.x1 + margin) / BUCKET))
    y0, y1 = int(math.floor((rect.y0 - margin) / BUCKET)), int(math.floor((rect.y1 + margin) / BUCKET))
    return [(i, j) for i in range(x0, x1 + 1) for j in range(y0, y1 + 1)]


# candidate shapes

def via_stack(lower, x0, y0, x1, y1, upper_via):
    """Landings and cut boxes joining lower metal to the metal above through one via layer."""
    layer_above = {"Via1": "Metal2", "Via2": "Metal3"}[upper_via]
    return [Rect(lower, x0, y0, x1, y1), Rect(upper_via, x0, y0, x1, y1), Rect(layer_above, x0, y0, x1, y1)]


def landing_box(grid, x, y):
    half = grid.landing / 2
    return x - half, y - half, x + half, y + half


def snap(kit, value):
    step = kit.rule("grid")
    return round(round(value / step) * step, 6)


def positions(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-9))
    return [round(start + i * step, 6) for i in range(count + 1)]


@dataclass
class Pin:
    """A pin to be wired: its net, its name, and the shapes it may be reached on."""
    net: str
    name: str
    port: Rect                    # the labelled port shape
    access: list = field(default_factory=list)  # every shape of the pin's metal, for supply stacks


def supply_candidates(world, pin, bands, width=None):
    """Via stacks where the pin's metal lies under its band, and Metal2 drops from the port to the band."""
    kit, grid = world.kit, world.grid
    found = []
    apart = max(kit.rule("V1_b1"), kit.rule("Vn_b1")) / 2
    for shape in pin.access:
        for low, high in bands:
            y0, y1 = max(shape.y0, low + grid.edge), min(shape.y1, high - grid.edge)
            x0, x1 = shape.x0, shape.x1
            if y1 - y0 < grid.landing or x1 - x0 < grid.landing:
                continue
            # chunks along the shape's long side; their cut arrays stop short of each chunk's ends,
            # so arrays of neighbouring chunks and of touching shapes keep the cut spacing
            along_x = x1 - x0 > y1 - y0
            first, last = (x0, x1) if along_x else (y0, y1)
            for start in positions(first, last - grid.landing, CHUNK):
                stop = min(start + CHUNK, last)
                if along_x:
                    box, cuts = (start, y0, stop, y1), (start + apart, y0, stop - apart, y1)
                else:
                    box, cuts = (x0, start, x1, stop), (x0, start + apart, x1, stop - apart)
                if min(cuts[2] - cuts[0], cuts[3] - cuts[1]) < grid.wire:
                    continue
                rects = []
                if shape.layer == "Metal1":
                    rects += [Rect("Metal1", *box), Rect("Via1", *cuts)]
                rects += [Rect("Metal2", *box), Rect("Via2", *cuts), Rect("Metal3", *box)]
                found.append(Candidate(pin.net, pin.name, rects, cost=-10, optional=True))

    # drops: a landing on the port and a Metal2 strap up or down into the nearest band
    port = pin.port
    centre_y = snap(kit, (port.y0 + port.y1) / 2)
    strap = width or grid.wire
    if port.x1 - port.x0 >= strap and port.y1 - port.y0 >= grid.wire:
        for x in positions(port.x0 + strap / 2, port.x1 - strap / 2, grid.metal2):
            for low, high in bands:
                if low - grid.edge <= centre_y <= high + grid.edge:
                    continue
                end = low + grid.landing if centre_y < low else high - grid.landing
                rects = [Rect("Metal2", x - strap / 2, min(centre_y, end) - grid.wire / 2,
                              x + strap / 2, max(centre_y, end) + grid.wire / 2)]
                if port.layer == "Metal1":
                    rects += via_stack("Metal1", *landing_box(grid, x, centre_y), "Via1")
                rects += via_stack("Metal2", *landing_box(grid, x, end), "Via2")
                found.append(Candidate(pin.net, pin.name, rects, cost=int(abs(end - centre_y) * 10) + 20))

    # escapes: a horizontal branch out of the leaf, then a Metal2 drop into the nearest band above or below
    below = [high for low, high in bands if high <= centre_y]
    above = [low for low, high in bands if low >= centre_y]
    ends = ([max(below) - grid.landing] if below else []) + ([min(above) + grid.landing] if above else [])
    first = math.ceil((grid.edge + grid.wire / 2) / grid.metal2) * grid.metal2
    last = world.pitch - grid.edge - grid.wire / 2
    for x in positions(first, last, grid.metal2):
        if port.x0 <= x <= port.x1:
            continue
        for branch in branch_candidates(world, pin, x):
            for end in ends:
                rects = list(branch.rects)
                rects.append(Rect("Metal2", x - grid.wire / 2, min(centre_y, end) - grid.wire / 2,
                                  x + grid.wire / 2, max(centre_y, end) + grid.wire / 2))
                rects += via_stack("Metal2", *landing_box(grid, x, end), "Via2")
                found.append(Candidate(pin.net, pin.name, rects,
                                       cost=branch.cost + int(abs(end - centre_y) * 10) + 20))
    return found


def strap_candidates(world, pin, bands, width):
    """A Metal2 strap of the given width from the pin's port up into the nearest band above it.

    Cut arrays span the strap's width at both ends: Via1 over the port where it is on Metal1, and Via2
    over the last STRAP_RUN um, which runs on under the band.
    """
    port = pin.port
    above = [low for low, _ in bands if low >= port.y1]
    if not above:
        raise RoutingError(f"no {pin.net} band lies above {pin.name} for its strap")
    low = min(above)
    top = low + STRAP_RUN
    found = []
    for x in positions(port.x0 + width / 2, port.x1 - width / 2, STRAP_STEP):
        x0, x1 = round(x - width / 2, 6), round(x + width / 2, 6)
        rects = []
        if port.layer == "Metal1":
            rects += [Rect("Metal1", x0, port.y0, x1, port.y1), Rect("Via1", x0, port.y0, x1, port.y1)]
        rects += [Rect("Metal2", x0, port.y0, x1, top), Rect("Via2", x0, low, x1, top),
                  Rect("Metal3", x0, low, x1, top)]
        found.append(Candidate(pin.net, pin.name, rects, cost=int((top - port.y0) * 10)))
    return found


def pad_candidates(world, pin, width):
    """Vertical Metal2 straps of the ESD width from the pin's port down onto the pad net's metal below it.

    A strap lands on the highest pad-net Metal2 under it (another leaf's pad strap, or the bond-pad
    pin), so straps of leaves stacked over each other do not cross what lies beside the lower leaf.
    """
    grid = world.grid
    port = pin.port
    found = []
    if port.layer != "Metal2":
        raise KitError(f"pad pin {pin.name} is on {port.layer}; the pad straps reach Metal2 only")
    below = [f.rect for f in world.fixed
             if f.net == pin.net and f.rect.layer == "Metal2" and f.rect.y1 <= port.y0 + 1e-6]
    low_x, high_x = port.x0 - width / 2 + grid.wire, port.x1 + width / 2 - grid.wire
    for x in positions(max(low_x, grid.edge + width / 2), min(high_x, world.pitch - grid.edge - width / 2),
                       grid.metal2 * 4):
        x0, x1 = x - width / 2, x + width / 2
        under = [rect for rect in below if min(x1, rect.x1) - max(x0, rect.x0) >= width - 1e-6]
        if not under:
            continue
        land = max(under, key=lambda rect: rect.y1)
        top = min(port.y1, port.y0 + width)
        rects = [Rect("Metal2", x0, land.y1 - grid.wire, x1, top)]
        found.append(Candidate(pin.net, pin.name, rects, cost=int((top - land.y1) * 10)))
    return found


def branch_candidates(world, pin, x):
    """The ways a pin reaches a trunk at x: directly, or by a horizontal branch on Metal1 or Metal2."""
    kit, grid = world.kit, world.grid
    port = pin.port
    half = grid.wire / 2
    found = []
    centre_y = snap(kit, (port.y0 + port.y1) / 2)
    if port.layer == "Metal2" and port.x0 <= x - half and x + half <= port.x1:
        return [Candidate(pin.net, pin.name, [], cost=0)]

    end_x = port.x1 if x > port.x1 else port.x0
    inner_x = snap(kit, (port.x0 + port.x1) / 2)
    height = port.y1 - port.y0
    thin = min(height, grid.wire)
    if thin < kit.rule("Mn_a" if port.layer == "Metal2" else "M1_a") - 1e-9:
        raise KitError(f"port {pin.name} is thinner than its metal's minimum width")
    via_fits = height >= grid.wire - 1e-6 and port.x1 - port.x0 >= grid.wire - 1e-6

    for layer in ("Metal1", "Metal2"):
        rects = []
        if layer == port.layer:
            x0, x1 = sorted((end_x if port.layer == "Metal1" else inner_x, x))
            rects.append(Rect(layer, min(x0, x - half), centre_y - thin / 2, max(x1, x + half),
                              centre_y + thin / 2))
        else:
            if not via_fits:
                continue
            via_x = snap(kit, min(max(x, port.x0 + half), port.x1 - half))
            rects += via_stack("Metal1", *landing_box(grid, via_x, centre_y), "Via1")
            x0, x1 = sorted((via_x, x))
            rects.append(Rect(layer, x0 - half, centre_y - half, x1 + half, centre_y + half))
        if layer == "Metal1":
            rects += via_stack("Metal1", *landing_box(grid, x, centre_y), "Via1")
        length = abs(x - inner_x)
        vias = sum(1 for rect in rects if rect.layer.startswith("Via"))
        found.append(Candidate(pin.net, pin.name, rects, cost=int(length * 10) + 30 * vias))
    return found


def tie_candidates(world, way):
    """Metal2 straps that join two bands of one rail, which nothing else in the slice may join.

    They lie where the placer's tie way may (slices.TieWay), at a step fine enough to meet the narrow
    gaps that the placer leaves beside a wide leaf at the least pitch.
    """
    grid = world.grid
    width = way.width
    y0, y1 = way.y0, way.y1
    found = []
    for x in positions(way.edge + width / 2, world.pitch - way.edge - width / 2, TIE_STEP):
        x0, x1 = round(x - width / 2, 6), round(x + width / 2, 6)
        rects = [Rect("Metal2", x0, y0, x1, y1)]
        for end in (y0, y1 - grid.landing):
            rects += [Rect("Via2", x0, end, x1, end + grid.landing), Rect("Metal3", x0, end, x1, end + grid.landing)]
        found.append(Candidate(way.net, f"tie:{way.net}:{way.low:g}-{way.high:g}", rects, cost=int((y1 - y0) * 10)))
    return found


def conflicts(world, candidates):
    """Pairs of candidates (by index) that cannot both be picked: shapes on one layer too close."""
    rules = world.rules
    reach = max(max(row[3] for row in rules.table.values()), max(rules.cuts.values()))
    by_layer = defaultdict(list)
    for c in candidates:
        for rect in c.rects:
            by_layer[rect.layer].append((rect, c))
    pairs = set()
    for layer, items in by_layer.items():
        items.sort(key=lambda item: item[0].x0)
        x0 = numpy.array([rect.x0 for rect, _ in items])
        x1 = numpy.array([rect.x1 for rect, _ in items])
        y0 = numpy.array([rect.y0 for rect, _ in items])
        y1 = numpy.array([rect.y1 for rect, _ in items])
        owner = numpy.array([c.index for _, c in items])
        nets = [c.net for _, c in items]
        net_id = numpy.array([hash(net) for net in nets])
        wide_net = numpy.array([net in world.wide_nets for net in nets])
        short = numpy.minimum(x1 - x0, y1 - y0)
        if layer in rules.cuts:
            table = None
        else:
            base, mid, mid_width, big, big_width = rules.table[layer]
        for i in range(len(items)):
            stop = numpy.searchsorted(x0, x1[i] + reach + 1e-6, side="right")
            if stop <= i + 1:
                continue
            j = numpy.arange(i + 1, stop)
            dx = numpy.maximum(x0[j] - x1[i], x0[i] - x1[j])
            dy = numpy.maximum(y0[j] - y1[i], y0[i] - y1[j])
            apart = numpy.where((dx > 0) & (dy > 0), numpy.hypot(numpy.maximum(dx, 0), numpy.maximum(dy, 0)),
                                numpy.maximum(dx, dy))
            other = owner[j] != owner[i]
            if layer in rules.cuts:
                bad = apart < rules.cuts[layer] - 1e-6
            else:
                same = net_id[j] == net_id[i]
                widest = numpy.maximum(short[j], short[i])
                wide = wide_net[j] | wide_net[i] | (widest >= big_width)
                need = numpy.where(wide, big, numpy.where(widest > mid_width, mid, base))
                bad = numpy.where(same, (apart > 1e-6) & (apart < base - 1e-6), apart < need - 1e-6)
            for k in j[bad & other]:
                a, b = owner[i], owner[k]
                pairs.add((min(a, b), max(a, b)))
    return pairs


def route(world, pins, bands, core_y, nets, conflict_limit=CONFLICT_LIMIT, trace=None, ties=()):
    """Pick one candidate for each connection; return the picked candidates.

    pins: Pin list. bands: rail -> Metal3 (low, high) spans. The bond-pad pin is among the world's fixed shapes.
    core_y: y of the core edge, where nets named in nets[...]["core"] leave on Metal2.
    nets: net -> {"supply": bool, "pad": bool, "width": float or None, "core": bool, "weight": float,
    "straps": {pin: width} of the supply pins that reach their band as one wide strap}.
    ties: the TieWays of the rails whose neighbouring bands the slice joins.
    """
    kit, grid = world.kit, world.grid
    candidates = []
    required = defaultdict(list)    # connection -> candidates, one of which must be picked
    trunks = defaultdict(list)      # net -> trunk candidates
    by_pin = defaultdict(list)
    for pin in pins:
        by_pin[pin.net].append(pin)

    def usable(candidate):
        return all(world.inside(rect) for rect in candidate.rects if not rect.layer.startswith("Via")) and \
            not any(world.clashes(rect, candidate.net) for rect in candidate.rects)

    def add(candidate):
        candidate.index = len(candidates)
        candidates.append(candidate)

    def keep(candidate):
        if usable(candidate):
            add(candidate)
            return True
        return False

    for net, spec in nets.items():
        members = by_pin.get(net, [])
        if spec["supply"]:
            for pin in members:
                strap = spec.get("straps", {}).get(pin.name)
                if strap:
                    options = strap_candidates(world, pin, bands[net], strap)
                else:
                    options = supply_candidates(world, pin, bands[net], spec.get("width"))
                for candidate in options:
                    if keep(candidate):
                        required[(net, pin.name)].append(candidate)
                if not required[(net, pin.name)]:
                    kind = f"strap of {strap:g} um" if strap else "via stack or drop"
                    raise RoutingError(f"no {kind} reaches the {net} band from {pin.name}")
        elif spec["pad"]:
            for pin in members:
                for candidate in pad_candidates(world, pin, spec["width"]):
                    if keep(candidate):
                        required[(net, pin.name)].append(candidate)
                if not required[(net, pin.name)]:
                    raise RoutingError(f"no pad strap of {spec['width']:g} um reaches {pin.name} from the pad")
        else:
            # one vertical Metal2 trunk, and a branch from each pin to it
            centres = [(pin.port.x0 + pin.port.x1) / 2 for pin in members]
            ys = [snap(kit, (pin.port.y0 + pin.port.y1) / 2) for pin in members]
            low_y, high_y = min(ys) - grid.wire / 2, max(ys) + grid.wire / 2
            if spec.get("core"):
                high_y = core_y
            start = max(grid.edge + grid.wire / 2, min(centres) - WINDOW)
            stop = min(world.pitch - grid.edge - grid.wire / 2, max(centres) + WINDOW)
            first = math.ceil(start / grid.metal2) * grid.metal2
            for x in positions(first, stop, grid.metal2):
                trunk = Candidate(net, f"trunk:{net}",
                                  [Rect("Metal2", x - grid.wire / 2, low_y, x + grid.wire / 2, high_y)],
                                  cost=int((high_y - low_y) * 10 * spec.get("weight", 1.0)))
                if not usable(trunk):
                    continue
                branches = {}
                for pin in members:
                    options = [c for c in branch_candidates(world, pin, x) if usable(c)]
                    if not options:
                        break
                    branches[pin.name] = options
                else:
                    add(trunk)
                    for options in branches.values():
                        for option in options:
                            add(option)
                    trunks[net].append((trunk, branches))
            if not trunks[net]:
                raise RoutingError(f"no trunk position connects every pin of {net}: "
                                   f"{', '.join(pin.name for pin in members)}")

    for way in ties:
        for candidate in tie_candidates(world, way):
            if keep(candidate):
                required[(way.net, candidate.connection)].append(candidate)
        if not required[(way.net, f"tie:{way.net}:{way.low:g}-{way.high:g}")]:
            raise RoutingError(f"no Metal2 strap joins the {way.net} bands at y {way.low:g} and {way.high:g} um")

    model = cp_model.CpModel()
    pick = [model.NewBoolVar(f"c{c.index}") for c in candidates]
    needs = {}
    for connection, options in required.items():
        need = needs[connection] = model.NewBoolVar(f"{connection[1]}")
        mandatory = [pick[c.index] for c in options if not c.optional]
        extra = [pick[c.index] for c in options if c.optional]
        model.Add(sum(mandatory) + sum(extra) >= 1).OnlyEnforceIf(need)
        if mandatory:
            model.Add(sum(mandatory) <= 1)
    for net, options in trunks.items():
        need = needs[("trunk", net)] = model.NewBoolVar(f"trunk:{net}")
        model.Add(sum(pick[trunk.index] for trunk, _ in options) == 1).OnlyEnforceIf(need)
        model.Add(sum(pick[trunk.index] for trunk, _ in options) <= 1)
        for trunk, branches in options:
            for pin_name, choices in branches.items():
                model.Add(sum(pick[c.index] for c in choices) == pick[trunk.index])

    pairs = conflicts(world, candidates)
    for i, j in sorted(pairs):
        model.AddBoolOr([pick[i].Not(), pick[j].Not()])
    if trace is not None:
        trace.update(candidates=candidates, pairs=pairs, required=required, trunks=trunks)

    model.Minimize(sum(c.cost * pick[c.index] for c in candidates))
    model.AddAssumptions(list(needs.values()))
    solver = sat_solver(conflict_limit)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        names = {literal.Index(): literal.Name() for literal in needs.values()}
        core = sorted(names[index] for index in solver.SufficientAssumptionsForInfeasibility())
        model.ClearAssumptions()
        model.Maximize(sum(needs.values()))
        partial = sat_solver(conflict_limit)
        partial.Solve(model)
        unmet = sorted(literal.Name() for literal in needs.values() if not partial.Value(literal))
        raise RoutingError("these connections cannot all be wired without a spacing conflict: "
                           f"{', '.join(core)}; the best partial wiring leaves out {', '.join(unmet)} "
                           f"({len(candidates)} candidates, {len(pairs)} conflicting pairs)")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise RoutingError(f"the router found no wiring within {conflict_limit} conflicts "
                           f"({solver.StatusName(status)})")
    return [c for c in candidates if solver.Value(pick[c.index])], solver.StatusName(status)
