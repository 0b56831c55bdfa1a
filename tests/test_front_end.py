import re
from pathlib import Path

import numpy
import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import front_end
from deft_ring.bench.spice import BenchError, Element, run

ROOT = Path(__file__).parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "front_end.extracted.spice"
SCHEMATICS = ["dr_diode_pn", "dr_res_secondary", "dr_diode_secondary", "dr_schmitt_hv"]


def corner(name):
    process, _, temp, vdd, vddio = CORNERS[name]
    return process, vdd, vddio, temp


def test_esd_card_keeps_terminals_area_and_perimeter():
    line = front_end.esd_diode(Element("X3", ["iovss", "pad"], "dantenna", {"l": "26.5u", "w": "1.26u"}))
    assert line == "DX3 iovss pad diodevss_mod area=33.39 pj=55.52 m=1"
    line = front_end.esd_diode(Element("X4", ["pad", "iovdd"], "dpantenna", {"l": "26.5u", "w": "1.26u", "m": "6"}))
    assert line == "DX4 pad iovdd diodevdd_mod area=33.39 pj=55.52 m=6"


def test_unknown_diode_parameter_and_terminal_count_fail():
    with pytest.raises(BenchError, match="does not map"):
        front_end.esd_diode(Element("X1", ["a", "b"], "dantenna", {"l": "1u", "w": "1u", "a": "1p"}))
    with pytest.raises(BenchError, match="3 terminals"):
        front_end.esd_diode(Element("X1", ["a", "b", "c"], "dantenna", {"l": "1u", "w": "1u"}))


def test_every_antenna_diode_of_the_chain_is_mapped():
    text, mapped = front_end.netlist(front_end.read_chain(FIXTURE))
    assert mapped == 12 + 2
    assert "dantenna" not in text and "dpantenna" not in text


def test_missing_cell_and_wrong_ports_fail(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(FIXTURE.read_text().replace(".ends dr_schmitt_hv", ""))
    with pytest.raises(BenchError, match="no complete .subckt dr_schmitt_hv"):
        front_end.read_chain(cut)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(FIXTURE.read_text().replace(".subckt dr_schmitt_hv rxin p2c", ".subckt dr_schmitt_hv rxin out"))
    with pytest.raises(BenchError, match="ports"):
        front_end.read_chain(renamed)


def test_header_from_the_run_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n.temp 25\n.include cells.spice\nX1 a b c\n")
    written = front_end.corner_header(tmp_path / "header.spice", tmp_path)
    assert written.read_text() == ".lib models.lib mos_tt\n.temp 25\n"


@pytest.mark.parametrize("deck", [None, "* run\n.lib models.lib mos_tt\n.temp 25\n", "* run\n.temp 25\n.include cells.spice\n"])
def test_header_missing_or_garbled_fails(tmp_path, deck):
    if deck is not None:
        (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(BenchError):
        front_end.corner_header(tmp_path / "header.spice", tmp_path)


def crossing(time, wave, level, rising, after=0.0):
    """First crossing of a level in the given sense after a time, by linear interpolation."""
    above = wave >= level
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        if (rising and above[i] and not above[i - 1]) or (not rising and above[i - 1] and not above[i]):
            return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
    raise AssertionError("no crossing")


def waveform_delays(folder, deck, vdd, vddio):
    """Delays read from the written waveform, apart from the deck's own measures."""
    deck = deck.replace("echo rise_s = $&rise", "wrdata waves.txt v(pad) v(p2c)\necho rise_s = $&rise")
    run(deck, folder, "waves", kit.kit_root())
    data = numpy.loadtxt(folder / "waves.txt")
    time, pad, p2c = data[:, 0], data[:, 1], data[:, 3]
    pad_up = crossing(time, pad, vddio / 2, True)
    pad_down = crossing(time, pad, vddio / 2, False)
    return (crossing(time, p2c, vdd / 2, True, pad_up) - pad_up,
            crossing(time, p2c, vdd / 2, False, pad_down) - pad_down)


def test_delays_against_the_waveform_and_the_schematic(tmp_path):
    process, vdd, vddio, temp = corner("typ")
    result = front_end.measure(FIXTURE, header(tmp_path, "typ"), tmp_path, corner("typ"), kit.kit_root())
    assert result["rise_ps"] < result["fall_ps"]

    # the same deck, with the crossings read from its waveform
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    cells = front_end.read_chain(FIXTURE)
    text, _ = front_end.netlist(cells)
    deck = front_end.deck(header(tmp_path, "typ"), models, text, front_end.chain(cells), vdd, vddio,
                          front_end.SLEW, front_end.LOAD)
    rise, fall = waveform_delays(tmp_path / "waves", deck, vdd, vddio)
    assert result["rise_ps"] == pytest.approx(rise * 1e12, abs=2)
    assert result["fall_ps"] == pytest.approx(fall * 1e12, abs=2)

    # a second simulation: the hand-written schematics, without wiring, with the same cards
    schematics = tmp_path / "schematics.spice"
    schematics.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in SCHEMATICS))
    cells = front_end.read_chain(schematics)
    text, mapped = front_end.netlist(cells)
    assert mapped == 4
    deck = front_end.deck(header(tmp_path, "typ"), models, text, front_end.chain(cells), vdd, vddio,
                          front_end.SLEW, front_end.LOAD)
    rise, fall = waveform_delays(tmp_path / "schematic", deck, vdd, vddio)
    assert result["rise_ps"] == pytest.approx(rise * 1e12, rel=0.1)
    assert result["fall_ps"] == pytest.approx(fall * 1e12, rel=0.1)


def test_the_two_diode_cards_give_the_same_delay_at_typ(tmp_path):
    """The secondary pair with its antenna cards against the ESD cards that the bench gives it.

    The primary pair is left out of both runs: the pad is an ideal source, so it cannot move the delay, and
    its dantenna stops ngspice on the pad's falling edge even at typ. Both runs end 0.7 ns after the pad
    falls, before the secondary dantenna's bias decays to where it stops ngspice too.
    """
    process, vdd, vddio, temp = corner("typ")
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    schematics = tmp_path / "schematics.spice"
    schematics.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in SCHEMATICS))
    cells = front_end.read_chain(schematics)
    chain = "\n".join(line for line in front_end.chain(cells).splitlines() if "dr_diode_pn" not in line)
    delays = {}
    for cards in ("antenna", "esd"):
        text = f".include {schematics}" if cards == "antenna" else front_end.netlist(cells)[0]
        deck = front_end.deck(header(tmp_path, "typ"), models, text, chain, vdd, vddio, front_end.SLEW, front_end.LOAD)
        fall_edge = 1e-9 + front_end.SLEW * 1e-9 / 0.8 + front_end.SETTLE
        deck = re.sub(r"^tran 2p \S+$", f"tran 2p {fall_edge + 0.7e-9:.4g}", deck, flags=re.M)
        delays[cards] = waveform_delays(tmp_path / cards, deck, vdd, vddio)
    for antenna, esd in zip(delays["antenna"], delays["esd"]):
        assert esd == pytest.approx(antenna, rel=0.05)
