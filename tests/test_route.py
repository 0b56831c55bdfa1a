import random

import pytest

from deft_ring import kit as kitreader
from deft_ring import route
from deft_ring.slices import tie_ways
from deft_ring.route import Candidate, Fixed, Pin, Rect, World


@pytest.fixture(scope="module")
def kit():
    return kitreader.load()


def strap_world(kit, width):
    """A 20 um slice with one pad-net strap on Metal2 from x 0.3 up to width."""
    world = World(kit, 20.0, wide_nets=["pad"])
    world.add(Fixed(Rect("Metal2", 0.3, 0.0, 0.3 + width, 30.0), "pad", wide=width >= kit.rule("Mn_f_w")))
    return world


def wire_at(left, layer="Metal2"):
    return Rect(layer, left, 5.0, left + 0.29, 25.0)


def test_wide_strap_blocks_the_track_beside_it(kit):
    world = strap_world(kit, 10.0)
    edge = 10.3
    assert world.clashes(wire_at(edge + kit.rule("Mn_f") - 0.005), "sig")
    assert not world.clashes(wire_at(edge + kit.rule("Mn_f")), "sig")


def test_narrow_strap_of_a_plain_net(kit):
    world = World(kit, 20.0)
    world.add(Fixed(Rect("Metal2", 0.3, 0.0, 1.3, 30.0), "other"))
    # a 1 um strap takes the Mn.e spacing, not Mn.f
    assert world.clashes(wire_at(1.3 + kit.rule("Mn_e") - 0.005), "sig")
    assert not world.clashes(wire_at(1.3 + kit.rule("Mn_e")), "sig")


def test_same_net_may_touch_but_leaves_no_notch(kit):
    world = strap_world(kit, 10.0)
    assert not world.clashes(wire_at(10.3), "pad")
    assert world.clashes(wire_at(10.3 + kit.rule("Mn_b") - 0.005), "pad")
    assert not world.clashes(wire_at(10.3 + kit.rule("Mn_b")), "pad")


def test_too_close_is_symmetric(kit):
    rules = route.Rules(kit)
    wide = Rect("Metal1", 0.0, 0.0, 12.0, 12.0)
    thin = Rect("Metal1", 12.5, 0.0, 12.7, 5.0)
    assert rules.too_close(wide, "a", thin, "b", set())
    assert rules.too_close(thin, "b", wide, "a", set())
    far = Rect("Metal1", 12.6, 0.0, 12.8, 5.0)
    assert not rules.too_close(wide, "a", far, "b", set())
    assert not rules.too_close(far, "b", wide, "a", set())


def test_cut_arrays_keep_apart_whatever_the_net(kit):
    rules = route.Rules(kit)
    a = Rect("Via1", 0.0, 0.0, 0.4, 0.4)
    b = Rect("Via1", 0.4 + kit.rule("V1_b1") - 0.005, 0.0, 1.2, 0.4)
    assert rules.too_close(a, "n", b, "n", set())
    c = Rect("Via1", 0.4 + kit.rule("V1_b1"), 0.0, 1.2, 0.4)
    assert not rules.too_close(a, "n", c, "m", set())


def test_unknown_layer_fails(kit):
    rules = route.Rules(kit)
    with pytest.raises(kitreader.KitError, match="no spacing rule for Metal4"):
        rules.too_close(Rect("Metal4", 0, 0, 1, 1), "a", Rect("Metal4", 2, 0, 3, 1), "b", set())


def trunk_lefts(world, edge):
    pins = [Pin("sig", "a.p", Rect("Metal2", edge + 0.4, 2.0, edge + 1.2, 2.3)),
            Pin("sig", "b.p", Rect("Metal2", edge + 0.4, 20.0, edge + 1.2, 20.3))]
    nets = {"sig": {"supply": False, "pad": False, "width": None, "core": False, "weight": 1.0}}
    trace = {}
    picked, _ = route.route(world, pins, {}, 180.0, nets, trace=trace)
    live = [c.rects[0].x0 for c in trace["candidates"] if c.connection == "trunk:sig"]
    chosen = next(c for c in picked if c.connection == "trunk:sig").rects[0].x0
    return live, chosen


def test_trunk_keeps_off_a_wide_strap(kit):
    # both pins lie 0.4 um right of the strap, where a trunk would be shortest
    live, chosen = trunk_lefts(strap_world(kit, 10.0), 10.3)
    assert min(live) - 10.3 >= kit.rule("Mn_f") - 1e-9
    assert chosen - 10.3 >= kit.rule("Mn_f") - 1e-9

    # beside a 1 um strap of a plain net the same trunk may come within Mn.e
    world = World(kit, 20.0)
    world.add(Fixed(Rect("Metal2", 0.3, 0.0, 1.3, 30.0), "other"))
    live, _ = trunk_lefts(world, 1.3)
    assert min(live) - 1.3 < kit.rule("Mn_f")
    assert min(live) - 1.3 >= kit.rule("Mn_e") - 1e-9


def test_pin_with_no_way_out_is_named(kit):
    # a supply pin boxed in by another net's metal on both wiring layers
    world = World(kit, 20.0)
    for layer in ("Metal1", "Metal2"):
        world.add(Fixed(Rect(layer, 0.3, 0.0, 19.7, 60.0), None))
    pins = [Pin("iovss", "leaf.iovss", Rect("Metal1", 9.0, 40.0, 10.0, 41.0), [])]
    nets = {"iovss": {"supply": True, "pad": False, "width": None, "core": False, "weight": 1.0}}
    with pytest.raises(route.RoutingError, match="leaf.iovss"):
        route.route(world, pins, {"iovss": [(7.0, 32.5)]}, 180.0, nets)


def brute_force(world, candidates):
    pairs = set()
    for a in candidates:
        for b in candidates:
            if a.index >= b.index:
                continue
            for rect_a in a.rects:
                for rect_b in b.rects:
                    if rect_a.layer == rect_b.layer and world.rules.too_close(rect_a, a.net, rect_b, b.net,
                                                                               world.wide_nets):
                        pairs.add((a.index, b.index))
    return pairs


def test_conflicts_match_a_pairwise_check(kit):
    world = World(kit, 40.0, wide_nets=["pad"])
    draw = random.Random(7)
    candidates = []
    for index in range(120):
        x, y = draw.uniform(0, 35), draw.uniform(0, 35)
        layer = draw.choice(["Metal1", "Metal2", "Via1"])
        width = draw.choice([0.29, 0.5, 11.0]) if layer != "Via1" else 0.38
        rect = Rect(layer, round(x, 3), round(y, 3), round(x + width, 3), round(y + draw.uniform(0.3, 4), 3))
        candidates.append(Candidate(draw.choice(["pad", "a", "b"]), f"c{index}", [rect], 0, index=index))
    assert route.conflicts(world, candidates) == brute_force(world, candidates)


def test_strap_runs_into_the_band_above(kit):
    world = World(kit, 40.0)
    port = Pin("iovdd", "primary.iovdd", Rect("Metal1", 5.0, 30.0, 26.0, 30.78))
    found = route.strap_candidates(world, port, [(7.0, 20.0), (66.0, 91.5)], 10.0)

    # by hand: positions every 1 um from x 5 to 16 for the strap's left edge, so twelve
    assert len(found) == 12
    rects = {rect.layer: rect for rect in found[0].rects}
    assert (rects["Metal2"].x0, rects["Metal2"].x1) == (5.0, 15.0)
    assert (rects["Metal2"].y0, rects["Metal2"].y1) == (30.0, 66.0 + 4.0)
    assert (rects["Via1"].y0, rects["Via1"].y1) == (30.0, 30.78)
    assert (rects["Via2"].y0, rects["Via2"].y1) == (66.0, 70.0)


def test_strap_without_a_band_above_fails(kit):
    world = World(kit, 40.0)
    port = Pin("iovdd", "primary.iovdd", Rect("Metal1", 5.0, 100.0, 26.0, 100.78))
    with pytest.raises(route.RoutingError, match="no iovdd band lies above primary.iovdd"):
        route.strap_candidates(world, port, [(66.0, 91.5)], 10.0)


def test_tie_candidates_span_the_way_the_placer_keeps(kit):
    world = World(kit, 40.0)
    way = next(way for way in tie_ways(kit) if (way.net, way.low, way.high) == ("iovss", 34.5, 126.0))

    found = route.tie_candidates(world, way)

    strips = [candidate.rects[0] for candidate in found]
    assert min(strip.x0 for strip in strips) == pytest.approx(way.edge)
    assert max(strip.x1 for strip in strips) == pytest.approx(40.0 - way.edge, abs=route.TIE_STEP)
    assert all((strip.y0, strip.y1) == (way.y0, way.y1) for strip in strips)
    assert {candidate.connection for candidate in found} == {"tie:iovss:34.5-126"}
