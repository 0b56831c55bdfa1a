import re

import klayout.db as db
import pytest

from deft_ring import assemble, cli, lef, place, prove, slices
from deft_ring import kit as kitreader
from deft_ring.layout import DBU
from deft_ring.slices import Footprint, NearCore, Part, Recipe

PITCH = 80.0
RAILS = (slices.RAIL_IOVDD, slices.RAIL_VDD)


@pytest.fixture(scope="module")
def kit():
    return kitreader.load()


@pytest.fixture(scope="module")
def built(kit):
    return {recipe.name: assemble.build(kit, recipe, PITCH) for recipe in RAILS}


def region(canvas, layer):
    return db.Region(canvas.top.begin_shapes_rec(canvas.layer(layer))).merged()


def rects(text, pin):
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    return [(layer, tuple(float(v) for v in rect.split()))
            for layer, rect in re.findall(r"LAYER (\w+) ;\s+RECT ([\d. ]+) ;", block)]


@pytest.mark.parametrize("recipe", RAILS, ids=lambda recipe: recipe.name)
def test_shapes_keep_off_the_side_edges(kit, built, recipe):
    assert slices.edge_clearance(kit, built[recipe.name].canvas, PITCH) == []


@pytest.mark.parametrize("recipe", RAILS, ids=lambda recipe: recipe.name)
def test_bond_pad_is_the_rail_in_the_lef(kit, built, recipe):
    text = lef.pad_lef(built[recipe.name].canvas, recipe.pad_class, PITCH, kit.slice_height)
    assert "CLASS PAD POWER ;" in text and "SITE dr_ioSite ;" in text
    assert "PIN pad" not in text
    pad = (kit.pad_pin.x0, 0.0, PITCH - kit.pad_pin.x0, kit.pad_pin.y1)
    on_pad = {layer for layer, box in rects(text, recipe.pad_rail) if box == pad}
    assert on_pad == set(kit.pad_pin_layers)
    for rail, layers in kit.bands.items():
        drawn = {(layer, (box[1], box[3])) for layer, box in rects(text, rail) if box != pad}
        assert drawn == {(layer, span) for layer, spans in layers.items() for span in spans}


@pytest.mark.parametrize("recipe", RAILS, ids=lambda recipe: recipe.name)
def test_plate_runs_from_the_pad_over_its_rail(kit, built, recipe):
    canvas = built[recipe.name].canvas
    top = assemble.plate_top(kit, recipe.pad_rail)
    metal = region(canvas, "TopMetal2")
    strips = assemble.plate_strips(kit, kit.pad_pin.x0, PITCH - kit.pad_pin.x0)
    assert len(strips) == 3
    plate = db.Region()
    for x0, x1 in strips:
        assert x1 - x0 < kit.rule("Slt_c")
        plate.insert(db.DBox(x0, 0.0, x1, top).to_itype(DBU))
    assert (plate - metal).is_empty()

    # the strips are one piece with the pad pin, and no other rail's TopMetal2 touches it
    piece = [polygon for polygon in metal.each() if not db.Region(polygon).interacting(plate).is_empty()]
    assert len(piece) == 1
    others = [polygon.bbox().to_dtype(DBU) for polygon in (metal - db.Region(piece[0])).each()]
    stubs = [box for box in others if box.top <= top]
    assert stubs
    assert all(box.right <= kit.pad_pin.x0 - kit.rule("TM2_b") + 1e-6
               or box.left >= PITCH - kit.pad_pin.x0 + kit.rule("TM2_b") - 1e-6 for box in stubs)

    # TopVia2 joins the plate to the rail's TopMetal1 band
    highest = max(kit.bands[recipe.pad_rail]["TopMetal1"])
    vias = region(canvas, "TopVia2") & db.Region(db.DBox(kit.pad_pin.x0, highest[0], PITCH - kit.pad_pin.x0,
                                                          highest[1]).to_itype(DBU))
    assert vias.count() > 20


def test_plate_strips_stay_under_the_slit_width(kit):
    limit = kit.rule("Slt_c")
    assert assemble.plate_strips(kit, 0.0, limit - 0.01) == [(0.0, round(limit - 0.01, 3))]
    assert len(assemble.plate_strips(kit, 0.0, limit)) == 2
    with pytest.raises(kitreader.KitError, match="no TopMetal2 strips"):
        assemble.plate_strips(kit, 0.0, kit.rule("TM2_a") - 0.01)


def test_vdd_clamp_crosses_both_core_bands(kit, built):
    placed = built["dr_rail_vdd"].placement["clamp"]
    _, footprints = assemble.draw_leaves(kit, slices.RAIL_VDD)
    top = placed.y + footprints["clamp"].height
    assert kit.slice_height - 2.0 <= top <= kit.slice_height


@pytest.mark.parametrize("recipe", RAILS, ids=lambda recipe: recipe.name)
def test_anti_parallel_pair_near_the_pad(built, recipe):
    assert built[recipe.name].placement["ap"].y <= 20.0


def test_near_core_row_past_its_limit_is_refused(kit):
    # a 100 um part held within 2 um of the core edge, and a second part that must stand above it
    def footprint(height):
        return Footprint("box", 10.0, height, 0.3, ports={"p": [("Metal2", db.DBox(0, 0, 1, 1))]}, metal={})

    recipe = Recipe("nearcore", "POWER", (Part("a", "box"), Part("b", "box")), (),
                    intent=(NearCore("a", 2.0), slices.Above("a", "b")))
    with pytest.raises(place.PlacementError, match="near_core:a"):
        place.place(kit, recipe, {"a": footprint(100.0), "b": footprint(5.0)}, 20.0)

    placed = place.place(kit, Recipe("nearcore", "POWER", (Part("a", "box"),), (), intent=(NearCore("a", 2.0),)),
                         {"a": footprint(100.0)}, 20.0)
    assert kit.slice_height - 2.0 - 1e-6 <= placed["a"].y + 100.0 <= kit.slice_height


@pytest.mark.parametrize("recipe", RAILS, ids=lambda recipe: recipe.name)
def test_least_pitch_is_proved(kit, recipe):
    _, footprints = assemble.draw_leaves(kit, recipe)
    proof = prove.least_pitch(kit, recipe, footprints)
    widest = max(fp.width + 2 * fp.halo for fp in footprints.values())
    assert widest <= proof.pitch <= PITCH


def test_esd_deck_takes_signal_pads_only():
    names = [name for name, routed in cli.esd_cells(None) if routed]
    assert "dr_input_3v3" in names
    assert "dr_rail_iovdd" not in names and "dr_rail_vdd" not in names
