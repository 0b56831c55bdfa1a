import pytest

from drawn import labels
from deft_ring import kit
from deft_ring.leaf import driver_hv


@pytest.fixture(scope="module")
def canvas():
    return driver_hv.draw(kit.load())


def test_port_labels(canvas):
    metal1, metal2 = canvas.kit.layer("Metal1.text"), canvas.kit.layer("Metal2.text")
    assert labels(canvas) == sorted([("pad", metal2), ("ngate", metal2), ("pgate", metal2),
                                     ("iovss", metal1), ("iovdd", metal1)])


def test_gate_ports_on_opposite_sides(canvas):
    box = canvas.bbox()
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    (_, ngate), = canvas.ports["ngate"]
    (_, pgate), = canvas.ports["pgate"]
    assert ngate.left == pytest.approx(box.left) and pgate.right == pytest.approx(box.right)


def test_sized_for_the_class():
    assert driver_hv.DRIVER.nmos.total_width == pytest.approx(120)
    assert driver_hv.DRIVER.pmos.total_width == pytest.approx(420)
    assert driver_hv.DRIVER.nmos.fingers % 2 == 0 and driver_hv.DRIVER.pmos.fingers % 2 == 0
