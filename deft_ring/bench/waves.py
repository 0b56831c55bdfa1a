"""Waveforms that ngspice's wrdata wrote, and the crossings, gaps and peaks that the benches read from them."""

import math
from pathlib import Path

from .spice import BenchError


def read(path, names):
    """Columns of a wrdata file as {name: list}, with the time as "t"; names in the order they were written."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform file missing: {path}")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise BenchError(f"{path}:{number}: {len(words)} columns, not {2 * len(names)} for {', '.join(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: a column is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        t = values[0]
        if any(abs(values[2 * k] - t) > 1e-18 + 1e-9 * abs(t) for k in range(len(names))):
            raise BenchError(f"{path}:{number}: the columns are not on one time")
        if times and t < times[-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        times.append(t)
        for k, name in enumerate(names):
            columns[name].append(values[2 * k + 1])
    if len(times) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    columns["t"] = times
    return columns


def crossings(times, values, level, sense, after=0.0):
    """Every time after `after` at which values cross level going "rise" or "fall", interpolated, in order."""
    if sense not in ("rise", "fall"):
        raise ValueError(f"sense {sense!r} is neither rise nor fall")
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if (sense == "rise" and a < level <= b) or (sense == "fall" and a > level >= b):
            at = times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a)
            if at > after:
                found.append(at)
    return found


def crossing(times, values, level, sense, after=0.0):
    """The first time after `after` at which values cross level going "rise" or "fall", interpolated."""
    found = crossings(times, values, level, sense, after)
    if not found:
        raise BenchError(f"no {sense} through {level:.4g} after {after:.4g} s")
    return found[0]


def value_at(times, values, at):
    """The value at a time inside the run, interpolated."""
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"{at:.4g} s is outside the run, {times[0]:.4g} to {times[-1]:.4g} s")
    for k in range(1, len(times)):
        if times[k] >= at:
            span = times[k] - times[k - 1]
            if span == 0:
                return values[k]
            return values[k - 1] + (at - times[k - 1]) * (values[k] - values[k - 1]) / span
    return values[-1]


def peak(values):
    """The largest magnitude."""
    return max(abs(value) for value in values)


def least(named):
    """The (name, value) with the least value; a tie goes to the name first in order."""
    if not named:
        raise BenchError("nothing to take the least of")
    return min(named.items(), key=lambda item: item[1])


def greatest(named):
    """The (name, value) with the greatest value; a tie goes to the name first in order."""
    if not named:
        raise BenchError("nothing to take the greatest of")
    return max(named.items(), key=lambda item: item[1])
