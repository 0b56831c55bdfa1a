"""The characteriser's toggle run on the klayout-pex netlist of dr_input_3v3, at the fast corner.

Above its true toggle rate p2c follows the first pad edges and then sticks at one level. A run at such a
rate must be judged failing, and one just below the rate must pass."""

from pathlib import Path

import pytest

from deft_ring.characterise import corners, run, sim

ROOT = Path(__file__).parent.parent
# the netlist that deft-ring characterise reads, as signoff extract writes it from the klayout-pex netlist
NETLIST = ROOT / "build" / "extracted" / "dr_input_3v3.spice"
LOCKED = ROOT / "signoff" / "deft_ring.limits.toml"


def fast_slice(pdk_root):
    assert NETLIST.is_file(), f"{NETLIST} missing; signoff extract signoff/deft_ring.toml dr_input_3v3 writes it"
    fast = {c.name: c for c in corners.read(LOCKED)}["fast"]
    return sim.Slice(NETLIST, fast, pdk_root / "ihp-sg13g2")


def toggles(slice_, folder, megahertz):
    return sim.toggles(slice_, folder, megahertz * 1e6, run.DATASHEET_SLEW_NS * 1e-9, run.DATASHEET_LOAD_PF)


@pytest.mark.xfail(strict=True, reason="toggles() judges the last two of four periods, where p2c's start-up edges "
                                       "still fall, so a run in which p2c has stuck passes")
def test_p2c_that_sticks_after_its_start_up_edges_fails(tmp_path, pdk_root):
    # at 1.6 GHz p2c rises, falls and rises once more, then stays at vdd
    assert not toggles(fast_slice(pdk_root), tmp_path, 1600)


def test_p2c_just_below_the_toggle_rate_passes(tmp_path, pdk_root):
    assert toggles(fast_slice(pdk_root), tmp_path, 1250)
