import pytest

from deft_ring import kit
from deft_ring.kit import KitError

from conftest import CASES


def line_of(case, text):
    lines = (CASES / case).read_text().splitlines()
    return next(number for number, line in enumerate(lines, 1) if line.strip() == text)


# real kit

def test_real_kit(pdk_root):
    found = kit.load(pdk_root=pdk_root)
    assert found.slice_height == 180
    assert found.default_pitch == 80
    assert found.site_width == 1
    assert found.bands["iovss"]["Metal3"] == [(7, 32.5), (34.5, 60), (126, 134)]
    assert found.bands["iovdd"]["Metal3"] == [(66, 91.5), (93.5, 119)]
    assert found.bands["vdd"]["Metal3"] == [(160, 178)]
    assert found.bands["vss"]["Metal3"] == [(140, 158)]
    assert (found.core_pin_layer, found.core_pin_stub_layer) == ("Metal2", "Metal3")
    assert found.pad_pin == kit.Rect(5, 0, 75, 3)
    assert found.rule("M1_b") == 0.18
    assert found.layer("Metal1.pin") == (8, 2)
    assert found.layer("Metal1") == (8, 0)


def test_rule_missing_or_text(pdk_root):
    found = kit.load(pdk_root=pdk_root)
    with pytest.raises(KitError, match="rule M9_z is not in the SG13_dev rule table"):
        found.rule("M9_z")
    with pytest.raises(KitError, match="rule techName is not a number"):
        found.rule("techName")


def test_layer_missing(pdk_root):
    with pytest.raises(KitError, match="layer Metal9.drawing is not in"):
        kit.load(pdk_root=pdk_root).layer("Metal9")


# wrong kit or root

def test_nokit():
    with pytest.raises(KitError, match="kit nokit is not supported.*ihp-sg13g2"):
        kit.load("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.load()


def test_no_kit_under_root(tmp_path):
    with pytest.raises(KitError, match="no ihp-sg13g2 under PDK_ROOT"):
        kit.load(pdk_root=tmp_path)


def test_lef_missing(fake_pdk):
    root = fake_pdk(lef=None)
    with pytest.raises(KitError, match="IO LEF is missing: .*sg13g2_io.lef"):
        kit.load(pdk_root=root)


# small and damaged LEFs

def test_small_lef(fake_pdk):
    found = kit.load(pdk_root=fake_pdk())
    assert (found.slice_height, found.default_pitch, found.site_width) == (180, 80, 1)
    # the 126 um band comes first in the file
    assert found.bands["iovss"]["Metal3"] == [(7, 32.5), (126, 134)]
    assert found.pad_pin_layers == ["Metal2", "Metal3"]


@pytest.mark.parametrize("case, text, why", [
    ("size_word.lef", "SIZE 80.000 BY tall ;", "unreadable SIZE"),
    ("rect_three.lef", "RECT 5.000 0.000 75.000 ;", "unreadable RECT"),
    ("macro_unclosed.lef", "MACRO sg13g2_IOPadInOut16mA", "MACRO inside MACRO sg13g2_IOPadIn, which has no END"),
    ("end_mismatch.lef", "END sg13g2_IOPadInOut4mA", "END sg13g2_IOPadInOut4mA does not close MACRO sg13g2_IOPadInOut16mA"),
    ("macro_no_name.lef", "MACRO", "MACRO without a name"),
    ("pin_open.lef", "END sg13g2_IOPadInOut16mA", "END sg13g2_IOPadInOut16mA while PIN pad is open"),
    ("macro_twice.lef", "MACRO sg13g2_IOPadInOut16mA  # again", "second MACRO sg13g2_IOPadInOut16mA"),
])
def test_garbled_line(fake_pdk, case, text, why):
    with pytest.raises(KitError) as error:
        kit.load(pdk_root=fake_pdk(case))
    assert f"sg13g2_io.lef:{line_of(case, text)}: {why}" in str(error.value)


@pytest.mark.parametrize("case, inside", [
    ("cut_in_macro.lef", "MACRO sg13g2_IOPadInOut16mA"),
    ("cut_in_pin.lef", "PIN c2p of MACRO sg13g2_IOPadInOut16mA"),
    ("cut_in_site.lef", "SITE sg13g2_ioSite"),
])
def test_cut_off(fake_pdk, case, inside):
    last = len((CASES / case).read_text().splitlines())
    with pytest.raises(KitError) as error:
        kit.load(pdk_root=fake_pdk(case))
    assert f"sg13g2_io.lef:{last}: the file ends inside {inside}" in str(error.value)


@pytest.mark.parametrize("case, why", [
    ("site_zero.lef", "SITE sg13g2_ioSite has width 0 um"),
    ("core_no_stub.lef", "core pins ('c2p', 'p2c') need a stub on exactly one other layer, found []"),
    ("pad_uneven.lef", "PIN pad of sg13g2_IOPadInOut16mA differs between layers"),
])
def test_unusable_lef(fake_pdk, case, why):
    with pytest.raises(KitError) as error:
        kit.load(pdk_root=fake_pdk(case))
    assert "sg13g2_io.lef: " + why in str(error.value)


# rule table

@pytest.mark.parametrize("case, why", [
    ("rules_no_m1b.json", "techParams has no rule M1_b"),
    ("rules_text_m1b.json", "rule M1_b in techParams is not a number: '0.18'"),
    ("rules_true_m1b.json", "rule M1_b in techParams is not a number: True"),
    ("rules_list.json", "techParams is a list, not a table of rules"),
])
def test_rule_table(fake_pdk, case, why):
    with pytest.raises(KitError) as error:
        kit.load(pdk_root=fake_pdk(rules=case))
    assert "sg13g2_tech.json: " + why in str(error.value)
