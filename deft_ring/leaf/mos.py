"""MOS finger blocks from the SG13_dev PCells, with gate bars and source-drain straps."""

from dataclasses import dataclass

import klayout.db as db

from ..kit import KitError

# SG13_dev PCell, SPICE model and least channel length of each device
DEVICES = {
    "nmos": ("sg13_lv_nmos", 0.13),
    "pmos": ("sg13_lv_pmos", 0.13),
    "nmosHV": ("sg13_hv_nmos", 0.45),
    "pmosHV": ("sg13_hv_pmos", 0.40),
}


@dataclass(frozen=True)
class Fingers:
    device: str
    width: float      # one finger
    length: float
    fingers: int = 1

    @property
    def model(self):
        return DEVICES[self.device][0]

    @property
    def total_width(self):
        return self.width * self.fingers

    def spice(self, name, drain, gate, source, bulk):
        """The schematic line; ng is left out, so one device stands for all its fingers."""
        return (f"{name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.total_width:g}u l={self.length:g}u")


@dataclass
class Block:
    spec: Fingers
    activ: db.DBox
    stripes: list     # source-drain Metal1 stripes, left to right
    gates: list       # poly fingers, left to right

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]


def place(canvas, spec, x, y):
    """Place a finger block with its Activ starting at (x, y)."""
    if spec.device not in DEVICES:
        raise KitError(f"no MOS device {spec.device} in SG13_dev")
    if spec.length < DEVICES[spec.device][1] - 1e-9:
        raise KitError(f"{spec.device}: l = {spec.length} um is under the kit's least length")
    canvas.pcell(spec.device, {"w": f"{spec.total_width:g}u", "l": f"{spec.length:g}u", "ng": spec.fingers}, x, y)
    instance = list(canvas.top.each_inst())[-1]

    def shapes(layer):
        region = db.Region(instance.cell.begin_shapes_rec(canvas.layer(layer))).transformed(instance.cplx_trans)
        return sorted((p.bbox().to_dtype(canvas.layout.dbu) for p in region.merged().each()), key=lambda b: b.left)

    activ = shapes("Activ")
    stripes = [b for b in shapes("Metal1") if b.height() >= spec.width - 1e-6]
    gates = shapes("GatPoly")
    if len(activ) != 1 or len(stripes) != spec.fingers + 1 or len(gates) != spec.fingers:
        raise KitError(f"{spec.device} PCell drew {len(activ)} Activ, {len(stripes)} stripes and {len(gates)} gates "
                       f"for {spec.fingers} fingers")
    return Block(spec, activ[0], stripes, gates)


def bar_gap(kit, gap=None):
    """Activ edge to a gate bar: the gap asked for, or more where Gat.c or Cnt.f needs it."""
    return max(gap if gap is not None else 0.0, kit.rule("Gat_c"), kit.rule("Cnt_f") - kit.rule("Cnt_d"))


def gate_reach(kit, gap=None):
    """Activ edge to the far edge of the gate bar that gate_bar draws."""
    return bar_gap(kit, gap) + kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d")


def gate_bar(canvas, block, side="top", gap=None):
    """Join the poly fingers by a contacted bar beyond one end of the Activ; return its Metal1 strip."""
    k = canvas.kit
    enclosure = k.rule("Cnt_d")
    cut = k.rule("Cnt_a")
    gap = bar_gap(k, gap)
    height = gate_reach(k, gap) - gap
    left, right = block.gates[0].left, block.gates[-1].right
    if side == "top":
        y0 = block.activ.top + gap
        y1 = y0 + height
        stub = (block.activ.top, y0)
    else:
        y1 = block.activ.bottom - gap
        y0 = y1 - height
        stub = (y1, block.activ.bottom)
    canvas.box("GatPoly", left, y0, right, y1)
    for gate in block.gates:
        canvas.box("GatPoly", gate.left, stub[0], gate.right, stub[1])
        centre = (gate.left + gate.right) / 2
        canvas.box("Cont", centre - cut / 2, y0 + enclosure, centre + cut / 2, y1 - enclosure)

    # Metal1 ends 0.05 um past the outer cuts (M1.c1) and keeps M1.b from the stripes
    end = k.rule("M1_c1")
    centres = [(g.left + g.right) / 2 for g in block.gates]
    strip = db.DBox(centres[0] - cut / 2 - end, y0 + enclosure - end, centres[-1] + cut / 2 + end, y1 - enclosure + end)
    canvas.box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
    return strip


def via_stripes(canvas, stripes, y0, y1):
    """Widen Metal1 stripes between y0 and y1 to take a column of Via1 each; return the columns' boxes.

    The column has the side enclosure (V1.c) across the stripe and the end enclosure (V1.c1) along it.
    """
    k = canvas.kit
    cut, space = k.rule("V1_a"), k.rule("V1_b")
    side, end = k.rule("V1_c"), max(k.rule("V1_c1"), k.rule("Vn_c1"))
    width = cut + 2 * side
    count = int((y1 - y0 - 2 * end + space + 1e-6) // (cut + space))
    if count < 1:
        raise KitError(f"{canvas.name}: no Via1 fits in a stripe {y1 - y0:.3f} um long")
    first = y0 + canvas.snap_down((y1 - y0 - count * cut - (count - 1) * space) / 2)
    columns = []
    for stripe in stripes:
        centre = canvas.snap((stripe.left + stripe.right) / 2)
        x0, x1 = centre - width / 2, centre + width / 2
        canvas.box("Metal1", x0, y0, x1, y1)
        for row in range(count):
            bottom = first + row * (cut + space)
            canvas.box("Via1", centre - cut / 2, bottom, centre + cut / 2, bottom + cut)
        columns.append(db.DBox(x0, y0, x1, y1))
    return columns
