import pytest

from conftest import pdk_root_path
from deft_ring import assemble, cli, guard, slices
from deft_ring import kit as kitreader
from deft_ring.drc import edge
from cases import edge_layouts
from cases.edge_layouts import CELL, PITCH, near_edge

STEP = 0.005   # um, one step of the kit's grid

# the edge rule of two layers on which the kit's cells need more than half the layer's largest spacing:
# the kit's wide Metal1 at its edge plus M1.f, and its NWell 0.62 um across its edge plus NW.b1
LIMITS = {"Metal1": 0.6, "NWell": 2.42}
HALF = {"Metal1": 0.3, "NWell": 0.9}


@pytest.fixture(scope="module")
def kit():
    return kitreader.load(pdk_root=pdk_root_path())


def measure(kit, path, pitch=None):
    return edge.measure(kit, path, CELL, pitch)


def sides(result):
    return [(offence.layer, offence.side) for offence in result.offences]


def edge_check(folder, out, *options):
    return cli.main(["edge-check", "--gds", str(folder), "--out", str(out), *options])


# the limit

@pytest.mark.parametrize("layer, half", HALF.items())
def test_half_spacing_from_the_rule_table(kit, layer, half):
    assert slices.layer_spacing(kit, f"{layer}.drawing") / 2 == pytest.approx(half)


@pytest.mark.parametrize("layer", LIMITS)
def test_limits_are_the_kit_cells_need(kit, layer):
    assert guard.clearance(kit)[f"{layer}.drawing"] == pytest.approx(LIMITS[layer])
    assert LIMITS[layer] > HALF[layer]


@pytest.mark.parametrize("layer", LIMITS)
def test_half_spacing_is_not_enough_beside_the_kit(kit, tmp_path, layer):
    shape = near_edge(layer, "left", HALF[layer])
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [shape]))
    assert sides(result) == [(f"{layer}.drawing", "left")]


@pytest.mark.parametrize("layer", LIMITS)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("nearer, fails", [(STEP, True), (0.0, False)])
def test_shape_near_a_side_edge(kit, tmp_path, layer, side, nearer, fails):
    shape = near_edge(layer, side, LIMITS[layer] - nearer)
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [shape]))
    assert sides(result) == ([(f"{layer}.drawing", side)] if fails else [])
    if fails:
        offence = result.offences[0]
        assert offence.needed == pytest.approx(LIMITS[layer])
        assert offence.box.width() == pytest.approx(STEP)


def test_shape_past_the_edge(kit, tmp_path):
    shape = ("Metal1", -3.0, 61.0, -1.0, 65.0)
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [shape]))
    assert sides(result) == [("Metal1.drawing", "outside")]


def test_pitch_is_the_boundary_width(kit, tmp_path):
    shape = near_edge("Metal1", "right", LIMITS["Metal1"] - STEP, pitch=60.0)
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [shape], pitch=60.0)
    result = measure(kit, path)
    assert result.pitch == 60.0
    assert sides(result) == [("Metal1.drawing", "right")]
    # at a pitch of 80 um the same box lies 20 um inside the right edge
    assert sides(measure(kit, path, 80.0)) == []


# rails

@pytest.mark.parametrize("layer, y, fails", [
    ("Metal3", (10.0, 20.0), False),        # on an iovss band, on the band's metal
    ("Metal3", edge_layouts.OFF_BANDS, True),
    ("Metal2", (10.0, 20.0), True),         # the band's span, but a metal that has no band
])
def test_rail_band_is_exempt_on_its_own_metal(kit, tmp_path, layer, y, fails):
    shape = (layer, 0.0, y[0], 5.0, y[1])
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [shape]))
    assert sides(result) == ([(f"{layer}.drawing", "left")] if fails else [])


# guard bands

def guard_boxes(kit, pitch=PITCH):
    return [(shape.layer.split(".")[0], shape.x0, shape.y0, shape.x1, shape.y1) for shape in guard.shapes(kit, pitch)]


def test_guard_bands_are_exempt(kit, tmp_path):
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", guard_boxes(kit)))
    assert result.offences == []


def test_a_guard_contact_keeps_the_rule(kit, tmp_path):
    # a contact moved to the edge is no band shape, so it must keep the contact's clearance
    clear = guard.clearance(kit)["Cont.drawing"]
    shapes = guard_boxes(kit) + [("Cont", clear - STEP, 30.0, clear - STEP + 0.16, 30.16)]
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", shapes))
    assert sides(result) == [("Cont.drawing", "left")]


def test_well_beyond_its_band_is_not_exempt(kit, tmp_path):
    # an NWell taller than the kit's band sticks out of the exempt band above and below it
    band = next(shape for shape in guard.left_edge(kit) if shape.layer == "NWell.drawing")
    shapes = [("NWell", 0.0, band.y0 - 0.5, band.x1, band.y1 + 0.5)]
    result = measure(kit, edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", shapes))
    assert sides(result) == [("NWell.drawing", "left"), ("NWell.drawing", "left")]


# when the check cannot run

def test_layer_without_a_spacing_rule(kit, tmp_path):
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [near_edge("MIM", "left", 5.0)])
    with pytest.raises(edge.EdgeError, match="MIM.drawing has no spacing rule"):
        measure(kit, path)
    assert edge_check(tmp_path, tmp_path / "out", "--cell", CELL) == 2


def test_layer_outside_the_kit_table(kit, tmp_path):
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", foreign=[((999, 0), 5.0, 61.0, 7.0, 65.0)])
    with pytest.raises(edge.EdgeError, match="999/0 is not in the kit's layer table"):
        measure(kit, path)


def test_missing_gds(kit, tmp_path, capsys):
    with pytest.raises(edge.EdgeError, match="no layout at"):
        measure(kit, tmp_path / f"{CELL}.gds")
    assert edge_check(tmp_path, tmp_path / "out", "--cell", CELL) == 2
    assert "no layout at" in capsys.readouterr().err


def test_unreadable_gds(kit, tmp_path):
    path = tmp_path / f"{CELL}.gds"
    path.write_text("not a layout\n")
    with pytest.raises(edge.EdgeError, match="cannot be read"):
        measure(kit, path)


def test_wrong_cell_name(kit, tmp_path):
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [near_edge("Metal1", "left", 1.0)])
    with pytest.raises(edge.EdgeError, match="no cell of that name"):
        edge.measure(kit, path, "dr_input_3v3")


@pytest.mark.parametrize("boundary, message", [(None, "0 prBoundary.boundary boxes"),
                                               ((1.0, 0.0), "not 0 to the pitch")])
def test_boundary_missing_or_moved(kit, tmp_path, boundary, message):
    shape = near_edge("Metal1", "left", 1.0)
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [shape], boundary=boundary)
    with pytest.raises(edge.EdgeError, match=message):
        measure(kit, path)
    # a pitch given by hand measures the slice without its boundary
    assert sides(measure(kit, path, PITCH)) == []


def test_pitch_off_the_site_grid(kit, tmp_path):
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [near_edge("Metal1", "left", 1.0)])
    with pytest.raises(edge.EdgeError, match="not a whole number"):
        measure(kit, path, 80.5)


def test_nothing_to_measure(kit, tmp_path):
    path = edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds")
    with pytest.raises(edge.EdgeError, match="nothing to measure"):
        measure(kit, path)


# command line

def test_command_line_clean_and_inside(kit, tmp_path, capsys):
    clean, inside = tmp_path / "clean", tmp_path / "inside"
    edge_layouts.slice_cell(kit, clean / f"{CELL}.gds", [near_edge("Metal1", "left", 0.6)])
    edge_layouts.slice_cell(kit, inside / f"{CELL}.gds", [near_edge("Metal1", "left", 0.595)])
    assert edge_check(clean, tmp_path / "clean_out", "--cell", CELL) == 0
    assert edge_check(inside, tmp_path / "inside_out", "--cell", CELL) == 1
    printed = capsys.readouterr().out
    assert f"{CELL}: pitch 80 um, 1 layer measured, clean" in printed
    assert f"{CELL}: pitch 80 um, 1 layer measured, 1 shape inside the edge limit" in printed
    report = (tmp_path / "inside_out" / f"{CELL}.txt").read_text().splitlines()
    assert report[-1].split()[0] == "Metal1.drawing" and report[-1].endswith("0.600 um, left edge")
    assert (tmp_path / "clean_out" / f"{CELL}.txt").read_text().startswith(f"{CELL}: pitch 80 um")


def test_command_line_one_cell_cannot_run(kit, tmp_path):
    edge_layouts.slice_cell(kit, tmp_path / f"{CELL}.gds", [near_edge("Metal1", "left", 0.595)])
    assert edge_check(tmp_path, tmp_path / "out", "--cell", CELL, "--cell", "dr_missing") == 2


def test_command_line_default_is_every_slice(kit, tmp_path, capsys):
    assert edge_check(tmp_path, tmp_path / "out") == 2
    errors = capsys.readouterr().err
    assert all(f"{name}: no layout at" in errors for name in slices.RECIPES)


def test_command_line_wrong_kit(tmp_path, capsys):
    assert cli.main(["--kit", "nokit", "edge-check", "--gds", str(tmp_path)]) == 2
    assert "kit nokit is not supported" in capsys.readouterr().err


def test_built_slice_is_clean(kit, tmp_path):
    built = assemble.build(kit, slices.INPUT_3V3, kit.default_pitch)
    built.canvas.write(tmp_path / "dr_input_3v3.gds")
    assert edge_check(tmp_path, tmp_path / "out", "--cell", "dr_input_3v3") == 0
