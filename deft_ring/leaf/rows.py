"""Two-row logic leaves drawn from a device list: tap rails, a p row and an n row about a routing channel.

A leaf is all lv or all hv. An hv leaf lies under one ThickGateOx region and keeps the thick-oxide
variants of the well and implant rules (NW.c1, NW.d1, NW.e1, pSD.i1, pSD.j1).
"""

import math
from dataclasses import dataclass

import klayout.db as db

from ..kit import KitError
from ..layout import Canvas
from . import mos

# the row of each device
ROW = {"pmos": "p", "nmos": "n", "pmosHV": "p", "nmosHV": "n"}
THICK = ("pmosHV", "nmosHV")

# design values
RAIL = 0.36         # tap strips under the rails: one contact row
HV_LENGTH = 0.45    # hv inverters: the NMOS's least length, so that both gates line up


@dataclass(frozen=True)
class Mos:
    name: str
    device: str
    width: float        # one finger
    fingers: int
    gate: str
    stripes: tuple      # source-drain nets, left to right
    length: float = 0.13

    @property
    def spec(self):
        return mos.Fingers(self.device, self.width, self.length, self.fingers)


@dataclass(frozen=True)
class Resistor:
    name: str
    segments: int
    length: float       # one segment
    width: float
    ends: tuple         # nets at the left and the right end
    bulk: str = "vss"

    @property
    def nets(self):
        """The chain's nets from the left end to the right, one more than there are segments."""
        inner = [f"{self.name}_{k}" for k in range(1, self.segments)]
        return [self.ends[0], *inner, self.ends[1]]


@dataclass(frozen=True)
class Slot:
    p: object = None
    n: object = None


@dataclass(frozen=True)
class Rows:
    cell: str
    slots: tuple
    ports: dict         # signal net -> "left" or "right"
    supply: str = "vdd"
    ground: str = "vss"
    p_height: float = None
    n_height: float = None


def inverter(name, gate, out, p_width, n_width, fingers=1, supply="vdd", ground="vss", thick=False):
    """A complementary pair of one finger count in one slot, named P<name> and N<name>.

    The gates line up where both devices have one length: always in lv, and in hv when the PMOS is drawn
    at the NMOS's 0.45 um.
    """
    p_stripes = tuple(supply if k % 2 == 0 else out for k in range(fingers + 1))
    n_stripes = tuple(ground if k % 2 == 0 else out for k in range(fingers + 1))
    if thick:
        return Slot(Mos(f"P{name}", "pmosHV", p_width, fingers, gate, p_stripes, HV_LENGTH),
                    Mos(f"N{name}", "nmosHV", n_width, fingers, gate, n_stripes, HV_LENGTH))
    return Slot(Mos(f"P{name}", "pmos", p_width, fingers, gate, p_stripes),
                Mos(f"N{name}", "nmos", n_width, fingers, gate, n_stripes))


def thick(rows):
    """True for an hv leaf, False for an lv one."""
    return any(isinstance(device, Mos) and device.device in THICK
               for slot in rows.slots for device in (slot.p, slot.n))


@dataclass
class Part:
    """A device placed in its row: x is the left edge of its footprint (Activ, or the resistor's implants)."""
    device: object
    row: str
    slot: int
    x: float
    shape: object


@dataclass
class Column:
    """A vertical wire from a row into the channel, on Metal2 or GatPoly; row "both" crosses the channel.

    depth is how far inside the row, from its channel edge, the wire starts.
    """
    net: str
    row: str
    layer: str
    x: float
    width: float
    slot: int
    depth: float = 0.0


@dataclass
class Chain:
    """An rppd chain measured with its footprint's lower left corner at the origin."""
    footprint: db.DBox
    pitch: float
    heads: list         # (far, near) Metal1 heads of each segment
    origin: tuple       # PCell origin of the first segment
    insets: dict        # layer -> distance of its edge inside the footprint's sides
    bottoms: dict       # layer -> distance of its edge above the footprint's bottom


def check(rows):
    """Refuse what the generator cannot draw; return the signal nets in order of appearance."""
    rails = (rows.supply, rows.ground)
    signals = []
    kinds = {device.device in THICK for slot in rows.slots for device in (slot.p, slot.n) if isinstance(device, Mos)}
    if len(kinds) > 1:
        raise KitError(f"{rows.cell}: lv and hv devices in one leaf; the rows draw one gate oxide")

    def signal(net, where):
        if net in rails:
            raise KitError(f"{rows.cell}: {where} is on the rail {net}, which has no track in the channel")
        if net not in signals:
            signals.append(net)

    names = set()
    for index, slot in enumerate(rows.slots):
        if slot.p is None and slot.n is None:
            raise KitError(f"{rows.cell}: slot {index} holds no device")
        for row, device in (("p", slot.p), ("n", slot.n)):
            if device is None:
                continue
            if device.name in names:
                raise KitError(f"{rows.cell}: two devices are named {device.name}")
            names.add(device.name)
            if isinstance(device, Resistor):
                if True in kinds:
                    raise KitError(f"{rows.cell}: resistor {device.name} in an hv leaf; the rows draw rppd in lv "
                                   "leaves only")
                if row != "n":
                    raise KitError(f"{rows.cell}: resistor {device.name} stands in the p row; rppd goes in the n row")
                if device.segments < 2 or device.segments % 2:
                    raise KitError(f"{rows.cell}: resistor {device.name} has {device.segments} segments; an even "
                                   "count brings both chain ends to the channel")
                for net in device.ends:
                    signal(net, f"an end of {device.name}")
                continue
            if device.device not in ROW:
                raise KitError(f"{rows.cell}: {device.name} is a {device.device}; the rows take {', '.join(ROW)}")
            if ROW[device.device] != row:
                raise KitError(f"{rows.cell}: {device.name} ({device.device}) stands in the {row} row")
            if device.fingers < 1 or len(device.stripes) != device.fingers + 1:
                raise KitError(f"{rows.cell}: {device.name} has {device.fingers} fingers and {len(device.stripes)} "
                               "stripe nets, not one more")
            if len(set(device.stripes[0::2])) != 1 or len(set(device.stripes[1::2])) != 1:
                raise KitError(f"{rows.cell}: the stripes of {device.name} do not alternate between a source and a "
                               f"drain: {device.stripes}")
            signal(device.gate, f"the gate of {device.name}")
            for net in device.stripes:
                if net == (rows.supply if row == "p" else rows.ground):
                    continue
                signal(net, f"a stripe of {device.name}")

    for net, side in rows.ports.items():
        if side not in ("left", "right"):
            raise KitError(f"{rows.cell}: port {net} is on side {side!r}, not left or right")
        if net not in signals:
            raise KitError(f"{rows.cell}: port {net} is no signal net of the cell")
    return signals


def spice(rows):
    """The subcircuit that the layout holds, one line per device."""
    check(rows)
    ports = [*rows.ports, rows.supply, rows.ground]
    lines = [f"* {rows.cell}: the devices and nets of its two-row layout", "",
             f".subckt {rows.cell} {' '.join(ports)}"]
    for slot in rows.slots:
        for device in (slot.p, slot.n):
            if isinstance(device, Mos):
                bulk = rows.supply if ROW[device.device] == "p" else rows.ground
                source, drain = device.stripes[:2]
                if drain == bulk:
                    source, drain = drain, source
                lines.append(device.spec.spice(f"X{device.name}", drain, device.gate, source, bulk))
            elif isinstance(device, Resistor):
                nets = device.nets
                for k in range(device.segments):
                    lines.append(f"X{device.name}_{k + 1} {nets[k]} {nets[k + 1]} {device.bulk} rppd "
                                 f"w={device.width:g}u l={device.length:g}u b=0")
    lines.append(f".ends {rows.cell}")
    return "\n".join(lines) + "\n"


class Geometry:
    """Sizes of the channel's wires and the rows' clearances, all from the kit's rule table."""

    def __init__(self, kit, hv=False):
        rule = kit.rule
        variant = "1" if hv else ""
        self.hv = hv
        self.well = {key: rule(f"NW_{key}{variant}") for key in "cde"}
        self.p_enclosure = rule(f"pSD_i{variant}")
        self.grid = rule("grid")
        self.cut = rule("Cnt_a")
        self.via = rule("V1_a")
        self.pad = rule("Cnt_a") + 2 * rule("Cnt_d")
        self.bar = rule("Gat_a")
        self.column = max(rule("V1_a") + 2 * rule("Vn_c"), rule("Mn_a"))
        self.landing = rule("V1_a") / 2 + rule("Vn_c1")
        self.track = max(rule("V1_a") + 2 * rule("V1_c"), rule("Cnt_a") + 2 * rule("M1_c"), rule("M1_a"))
        self.metal1_end = max(rule("V1_c1"), rule("M1_c1"))
        self.space = {"Metal1": rule("M1_b"), "Metal2": rule("Mn_b"), "GatPoly": rule("Gat_b")}

        # columns of different nets closer than this in x must not overlap in y
        self.pitch = {"Metal2": self.column + rule("Mn_b"), "GatPoly": self.pad + rule("Gat_b")}

        # a p column ending on track k + 1 over an n column ending on track k
        self.track_pitch = self.up(max(self.pad + rule("Gat_b"), 2 * self.landing + rule("Mn_b"),
                                       self.track + rule("M1_b")))

        # the lowest and highest track's pads clear the gate bars and the stripes' via landings
        self.margin = self.up(max(rule("Gat_c") + self.bar + rule("Gat_b") + self.pad / 2,
                                  self.track / 2 + rule("M1_b")))

        # Metal2 pins at the cell's sides, long enough for Mn.d at the column width
        self.pin = self.up(rule("Mn_d") / self.column)
        self.metal1_length = self.up(rule("M1_d") / self.track)

        # the widened channel end of a stripe, long enough for its Via1 and, alone, for M1.d
        self.stripe_via = self.up(max(rule("V1_a") + 2 * max(rule("V1_c1"), rule("Vn_c1")),
                                      rule("M1_d") / (rule("V1_a") + 2 * rule("V1_c"))))

        # rows to the rails' taps
        self.n_gap = rule("pSD_c") + max(rule(f"pSD_j{variant}"), rule("pSD_d"))
        self.p_gap = max(self.p_enclosure + max(rule("pSD_d1"), rule("Cnt_g1") - rule("Cnt_c")),
                         rule("Gat_c") + rule("Gat_d"), rule("Act_b"))
        self.edge = max(self.well["c"], rule("pSD_c"))

        # hv: the rail taps' Activ inside the ThickGateOx region, which ends on the cell's side edges
        self.tap_inset = max(rule("pSD_c"), rule("TGO_a")) if hv else rule("pSD_c")

        # side clearances in a row, between the layers at the footprints' edges
        self.clear = {
            ("Activ", "Activ"): rule("Act_b"),
            ("Activ", "pSD"): rule("pSD_d"),
            ("Activ", "SalBlock"): rule("Sal_d"),
            ("pSD", "pSD"): rule("pSD_b"),
            ("pSD", "EXTBlock"): rule("EXTB_c"),
            ("EXTBlock", "EXTBlock"): rule("EXTB_b"),
            ("SalBlock", "SalBlock"): rule("Sal_b"),
        }

    def up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def half(self, column):
        """Half the width of a column or of its landing on the track, whichever is wider."""
        landing = self.pad if column.layer == "GatPoly" else self.column
        return max(column.width, landing) / 2

    def apart(self, a, b):
        """Least centre distance of two columns on one layer that may not overlap in y.

        A long gate's column is wider than its pad, so that the layer's pitch alone would let it touch its
        neighbour.
        """
        return max(self.pitch[a.layer], self.half(a) + self.half(b) + self.space[a.layer])


def draw(kit, rows):
    check(rows)
    canvas = Canvas(kit, rows.cell)
    size = Geometry(kit, thick(rows))
    rails = {"p": rows.supply, "n": rows.ground}

    parts = footprints(kit, canvas, size, rows)
    inner_left = min(part.x for part in parts)
    inner_right = max(part.x + width(part) for part in parts)
    sides = set(rows.ports.values())
    port_room = size.pin + size.space["Metal2"]
    x0 = inner_left - max(size.edge, port_room if "left" in sides else 0)
    x1 = inner_right + max(size.edge, port_room if "right" in sides else 0)

    # channel columns and the vertical constraints between the rows
    columns = channel_columns(canvas, size, parts, rails)
    terminals = {}
    for column in columns:
        terminals.setdefault(column.net, []).append(column)
    for net, found in terminals.items():
        if len(found) == 1 and net not in rows.ports:
            where = f"slot {found[0].slot}, {found[0].row} row"
            raise KitError(f"{rows.cell}: net {net} has a single terminal ({where}) and is no port")

    constraints = {}
    for upper in columns:
        for lower in columns:
            if upper is lower or upper.layer != lower.layer or upper.net == lower.net:
                continue
            if upper.row in ("p", "both") and lower.row in ("n", "both") and \
                    abs(upper.x - lower.x) < size.apart(upper, lower) - 1e-9:
                constraints.setdefault((upper.net, lower.net), set()).update({upper.slot, lower.slot})

    # track assignment
    landings = {net: landing(size, found, rows.ports.get(net), x0, x1) for net, found in terminals.items()}
    tracks = assign(rows.cell, {net: item["span"] for net, item in landings.items()}, constraints)
    count = len(tracks)

    # rows, channel and rails in y, bottom up
    mos_parts = {row: [part for part in parts if part.row == row and isinstance(part.device, Mos)] for row in "pn"}
    heights = {}
    for row, given in (("p", rows.p_height), ("n", rows.n_height)):
        tallest = max((part.shape.activ.height() for part in mos_parts[row]), default=0.0)
        if given is not None and given < tallest - 1e-9:
            raise KitError(f"{rows.cell}: {row}_height {given} um is under the tallest Activ of the row "
                           f"({tallest:g} um)")
        heights[row] = tallest if given is None else given
    chains = [part for part in parts if isinstance(part.device, Resistor)]
    n_top = RAIL + size.n_gap + heights["n"]
    for part in chains:
        n_top = max(n_top, RAIL + chain_gap(kit, part.shape) + part.shape.footprint.height())
    n_top = canvas.snap(n_top)
    track_y = [n_top + size.margin + k * size.track_pitch for k in range(count)]
    p_bottom = (track_y[-1] if count else n_top) + size.margin
    p_bottom = max(p_bottom, n_top + size.well["c"] + size.well["d"])
    p_top = p_bottom + heights["p"]
    vdd_y0 = p_top + size.p_gap
    vdd_y1 = vdd_y0 + RAIL
    if mos_parts["p"] and vdd_y0 - p_bottom > kit.rule("LU_a"):
        raise KitError(f"{rows.cell}: the p row reaches {vdd_y0 - p_bottom:.2f} um from its well tap, over LU.a")
    if n_top - RAIL > kit.rule("LU_b"):
        raise KitError(f"{rows.cell}: the n row reaches {n_top - RAIL:.2f} um from its substrate tap, over LU.b")
    level = {}
    for k, names in enumerate(tracks):
        for net in names:
            level[net] = track_y[k]

    # devices
    blocks = {}
    for part in parts:
        device = part.device
        if isinstance(device, Resistor):
            place_chain(canvas, part, n_top)
        else:
            y = p_bottom if part.row == "p" else n_top - part.shape.activ.height()
            blocks[device.name] = mos.place(canvas, device.spec, part.x, y)

    # rails over full-width taps
    vss = (x0, 0.0, x1, RAIL)
    vdd = (x0, vdd_y0, x1, vdd_y1)
    grow = kit.rule("pSD_c")
    inset = size.tap_inset
    canvas.box("Activ", x0 + inset, 0.0, x1 - inset, RAIL)
    canvas.contacts(x0 + inset, 0.0, x1 - inset, RAIL)
    canvas.box("pSD", x0, -grow, x1, RAIL + grow)
    well = size.well["e"]
    inset = max(well, size.tap_inset)
    canvas.box("Activ", x0 + inset, vdd_y0, x1 - inset, vdd_y1)
    canvas.contacts(x0 + inset, vdd_y0, x1 - inset, vdd_y1)
    canvas.box("NWell", x0, p_bottom - size.well["c"], x1, vdd_y1 + well)
    if size.hv:
        canvas.box("ThickGateOx", x0, -kit.rule("TGO_a"), x1, vdd_y1 + max(well, kit.rule("TGO_a")))
    for rail in (vss, vdd):
        canvas.box("Metal1", *rail)

    # one pSD over the whole p row; the PCells' own would leave pSD.b notches between some neighbours
    if mos_parts["p"]:
        left = min(part.x for part in mos_parts["p"]) - kit.rule("pSD_c")
        right = max(part.x + width(part) for part in mos_parts["p"]) + kit.rule("pSD_c")
        canvas.box("pSD", left, p_bottom - size.p_enclosure, right, p_top + size.p_enclosure)

    # stripes to their rail or onto Metal2
    for part in parts:
        device = part.device
        if isinstance(device, Resistor):
            continue
        block = blocks[device.name]
        for net, stripe in zip(device.stripes, block.stripes):
            if part.row == "n" and net == rows.ground:
                canvas.box("Metal1", stripe.left, RAIL / 2, stripe.right, stripe.bottom)
            elif part.row == "p" and net == rows.supply:
                canvas.box("Metal1", stripe.left, stripe.top, stripe.right, (vdd_y0 + vdd_y1) / 2)
            elif part.row == "n":
                mos.via_stripes(canvas, [stripe], n_top - size.stripe_via, n_top)
            else:
                mos.via_stripes(canvas, [stripe], p_bottom, p_bottom + size.stripe_via)

    # gate bars on the channel side
    gat_c = kit.rule("Gat_c")
    for part in parts:
        device = part.device
        if isinstance(device, Resistor) or device.fingers == 1:
            continue
        gates = blocks[device.name].gates
        if part.row == "n":
            near, reach, far = n_top, n_top + gat_c, n_top + gat_c + size.bar
        else:
            near, reach, far = p_bottom, p_bottom - gat_c, p_bottom - gat_c - size.bar
        for gate in gates:
            canvas.box("GatPoly", gate.left, near, gate.right, reach)
        canvas.box("GatPoly", gates[0].left, reach, gates[-1].right, far)

    # columns into the channel
    for column in columns:
        y = level[column.net]
        half = column.width / 2
        if column.layer == "GatPoly":
            top = p_bottom if column.row in ("p", "both") else y
            bottom = n_top if column.row in ("n", "both") else y
            canvas.box("GatPoly", column.x - half, bottom, column.x + half, top)
        elif column.row == "n":
            canvas.box("Metal2", column.x - half, n_top - column.depth, column.x + half, y + size.landing)
        else:
            canvas.box("Metal2", column.x - half, y - size.landing, column.x + half, p_bottom + column.depth)

    # track segments, landings and side pins
    for net, item in landings.items():
        y = level[net]
        for left, right, cut_x in item["metal2"]:
            canvas.box("Metal2", left, y - size.landing, right, y + size.landing)
            square(canvas, "Via1", cut_x, y, size.via / 2)
        for left, right, cut_x in item["poly"]:
            canvas.box("GatPoly", left, y - size.pad / 2, right, y + size.pad / 2)
            square(canvas, "Cont", cut_x, y, size.cut / 2)
        left, right = item["metal1"]
        canvas.box("Metal1", left, y - size.track / 2, right, y + size.track / 2)
        if item["pin"] is not None:
            pin_left, pin_right = item["pin"]
            canvas.box("Metal2", pin_left, y - size.column / 2, pin_right, y + size.column / 2)
            square(canvas, "Via1", (pin_left + pin_right) / 2, y, size.via / 2)
            canvas.port(net, "Metal2", pin_left, y - size.column / 2, pin_right, y + size.column / 2)

    canvas.port(rows.supply, "Metal1", *vdd)
    canvas.port(rows.ground, "Metal1", *vss)
    canvas.normalise()
    return canvas


def footprints(kit, canvas, size, rows):
    """Devices placed in x, slot by slot, the p and n device of a slot on one left edge."""
    parts = []
    last = {"p": None, "n": None}
    shapes = {}
    x = 0.0
    for index, slot in enumerate(rows.slots):
        placed = []
        for row, device in (("p", slot.p), ("n", slot.n)):
            if device is None:
                continue
            if isinstance(device, Mos):
                key = (device.device, device.width, device.fingers, device.length)
            else:
                key = ("rppd", device.segments, device.length, device.width)
            if key not in shapes:
                shapes[key] = measure(kit, device)
            placed.append(Part(device, row, index, 0.0, shapes[key]))
        for part in placed:
            before = last[part.row]
            if before is not None:
                x = max(x, before.x + width(before) + gap(size, before, part))
        x = canvas.snap(x)
        for part in placed:
            part.x = x
            last[part.row] = part
            parts.append(part)
    return parts


def channel_columns(canvas, size, parts, rails):
    """The stripes' Metal2 columns, the chains' end columns and one poly column a gate, slot by slot."""
    columns = []
    by_slot = {}
    for part in parts:
        by_slot.setdefault(part.slot, {})[part.row] = part
    for index in sorted(by_slot):
        p, n = by_slot[index].get("p"), by_slot[index].get("n")
        shared = p is not None and n is not None and lined_up(p, n)
        for part in (p, n):
            if part is None:
                continue
            device = part.device
            if isinstance(device, Resistor):
                chain = part.shape
                for net, segment in ((device.ends[0], 0), (device.ends[1], device.segments - 1)):
                    head = chain.heads[segment][1]
                    depth = chain.footprint.top - (head.bottom + head.top) / 2 + size.landing
                    columns.append(Column(net, "n", "Metal2", canvas.snap(part.x + centre_x(head)), size.column,
                                          index, depth))
                continue
            block = part.shape
            for net, stripe in zip(device.stripes, block.stripes):
                if net != rails[part.row]:
                    columns.append(Column(net, part.row, "Metal2", canvas.snap(part.x + centre_x(stripe)),
                                          size.column, index, size.stripe_via))
            if shared and part is n:
                continue
            gate = block.gates[device.fingers // 2]
            columns.append(Column(device.gate, "both" if shared else part.row, "GatPoly",
                                  part.x + centre_x(gate), gate.width(), index))
    return columns


def measure(kit, device):
    """The device's shape drawn apart, its footprint's lower left corner at the origin."""
    probe = Canvas(kit, "measure")
    if isinstance(device, Mos):
        return mos.place(probe, device.spec, 0, 0)
    probe.pcell("rppd", {"w": f"{device.width:g}u", "l": f"{device.length:g}u", "b": "0"}, 0, 0)
    boxes = {layer: probe.instance_boxes(layer) for layer in ("EXTBlock", "pSD", "SalBlock", "Metal1", "PolyRes")}
    for layer in ("EXTBlock", "pSD", "SalBlock", "PolyRes"):
        if len(boxes[layer]) != 1:
            raise KitError(f"the rppd PCell drew {len(boxes[layer])} {layer} shapes, not one")
    if len(boxes["Metal1"]) != 2:
        raise KitError(f"the rppd PCell drew {len(boxes['Metal1'])} heads, not two")
    outline = db.DBox()
    for layer in ("EXTBlock", "pSD", "SalBlock"):
        outline += boxes[layer][0]
    pitch = boxes["pSD"][0].width()

    # segments side by side at the width of their pSD, so that the implants abut and merge
    shift = db.DVector(-outline.left, -outline.bottom)
    heads = []
    for k in range(device.segments):
        far, near = sorted((box.moved(shift + db.DVector(k * pitch, 0)) for box in boxes["Metal1"]),
                           key=lambda box: box.bottom)
        heads.append((far, near))
    footprint = db.DBox(0, 0, outline.width() + (device.segments - 1) * pitch, outline.height())
    insets = {layer: boxes[layer][0].left - outline.left for layer in ("EXTBlock", "pSD", "SalBlock")}
    bottoms = {layer: boxes[layer][0].bottom - outline.bottom for layer in ("EXTBlock", "pSD")}
    return Chain(footprint, pitch, heads, (shift.x, shift.y), insets, bottoms)


def width(part):
    return part.shape.footprint.width() if isinstance(part.shape, Chain) else part.shape.activ.width()


def edges(part):
    """Layers at the footprint's sides, with how far inside it each one's edge lies."""
    if isinstance(part.shape, Chain):
        return part.shape.insets
    return {"Activ": 0.0}


def gap(size, left, right):
    """Least space between two neighbouring footprints of one row."""
    need = 0.0
    for (a, b), space in size.clear.items():
        for first, second in ((a, b), (b, a)):
            if first in edges(left) and second in edges(right):
                need = max(need, space - edges(left)[first] - edges(right)[second])
    return size.up(need)


def chain_gap(kit, chain):
    """The vss tap's Activ to the bottom of a chain's footprint, clear of the tap's pSD."""
    bottom = chain.bottoms
    return kit.rule("pSD_c") + max(kit.rule("EXTB_c") - bottom["EXTBlock"], kit.rule("pSD_b") - bottom["pSD"])


def centre_x(box):
    return (box.left + box.right) / 2


def lined_up(p, n):
    """The p and n devices of a slot share one gate net and their fingers stand over each other."""
    if not (isinstance(p.device, Mos) and isinstance(n.device, Mos)) or p.device.gate != n.device.gate:
        return False
    upper, lower = p.shape.gates, n.shape.gates
    return len(upper) == len(lower) and all(
        abs(a.left - b.left) < 1e-6 and abs(a.right - b.right) < 1e-6 for a, b in zip(upper, lower))


def clusters(size, found, layer):
    """Columns of one net and layer on its track, grouped where they stand closer than the layer's pitch."""
    groups = []
    for column in sorted((c for c in found if c.layer == layer), key=lambda c: c.x):
        if groups and column.x - groups[-1][-1].x < size.apart(groups[-1][-1], column) - 1e-9:
            groups[-1].append(column)
        else:
            groups.append([column])
    return groups


def landing(size, found, side, x0, x1):
    """A net's shapes on its track in x, and the span that no other net on the track may enter."""
    metal2 = []
    for group in clusters(size, found, "Metal2"):
        metal2.append((group[0].x - size.column / 2, group[-1].x + size.column / 2, group[0].x))
    poly, columns = [], []
    for group in clusters(size, found, "GatPoly"):
        poly.append((group[0].x - size.pad / 2, group[-1].x + size.pad / 2, group[0].x))
        columns.append((group[0].x - size.half(group[0]), group[-1].x + size.half(group[-1])))
    cuts = [(x - size.via / 2, x + size.via / 2) for _, _, x in metal2] + \
           [(x - size.cut / 2, x + size.cut / 2) for _, _, x in poly]
    left = min(cut[0] for cut in cuts) - size.metal1_end
    right = max(cut[1] for cut in cuts) + size.metal1_end
    pin = None
    if side == "left":
        pin = (x0, x0 + size.pin)
        left = x0
    elif side == "right":
        pin = (x1 - size.pin, x1)
        right = x1
    short = size.metal1_length - (right - left)
    if short > 0:
        left, right = left - size.up(short / 2), right + size.up(short / 2)

    spans = [(left, right, size.space["Metal1"])]
    spans += [(a, b, size.space["Metal2"]) for a, b, _ in metal2]
    spans += [(a, b, size.space["GatPoly"]) for a, b in columns]
    if pin is not None:
        spans.append((pin[0], pin[1], size.space["Metal2"]))
    span = (min(a - space / 2 for a, _, space in spans), max(b + space / 2 for _, b, space in spans))
    return {"metal2": metal2, "poly": poly, "metal1": (left, right), "pin": pin, "span": span}


def assign(cell, spans, constraints):
    """Tracks bottom up, each a list of nets, by the left-edge algorithm under the vertical constraints."""
    above = {net: set() for net in spans}
    for upper, lower in constraints:
        above[lower].add(upper)
    placed = set()
    tracks = []
    while len(placed) < len(spans):
        ready = sorted((net for net in spans if net not in placed and above[net] <= placed),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            raise KitError(f"{cell}: {cycle(spans, placed, above, constraints)}")
        track = []
        end = -math.inf
        for net in ready:
            if spans[net][0] >= end - 1e-9:
                track.append(net)
                end = spans[net][1]
        tracks.append(track)
        placed.update(track)
    return tracks[::-1]


def cycle(spans, placed, above, constraints):
    """Name a loop of vertical constraints among the nets not placed, with the slots that make it."""
    net = min(net for net in spans if net not in placed)
    path = []
    while net not in path:
        path.append(net)
        net = min(upper for upper in above[net] if upper not in placed)
    loop = path[path.index(net):][::-1]
    links = []
    for upper, lower in zip(loop, loop[1:] + loop[:1]):
        slots = ", ".join(str(slot) for slot in sorted(constraints[(upper, lower)]))
        links.append(f"{upper} over {lower} (slots {slots})")
    return "the channel's vertical constraints form a cycle: " + "; ".join(links)


def place_chain(canvas, part, n_top):
    """The rppd segments of a chain, their joins, and Via1 on its end heads."""
    device, chain = part.device, part.shape
    dx = part.x
    dy = n_top - chain.footprint.top
    for k in range(device.segments):
        canvas.pcell("rppd", {"w": f"{device.width:g}u", "l": f"{device.length:g}u", "b": "0"},
                     dx + chain.origin[0] + k * chain.pitch, dy + chain.origin[1])
    heads = [(far.moved(db.DVector(dx, dy)), near.moved(db.DVector(dx, dy))) for far, near in chain.heads]

    # joins alternate far and near, so that both ends of an even chain face the channel
    for k in range(device.segments - 1):
        side = 0 if k % 2 == 0 else 1
        a, b = heads[k][side], heads[k + 1][side]
        canvas.box("Metal1", a.left, a.bottom, b.right, b.top)
    half = canvas.kit.rule("V1_a") / 2
    for segment in (0, device.segments - 1):
        head = heads[segment][1]
        square(canvas, "Via1", canvas.snap(centre_x(head)), canvas.snap((head.bottom + head.top) / 2), half)


def square(canvas, layer, x, y, half):
    canvas.box(layer, x - half, y - half, x + half, y + half)
