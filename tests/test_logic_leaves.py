from collections import Counter
from pathlib import Path

import pytest

from drawn import labels
from deft_ring import kit
from deft_ring.bench.spice import logical_lines
from deft_ring.leaf import enable_latch, levelup, poc, predriver, rows

CELLS = Path(__file__).parent.parent / "cells"
LEAVES = {
    "dr_enable_latch": enable_latch.ROWS,
    "dr_predriver": predriver.rows(predriver.LV),
    "dr_predriver_ls": predriver.rows(predriver.SPLIT),
    "dr_levelup": levelup.rows(),
    "dr_poc": poc.rows(),
}


def devices(text, cell):
    """Ports and devices of a subcircuit, each device as its model, sizes and nets, source and drain unordered."""
    ports, found, inside = None, Counter(), False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            nets = [w for w in words[1:] if "=" not in w]
            sizes = tuple(sorted(w for w in words[1:] if "=" in w))
            model = nets.pop()
            if model == "rppd":
                found[(model, sizes, frozenset(nets[:2]), nets[2])] += 1
            else:
                drain, gate, source, bulk = nets
                found[(model, sizes, frozenset((drain, source)), gate, bulk)] += 1
    return ports, found


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_generator_holds_the_schematic(cell):
    """The generator's devices are the hand-written schematic's, up to the rppd chain's inner net names."""
    hand_ports, hand = devices((CELLS / f"{cell}.spice").read_text(), cell)
    drawn_ports, drawn = devices(rows.spice(LEAVES[cell]), cell)
    assert hand_ports == drawn_ports

    def plain(counter):
        return Counter({key: n for key, n in counter.items() if key[0] != "rppd"})

    assert plain(hand) == plain(drawn)
    assert sum(n for key, n in hand.items() if key[0] == "rppd") == sum(n for key, n in drawn.items()
                                                                       if key[0] == "rppd")


@pytest.fixture(scope="module")
def drawn():
    loaded = kit.load()
    return {cell: rows.draw(loaded, definition) for cell, definition in LEAVES.items()}


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_ports_are_labelled(drawn, cell):
    definition = LEAVES[cell]
    assert {text for text, _ in labels(drawn[cell])} == set(definition.ports) | {definition.supply, definition.ground}


@pytest.mark.parametrize("cell", ["dr_predriver", "dr_levelup"])
def test_gate_outputs_on_the_right(drawn, cell):
    canvas = drawn[cell]
    right = canvas.bbox().right
    for net in ("pgate", "ngate"):
        (metal, pin), = canvas.ports[net]
        assert metal == "Metal2" and pin.right == pytest.approx(right)


def test_split_is_the_predriver_without_its_buffers():
    _, split = devices(rows.spice(predriver.rows(predriver.SPLIT)), "dr_predriver_ls")
    _, full = devices(rows.spice(predriver.rows(predriver.LV)), "dr_predriver")
    stages = 2 * len(predriver.LV.buffers)
    complements = 2 if predriver.SPLIT.complements else 0
    assert not predriver.SPLIT.buffers
    assert sum(split.values()) == sum(full.values()) - 2 * stages + 2 * complements


def test_split_puts_out_each_sense_for_the_level_shifters():
    ports, found = devices(rows.spice(predriver.rows(predriver.SPLIT)), "dr_predriver_ls")
    assert {"pgate_lv_b", "ngate_lv_b"} <= set(ports)
    assert ("sg13_lv_nmos", ("l=0.13u", "w=1u"), frozenset(("pgate_lv_b", "vss")), "pgate_lv", "vss") in found



def test_poc_senses_vdd_at_gates_only():
    _, found = devices(rows.spice(poc.rows()), "dr_poc")
    for key in found:
        if key[0].startswith("sg13_"):
            assert "vdd" not in key[2]
