import re

import klayout.db as db
import pytest

from cases import rows_cells
from drawn import labels
from deft_ring import kit
from deft_ring.kit import KitError
from deft_ring.leaf import rows
from deft_ring.leaf.rows import Mos, Resistor, Rows, Slot


@pytest.fixture(scope="module")
def loaded():
    return kit.load()


@pytest.fixture(scope="module")
def canvas(loaded):
    return rows.draw(loaded, rows_cells.TEST)


def test_labels_are_the_ports_and_rails(canvas):
    metal1, metal2 = canvas.kit.layer("Metal1.text"), canvas.kit.layer("Metal2.text")
    assert labels(canvas) == sorted([("a", metal2), ("b", metal2), ("c", metal2), ("out", metal2),
                                     ("vdd", metal1), ("vss", metal1)])


def test_pins_stand_at_their_sides(canvas):
    box = canvas.bbox()
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    for net, side in rows_cells.TEST.ports.items():
        (metal, pin), = canvas.ports[net]
        assert metal == "Metal2"
        assert (pin.left if side == "left" else pin.right) == pytest.approx(box.left if side == "left" else box.right)


def test_every_finger_is_a_gate(canvas):
    poly = db.Region(canvas.top.begin_shapes_rec(canvas.layer("GatPoly")))
    activ = db.Region(canvas.top.begin_shapes_rec(canvas.layer("Activ")))
    fingers = sum(device.fingers for slot in rows_cells.TEST.slots for device in (slot.p, slot.n)
                  if isinstance(device, Mos))
    assert (poly & activ).merged().count() == fingers


def test_spice_lists_every_device():
    text = rows.spice(rows_cells.TEST)
    assert re.search(r"^\.subckt rows_test a b c out vdd vss$", text, re.M)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    devices = [device for slot in rows_cells.TEST.slots for device in (slot.p, slot.n) if device is not None]
    mos_lines = {words[0]: words for words in lines if words[5].startswith("sg13_lv_")}
    for device in devices:
        if isinstance(device, Mos):
            words = mos_lines[f"X{device.name}"]
            assert words[2] == device.gate
            assert f"w={device.width * device.fingers:g}u" in words
            assert not any(word.startswith("ng=") for word in words)
    segments = [words for words in lines if words[4] == "rppd"]
    assert [words[1:4] for words in segments] == [["z", "r1_1", "vss"], ["r1_1", "r1_2", "vss"],
                                                  ["r1_2", "r1_3", "vss"], ["r1_3", "out", "vss"]]
    assert len(lines) == len(mos_lines) + len(segments) == len(devices) - 1 + 4


def test_tracks_keep_p_nets_over_n_nets():
    spans = {"nd": (0, 2), "x": (1, 3), "y": (4, 5)}
    tracks = rows.assign("case", spans, {("nd", "x"): {1}})
    level = {net: k for k, names in enumerate(tracks) for net in names}
    assert level["nd"] > level["x"]
    assert len(tracks) == 2


def test_track_pitch_holds_metal2_and_poly(loaded):
    size = rows.Geometry(loaded)
    assert size.track_pitch >= 2 * size.landing + loaded.rule("Mn_b") - 1e-9
    assert size.track_pitch >= size.pad + loaded.rule("Gat_b") - 1e-9


def inverter_rows(p_gate="a", n_gate="a", **changes):
    slots = (Slot(Mos("p", "pmos", 1.0, 1, p_gate, ("vdd", "y")), Mos("n", "nmos", 0.5, 1, n_gate, ("vss", "y"))),)
    fields = {"cell": "refused", "slots": slots, "ports": {"a": "left", "y": "right"}} | changes
    return Rows(**fields)


@pytest.mark.parametrize("cell, message", [
    (inverter_rows(slots=(Slot(n=Resistor("r", 3, 2.0, 0.5, ("a", "y"))),)), "3 segments"),
    (inverter_rows(n_gate="a", slots=(Slot(Mos("p", "pmos", 1.0, 1, "a", ("vdd", "y")),
                                           Mos("n", "nmosHV", 1.0, 1, "a", ("vss", "y"), 0.45)),)),
     "lv and hv devices in one leaf"),
    (inverter_rows(slots=(Slot(Mos("p", "pmos", 1.0, 1, "a", ("vdd", "y")), Mos("n", "npn", 1.0, 1, "a", ("vss", "y"))),)),
     "the rows take pmos, nmos, pmosHV, nmosHV"),
    (inverter_rows(slots=(rows.inverter("i", "a", "y", 1.0, 0.5, thick=True), Slot(n=Resistor("r", 2, 2.0, 0.5, ("y", "z")))),
                   ports={"a": "left", "z": "right"}), "resistor r in an hv leaf"),
    (inverter_rows(n_gate="q"), "net q has a single terminal"),
    (Rows("refused", (
        Slot(Mos("p1", "pmos", 1.0, 1, "g1", ("vdd", "u")), Mos("n1", "nmos", 1.0, 1, "g1", ("vss", "v"))),
        Slot(Mos("p2", "pmos", 1.0, 1, "g2", ("v", "vdd")), Mos("n2", "nmos", 1.0, 1, "g2", ("u", "vss")))),
        {"g1": "left", "g2": "right"}), r"cycle: (u over v \(slots 0\); v over u \(slots 1\)|"
                                         r"v over u \(slots 1\); u over v \(slots 0\))"),
])
def test_refused_cells(loaded, cell, message):
    with pytest.raises(KitError, match=message):
        rows.draw(loaded, cell)


# an hv inverter whose PMOS gate is 1 um long, beside a second inverter: the long gate's column must keep
# the poly space from the next column of another net, and every device lies in one thick-oxide region
HV = Rows("rows_hv", (
    Slot(Mos("p1", "pmosHV", 1.0, 1, "a", ("iovdd", "m"), 1.0), Mos("n1", "nmosHV", 1.0, 1, "b", ("iovss", "m"), 0.45)),
    rows.inverter("2", "m", "y", 2.0, 1.0, supply="iovdd", ground="iovss", thick=True),
), {"a": "left", "b": "left", "y": "right"}, supply="iovdd", ground="iovss")


@pytest.fixture(scope="module")
def hv_canvas(loaded):
    return rows.draw(loaded, HV)


def test_hv_leaf_lies_in_one_thick_oxide_region(loaded, hv_canvas):
    oxide = db.Region(hv_canvas.top.begin_shapes_rec(hv_canvas.layer("ThickGateOx"))).merged()
    activ = db.Region(hv_canvas.top.begin_shapes_rec(hv_canvas.layer("Activ")))
    assert oxide.count() == 1
    grow = round(loaded.rule("TGO_a") / hv_canvas.layout.dbu)
    assert (activ.sized(grow) - oxide).is_empty()


def test_hv_wells_keep_the_thick_oxide_enclosure(loaded, hv_canvas):
    well = db.Region(hv_canvas.top.begin_shapes_rec(hv_canvas.layer("NWell"))).merged()
    activ = db.Region(hv_canvas.top.begin_shapes_rec(hv_canvas.layer("Activ")))
    p_activ = (activ & db.Region(hv_canvas.top.begin_shapes_rec(hv_canvas.layer("pSD")))).interacting(well)
    enclosure = round(loaded.rule("NW_c1") / hv_canvas.layout.dbu)
    assert p_activ.count() == 2
    assert (p_activ.sized(enclosure) - well).is_empty()


def test_hv_spice_names_the_thick_devices():
    text = rows.spice(HV)
    assert "Xp1 m a iovdd iovdd sg13_hv_pmos w=1u l=1u" in text
    assert "Xn1 m b iovss iovss sg13_hv_nmos w=1u l=0.45u" in text


def test_columns_of_long_gates_keep_their_space(loaded):
    size = rows.Geometry(loaded, hv=True)
    wide = rows.Column("a", "p", "GatPoly", 0.0, 1.0, 0)
    narrow = rows.Column("b", "n", "GatPoly", 0.0, 0.45, 0)
    assert size.apart(wide, narrow) == pytest.approx(0.5 + 0.225 + loaded.rule("Gat_b"))
    thin = rows.Column("c", "n", "GatPoly", 0.0, 0.13, 0)
    assert size.apart(thin, thin) == pytest.approx(size.pitch["GatPoly"])


def test_hv_poly_of_different_nets_never_touches(hv_canvas):
    poly = db.Region(hv_canvas.top.begin_shapes_rec(hv_canvas.layer("GatPoly"))).merged()
    gates = {"a": 1, "b": 1, "m": 2}
    assert poly.count() == len(gates)
