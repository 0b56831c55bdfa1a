"""Characterisation of dr_input_3v3 at the locked corners, in parallel ngspice runs of one thread each."""

import itertools
import json
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import libfile, sim, tables

SLEWS_NS = (0.02, 0.2, 0.6, 1.2, 2.5)
LOADS_PF = (0.005, 0.03, 0.1, 0.25)

# datasheet conditions: the edges of the toggle run and the point at which delays are quoted
DATASHEET_SLEW_NS = 0.2
DATASHEET_LOAD_PF = 0.03
TOGGLE_RANGE_HZ = (50e6, 5e9)
PULSE_RANGE_S = (5e-9, 0.1e-9)
BISECTIONS = 8

# second methods, compared at the typical corner; each bound catches a factor of 2 and a swapped edge
AGREE = {
    "thresholds": (0.95, 1.05),       # DC sweep over slow triangle, each edge
    "pad_capacitance": (0.9, 1.1),    # small signal over charge
    "toggle": (0.75, 1.33),           # toggle bisection over 1 / (2 least pulse)
}
CHECK_CORNER = "typ"
BUDGET_MINUTES = 16


class CharacteriseError(Exception):
    """A characterisation run failed or its figures disagree with a second method."""


class Runs:
    """The pool of ngspice runs, and the seconds each corner's runs took; one thread a run, so about its CPU time."""

    def __init__(self, jobs):
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.seconds = {}
        self.lock = threading.Lock()

    def submit(self, corner, work, *args):
        def timed():
            start = time.perf_counter()
            try:
                return work(*args)
            finally:
                spent = time.perf_counter() - start
                with self.lock:
                    self.seconds[corner] = self.seconds.get(corner, 0.0) + spent
        return self.pool.submit(timed)


def agree(name, first, second):
    """The ratio of two methods' figures, checked against its bounds; both must be positive."""
    if first <= 0 or second <= 0:
        raise CharacteriseError(f"{name}: a method gave {first:.4g} and the other {second:.4g}")
    low, high = AGREE[name]
    ratio = first / second
    if not low <= ratio <= high:
        raise CharacteriseError(f"{name}: the two methods differ, {first:.4g} over {second:.4g} is {ratio:.3f}, "
                                f"outside {low} to {high}")
    return ratio


def within_input(corner, slew, toggle=None, pulse=None):
    """Refuse a bracket whose failing end lies where the pad's own edges, of this slew, decide it.

    A pad wave whose edges no longer fit in half a period, or a pulse no wider than its edges, counts as a
    failure without a run, so a failing end there is a limit of the input and not of the slice."""
    if toggle is not None and toggle[1] >= 1 / (2 * sim.ramp(slew)):
        raise CharacteriseError(f"{corner}: the toggle rate is bracketed only by the pad edges of "
                                f"{slew * 1e9:g} ns, at {toggle[1] / 1e6:.0f} MHz")
    if pulse is not None and pulse[1] <= sim.ramp(slew):
        raise CharacteriseError(f"{corner}: the least pulse is bracketed only by the pad edges of "
                                f"{slew * 1e9:g} ns, at {pulse[1] * 1e12:.0f} ps")


def edge_runs(runs, slice_, folder, points):
    """Edges at every (slew, load) point, one deck a slew with its loads in order."""
    by_slew = {}
    for slew, load in points:
        by_slew.setdefault(slew, []).append(load)
    futures = {slew: runs.submit(slice_.corner.name, sim.edges, slice_, slew, loads,
                                 folder / f"slew_{slew * 1e12:.0f}ps")
               for slew, loads in by_slew.items()}
    return {(slew, edge.load): edge for slew, future in futures.items() for edge in future.result()}


def characterise_corner(runs, slice_, folder):
    corner = slice_.corner
    folder = Path(folder)
    slews = [s * 1e-9 for s in SLEWS_NS]
    loads = list(LOADS_PF)

    # the datasheet's own runs go to the pool first; they do not wait on the grid
    slew, load = DATASHEET_SLEW_NS * 1e-9, DATASHEET_LOAD_PF
    side = {
        "leakage": runs.submit(corner.name, sim.leakage, slice_, folder / "leakage"),
        "capacitance": runs.submit(corner.name, sim.pad_capacitance, slice_, folder / "pad_capacitance"),
        "thresholds": runs.submit(corner.name, sim.thresholds_dc, slice_, folder / "thresholds"),
        "toggle": runs.submit(corner.name, sim.bisect,
                              lambda f: sim.toggles(slice_, folder / "toggle", f, slew, load),
                              *TOGGLE_RANGE_HZ, BISECTIONS),
    }
    if corner.name == CHECK_CORNER:
        side["shares"] = runs.submit(corner.name, sim.pad_capacitance_shares, slice_, folder / "pad_shares")
        side["thresholds_ramp"] = runs.submit(corner.name, sim.thresholds_ramp, slice_, folder / "thresholds_ramp")
        side["pulse"] = runs.submit(corner.name, sim.bisect,
                                    lambda w: sim.passes_pulse(slice_, folder / "pulse", w, slew, load),
                                    *PULSE_RANGE_S, BISECTIONS)

    grid = edge_runs(runs, slice_, folder, itertools.product(slews, loads))
    probes = edge_runs(runs, slice_, folder / "probe", tables.probe_points(slews, loads))
    added = tables.bends(grid, probes, slews, loads)
    new_slews = sorted({b.point for b in added if b.axis == "slew"})
    new_loads = sorted({b.point for b in added if b.axis == "load"})
    if new_slews:
        grid.update(edge_runs(runs, slice_, folder / "added", itertools.product(new_slews, loads + new_loads)))
    if new_loads:
        grid.update(edge_runs(runs, slice_, folder / "added_loads", itertools.product(slews, new_loads)))
    slews, loads = sorted(slews + new_slews), sorted(loads + new_loads)

    results = {name: future.result() for name, future in side.items()}
    edges = [grid[point] for point in itertools.product(slews, loads)]
    capacitance = {sense: sum(abs(e.pad_charge[sense]) for e in edges) / len(edges) / corner.vddio * 1e12
                   for sense in ("rise", "fall")}
    capacitance["small_signal"] = results["capacitance"]["small_signal"] * 1e12
    capacitance["charge"] = results["capacitance"]["charge"] * 1e12
    thresholds = results["thresholds"]
    toggle = results["toggle"]
    figures = {
        "process": corner.process, "vdd": corner.vdd, "vddio": corner.vddio, "temp": corner.temp,
        "slews_ns": [round(s * 1e9, 9) for s in slews], "loads_pf": [round(load, 9) for load in loads],
        "added": [{"axis": b.axis, "point": round(b.point * (1e9 if b.axis == "slew" else 1), 9), "table": b.table,
                   "error_ps": b.error * 1e12} for b in added],
        "tables_ns": {name: tables.table_rows(grid, slews, loads, lambda e, n=name: getattr(e, n) * 1e9)
                      for name in tables.TIMING},
        "energy_pj": {supply: {sense: tables.table_rows(grid, slews, loads,
                                                        lambda e, k=(key, sense): e.energy[k] * 1e12)
                               for sense in ("rise", "fall")}
                      for supply, key in (("iovdd", "iov"), ("vdd", "vdd"))},
        "pad_capacitance_pf": capacitance,
        "leakage_pw": {state: power * 1e12 for state, power in results["leakage"].items()},
        "thresholds_v": {"rising": thresholds["rising"], "falling": thresholds["falling"],
                         "hysteresis": thresholds["rising"] - thresholds["falling"]},
        "toggle": {"slew_ns": DATASHEET_SLEW_NS, "load_pf": DATASHEET_LOAD_PF,
                   "periods": sim.PERIODS, "judged_periods": sim.JUDGED,
                   "passes_mhz": toggle[0] / 1e6, "fails_mhz": toggle[1] / 1e6},
        "transfer": {"up": thin(thresholds["transfer_up"]), "down": thin(thresholds["transfer_down"])},
    }
    within_input(corner.name, slew, toggle=toggle)
    if thresholds["rising"] <= thresholds["falling"]:
        raise CharacteriseError(f"{corner.name}: the rising threshold {thresholds['rising']:.3f} V is not above "
                                f"the falling one {thresholds['falling']:.3f} V")
    if corner.name == CHECK_CORNER:
        ramp, pulse = results["thresholds_ramp"], results["pulse"]
        within_input(corner.name, slew, pulse=pulse)
        whole, shares = results["shares"]
        figures["pad_capacitance_shares_ff"] = {"whole": whole * 1e15,
                                                **{part: share * 1e15 for part, share in shares.items()}}
        figures["second_methods"] = {
            "thresholds_rising": {"dc_v": thresholds["rising"], "triangle_v": ramp["rising"],
                                  "ratio": agree("thresholds", thresholds["rising"], ramp["rising"])},
            "thresholds_falling": {"dc_v": thresholds["falling"], "triangle_v": ramp["falling"],
                                   "ratio": agree("thresholds", thresholds["falling"], ramp["falling"])},
            "pad_capacitance": {"small_signal_pf": capacitance["small_signal"], "charge_pf": capacitance["charge"],
                                "ratio": agree("pad_capacitance", capacitance["small_signal"], capacitance["charge"])},
            "toggle": {"toggle_mhz": toggle[0] / 1e6, "least_pulse_ps": pulse[0] * 1e12,
                       "pulse_mhz": 1 / (2 * pulse[0]) / 1e6,
                       "ratio": agree("toggle", toggle[0], 1 / (2 * pulse[0]))},
        }
    return figures


def thin(points, count=120):
    """Every n-th point of a sweep, the last included, so the figure stays small."""
    step = max(1, len(points) // count)
    kept = points[::step]
    if kept[-1] != points[-1]:
        kept.append(points[-1])
    return [[round(x, 4), round(y, 4)] for x, y in kept]


def commit():
    """The commit of the sources, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def lef_area(path):
    """Area in um2 from the SIZE line of a LEF macro."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"LEF missing: {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def characterise(netlist, lef, corners, kit_root, lib_folder, work, jobs, command):
    """Every corner's figures and Liberty file; prints the seconds of each corner's ngspice runs."""
    area = lef_area(lef)
    work, lib_folder = Path(work), Path(lib_folder)
    runs = Runs(jobs)
    start = time.perf_counter()
    result = {"cell": sim.CELL, "command": command, "commit": commit(), "netlist": str(netlist), "corners": {}}
    slices = {}
    for corner in corners:
        slices[corner.name] = sim.Slice(Path(netlist), corner, Path(kit_root))
        slices[corner.name].check()
    with ThreadPoolExecutor(max_workers=len(corners)) as drivers:
        futures = {name: drivers.submit(characterise_corner, runs, slice_, work / name)
                   for name, slice_ in slices.items()}
        try:
            for name, future in futures.items():
                result["corners"][name] = future.result()
        finally:
            runs.pool.shutdown(wait=True, cancel_futures=True)
    lib_folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        figures = result["corners"][corner.name]
        figures["ngspice_seconds"] = round(runs.seconds.get(corner.name, 0.0), 1)
        (lib_folder / f"deft_ring_{corner.name}.lib").write_text(
            libfile.library(corner, figures, area, netlist))
        print(f"{corner.name}: {figures['ngspice_seconds']:.1f} s in ngspice runs, "
              f"{len(figures['slews_ns'])} slews by {len(figures['loads_pf'])} loads, "
              f"{len(figures['added'])} points added at bends")
    total = sum(runs.seconds.values())
    print(f"characterisation: {total / 60:.1f} minutes in ngspice runs (plan's line: {BUDGET_MINUTES} CPU minutes), "
          f"{time.perf_counter() - start:.1f} s wall on {jobs} jobs")
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{sim.CELL}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result

