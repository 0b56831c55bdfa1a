import math

import klayout.db as db
import pytest

from deft_ring import kit as kitreader
from deft_ring import prove
from deft_ring.kit import KitError
from deft_ring.slices import Above, Footprint, NearPad, Net, Part, Recipe, Strap, tie_ways

# both parts must sit low, by the pad, and are too tall to stack there, so they lie side by side
WITHIN = 5.0
HEIGHT = 10.0
WIDE = Footprint("wide", 20.0, HEIGHT, 0.3, ports={}, metal={})
NARROW = Footprint("narrow", 13.5, HEIGHT, 0.155, ports={}, metal={})
SIDE_BY_SIDE = {"edge:left:a", "edge:right:a", "edge:left:b", "edge:right:b",
                "floor:a", "floor:b", "near_pad:a", "near_pad:b", "apart:a|b"}


@pytest.fixture(scope="module")
def kit():
    return kitreader.load()


def pair(order=("a", "b")):
    parts = tuple(Part(name, name) for name in order)
    intent = tuple(NearPad(name, WITHIN) for name in order)
    return Recipe(name="pair", pad_class="INPUT", parts=parts, nets=(), intent=intent)


def side_by_side_pitch(kit, footprints):
    row = sum(footprint.width + 2 * footprint.halo for footprint in footprints.values())
    return math.ceil(row / kit.site_width) * kit.site_width


def test_pair_least_pitch(kit):
    footprints = {"a": WIDE, "b": NARROW}
    least = side_by_side_pitch(kit, footprints)
    assert least == 35.0

    proof = prove.least_pitch(kit, pair(), footprints)

    assert proof.pitch == least
    assert set(proof.core) == SIDE_BY_SIDE
    for name, (x, y) in proof.positions.items():
        footprint = footprints[name]
        assert footprint.halo <= x <= least - footprint.width - footprint.halo + 1e-9
        assert y <= WITHIN
    (first, (first_x, _)), (second, (second_x, _)) = sorted(proof.positions.items(), key=lambda item: item[1][0])
    assert first_x + footprints[first].width + footprints[first].halo <= second_x - footprints[second].halo + 1e-9


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("widths", [(WIDE, NARROW), (NARROW, WIDE)])
def test_pair_order(kit, order, widths):
    footprints = dict(zip(("a", "b"), widths))

    proof = prove.least_pitch(kit, pair(order), footprints)

    assert proof.pitch == side_by_side_pitch(kit, footprints)
    assert set(proof.core) == SIDE_BY_SIDE


def test_undecided_raises(kit):
    with pytest.raises(prove.Undecided, match="left undecided at the resource limit"):
        prove.least_pitch(kit, pair(), {"a": WIDE, "b": NARROW}, resource_limit=1)


def test_check_pitch(kit):
    footprints = {"a": WIDE, "b": NARROW}
    least = side_by_side_pitch(kit, footprints)

    with pytest.raises(KitError, match=r"does not fit at 34 um \(least pitch 35 um\)") as refusal:
        prove.check_pitch(kit, pair(), footprints, least - kit.site_width)
    for label in SIDE_BY_SIDE:
        assert label in str(refusal.value)

    assert prove.check_pitch(kit, pair(), footprints, least).pitch == least


def test_part_wider_than_max_pitch(kit):
    footprints = {"a": WIDE, "b": Footprint("plate", prove.MAX_PITCH + 10.0, HEIGHT, 0.3, ports={}, metal={})}

    with pytest.raises(KitError, match=r"part b \(plate\) is 210\.6 um wide with its halo, more than the largest "
                                       r"pitch tried \(200 um\)"):
        prove.least_pitch(kit, pair(), footprints)


def test_no_fit_below_max_pitch(kit):
    with pytest.raises(KitError, match="pair does not fit at any pitch up to 30 um"):
        prove.least_pitch(kit, pair(), {"a": WIDE, "b": NARROW}, max_pitch=30.0)


def test_least_pitch_keeps_a_strap_way(kit):
    # by hand: base halo 0.5, the way 11 um and 0.3 um clear, the cap's halo 0.3, 10 um and 0.3: 22.4 um
    base = Footprint("base", 20.0, 6.0, 0.5, ports={"t": [("Metal1", db.DBox(0.0, 5.0, 20.0, 6.0))]}, metal={})
    cap = Footprint("cap", 10.0, 4.0, 0.3, ports={}, metal={})
    recipe = Recipe(name="strapped", pad_class="INPUT",
                    parts=(Part("base", "base"), Part("cap", "cap")),
                    nets=(Net("iovdd", ("base.t",), supply=True),),
                    intent=(NearPad("base", 3.5), NearPad("cap", 40.0), Above("base", "cap"),
                            Strap("base", "t", 10.0)))

    proof = prove.least_pitch(kit, recipe, {"base": base, "cap": cap})

    assert proof.pitch == math.ceil(0.5 + 11.0 + 0.3 + 0.3 + 10.0 + 0.3) == 23.0
    assert {"strap:base.t", "apart:strap:base.t|cap", "near_pad:cap"} <= set(proof.core)


def test_least_pitch_keeps_the_tie_ways_beside_a_tall_part(kit):
    # the part covers every gap between bands, so both ties that overlap in height (iovss 34.5 to 126 and
    # iovdd 66 to 93.5) stand side by side at one edge; by hand: edge, tie, clear twice, tie, clear, halo,
    # the part, its edge
    ways = {way.label: way for way in tie_ways(kit)}
    long_tie, short_tie = ways["way:tie:iovss:34.5-126"], ways["way:tie:iovdd:66-93.5"]
    tall = Footprint("tall", 30.0, 160.0, 0.3, ports={}, metal={})
    recipe = Recipe(name="tall", pad_class="INPUT", parts=(Part("tall", "tall"),), nets=(),
                    intent=(NearPad("tall", 5.0),))
    need = (long_tie.edge + long_tie.width + long_tie.clear + short_tie.clear + short_tie.width
            + short_tie.clear + tall.halo + tall.width + tall.edge)

    proof = prove.least_pitch(kit, recipe, {"tall": tall})

    assert proof.pitch == math.ceil(need / kit.site_width) * kit.site_width == 36.0
    assert {"way:tie:iovss:34.5-126", "way:tie:iovdd:66-93.5", "apart:way:tie:iovdd:66-93.5|tall",
            "apart:way:tie:iovss:34.5-126|tall"} <= set(proof.core)


def test_tie_ways_join_each_rails_neighbouring_bands(kit):
    ways = tie_ways(kit)
    assert {(way.net, way.low, way.high) for way in ways} == {
        ("iovss", 7.0, 34.5), ("iovss", 34.5, 126.0), ("iovdd", 66.0, 93.5)}
    for way in ways:
        tops = [top for low, top in kit.bands[way.net]["Metal3"] if low == way.low]
        assert way.y0 < tops[0] and way.y1 > way.high
