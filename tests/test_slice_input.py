from pathlib import Path

import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import slice_input
from deft_ring.bench.spice import BenchError, run

ROOT = Path(__file__).parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "dr_input_3v3.extracted.spice"


def test_every_antenna_diode_is_mapped():
    text, mapped = slice_input.netlist(FIXTURE)
    assert mapped == 12 + 2
    assert "dantenna" not in text and "dpantenna" not in text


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


def test_levels_against_an_operating_point_on_the_antenna_cards(tmp_path):
    # the transient on the ESD cards and a DC run on the extracted antenna cards agree on p2c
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
