import re
import tomllib
from pathlib import Path

import pytest

from deft_ring import liberty
from deft_ring.bench.spice import ESD_UNITS, BenchError, element_line, esd_units, flatten
from deft_ring.characterise import corners, libfile, run, sim, tables

ROOT = Path(__file__).parent.parent
NETLIST = Path(__file__).parent / "fixtures" / "dr_input_3v3.extracted.spice"
LOCKED = ROOT / "signoff" / "deft_ring.limits.toml"
LEAVES = ["dr_diode_pn", "dr_driver_hv", "dr_res_secondary", "dr_diode_secondary", "dr_schmitt_hv"]


# locked corners

def test_locked_corners_are_read_in_order():
    typ, slow, fast = corners.read(LOCKED)
    assert (typ.name, typ.process, typ.vdd, typ.vddio, typ.temp) == ("typ", "tt", 1.2, 3.3, 25)
    assert (slow.process, slow.res, slow.cap, slow.vddio, slow.temp) == ("ss", "wcs", "wcs", 3.0, 125)
    assert (fast.process, fast.res, fast.cap, fast.vdd) == ("ff", "bcs", "bcs", 1.32)


def test_header_names_the_corner_libraries(tmp_path):
    slow = corners.read(LOCKED)[1]
    text = slow.header(tmp_path)
    for line in ("cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", "cornerDIO.lib dio_ss",
                 ".temp 125", ".param vddio=3"):
        assert line in text


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.read(tmp_path / "none.toml")


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'typ'\n")
    with pytest.raises(corners.CornerError):
        corners.read(path)


@pytest.mark.parametrize("entry, message", [
    ('name = "typ"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\nparams = {vddio = 3.3}', "process nokit"),
    ('name = "typ"\nprocess = "tt"\ntemp = 25\nparams = {vddio = 3.3}', "lacks"),
    ('name = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25', "lacks"),
])
def test_a_corner_the_reader_cannot_use_fails(tmp_path, entry, message):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(corners.CornerError, match=message):
        corners.read(path)


def test_a_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="no"):
        corners.read(path)


def test_the_pad_swings_from_0_v_as_the_logic_check_drives_it():
    config = tomllib.loads((ROOT / "signoff" / "deft_ring.toml").read_text())
    cell = next(c for c in config["cell"] if c["name"] == sim.CELL)
    assert cell.get("levels", {}).get("pad", [0])[0] == 0
    deck = sim.edge_deck(typical_slice(), 0.2e-9, [0.01])
    (points,) = re.findall(r"^Vpad pad 0 PWL\(([^)]*)\)$", deck, re.M)
    levels = [float(value) for value in points.split()[1::2]]
    assert min(levels) == 0 and max(levels) == typical_slice().corner.vddio


# bends

def edge(slew, load, delay):
    """An Edge whose four timing figures all equal delay (s)."""
    return sim.Edge(slew, load, delay, delay, delay, delay, {}, {})


def planar_grid(slews, loads, bend=None):
    """Delays linear in slew and load; bend maps a (slew, load) to an extra delay off the plane."""
    def delay(slew, load):
        return 100e-12 + 0.5 * slew + 2e-9 * load + (bend or {}).get((slew, load), 0.0)
    grid = {(s, l): edge(s, l, delay(s, l)) for s in slews for l in loads}
    probes = {(s, l): edge(s, l, delay(s, l)) for s, l in tables.probe_points(slews, loads)}
    return grid, probes


SLEWS = [0.02e-9, 0.2e-9, 1.2e-9]
LOADS = [0.005, 0.1]


def test_a_plane_has_no_bend():
    grid, probes = planar_grid(SLEWS, LOADS)
    assert tables.bends(grid, probes, SLEWS, LOADS) == []


def test_probe_points_cover_both_axes():
    points = tables.probe_points(SLEWS, LOADS)
    first, second = tables.midpoints(SLEWS)
    assert first == pytest.approx(0.11e-9) and second == pytest.approx(0.7e-9)
    assert (first, 0.005) in points and (second, 0.1) in points
    (middle_load,) = tables.midpoints(LOADS)
    assert middle_load == pytest.approx(0.0525)
    assert (0.02e-9, middle_load) in points and (1.2e-9, middle_load) in points
    assert len(points) == 2 * 2 + 2 * 1


MIDDLE = tables.midpoints(SLEWS)[1]


def bent_probe(offset, at=(MIDDLE, 0.005)):
    grid, probes = planar_grid(SLEWS, LOADS)
    probes[at] = edge(*at, probes[at].cell_rise + offset)
    return grid, probes


def test_a_miss_just_over_the_share_is_a_bend():
    grid, probes = bent_probe(0.0)
    simulated = probes[(MIDDLE, 0.005)].cell_rise
    offset = tables.BEND_SHARE * simulated * 1.02 / (1 - tables.BEND_SHARE * 1.02)
    grid, probes = bent_probe(offset)
    found = tables.bends(grid, probes, SLEWS, LOADS)
    assert [(b.axis, b.point) for b in found] == [("slew", MIDDLE)]


def test_a_miss_just_inside_the_share_is_no_bend():
    grid, probes = bent_probe(0.0)
    simulated = probes[(MIDDLE, 0.005)].cell_rise
    grid, probes = bent_probe(tables.BEND_SHARE * simulated * 0.98)
    assert tables.bends(grid, probes, SLEWS, LOADS) == []


def test_the_floor_holds_for_short_delays():
    slews, loads = [1e-12, 2e-12, 3e-12], [0.001, 0.002]
    grid = {(s, l): edge(s, l, 10e-12) for s in slews for l in loads}
    probes = {(s, l): edge(s, l, 10e-12) for s, l in tables.probe_points(slews, loads)}
    probes[(1.5e-12, 0.001)] = edge(1.5e-12, 0.001, 10e-12 + 1.9e-12)
    assert tables.bends(grid, probes, slews, loads) == []
    probes[(1.5e-12, 0.001)] = edge(1.5e-12, 0.001, 10e-12 + 2.1e-12)
    assert [b.point for b in tables.bends(grid, probes, slews, loads)] == [1.5e-12]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_worst_bends_are_kept_in_either_order(order, monkeypatch):
    monkeypatch.setattr(tables, "MAX_ADDED", 1)
    grid, probes = planar_grid(SLEWS, LOADS)
    first, second = [(slew, 0.1) for slew in tables.midpoints(SLEWS)]
    for point, size in zip((first, second), order):
        probes[point] = edge(*point, probes[point].cell_rise + size * 50e-12)
    found = tables.bends(grid, probes, SLEWS, LOADS)
    assert [b.point for b in found] == [first[0] if order[0] > order[1] else second[0]]


def test_a_probe_off_the_grid_lines_fails():
    grid, probes = planar_grid(SLEWS, LOADS)
    probes[(tables.midpoints(SLEWS)[0], 0.0525)] = edge(0.11e-9, 0.0525, 1e-10)
    with pytest.raises(tables.TableError, match="no grid line"):
        tables.bends(grid, probes, SLEWS, LOADS)


def test_a_missing_grid_point_fails():
    grid, probes = planar_grid(SLEWS, LOADS)
    del grid[(0.2e-9, 0.005)]
    with pytest.raises(tables.TableError, match="lacks"):
        tables.bends(grid, probes, SLEWS, LOADS)
    with pytest.raises(tables.TableError, match="no point"):
        tables.table_rows(grid, SLEWS, LOADS, lambda e: e.cell_rise)


# edge figures

def edge_figures(start=1.2, low=0.0, high=1.2):
    """Printed figures of one load at slew 0.2 ns, typical corner, with round numbers."""
    fall, rise, end = sim.edge_windows(0.2e-9)
    return {
        "in_f_0": fall + 0.125e-9, "out_f_0": fall + 0.625e-9, "hi_f_0": fall + 0.6e-9, "lo_f_0": fall + 0.65e-9,
        "in_r_0": rise + 0.125e-9, "out_r_0": rise + 0.525e-9, "lo_r_0": rise + 0.5e-9, "hi_r_0": rise + 0.56e-9,
        "start_0": start, "low_0": low, "high_0": high,
        "eiov_f_0": 4e-12, "evdd_f_0": 2e-14, "eiov_r_0": -3e-12, "evdd_r_0": 5e-14,
        "piov_hi_0": 1e-9, "pvdd_hi_0": 0.0, "piov_lo_0": 0.0, "pvdd_lo_0": 2e-9,
        "q_f_0": 2.5e-12, "q_r_0": -2.5e-12, "ipad_hi_0": 0.0, "ipad_lo_0": 0.0,
    }


def typical_slice():
    return sim.Slice(NETLIST, corners.read(LOCKED)[0], Path("/nowhere"))


def test_edge_figures_give_delays_slews_and_energies():
    (result,) = sim.read_edges(typical_slice(), 0.2e-9, [0.01], edge_figures())
    fall, rise, end = sim.edge_windows(0.2e-9)
    assert result.cell_fall == pytest.approx(0.5e-9)
    assert result.cell_rise == pytest.approx(0.4e-9)
    assert result.fall_transition == pytest.approx(50e-12)
    assert result.rise_transition == pytest.approx(60e-12)
    # iovdd: 1 nW of the high state up to the fall's crossing, then the low state's nothing
    assert result.energy[("iov", "fall")] == pytest.approx(4e-12 - 1e-9 * 0.625e-9)
    # vdd on the rise: the low state's 2 nW up to the crossing, then the load's C vdd^2
    expected = 5e-14 - 2e-9 * 0.525e-9 - 0.01e-12 * 1.2 ** 2
    assert result.energy[("vdd", "rise")] == pytest.approx(expected)
    assert result.pad_charge == {"fall": 2.5e-12, "rise": -2.5e-12}


@pytest.mark.parametrize("levels", [dict(start=1.0), dict(low=0.1), dict(high=1.1)])
def test_an_unsettled_p2c_fails(levels):
    with pytest.raises(BenchError, match="did not settle"):
        sim.read_edges(typical_slice(), 0.2e-9, [0.01], edge_figures(**levels))


def test_a_missing_edge_figure_fails():
    figures = edge_figures()
    del figures["out_r_0"]
    with pytest.raises(BenchError, match="out_r_0"):
        sim.read_edges(typical_slice(), 0.2e-9, [0.01], figures)


# bisection and second methods

@pytest.mark.parametrize("good, bad", [(50e6, 5e9), (5e-9, 0.1e-9)])
def test_bisection_closes_on_the_edge_from_either_side(good, bad):
    edge_value = 1.3e9 if good < bad else 0.33e-9
    calls = []

    def passes(value):
        calls.append(value)
        return value <= edge_value if good < bad else value >= edge_value

    last_good, first_bad = sim.bisect(passes, good, bad, 8)
    assert len(calls) == 10
    assert passes(last_good) and not passes(first_bad)
    assert abs(last_good / first_bad - 1) < 0.02


def test_an_undecided_bracket_is_an_error():
    with pytest.raises(BenchError, match="must pass"):
        sim.bisect(lambda value: False, 1.0, 10.0, 4)
    with pytest.raises(BenchError, match="must fail"):
        sim.bisect(lambda value: True, 1.0, 10.0, 4)


@pytest.mark.parametrize("name", sorted(run.AGREE))
def test_second_methods_agree_only_within_their_bounds(name):
    low, high = run.AGREE[name]
    assert run.agree(name, high * 0.999, 1.0) == pytest.approx(high * 0.999)
    assert run.agree(name, 1.0, 1 / (low * 1.001)) == pytest.approx(low * 1.001)
    with pytest.raises(run.CharacteriseError):
        run.agree(name, high * 1.001, 1.0)
    with pytest.raises(run.CharacteriseError):
        run.agree(name, 1.0, 1 / (low * 0.999))


def test_each_bound_catches_a_factor_of_two():
    for name, (low, high) in run.AGREE.items():
        assert high < 2 and low > 0.5, name


def test_a_method_that_gave_nothing_fails():
    with pytest.raises(run.CharacteriseError, match="gave"):
        run.agree("toggle", 0.0, 1.0)


def test_a_bracket_that_the_pad_edges_decide_is_refused():
    slew = 0.2e-9                      # ramps of 0.25 ns: a 2 GHz wave, a 0.25 ns pulse
    run.within_input("typ", slew, toggle=(1.3e9, 1.99e9), pulse=(0.33e-9, 0.251e-9))
    with pytest.raises(run.CharacteriseError, match="toggle rate"):
        run.within_input("typ", slew, toggle=(1.9e9, 2.0e9))
    with pytest.raises(run.CharacteriseError, match="least pulse"):
        run.within_input("typ", slew, pulse=(0.26e-9, 0.25e-9))


def test_thinning_keeps_the_last_point():
    points = [(x / 10, x / 100) for x in range(25)]
    kept = run.thin(points, count=10)
    assert kept[0] == [0.0, 0.0] and kept[-1] == [2.4, 0.24]
    assert len(kept) <= 14


# Liberty text

def figures_of_a_corner():
    return {
        "slews_ns": [0.02, 2.5], "loads_pf": [0.005, 0.25],
        "tables_ns": {"cell_rise": [[0.4, 0.6], [0.7, 0.9]], "cell_fall": [[0.5, 0.7], [1.0, 1.2]],
                      "rise_transition": [[0.05, 0.5], [0.05, 0.5]], "fall_transition": [[0.06, 0.55], [0.06, 0.55]]},
        "energy_pj": {"iovdd": {"rise": [[-3.3, -3.3], [-3.3, -3.3]], "fall": [[4.0, 4.0], [4.0, 4.0]]},
                      "vdd": {"rise": [[0.02, 0.02], [0.02, 0.02]], "fall": [[0.02, 0.02], [0.02, 0.02]]}},
        "pad_capacitance_pf": {"rise": 0.79, "fall": 0.81},
        "leakage_pw": {"high": 10000.0, "low": 400.0},
    }


def test_liberty_text_reads_back(tmp_path):
    typ = corners.read(LOCKED)[0]
    path = tmp_path / "deft_ring_typ.lib"
    path.write_text(libfile.library(typ, figures_of_a_corner(), 14400, "net.spice"))
    library = liberty.read(path)
    cell = library.one("cell", sim.CELL)
    assert float(cell.attributes["area"]) == 14400
    assert float(cell.one("pin", "pad").attributes["capacitance"]) == pytest.approx(0.80)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(5200)
    timing = liberty.timing_tables(library, sim.CELL, "p2c", "pad")
    assert timing["cell_fall"].at(2.5, 0.25) == pytest.approx(1.2)
    assert timing["cell_rise"].at(0.02, 0.25) == pytest.approx(0.6)
    assert len(cell.one("pin", "p2c").find("internal_power")) == 2


def test_liberty_of_a_corner_that_lacks_a_table_fails():
    figures = figures_of_a_corner()
    del figures["tables_ns"]["fall_transition"]
    with pytest.raises(KeyError):
        libfile.library(corners.read(LOCKED)[0], figures, 14400, "net.spice")


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\n    SIZE 80.000 BY 180.000 ;\nEND x\n")
    assert run.lef_area(path) == 14400
    path.write_text("MACRO x\nEND x\n")
    with pytest.raises(run.CharacteriseError, match="SIZE"):
        run.lef_area(path)
    with pytest.raises(run.CharacteriseError, match="missing"):
        run.lef_area(tmp_path / "none.lef")


# runs on the extracted slice

def test_wrong_ports_are_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {sim.CELL} pad p2c vdd vss iovdd iovss\nR1 pad p2c 1k\n.ends\n")
    with pytest.raises(BenchError, match="ports"):
        sim.Slice(netlist, corners.read(LOCKED)[0], Path("/nowhere")).check()


def test_an_antenna_diode_on_the_pad_is_refused(tmp_path):
    typical_slice().check()
    netlist = tmp_path / "antenna.spice"
    netlist.write_text(NETLIST.read_text().replace("X$81 iovdd pad iovss diodevss_2kv m=1",
                                                   "X$81 iovss pad dantenna l=26.5u w=1.26u"))
    with pytest.raises(BenchError, match=r"antenna diodes \(X\$81 dantenna on iovss pad\)"):
        sim.Slice(netlist, corners.read(LOCKED)[0], Path("/nowhere")).check()


def test_a_node_that_only_capacitors_reach_is_refused(tmp_path):
    netlist = tmp_path / "floating.spice"
    netlist.write_text(NETLIST.read_text().replace(".ends dr_input_3v3",
                                                   "Cext_90 \\$90 iovss 0.5f\n.ends dr_input_3v3"))
    with pytest.raises(BenchError, match="reached by capacitors alone"):
        sim.Slice(netlist, corners.read(LOCKED)[0], Path("/nowhere")).check()


def test_every_part_of_the_pad_net_is_found():
    elements = flatten(NETLIST, sim.CELL).elements
    found = {part: [e for e in elements if picks(e)] for part, picks in sim.PAD_PARTS.items()}
    assert all(found.values()), found
    assert len(found["primary diodes"]) == 12
    assert {e.model for e in found["primary diodes"]} == {"diodevdd_2kv", "diodevss_2kv"}
    secondary = [e for e in elements if e.model in ESD_UNITS and "pad" not in e.nodes]
    assert len(secondary) == 2


def schematic_hierarchy(path):
    """dr_input_3v3 and its leaves as the hand-written schematics give them, in one file."""
    lines = []
    for cell in (sim.CELL, *LEAVES):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        lines += [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_flattened_slice_simulates_as_its_hierarchy(tmp_path, pdk_root):
    hierarchy = schematic_hierarchy(tmp_path / "hierarchy.spice")
    flat = flatten(hierarchy, sim.CELL)
    assert esd_units(flat.elements) == 6 + 6 + 1 + 1
    assert "dr_diode_pn" not in {e.model for e in flat.elements}
    written = tmp_path / "flat.spice"
    written.write_text("\n".join([f".subckt {sim.CELL} {' '.join(flat.ports)}", *map(element_line, flat.elements),
                                  f".ends {sim.CELL}", ""]))
    typ, kit_root = corners.read(LOCKED)[0], pdk_root / "ihp-sg13g2"
    whole = sim.pad_capacitance(sim.Slice(hierarchy, typ, kit_root), tmp_path / "hierarchy", charge=False)
    flattened = sim.pad_capacitance(sim.Slice(written, typ, kit_root), tmp_path / "flat", charge=False)
    assert flattened["small_signal"] == pytest.approx(whole["small_signal"], rel=1e-6)


def test_thresholds_on_the_extracted_slice(tmp_path, pdk_root):
    typ = corners.read(LOCKED)[0]
    slice_ = sim.Slice(NETLIST, typ, pdk_root / "ihp-sg13g2")
    slice_.check()
    found = sim.thresholds_dc(slice_, tmp_path, step=0.02)
    assert 1.0 < found["falling"] < found["rising"] < 2.3
    assert found["transfer_up"][0] == (0.0, pytest.approx(0.0, abs=0.1))
    assert found["transfer_up"][-1][1] > 1.1
