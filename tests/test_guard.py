import dataclasses
import math

import pytest

from conftest import pdk_root_path
from deft_ring import guard, kit_edge
from deft_ring import kit as kitreader
from deft_ring.kit import KitError

PITCH = 80.0
SMALL = 1e-9


@pytest.fixture(scope="module")
def kit():
    return kitreader.load(pdk_root=pdk_root_path())


@pytest.fixture(scope="module")
def bands(kit):
    return kit_edge.read(kit).bands


@pytest.fixture(scope="module")
def left(kit):
    return guard.left_edge(kit)


def on(shapes, layer, net=None):
    return [s for s in shapes if s.layer == layer and (net is None or s.net == net)]


def encloses(outer, inner, margin=0.0):
    return (outer.x0 <= inner.x0 - margin + SMALL and outer.y0 <= inner.y0 - margin + SMALL
            and inner.x1 + margin <= outer.x1 + SMALL and inner.y1 + margin <= outer.y1 + SMALL)


def overlaps(shape, span):
    return shape.y0 < span[1] and span[0] < shape.y1


def band_metal(left, band):
    found = [s for s in on(left, "Metal1.drawing", band.rail) if s.y0 <= band.metal[0] and band.metal[1] <= s.y1]
    assert len(found) == 1, band
    return found[0]


def gap(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0.0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0.0)
    return math.hypot(dx, dy)


# bands

def test_band_metal_from_the_edge(kit, left, bands):
    for band in bands:
        metal = band_metal(left, band)
        assert metal.x0 == 0.0
        assert metal.y1 - metal.y0 >= guard.landing(kit) - SMALL


def test_activ_inside_its_well_or_implant(kit, left, bands):
    for band in bands:
        layer, inner = (("NWell.drawing", kit.rule("NW_e")) if "NWell.drawing" in band.spans
                        else ("pSD.drawing", kit.rule("pSD_c1")))
        wells = [s for s in on(left, layer, band.rail) if any(overlaps(s, span) for span in band.spans[layer])]
        activs = [s for s in on(left, "Activ.drawing", band.rail) if overlaps(s, band.metal)]
        assert wells and activs
        assert all(well.x0 == 0.0 for well in wells)
        for activ in activs:
            assert activ.x0 >= inner - SMALL
            assert any(encloses(well, activ, inner) for well in wells), activ
            assert (activ.x1 - activ.x0) * (activ.y1 - activ.y0) >= kit.rule("Act_d") - SMALL


def test_contacts_enclosed(kit, left):
    margin = kit.rule("Cnt_c")
    contacts = on(left, "Cont.drawing")
    assert contacts
    for cut in contacts:
        assert any(encloses(activ, cut, margin) for activ in on(left, "Activ.drawing", cut.net)), cut
        assert any(encloses(metal, cut, margin) for metal in on(left, "Metal1.drawing", cut.net)), cut


@pytest.mark.parametrize("cut, metals, rule", [
    ("Via1.drawing", ("Metal1.drawing", "Metal2.drawing"), "V1_c1"),
    ("Via2.drawing", ("Metal2.drawing",), "Vn_c1"),
])
def test_cuts_inside_their_metals(kit, left, cut, metals, rule):
    for via in on(left, cut):
        for metal in metals:
            assert any(encloses(shape, via, kit.rule(rule)) for shape in on(left, metal, via.net)), (via, metal)


def test_one_tie_per_band(kit, left, bands):
    margin = kit.rule("Vn_c1")
    for band in bands:
        metal = band_metal(left, band)
        (via1,) = [via for via in on(left, "Via1.drawing", band.rail) if encloses(metal, via)]
        (strap,) = [shape for shape in on(left, "Metal2.drawing", band.rail) if encloses(shape, via1)]
        (via2,) = [via for via in on(left, "Via2.drawing", band.rail) if encloses(strap, via)]
        assert any(low + margin <= via2.y0 + SMALL and via2.y1 + margin <= high + SMALL
                   for low, high in kit.bands[band.rail]["Metal3"]), (band.rail, via2)


def test_metal2_of_different_nets_apart(kit, left):
    metal2 = on(left, "Metal2.drawing")
    assert len(metal2) == 5
    for index, a in enumerate(metal2):
        for b in metal2[index + 1:]:
            if a.net != b.net:
                assert gap(a, b) >= kit.rule("Mn_b") - SMALL, (a, b)


@pytest.mark.parametrize("layer", ["Cont.drawing", "Via1.drawing", "Via2.drawing", "Metal2.drawing"])
def test_keeps_clearance_from_the_edge(kit, left, layer):
    shapes = on(left, layer)
    assert shapes
    assert min(s.x0 for s in shapes) >= guard.clearance(kit)[layer] - SMALL


def test_right_edge_mirrors_left(kit, left):
    both = guard.shapes(kit, PITCH)
    assert len(both) == 2 * len(left)
    right = sorted((s.layer, s.x0, s.y0, s.x1, s.y1, s.net) for s in both if s.x0 > PITCH / 2)
    mirrored = sorted((s.layer, round(PITCH - s.x1, 6), s.y0, round(PITCH - s.x0, 6), s.y1, s.net) for s in left)
    assert right == mirrored
    assert all(s.x1 == PITCH for s in both if s.layer == "Metal1.drawing" and s.x0 > PITCH / 2)


def test_digital_marker_only_on_vss(left, bands):
    (vss,) = [band for band in bands if band.rail == "vss"]
    marked = on(left, "DigiBnd.drawing")
    assert [(s.y0, s.y1, s.net) for s in marked] == [(*span, "vss") for span in vss.spans["pSD.drawing"]]


def test_keep_metal2(kit, left):
    rightmost = max(s.x1 for s in on(left, "Metal2.drawing"))
    assert guard.keep(kit)["Metal2.drawing"] == pytest.approx(rightmost + kit.rule("Mn_b"))


def test_rail_without_metal3(kit):
    bare = dataclasses.replace(kit, bands={**kit.bands, "vss": {}})
    with pytest.raises(KitError, match="the vss rail of the kit's guard band .* has no Metal3 band"):
        guard.left_edge(bare)


# tie

def middle(shape):
    return round((shape.y0 + shape.y1) / 2, 6)


def tie_to(kit, metal, targets):
    """The strap of a vdd tie from Metal1 at metal to the targets, with the heights of its Via1 and Via2."""
    band = kit_edge.Band("vdd", metal, {}, {})
    strap, via1, via2 = guard.tie(kit, band, metal, targets, 1.0, guard.landing(kit))
    return strap, middle(via1), middle(via2)


@pytest.mark.parametrize("target, in_place", [((100.62, 120.0), True), ((100.625, 120.0), False)])
def test_tie_in_place_needs_a_landing_of_overlap(kit, target, in_place):
    strap, via1, via2 = tie_to(kit, (100.0, 101.0), [target])
    assert (via1 == via2) == in_place
    assert 100.0 < via1 < 101.0 and target[0] < via2 < target[1]
    assert (strap.y1 - strap.y0 == pytest.approx(guard.landing(kit))) == in_place


@pytest.mark.parametrize("targets, via2", [
    ([(90.0, 99.0), (101.0, 110.0)], 101.19),
    ([(90.0, 99.5), (102.0, 110.0)], 99.31),
])
def test_tie_strap_to_the_nearest_band(kit, targets, via2):
    assert tie_to(kit, (100.0, 100.38), targets)[2] == pytest.approx(via2)


@pytest.mark.parametrize("targets, y", [([(99.0, 103.0), (104.0, 111.0)], 107.0),
                                        ([(99.0, 106.0), (107.0, 111.0)], 103.0)])
def test_tie_in_place_on_the_widest_overlap(kit, targets, y):
    strap, via1, via2 = tie_to(kit, (100.0, 110.0), targets)
    assert via1 == via2 == pytest.approx(y)
