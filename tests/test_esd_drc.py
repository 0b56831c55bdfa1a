import re

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import pdk_root_path
from deft_ring import cli
from deft_ring import kit as kitreader
from deft_ring.drc import esd
from deft_ring.leaf import driver_hv, esd_pair
from cases import esd_layouts

SPACES = (0.18,) * 4


@pytest.fixture(scope="module")
def kit():
    return kitreader.load(pdk_root=pdk_root_path())


def check(kit, path, straps=False):
    return esd.check(kit, path, path.stem, straps)


def rules(result):
    return [violation.rule for violation in result.violations]


def flat_unit(kit, model):
    """The primary pair with its first unit of one model drawn flat; returns the canvas, that unit's stripe and
    the outer edge and window of its outer ring."""
    canvas = esd_pair.draw(kit, esd_pair.PRIMARY)
    instance = next(i for i in canvas.top.each_inst()
                    if i.cell.basic_name() == "esd" and i.cell.pcell_parameters_by_name()["model"] == model)
    unit = instance.dbbox()
    instance.flatten()
    dbu = canvas.layout.dbu
    diffusion = list(db.Region(canvas.top.shapes(canvas.layer("Activ"))).merged().each())
    stripe = next(p.bbox() for p in diffusion if p.holes() == 0).to_dtype(dbu)
    outer = max((p for p in diffusion if p.holes() == 1), key=lambda p: p.bbox().area())
    window = db.Polygon(list(outer.each_point_hole(0))).bbox().to_dtype(dbu)
    assert unit.contains(stripe.center()) and unit.contains(outer.bbox().to_dtype(dbu).center())
    return canvas, stripe, (outer.bbox().to_dtype(dbu), window)


def nearest_contact(canvas, box, point):
    shapes = canvas.top.shapes(canvas.layer("Cont"))
    inside = [shape for shape in shapes.each() if box.contains(shape.dbbox().center())]
    return shapes, min(inside, key=lambda shape: shape.dbbox().center().distance(point))


def without_one_contact(kit):
    """The primary pair with the contact nearest the centre of one diodevss_2kv stripe taken out; returns it
    and the cut."""
    canvas, stripe, _ = flat_unit(kit, "diodevss_2kv")
    shapes, cut = nearest_contact(canvas, stripe, stripe.center())
    removed = cut.dbbox()
    shapes.erase(cut)
    return canvas, removed


@pytest.fixture(scope="module")
def leaves(kit, tmp_path_factory):
    clean = tmp_path_factory.mktemp("clean")
    faulted = tmp_path_factory.mktemp("faulted")
    esd_pair.draw(kit, esd_pair.PRIMARY).write(clean / "dr_diode_pn.gds")
    driver_hv.draw(kit).write(clean / "dr_driver_hv.gds")
    canvas, removed = without_one_contact(kit)
    canvas.write(faulted / "dr_diode_pn.gds")
    return clean, faulted, removed


# rows

@pytest.mark.parametrize("gap, violations", [(0.345, ["rows"]), (0.34, [])])
def test_contact_gap_in_a_row(kit, tmp_path, gap, violations):
    column = (0.08, 0.18, 0.18, gap) + SPACES
    result = check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", columns={1: column}))
    assert rules(result) == violations


@pytest.mark.parametrize("gap, violations", [(0.345, ["rows"]), (0.34, [])])
def test_gap_from_the_activ_end(kit, tmp_path, gap, violations):
    column = (gap,) + SPACES + (0.18,) * 3
    result = check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", columns={1: column}))
    assert rules(result) == violations


def test_missing_column_across_the_stripe(kit, tmp_path):
    result = check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", columns={1: None}))
    assert rules(result) == ["rows"]
    assert "across" in result.violations[0].text


@pytest.mark.parametrize("gaps", [(0.345, 0.33), (0.33, 0.345)])
def test_one_of_two_gaps_over_the_pitch(kit, tmp_path, gaps):
    column = (0.08, 0.18, gaps[0], 0.18, gaps[1]) + (0.18,) * 3
    result = check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", columns={1: column}))
    assert rules(result) == ["rows"]

    # the gap of 0.345 um lies between the second and third contact, or the fourth and fifth
    bottoms = esd_layouts.bottoms(column)
    after = 2 if gaps[0] == 0.345 else 4
    left = esd_layouts.COLUMNS[1]
    where = result.violations[0].where
    assert (where.left, where.right) == pytest.approx((left, left + esd_layouts.CUT))
    assert (where.bottom, where.top) == pytest.approx((bottoms[after - 1] + esd_layouts.CUT, bottoms[after]))


@pytest.mark.parametrize("missing, violations", [(None, []), ((2, 3), ["rows"]), ((0, 0), ["rows"])])
def test_driver_source_rows(kit, tmp_path, missing, violations):
    result = check(kit, esd_layouts.driver(kit, tmp_path / "driver_case.gds", missing=missing))
    assert result.checked["rows"] == 3
    assert rules(result) == violations
    if violations:
        assert "driver finger" in result.violations[0].text


# straps

@pytest.mark.parametrize("options, violations", [
    ({"strap": 9.995}, ["straps"]),
    ({"strap": 10.0}, []),
    ({"wire": 18}, []),
    ({"wire": 24}, ["straps"]),
    ({"reach": 3}, []),
    ({"rail": 9.995}, ["straps"]),
    ({"rail": 10.0}, []),
])
def test_strap_width(kit, tmp_path, options, violations):
    result = check(kit, esd_layouts.slice_cell(kit, tmp_path / "slice_case.gds", **options), straps=True)
    assert rules(result) == violations


def test_wire_that_leaves_its_band_is_measured_outside_it(kit, tmp_path):
    result = check(kit, esd_layouts.slice_cell(kit, tmp_path / "slice_case.gds", wire=24), straps=True)
    where = result.violations[0].where
    band_end = esd_layouts.BAR[1] + 20
    assert where.distance() == pytest.approx(1.0)
    assert where.bbox().left >= band_end - 1e-6


def test_pad_net_without_a_routed_strap(kit, tmp_path):
    result = check(kit, esd_layouts.slice_cell(kit, tmp_path / "slice_case.gds", strap=None), straps=True)
    assert rules(result) == ["straps"]
    assert "no routed strap" in result.violations[0].text


def test_ring_without_contacts_leaves_the_pad_strap_checked(kit, tmp_path):
    path = esd_layouts.slice_cell(kit, tmp_path / "slice_case.gds", strap=9.995, tap_contacts=False)
    result = check(kit, path, straps=True)
    assert any("pad strap 9.995 um across" in violation.text for violation in result.violations)


def test_report_holds_every_violation(kit, tmp_path):
    result = check(kit, esd_layouts.slice_cell(kit, tmp_path / "slice_case.gds", strap=9.995, wire=24),
                   straps=True)
    report = rdb.ReportDatabase("")
    report.load(str(esd.write_report(kit, [result], tmp_path / "esd.lyrdb")))
    assert report.num_items() == len(result.violations) == 2


# rings

@pytest.mark.parametrize("options, violations, kind", [
    ({"p_ring": "open"}, ["rings"], "p+"),
    ({"well": True}, [], None),
    ({"well": True, "n_ring": None}, ["rings"], "n+"),
    ({"well": True, "n_ring": "open"}, ["rings"], "n+"),
])
def test_guard_rings(kit, tmp_path, options, violations, kind):
    result = check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", **options))
    assert rules(result) == violations
    if kind:
        assert f"closed {kind} guard ring" in result.violations[0].text


# when the deck cannot run

@pytest.mark.parametrize("layer, rule, straps", [("Cont", "rows", False), ("pSD", "rings", False),
                                                 ("Metal3", "straps", True)])
def test_missing_layer_is_named(kit, tmp_path, layer, rule, straps):
    path = esd_layouts.diode(kit, tmp_path / "diode_case.gds", leave_out=(layer,))
    number, datatype = kit.layer(layer)
    message = f"no {layer}.drawing ({number}/{datatype}) shapes, which the {rule} rule reads"
    with pytest.raises(esd.DeckError, match=re.escape(message)):
        check(kit, path, straps)


def test_missing_gds(kit, tmp_path):
    with pytest.raises(esd.DeckError, match="no layout at"):
        check(kit, tmp_path / "diode_case.gds")


def test_unreadable_gds(kit, tmp_path):
    path = tmp_path / "diode_case.gds"
    path.write_text("not a layout\n")
    with pytest.raises(esd.DeckError, match="cannot be read"):
        check(kit, path)


def test_wrong_cell_name(kit, tmp_path):
    path = esd_layouts.diode(kit, tmp_path / "diode_case.gds")
    with pytest.raises(esd.DeckError, match="no cell of that name"):
        esd.check(kit, path, "dr_diode_pn", False)


def test_missing_pad_label(kit, tmp_path):
    with pytest.raises(esd.DeckError, match="no pad label"):
        check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", label=False))


def test_nothing_on_the_pad_net(kit, tmp_path):
    with pytest.raises(esd.DeckError, match="nothing to check"):
        check(kit, esd_layouts.diode(kit, tmp_path / "diode_case.gds", vias=False))


# the leaves

@pytest.mark.parametrize("cell", ["dr_diode_pn", "dr_driver_hv"])
def test_leaf_is_clean(kit, leaves, cell):
    clean, _, _ = leaves
    result = check(kit, clean / f"{cell}.gds")
    assert result.violations == []
    assert result.checked["rows"] > 0 and result.checked["rings"] > 0


def test_every_unit_and_its_rings_are_read(kit, leaves):
    clean, _, _ = leaves
    result = check(kit, clean / "dr_diode_pn.gds")
    units = 2 * esd_pair.PRIMARY.units
    assert result.checked == {"rows": 3 * units, "rings": units, "straps": None}


def test_leaf_without_one_contact(kit, leaves):
    _, faulted, removed = leaves
    result = check(kit, faulted / "dr_diode_pn.gds")
    assert rules(result) == ["rows"]
    assert result.violations[0].where.contains(removed.center())
    assert "contact gap of 0.560 um along the primary-diode stripe" in result.violations[0].text


def moved_contact(kit, path, model, where, shift):
    """One contact of a unit moved up by shift um, so that the gap below it grows from 0.2 um by as much."""
    canvas, stripe, (outer, window) = flat_unit(kit, model)
    if where == "stripe":
        box = stripe
    else:
        # the left side of the unit's outer ring, one column of contacts
        box = db.DBox(outer.left, window.bottom, window.left, window.top)
    shapes, cut = nearest_contact(canvas, box, box.center())
    moved = cut.dbbox().moved(db.DVector(0, shift))
    shapes.erase(cut)
    canvas.box("Cont", moved.left, moved.bottom, moved.right, moved.top)
    canvas.write(path)
    return path, moved


@pytest.mark.parametrize("model", ["diodevss_2kv", "diodevdd_2kv"])
@pytest.mark.parametrize("where", ["stripe", "ring"])
@pytest.mark.parametrize("shift, violations", [(0.145, ["rows"]), (0.14, [])])
def test_unit_contact_gap_at_the_limit(kit, tmp_path, model, where, shift, violations):
    path, moved = moved_contact(kit, tmp_path / "dr_diode_pn.gds", model, where, shift)
    result = check(kit, path)
    assert rules(result) == violations
    if violations:
        kind = "primary-diode stripe" if where == "stripe" else "ESD unit ring"
        assert f"contact gap of 0.345 um along the {kind}" in result.violations[0].text
        assert result.violations[0].where.bottom == pytest.approx(moved.bottom - 0.345)


def test_unit_ring_that_is_not_a_rectangle(kit, tmp_path):
    canvas, stripe, (outer, _) = flat_unit(kit, "diodevss_2kv")
    middle = stripe.center().y
    canvas.box("Activ", outer.left - 0.5, middle - 0.3, outer.left, middle + 0.3)
    path = tmp_path / "dr_diode_pn.gds"
    canvas.write(path)
    result = check(kit, path)
    assert rules(result) == ["rows"]
    assert "is not a rectangular ring" in result.violations[0].text


@pytest.mark.parametrize("model, kind", [("diodevss_2kv", "n+"), ("diodevdd_2kv", "p+")])
def test_unit_with_its_outer_ring_open(kit, tmp_path, model, kind):
    canvas, stripe, (outer, window) = flat_unit(kit, model)
    middle = stripe.center().y
    gap = db.DBox(outer.left - 0.1, middle - 0.3, window.left + 0.1, middle + 0.3)
    esd_layouts.clear(canvas, "Activ", gap)
    esd_layouts.clear(canvas, "Cont", gap, whole=True)
    path = tmp_path / "dr_diode_pn.gds"
    canvas.write(path)
    result = check(kit, path)
    assert rules(result) == ["rings"]
    assert f"closed {kind} guard ring" in result.violations[0].text


# command line

def esd_drc(folder, out, cell):
    return cli.main(["esd-drc", "--gds", str(folder), "--out", str(out), "--cell", cell])


def test_command_line(kit, leaves, tmp_path):
    clean, faulted, _ = leaves
    assert esd_drc(clean, tmp_path / "clean", "dr_diode_pn") == 0
    assert esd_drc(faulted, tmp_path / "faulted", "dr_diode_pn") == 1
    for out in (tmp_path / "clean", tmp_path / "faulted"):
        assert (out / "esd.lyrdb").is_file() and (out / "summary.txt").is_file()
    rows = next(line.split() for line in (tmp_path / "faulted" / "summary.txt").read_text().splitlines()
                if line.startswith("rows"))
    assert rows[1] == "dr_diode_pn" and rows[-1] == "1"


def test_command_line_unknown_cell(kit, leaves, tmp_path, capsys):
    clean, _, _ = leaves
    assert esd_drc(clean, tmp_path / "out", "dr_nothing") == 2
    assert "dr_nothing" in capsys.readouterr().err
