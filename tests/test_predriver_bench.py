from pathlib import Path

import numpy as np
import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import predriver as bench
from deft_ring.bench.spice import BenchError

FIXTURES = Path(__file__).parent / "fixtures"
VDD = 1.2


def printed(**changes):
    values = {"n_off": 2.10e-9, "p_on": 2.30e-9, "p_off": 7.10e-9, "n_on": 7.25e-9, "delay_p": 0.5e-9,
              "delay_n": 0.45e-9, "off_pgate": VDD, "off_ngate": 0.0}
    values.update(changes)
    return values


def test_gaps_in_each_sense():
    result = bench.figures(printed(), VDD)
    assert result["gap_rise_ps"] == pytest.approx(200)
    assert result["gap_fall_ps"] == pytest.approx(150)
    assert result["bbm_gap_ps"] == pytest.approx(150)


@pytest.mark.parametrize("p_on, n_on, least", [(2.16e-9, 7.30e-9, 60), (2.30e-9, 7.16e-9, 60)])
def test_the_row_takes_the_lesser_gap(p_on, n_on, least):
    assert bench.figures(printed(p_on=p_on, n_on=n_on), VDD)["bbm_gap_ps"] == pytest.approx(least)


def test_an_overlap_is_a_negative_gap():
    assert bench.figures(printed(p_on=2.05e-9), VDD)["bbm_gap_ps"] == pytest.approx(-50)


def test_edges_out_of_order_fail():
    with pytest.raises(BenchError, match="not before"):
        bench.figures(printed(n_off=7.2e-9), VDD)


@pytest.mark.parametrize("changes, holds", [
    ({"off_pgate": 0.9 * VDD + 1e-3}, 1), ({"off_pgate": 0.9 * VDD - 1e-3}, 0),
    ({"off_ngate": 0.1 * VDD - 1e-3}, 1), ({"off_ngate": 0.1 * VDD + 1e-3}, 0),
])
def test_en_low_must_hold_both_gates_off(changes, holds):
    assert bench.figures(printed(**changes), VDD)["en_holds_off"] == holds


@pytest.mark.parametrize("name", ["n_off", "p_on", "off_ngate"])
def test_missing_figure_fails(name):
    values = printed()
    del values[name]
    with pytest.raises(BenchError, match=name):
        bench.figures(values, VDD)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="no complete .subckt dr_predriver"):
        bench.measure("dr_predriver", FIXTURES / "dr_predriver_ls.extracted.spice", header(tmp_path, "typ"),
                      tmp_path, VDD, kit.kit_root())


def test_cell_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt dr_predriver c2p en pgate_lv ngate_lv vdd vss\nR1 c2p en 1k\n.ends\n")
    with pytest.raises(BenchError, match="ports"):
        bench.measure("dr_predriver", netlist, header(tmp_path, "typ"), tmp_path, VDD, kit.kit_root())


def crossing(time, wave, level, rising):
    """The first time the wave crosses level in the given sense, by linear interpolation."""
    above = wave > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if above[index + 1] == rising:
            t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


@pytest.mark.parametrize("cell", ["dr_predriver", "dr_predriver_ls"])
def test_gaps_against_the_waveform(tmp_path, cell):
    """The bench's gaps on the extracted leaf at typ against crossings read from its waveform by numpy."""
    vdd = CORNERS["typ"][3]
    result = bench.measure(cell, FIXTURES / f"{cell}.extracted.spice", header(tmp_path, "typ"), tmp_path, vdd,
                           kit.kit_root())
    data = np.loadtxt(tmp_path / "gates.txt")
    time, pgate, ngate = data[:, 0], data[:, 3], data[:, 5]
    low, high = bench.OFF * vdd, bench.ON * vdd
    rise = crossing(time, pgate, high, False) - crossing(time, ngate, low, False)
    fall = crossing(time, ngate, low, True) - crossing(time, pgate, high, True)
    assert result["gap_rise_ps"] == pytest.approx(rise * 1e12, abs=2)
    assert result["gap_fall_ps"] == pytest.approx(fall * 1e12, abs=2)
    assert result["en_holds_off"] == 1
    if cell == "dr_predriver":
        assert result["bbm_gap_ps"] >= 50
