"""Table grids of the pad-to-p2c arc, and the points added where a curve bends between them."""

from dataclasses import dataclass

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# A midpoint bends when linear interpolation misses it by more than this share and this time; both are
# tighter than the 5% and 2 ps to which signoff's arcs check holds the tables, so arcs between points hold.
BEND_SHARE = 0.02
BEND_FLOOR = 2e-12     # s
MAX_ADDED = 2          # points added on each axis


class TableError(Exception):
    """A table lacks a point, or a probe lies off the grid it should test."""


@dataclass(frozen=True)
class Bend:
    axis: str          # 'slew' or 'load'
    point: float       # the midpoint added
    table: str
    error: float       # s, interpolated less simulated


def value(edge, table):
    return getattr(edge, table)


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def probe_points(slews, loads):
    """(slew, load) pairs probed between grid points: slew midpoints at the end loads, load midpoints at the end slews."""
    points = [(slew, load) for slew in midpoints(slews) for load in (loads[0], loads[-1])]
    points += [(slew, load) for slew in (slews[0], slews[-1]) for load in midpoints(loads)]
    return points


def interpolate(grid, slews, loads, slew, load, table):
    """Linear interpolation along the one axis on which (slew, load) lies between grid points."""
    if slew in slews and load in loads:
        return value(grid[(slew, load)], table)
    if load in loads:
        low, high = neighbours(slews, slew)
        share = (slew - low) / (high - low)
        return value(grid[(low, load)], table) * (1 - share) + value(grid[(high, load)], table) * share
    if slew in slews:
        low, high = neighbours(loads, load)
        share = (load - low) / (high - low)
        return value(grid[(slew, low)], table) * (1 - share) + value(grid[(slew, high)], table) * share
    raise TableError(f"probe at slew {slew:g}, load {load:g} lies on no grid line")


def neighbours(axis, point):
    for low, high in zip(axis, axis[1:]):
        if low < point < high:
            return low, high
    raise TableError(f"{point:g} is not between two points of {axis}")


def bends(grid, probes, slews, loads):
    """Midpoints to add: on each axis, up to MAX_ADDED whose worst table misses the probe most.

    grid and probes map (slew, load) to an Edge; a grid point that a probe needs must be there."""
    worst = {}
    for (slew, load), edge in probes.items():
        axis, point = ("load", load) if slew in slews else ("slew", slew)
        for table in TIMING:
            try:
                error = interpolate(grid, slews, loads, slew, load, table) - value(edge, table)
            except KeyError as missing:
                raise TableError(f"the grid lacks {missing} to test the probe at {slew:g}, {load:g}") from None
            simulated = value(edge, table)
            if abs(error) <= max(BEND_SHARE * abs(simulated), BEND_FLOOR):
                continue
            bend = Bend(axis, point, table, error)
            if (axis, point) not in worst or abs(error) > abs(worst[(axis, point)].error):
                worst[(axis, point)] = bend
    chosen = []
    for axis in ("slew", "load"):
        found = sorted((b for b in worst.values() if b.axis == axis), key=lambda b: -abs(b.error))
        chosen += found[:MAX_ADDED]
    return chosen


def table_rows(grid, slews, loads, read):
    """Rows (one a slew) of read(edge) over the grid; a missing point is an error."""
    try:
        return [[read(grid[(slew, load)]) for load in loads] for slew in slews]
    except KeyError as missing:
        raise TableError(f"the grid has no point {missing}") from None
