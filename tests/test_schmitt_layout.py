import pytest

from drawn import labels
from deft_ring import kit
from deft_ring.leaf import schmitt_hv


@pytest.fixture
def canvas():
    return schmitt_hv.draw(kit.load())


def test_port_labels(canvas):
    metal1, metal2 = canvas.kit.layer("Metal1.text"), canvas.kit.layer("Metal2.text")
    assert labels(canvas) == sorted([
        ("rxin", metal2), ("p2c", metal2), ("iovdd", metal1), ("vdd", metal1), ("vss", metal1)])


def test_origin(canvas):
    box = canvas.bbox()
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    assert box.width() > 0 and box.height() > 0
