import klayout.db as db
import pytest

from conftest import pdk_root_path
from deft_ring import cli, guard, kit_edge
from deft_ring import kit as kitreader
from deft_ring.kit import PITCH_MACRO, KitError, Macro, Rect
from cases import kit_edge_cells as cells
from cases.kit_edge_cells import FILLER, filler, made_kit, pad

STEP = 0.005   # um, one step of the kit's grid

BANDS = [
    ("iovdd", (6.0, 61.0), "NWell.drawing", [(5.38, 61.62)]),
    ("iovss", (65.0, 140.17), "pSD.drawing", [(64.82, 140.35)]),
    ("iovdd", (148.42, 148.58), "NWell.drawing", [(147.73, 149.27)]),
    ("vss", (156.92, 157.08), "pSD.drawing", [(156.67, 157.33)]),
    ("vdd", (166.92, 167.08), "NWell.drawing", [(166.23, 167.77)]),
]


@pytest.fixture(scope="module")
def kit():
    return kitreader.load(pdk_root=pdk_root_path())


@pytest.fixture(scope="module")
def edge(kit):
    return kit_edge.read(kit)


@pytest.fixture(scope="module")
def io(kit):
    return kitreader.read_io_lef(kit_edge.lef_path(kit))


# real kit

def test_bands(edge):
    assert len(edge.bands) == len(BANDS)
    for band, (rail, metal, layer, spans) in zip(edge.bands, BANDS):
        assert (band.rail, band.metal, band.spans.get(layer)) == (rail, metal, spans)
    assert [band.spans["Metal1.drawing"] for band in edge.bands] == [[metal] for _, metal, _, _ in BANDS]


def test_nwell_reach(edge):
    wells = [band for band in edge.bands if "NWell.drawing" in band.spans]
    assert len(wells) == 3
    assert all(band.reach["NWell.drawing"] == pytest.approx(0.62) for band in wells)


@pytest.mark.parametrize("layer, clearance, macro, side, reach, rule", [
    ("NWell.drawing", 2.42, "sg13g2_Corner", "right", 0.62, "NW_b1"),
    ("Activ.drawing", 1.24, "sg13g2_Corner", "right", 0.62, "NW_f1"),
    ("Metal1.drawing", 0.6, "sg13g2_Corner", "right", 0.0, "M1_f"),
    ("Metal2.drawing", 0.6, "sg13g2_IOPadIOVss", "left", 0.0, "Mn_f"),
    ("TopMetal2.drawing", 2.5, "sg13g2_Filler200", "left", 0.5, "TM2_b"),
])
def test_needs(edge, layer, clearance, macro, side, reach, rule):
    need = edge.needs[layer]
    assert need.clearance == pytest.approx(clearance)
    assert (need.macro, need.edge, need.rule) == (macro, side, rule)
    assert need.reach == pytest.approx(reach)


@pytest.mark.parametrize("macro, sides", [("sg13g2_Corner", ["right", "top"]),
                                          ("sg13g2_IOPadIOVss", ["left", "right"])])
def test_abutting_edges_of_the_kit(io, macro, sides):
    assert kit_edge.abutting_edges(io.macros[macro]) == sides


def test_bond_pad_is_one_rail(io):
    # the supply pad's bond pad reaches its bottom edge on its own rail alone
    pins = io.macros["sg13g2_IOPadIOVss"].pins
    assert any(rect.y0 == 0 for _, rect in pins["iovss"])
    assert not any(rect.y0 == 0 for rail in ("iovdd", "vdd", "vss") for _, rect in pins[rail])


@pytest.mark.parametrize("layer, half, need", [
    ("NWell.drawing", 0.9, 2.42),
    ("Via1.drawing", 0.145, 0.005),
    ("EXTBlock.drawing", 0.155, None),
])
def test_clearance_is_the_larger(kit, edge, layer, half, need):
    assert guard.half_spacing(kit, layer) == pytest.approx(half)
    if need is None:
        assert layer not in edge.needs
    else:
        assert edge.needs[layer].clearance == pytest.approx(need)
    assert guard.clearance(kit)[layer] == pytest.approx(max(half, need or 0.0))


# abutting edges and frames

def rails_macro(short=None):
    """A 10 by 100 um macro whose rails all run from edge to edge; short stops one rail 1 nm before the right edge."""
    pins = {rail: [("Metal3", Rect(0.0, low, 10.0 - (0.001 if rail == short else 0.0), high))]
            for rail, (low, high) in cells.RAILS.items()}
    return Macro("sg13g2_Filler", 10.0, 100.0, pins=pins)


@pytest.mark.parametrize("short, sides", [(None, ["left", "right"]), ("vss", ["left"]), ("iovdd", ["left"])])
def test_edge_reached_by_every_rail(short, sides):
    assert kit_edge.abutting_edges(rails_macro(short)) == sides


def test_no_edge_reached():
    with pytest.raises(KitError, match="sg13g2_Filler: no edge of the cell is reached by the pins of all"):
        kit_edge.abutting_edges(Macro("sg13g2_Filler", 10.0, 100.0, pins={"vdd": []}))


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_turned_puts_the_edge_at_zero(side):
    box = db.Box(2000, 3000, 12000, 23000)
    inset = {"left": db.Box(3000, 10000, 5000, 11000), "right": db.Box(9000, 10000, 11000, 11000),
             "top": db.Box(6000, 20000, 7000, 22000), "bottom": db.Box(6000, 4000, 7000, 6000)}[side]
    assert kit_edge.turned(db.Region(box), box, side).bbox().right == 0
    assert kit_edge.turned(db.Region(inset), box, side).bbox().right == -1000


# made-up kits: needs

@pytest.mark.parametrize("first, second", [(0.62, 0.3), (0.3, 0.62)])
def test_larger_reach_sets_the_need(kit, tmp_path, first, second):
    names = ["sg13g2_Filler200", "sg13g2_Filler400"]
    made = made_kit(kit, tmp_path, [pad()] + [
        filler(name, [("NWell", 15.0, 30.0, FILLER + reach, 40.0)]) for name, reach in zip(names, (first, second))])
    need = kit_edge.read(made).needs["NWell.drawing"]
    assert need.clearance == pytest.approx(max(first, second) + 1.8)
    assert need.macro == names[0 if first > second else 1]
    assert need.reach == pytest.approx(max(first, second))


@pytest.mark.parametrize("width, rule, clearance", [(10.0 + STEP, "Mn_f", 0.6), (10.0, "Mn_b", 0.21)])
def test_wide_metal2_at_the_edge(kit, tmp_path, width, rule, clearance):
    # Mn.f applies to a line wider than 10 um, so a line of exactly 10 um keeps Mn.b
    shape = ("Metal2", FILLER - width, 40.0, FILLER, 52.0)
    made = made_kit(kit, tmp_path, [pad(), filler("sg13g2_Filler200", [shape])])
    need = kit_edge.read(made).needs["Metal2.drawing"]
    assert (need.macro, need.edge, need.rule) == ("sg13g2_Filler200", "right", rule)
    assert need.clearance == pytest.approx(clearance)


@pytest.mark.parametrize("inset, counts", [(kit_edge.WINDOW - STEP, True), (kit_edge.WINDOW + STEP, False)])
def test_window(kit, tmp_path, inset, counts):
    shape = ("TopMetal2", 10.0, 30.0, FILLER - inset, 40.0)
    made = made_kit(kit, tmp_path, [pad(), filler("sg13g2_Filler200", [shape])])
    needs = kit_edge.read(made).needs
    assert ("TopMetal2.drawing" in needs) == counts
    if counts:
        assert needs["TopMetal2.drawing"].clearance == pytest.approx(kit.rule("TM2_b") - inset)


# made-up kits: bands

def test_band_tied_in_another_pad(kit, tmp_path):
    well = [("NWell", -0.62, 11.0, cells.PITCH + 0.62, 19.0)]
    made = made_kit(kit, tmp_path, [pad(rail=None, shapes=well), pad("sg13g2_IOPadIOVdd", "iovdd", well)])
    (band,) = kit_edge.read(made).bands
    assert (band.rail, band.metal) == ("iovdd", cells.BAND)
    assert band.spans["NWell.drawing"] == [(11.0, 19.0)]
    assert band.reach["NWell.drawing"] == pytest.approx(0.62)


@pytest.mark.parametrize("pitch_rail, other_rail", [("iovdd", "iovss"), ("iovss", "iovdd")])
def test_band_tied_to_two_rails(kit, tmp_path, pitch_rail, other_rail):
    made = made_kit(kit, tmp_path, [pad(rail=pitch_rail), pad("sg13g2_IOPadIOVdd", other_rail)])
    with pytest.raises(KitError, match=r"band at 12 to 18 um is tied to more than one rail \(iovdd, iovss\)"):
        kit_edge.read(made)


def test_band_tied_to_no_rail(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad(rail=None), pad("sg13g2_IOPadIOVdd", None)])
    with pytest.raises(KitError, match="band at 12 to 18 um is tied to no rail in any pad"):
        kit_edge.read(made)


def test_edges_differ(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad(shapes=[("NWell", -0.62, 11.0, 1.0, 19.0)])])
    with pytest.raises(KitError, match="NWell.drawing at its left edge .* so its bands are not one profile"):
        kit_edge.read(made)


def test_reach_differs(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad(shapes=[("Activ", -0.1, 12.0, 1.0, 18.0)])])
    with pytest.raises(KitError, match="Activ.drawing .*left edge"):
        kit_edge.read(made)


def test_shape_under_no_band(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad(shapes=[("pSD", 0.0, 45.0, cells.PITCH, 47.0)])])
    with pytest.raises(KitError, match="under no Metal1 band: pSD.drawing 45 to 47"):
        kit_edge.read(made)


# made-up kits: missing or garbled

def test_missing_gds(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad()], gds=False)
    with pytest.raises(KitError, match="the kit's IO GDS is missing"):
        kit_edge.read(made)


@pytest.mark.parametrize("damage", ["text", "cut"])
def test_garbled_gds(kit, tmp_path, damage):
    made = made_kit(kit, tmp_path, [pad(), filler("sg13g2_Filler200")])
    path = kit_edge.gds_path(made)
    if damage == "text":
        path.write_text("not a layout\n")
    else:
        path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(KitError, match="the kit's IO GDS cannot be read"):
        kit_edge.read(made)


def test_macro_without_a_cell(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad()], lef_only=["sg13g2_Filler400"])
    with pytest.raises(KitError, match="no cell for the LEF macros sg13g2_Filler400"):
        kit_edge.read(made)


def test_pitch_macro_missing(kit, tmp_path):
    made = made_kit(kit, tmp_path, [filler("sg13g2_Filler200")])
    with pytest.raises(KitError, match=f"MACRO {PITCH_MACRO} is missing"):
        kit_edge.read(made)


def test_pitch_macro_without_boundary(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad()])
    cells.write_gds(kit, kit_edge.gds_path(made), [cells.Cell(PITCH_MACRO, cells.PITCH, pad().shapes, False)])
    with pytest.raises(KitError, match=f"{PITCH_MACRO} has no prBoundary.boundary"):
        kit_edge.read(made)


def test_filler_without_boundary(kit, tmp_path):
    made = made_kit(kit, tmp_path, [pad(), filler("sg13g2_Filler200", [("NWell", 15.0, 30.0, 20.62, 40.0)],
                                                  boundary=False)])
    with pytest.raises(KitError, match="sg13g2_Filler200 has no prBoundary.boundary"):
        kit_edge.read(made)


# command line

def test_command_line_prints_bands_and_clearances(capsys):
    assert cli.main(["kit-edge"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("NWell") >= 4 and "NWell 5.38 to 61.62 (reach 0.62)" in printed
    lines = [line.split() for line in printed.splitlines()]
    assert ["NWell", "2.420", "sg13g2_Corner", "right", "edge,", "NWell", "at", "0.62,", "NW_b1"] in lines
    assert ["Metal2", "0.600", "sg13g2_IOPadIOVss", "left", "edge,", "Metal2", "at", "0,", "Mn_f"] in lines


def test_command_line_wrong_kit(capsys):
    assert cli.main(["--kit", "nokit", "kit-edge"]) == 2
    assert "kit nokit is not supported" in capsys.readouterr().err
