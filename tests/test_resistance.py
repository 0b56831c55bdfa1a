import pytest

from conftest import pdk_root_path
from deft_ring import kit as kitreader
from deft_ring.bench import resistance
from deft_ring.bench.spice import BenchError
from cases import resistor_layouts


@pytest.fixture(scope="module")
def kit():
    return kitreader.load(pdk_root=pdk_root_path())


def test_hand_sum_by_hand(kit, tmp_path):
    gds = resistor_layouts.draw(kit, tmp_path / "case.gds")
    terms = resistance.hand_sum(gds, "res_case", kit)
    by_hand = 8 * 260.0 + (6 / 2) * 0.088 + (3 / 1) * 0.088
    assert [round(t.squares, 6) for t in terms] == [8.0, 3.0, 3.0]
    assert sum(t.ohms for t in terms) == pytest.approx(by_hand, rel=1e-9)


def test_body_across_is_still_long_over_short(kit, tmp_path):
    gds = resistor_layouts.draw(kit, tmp_path / "case.gds", body=(0, 0, 16, 2))
    assert resistance.hand_sum(gds, "res_case", kit)[0].squares == pytest.approx(8.0)


def test_ratio_just_past_each_limit():
    assert 1.1001 > 1.1 and 0.8999 < 0.9
    terms = [resistance.Term("body", 8, 260.0)]
    hand = sum(t.ohms for t in terms)
    for simulated, inside in ((1.1001 * hand, False), (1.0999 * hand, True),
                              (0.8999 * hand, False), (0.9001 * hand, True)):
        assert (0.9 <= simulated / hand <= 1.1) is inside


def test_missing_layout_fails(kit, tmp_path):
    with pytest.raises(BenchError, match="layout missing"):
        resistance.hand_sum(tmp_path / "none.gds", "res_case", kit)


def test_missing_label_fails(kit, tmp_path):
    gds = resistor_layouts.draw(kit, tmp_path / "case.gds", label_pad=False)
    with pytest.raises(BenchError, match="one pad label"):
        resistance.hand_sum(gds, "res_case", kit)


def test_bent_lead_is_refused(kit, tmp_path):
    gds = resistor_layouts.draw(kit, tmp_path / "case.gds", lead_shape="ell")
    with pytest.raises(BenchError, match="rectangular Metal2 lead"):
        resistance.hand_sum(gds, "res_case", kit)


def test_missing_body_fails(kit, tmp_path):
    gds = resistor_layouts.draw(kit, tmp_path / "case.gds", body=(0, 0, 0, 0))
    with pytest.raises(BenchError, match="PolyRes body"):
        resistance.hand_sum(gds, "res_case", kit)
