"""Secondary series resistor: one straight rppd with Metal2 leads and a p+ guard ring."""

from dataclasses import dataclass

from ..layout import Canvas, ring

CELL = "dr_res_secondary"
TAP = 0.78
CLEARANCE = 1.0   # resistor's pSD and EXTBlock to the guard ring's Activ
LEAD_OUT = 1.0    # Metal2 lead beyond the ring, where the port is labelled


@dataclass(frozen=True)
class Resistor:
    width: float = 2.0
    length: float = 16.0

    @property
    def squares(self):
        return self.length / self.width


RESISTOR = Resistor()


def draw(kit, resistor=RESISTOR):
    canvas = Canvas(kit, CELL)
    body = canvas.pcell("rppd", {"w": f"{resistor.width}u", "l": f"{resistor.length}u", "b": "0"}, 0, 0)

    x0, y0 = body.left - CLEARANCE - TAP, body.bottom - CLEARANCE - TAP
    x1, y1 = body.right + CLEARANCE + TAP, body.top + CLEARANCE + TAP
    ring(canvas, "p", x0, y0, x1, y1, TAP)
    canvas.port("iovss", "Metal1", x0, y0, x1, y0 + TAP)

    # the PCell's head Metal1 (a contact row under 0.3 um of metal) takes one row of Via1 to the lead
    heads = sorted(canvas.instance_boxes("Metal1"), key=lambda box: box.bottom)
    for name, head, end in (("pad", heads[0], y0 - LEAD_OUT), ("rxin", heads[-1], y1 + LEAD_OUT)):
        canvas.via1(head.left, head.bottom, head.right, head.top)
        inward = TAP if end < head.bottom else -TAP
        canvas.box("Metal2", head.left, head.bottom if end > head.top else head.top, head.right, end)
        canvas.port(name, "Metal2", head.left, end, head.right, end + inward)
    canvas.normalise()
    return canvas
