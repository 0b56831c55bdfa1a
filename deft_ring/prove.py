"""The least pitch of a slice, proved with z3: a fit at that pitch and none a site below."""

from dataclasses import dataclass
from itertools import combinations

import z3

from .kit import KitError
from .place import UNIT, constraints, steps

MAX_PITCH = 200.0             # um; the search gives up past this pitch
RESOURCE_LIMIT = 5_000_000    # z3 rlimit units for one check


class Undecided(KitError):
    """z3 spent its resource limit without deciding a check."""


@dataclass(frozen=True)
class Proof:
    pitch: float      # um
    positions: dict   # part -> (x, y) in um, the bottom-left corner of its box at that pitch
    core: list        # labels of a minimal conflicting set one site below that pitch


def least_pitch(kit, recipe, footprints, resource_limit=RESOURCE_LIMIT, max_pitch=MAX_PITCH):
    """Prove the least pitch, a whole number of sites, at which every part of the recipe fits."""
    site = steps(kit.site_width)
    widest = max(recipe.parts, key=lambda part: grown_width(footprints[part.name]))
    need = grown_width(footprints[widest.name])
    lowest = -(-need // site) * site
    if lowest > steps(max_pitch):
        raise KitError(f"{recipe.name}: part {widest.name} ({footprints[widest.name].cell}) is {um(need):g} um wide "
                       f"with its halo, more than the largest pitch tried ({max_pitch:g} um)")

    # the pitch enters only the right rows, so a fit at one pitch is a fit at every larger pitch
    # and the first pitch that fits on the way up is the least
    below = None
    pitch = lowest - site
    while True:
        rows, x, y = problem(kit, recipe, footprints, pitch)
        solver = tracking_solver(rows, resource_limit)
        if decide(solver, recipe, pitch, resource_limit):
            break
        below = rows, solver
        pitch += site
        if pitch > steps(max_pitch):
            raise KitError(f"{recipe.name} does not fit at any pitch up to {max_pitch:g} um")
    if below is None:
        raise KitError(f"{recipe.name} fits at {um(pitch):g} um, narrower than part {widest.name} with its halo; "
                       f"the edge rows of the placer no longer bound the pitch")

    model = solver.model()
    positions = {part.name: (um(model.eval(x[part.name], model_completion=True).as_long()),
                             um(model.eval(y[part.name], model_completion=True).as_long()))
                 for part in recipe.parts}
    core = minimal_core(*below, recipe, pitch - site, resource_limit)
    return Proof(um(pitch), positions, core)


def check_pitch(kit, recipe, footprints, pitch, resource_limit=RESOURCE_LIMIT):
    """Return the proof if the recipe fits at pitch (um); raise KitError naming the conflict if not."""
    pitch = kit.check_pitch(pitch)
    proof = least_pitch(kit, recipe, footprints, resource_limit)
    if steps(pitch) >= steps(proof.pitch):
        return proof

    if steps(pitch) == steps(proof.pitch) - steps(kit.site_width):
        core = proof.core
    else:
        rows, _, _ = problem(kit, recipe, footprints, steps(pitch))
        solver = tracking_solver(rows, resource_limit)
        decide(solver, recipe, steps(pitch), resource_limit)
        core = minimal_core(rows, solver, recipe, steps(pitch), resource_limit)
    raise KitError(f"{recipe.name} does not fit at {pitch:g} um (least pitch {proof.pitch:g} um); "
                   f"conflicting constraints: {', '.join(core)}")


def problem(kit, recipe, footprints, pitch):
    """The placer's rows and the pairwise halo rule as labelled z3 terms over steps of UNIT."""
    x = {part.name: z3.Int(f"x_{part.name}") for part in recipe.parts}
    y = {part.name: z3.Int(f"y_{part.name}") for part in recipe.parts}
    mirror = {part.name: z3.Int(f"mirror_{part.name}") for part in recipe.parts}
    rows = []
    ways = []
    ties = []
    for label, kind, data in constraints(kit, recipe, footprints, um(pitch)):
        if kind == "tie":
            across = z3.Int(f"x_{label}")
            rows.append((label, z3.And(across >= steps(data.edge),
                                       across + steps(data.width) <= pitch - steps(data.edge))))
            ties.append((label, data, across))
            continue
        if kind == "strap":
            way, across = data, z3.Int(f"x_{label}")
            part = way.part
            shift = steps(way.shift)
            rows.append((label, z3.And(
                z3.Or(mirror[part] == 0, mirror[part] == 1),
                across >= x[part] + steps(way.low) + shift * mirror[part],
                across + steps(way.width) <= x[part] + steps(way.high) + shift * mirror[part],
                y[part] + steps(way.start) <= steps(way.end),
            )))
            ways.append((label, way, across))
            continue
        if kind == "above":
            lower, upper, gap = data
            rows.append((label, y[upper] - y[lower] >= steps(gap)))
            continue
        name, bound = data
        if kind == "left":
            rows.append((label, x[name] >= steps(bound)))
        elif kind == "right":
            rows.append((label, x[name] <= steps(bound)))
        elif kind == "bottom":
            rows.append((label, y[name] >= steps(bound)))
        elif kind == "top":
            rows.append((label, y[name] <= steps(bound)))
        else:
            raise KitError(f"{recipe.name}: row {label} has a kind the proof does not know: {kind}")

    # boxes grown by their own halos may touch but not overlap
    for first, second in combinations(sorted(x), 2):
        a, b = footprints[first], footprints[second]
        reach_a, reach_b = steps(a.halo), steps(b.halo)
        rows.append((f"apart:{first}|{second}", z3.Or(
            x[first] + steps(a.width) + reach_a <= x[second] - reach_b,
            x[second] + steps(b.width) + reach_b <= x[first] - reach_a,
            y[first] + steps(a.height) + reach_a <= y[second] - reach_b,
            y[second] + steps(b.height) + reach_b <= y[first] - reach_a,
        )))

    # a strap's way is kept clear of every part but its own, which it leaves at the top
    for label, way, across in ways:
        clear = steps(way.clear)
        for other in sorted(x):
            if other == way.part:
                continue
            fp = footprints[other]
            reach = steps(fp.halo)
            rows.append((f"apart:{label}|{other}", z3.Or(
                across + steps(way.width) + clear <= x[other] - reach,
                x[other] + steps(fp.width) + reach <= across - clear,
                steps(way.end) <= y[other] - reach,
                y[other] + steps(fp.height) + reach <= y[way.part] + steps(way.start),
            )))
    # a tie's way is kept clear of every part, of every strap's way and of every other tie beside it
    for label, tie, across in ties:
        clear = steps(tie.clear)
        for other in sorted(x):
            fp = footprints[other]
            reach = steps(fp.halo)
            rows.append((f"apart:{label}|{other}", z3.Or(
                across + steps(tie.width) + clear <= x[other] - reach,
                x[other] + steps(fp.width) + reach <= across - clear,
                steps(tie.y1) + clear <= y[other] - reach,
                y[other] + steps(fp.height) + reach <= steps(tie.y0) - clear,
            )))
        for strap_label, way, strap_across in ways:
            rows.append((f"apart:{label}|{strap_label}", z3.Or(
                across + steps(tie.width) + clear <= strap_across - steps(way.clear),
                strap_across + steps(way.width) + steps(way.clear) <= across - clear,
                steps(tie.y1) + clear <= y[way.part] + steps(way.start),
                steps(way.end) <= steps(tie.y0) - clear,
            )))
    for (label, tie, across), (other_label, other, other_across) in combinations(ties, 2):
        if tie.y1 + tie.clear <= other.y0 - other.clear or other.y1 + other.clear <= tie.y0 - tie.clear:
            continue
        rows.append((f"apart:{label}|{other_label}", z3.Or(
            across + steps(tie.width) + steps(tie.clear) <= other_across - steps(other.clear),
            other_across + steps(other.width) + steps(other.clear) <= across - steps(tie.clear),
        )))
    return rows, x, y


def tracking_solver(rows, resource_limit):
    solver = z3.Solver()
    solver.set("rlimit", resource_limit)
    solver.set("core.minimize", True)
    for label, term in rows:
        solver.assert_and_track(term, label)
    return solver


def decide(solver, recipe, pitch, resource_limit):
    """True if sat, False if unsat; a check left unknown is an error, never a verdict."""
    verdict = solver.check()
    if verdict == z3.unknown:
        raise Undecided(f"{recipe.name}: the proof at {um(pitch):g} um was left undecided at the resource limit "
                        f"({resource_limit} rlimit units, {solver.reason_unknown()})")
    return verdict == z3.sat


def minimal_core(rows, solver, recipe, pitch, resource_limit):
    """Shrink an unsat core until dropping any one of its rows leaves the rest satisfiable."""
    kept = sorted(str(label) for label in solver.unsat_core())
    by_label = dict(rows)
    for label in list(kept):
        if label not in kept:
            continue
        trial = tracking_solver([(name, by_label[name]) for name in kept if name != label], resource_limit)
        if not decide(trial, recipe, pitch, resource_limit):
            kept = sorted(str(name) for name in trial.unsat_core())
    return kept


def grown_width(footprint):
    """The width a part needs between the side edges: its own, and what it keeps from each edge."""
    return steps(footprint.width) + 2 * steps(footprint.edge)


def um(count):
    return round(count * UNIT, 6)
