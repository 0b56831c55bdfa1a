import re

import pytest

from deft_ring import assemble, cli, lef, prove, slices
from deft_ring.drc import esd
from deft_ring import kit as kitreader

PITCH = 80.0


@pytest.fixture(scope="module")
def kit():
    return kitreader.load()


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("slice")
    first = assemble.build(kit, slices.INPUT_3V3, PITCH)
    first.canvas.write(folder / "first.gds")
    return first, folder


def test_two_builds_write_the_same_gds(kit, built):
    first, folder = built
    second = assemble.build(kit, slices.INPUT_3V3, PITCH)
    second.canvas.write(folder / "second.gds")
    assert (folder / "first.gds").read_bytes() == (folder / "second.gds").read_bytes()


def test_shapes_keep_off_the_side_edges(kit, built):
    assert slices.edge_clearance(kit, built[0].canvas, PITCH) == []


def test_intent_holds(kit, built):
    placed = built[0].placement
    assert placed["primary"].y <= 20.0
    low, high = 140.0, 178.0
    assert low <= placed["receiver"].y and placed["receiver"].y + 9.07 <= high
    assert placed["primary"].y < placed["resistor"].y < placed["secondary"].y


def rects(text, pin):
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    return [(layer, tuple(float(v) for v in rect.split()))
            for layer, rect in re.findall(r"LAYER (\w+) ;\s+RECT ([\d. ]+) ;", block)]


def test_lef_pins_where_the_kit_has_them(kit, built):
    text = lef.pad_lef(built[0].canvas, "INPUT", PITCH, kit.slice_height)
    assert "CLASS PAD INPUT ;" in text and "SITE dr_ioSite ;" in text
    pad = rects(text, "pad")
    assert {layer for layer, _ in pad} == set(kit.pad_pin_layers)
    assert all(box == (kit.pad_pin.x0, 0.0, PITCH - kit.pad_pin.x0, kit.pad_pin.y1) for _, box in pad)
    p2c = rects(text, "p2c")
    assert {layer for layer, _ in p2c} == {kit.core_pin_layer, kit.core_pin_stub_layer}
    assert all(box[3] == kit.slice_height for _, box in p2c)
    for rail, layers in kit.bands.items():
        drawn = {(layer, (box[1], box[3])) for layer, box in rects(text, rail)}
        assert drawn == {(layer, span) for layer, spans in layers.items() for span in spans}


def test_pitch_under_the_proof_is_refused(tmp_path, capsys):
    status = cli.main(["build", "--pitch", "60", "--cell", "dr_input_3v3", "--build", str(tmp_path)])
    assert status == 2
    assert "least pitch 74 um" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_least_pitch_is_the_primary_pair_beside_a_tie_way(kit):
    # by hand: the primary pair is the widest leaf and covers the gap between the two lower iovss bands,
    # so the tie that joins them runs beside it: edge, tie, clear, halo, the pair, its edge
    _, footprints = assemble.draw_leaves(kit, slices.INPUT_3V3)
    primary = footprints["primary"]
    tie = next(way for way in slices.tie_ways(kit) if (way.net, way.low) == ("iovss", 7.0))
    need = tie.edge + tie.width + tie.clear + primary.halo + primary.width + primary.edge
    by_hand = -(-need // kit.site_width) * kit.site_width
    proof = prove.least_pitch(kit, slices.INPUT_3V3, footprints)
    assert proof.pitch == by_hand == 74.0
    assert {"edge:left:primary", "edge:right:primary", "way:tie:iovss:7-34.5",
            "apart:way:tie:iovss:7-34.5|primary"} <= set(proof.core)


def test_core_stub_is_left_out_of_the_obstruction(kit, built):
    text = lef.pad_lef(built[0].canvas, "INPUT", PITCH, kit.slice_height)
    obstruction = text.split("    OBS\n", 1)[1]
    stub = [box for layer, box in rects(text, "p2c") if layer == kit.core_pin_stub_layer]
    top = float(re.search(rf"LAYER {kit.core_pin_stub_layer} ;\s+RECT [\d.]+ [\d.]+ [\d.]+ ([\d.]+) ;",
                          obstruction).group(1))
    assert stub and all(top <= box[1] for box in stub)
    assert re.search(r"LAYER Metal2 ;\s+RECT 0.000 0.000 80.000 180.000 ;", obstruction)


def test_least_pitch_builds_and_keeps_the_esd_rules(kit, tmp_path):
    # the proof places the leaves only; wiring at the least pitch is the case it does not decide
    _, footprints = assemble.draw_leaves(kit, slices.INPUT_3V3)
    least = prove.least_pitch(kit, slices.INPUT_3V3, footprints).pitch
    narrow = assemble.build(kit, slices.INPUT_3V3, least)
    narrow.canvas.write(tmp_path / "dr_input_3v3.gds")

    result = esd.check(kit, tmp_path / "dr_input_3v3.gds", "dr_input_3v3", straps=True)
    assert result.violations == []
