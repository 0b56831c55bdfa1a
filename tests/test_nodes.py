from pathlib import Path

import pytest

from corners import header
from deft_ring import kit
from deft_ring.bench import nodes
from deft_ring.bench.spice import BenchError

FIXTURES = Path(__file__).parent / "fixtures"
VDD = 1.2
VDDIO = 3.3

# a at vdd through 100 kOhm, b at ground through 1 MOhm: a has 10 + 5 fF, b 5 + 20 fF
NETWORK = """.subckt net a b vdd vss
R1 a vdd 100k
C1 a vss 10f
C2 a b 5f
R2 b vss 1Meg
C3 b vss 20f
.ends net
"""


@pytest.fixture
def network(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETWORK)
    return path


def test_capacitances_by_hand(tmp_path, network):
    result = nodes.capacitances(network, "net", {}, header(tmp_path, "typ"), tmp_path, VDD, kit.kit_root(),
                                nodes=["a", "b"])
    (level_a, cap_a), (level_b, cap_b) = result["a"], result["b"]
    assert level_a == pytest.approx(VDD, abs=1e-3) and level_b == pytest.approx(0.0, abs=1e-3)
    assert cap_a == pytest.approx(15e-15, rel=0.01)
    assert cap_b == pytest.approx(25e-15, rel=0.01)


def test_a_node_the_cell_lacks_fails(tmp_path, network):
    with pytest.raises(BenchError, match="no node c"):
        nodes.capacitances(network, "net", {}, header(tmp_path, "typ"), tmp_path, VDD, kit.kit_root(),
                           nodes=["a", "c"])


def test_a_drive_on_no_port_fails(tmp_path, network):
    with pytest.raises(BenchError, match="no port clk"):
        nodes.capacitances(network, "net", {"clk": [(0, 1.0)]}, header(tmp_path, "typ"), tmp_path, VDD,
                           kit.kit_root())


def test_a_node_without_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt bare a vdd vss\nR1 a m 1k\nR2 m vss 1k\n.ends bare\n")
    with pytest.raises(BenchError, match="not a capacitance"):
        nodes.capacitances(path, "bare", {"a": [(0, 1.0)]}, header(tmp_path, "typ"), tmp_path, VDD,
                           kit.kit_root(), nodes=["m"])


def test_enable_latch_held_off(tmp_path):
    """The latch holds off after its reset and load: x0 and x2 low, x1 and x3 high, en low."""
    result = nodes.capacitances(FIXTURES / "dr_enable_latch.extracted.spice", "dr_enable_latch",
                                nodes.OFF_STATES["dr_enable_latch"], header(tmp_path, "typ"), tmp_path, VDD,
                                kit.kit_root())
    levels = {node: level for node, (level, _) in result.items()}
    assert levels["x0"] < 0.1 and levels["x2"] < 0.1 and levels["en"] < 0.1
    assert levels["x1"] > VDD - 0.1 and levels["x3"] > VDD - 0.1
    assert not any(node.startswith(nodes.UNNAMED) for node in result)
    assert result["en_rc"][1] > 50e-15


def test_level_shifters_held_off(tmp_path):
    """With the split off and dr_poc idle, pgate sits at iovdd and ngate at iovss, each shifter's low node low."""
    result = nodes.capacitances(FIXTURES / "dr_levelup.extracted.spice", "dr_levelup",
                                nodes.OFF_STATES["dr_levelup"], header(tmp_path, "typ"), tmp_path, VDD,
                                kit.kit_root(), supplies={"vdd": VDD, "iovdd": VDDIO}, ground="iovss")
    levels = {node: level for node, (level, _) in result.items()}
    assert levels["pgate"] > VDDIO - 0.1 and levels["ngate"] < 0.1
    assert levels["xbp"] < 0.1 and levels["xn"] < 0.1
    assert "iovdd" not in result and "off" not in result


def test_a_drive_on_a_rail_without_supply_fails(tmp_path, network):
    with pytest.raises(BenchError, match="no supply"):
        nodes.capacitances(network, "net", {"a": ("iovdd", [(0, 1.0)])}, header(tmp_path, "typ"), tmp_path, VDD,
                           kit.kit_root(), nodes=["b"])


def test_a_cell_without_its_ground_fails(tmp_path, network):
    with pytest.raises(BenchError, match="no ground port iovss"):
        nodes.capacitances(network, "net", {}, header(tmp_path, "typ"), tmp_path, VDD, kit.kit_root(),
                           nodes=["a"], ground="iovss")
