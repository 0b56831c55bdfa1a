import math
from pathlib import Path

import pytest

from conftest import pdk_root_path
from deft_ring.bench import diode, modelcard
from deft_ring.bench.spice import BenchError, read_subckt

FIXTURE = Path(__file__).parent / "fixtures" / "dr_diode_pn.extracted.spice"
FIRST_DN = "X$7 iovdd pad iovss diodevss_2kv m=1"


@pytest.fixture(scope="module")
def cards():
    models = pdk_root_path() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return {device: modelcard.load_esd(models, "tt", device) for _, device, _, _ in diode.DIODES}


def edited(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert old in text
    netlist = tmp_path / "edited.spice"
    netlist.write_text(text.replace(old, new, 1))
    return read_subckt(netlist, "dr_diode_pn")


# instances and the deck a kind keeps

def test_unit_is_written_with_the_kit_junction(cards):
    card = cards["diodevss_2kv"]
    unit = diode.units(read_subckt(FIXTURE, "dr_diode_pn"), card, "pad")[0]
    sizes = modelcard.defaults(card)
    assert (unit.area, unit.perimeter, unit.multiplier) == (sizes["dev_a"], sizes["dev_p"], 1.0)
    assert diode.unit_instance(unit) == (f"X$7 iovdd pad iovss diodevss_2kv DEV_A={sizes['dev_a']:.6e} "
                                         f"DEV_P={sizes['dev_p']:.6e} m=1")


def test_unit_keeps_its_own_size(tmp_path, cards):
    subckt = edited(tmp_path, FIRST_DN, "X$7 iovdd pad iovss diodevss_2kv DEV_A=70 m=2")
    unit = diode.units(subckt, cards["diodevss_2kv"], "pad")[0]
    assert (unit.area, unit.multiplier) == (70.0, 2.0)
    assert diode.unit_instance(unit).endswith("DEV_A=7.000000e+01 DEV_P=5.808000e+01 m=2")


@pytest.mark.parametrize("tag, device, other", [("dn", "diodevss_2kv", "diodevdd_2kv"),
                                                ("dp", "diodevdd_2kv", "diodevss_2kv")])
def test_deck_keeps_one_kind_and_the_wiring(cards, tag, device, other):
    subckt = read_subckt(FIXTURE, "dr_diode_pn")
    kept = diode.units(subckt, cards[device], "pad")
    text = diode.alone(subckt, kept, f"alone_{device}")
    assert text.count(f" {device} DEV_A=") == 6 and other not in text
    assert text.count("\nCext_") == 5


def test_third_terminal_holds_the_substrate_diode_at_zero(cards):
    dn = diode.terminals(cards["diodevss_2kv"], "iovss", "pad", "pad")
    dp = diode.terminals(cards["diodevdd_2kv"], "pad", "iovdd", "pad")
    assert dn == {"iovss": "a", "pad": "0", "iovdd": "a"}
    assert dp == {"pad": "a", "iovdd": "0", "iovss": "0"}


def test_junction_the_wrong_way_round_is_refused(cards):
    with pytest.raises(BenchError, match="not from pad to iovss"):
        diode.terminals(cards["diodevss_2kv"], "pad", "iovss", "pad")


# netlists the bench refuses

def test_kind_without_units_fails(tmp_path, cards):
    text = "\n".join(line for line in FIXTURE.read_text().splitlines() if "diodevss_2kv" not in line)
    netlist = tmp_path / "no_dn.spice"
    netlist.write_text(text + "\n")
    subckt = read_subckt(netlist, "dr_diode_pn")
    assert diode.units(subckt, cards["diodevdd_2kv"], "pad")
    with pytest.raises(BenchError, match="no diodevss_2kv in the extracted netlist"):
        diode.units(subckt, cards["diodevss_2kv"], "pad")


@pytest.mark.parametrize("line, message", [
    ("X$7 iovdd pad diodevss_2kv m=1", "is on iovdd pad"),
    ("X$7 pad iovdd iovss diodevss_2kv m=1", "is on pad iovdd iovss"),
    ("X$7 iovdd pad iovss diodevss_2kv m=one", "has m=one"),
    ("X$7 iovdd pad iovss diodevss_2kv DEV_A=-35", "has DEV_A=-35"),
    ("X$7 iovdd pad iovss diodevss_2kv w=1.26u", "has parameter w"),
])
def test_garbled_instance_fails(tmp_path, cards, line, message):
    subckt = edited(tmp_path, FIRST_DN, line)
    with pytest.raises(BenchError, match=message):
        diode.units(subckt, cards["diodevss_2kv"], "pad")


def test_unexpected_device_is_refused(tmp_path, cards):
    subckt = edited(tmp_path, "X$1 iovdd pad iovss diodevdd_2kv m=1", "X$1 pad iovdd iovss sg13_lv_nmos m=1")
    kept = diode.units(subckt, cards["diodevss_2kv"], "pad")
    with pytest.raises(BenchError, match="does not expect"):
        diode.alone(subckt, kept, "alone")


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_subckt(tmp_path / "none.spice", "dr_diode_pn")
    cut = tmp_path / "cut.spice"
    cut.write_text(FIXTURE.read_text().replace(".ENDS dr_diode_pn", ""))
    with pytest.raises(BenchError, match="no complete"):
        read_subckt(cut, "dr_diode_pn")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FIXTURE.read_text().replace("Cext_1 ", "Qext_1 ", 1))
    with pytest.raises(BenchError, match="does not know"):
        read_subckt(garbled, "dr_diode_pn")


# the bench

def test_bench_on_the_fixture(pdk_root, tmp_path, monkeypatch, capsys):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerDIO.lib dio_tt\n.temp 25\n")
    for name, value in (("SIGNOFF_NETLIST", FIXTURE), ("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, str(value))
    assert diode.main(["--cell", "dr_diode_pn"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    for tag in ("dn", "dp"):
        assert 0.9 <= printed[f"{tag}_dc_ratio"] <= 1.1
        assert 0.9 <= printed[f"{tag}_peak_ratio"] <= 1.1

    # by hand, diodevss_mod of sg13g2_esd.lib at 25 C: six units of 35 um2, is and ikf scaled by the
    # area, is by the temperature from tnom = 27 C (eg = 1.17, xti = 3, n = 1.03), the knee solved for
    # 100 mA, and rs = 200 Ohm um2 over the area; isr adds well under 0.1 mV here and is left out
    area, current = 6 * 35.0, 0.1
    kelvin, nominal = 298.15, 300.15
    vt = 1.38064852e-23 * kelvin / 1.6021766208e-19
    saturation = 9.017e-19 * area * math.exp((kelvin / nominal - 1) * 1.17 / (1.03 * vt)
                                             + 3 / 1.03 * math.log(kelvin / nominal))
    knee = 1.754e-4 * area
    root = (current / knee + math.sqrt((current / knee) ** 2 + 4 * current / knee)) / 2
    ideal = knee * root ** 2
    by_hand = 1.03 * vt * math.log(ideal / saturation + 1) + current * 200 / area
    assert printed["dn_vf_card"] == pytest.approx(by_hand, rel=1e-4)
    assert printed["dn_vf_dc"] == pytest.approx(by_hand, rel=1e-3)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert diode.main(["--cell", "dr_diode_pn"]) == 2
