from pathlib import Path

import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import slice_input
from deft_ring.bench.spice import BenchError, run

ROOT = Path(__file__).parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "dr_input_3v3.extracted.spice"


def test_the_netlist_passes_unchanged_and_every_esd_unit_is_counted():
    text, units = slice_input.netlist(FIXTURE)
    assert text == FIXTURE.read_text()
    assert units == 12 + 2


def test_a_hierarchical_netlist_is_counted_through_its_leaves(tmp_path):
    # the slice as instances of its leaves, each leaf's ESD units inside it
    leaves = ROOT / "cells"
    netlist = tmp_path / "hierarchy.spice"
    netlist.write_text((leaves / "dr_diode_pn.spice").read_text() + (leaves / "dr_diode_secondary.spice").read_text()
                       + ".subckt dr_input_3v3 pad p2c iovdd iovss vdd vss\n"
                       "X1 pad iovdd iovss dr_diode_pn\nR1 pad rxin 2k\nX2 rxin iovdd iovss dr_diode_secondary\n"
                       "C1 rxin p2c 1f\n.ends dr_input_3v3\n")
    assert slice_input.netlist(netlist)[1] == 6 + 6 + 1 + 1


def test_an_antenna_diode_on_the_pad_is_refused(tmp_path):
    antenna = tmp_path / "antenna.spice"
    antenna.write_text(FIXTURE.read_text().replace("X$81 iovdd pad iovss diodevss_2kv m=1",
                                                   "X$81 iovss pad dantenna l=26.5u w=1.26u"))
    with pytest.raises(BenchError, match=r"1 antenna diodes \(X\$81 dantenna on iovss pad\)"):
        slice_input.netlist(antenna)


def test_nodes_that_only_capacitors_reach_are_refused(tmp_path):
    floating = tmp_path / "floating.spice"
    floating.write_text(FIXTURE.read_text().replace(".ends dr_input_3v3", "Cext_90 \\$90 iovss 0.5f\n"
                                                    "Cext_91 \\$90 rxin_wire 0.2f\n.ends dr_input_3v3"))
    with pytest.raises(BenchError, match=r"2 nodes of dr_input_3v3 .* capacitors alone \(\\\$90, rxin_wire\)"):
        slice_input.netlist(floating)


@pytest.mark.parametrize("levels, follows", [
    ([0.0, 1.2, 0.0, 1.2], 1),
    ([0.121, 1.2, 0.0, 1.2], 0),
    ([0.119, 1.2, 0.0, 1.2], 1),
    ([0.0, 1.079, 0.0, 1.2], 0),
    ([0.0, 1.081, 0.0, 1.2], 1),
    ([0.0, 1.2, 0.0, 1.079], 0),
    ([1.2, 0.0, 1.2, 0.0], 0),
])
def test_judge_limits_and_sense(levels, follows):
    assert slice_input.judge(levels, 1.2) == follows


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        slice_input.netlist(tmp_path / "none.spice")
    cut = tmp_path / "cut.spice"
    cut.write_text(FIXTURE.read_text().replace(".ends dr_input_3v3", ""))
    with pytest.raises(BenchError, match="no complete .subckt dr_input_3v3"):
        slice_input.netlist(cut)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(FIXTURE.read_text().replace(".subckt dr_input_3v3 pad p2c", ".subckt dr_input_3v3 p2c pad"))
    with pytest.raises(BenchError, match="ports"):
        slice_input.netlist(renamed)


def test_levels_against_an_operating_point(tmp_path):
    # the bench's transient and signoff's DC deck on the same extracted slice agree on p2c
    process, _, temp, vdd, vddio = CORNERS["typ"]
    figures = slice_input.measure(FIXTURE, header(tmp_path, "typ"), tmp_path, vdd, vddio, kit.kit_root())
    deck = (ROOT / "deft_ring" / "bench" / "slice_input.sp").read_text()
    deck = deck.replace("{vddio}", str(vddio)).replace("{vdd}", str(vdd))
    deck = deck.replace("X1 ", f".include {header(tmp_path, 'typ')}\n.include {FIXTURE}\nX1 ", 1)
    dc = run(deck, tmp_path / "dc", "dc", kit.kit_root())
    assert figures["follows"] == 1
    assert figures["p2c_0_v"] == pytest.approx(dc["dc_low_v"], abs=0.01)
    assert figures["p2c_1_v"] == pytest.approx(dc["dc_high_v"], abs=0.01)
    assert figures["p2c_1_v"] - figures["p2c_0_v"] > 0.9 * vdd
