from pathlib import Path

import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import schmitt
from deft_ring.bench.spice import BenchError, need, run

FIXTURE = Path(__file__).parent / "fixtures" / "dr_schmitt_hv.extracted.spice"
VDD, VDDIO = 1.2, 3.3


def printed(low=0.0, high=VDD):
    return {"vt_rise": 1.8, "vt_fall": 1.3, "p2c_low": low, "p2c_high": high}


def test_hysteresis_over_iovdd():
    result = schmitt.figures(printed(), VDD, VDDIO)
    assert result["hysteresis_v"] == pytest.approx(0.5)
    assert result["hysteresis_pct"] == pytest.approx(100 * 0.5 / 3.3)


@pytest.mark.parametrize("low, high, fails", [
    (0.1 * VDD - 1e-3, VDD, False), (0.1 * VDD + 1e-3, VDD, True),
    (0.0, 0.9 * VDD + 1e-3, False), (0.0, 0.9 * VDD - 1e-3, True),
])
def test_p2c_must_swing_rail_to_rail(low, high, fails):
    if fails:
        with pytest.raises(BenchError, match="rail to rail"):
            schmitt.figures(printed(low, high), VDD, VDDIO)
    else:
        schmitt.figures(printed(low, high), VDD, VDDIO)


def test_missing_threshold_fails():
    values = printed()
    del values["vt_fall"]
    with pytest.raises(BenchError, match="vt_fall"):
        schmitt.figures(values, VDD, VDDIO)


def dc_thresholds(folder, corner):
    """A second simulation: DC sweeps up and down, each continuing from the last point."""
    _, _, _, vdd, vddio = CORNERS[corner]
    deck = f"""Schmitt thresholds from DC sweeps
.include {header(folder, corner)}
.include {FIXTURE}
X1 rxin p2c iovdd vdd 0 dr_schmitt_hv
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
Vin rxin 0 0
.control
dc Vin 0 {vddio} 1m
meas dc up find v(rxin) when v(p2c)={vdd / 2} rise=1
echo up = $&up
dc Vin {vddio} 0 -1m
meas dc down find v(rxin) when v(p2c)={vdd / 2} fall=1
echo down = $&down
.endc
.end
"""
    return need(run(deck, folder / "dc", "dc", kit.kit_root()), "up", "down")


def test_thresholds_against_dc_sweeps(tmp_path):
    _, _, _, vdd, vddio = CORNERS["typ"]
    result = schmitt.measure("dr_schmitt_hv", FIXTURE, header(tmp_path, "typ"), tmp_path, vdd, vddio,
                             kit.kit_root())
    up, down = dc_thresholds(tmp_path, "typ")
    assert result["vt_rise_v"] == pytest.approx(up, abs=0.01)
    assert result["vt_fall_v"] == pytest.approx(down, abs=0.01)
    assert result["hysteresis_pct"] == pytest.approx(100 * (up - down) / vddio, abs=0.5)
