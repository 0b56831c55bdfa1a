import tomllib
from pathlib import Path

import numpy as np
import pytest

from deft_ring.bench import levelup as bench
from deft_ring.bench import waves
from deft_ring.bench.spice import BenchError

ROOT = Path(__file__).parent.parent
VDD, VDDIO = 1.2, 3.3
NS = 1e-9
STEP = 1e-12


def wave(times, points):
    """A PWL wave on the time grid; points are (ns, V)."""
    return list(np.interp(times, [t * NS for t, _ in points], [v for _, v in points]))


def chain(gap_rise=0.5, gap_fall=0.6):
    """Gate waves with the given break-before-make gaps (ns) in each sense, edges 0.1 ns long.

    ngate's off edge ends at 6 ns on the pad's rise, pgate's off edge at 26 ns on its fall; each gate's
    threshold crossing lies at the end of its edge (off) or the start of its edge (on).
    """
    times = list(np.arange(0, bench.END * NS + STEP / 2, STEP))
    c2p = wave(times, [(0, 0), (bench.RISE, 0), (bench.RISE + 0.05, VDD), (bench.FALL, VDD),
                       (bench.FALL + 0.05, 0), (bench.END, 0)])
    pgate_lv = wave(times, [(0, VDD), (5.2, VDD), (5.3, 0), (25.2, 0), (25.3, VDD), (bench.END, VDD)])
    ngate_lv = wave(times, [(0, VDD), (5.2, VDD), (5.3, 0), (25.2, 0), (25.3, VDD), (bench.END, VDD)])
    # ngate falls from iovdd to 0 ending at 6 ns, where it passes 10% within its last tenth of the edge
    n_off_end = 6.0
    p_on_start = n_off_end + gap_rise
    p_off_end = 26.0
    n_on_start = p_off_end + gap_fall
    pgate = wave(times, [(0, VDDIO), (p_on_start, VDDIO), (p_on_start + 0.1, 0), (p_off_end - 0.1, 0),
                         (p_off_end, VDDIO), (bench.END, VDDIO)])
    ngate = wave(times, [(0, VDDIO), (n_off_end - 0.1, VDDIO), (n_off_end, 0), (n_on_start, 0),
                         (n_on_start + 0.1, VDDIO), (bench.END, VDDIO)])
    return {"t": times, "c2p": c2p, "pgate_lv": pgate_lv, "ngate_lv": ngate_lv, "pgate": pgate, "ngate": ngate}


def expected_gap(gap):
    """The gap between the 10% and 90% crossings of two 0.1 ns edges whose ends are gap apart (ps)."""
    return (gap + 2 * 0.01) * 1e3


def test_gaps_in_each_sense():
    result = bench.figures(chain(0.5, 0.6), VDD, VDDIO)
    assert result["gap_rise_ps"] == pytest.approx(expected_gap(0.5), abs=0.5)
    assert result["gap_fall_ps"] == pytest.approx(expected_gap(0.6), abs=0.5)
    assert result["switches"] == 1


@pytest.mark.parametrize("rise, fall, sense", [(0.3, 0.7, "rise"), (0.7, 0.3, "fall")])
def test_the_least_gap_in_both_orders(rise, fall, sense):
    result = bench.figures(chain(rise, fall), VDD, VDDIO)
    assert result["bbm_gap_ps"] == pytest.approx(expected_gap(0.3), abs=0.5)
    assert result["worst_gap_is_rise"] == int(sense == "rise")


@pytest.mark.parametrize("gap_ps, met", [(49.0, 0), (50.0, 1)])
def test_gap_just_under_the_limit_fails(gap_ps, met):
    result = bench.figures(chain((gap_ps - 20) / 1e3, 0.6), VDD, VDDIO)
    assert result["bbm_gap_ps"] == pytest.approx(gap_ps, abs=0.1)
    assert result["gap_met"] == met


def test_the_bench_limit_is_the_row_limit():
    rows = tomllib.loads((ROOT / "signoff" / "leaf.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "levelup_gap")
    assert row["min"] == bench.GAP_MIN_PS


def test_a_gate_that_never_switches_fails():
    columns = chain()
    columns["pgate"] = [VDDIO] * len(columns["t"])
    with pytest.raises(BenchError, match="no fall"):
        bench.figures(columns, VDD, VDDIO)


def test_a_gate_short_of_its_rail_does_not_switch():
    columns = chain()
    columns["ngate"] = [min(v, 0.85 * VDDIO) for v in columns["ngate"]]
    assert bench.figures(columns, VDD, VDDIO)["switches"] == 0


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1e-12 0 1e-12 garbled 1e-12 0 1e-12 0 1e-12 0\n")
    with pytest.raises(BenchError, match="not a number"):
        waves.read(path, bench.WAVES)


def test_the_r15_header_takes_the_sf_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /m/cornerMOSlv.lib mos_tt\n.lib /m/cornerMOShv.lib mos_tt\n.lib /m/cornerRES.lib res_typ\n"
                      ".temp 25\n.param vdd=1.2\n.param vddio=3.3\n")
    text = bench.r15_header(header, tmp_path).read_text()
    assert "cornerMOSlv.lib mos_sf" in text and "cornerMOShv.lib mos_sf" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text and ".param vddio=3.6" in text
    assert ".temp 25" not in text and "res_typ" in text


def test_a_header_without_both_mos_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /m/cornerMOSlv.lib mos_tt\n.temp 25\n")
    with pytest.raises(BenchError, match="1 MOS corner lines"):
        bench.r15_header(header, tmp_path)


def test_a_netlist_without_a_chain_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dr_levelup a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(BenchError, match="dr_predriver_ls"):
        bench.read_chain(netlist)


FIXTURES = ROOT / "tests" / "fixtures"


def numpy_crossing(time, wave, level, rising, after):
    """The first crossing of level in the given sense after a time, read from the waveform by numpy."""
    above = wave > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if time[index + 1] > after and above[index + 1] == rising:
            t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def test_gaps_and_delays_against_the_waveform(tmp_path):
    """The bench's figures on the extracted chain at typ against crossings that numpy reads from its waveform."""
    from corners import CORNERS, header
    from deft_ring import kit

    cells_path = tmp_path / "cells.spice"
    cells_path.write_text("".join((FIXTURES / f"{cell}.extracted.spice").read_text() for cell in bench.CHAIN))
    cells = bench.read_chain(cells_path)
    vdd, vddio = CORNERS["typ"][3], CORNERS["typ"][4]
    result = bench.simulate(header(tmp_path, "typ").resolve(), bench.netlist(cells), cells, tmp_path / "chain",
                            vdd, vddio, kit.kit_root())
    data = np.loadtxt(tmp_path / "chain" / "chain.txt")
    time, pgate_lv, pgate, ngate = data[:, 0], data[:, 3], data[:, 7], data[:, 9]
    rise, fall = bench.RISE * 1e-9, bench.FALL * 1e-9
    gap_rise = (numpy_crossing(time, pgate, 0.9 * vddio, False, rise)
                - numpy_crossing(time, ngate, 0.1 * vddio, False, rise))
    gap_fall = (numpy_crossing(time, ngate, 0.1 * vddio, True, fall)
                - numpy_crossing(time, pgate, 0.9 * vddio, True, fall))
    delay = numpy_crossing(time, pgate, vddio / 2, False, rise) - numpy_crossing(time, pgate_lv, vdd / 2, False, rise)
    assert result["gap_rise_ps"] == pytest.approx(gap_rise * 1e12, abs=2)
    assert result["gap_fall_ps"] == pytest.approx(gap_fall * 1e12, abs=2)
    assert result["delay_pgate_fall_ps"] == pytest.approx(delay * 1e12, abs=2)
    assert result["switches"] == 1 and result["bbm_gap_ps"] >= bench.GAP_MIN_PS
