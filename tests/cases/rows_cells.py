"""Two-row cells for the rows generator: small logic with capacitors and an rppd chain, and a larger stress cell."""

from deft_ring.leaf import rows
from deft_ring.leaf.rows import Mos, Resistor, Rows, Slot


def inverter(name, source, sink, fingers=1, p_width=1.0, n_width=0.5):
    """A complementary pair of one finger count, its gates lined up, at the test cells' default widths."""
    return rows.inverter(name, source, sink, p_width, n_width, fingers)


# a -> inverter -> an; nand2(an, b) -> nd with its series node x; nor2(nd, c) -> nr with its series node y;
# a two-finger inverter drives z, which two MOS capacitors load; z reaches out through a four-segment rppd chain
TEST = Rows(
    cell="rows_test",
    slots=(
        inverter("1", "a", "an"),
        Slot(Mos("pna", "pmos", 1.0, 1, "an", ("vdd", "nd")), Mos("nna", "nmos", 1.0, 1, "an", ("nd", "x"))),
        Slot(Mos("pnb", "pmos", 1.0, 1, "b", ("nd", "vdd")), Mos("nnb", "nmos", 1.0, 1, "b", ("x", "vss"))),
        Slot(Mos("pra", "pmos", 2.0, 1, "nd", ("vdd", "y")), Mos("nra", "nmos", 0.5, 1, "nd", ("nr", "vss"))),
        Slot(Mos("prb", "pmos", 2.0, 1, "c", ("y", "nr")), Mos("nrb", "nmos", 0.5, 1, "c", ("vss", "nr"))),
        inverter("2", "nr", "z", fingers=2, p_width=1.5, n_width=0.75),
        Slot(Mos("cp", "pmos", 1.0, 2, "z", ("vdd", "vdd", "vdd")),
             Mos("cn", "nmos", 1.0, 2, "z", ("vss", "vss", "vss"))),
        Slot(n=Resistor("r1", 4, 2.0, 0.5, ("z", "out"))),
    ),
    ports={"a": "left", "b": "left", "c": "right", "out": "right"},
)


def buffer(name, source, sink):
    """A wide two-stage buffer: one finger pair, then six fingers of 3 um over six of 1.5 um."""
    middle = f"{name}m"
    return [inverter(f"{name}1", source, middle),
            inverter(f"{name}2", middle, sink, fingers=6, p_width=3.0, n_width=1.5)]


def nand(name, a, b, out):
    node = f"{name}x"
    return [Slot(Mos(f"p{name}a", "pmos", 1.0, 1, a, ("vdd", out)), Mos(f"n{name}a", "nmos", 1.0, 1, a, (out, node))),
            Slot(Mos(f"p{name}b", "pmos", 1.0, 1, b, (out, "vdd")), Mos(f"n{name}b", "nmos", 1.0, 1, b, (node, "vss")))]


def nor(name, a, b, out):
    node = f"{name}y"
    return [Slot(Mos(f"p{name}a", "pmos", 2.0, 1, a, ("vdd", node)), Mos(f"n{name}a", "nmos", 0.5, 1, a, (out, "vss"))),
            Slot(Mos(f"p{name}b", "pmos", 2.0, 1, b, (node, out)), Mos(f"n{name}b", "nmos", 0.5, 1, b, ("vss", out)))]


# an enable split like a predriver's: en_n and d in from the left, the nand and nor outputs buffered out to the
# right, a filter chain of rppd on the way, and capacitors on the chain's far end
STRESS = Rows(
    cell="rows_stress",
    slots=(
        inverter("e", "en_n", "en"),
        *nand("g", "d", "en", "ng"),
        *nor("h", "d", "en_n", "nh"),
        inverter("i", "ng", "ngi", fingers=2, p_width=1.5, n_width=0.75),
        Slot(n=Resistor("rf", 6, 3.0, 0.5, ("ngi", "f"))),
        Slot(Mos("cfp", "pmos", 2.0, 2, "f", ("vdd", "vdd", "vdd")),
             Mos("cfn", "nmos", 2.0, 2, "f", ("vss", "vss", "vss"))),
        *buffer("bp", "f", "pgate"),
        inverter("j", "nh", "nhi"),
        *buffer("bn", "nhi", "ngate"),
    ),
    ports={"en_n": "left", "d": "left", "pgate": "right", "ngate": "right", "nh": "right"},
)
