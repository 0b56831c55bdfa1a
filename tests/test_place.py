import klayout.db as db
import pytest

from deft_ring import kit as kitreader
from deft_ring import guard, place
from deft_ring.kit import KitError
from deft_ring.layout import Canvas
from deft_ring.slices import Above, Footprint, NearPad, Net, Part, Recipe, Strap, footprint


@pytest.fixture(scope="module")
def kit():
    return kitreader.load()


def part(cell, width, height, halo, port):
    return Footprint(cell, width, height, halo, ports={"p": [("Metal2", db.DBox(*port))]}, metal={})


# a hand layout at 21 um: the base fills the pitch between its halos and sits on the pad pin's top
# (3 um) plus its halo; the cap clears the base by both halos and lines its pin up with the base's
BASE = part("base", 20.0, 6.0, 0.5, (10.0, 5.0, 11.0, 6.0))
CAP = part("cap", 8.0, 4.0, 0.3, (1.0, 0.0, 2.0, 1.0))
HAND = {"base": (0.5, 3.5, False), "cap": (0.5 + 10.5 - 1.5, 3.5 + 6.0 + 0.5 + 0.3, False)}


def two_leaves():
    return Recipe(name="two", pad_class="INPUT",
                  parts=(Part("base", "base", mirror=False), Part("cap", "cap", mirror=False)),
                  nets=(Net("n", ("base.p", "cap.p")),),
                  intent=(NearPad("base", 3.5), Above("base", "cap")))


def test_two_leaves_match_hand_layout(kit):
    placed = place.place(kit, two_leaves(), {"base": BASE, "cap": CAP}, 21.0)

    assert set(placed) == set(HAND)
    for name, (x, y, mirror) in HAND.items():
        assert (placed[name].x, placed[name].y) == pytest.approx((x, y))
        assert placed[name].mirror is mirror


def side_by_side(order):
    parts = tuple(Part(name, name) for name in order)
    return Recipe(name="row", pad_class="INPUT", parts=parts, nets=(),
                  intent=tuple(NearPad(name, 4.0) for name in order))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("widths", [(20.0, 30.0), (30.0, 20.0)])
def test_cannot_fit_names_conflict(kit, order, widths):
    footprints = {name: part(name, width, 10.0, 0.3, (0, 0, 1, 1)) for name, width in zip("ab", widths)}
    with pytest.raises(place.PlacementError) as error:
        place.place(kit, side_by_side(order), footprints, 50.0)
    message = str(error.value)
    for label in ("near_pad:a", "near_pad:b", "place:a", "place:b", "edge:left:", "edge:right:"):
        assert label in message


def test_fits_just_at_pitch(kit):
    footprints = {name: part(name, width, 10.0, 0.3, (0, 0, 1, 1)) for name, width in zip("ab", (20.0, 30.0))}
    placed = place.place(kit, side_by_side(("a", "b")), footprints, 51.2)

    left, right = sorted(placed, key=lambda name: placed[name].x)
    assert placed[right].x - 0.3 >= placed[left].x + footprints[left].width + 0.3 - 1e-9


def test_part_wider_than_pitch(kit):
    recipe = Recipe(name="one", pad_class="INPUT", parts=(Part("a", "a"),), nets=())
    with pytest.raises(place.PlacementError, match=r"conflicting constraints: edge:left:a, edge:right:a$"):
        place.place(kit, recipe, {"a": part("a", 40.0, 10.0, 0.3, (0, 0, 1, 1))}, 40.0)


def test_unknown_port(kit):
    recipe = Recipe(name="two", pad_class="INPUT", parts=(Part("base", "base"), Part("cap", "cap")),
                    nets=(Net("n", ("base.p", "cap.q")),))
    with pytest.raises(KitError, match="cap has no port q"):
        place.place(kit, recipe, {"base": BASE, "cap": CAP}, 21.0)


def drawn(kit, boxes):
    canvas = Canvas(kit, "probe")
    for layer, box in boxes:
        canvas.box(layer, *box)
    return canvas


def test_halo_from_the_layer_nearest_its_rule(kit):
    # NWell 0.5 um in from the edge needs 0.9 um (half of NW.b1); Metal1 at the edge needs 0.3 um
    canvas = drawn(kit, [("Metal1", (0, 0, 5, 5)), ("NWell", (0.5, 0.5, 4.5, 4.5))])
    assert footprint(kit, canvas).halo == pytest.approx(kit.rule("NW_b1") / 2 - 0.5)

    canvas = drawn(kit, [("Metal1", (0, 0, 5, 5)), ("NWell", (1.0, 1.0, 4.0, 4.0))])
    assert footprint(kit, canvas).halo == pytest.approx(kit.rule("M1_f") / 2)


def test_edge_halo_keeps_the_kit_need_and_the_guard_bands(kit):
    # from the side edges a leaf keeps what guard.keep asks of each layer, less the layer's inset
    keep = guard.keep(kit)
    canvas = drawn(kit, [("Metal1", (0, 0, 5, 5)), ("NWell", (0.5, 0.5, 4.5, 4.5))])
    found = footprint(kit, canvas)
    assert found.edge == pytest.approx(max(keep["NWell.drawing"] - 0.5, keep["Metal1.drawing"]))
    assert found.edge > found.halo

    canvas = drawn(kit, [("Metal1", (0, 0, 5, 5)), ("NWell", (3.0, 3.0, 4.0, 4.0))])
    assert footprint(kit, canvas).edge == pytest.approx(keep["Metal1.drawing"])


def test_layer_without_rule_fails(kit):
    canvas = drawn(kit, [("Metal1", (0, 0, 5, 5)), ("nBuLay", (1, 1, 2, 2))])
    with pytest.raises(KitError, match="nBuLay.drawing has no spacing rule"):
        footprint(kit, canvas)


# a base by the pad with a strap from its top port to the iovdd band at 66 um, and a cap that must stay
# under the band; the strap's way is 11 um (10 um and one router step) with 0.3 um clear on each side
STRAP_BASE = Footprint("base", 20.0, 6.0, 0.5, ports={"t": [("Metal1", db.DBox(0.0, 5.0, 20.0, 6.0))]}, metal={})


def strapped(cap_width):
    cap = Footprint("cap", cap_width, 4.0, 0.3, ports={}, metal={})
    recipe = Recipe(name="strapped", pad_class="INPUT",
                    parts=(Part("base", "base"), Part("cap", "cap")),
                    nets=(Net("iovdd", ("base.t",), supply=True),),
                    intent=(NearPad("base", 3.5), NearPad("cap", 40.0), Above("base", "cap"),
                            Strap("base", "t", 10.0)))
    return recipe, {"base": STRAP_BASE, "cap": cap}


def test_cap_stands_beside_the_strap(kit):
    # by hand: the way is 11.6 um with its clearance and the cap 8.6 um with its halo, 20.2 um in 21 um
    recipe, footprints = strapped(8.0)
    placed = place.place(kit, recipe, footprints, 21.0)

    # the port spans the whole base, so the way lies anywhere over it, mirrored or not
    base, cap = placed["base"], placed["cap"]
    room_left = (cap.x - 0.3) - (base.x - 0.3)
    room_right = (base.x + 20.0 + 0.3) - (cap.x + 8.0 + 0.3)
    assert max(room_left, room_right) >= 11.6 - 1e-9
    assert cap.y + 4.0 <= 66.0


def test_strap_way_left_no_room(kit):
    # a cap of 10 um needs 10.6 um beside the 11.6 um way, 22.2 um, over the 21 um pitch
    recipe, footprints = strapped(10.0)
    with pytest.raises(place.PlacementError, match="strap:base.t") as error:
        place.place(kit, recipe, footprints, 21.0)
    assert "near_pad:cap" in str(error.value)


def test_strap_port_narrower_than_the_strap(kit):
    recipe, footprints = strapped(8.0)
    footprints["base"] = Footprint("base", 20.0, 6.0, 0.5, ports={"t": [("Metal1", db.DBox(0.0, 5.0, 10.5, 6.0))]},
                                   metal={})
    with pytest.raises(KitError, match="10.5 um wide, under the 11 um"):
        place.place(kit, recipe, footprints, 21.0)
