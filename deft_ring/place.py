"""CP-SAT placement of a slice's leaves: halos, the edge rule with the guard bands, and the recipe's intent."""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from .kit import KitError
from .slices import Above, InBand, NearCore, NearPad, Strap, strap_corridor, tie_ways

UNIT = 0.005          # um a model step: the manufacturing grid
SEED = 1
CONFLICT_LIMIT = 200_000


class PlacementError(KitError):
    """The recipe cannot be placed; the message names the constraints that conflict."""


@dataclass(frozen=True)
class Placed:
    x: float
    y: float
    mirror: bool


def sat_solver(conflict_limit):
    """A CP-SAT solver that repeats itself: one worker, a fixed seed, a limit counted in conflicts."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflict_limit
    return solver


def steps(value):
    return int(round(value / UNIT))


def band_span(kit, rails):
    spans = [span for rail in rails for layer_spans in kit.bands[rail].values() for span in layer_spans]
    return min(low for low, _ in spans), max(high for _, high in spans)


def pin_point(footprint, pin):
    """A pin's reference point: the centre of its first shape."""
    if pin not in footprint.ports:
        raise KitError(f"{footprint.cell} has no port {pin}")
    _, box = footprint.ports[pin][0]
    return box.center().x, box.center().y


def constraints(kit, recipe, footprints, pitch):
    """The placement problem as named linear rows over part boxes, shared with the pitch proof.

    Each row is (label, kind, data). Kinds: "left" (x >= a), "right" (x <= a), "bottom" (y >= a),
    "top" (y <= a), "above" (y_upper - y_lower >= a), "strap" (a Corridor that no other part's box may
    overlap), "tie" (a TieWay that no part's box may overlap). Boxes grown by their halos must not overlap.
    """
    height = kit.slice_height
    floor = kit.pad_pin.y1
    rows = []
    for part in recipe.parts:
        fp = footprints[part.name]
        rows.append((f"edge:left:{part.name}", "left", (part.name, fp.edge)))
        rows.append((f"edge:right:{part.name}", "right", (part.name, pitch - fp.width - fp.edge)))
        rows.append((f"floor:{part.name}", "bottom", (part.name, floor + fp.halo)))
        rows.append((f"core_edge:{part.name}", "top", (part.name, height - fp.height - fp.halo)))
    for rule in recipe.intent:
        if isinstance(rule, NearPad):
            rows.append((rule.label, "top", (rule.part, rule.within)))
        elif isinstance(rule, NearCore):
            rows.append((rule.label, "bottom", (rule.part, height - rule.within - footprints[rule.part].height)))
        elif isinstance(rule, Above):
            lower, upper = footprints[rule.lower], footprints[rule.upper]
            rows.append((rule.label, "above", (rule.lower, rule.upper, lower.height + lower.halo + upper.halo)))
        elif isinstance(rule, Strap):
            rows.append((rule.label, "strap", strap_corridor(kit, recipe, footprints, rule)))
        elif isinstance(rule, InBand):
            low, high = band_span(kit, rule.rails)
            fp = footprints[rule.part]
            rows.append((rule.label + ":bottom", "bottom", (rule.part, low)))
            rows.append((rule.label + ":top", "top", (rule.part, high - fp.height)))
        else:
            raise KitError(f"recipe {recipe.name}: unknown intent {rule!r}")
    for way in tie_ways(kit):
        rows.append((way.label, "tie", way))
    return rows


def place(kit, recipe, footprints, pitch, conflict_limit=CONFLICT_LIMIT):
    """Place every part; return {part: Placed}. Raises PlacementError naming the conflicting rows."""
    model = cp_model.CpModel()
    span_x, span_y = steps(pitch), steps(kit.slice_height)
    x, y, mirror, literals = {}, {}, {}, {}

    def literal(label):
        if label not in literals:
            literals[label] = model.NewBoolVar(label)
        return literals[label]

    x_boxes, y_boxes = [], []
    for part in recipe.parts:
        fp = footprints[part.name]
        x[part.name] = model.NewIntVar(-span_x, 2 * span_x, f"x_{part.name}")
        y[part.name] = model.NewIntVar(-span_y, 2 * span_y, f"y_{part.name}")
        mirror[part.name] = model.NewBoolVar(f"mirror_{part.name}")
        if not part.mirror:
            model.Add(mirror[part.name] == 0)
        halo, width, height = steps(fp.halo), steps(fp.width), steps(fp.height)
        present = literal(f"place:{part.name}")
        x_boxes.append(model.NewOptionalFixedSizeIntervalVar(x[part.name] - halo, width + 2 * halo, present,
                                                             f"ix_{part.name}"))
        y_boxes.append(model.NewOptionalFixedSizeIntervalVar(y[part.name] - halo, height + 2 * halo, present,
                                                             f"iy_{part.name}"))
    rows = constraints(kit, recipe, footprints, pitch)
    for label, kind, data in rows:
        if kind == "strap":
            x_box, y_box = corridor_boxes(model, data, x, y, mirror, span_x, literal(label), label)
            x_boxes.append(x_box)
            y_boxes.append(y_box)
        elif kind == "tie":
            x_box, y_box = tie_boxes(model, data, pitch, span_x, literal(label), label)
            x_boxes.append(x_box)
            y_boxes.append(y_box)
    model.AddNoOverlap2D(x_boxes, y_boxes)

    for label, kind, data in rows:
        if kind in ("strap", "tie"):
            continue
        if kind == "above":
            lower, upper, gap = data
            model.Add(y[upper] - y[lower] >= steps(gap)).OnlyEnforceIf(literal(label))
            continue
        name, bound = data
        if kind == "left":
            model.Add(x[name] >= steps(bound)).OnlyEnforceIf(literal(label))
        elif kind == "right":
            model.Add(x[name] <= steps(bound)).OnlyEnforceIf(literal(label))
        elif kind == "bottom":
            model.Add(y[name] >= steps(bound)).OnlyEnforceIf(literal(label))
        else:
            model.Add(y[name] <= steps(bound)).OnlyEnforceIf(literal(label))

    # weighted half-perimeter wire length; supply nets go to their bands and do not count
    cost = []
    for net in recipe.nets:
        if net.supply:
            continue
        xs, ys = [], []
        for pin in net.pins:
            if pin == "PAD":
                ys.append(steps(kit.pad_pin.y1))
                continue
            if pin == "CORE":
                ys.append(span_y)
                continue
            part, port = pin.split(".")
            fp = footprints[part]
            px, py = pin_point(fp, port)
            xs.append(x[part] + steps(px) + mirror[part] * (steps(fp.width) - 2 * steps(px)))
            ys.append(y[part] + steps(py))
        for axis, values in (("x", xs), ("y", ys)):
            if len(values) < 2:
                continue
            span = span_x if axis == "x" else span_y
            low = model.NewIntVar(-span, 2 * span, f"{net.name}_{axis}_low")
            high = model.NewIntVar(-span, 2 * span, f"{net.name}_{axis}_high")
            for value in values:
                model.Add(low <= value)
                model.Add(high >= value)
            cost.append(int(round(net.weight * 10)) * (high - low))
    model.Minimize(sum(cost))

    model.AddAssumptions(list(literals.values()))
    solver = sat_solver(conflict_limit)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        core = solver.SufficientAssumptionsForInfeasibility()
        labels = {variable.Index(): label for label, variable in literals.items()}
        names = minimal_core(model, literals, [labels[index] for index in core], conflict_limit)
        raise PlacementError(f"{recipe.name} cannot be placed at {pitch:g} um; conflicting constraints: "
                             f"{', '.join(names)}")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{recipe.name}: the placer found no placement within {conflict_limit} conflicts "
                             f"({solver.StatusName(status)})")
    return {part.name: Placed(round(solver.Value(x[part.name]) * UNIT, 6), round(solver.Value(y[part.name]) * UNIT, 6),
                              bool(solver.Value(mirror[part.name])))
            for part in recipe.parts}


def corridor_boxes(model, corridor, x, y, mirror, span, present, label):
    """A strap's way as optional intervals: across its part's port, mirrored with it, up to its band."""
    part = corridor.part
    shift = steps(corridor.shift)
    across = model.NewIntVar(-span, 2 * span, f"x_{label}")
    model.Add(across >= x[part] + steps(corridor.low) + shift * mirror[part]).OnlyEnforceIf(present)
    model.Add(across + steps(corridor.width) <= x[part] + steps(corridor.high) + shift * mirror[part]
              ).OnlyEnforceIf(present)
    clear = steps(corridor.clear)
    x_box = model.NewOptionalFixedSizeIntervalVar(across - clear, steps(corridor.width) + 2 * clear, present,
                                                  f"ix_{label}")
    length = model.NewIntVar(0, steps(corridor.end), f"length_{label}")
    y_box = model.NewOptionalIntervalVar(y[part] + steps(corridor.start), length, steps(corridor.end), present,
                                         f"iy_{label}")
    return x_box, y_box


def tie_boxes(model, way, pitch, span, present, label):
    """A tie's way as optional intervals: anywhere across between the side clearances, fixed along."""
    across = model.NewIntVar(-span, 2 * span, f"x_{label}")
    model.Add(across >= steps(way.edge)).OnlyEnforceIf(present)
    model.Add(across + steps(way.width) <= steps(pitch - way.edge)).OnlyEnforceIf(present)
    clear = steps(way.clear)
    x_box = model.NewOptionalFixedSizeIntervalVar(across - clear, steps(way.width) + 2 * clear, present,
                                                  f"ix_{label}")
    y_box = model.NewOptionalFixedSizeIntervalVar(steps(way.y0) - clear, steps(way.y1 - way.y0) + 2 * clear,
                                                  present, f"iy_{label}")
    return x_box, y_box


def minimal_core(model, literals, core, conflict_limit):
    """Drop each row of an infeasible core whose removal keeps the model infeasible."""
    kept = list(core)
    for label in list(core):
        trial = [name for name in kept if name != label]
        model.ClearAssumptions()
        model.AddAssumptions([literals[name] for name in trial] +
                             [literals[name].Not() for name in literals if name not in trial])
        solver = sat_solver(conflict_limit)
        status = solver.Solve(model)
        if status == cp_model.INFEASIBLE:
            kept = trial
        elif status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlacementError(f"the conflict core was left undecided at {conflict_limit} conflicts "
                                 f"while dropping {label}")
    return sorted(kept)
