"""Datasheet of dr_input_3v3 from the characterisation figures, beside the kit's sg13g2_IOPadIn."""

import json
import math
import textwrap
import tomllib
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from . import liberty
from .characterise.run import AGREE, CHECK_CORNER, DATASHEET_LOAD_PF, DATASHEET_SLEW_NS
from .characterise.sim import AC_HZ, CELL, CHARGE_STEP, PORTS
from .characterise.tables import TIMING

FIGURES = Path("build/characterise") / f"{CELL}.json"
OUT = Path("doc/datasheet")
SIGNOFF = Path("signoff/deft_ring.toml")
PENDING = Path("signoff/pending")
BUDGET_ROW = "pad_capacitance"
KIT_CELL = "sg13g2_IOPadIn"
COMMAND, MODULE = "deft-ring datasheet", "deft_ring/datasheet.py"
NOT_IN_KIT = "not in the kit's Liberty"

PORT_ROWS = {
    "pad": ("input", "iovdd, iovss", "bond pad"),
    "p2c": ("output", "vdd, vss", "follows pad"),
    "iovdd": ("supply", "3.3 V", "primary and secondary diodes, driver PMOS gates and wells, Schmitt receiver"),
    "iovss": ("ground", "3.3 V", "primary and secondary diodes, driver NMOS gates, substrate outside DigiBnd"),
    "vdd": ("supply", "1.2 V core", "level-down stage and p2c inverter"),
    "vss": ("ground", "1.2 V core", "receiver and level-down ground, substrate under DigiBnd"),
}

# svg figure, in px; the legend sits at the bottom right, where p2c is high on every sweep
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 620, 20, 345
LEGEND_WIDTH, LEGEND_LINE = 250, 17
TEXT_WIDTH = 105
COLOURS = ("#1f4e79", "#b03a2e", "#2e7d32", "#7b1fa2", "#ef6c00")


class DatasheetError(Exception):
    """The characterisation figures are missing, unreadable or lack a figure the datasheet quotes."""


# reading the figures

def pick(node, path, source):
    """The entry at a dotted path such as 'corners.slow.leakage_pw.low'; a missing one is an error naming it."""
    walked = []
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            where = ".".join(walked) or "the top level"
            raise DatasheetError(f"{source}: {where} has no {key!r} (needed for {path})")
        node = node[key]
        walked.append(key)
    return node


def number(node, path, source):
    found = pick(node, path, source)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise DatasheetError(f"{source}: {path} is {found!r}, not a number")
    return float(found)


def word(node, path, source):
    found = pick(node, path, source)
    if not isinstance(found, str) or not found.strip():
        raise DatasheetError(f"{source}: {path} is {found!r}, not a text")
    return found


def numbers(node, path, source):
    found = pick(node, path, source)
    if not isinstance(found, list) or not found:
        raise DatasheetError(f"{source}: {path} is {found!r}, not a list of numbers")
    return [number({"value": item}, "value", f"{source}: {path}") for item in found]


def grid(node, path, source, slews, loads):
    """A slew-by-load table of the figures as a liberty.Table, checked for its shape."""
    rows = pick(node, path, source)
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise DatasheetError(f"{source}: {path} needs {len(slews)} rows, one a slew")
    values = [numbers({"row": row}, "row", f"{source}: {path}") for row in rows]
    if any(len(row) != len(loads) for row in values):
        raise DatasheetError(f"{source}: {path} needs {len(loads)} columns in every row, one a load")
    return liberty.Table(path, slews, loads, values)


def transfer(node, path, source):
    points = pick(node, path, source)
    if not isinstance(points, list) or len(points) < 2:
        raise DatasheetError(f"{source}: {path} needs two points or more")
    for point in points:
        if not isinstance(point, list) or len(point) != 2:
            raise DatasheetError(f"{source}: {path} holds {point!r}, not a [pad V, p2c V] pair")
    return [tuple(numbers({"point": point}, "point", f"{source}: {path}")) for point in points]


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"figures missing: {path}; run deft-ring characterise first")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: the top level is not an object")
    corners = pick(figures, "corners", path)
    if not isinstance(corners, dict) or not corners:
        raise DatasheetError(f"{path}: corners holds no corner")
    return figures


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float
    seconds: float
    values: dict          # row key -> figure of dr_input_3v3
    up: list              # (pad V, p2c V) of the DC sweep up
    down: list


@dataclass
class Budget:
    limit: float          # pF
    signoff: Path
    pending: Path
    identifier: str       # the row's id in the pending list
    held: bool            # the row stands in the pending list


def toggle_bracket(passes, fails, where):
    """The passing and failing ends of the toggle bisection; the passing end must lie below the failing one."""
    if not passes < fails:
        raise DatasheetError(f"{where}: the toggle run passes at {passes:g} MHz, not below its failing "
                             f"{fails:g} MHz")
    return passes, fails


def our_corner(figures, name, source):
    base = f"corners.{name}"
    point = (DATASHEET_SLEW_NS, DATASHEET_LOAD_PF)
    slews = numbers(figures, f"{base}.slews_ns", source)
    loads = numbers(figures, f"{base}.loads_pf", source)
    tables = {kind: grid(figures, f"{base}.tables_ns.{kind}", source, slews, loads) for kind in TIMING}
    energy = {}
    for sense in ("rise", "fall"):
        energy[sense] = sum(grid(figures, f"{base}.energy_pj.{supply}.{sense}", source, slews, loads).at(*point)
                            for supply in ("iovdd", "vdd"))
    capacitance, thresholds, leakage = (f"{base}.pad_capacitance_pf", f"{base}.thresholds_v", f"{base}.leakage_pw")
    values = {
        "capacitance_small_signal": number(figures, f"{capacitance}.small_signal", source),
        "capacitance_liberty": (number(figures, f"{capacitance}.rise", source),
                                number(figures, f"{capacitance}.fall", source)),
        "threshold_rising": number(figures, f"{thresholds}.rising", source),
        "threshold_falling": number(figures, f"{thresholds}.falling", source),
        "hysteresis": number(figures, f"{thresholds}.hysteresis", source),
        "delay_rise": tables["cell_rise"].at(*point),
        "delay_fall": tables["cell_fall"].at(*point),
        "transition_rise": tables["rise_transition"].at(*point),
        "transition_fall": tables["fall_transition"].at(*point),
        "toggle": toggle_bracket(number(figures, f"{base}.toggle.passes_mhz", source),
                                 number(figures, f"{base}.toggle.fails_mhz", source), f"{source}: {base}.toggle"),
        "toggle_slew": number(figures, f"{base}.toggle.slew_ns", source),
        "toggle_load": number(figures, f"{base}.toggle.load_pf", source),
        "toggle_periods": (number(figures, f"{base}.toggle.judged_periods", source),
                           number(figures, f"{base}.toggle.periods", source)),
        "leakage_high": number(figures, f"{leakage}.high", source),
        "leakage_low": number(figures, f"{leakage}.low", source),
        "energy_rise": energy["rise"],
        "energy_fall": energy["fall"],
    }
    up = transfer(figures, f"{base}.transfer.up", source)
    down = transfer(figures, f"{base}.transfer.down", source)
    for direction, start in (("up", up[0][0]), ("down", down[-1][0])):
        if abs(start) > 1e-6:
            raise DatasheetError(f"{source}: {base}.transfer.{direction} reaches down to {start:g} V, not to the "
                                 "pad's low level of 0 V that the characteriser drives")
    return Corner(name, word(figures, f"{base}.process", source), number(figures, f"{base}.vdd", source), number(figures, f"{base}.vddio", source),
                  number(figures, f"{base}.temp", source), number(figures, f"{base}.ngspice_seconds", source),
                  values, up, down)


# the kit's IO Liberty

def attribute(group, name, where):
    if name not in group.attributes:
        raise liberty.LibertyError(f"{where}: no {name}")
    try:
        return float(group.attributes[name])
    except ValueError:
        raise liberty.LibertyError(f"{where}: {name} is {group.attributes[name]!r}, not a number") from None


def leakage_states(cell, where):
    """Leakage in pW with the pad high and low, summed over the pg pins of the leakage_power groups."""
    states = {"high": 0.0, "low": 0.0}
    found = set()
    for group in cell.find("leakage_power"):
        terms = {term.strip() for term in group.attributes.get("when", "").split("&")}
        state = "high" if "pad" in terms else "low" if "!pad" in terms else None
        if state:
            states[state] += attribute(group, "value", f"{where} leakage_power ({group.attributes['when']})")
            found.add(state)
    missing = sorted(set(states) - found)
    if missing:
        raise liberty.LibertyError(f"{where}: no leakage_power when the pad is {' or '.join(missing)}")
    return states


def kit_corner(kit_root, corner):
    """The kit's Liberty file for a corner and the figures of its sg13g2_IOPadIn that the datasheet compares."""
    path = liberty.kit_io_liberty(kit_root, corner.process, corner.vdd, corner.vddio, corner.temp)
    library = liberty.read(path)
    for name, unit in (("voltage_unit", "1V"), ("leakage_power_unit", "1pW")):
        if library.attributes.get(name) != unit:
            raise liberty.LibertyError(f"{path}: {name} is {library.attributes.get(name)}, the datasheet expects "
                                       f"{unit}")
    where = f"{path.name} {KIT_CELL}"
    cell = library.one("cell", KIT_CELL)
    pad = cell.one("pin", "pad")
    timing = liberty.timing_tables(library, KIT_CELL, "p2c", "pad")
    energy = liberty.energy_tables(library, cell.one("pin", "p2c"), "pad", where)
    point = (DATASHEET_SLEW_NS, DATASHEET_LOAD_PF)
    leakage = leakage_states(cell, where)
    levels = library.find("input_voltage", "pad")
    if len(levels) != 1:
        raise liberty.LibertyError(f"{path}: expected one input_voltage (pad), found {len(levels)}")
    values = {
        "capacitance_liberty": (attribute(pad, "rise_capacitance", f"{where} pad"),
                                attribute(pad, "fall_capacitance", f"{where} pad")),
        "delay_rise": timing["cell_rise"].at(*point),
        "delay_fall": timing["cell_fall"].at(*point),
        "transition_rise": timing["rise_transition"].at(*point),
        "transition_fall": timing["fall_transition"].at(*point),
        "leakage_high": leakage["high"],
        "leakage_low": leakage["low"],
        "energy_rise": sum(t.at(*point) for (_, sense), t in sorted(energy.items()) if sense == "rise"),
        "energy_fall": sum(t.at(*point) for (_, sense), t in sorted(energy.items()) if sense == "fall"),
    }
    return path, attribute(levels[0], "vil", f"{path.name} input_voltage (pad)"), values


# the budget of the signoff configuration

def read_budget(signoff, pending):
    """The pad capacitance row of the signoff configuration, and whether it stands in the pending list."""
    signoff, pending = Path(signoff), Path(pending)
    try:
        configuration = tomllib.loads(signoff.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"signoff configuration missing: {signoff}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{signoff}: not readable TOML ({error})") from None
    rows = [row for row in configuration.get("spec", []) if row.get("name") == BUDGET_ROW and row.get("cell") == CELL]
    if len(rows) != 1:
        raise DatasheetError(f"{signoff}: expected one spec row {BUDGET_ROW} for {CELL}, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != "pF" or isinstance(row.get("max"), bool) or not isinstance(row.get("max"), (int, float)):
        raise DatasheetError(f"{signoff}: spec row {BUDGET_ROW} needs a max in pF")
    identifier = f"{signoff.stem}:spec:{BUDGET_ROW}"
    if not pending.is_file():
        raise DatasheetError(f"pending list missing: {pending}")
    held = any(line.split()[:1] == [identifier] for line in pending.read_text().splitlines())
    return Budget(float(row["max"]), signoff, pending, identifier, held)


# number formats

def rounded(value, digits=0):
    """The value rounded half up, so that 1817.5 and 1302.5 both go up."""
    return Decimal(repr(round(value, 9))).quantize(Decimal(1).scaleb(-digits), rounding=ROUND_HALF_UP)


def picoseconds(ns):
    return f"{rounded(ns * 1e3):,} ps"


def femtofarads(pf, digits=0):
    return f"{rounded(pf * 1e3, digits):,} fF"


def picofarads(pf):
    return f"{rounded(pf, 3):,} pF"


def millivolts(volts, digits=0):
    return f"{rounded(volts * 1e3, digits):,} mV"


def picowatts(pw):
    return f"{rounded(pw):,} pW"


def femtojoules(pj):
    return f"{rounded(pj * 1e3, 1):,} fJ"


def megahertz(mhz, digits=0):
    return f"{rounded(mhz, digits):,} MHz"


def rate(bracket):
    passes, fails = bracket
    return f"{math.floor(passes):,d} MHz (passes {megahertz(passes, 1)}, fails {megahertz(fails, 1)})"


def pair(values):
    rise, fall = values
    return f"{femtofarads(rise)} rise, {femtofarads(fall)} fall"


ROWS = (
    ("capacitance_small_signal", "Pad capacitance, small signal at iovdd/2", femtofarads),
    ("capacitance_liberty", "Pad capacitance of the Liberty (charge over swing)", pair),
    ("threshold_rising", "Input threshold, pad rising", millivolts),
    ("threshold_falling", "Input threshold, pad falling", millivolts),
    ("hysteresis", "Hysteresis", millivolts),
    ("delay_rise", "Propagation delay pad to p2c, rise", picoseconds),
    ("delay_fall", "Propagation delay pad to p2c, fall", picoseconds),
    ("transition_rise", "Output transition of p2c, rise", picoseconds),
    ("transition_fall", "Output transition of p2c, fall", picoseconds),
    ("toggle", "Maximum toggle rate", rate),
    ("leakage_high", "Leakage, pad high", picowatts),
    ("leakage_low", "Leakage, pad low", picowatts),
    ("energy_rise", "Internal energy per rise (iovdd plus vdd)", femtojoules),
    ("energy_fall", "Internal energy per fall (iovdd plus vdd)", femtojoules),
)


# rst

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        if any(not str(cell).strip() for cell in row):
            raise DatasheetError(f"{title}: a blank cell in {row}")
        lines += [f"   {'* -' if index == 0 else '  -'} {cell}" for index, cell in enumerate(row)]
    return lines + [""]


def section(title, mark):
    return [title, mark * len(title), ""]


def run_id(name):
    return f"run-{name}"


def kit_id(name):
    return f"kit-{name}"


def corner_label(corner):
    return f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.vddio:g} V, {corner.temp:g} C)"


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def second_methods(figures, source):
    """Rows of the second-method table at the check corner: figure, both methods, ratio, bound and run."""
    base = f"corners.{CHECK_CORNER}.second_methods"

    def figure(key, name, style):
        return style(number(figures, f"{base}.{key}.{name}", source), 1)

    least_pulse = number(figures, f"{base}.toggle.least_pulse_ps", source)
    rows = [
        ("thresholds_rising", "thresholds", "Input threshold, pad rising",
         f"{figure('thresholds_rising', 'dc_v', millivolts)} (DC sweep)",
         f"{figure('thresholds_rising', 'triangle_v', millivolts)} (slow triangle)"),
        ("thresholds_falling", "thresholds", "Input threshold, pad falling",
         f"{figure('thresholds_falling', 'dc_v', millivolts)} (DC sweep)",
         f"{figure('thresholds_falling', 'triangle_v', millivolts)} (slow triangle)"),
        ("pad_capacitance", "pad_capacitance", "Pad capacitance at iovdd/2",
         f"{figure('pad_capacitance', 'small_signal_pf', femtofarads)} (small signal at {AC_HZ / 1e6:g} MHz)",
         f"{figure('pad_capacitance', 'charge_pf', femtofarads)} (charge of a {2 * CHARGE_STEP:g} V step)"),
        ("toggle", "toggle", "Maximum toggle rate",
         f"{figure('toggle', 'toggle_mhz', megahertz)} (toggle bisection)",
         f"{figure('toggle', 'pulse_mhz', megahertz)} (1 / (2 x the least passing pulse width, "
         f"{rounded(least_pulse):,} ps))"),
    ]
    table = []
    for key, bound, label, first, second in rows:
        low, high = AGREE[bound]
        ratio = number(figures, f"{base}.{key}.ratio", source)
        table.append([label, first, second, f"{ratio:.3f}", f"{low:g} to {high:g}", run_id(CHECK_CORNER)])
    return table


def paragraph(text):
    return textwrap.wrap(text, TEXT_WIDTH, break_on_hyphens=False) + [""]


def document(figures, source, corners, kits, budget, image):
    command = word(figures, "command", source)
    commit = word(figures, "commit", source)
    netlist = word(figures, "netlist", source)
    limit = budget.limit
    notice = (f"Generated by ``{COMMAND}`` ({MODULE}) from the characterisation figures in {source} and the kit's "
              "IO Liberty files. The file must not be edited by hand.")
    lines = textwrap.wrap(notice, TEXT_WIDTH, initial_indent=".. ", subsequent_indent="   ",
                          break_on_hyphens=False) + [""]
    lines += section(f"{CELL} datasheet", "=")
    lines += paragraph(
        f"{CELL} is the 3.3 V input-only pad slice. The bond pad carries the primary diodes and the hv driver "
        "fingers, whose gates are tied off. Behind a secondary resistor of 2 kOhm and the secondary diodes, an hv "
        "Schmitt receiver on iovdd drives a level-down stage and an inverter on the 1.2 V core supply, and p2c "
        "follows pad.")
    lines += list_table("Ports", ["Port", "Direction", "Domain", "Function"],
                        [[f"``{port}``", *PORT_ROWS[port]] for port in PORTS])

    # conditions
    lines += section("Operating conditions", "-")
    lines += list_table("Corners", ["Corner", "Process", "vdd", "vddio (iovdd)", "Temperature"],
                        [[c.name, c.process, f"{c.vdd:g} V", f"{c.vddio:g} V", f"{c.temp:g} C"] for c in corners])
    lines += paragraph(
        "In every run the pad is driven between 0 V and iovdd with straight-ramp edges, whose 10 to 90% time is "
        "the input slew. Delays are taken from the pad's crossing of 50% of its driven swing to p2c's crossing of "
        "vdd/2, and transitions between 10 and 90% of p2c's swing. Figures quoted at one point of the timing and "
        f"energy tables are interpolated at an input slew of {DATASHEET_SLEW_NS:g} ns and a p2c load of "
        f"{DATASHEET_LOAD_PF:g} pF.")

    # sources and figures
    lines += section("Figures", "-")
    lines += paragraph(
        f"Every figure names its source. The characterisation ran ``{command}`` on {netlist}, one run a corner, "
        f"and the kit's figures are those of {KIT_CELL} in the kit's own IO Liberty file of the same corner.")
    lines += list_table("Characterisation runs", ["Run", "Command", "Corner", "Commit", "ngspice time"],
                        [[run_id(c.name), f"``{command}``", c.name, commit, f"{c.seconds:.1f} s"]
                         for c in corners])
    lines += list_table("Kit Liberty files", ["Source", "File", "Corner", "Pad low level (vil)"],
                        [[kit_id(c.name), f"``{path}``", c.name, f"{low:g} V"]
                         for c, (path, low, _) in zip(corners, kits)])
    toggles = sorted({(c.values["toggle_slew"], c.values["toggle_load"]) for c in corners})
    windows = sorted({c.values["toggle_periods"] for c in corners})
    methods = (
        f"The small-signal pad capacitance is taken at {AC_HZ / 1e6:g} MHz with the supplies up and the pad at "
        "iovdd/2. The Liberty's pad capacitance is the charge that the pad source gives over the full pad edges "
        "divided by the swing, for rise and fall. The input thresholds are the pad voltages at which p2c crosses "
        "vdd/2 on DC sweeps up and down, and the hysteresis is their difference. The maximum toggle rate is the "
        "highest pad frequency at which p2c still swings to within 10% of each rail in each of the last "
        f"{join_words(f'{judged:g} of {periods:g}' for judged, periods in windows)} pad periods, at an input slew "
        "and load of "
        f"{join_words(f'{slew:g} ns and {load:g} pF' for slew, load in toggles)}. It is bracketed by bisection, "
        "and the passing end is quoted, rounded down.")
    power = (
        "Leakage is the power from every source, the pad's included, with the pad held at iovdd (high) or at 0 V "
        "(low). The kit's leakage is the sum of its leakage_power groups of that state, which count the supplies "
        "only. Internal energy is the energy drawn from iovdd and vdd over one edge, with the leakage and the "
        "energy of the p2c load (its capacitance times vdd squared) taken off.")
    if any(c.values["energy_rise"] < 0 for c in corners):
        power += (
            " On a rising pad edge the pad source drives charge through the pad's capacitance to iovdd back into "
            f"iovdd, so the energy per rise of {CELL} is negative, and only the sum of a rise and a fall is the "
            "energy of a cycle.")
    lines += paragraph(methods) + paragraph(power)
    for corner, (_, _, kit) in zip(corners, kits):
        rows = []
        for key, label, style in ROWS:
            if key in kit:
                rows.append([label, style(corner.values[key]), style(kit[key]),
                             f"{run_id(corner.name)}, {kit_id(corner.name)}"])
            else:
                rows.append([label, style(corner.values[key]), NOT_IN_KIT, run_id(corner.name)])
        lines += list_table(f"Figures at {corner_label(corner)}", ["Figure", CELL, KIT_CELL, "Source"], rows)

    lines += section("Transfer curve", "-")
    lines += [f".. figure:: {image}", ""]
    lines += ["   " + line if line else line for line in paragraph(
        "p2c against the pad voltage on the DC sweeps up (solid) and down (dashed) at each corner "
        f"({', '.join(run_id(c.name) for c in corners)}).")]

    lines += section("Second methods", "-")
    lines += paragraph(
        f"At the {CHECK_CORNER} corner each of these figures is measured a second way, and the characteriser "
        "stops when the ratio of the two lies outside its bound (deft_ring/characterise/run.py).")
    lines += list_table(f"Second methods at {CHECK_CORNER}",
                        ["Figure", "First method", "Second method", "Ratio", "Bound", "Source"],
                        second_methods(figures, source))

    # budget
    lines += section("Pad capacitance budget", "-")
    least, greatest = span(c.values["capacitance_small_signal"] for c in corners)
    over = [c for c in corners if c.values["capacitance_small_signal"] > limit]
    if len(over) == len(corners):
        verdict = f"over the budget at every corner, by {picofarads(least - limit)} or more"
    elif over:
        verdict = f"over the budget at {join_words(c.name for c in over)} and within it elsewhere"
    else:
        verdict = "within the budget at every corner"
    standing = (f"The row stands open in {budget.pending} (``{budget.identifier}``)." if budget.held
                else f"{budget.pending} holds no row ``{budget.identifier}``.")
    lines += paragraph(
        f"The plan's budget for the pad capacitance is {limit:g} pF with the supplies up and the pad at iovdd/2 "
        f"(spec row ``{BUDGET_ROW}`` of {budget.signoff}). The small-signal pad capacitance of {CELL} is "
        f"{picofarads(least)} to {picofarads(greatest)}, {verdict}. {standing}")
    lines += list_table("Small-signal pad capacitance against the budget",
                        ["Corner", "Pad capacitance", "Budget", "Over the budget by", "Source"],
                        [[c.name, picofarads(c.values["capacitance_small_signal"]), f"{limit:g} pF",
                          (picofarads(c.values["capacitance_small_signal"] - limit) if c in over else "within"),
                          run_id(c.name)] for c in corners])
    lines += capacitance_shares(figures, source)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def capacitance_shares(figures, source):
    """What leaving out each part of the pad net takes off the small-signal pad capacitance at the check corner."""
    base = f"corners.{CHECK_CORNER}.pad_capacitance_shares_ff"
    parts = pick(figures, base, source)
    if not isinstance(parts, dict) or set(parts) == {"whole"}:
        raise DatasheetError(f"{source}: {base} holds no part")
    whole = number(figures, f"{base}.whole", source)
    rows = [[part, femtofarads(number(figures, f"{base}.{part}", source) / 1e3),
             f"{number(figures, f'{base}.{part}', source) / whole:.0%}", run_id(CHECK_CORNER)]
            for part in parts if part != "whole"]
    lines = paragraph(
        f"Each part of the pad net was left out of the extracted netlist in turn, and the small-signal pad "
        f"capacitance at {CHECK_CORNER} measured again ({femtofarads(whole / 1e3)} with every part). The table "
        "gives what each part takes off, so the shares add up to about the whole.")
    return lines + list_table(f"Parts of the pad capacitance at {CHECK_CORNER}",
                              ["Part", "Taken off when left out", "Share", "Source"], rows)


# svg

def span(values):
    """Least and greatest of the values."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to span")
    return min(values), max(values)


def axis(low, high, most=8):
    """Start, stop and step of an axis that covers low to high in at most `most` steps of 1, 2 or 5 x 10^n."""
    if not high > low:
        raise DatasheetError(f"an axis from {low:g} to {high:g} has no length")
    scale = 10 ** math.floor(math.log10((high - low) / most))
    for factor in (1, 2, 5, 10, 20, 50):
        step = factor * scale
        start, stop = math.floor(low / step + 1e-9), math.ceil(high / step - 1e-9)
        if stop - start <= most:
            return start * step, stop * step, step
    raise DatasheetError(f"no axis steps for {low:g} to {high:g}")


def ticks(start, stop, step):
    count = round((stop - start) / step)
    return [round(start + index * step, 9) for index in range(count + 1)]


def svg(corners, source):
    x_start, x_stop, x_step = axis(*span(x for c in corners for x, _ in c.up + c.down))
    y_start, y_stop, y_step = axis(*span([0.0] + [y for c in corners for _, y in c.up + c.down]))

    def place_x(volts):
        return LEFT + (volts - x_start) / (x_stop - x_start) * (RIGHT - LEFT)

    def place_y(volts):
        return BOTTOM - (volts - y_start) / (y_stop - y_start) * (BOTTOM - TOP)

    lines = [
        f"<!-- Generated by {COMMAND} ({MODULE}) from the characterisation figures in "
        f"{source}. The file must not be edited by hand. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
        f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
        f"<title>{CELL}: p2c against pad voltage, DC sweeps up and down</title>",
        f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
    ]

    # grid and ticks
    for value in ticks(x_start, x_stop, x_step):
        x = place_x(value)
        lines += [f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{BOTTOM}" stroke="#dddddd"/>',
                  f'<line x1="{x:.1f}" y1="{BOTTOM}" x2="{x:.1f}" y2="{BOTTOM + 5}" stroke="black"/>',
                  f'<text x="{x:.1f}" y="{BOTTOM + 18}" text-anchor="middle">{value:g}</text>']
    for value in ticks(y_start, y_stop, y_step):
        y = place_y(value)
        lines += [f'<line x1="{LEFT}" y1="{y:.1f}" x2="{RIGHT}" y2="{y:.1f}" stroke="#dddddd"/>',
                  f'<line x1="{LEFT - 5}" y1="{y:.1f}" x2="{LEFT}" y2="{y:.1f}" stroke="black"/>',
                  f'<text x="{LEFT - 8}" y="{y + 4:.1f}" text-anchor="end">{value:g}</text>']
    lines += [
        f'<rect x="{LEFT}" y="{TOP}" width="{RIGHT - LEFT}" height="{BOTTOM - TOP}" fill="none" stroke="black"/>',
        f'<text x="{(LEFT + RIGHT) / 2:.1f}" y="{HEIGHT - 12}" text-anchor="middle">pad (V)</text>',
        f'<text x="18" y="{(TOP + BOTTOM) / 2:.1f}" text-anchor="middle" '
        f'transform="rotate(-90 18 {(TOP + BOTTOM) / 2:.1f})">p2c (V)</text>',
    ]

    # sweeps
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for points, dash in ((corner.up, ""), (corner.down, ' stroke-dasharray="6 3"')):
            path = " ".join(f"{place_x(x):.1f},{place_y(y):.1f}" for x, y in points)
            lines.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')

    # legend
    entries = [(corner_label(c), COLOURS[i % len(COLOURS)], "") for i, c in enumerate(corners)]
    entries += [("sweep up", "black", ""), ("sweep down", "black", ' stroke-dasharray="6 3"')]
    x = RIGHT - LEGEND_WIDTH
    y = BOTTOM - len(entries) * LEGEND_LINE - 4
    lines.append(f'<rect x="{x}" y="{y}" width="{LEGEND_WIDTH - 10}" height="{len(entries) * LEGEND_LINE + 6}" '
                 f'fill="white" stroke="#999999"/>')
    for label, colour, dash in entries:
        y += LEGEND_LINE
        lines += [f'<line x1="{x + 8}" y1="{y - 4}" x2="{x + 32}" y2="{y - 4}" stroke="{colour}" '
                  f'stroke-width="1.5"{dash}/>',
                  f'<text x="{x + 38}" y="{y}">{label}</text>']
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def write(figures_path, out, kit_root, signoff=SIGNOFF, pending=PENDING):
    """Write the datasheet's rst and its transfer figure into out; returns both paths."""
    source = Path(figures_path)
    figures = read_figures(source)
    if word(figures, "cell", source) != CELL:
        raise DatasheetError(f"{source}: the figures are of {figures['cell']}, not {CELL}")
    corners = [our_corner(figures, name, source) for name in figures["corners"]]
    if CHECK_CORNER not in {c.name for c in corners}:
        raise DatasheetError(f"{source}: no {CHECK_CORNER} corner, which holds the second methods")
    kits = []
    for corner in corners:
        path, low, values = kit_corner(kit_root, corner)
        kits.append((path.relative_to(Path(kit_root).parent), low, values))
    budget = read_budget(signoff, pending)

    out = Path(out)
    image = f"{CELL}_transfer.svg"
    text = document(figures, source, corners, kits, budget, image)
    drawing = svg(corners, source)
    out.mkdir(parents=True, exist_ok=True)
    rst = out / f"{CELL}.rst"
    rst.write_text(text)
    (out / image).write_text(drawing)
    return [rst, out / image]
