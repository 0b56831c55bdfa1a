"""Reading timing tables of the kit's IO Liberty files."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import KitError

IO_LIBRARY = "sg13g2_io"
PROCESS_WORD = {"tt": "typ", "ss": "slow", "ff": "fast"}

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z_][\w.\[\]!&|^*+-]*|[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?|[{}();:,]')


class LibertyError(KitError):
    """A Liberty file is missing, unreadable or lacks what is asked of it."""


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): expected one {label}, found {len(found)}")
        return found[0]


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise LibertyError(f"unreadable Liberty text near {gap.strip()[:40]!r}")
        position = match.end()
        yield match.group(0)
    if text[position:].strip():
        raise LibertyError(f"unreadable Liberty text near {text[position:].strip()[:40]!r}")


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    group, end = parse_group(stream, 0)
    if end != len(stream):
        raise LibertyError("text after the library group")
    return group


def parse_group(stream, start):
    try:
        kind, open_paren = stream[start], stream[start + 1]
        if open_paren != "(":
            raise LibertyError(f"expected '(' after {kind}")
        args, index = read_args(stream, start + 2)
        if stream[index] != "{":
            raise LibertyError(f"expected '{{' after {kind} ({', '.join(args)})")
        group = Group(kind, args)
        index += 1
        while stream[index] != "}":
            name = stream[index]
            if stream[index + 1] == ":":
                value = stream[index + 2]
                if stream[index + 3] != ";":
                    raise LibertyError(f"{kind}: attribute {name} does not end in ';'")
                group.attributes[name] = unquote(value)
                index += 4
            elif stream[index + 1] == "(":
                args, after = read_args(stream, index + 2)
                if stream[after] == "{":
                    child, index = parse_group(stream, index)
                    group.groups.append(child)
                elif stream[after] == ";":
                    group.complex[name] = args
                    index = after + 1
                else:
                    raise LibertyError(f"{kind}: {name} (...) is followed by {stream[after]!r}")
            else:
                raise LibertyError(f"{kind}: unexpected {name!r} {stream[index + 1]!r}")
        return group, index + 1
    except IndexError:
        raise LibertyError("the Liberty text ends inside a group") from None


def read_args(stream, index):
    args = []
    while stream[index] != ")":
        if stream[index] != ",":
            args.append(unquote(stream[index]))
        index += 1
    return args, index + 1


def numbers(text, what):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what} is not a list of numbers: {text!r}") from None


@dataclass
class Table:
    name: str
    slews: list      # index_1, input transition in ns
    loads: list      # index_2, output load in pF
    values: list     # one row a slew

    def at(self, slew, load):
        """Bilinear interpolation inside the table; a point outside it is an error, not an extrapolation."""
        for value, axis, what in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
                raise LibertyError(f"{self.name}: {what} {value} is outside the table ({axis[0]} to {axis[-1]})")
        i, fi = bracket(self.slews, slew)
        j, fj = bracket(self.loads, load)
        row0 = self.values[i][j] * (1 - fj) + self.values[i][j + 1] * fj
        row1 = self.values[i + 1][j] * (1 - fj) + self.values[i + 1][j + 1] * fj
        return row0 * (1 - fi) + row1 * fi


def bracket(axis, value):
    """Index of the lower grid point and the fraction towards the next one."""
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
ENERGY_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


def read_table(group, templates, variables, label):
    """The slew-by-load Table of one table group, its indices from the group or else its template."""
    template = templates.get(group.args[0]) if group.args else None
    if template is None:
        raise LibertyError(f"{label}: template {group.args} is not in the library")
    if (template.attributes.get("variable_1"), template.attributes.get("variable_2")) != variables:
        raise LibertyError(f"{label}: template {group.args[0]} is not slew by load")
    slews = numbers(" ".join(group.complex.get("index_1") or template.complex.get("index_1", [])), f"{label} index_1")
    loads = numbers(" ".join(group.complex.get("index_2") or template.complex.get("index_2", [])), f"{label} index_2")
    rows = [numbers(row, f"{label} values") for row in group.complex.get("values", [])]
    if len(slews) < 2 or len(loads) < 2 or len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
        raise LibertyError(f"{label}: {len(rows)} rows of values for {len(slews)} slews and {len(loads)} loads")
    if slews != sorted(slews) or loads != sorted(loads):
        raise LibertyError(f"{label}: an index is not ascending")
    return Table(group.kind, slews, loads, rows)


def timing_tables(library, cell, pin, related):
    """cell_rise, cell_fall, rise_transition and fall_transition of one arc, checked for the slew-by-load order."""
    templates = {g.args[0]: g for g in library.find("lu_table_template")}
    timing = [t for t in library.one("cell", cell).one("pin", pin).find("timing")
              if t.attributes.get("related_pin") == related]
    if len(timing) != 1:
        raise LibertyError(f"{cell}: expected one timing arc from {related} to {pin}, found {len(timing)}")
    return {name: read_table(timing[0].one(name), templates, DELAY_VARIABLES, f"{cell} {name}")
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def energy_tables(library, pin, related, where):
    """rise_power and fall_power of every internal_power group of the pin related to one input, by pg pin."""
    templates = {g.args[0]: g for g in library.find("power_lut_template")}
    groups = [g for g in pin.find("internal_power") if g.attributes.get("related_pin") == related]
    if not groups:
        raise LibertyError(f"{where}: no internal_power related to {related}")
    tables = {}
    for group in groups:
        supply = group.attributes.get("related_pg_pin", "?")
        for sense in ("rise", "fall"):
            tables[(supply, sense)] = read_table(group.one(f"{sense}_power"), templates, ENERGY_VARIABLES,
                                                 f"{where} {sense}_power of {supply}")
    return tables


def units(library):
    """The library's time unit in ns and capacitance unit in pF; other units are refused."""
    time = library.attributes.get("time_unit")
    load = library.complex.get("capacitive_load_unit")
    if time != "1ns" or load != ["1", "pf"]:
        raise LibertyError(f"library units are {time} and {load}; the reader expects 1ns and 1 pf")


def voltage_word(volts):
    text = f"{volts:.2f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p") + "V"


def kit_io_liberty(kit_root, process, vdd, vddio, temp):
    """Path of the kit's IO Liberty file for a corner, from its process, supplies and temperature."""
    if process not in PROCESS_WORD:
        raise LibertyError(f"the kit's IO Liberty has no file for process {process}")
    degrees = f"{'m' if temp < 0 else ''}{abs(round(temp))}C"
    name = f"{IO_LIBRARY}_{PROCESS_WORD[process]}_{voltage_word(vdd)}_{voltage_word(vddio)}_{degrees}.lib"
    path = Path(kit_root) / "libs.ref" / IO_LIBRARY / "lib" / name
    if not path.is_file():
        raise LibertyError(f"the kit has no IO Liberty file {path}")
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    library = parse(path.read_text())
    if library.kind != "library":
        raise LibertyError(f"{path}: the top group is {library.kind}, not library")
    units(library)
    return library
