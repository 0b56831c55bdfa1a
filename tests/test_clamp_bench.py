import math
import re
from pathlib import Path

import pytest

from corners import CORNERS, header
from deft_ring.bench import clamp
from deft_ring.bench.modelcard import spice_number
from deft_ring.bench.spice import BenchError, element_line, need, read_subckt, run

CELLS = Path(__file__).parent.parent / "cells"
HV = CELLS / "dr_clamp_hv.spice"
LV = CELLS / "dr_clamp_lv.spice"
EPSILON_0 = 8.854e-12


def printed(supply=3.3, **changes):
    values = {"hold_peak": 3.1, "hold_late": 2.6, "rc_end": supply, "rc_time": 0.9e-6,
              "ramp_peak": 1.4e-5, "leakage": 2.5e-10}
    values.update(changes)
    return values


def texts(cell, netlist, supply):
    subckt = read_subckt(netlist, cell)
    return clamp.decks(Path("header.spice"), netlist, subckt, clamp.CELLS[cell], supply)


def rail_vdd(tmp_path):
    """A dr_rail_vdd as signoff would extract it: the lv clamp as Xclamp, anti-parallel diodes on vss and iovss."""
    leaf = read_subckt(LV, "dr_clamp_lv")
    lines = [".subckt dr_rail_vdd iovdd iovss vdd vss"]
    for number, element in enumerate(leaf.elements):
        element.name = f"X{number}"
        element.nodes = [node if node in leaf.ports else f"xclamp_{node}" for node in element.nodes]
        lines.append(element_line(element))
    lines += [f"X{len(leaf.elements)} vss iovss dantenna l=26.5u w=1.26u",
              f"X{len(leaf.elements) + 1} iovss vss dantenna l=26.5u w=1.26u", ".ends dr_rail_vdd"]
    path = tmp_path / "dr_rail_vdd.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# figures

def test_figures_in_the_rows_units():
    result = clamp.figures(printed(), 3.3)
    assert result == pytest.approx({"hold_v": 3.1, "hold_late_v": 2.6, "rc_us": 0.9, "ramp_ma": 0.014,
                                    "leakage_na": 0.25})


@pytest.mark.parametrize("name", ["hold_peak", "hold_late", "rc_end", "rc_time", "ramp_peak", "leakage"])
def test_missing_figure_fails(name):
    values = printed()
    del values[name]
    with pytest.raises(BenchError, match=name):
        clamp.figures(values, 3.3)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("name", ["hold_peak", "rc_time", "ramp_peak", "leakage"])
def test_figure_that_is_not_finite_fails(name, value):
    with pytest.raises(BenchError, match=f"{name} is not finite"):
        clamp.figures(printed(**{name: value}), 3.3)


@pytest.mark.parametrize("share, fails", [(0.631, True), (0.633, False)])
def test_rc_must_reach_63_percent(share, fails):
    values = printed(rc_end=share * 3.0)
    if fails:
        del values["rc_time"]
        with pytest.raises(BenchError, match="never 63.2% of the 3 V supply"):
            clamp.figures(values, 3.0)
    else:
        assert clamp.figures(values, 3.0)["rc_us"] == pytest.approx(0.9)


def test_rc_short_of_the_level_fails_even_with_a_crossing():
    with pytest.raises(BenchError, match="never 63.2%"):
        clamp.figures(printed(rc_end=1.0), 3.3)


@pytest.mark.parametrize("name, value, says", [
    ("hold_peak", -0.1, "does not flow from supply to ground"),
    ("ramp_peak", 0.0, "takes no charge"),
    ("leakage", -1e-12, "feeds the supply"),
])
def test_figure_of_the_wrong_sense_fails(name, value, says):
    with pytest.raises(BenchError, match=says):
        clamp.figures(printed(**{name: value}), 3.3)


# decks

@pytest.mark.parametrize("cell, netlist, supply", [("dr_clamp_hv", HV, 3.0), ("dr_clamp_lv", LV, 1.08)])
def test_decks_hold_the_stimuli_at_the_corners_supply(cell, netlist, supply):
    decks = texts(cell, netlist, supply)
    assert "Xdut supply 0 " + cell in decks["hold"]
    assert "Iesd 0 supply PULSE(0 1.33333 0 1e-08 1e-08 1.5e-07 1)" in decks["hold"]
    assert " uic\n" in decks["hold"] and "Vsupply" not in decks["hold"]
    assert f"Vsupply supply 0 PULSE(0 {supply:g} 0 1e-09 1e-09 1 2)" in decks["step"]
    assert f"v(xdut.rc)={0.6321206 * supply:.6g} rise=1" in decks["step"]
    assert f"Vsupply supply 0 PWL(0 0 1e-05 {supply:g})" in decks["ramp"]
    assert f"Vsupply supply 0 {supply:g}\n" in decks["leakage"] and "\nop\n" in decks["leakage"]


def test_slice_holds_the_other_domains_rails_at_0_v(tmp_path):
    decks = texts("dr_rail_vdd", rail_vdd(tmp_path), 1.2)
    for text in decks.values():
        assert "Xdut 0 0 supply 0 dr_rail_vdd" in text
    assert "v(xdut.xclamp_rc)" in decks["step"]


@pytest.mark.parametrize("cell, variable", [("dr_clamp_hv", "SIGNOFF_VDDIO"), ("dr_rail_iovdd", "SIGNOFF_VDDIO"),
                                            ("dr_clamp_lv", "SIGNOFF_VDD"), ("dr_rail_vdd", "SIGNOFF_VDD")])
def test_each_domain_takes_its_own_supply(cell, variable):
    assert clamp.CELLS[cell].variable == variable


# netlists

def test_netlist_without_the_rc_node_fails(tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(re.sub(r"\brc\b", "trigger", HV.read_text()))
    with pytest.raises(BenchError, match="no net rc"):
        clamp.measure("dr_clamp_hv", netlist, tmp_path / "header.spice", tmp_path, 3.3, None)


def test_slice_without_the_clamps_rc_node_fails(tmp_path):
    netlist = tmp_path / "dr_rail_vdd.spice"
    netlist.write_text(rail_vdd(tmp_path).read_text().replace("xclamp_rc", "xclamp_trigger"))
    with pytest.raises(BenchError, match="no net xclamp_rc"):
        clamp.measure("dr_rail_vdd", netlist, tmp_path / "header.spice", tmp_path, 1.2, None)


def test_array_gives_no_trigger_time():
    values = printed()
    del values["rc_end"], values["rc_time"]
    result = clamp.figures(values, 3.3, trigger=False)
    assert "rc_us" not in result and result["hold_v"] == 3.1
    with pytest.raises(BenchError, match="rc_end"):
        clamp.figures(values, 3.3)


def test_array_runs_no_step_and_needs_every_rail(tmp_path):
    netlist = tmp_path / "dr_abut.spice"
    netlist.write_text(".subckt dr_abut iovdd iovss vdd vss pad_0 p2c_0\nXa pad_0 iovss dantenna l=1u w=1u\n"
                       "Xb iovdd iovss dantenna l=1u w=1u\nXc vdd vss dantenna l=1u w=1u\n.ends dr_abut\n")
    subckt = read_subckt(netlist, "dr_abut")
    decks = clamp.decks(Path("header.spice"), netlist, subckt, clamp.CELLS["dr_abut"], 1.2)
    assert set(decks) == {"hold", "ramp", "leakage"}
    assert "Xdut 0 0 supply 0 0 0 dr_abut" in decks["hold"]
    netlist.write_text(netlist.read_text().replace("iovdd iovss vdd vss pad_0", "iovdd iovss vdd pad_0"))
    with pytest.raises(BenchError, match="not every rail"):
        clamp.measure("dr_abut", netlist, tmp_path / "header.spice", tmp_path, 1.2, None)


def test_wrong_ports_fail(tmp_path):
    netlist = tmp_path / "ports.spice"
    netlist.write_text(HV.read_text().replace(".subckt dr_clamp_hv iovdd iovss", ".subckt dr_clamp_hv iovdd vss"))
    with pytest.raises(BenchError, match="ports"):
        clamp.measure("dr_clamp_hv", netlist, tmp_path / "header.spice", tmp_path, 3.3, None)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        clamp.measure("dr_clamp_hv", tmp_path / "none.spice", tmp_path / "header.spice", tmp_path, 3.3, None)
    cut = tmp_path / "cut.spice"
    cut.write_text(HV.read_text().replace(".ends dr_clamp_hv", ""))
    with pytest.raises(BenchError, match="no complete"):
        clamp.measure("dr_clamp_hv", cut, tmp_path / "header.spice", tmp_path, 3.3, None)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(HV.read_text().replace("XC ", "QC ", 1))
    with pytest.raises(BenchError, match="does not know"):
        clamp.measure("dr_clamp_hv", garbled, tmp_path / "header.spice", tmp_path, 3.3, None)


def test_ngspice_error_fails(pdk_root, tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        clamp.measure("dr_clamp_hv", HV, tmp_path / "no_header.spice", tmp_path, 3.3,
                      pdk_root / "ihp-sg13g2")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert clamp.main(["--cell", "dr_clamp_hv"]) == 2


# simulations with the kit

@pytest.fixture(scope="module")
def hv_typ(tmp_path_factory):
    from conftest import pdk_root_path
    kit_root = pdk_root_path() / "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("hv_typ")
    return clamp.measure("dr_clamp_hv", HV, header(folder, "typ"), folder, CORNERS["typ"][4], kit_root), folder


def oxide_capacitance(kit_root):
    """Gate capacitance per area of sg13_hv_nmos from its card's oxide thickness (F/m2); tt scales it by 1."""
    text = (kit_root / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib").read_text()
    match = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_nmos_toxo'", text)
    assert match, "the kit's hv card gives no toxo for sg13_hv_nmos"
    return 3.9 * EPSILON_0 / float(match.group(1))


def chain_resistance(subckt):
    """The rhigh segments in series: 1360 Ohm a square over w less 0.08 um, and 80 Ohm um / w at each head.

    The kit's rhigh subcircuit passes w - 0.04 um to its card, whose xw takes another 0.04 um.
    """
    total = 0.0
    for segment in subckt.instances("rhigh"):
        length, width = spice_number(segment.params["l"]), spice_number(segment.params["w"])
        total += 1360 * length / (width - 0.08e-6) + 2 * 80e-6 / width
    return total


def test_rc_against_r_times_c(pdk_root, hv_typ):
    result, _ = hv_typ
    subckt = read_subckt(HV, "dr_clamp_hv")
    (capacitor,) = [e for e in subckt.instances("sg13_hv_nmos") if e.nodes[1] == "rc" and e.nodes[0] == e.nodes[2]]
    area = spice_number(capacitor.params["w"]) * spice_number(capacitor.params["l"]) * int(capacitor.params.get("m", 1))
    hand = chain_resistance(subckt) * area * oxide_capacitance(pdk_root / "ihp-sg13g2") * 1e6
    # the MOS capacitor is small in depletion while rc is low, so the time is under R x C
    assert 0.75 * hand < result["rc_us"] < hand


def test_late_hold_against_the_clamp_nmos_alone(pdk_root, hv_typ, tmp_path):
    result, folder = hv_typ
    subckt = read_subckt(HV, "dr_clamp_hv")
    (nmos,) = [e for e in subckt.instances("sg13_hv_nmos") if e.nodes[0] == "iovdd"]
    nmos.nodes = ["drain", "drain", "0", "0"]
    deck = f"""clamp NMOS alone, gate at its drain
.include {folder / "header_typ.spice"}
Iforce 0 drain 1.333
{element_line(nmos)}
.control
op
let held = v(drain)
echo held = $&held
.endc
.end
"""
    (held,) = need(run(deck, tmp_path, "nmos", pdk_root / "ihp-sg13g2"), "held")
    assert result["hold_late_v"] == pytest.approx(held, rel=0.1)
    assert result["hold_v"] >= result["hold_late_v"]


def samples(path):
    """Values of a one-vector wrdata file; a line that is not two numbers fails."""
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        assert len(words) == 2, f"{path}: unreadable line {line!r}"
        values.append(float(words[1]))
    assert values, f"{path} is empty"
    return values


def second_run(folder, kit_root, title, stimulus, analysis):
    """The hv clamp with its ground through an ammeter, stimulus and analysis written apart from the bench."""
    deck = f"""second run: {title}
.include {folder / "header_typ.spice"}
.include {HV}
Xdut iovdd ground dr_clamp_hv
Vground ground 0 0
{stimulus}
.control
{analysis}
.endc
.end
"""
    return run(deck, folder / title, title, kit_root)


def test_hold_ramp_and_leakage_against_a_second_run(pdk_root, hv_typ):
    result, folder = hv_typ
    kit_root = pdk_root / "ihp-sg13g2"
    second_run(folder, kit_root, "hold", "Iesd 0 iovdd PWL(0 0 10n 1.333 160n 1.333 170n 0)\n"
               ".options method=gear reltol=1e-5 itl4=200",
               f"tran 0.1n 200n 0 0.5n uic\nwrdata {folder / 'hold.txt'} v(iovdd)")
    second_run(folder, kit_root, "ramp", "Vdd iovdd 0 PWL(0 0 10u 3.3)",
               f"tran 10n 10u\nwrdata {folder / 'ramp.txt'} i(Vground)")
    printed = second_run(folder, kit_root, "leakage", "Vdd iovdd 0 3.3",
                         "op\nlet leak = i(Vground)\necho leak = $&leak")
    assert result["hold_v"] == pytest.approx(max(samples(folder / "hold.txt")), rel=0.02)
    assert result["ramp_ma"] == pytest.approx(max(samples(folder / "ramp.txt")) * 1e3, rel=0.02)
    assert result["leakage_na"] == pytest.approx(need(printed, "leak")[0] * 1e9, rel=0.02)


def test_rail_slice_gives_the_leafs_figures(pdk_root, tmp_path):
    kit_root = pdk_root / "ihp-sg13g2"
    vdd = CORNERS["typ"][3]
    leaf = clamp.measure("dr_clamp_lv", LV, header(tmp_path, "typ"), tmp_path / "leaf", vdd, kit_root)
    rail = clamp.measure("dr_rail_vdd", rail_vdd(tmp_path), header(tmp_path, "typ"), tmp_path / "rail", vdd,
                         kit_root)
    for name in ("hold_v", "rc_us", "ramp_ma", "leakage_na"):
        assert rail[name] == pytest.approx(leaf[name], rel=0.02), name


def test_bench_takes_vdd_for_the_lv_clamp(pdk_root, tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_NETLIST", LV), ("SIGNOFF_HEADER", header(tmp_path, "slow")),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.08"), ("SIGNOFF_VDDIO", "3.0")):
        monkeypatch.setenv(name, str(value))
    assert clamp.main(["--cell", "dr_clamp_lv"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"hold_v", "hold_late_v", "rc_us", "ramp_ma", "leakage_na"}
    assert "Vsupply supply 0 1.08\n" in (tmp_path / "clamp_leakage.sp").read_text()
    assert 0.5 < float(figures["rc_us"]) < 2
