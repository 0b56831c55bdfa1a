import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import NO_KIT
from deft_ring.bench.modelcard import (ModelCardError, defaults, esd_forward_voltage, forward_voltage, load_diode,
                                      load_esd, ratio)
from deft_ring.bench.spice import need, run

CASES = Path(__file__).parent / "cases" / "modelcard"


def test_hand_calculation():
    card = load_diode(CASES, "tt", "dhand")

    # 2 um x 5 um gives area 10; two devices share 2 mA; 27 C is tnom, so is needs no scaling
    vt = 1.38064852e-23 * 300.15 / 1.6021766208e-19
    expected = 1.5 * vt * math.log(1e-3 / (1e-15 * 10) + 1) + 1e-3 * 1e3 / 10

    computed = forward_voltage(card, l_um=2.0, w_um=5.0, current_a=2e-3, temp_c=27.0, m=2)
    assert computed == pytest.approx(expected, rel=1e-3)


def test_kit_dantenna_against_ngspice(pdk_root):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    card = load_diode(models, "tt", "dantenna")

    # ngspice 45, .op with 100 mA into X1 a 0 dantenna l=26.5u w=1.26u m=6 at 25 C
    simulated = 87.311804

    computed = forward_voltage(card, l_um=26.5, w_um=1.26, current_a=0.1, temp_c=25.0, m=6)
    assert computed == pytest.approx(simulated, rel=1e-2)


@pytest.mark.parametrize("process, temp, device, nodes, units, current", [
    ("ss", 125.0, "diodevss_2kv", "a 0 a", 6, 0.1),
    ("ff", -40.0, "diodevdd_2kv", "0 a 0", 1, 0.01),
])
def test_kit_esd_unit_against_ngspice(pdk_root, tmp_path, process, temp, device, nodes, units, current):
    kit_root = pdk_root / "ihp-sg13g2"
    models = kit_root / "libs.tech" / "ngspice" / "models"
    card = load_esd(models, process, device)
    size = defaults(card)

    # the third terminal shares a node with the junction's rail, so the substrate diode sits at zero bias
    deck = f"""{device} alone
.lib {models}/cornerDIO.lib dio_{process}
.temp {temp}
X1 {nodes} {device} DEV_A={size["dev_a"]} DEV_P={size["dev_p"]} m={units}
I1 0 a DC {current}
.control
op
let v = v(a)
echo v = $&v
.endc
.end
"""
    (simulated,) = need(run(deck, tmp_path, device, kit_root), "v")
    computed = esd_forward_voltage(card, [(size["dev_a"], size["dev_p"], units)], current, temp)
    assert computed == pytest.approx(simulated, rel=1e-4)

    # a factor of 2 in area lies far outside that tolerance
    doubled = esd_forward_voltage(card, [(2 * size["dev_a"], size["dev_p"], units)], current, temp)
    assert abs(doubled / simulated - 1) > 100e-4


def test_esd_unit_is_its_pad_junction():
    card = load_esd(CASES, "tt", "desd")
    (junction,) = card.elements
    assert (junction.name, junction.anode, junction.cathode) == ("D1", "vss", "pad")
    assert (defaults(card)["dev_a"], defaults(card)["dev_p"]) == (20.0, 40.0)


@pytest.mark.parametrize("process, device, names", [
    ("tt", "dmissing", ("cornerDIO.lib", "dmissing", "not found")),
    ("ss", "desd", ("cornerDIO.lib", "absent.lib")),
    ("ff", "desd_garbled", ("garbled.lib", "3.5.0")),
    ("tt", "dtwice", ("esd.lib", "2 diodes on pad")),
    ("tt", "dunsized", ("esd.lib", "no parameter dev_a")),
    ("tt", "dhand", ("diodes.lib", "expected vdd pad vss")),
])
def test_broken_esd_cards(process, device, names):
    with pytest.raises(ModelCardError) as error:
        load_esd(CASES, process, device)
    for name in names:
        assert name in str(error.value)


# one test of each file that reads the kit, through the conftest fixture or its helper
WITHOUT_KIT = (
    "tests/test_modelcard.py::test_kit_dantenna_against_ngspice",
    "tests/test_diode_bench.py::test_bench_on_the_fixture",
    "tests/test_resistance.py::test_hand_sum_by_hand",
    "tests/test_review.py::test_r12_rppd_heads_stay_under_two_percent_of_eight_squares",
    "tests/test_esd_drc.py::test_missing_gds",
    "tests/test_edge.py::test_missing_gds",
    "tests/test_kit.py::test_real_kit",
)


def test_missing_pdk_root_fails():
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment["COLUMNS"] = "1000"
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rfEs", "-p", "no:cacheprovider", *WITHOUT_KIT],
                          cwd=Path(__file__).parent.parent, env=environment, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 1, done.stdout + done.stderr
    for test in WITHOUT_KIT:
        assert f"ERROR {test} - Failed: {NO_KIT}" in done.stdout
    assert f"{len(WITHOUT_KIT)} errors" in done.stdout
    assert "passed" not in done.stdout and "skipped" not in done.stdout


def test_ratio_limits():
    computed = 6.7
    assert ratio(1.1001 * computed, computed) > 1.1
    assert ratio(1.0999 * computed, computed) <= 1.1
    assert ratio(0.8999 * computed, computed) < 0.9
    assert ratio(0.9001 * computed, computed) >= 0.9
    for bad in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(ValueError):
            ratio(1.0, bad)


@pytest.mark.parametrize("process, device, names", [
    ("ss", "dhand", ("cornerDIO.lib", "absent.lib")),
    ("ff", "dgarbled", ("garbled.lib", "1.0.0e3")),
    ("tt", "dorphan", ("diodes.lib", "dnowhere")),
])
def test_broken_cards(process, device, names):
    with pytest.raises(ModelCardError) as error:
        load_diode(CASES, process, device)
    for name in names:
        assert name in str(error.value)


def test_folder_without_corner_file(tmp_path):
    with pytest.raises(ModelCardError, match="cornerDIO.lib"):
        load_diode(tmp_path, "tt", "dantenna")
