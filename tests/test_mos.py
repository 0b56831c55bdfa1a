import klayout.db as db
import pytest

from deft_ring import kit
from deft_ring.kit import KitError
from deft_ring.layout import Canvas
from deft_ring.leaf import mos


@pytest.fixture(scope="module")
def loaded():
    return kit.load()


def test_block_geometry_and_schematic_line(loaded):
    canvas = Canvas(loaded, "block")
    spec = mos.Fingers("nmosHV", 2.0, 0.45, 3)
    block = mos.place(canvas, spec, 1.0, 2.0)
    assert len(block.stripes) == 4 and len(block.gates) == 3
    assert (block.activ.left, block.activ.bottom) == pytest.approx((1.0, 2.0))
    assert block.activ.height() == pytest.approx(2.0)
    assert block.sources == block.stripes[0::2] and block.drains == block.stripes[1::2]
    assert spec.spice("XN", "d", "g", "s", "b") == "XN d g s b sg13_hv_nmos w=6u l=0.45u"


def test_gate_bar_joins_every_finger(loaded):
    canvas = Canvas(loaded, "bar")
    block = mos.place(canvas, mos.Fingers("pmosHV", 1.0, 0.4, 4), 0, 0)
    strip = mos.gate_bar(canvas, block, "bottom")
    poly = db.Region(canvas.top.begin_shapes_rec(canvas.layer("GatPoly"))).merged()
    assert poly.count() == 1
    assert strip.top <= block.activ.bottom - loaded.rule("M1_b") + 1e-6


@pytest.mark.parametrize("spec, message", [
    (mos.Fingers("nmosHV", 1.0, 0.44, 1), "least length"),
    (mos.Fingers("nfet", 1.0, 0.5, 1), "no MOS device"),
])
def test_refused_blocks(loaded, spec, message):
    with pytest.raises(KitError, match=message):
        mos.place(Canvas(loaded, "refused"), spec, 0, 0)


def test_via_columns_fit_or_fail(loaded):
    canvas = Canvas(loaded, "vias")
    block = mos.place(canvas, mos.Fingers("nmos", 1.0, 0.13, 2), 0, 0)
    columns = mos.via_stripes(canvas, block.drains, 0, 1.0)
    assert columns[0].width() == pytest.approx(loaded.rule("V1_a") + 2 * loaded.rule("V1_c"))
    with pytest.raises(KitError, match="no Via1 fits"):
        mos.via_stripes(canvas, block.drains, 0, 0.25)
