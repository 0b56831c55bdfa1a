from pathlib import Path

import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import driver
from deft_ring.bench.spice import BenchError, need, read_subckt, run

FIXTURE = Path(__file__).parent / "fixtures" / "dr_driver_hv.extracted.spice"
ON = {"ion_n": 0.02, "ion_p": 0.018}


@pytest.mark.parametrize("ioff_n, ioff_p", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_leakage_row_takes_the_larger_state_in_either_order(ioff_n, ioff_p):
    result = driver.figures(dict(ON, ioff_n=ioff_n, ioff_p=ioff_p))
    assert result["ioff_na"] == pytest.approx(3.0)
    assert result["ion_n_ma"] == pytest.approx(20.0) and result["ion_p_ma"] == pytest.approx(18.0)


def test_leakage_compares_magnitudes():
    assert driver.figures(dict(ON, ioff_n=-4e-9, ioff_p=3e-9))["ioff_na"] == pytest.approx(4.0)


@pytest.mark.parametrize("name", ["ion_n", "ion_p"])
def test_on_current_the_wrong_way_fails(name):
    printed = dict(ON, ioff_n=1e-9, ioff_p=1e-9)
    printed[name] = -0.02
    with pytest.raises(BenchError, match="wrong way"):
        driver.figures(printed)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="ioff_p"):
        driver.figures(dict(ON, ioff_n=1e-9))


def test_wrong_ports_fail(tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(FIXTURE.read_text().replace("pad ngate pgate iovdd iovss", "pad ngate pgate vdd iovss", 1))
    with pytest.raises(BenchError, match="ports"):
        driver.measure("dr_driver_hv", netlist, header(tmp_path, "slow"), tmp_path, 3.0, kit.kit_root())


def one_finger(folder, corner, model, gate, drain, vddio):
    """Current of one 10 um finger at the bench's bias, from a deck of its own."""
    deck = f"""one finger of the driver
.include {header(folder, corner)}
Vdd dd 0 {vddio}
Vdrain drain 0 {drain}
Vgate gate 0 {gate}
X1 drain gate {"0 0" if "nmos" in model else "dd dd"} {model} w=10u l=0.45u
.control
op
let i = abs(i(Vdrain))
echo i = $&i
.endc
.end
"""
    (current,) = need(run(deck, folder / model, "finger", kit.kit_root()), "i")
    return current


def test_slow_corner_against_single_fingers(tmp_path):
    vddio = CORNERS["slow"][4]
    result = driver.measure("dr_driver_hv", FIXTURE, header(tmp_path, "slow"), tmp_path, vddio, kit.kit_root())
    fingers = read_subckt(FIXTURE, "dr_driver_hv")
    n_fingers = len(fingers.instances("sg13_hv_nmos"))
    p_fingers = len(fingers.instances("sg13_hv_pmos"))
    assert (n_fingers, p_fingers) == (12, 42)
    n = one_finger(tmp_path, "slow", "sg13_hv_nmos", vddio, 0.4, vddio)
    p = one_finger(tmp_path, "slow", "sg13_hv_pmos", 0, vddio - 0.4, vddio)
    assert result["ion_n_ma"] == pytest.approx(n_fingers * n * 1e3, rel=0.02)
    assert result["ion_p_ma"] == pytest.approx(p_fingers * p * 1e3, rel=0.02)
