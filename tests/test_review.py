import pytest

from conftest import pdk_root_path
from deft_ring.bench import modelcard
from deft_ring.bench.spice import need, run
from deft_ring.leaf import diode_pair

RPPD_SHEET = 260.0


@pytest.fixture(scope="module")
def kit_root():
    return pdk_root_path() / "ihp-sg13g2"


def models(kit_root):
    return kit_root / "libs.tech" / "ngspice" / "models"


def rppd_ohms(kit_root, folder, length_um):
    deck = f"""rppd alone, typical
.lib {models(kit_root)}/cornerRES.lib res_typ
.temp 25
XR1 a 0 0 rppd w=2u l={length_um}u b=0
Va a 0 DC 1
.control
op
let r = 1 / abs(i(Va))
echo r = $&r
.endc
.end
"""
    (r,) = need(run(deck, folder, f"rppd_{length_um}", kit_root), "r")
    return r


def test_r12_rppd_heads_stay_under_two_percent_of_eight_squares(kit_root, tmp_path):
    body = RPPD_SHEET * 16 / 2
    heads = rppd_ohms(kit_root, tmp_path, 16) - body
    assert 0 < heads < 0.02 * body


def test_r12_two_squares_used_most_of_the_margin(kit_root, tmp_path):
    body = RPPD_SHEET * 4 / 2
    heads = rppd_ohms(kit_root, tmp_path, 4) - body
    assert heads > 0.05 * body


def kit_diode_volts(kit_root, folder, device, length, width, m, current):
    deck = f"""{device} alone, typical
.lib {models(kit_root)}/cornerDIO.lib dio_tt
.temp 25
X1 a 0 {device} l={length:.6e} w={width:.6e} m={m}
I1 0 a DC {current}
.control
op
let v = v(a)
echo v = $&v
.endc
.end
"""
    (v,) = need(run(deck, folder, device, kit_root), "v")
    return v


@pytest.mark.parametrize("length, width, at_10ma, at_1a", [(80, 40, 1.2, 50), (40, 20, 1.2, 50)])
def test_r2_old_limits_fail_diodes_that_fit(kit_root, length, width, at_10ma, at_1a):
    card = modelcard.load_diode(models(kit_root), "tt", "dantenna")
    assert modelcard.forward_voltage(card, length, width, 0.01, 25) > at_10ma
    assert modelcard.forward_voltage(card, length, width, 1.0, 25) > at_1a


@pytest.mark.parametrize("device", ["dantenna", "dpantenna"])
def test_r2_model_card_rule_passes_the_drawn_diode_and_fails_a_lost_scale(kit_root, tmp_path, device):
    pair = diode_pair.PRIMARY
    card = modelcard.load_diode(models(kit_root), "tt", device)
    expected = modelcard.forward_voltage(card, pair.stripe_length, pair.stripe_width, 0.1, 25, m=pair.stripes)
    drawn = kit_diode_volts(kit_root, tmp_path, device, pair.stripe_length * 1e-6, pair.stripe_width * 1e-6,
                            pair.stripes, 0.1)
    assert 0.9 <= modelcard.ratio(drawn, expected) <= 1.1
    scaled = kit_diode_volts(kit_root, tmp_path, device, pair.stripe_length * 1e-6, pair.stripe_width * 1e-18,
                             pair.stripes, 0.1)
    assert modelcard.ratio(scaled, expected) > 1.1
