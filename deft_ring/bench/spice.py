"""Reading extracted netlists and running ngspice in a bench's own folder."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..kit import KitError

OSDI = ("psp103.osdi", "r3_cmc.osdi")
# ngspice goes on after these in batch mode, so the log is read for them
FAILURES = ("Error:", "Error on line", "Fatal error", "Timestep too small", "simulation(s) aborted", "no such vector")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# the kit's ESD units (sg13g2_esd.lib, which cornerDIO.lib loads) and its antenna diodes
ESD_UNITS = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
ANTENNA_DIODES = ("dantenna", "dpantenna")


class BenchError(Exception):
    """A bench could not produce its figures."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str = None
    params: dict = field(default_factory=dict)
    value: str = None


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list

    def instances(self, model):
        return [e for e in self.elements if e.model == model]


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"extracted netlist missing: {path}")
    body = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            body = Subckt(cell, words[2:], [])
        elif body is not None and head == ".ends":
            return body
        elif body is not None:
            body.elements.append(parse_element(line, path))
    raise BenchError(f"{path}: no complete .subckt {cell}")


def read_subckts(path):
    """Every complete subcircuit of a netlist, by its name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"extracted netlist missing: {path}")
    found, body = {}, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            body = Subckt(words[1], words[2:], [])
        elif body is not None and head == ".ends":
            found[body.name.lower()] = body
            body = None
        elif body is not None:
            body.elements.append(parse_element(line, path))
    return found


def flatten(path, cell):
    """The cell with every instance of the netlist's own subcircuits expanded, down to the kit's devices.

    An expanded element or inner node is named by its instance path with dots, as ngspice names them, so
    the cell's own nets keep their names."""
    subckts = read_subckts(path)
    top = subckts.get(cell.lower())
    if top is None:
        raise BenchError(f"{path}: no complete .subckt {cell}")
    elements = []

    def expand(subckt, prefix, nets, within):
        for element in subckt.elements:
            nodes = [nets.get(node, node if node == "0" or not prefix else f"{prefix}.{node}")
                     for node in element.nodes]
            inner = subckts.get((element.model or "").lower())
            if inner is None:
                name = f"{element.name[0]}.{prefix}.{element.name}" if prefix else element.name
                elements.append(replace(element, name=name, nodes=nodes))
                continue
            if inner.name.lower() in within:
                raise BenchError(f"{path}: {inner.name} holds an instance of itself")
            if element.params:
                raise BenchError(f"{path}: {element.name} passes {sorted(element.params)} to {inner.name}, "
                                 "which the reader does not expand")
            if len(nodes) != len(inner.ports):
                raise BenchError(f"{path}: {element.name} has {len(nodes)} nodes, {inner.name} has "
                                 f"{len(inner.ports)} ports")
            path_name = f"{prefix}.{element.name}" if prefix else element.name
            expand(inner, path_name, dict(zip(inner.ports, nodes)), within | {inner.name.lower()})

    expand(top, "", {port: port for port in top.ports}, {top.name.lower()})
    return Subckt(top.name, top.ports, elements)


def multiplicity(element):
    """The element's m, 1 when it has none."""
    value = element.params.get("m", "1")
    try:
        count = float(value)
    except ValueError:
        raise BenchError(f"{element.name}: m={value} is not a number") from None
    if count <= 0 or count != int(count):
        raise BenchError(f"{element.name}: m={value} is not a whole count")
    return int(count)


def esd_units(elements):
    """How many of the kit's ESD units the elements hold, each instance counted m times."""
    return sum(multiplicity(e) for e in elements if e.model in ESD_UNITS)


def refuse_antenna_diodes(elements, where):
    """The pad-net diodes are the kit's ESD units; an antenna diode marks a netlist extracted before them."""
    found = [e for e in elements if e.model in ANTENNA_DIODES]
    if found:
        named = ", ".join(f"{e.name} {e.model} on {' '.join(e.nodes)}" for e in found[:3])
        raise BenchError(f"{where}: {len(found)} antenna diodes ({named}) where the kit's ESD units belong; "
                         "the netlist predates them")


def refuse_capacitor_only_nodes(subckt, where):
    """Inner nodes of a flattened subcircuit that only capacitors reach leave its operating point singular."""
    reached = set(subckt.ports) | {"0"}
    for element in subckt.elements:
        if element.name[0].upper() != "C":
            reached.update(element.nodes)
    found = []
    for element in subckt.elements:
        for node in element.nodes:
            if node not in reached and node not in found:
                found.append(node)
    if found:
        raise BenchError(f"{where}: {len(found)} nodes of {subckt.name} are reached by capacitors alone "
                         f"({', '.join(found[:4])}): the extraction hangs wiring capacitance on nets that no device "
                         "or port is on, where ngspice's operating point is singular")


def read_cells(path, expected):
    """The named subcircuits of a netlist, each checked for the ports a bench connects.

    expected maps each cell to its ports, in any order.
    """
    cells = {}
    for cell, ports in expected.items():
        subckt = read_subckt(path, cell)
        if sorted(subckt.ports) != sorted(ports):
            raise BenchError(f"{path}: {cell} has ports {subckt.ports}, the bench expects {sorted(ports)}")
        cells[cell] = subckt
    return cells


def parse_element(line, path):
    words = line.split()
    name = words[0]
    kind = name[0].upper()
    if kind == "X":
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) < 2:
            raise BenchError(f"{path}: unreadable instance: {line!r}")
        return Element(name, positional[:-1], positional[-1], params)
    if kind in "RC" and len(words) >= 4:
        return Element(name, words[1:3], value=words[3])
    raise BenchError(f"{path}: element the bench does not know: {line!r}")


def element_line(element):
    if element.model is not None:
        params = " ".join(f"{k}={v}" for k, v in element.params.items())
        return f"{element.name} {' '.join(element.nodes)} {element.model} {params}".rstrip()
    return f"{element.name} {' '.join(element.nodes)} {element.value}"


def spiceinit(kit_root):
    folder = Path(kit_root) / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI:
        if not (folder / name).is_file():
            raise BenchError(f"compiled model missing: {folder / name}")
        lines.append(f"osdi '{folder / name}'")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, kit_root):
    """Run one deck in batch mode, one thread, and return the figures it printed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}); see {name}.out")
    for line in log.splitlines():
        if any(mark in line for mark in FAILURES):
            raise BenchError(f"ngspice reported a failure on {path}: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def need(figures, *names, deck=""):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)} {deck}".rstrip())
    return [figures[n] for n in names]


def bench_main(label, names, measure, errors=()):
    """Run a bench on the SIGNOFF_ variables it names and print its figures; return the exit status."""
    try:
        environment = {name: os.environ[name] for name in names}
    except KeyError as missing:
        print(f"{label}: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        figures = measure(environment)
    except (BenchError, KitError, ValueError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
