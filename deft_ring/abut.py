"""The abutment arrays: dr_abut, a row of slices in which every ordered pair of slice types stands side by side once,
and dr_abut_kit, every slice beside the kit's cells that a pad flow places next to pads."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import IO_LIBRARY, RAILS, read_io_lef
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
    width: float = None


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


def own_width(kit, layout, top):
    """The width of a slice's prBoundary in its top cell, or of its bounding box where it has none."""
    index = layout.find_layer(*kit.layer("prBoundary.boundary"))
    box = db.Region(top.shapes(index)).bbox().to_dtype(DBU) if index is not None else db.DBox()
    return (box if not box.empty() else top.dbbox()).width()


def read_layout(path):
    """A GDS file read whole, at the array's database unit."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbutError(f"{path}: not a readable GDS ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise AbutError(f"{path}: database unit {layout.dbu:g} um, not the {DBU:g} um of the array")
    return layout


def read_slice(kit, name, gds, cells, pitch):
    """A built slice, checked against its schematic's ports and the array's pitch, or its own width if pitch is None."""
    path = Path(gds) / f"{name}.gds"
    if not path.is_file():
        raise AbutError(f"{path}: no built GDS of {name}; run deft-ring build --cell {name}")
    ports = subckt_ports(Path(cells) / f"{name}.spice", name)
    layout = read_layout(path)
    if not layout.has_cell(name):
        raise AbutError(f"{path}: no cell {name}")

    top = layout.cell(name)
    box = top.dbbox()
    if pitch is None:
        pitch = own_width(kit, layout, top)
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
    return Slice(name, layout, ports, pins, pitch)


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


# the kit array dr_abut_kit

KIT_NAME = "dr_abut_kit"
KIT_GENERATOR = "deft-ring abut --kit (deft_ring/abut.py)"
# the kit cells that OpenROAD's pad flow and a mixed bank place beside a pad: fillers of three widths
# and the two supply pads that pass Magic LVS on their own
NEIGHBOURS = ("sg13g2_Filler200", "sg13g2_Filler1000", "sg13g2_Filler4000", "sg13g2_IOPadIOVss", "sg13g2_IOPadVss")
CORNER = "sg13g2_Corner"
ORIENTATIONS = ("N", "FN")   # as drawn, and mirrored about the vertical axis (DEF's names)
# The islands stand this far from the main row and from each other, so that cells meet only at the
# seams under test.
ISLAND_SPACE = 20.0


@dataclass(frozen=True)
class Placed:
    cell: str
    orientation: str = "N"
    kit: bool = False

    def __str__(self):
        return self.cell if self.orientation == "N" else f"{self.cell}:{self.orientation}"


@dataclass
class KitCell:
    name: str
    width: float
    ports: list    # in the order of its .SUBCKT line in the kit's CDL
    pins: dict     # rail -> list of (metal, DBox) from the kit's LEF


def kit_sequence(types, neighbours=NEIGHBOURS, corner=CORNER):
    """The rows of dr_abut_kit: the main row, then an island of corner, slice and mirrored corner per slice orientation.

    In the main row each slice orientation has every neighbour once on its left and once on its right:
    for each type and orientation the group K1 S K2 S ... Kn S K1, consecutive groups sharing their end K1.
    """
    types, neighbours = list(types), list(neighbours)
    if not types:
        raise AbutError("no slice types to abut")
    if not neighbours:
        raise AbutError("no kit cells to stand beside the slices")
    for what, names in (("slice types", types), ("kit cells", neighbours)):
        if len(set(names)) != len(names):
            raise AbutError(f"{what} named twice: {', '.join(sorted({n for n in names if names.count(n) > 1}))}")
    both = sorted((set(types) & set(neighbours)) | ({corner} & (set(types) | set(neighbours))))
    if both:
        raise AbutError(f"{', '.join(both)}: named both as a slice type and as a kit cell, or as corner and neighbour")

    first = Placed(neighbours[0], kit=True)
    row = [first]
    for name in types:
        for orientation in ORIENTATIONS:
            piece = Placed(name, orientation)
            for neighbour in neighbours[1:]:
                row += [piece, Placed(neighbour, kit=True)]
            row += [piece, first]
    islands = [[Placed(corner, kit=True), Placed(name, orientation), Placed(corner, "FN", kit=True)]
               for name in types for orientation in ORIENTATIONS]
    return [row, *islands]


def flank(rows):
    """(slice, kit cell, side) for every kit cell that stands beside a slice, side being where the kit cell stands."""
    found = []
    for row in rows:
        for left, right in pairs(row):
            if not left.kit and right.kit:
                found.append((left, right, "right"))
            elif left.kit and not right.kit:
                found.append((right, left, "left"))
    return found


def kit_views(kit):
    library = kit.root / "libs.ref" / IO_LIBRARY
    return {"gds": library / "gds" / f"{IO_LIBRARY}.gds", "lef": library / "lef" / f"{IO_LIBRARY}.lef",
            "cdl": library / "cdl" / f"{IO_LIBRARY}.cdl"}


def read_kit_cells(kit, names, gds, lef, cdl):
    """The kit cells from the kit's LEF (width, rail pins) and CDL (port order), and the GDS that holds them."""
    macros = read_io_lef(lef).macros
    gds, cdl = Path(gds), Path(cdl)
    for path, view in ((gds, "GDS"), (cdl, "CDL")):
        if not path.is_file():
            raise AbutError(f"{path}: the kit's {view} is missing")
    layout = read_layout(gds)
    boundary = layout.find_layer(*kit.layer("prBoundary.boundary"))

    cells = {}
    for name in names:
        if name not in macros:
            raise AbutError(f"{lef}: no MACRO {name} in the kit's LEF")
        if not layout.has_cell(name):
            raise AbutError(f"{gds}: no cell {name} in the kit's GDS")
        macro = macros[name]
        if macro.width is None or macro.height is None or abs(macro.height - kit.slice_height) > 1e-6:
            raise AbutError(f"{lef}: MACRO {name} is not {kit.slice_height:g} um tall, so it cannot stand in a row "
                            "of slices")
        if boundary is not None:
            box = db.Region(layout.cell(name).shapes(boundary)).bbox().to_dtype(DBU)
            if not box.empty() and abs(box.width() - macro.width) > 1e-6:
                raise AbutError(f"{gds}: the prBoundary of {name} is {box.width():g} um wide where its LEF SIZE "
                                f"says {macro.width:g} um")

        ports = subckt_ports(cdl, name)
        strangers = [port for port in ports if port not in RAILS]
        if strangers:
            raise AbutError(f"{cdl}: {name} has the port {' '.join(strangers)}, which is no rail; only kit cells "
                            "whose ports are all rails can stand beside the slices here")
        unpinned = [port for port in ports if not macro.pins.get(port)]
        if unpinned:
            raise AbutError(f"{lef}: MACRO {name} has no PIN {' '.join(unpinned)}")
        pins = {port: [(layer, db.DBox(rect.x0, rect.y0, rect.x1, rect.y1)) for layer, rect in macro.pins[port]
                       if layer in METALS] for port in ports}
        cells[name] = KitCell(name, macro.width, ports, pins)
    return layout, cells


def placement(rows, widths, height, space=ISLAND_SPACE):
    """(placed cell, transformation, position, row index) for every cell, each row or island abutted.

    The main row stands at y = 0, the islands side by side a space above it and a space apart.
    Positions count every cell from 0 across the rows, as the schematic's net names do.
    """
    placed, position = [], 0
    for index, row in enumerate(rows):
        if index <= 1:
            x = 0.0
        y = 0.0 if index == 0 else height + space
        for cell in row:
            width = widths[cell.cell]
            if cell.orientation == "N":
                trans = db.DTrans(db.DVector(x, y))
            elif cell.orientation == "FN":
                trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
            else:
                raise AbutError(f"{cell.cell}: orientation {cell.orientation} is neither N nor FN")
            placed.append((cell, trans, position, index))
            position += 1
            x += width
        x += space
    return placed


def kit_array(kit, rows, built, kit_cells, kit_layout):
    """dr_abut_kit as a Canvas: every slice port labelled, and one piece of each rail in each row or island."""
    canvas = Canvas(kit, KIT_NAME)
    names = list(dict.fromkeys(cell.cell for row in rows for cell in row))
    copies = {name: copy_slice(canvas.layout, kit_layout if name in kit_cells else built[name].layout, name)
              for name in names}
    widths = {name: kit_cells[name].width if name in kit_cells else built[name].width for name in names}

    rails = {}
    for cell, trans, position, row in placement(rows, widths, kit.slice_height):
        canvas.top.insert(db.DCellInstArray(copies[cell.cell].cell_index(), trans))
        pins = kit_cells[cell.cell].pins if cell.kit else built[cell.cell].pins
        for port, shapes in pins.items():
            for metal, box in shapes:
                box = box.transformed(trans)
                if port in RAILS:
                    rails.setdefault((row, port, metal), db.Region()).insert(box.to_itype(DBU))
                else:
                    canvas.port(net_name(port, position), metal, box.left, box.bottom, box.right, box.top)

    # the largest piece of each rail in each row; abutment joins the rest of the row to it
    for row in range(len(rows)):
        for rail in RAILS:
            pieces = [(part.bbox().area(), -METALS.index(metal), metal, part.bbox().to_dtype(DBU))
                      for (at, name, metal), region in rails.items() if at == row and name == rail
                      for polygon in region.merged().each()
                      for part in polygon.decompose_trapezoids(db.Polygon.TD_simple)]
            if pieces:
                _, _, metal, box = max(pieces, key=lambda piece: piece[:2])
                canvas.port(rail, metal, box.left, box.bottom, box.right, box.top)
    return canvas


def kit_ports_of(rows, ports):
    """dr_abut_kit's ports: the rails that any cell has, then each slice position's own ports in order."""
    cells = [cell for row in rows for cell in row]
    rails = [rail for rail in RAILS if any(rail in ports[cell.cell] for cell in cells)]
    own = [net_name(port, position) for position, cell in enumerate(cells) if not cell.kit
           for port in ports[cell.cell] if port not in RAILS]
    return rails + own


def kit_schematic(rows, ports, includes=()):
    """The SPICE text of dr_abut_kit for rows of placed cells, given each cell's ports in order.

    includes are the files that define the subcircuits, written as given.
    """
    lines = [f"* {KIT_NAME}: generated by {KIT_GENERATOR} from the cell order, not from the layout",
             "* every slice type as drawn (N) and mirrored (FN) with each kit neighbour once on either side, and",
             "* between the kit's corner and its mirror image; the rails are one net each across the array",
             "* the kit's fillers, corner and supply pads tie both vss and iovss to the substrate (ptap1 to sub!",
             "* in the kit's CDL), so vss and iovss are one net wherever a kit cell stands",
             *wrapped((str(cell) for cell in rows[0]), "* row:", "*"),
             *(line for row in rows[1:] for line in wrapped((str(cell) for cell in row), "* island:", "*")), ""]
    if includes:
        lines += [f".include {path}" for path in includes] + [""]
    lines += wrapped(kit_ports_of(rows, ports), f".subckt {KIT_NAME}")
    for position, cell in enumerate(cell for row in rows for cell in row):
        kind = "kit" if cell.kit else "slice"
        lines += wrapped([*(net_name(port, position) for port in ports[cell.cell]), cell.cell], f"X{kind}{position}")
    lines += [f".ends {KIT_NAME}", ""]
    return "\n".join(lines)


def kit_cdl_include(kit):
    """The kit's CDL as the schematic includes it, under $PDK_ROOT, which signoff expands."""
    return f"$PDK_ROOT/{kit.root.name}/libs.ref/{IO_LIBRARY}/cdl/{IO_LIBRARY}.cdl"


def write_kit(kit, types, gds, out, cells=Path("cells"), pitch=None, views=None, neighbours=NEIGHBOURS,
              corner=CORNER):
    """Read the slices and the kit cells, and write dr_abut_kit's GDS and schematic under out.

    Each slice is as wide as its own prBoundary unless a pitch is given; views names the kit's gds, lef
    and cdl where they are not the kit's own.
    """
    rows = kit_sequence(types, neighbours, corner)
    cdl = views["cdl"] if views else kit_cdl_include(kit)
    views = views or kit_views(kit)
    built = {name: read_slice(kit, name, gds, cells, pitch) for name in types}
    used = list(dict.fromkeys(cell.cell for row in rows for cell in row if cell.kit))
    kit_layout, kit_cells = read_kit_cells(kit, used, views["gds"], views["lef"], views["cdl"])
    canvas = kit_array(kit, rows, built, kit_cells, kit_layout)

    out = Path(out)
    paths = [out / "gds" / f"{KIT_NAME}.gds", out / "cells" / f"{KIT_NAME}.spice"]
    canvas.write(paths[0])
    ports = {name: built[name].ports for name in built} | {name: kit_cells[name].ports for name in kit_cells}
    paths[1].parent.mkdir(parents=True, exist_ok=True)
    # signoff finds neither the slices of a configuration that lists only this array nor the kit's IO
    # cells (it reads the kit's standard cells alone), so the schematic includes both
    includes = [Path(cells) / f"{name}.spice" for name in types] + [cdl]
    paths[1].write_text(kit_schematic(rows, ports, includes))
    return rows, paths
