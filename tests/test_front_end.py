from pathlib import Path

import numpy
import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import front_end
from deft_ring.bench.spice import BenchError, logical_lines, run

ROOT = Path(__file__).parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "front_end.extracted.spice"
SCHEMATICS = ["dr_diode_pn", "dr_res_secondary", "dr_diode_secondary", "dr_schmitt_hv"]


def corner(name):
    process, _, temp, vdd, vddio = CORNERS[name]
    return process, vdd, vddio, temp


def test_esd_unit_lines_pass_unchanged():
    text, _ = front_end.netlist(front_end.read_chain(FIXTURE))
    units = [line for line in logical_lines(FIXTURE.read_text()) if "_2kv" in line]
    assert len(units) == 12 + 2
    assert "X$1 iovdd pad iovss diodevdd_2kv m=1" in units
    written = text.splitlines()
    for line in units:
        assert line in written


def test_every_esd_unit_of_the_chain_is_counted_by_its_m(tmp_path):
    _, units = front_end.netlist(front_end.read_chain(FIXTURE))
    assert units == 12 + 2
    merged = tmp_path / "merged.spice"
    merged.write_text(FIXTURE.read_text().replace("X$1 iovdd rxin iovss diodevdd_2kv m=1",
                                                  "X$1 iovdd rxin iovss diodevdd_2kv m=3"))
    assert front_end.netlist(front_end.read_chain(merged))[1] == 12 + 2 + 2


def test_an_antenna_diode_in_a_diode_leaf_is_refused(tmp_path):
    antenna = tmp_path / "antenna.spice"
    antenna.write_text(FIXTURE.read_text().replace("X$7 iovdd pad iovss diodevss_2kv m=1",
                                               "X$7 iovss pad dantenna l=26.5u w=1.26u"))
    with pytest.raises(BenchError, match=r"dr_diode_pn: 1 antenna diodes \(X\$7 dantenna on iovss pad\)"):
        front_end.netlist(front_end.read_chain(antenna))


def test_a_chain_without_esd_units_fails_before_any_run(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in FIXTURE.read_text().splitlines() if "_2kv" not in line) + "\n")
    with pytest.raises(BenchError, match="no ESD unit"):
        front_end.measure(bare, tmp_path / "header.spice", tmp_path, corner("typ"), kit.kit_root())
    assert not (tmp_path / "delay").exists()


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
    cells = front_end.read_chain(FIXTURE)
    text, _ = front_end.netlist(cells)
    deck = front_end.deck(header(tmp_path, "typ"), text, front_end.chain(cells), vdd, vddio,
                          front_end.SLEW, front_end.LOAD)
    rise, fall = waveform_delays(tmp_path / "waves", deck, vdd, vddio)
    assert result["rise_ps"] == pytest.approx(rise * 1e12, abs=2)
    assert result["fall_ps"] == pytest.approx(fall * 1e12, abs=2)

    # a second simulation: the hand-written schematics with the same ESD units; the diode leaves' extracted
    # wiring goes in too, because its 47 fF on rxin behind the resistor moves both delays by about 100 ps
    schematics = tmp_path / "schematics.spice"
    schematics.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in SCHEMATICS))
    cells = front_end.read_chain(schematics)
    extracted = front_end.read_chain(FIXTURE)
    for cell in ("dr_diode_pn", "dr_diode_secondary"):
        cells[cell].elements += [e for e in extracted[cell].elements if e.name[0] == "C"]
    text, units = front_end.netlist(cells)
    assert units == result["esd_diodes"] == 12 + 2
    deck = front_end.deck(header(tmp_path, "typ"), text, front_end.chain(cells), vdd, vddio,
                          front_end.SLEW, front_end.LOAD)
    rise, fall = waveform_delays(tmp_path / "schematic", deck, vdd, vddio)
    assert result["rise_ps"] == pytest.approx(rise * 1e12, rel=0.1)
    assert result["fall_ps"] == pytest.approx(fall * 1e12, rel=0.1)


def test_both_edges_run_at_the_slow_corner(tmp_path):
    """The antenna cards stalled ngspice on the pad's falling edge; with the ESD units both edges run at 125 C."""
    result = front_end.measure(FIXTURE, header(tmp_path, "slow"), tmp_path, corner("slow"), kit.kit_root())
    typical = front_end.measure(FIXTURE, header(tmp_path, "typ"), tmp_path / "typ", corner("typ"), kit.kit_root())
    assert result["rise_ps"] > typical["rise_ps"] and result["fall_ps"] > typical["fall_ps"]
