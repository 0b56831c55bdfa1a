"""Power-on control: an iovdd-domain detector of vdd that holds the 3.3 V driver off while vdd is low."""

from .rows import Mos, Rows, Slot, draw as draw_rows, inverter

CELL = "dr_poc"

# the pull-up of d: two diode-connected hv PMOS over one gated by vdd, so that with vdd up each takes a
# third of iovdd - vdd and the stack carries tens of nA, while with vdd at 0 it carries a few uA
STACK = 4.0         # one of two fingers
STACK_LENGTH = 0.5

# the sense NMOS against the stack as vdd falls, and against the feedback PMOS as vdd rises
SENSE = 2.5         # one of four fingers
FEEDBACK = 0.5
FEEDBACK_LENGTH = 1.0

# MOS capacitors that bring the detector up in its off state when iovdd comes up with vdd at 0; the one on
# d is small, because d's capacitance sets how far vdd falls below the trip point before off rises
CAP = 4.0
D_CAP = 1.0
CAP_LENGTH = 1.0


def hv(name, gate, out, p_width, n_width):
    return inverter(name, gate, out, p_width, n_width, supply="iovdd", ground="iovss", thick=True)


def slots():
    return (
        Slot(Mos("S1", "pmosHV", STACK, 2, "s1", ("iovdd", "s1", "iovdd"), STACK_LENGTH),
             Mos("ND", "nmosHV", SENSE, 4, "vdd", ("iovss", "d") * 2 + ("iovss",), 0.45)),
        Slot(Mos("S2", "pmosHV", STACK, 2, "s2", ("s1", "s2", "s1"), STACK_LENGTH),
             Mos("CH", "nmosHV", CAP, 1, "off_b", ("iovss", "iovss"), CAP_LENGTH)),
        Slot(Mos("SG", "pmosHV", STACK, 2, "vdd", ("s2", "d", "s2"), STACK_LENGTH), None),
        Slot(Mos("PF", "pmosHV", FEEDBACK, 1, "off_b", ("iovdd", "d"), FEEDBACK_LENGTH), None),
        Slot(Mos("CD", "pmosHV", D_CAP, 1, "d", ("iovdd", "iovdd"), CAP_LENGTH), None),
        hv("H", "d", "off_b", 1.0, 1.0),
        hv("O", "off_b", "off", 2.0, 1.0),
        Slot(Mos("KO", "pmosHV", CAP, 1, "off", ("iovdd", "iovdd"), CAP_LENGTH), None),
    )


def rows():
    return Rows(cell=CELL, slots=slots(), ports={"vdd": "left", "off": "right", "off_b": "right"},
                supply="iovdd", ground="iovss")


def draw(kit):
    return draw_rows(kit, rows())
