"""Drawing helpers on klayout.db in micrometres, on the kit's layers and PCells."""

import math
import sys

import klayout.db as db

from .kit import KitError

DBU = 0.001


class Canvas:
    def __init__(self, kit, name):
        self.kit = kit
        self.grid = kit.rule("grid")
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.ports = {}
        self._layer_index = {}

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def snap_down(self, value):
        return round(math.floor(value / self.grid + 1e-9) * self.grid, 6)

    def layer(self, name):
        if name not in self._layer_index:
            number, datatype = self.kit.layer(name)
            self._layer_index[name] = self.layout.layer(number, datatype)
        return self._layer_index[name]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        shape = db.DBox(x0, y0, x1, y1)
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def pcell(self, device, params, x, y, rotation=0):
        """Place an SG13_dev PCell with its own origin at (x, y); return the instance's bounding box."""
        library = sg13_dev(self.kit)
        cell = self.layout.create_cell(device, library.name(), {k: str(v) for k, v in params.items()})
        if cell is None:
            raise KitError(f"SG13_dev has no PCell {device}")
        trans = db.DCplxTrans(1.0, rotation, False, self.snap(x), self.snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def pcell_trans(self, device, params, trans):
        """Place an SG13_dev PCell under a full transformation (rotation, mirror) in micrometres."""
        library = sg13_dev(self.kit)
        cell = self.layout.create_cell(device, library.name(), {k: str(v) for k, v in params.items()})
        if cell is None:
            raise KitError(f"SG13_dev has no PCell {device}")
        trans = db.DCplxTrans(1.0, trans.angle, trans.is_mirror(), self.snap(trans.disp.x), self.snap(trans.disp.y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def cut_array(self, cut, x0, y0, x1, y1, enclosure, size, space, space_big=None, big_count=None):
        """Fill the box with a centred array of square cuts; return the array's bounding box."""
        def count(extent, pitch_space):
            return int(math.floor((extent - 2 * enclosure + pitch_space + 1e-6) / (size + pitch_space)))

        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
        if space_big is not None and columns >= big_count and rows >= big_count:
            space = space_big
            columns, rows = count(x1 - x0, space), count(y1 - y0, space)
        if columns < 1 or rows < 1:
            raise KitError(f"{self.name}: no {cut} fits in {x1 - x0:.3f} by {y1 - y0:.3f} um")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = x0 + self.snap_down((x1 - x0 - width) / 2)
        bottom = y0 + self.snap_down((y1 - y0 - height) / 2)
        for row in range(rows):
            for column in range(columns):
                cx = left + column * (size + space)
                cy = bottom + row * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return db.DBox(left, bottom, left + width, bottom + height)

    def contacts(self, x0, y0, x1, y1):
        k = self.kit
        return self.cut_array("Cont", x0, y0, x1, y1, k.rule("Cnt_c"), k.rule("Cnt_a"), k.rule("Cnt_b"),
                              k.rule("Cnt_b1"), int(k.rule("Cnt_b1_nr")))

    def via1(self, x0, y0, x1, y1):
        """Via1 cuts in a box that Metal1 and Metal2 both cover, with end-of-line enclosure all round."""
        k = self.kit
        enclosure = max(k.rule("V1_c1"), k.rule("Vn_c1"))
        return self.cut_array("Via1", x0, y0, x1, y1, enclosure, k.rule("V1_a"), k.rule("V1_b"),
                              k.rule("V1_b1"), int(k.rule("V1_b1_nr")))

    def via2(self, x0, y0, x1, y1):
        """Via2 cuts in a box that Metal2 and Metal3 both cover, with end-of-line enclosure all round."""
        k = self.kit
        return self.cut_array("Via2", x0, y0, x1, y1, k.rule("Vn_c1"), k.rule("Vn_a"), k.rule("Vn_b"),
                              k.rule("Vn_b1"), int(k.rule("Vn_b1_nr")))

    def stitch(self, cut, x0, y0, x1, y1, size, pitch):
        """Single cuts of one size on a square pitch, centred in a box that both metals enclose."""
        columns = int(math.floor((x1 - x0 - size) / pitch + 1e-9)) + 1
        rows = int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1
        if columns < 1 or rows < 1 or x1 - x0 < size or y1 - y0 < size:
            raise KitError(f"{self.name}: no {cut} fits in {x1 - x0:.3f} by {y1 - y0:.3f} um")
        left = x0 + self.snap_down((x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = y0 + self.snap_down((y1 - y0 - (rows - 1) * pitch - size) / 2)
        for row in range(rows):
            for column in range(columns):
                cx, cy = left + column * pitch, bottom + row * pitch
                self.box(cut, cx, cy, cx + size, cy + size)
        return columns * rows

    def port(self, name, metal, x0, y0, x1, y1):
        """Label a port on metal in the top cell: a pin shape and a text at its centre."""
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        text = db.DText(name, db.DTrans(db.DVector(self.snap((x0 + x1) / 2), self.snap((y0 + y1) / 2))))
        self.top.shapes(self.layer(f"{metal}.text")).insert(text)
        self.ports.setdefault(name, []).append((metal, db.DBox(x0, y0, x1, y1)))

    def instance_boxes(self, layer):
        """Merged boxes of a layer inside the placed PCells."""
        region = db.Region()
        for instance in self.top.each_inst():
            shapes = db.Region(instance.cell.begin_shapes_rec(self.layer(layer)))
            region += shapes.transformed(instance.cplx_trans)
        return [polygon.bbox().to_dtype(DBU) for polygon in region.merged().each()]

    def bbox(self):
        return self.top.dbbox()

    def extent(self, layer, leave_out=()):
        """Bounding box of a drawn layer through the hierarchy, less some boxes; None where nothing is left."""
        region = db.Region(self.top.begin_shapes_rec(self.layer(layer)))
        for box in leave_out:
            region -= db.Region(box.to_itype(DBU))
        return None if region.is_empty() else region.bbox().to_dtype(DBU)

    def normalise(self):
        """Move the drawing so that its bounding box starts at the origin, as LEF expects."""
        box = self.bbox()
        shift = db.DVector(-self.snap(box.left), -self.snap(box.bottom))
        self.top.transform(db.DTrans(shift))
        self.ports = {name: [(metal, shape.moved(shift)) for metal, shape in shapes]
                      for name, shapes in self.ports.items()}

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def ring(canvas, diffusion, x0, y0, x1, y1, width, bars=()):
    """A closed tap ring in Activ with full contact rows and Metal1, and vertical bars across it.

    diffusion is "p" (substrate tie, with pSD) or "n" (well tie, which the caller puts in NWell).
    bars are x positions of the left edges of tap bars of the same width that join both long sides.
    Returns the open windows between bars as boxes.
    """
    k = canvas.kit
    pieces = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ] + [(bx, y0 + width, bx + width, y1 - width) for bx in bars]
    for piece in pieces:
        canvas.box("Activ", *piece)
        canvas.box("Metal1", *piece)

    # the columns keep the contact space from the full rows above and below them
    shrink = k.rule("Cnt_b") - 2 * k.rule("Cnt_c")
    canvas.contacts(x0, y0, x1, y0 + width)
    canvas.contacts(x0, y1 - width, x1, y1)
    for left in [x0, x1 - width] + list(bars):
        canvas.contacts(left, y0 + width + shrink, left + width, y1 - width - shrink)

    if diffusion == "p":
        grow = k.rule("pSD_c")
        canvas.box("pSD", x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
        canvas.box("pSD", x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
        for left in [x0, x1 - width] + list(bars):
            canvas.box("pSD", left - grow, y0, left + width + grow, y1)

    edges = sorted([x0] + list(bars) + [x1 - width])
    return [db.DBox(a + width, y0 + width, b, y1 - width) for a, b in zip(edges, edges[1:])]


_SG13_DEV = None


def sg13_dev(kit):
    """Register the kit's SG13_dev PCell library once and return it."""
    global _SG13_DEV
    if _SG13_DEV is None:
        python = kit.pcell_path
        if not (python / "sg13g2_pycell_lib").is_dir():
            raise KitError(f"the SG13_dev PCell library is missing: {python / 'sg13g2_pycell_lib'}")
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        _SG13_DEV = db.Library.library_by_name("SG13_dev")
        if _SG13_DEV is None:
            raise KitError("the kit's PCell package loaded but registered no SG13_dev library")
    return _SG13_DEV
