"""The characteriser's toggle run on the klayout-pex netlist of dr_input_3v3, at the fast corner.

Above its true toggle rate p2c follows the first pad edges and then sticks at one level. A run at such a
rate must be judged failing, and one just below the rate must pass."""

from pathlib import Path

import pytest

from corners import LOCKED
from deft_ring.bench.spice import BenchError
from deft_ring.characterise import run, sim

# the netlist that deft-ring characterise reads, as signoff extract writes it from the klayout-pex netlist
NETLIST = Path(__file__).parent.parent / "build" / "extracted" / "dr_input_3v3.spice"
VDD = 1.2


# the judgement of the windows

def test_a_swing_to_within_10_percent_of_each_rail_passes():
    assert sim.swings_in_each([(0.12, 1.08), (0.0, 1.2)], VDD)


@pytest.mark.parametrize("levels", [[(0.1201, 1.2)], [(0.0, 1.0799)]])
def test_a_swing_just_short_of_either_rail_fails(levels):
    assert not sim.swings_in_each(levels, VDD)


@pytest.mark.parametrize("levels", [[(0.0, 1.2), (0.0, 0.6)], [(0.0, 0.6), (0.0, 1.2)]])
def test_one_window_without_a_swing_fails_in_either_order(levels):
    assert not sim.swings_in_each(levels, VDD)


def test_no_window_is_an_error():
    with pytest.raises(BenchError, match="no window"):
        sim.swings_in_each([], VDD)


def test_a_window_that_ngspice_printed_no_level_for_fails(monkeypatch):
    monkeypatch.setattr(sim, "run", lambda *args: {"least_0": 0.0, "most_0": 1.2, "least_1": 0.0})
    with pytest.raises(BenchError, match="printed no most_1"):
        sim.swings(sim.Slice(NETLIST, LOCKED["typ"], Path("/nowhere")), Path("/nowhere"), "case", "", 1e-9,
                   [(0, 0.5e-9), (0.5e-9, 1e-9)])


def test_the_judged_periods_follow_the_start_up_ones(monkeypatch):
    seen = []

    def swings(sim_, folder, name, source, end, windows):
        seen.extend(windows)
        return [(0.0, 1.2)] * len(windows)
    monkeypatch.setattr(sim, "swings", swings)
    assert sim.toggles(sim.Slice(NETLIST, LOCKED["typ"], Path("/nowhere")), Path("/nowhere"), 1e9, 0.2e-9, 0.03)
    assert len(seen) == sim.JUDGED
    assert seen[0][0] == pytest.approx(sim.START + (sim.PERIODS - sim.JUDGED) * 1e-9)
    assert seen[-1][1] == pytest.approx(sim.START + sim.PERIODS * 1e-9)


# runs on the extracted slice

def fast_slice(pdk_root):
    assert NETLIST.is_file(), f"{NETLIST} missing; signoff extract signoff/deft_ring.toml dr_input_3v3 writes it"
    return sim.Slice(NETLIST, LOCKED["fast"], pdk_root / "ihp-sg13g2")


def toggles(slice_, folder, megahertz):
    return sim.toggles(slice_, folder, megahertz * 1e6, run.DATASHEET_SLEW_NS * 1e-9, run.DATASHEET_LOAD_PF)


def test_p2c_that_sticks_after_its_start_up_edges_fails(tmp_path, pdk_root):
    # at 1.6 GHz p2c rises, falls and rises once more, then stays at vdd
    assert not toggles(fast_slice(pdk_root), tmp_path, 1600)


def test_p2c_just_below_the_toggle_rate_passes(tmp_path, pdk_root):
    assert toggles(fast_slice(pdk_root), tmp_path, 1250)
