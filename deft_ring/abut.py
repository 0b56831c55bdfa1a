"""The abutment array dr_abut: a row of slices in which every ordered pair of slice types stands side by side once."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import RAILS
from .layout import DBU, Canvas
from .lef import LAYER_ORDER, PAD_DIRECTIONS, SUPPLY, number, obstructions, port_lines
from .slices import RECIPES

NAME = "dr_abut"
GENERATOR = "deft-ring abut (deft_ring/abut.py)"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LINE = 110   # characters of a SPICE line before it goes on in a "+" line


class AbutError(Exception):
    """A slice's built GDS or schematic is missing, unreadable or of another size than the array's."""


@dataclass
class Slice:
    name: str
    layout: db.Layout
    ports: list    # in the order of its .subckt line
    pins: dict     # port -> list of (metal, DBox) as labelled in the slice's top cell


def sequence(types):
    """The slice order: an Eulerian circuit of the complete directed graph with loops on the types.

    Hierholzer's algorithm from the first type, each type's successors taken in the given order, so one
    list of types always gives one row; n types give n * n + 1 slices, the first and the last alike.
    """
    types = list(types)
    if not types:
        raise AbutError("no slice types to abut")
    if len(set(types)) != len(types):
        raise AbutError(f"slice types named twice: {', '.join(sorted({t for t in types if types.count(t) > 1}))}")

    unwalked = {kind: list(types) for kind in types}
    stack, circuit = [types[0]], []
    while stack:
        here = stack[-1]
        if unwalked[here]:
            stack.append(unwalked[here].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def pairs(row):
    return list(zip(row, row[1:]))


# the slices' own views

def subckt_ports(path, name):
    """The ports of .subckt NAME in a SPICE file, in order; "+" lines continue the one above."""
    path = Path(path)
    if not path.is_file():
        raise AbutError(f"{path}: no schematic of {name}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name.lower():
            continue
        ports = words[2:]
        odd = [port for port in ports if not re.fullmatch(r"[A-Za-z_]\w*", port)]
        if not ports or odd:
            raise AbutError(f"{path}: the .subckt line of {name} is garbled: "
                            + (f"{' '.join(odd)} is no port name" if odd else "it has no ports"))
        twice = sorted({port for port in ports if ports.count(port) > 1})
        if twice:
            raise AbutError(f"{path}: the .subckt line of {name} names {', '.join(twice)} twice")
        return ports
    raise AbutError(f"{path}: no .subckt {name} line")


def labelled_pins(kit, layout, cell, path):
    """port -> [(metal, DBox)]: each label on a metal's text layer with the pin shape under it."""
    pins = {}
    for metal in METALS:
        pin_layer = layout.find_layer(*kit.layer(f"{metal}.pin"))
        text_layer = layout.find_layer(*kit.layer(f"{metal}.text"))
        if text_layer is None:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(pin_layer).each()] if pin_layer is not None else []
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            under = [box for box in boxes if box.contains(db.DPoint(text.x, text.y))]
            if not under:
                raise AbutError(f"{path}: the label {text.string} at ({text.x:g}, {text.y:g}) on {metal} "
                                f"lies on no {metal} pin shape")
            pins.setdefault(text.string, []).append((metal, under[0]))
    return pins


def read_slice(kit, name, gds, cells, pitch):
    """A built slice, checked against its schematic's ports and the array's pitch."""
    path = Path(gds) / f"{name}.gds"
    if not path.is_file():
        raise AbutError(f"{path}: no built GDS of {name}; run deft-ring build --cell {name}")
    ports = subckt_ports(Path(cells) / f"{name}.spice", name)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbutError(f"{path}: not a readable GDS ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise AbutError(f"{path}: database unit {layout.dbu:g} um, not the {DBU:g} um of the array")
    if not layout.has_cell(name):
        raise AbutError(f"{path}: no cell {name}")

    top = layout.cell(name)
    box = top.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 or abs(box.width() - pitch) > 1e-6 \
            or abs(box.height() - kit.slice_height) > 1e-6:
        raise AbutError(f"{path}: {name} spans {box.width():g} by {box.height():g} um from ({box.left:g}, "
                        f"{box.bottom:g}), not the {pitch:g} by {kit.slice_height:g} um of a slice at this pitch")

    pins = labelled_pins(kit, layout, top, path)
    unlabelled = [port for port in ports if port not in pins]
    strangers = sorted(set(pins) - set(ports))
    if unlabelled or strangers:
        raise AbutError(f"{path}: the labels of {name} do not match its .subckt line: "
                        + "; ".join(([f"no label for {' '.join(unlabelled)}"] if unlabelled else [])
                                    + ([f"{' '.join(strangers)} is no port"] if strangers else [])))
    return Slice(name, layout, ports, pins)


# layout

def drawn(cell):
    """(layer, datatype) -> (merged region, sorted texts) of a cell through its hierarchy."""
    layout, found = cell.layout(), {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted(str(text) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            found[(info.layer, info.datatype)] = (region, texts)
    return found


def same_cell(source, target):
    one, other = drawn(source), drawn(target)
    return one.keys() == other.keys() and all(
        (one[layer][0] ^ other[layer][0]).is_empty() and one[layer][1] == other[layer][1] for layer in one)


def copy_slice(target, source, name):
    """The slice's cell tree copied into the array's layout.

    The slice keeps its name. A subcell that an earlier slice brought along is shared where it is the same
    cell, and is added under a new name where only the name is the same.
    """
    if target.has_cell(name):
        raise AbutError(f"{name} is also the name of a cell inside another slice")
    top = source.cell(name)
    tree = set(top.called_cells()) | {top.cell_index()}
    layers = {index: target.layer(source.get_info(index)) for index in source.layer_indexes()}
    copies = {}
    for index in source.each_cell_bottom_up():
        if index not in tree:
            continue
        cell = source.cell(index)
        if index != top.cell_index() and target.has_cell(cell.name):
            existing = target.cell(cell.name)
            if same_cell(cell, existing):
                copies[index] = existing
                continue
        copy = target.create_cell(cell.name if index == top.cell_index() else target.unique_cell_name(cell.name))
        for layer, mapped in layers.items():
            copy.shapes(mapped).insert(cell.shapes(layer))
        for instance in cell.each_inst():
            array = instance.cell_inst.dup()
            array.cell_index = copies[instance.cell_index].cell_index()
            copy.insert(array)
        copies[index] = copy
    return copies[top.cell_index()]


def net_name(port, position):
    return port if port in RAILS else f"{port}_{position}"


def array(kit, row, built, pitch):
    """dr_abut as a Canvas: the slices at x = i * pitch, and every port labelled in its top cell."""
    canvas = Canvas(kit, NAME)
    cells = {name: copy_slice(canvas.layout, built[name].layout, name) for name in dict.fromkeys(row)}
    for position, name in enumerate(row):
        canvas.top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(position * pitch, 0))))

    # per-position pins where the slice has them
    rails = {}
    for position, name in enumerate(row):
        shift = db.DVector(position * pitch, 0)
        for port in built[name].ports:
            for metal, box in built[name].pins[port]:
                box = box.moved(shift)
                if port in RAILS:
                    rails.setdefault((port, metal), db.Region()).insert(box.to_itype(DBU))
                else:
                    canvas.port(net_name(port, position), metal, box.left, box.bottom, box.right, box.top)

    # rails, one piece for each run of abutting bands
    for rail in RAILS:
        for metal in METALS:
            for polygon in rails.get((rail, metal), db.Region()).merged().each():
                for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                    box = part.bbox().to_dtype(DBU)
                    canvas.port(rail, metal, box.left, box.bottom, box.right, box.top)
    return canvas


# schematic

def ports_of(row, ports):
    """dr_abut's ports: the rails that any slice has, then each position's own ports in slice order."""
    rails = [rail for rail in RAILS if any(rail in ports[name] for name in row)]
    own = [net_name(port, position) for position, name in enumerate(row) for port in ports[name] if port not in RAILS]
    return rails + own


def wrapped(words, first, more="+"):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > LINE:
            lines.append(line)
            line = more
        line += " " + word
    return lines + [line]


def schematic(row, ports):
    """The SPICE text of dr_abut for a row of slice names, given each slice's ports in order."""
    lines = [f"* {NAME}: generated by {GENERATOR} from the slice order, never from the layout",
             "* every ordered pair of slice types side by side once, the shared rails one net each across the row",
             *wrapped(row, "* order:", "*"), ""]
    lines += wrapped(ports_of(row, ports), f".subckt {NAME}")
    for position, name in enumerate(row):
        lines += wrapped([*(net_name(port, position) for port in ports[name]), name], f"Xslice{position}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


# abstract

def direction(name, port):
    if port in SUPPLY:
        return "INOUT"
    recipe = RECIPES.get(name)
    if port == "pad" and recipe is not None:
        return recipe.pad_class if recipe.pad_class in ("INPUT", "OUTPUT", "INOUT") else "INOUT"
    if port in PAD_DIRECTIONS:
        return PAD_DIRECTIONS[port]
    raise AbutError(f"{name}: pin {port} has no known direction")


def abstract(canvas, row, built, pitch, height):
    """A CLASS BLOCK abstract of the row: its pins in the schematic's order of ports, obstructions as a slice's."""
    width = pitch * len(row)
    lines = [
        f"# generated by {GENERATOR} from the layout of {NAME}",
        "VERSION 5.7 ;",
        "",
        f"MACRO {NAME}",
        "    CLASS BLOCK ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {NAME} 0.000 0.000 ;",
        f"    SIZE {number(width)} BY {number(height)} ;",
    ]
    owner = {net_name(port, position): (name, port) for position, name in enumerate(row) for port in built[name].ports}
    for pin in ports_of(row, {name: built[name].ports for name in row}):
        name, port = owner[pin]
        lines += [f"    PIN {pin}", f"        DIRECTION {direction(name, port)} ;",
                  f"        USE {SUPPLY.get(port, 'SIGNAL')} ;"]
        lines += port_lines(sorted(canvas.ports[pin],
                                   key=lambda item: (LAYER_ORDER.index(item[0]), item[1].bottom, item[1].left)))
        lines.append(f"    END {pin}")

    lines += obstructions(canvas, db.DBox(0, 0, width, height))
    lines += [f"END {NAME}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(kit, types, gds, out, pitch, cells=Path("cells")):
    """Read every slice type's built GDS and schematic, and write dr_abut's GDS, schematic and LEF under out."""
    row = sequence(types)
    built = {name: read_slice(kit, name, gds, cells, pitch) for name in dict.fromkeys(row)}
    canvas = array(kit, row, built, pitch)

    out = Path(out)
    paths = [out / "gds" / f"{NAME}.gds", out / "cells" / f"{NAME}.spice", out / "lef" / f"{NAME}.lef"]
    canvas.write(paths[0])
    paths[1].parent.mkdir(parents=True, exist_ok=True)
    paths[1].write_text(schematic(row, {name: built[name].ports for name in row}))
    paths[2].parent.mkdir(parents=True, exist_ok=True)
    paths[2].write_text(abstract(canvas, row, built, pitch, kit.slice_height))
    return row, paths
