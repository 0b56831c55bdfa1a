"""Level shifters of the 3.3 V slice: two cross-coupled hv channels from the vdd-domain split to the hv driver's gates."""

from .rows import Mos, Rows, Slot, draw as draw_rows, inverter

CELL = "dr_levelup"

# pull-downs against the cross-coupled PMOS: at vdd 1.08 V, iovdd 3.6 V, sf and -40 C the hv NMOS gives
# about 39 uA a um at its gate's 1.08 V and the hv PMOS 130 uA a um at l = 1 um, so 6 um beat 1 um by 1.8
PULL_DOWN = 3.0     # one of two fingers
CROSS_WIDTH = 1.0
CROSS_LENGTH = 1.0

# the off force from dr_poc, on the shifter node and on each driver gate
FORCE = 2.0
GATE_FORCE = 2.5    # one of four fingers

# MOS capacitors on the nodes that hold the off state, for power-up and for single-event charge
CAP_LENGTH = 1.0
CAP = 4.0           # one finger


def shifter(k, input_net, input_b, low, high):
    """Cross-coupled pair: input_net high pulls low down and so lifts high."""
    return (
        Slot(Mos(f"P1{k}", "pmosHV", CROSS_WIDTH, 1, high, ("iovdd", low), CROSS_LENGTH),
             Mos(f"N1{k}", "nmosHV", PULL_DOWN, 2, input_net, (low, "iovss", low), 0.45)),
        Slot(Mos(f"P2{k}", "pmosHV", CROSS_WIDTH, 1, low, ("iovdd", high), CROSS_LENGTH),
             Mos(f"N2{k}", "nmosHV", PULL_DOWN, 2, input_b, (high, "iovss", high), 0.45)),
    )


def p_cap(name, node):
    return Mos(name, "pmosHV", CAP, 1, node, ("iovdd", "iovdd"), CAP_LENGTH)


def n_cap(name, node, fingers=1):
    return Mos(name, "nmosHV", CAP, fingers, node, ("iovss",) * (fingers + 1), CAP_LENGTH)


def hv(name, gate, out, p_width, n_width, fingers=1):
    return inverter(name, gate, out, p_width, n_width, fingers, supply="iovdd", ground="iovss", thick=True)


def slots():
    return (
        # pgate channel: pgate_lv high pulls xbp low; three stages from xbp, so pgate follows pgate_lv
        *shifter("P", "pgate_lv", "pgate_lv_b", "xbp", "xp"),
        Slot(p_cap("KI1", "i1"), Mos("HP", "nmosHV", FORCE, 1, "off", ("iovss", "xbp"), 0.45)),
        hv("A", "xbp", "i1", 2.0, 1.0),
        Slot(None, n_cap("CXBP", "xbp")),
        hv("B", "i1", "i2", 4.0, 1.5, 2),
        Slot(None, n_cap("CI2", "i2", 2)),
        Slot(Mos("PC", "pmosHV", 4.0, 12, "i2", ("iovdd", "pgate") * 6 + ("iovdd",), 0.45),
             Mos("NC", "nmosHV", 2.5, 4, "i2", ("iovss", "pgate") * 2 + ("iovss",), 0.45)),
        Slot(Mos("HPG", "pmosHV", 2.0, 5, "off_b", ("iovdd", "pgate") * 3, 0.45), None),

        # ngate channel: ngate_lv high pulls xbn low and lifts xn; two stages from xn, so ngate follows ngate_lv
        *shifter("N", "ngate_lv", "ngate_lv_b", "xbn", "xn"),
        Slot(p_cap("KJ1", "j1"), Mos("HN", "nmosHV", FORCE, 1, "off", ("iovss", "xn"), 0.45)),
        hv("D", "xn", "j1", 4.0, 2.0),
        Slot(None, n_cap("CXN", "xn")),
        Slot(Mos("PE", "pmosHV", 4.0, 4, "j1", ("iovdd", "ngate") * 2 + ("iovdd",), 0.45),
             Mos("NE", "nmosHV", 4.0, 10, "j1", ("iovss", "ngate") * 5 + ("iovss",), 0.45)),
        Slot(None, Mos("HG", "nmosHV", GATE_FORCE, 4, "off", ("iovss", "ngate") * 2 + ("iovss",), 0.45)),
    )


def rows():
    ports = {"pgate_lv": "left", "pgate_lv_b": "left", "ngate_lv": "left", "ngate_lv_b": "left",
             "off": "left", "off_b": "left", "pgate": "right", "ngate": "right"}
    return Rows(cell=CELL, slots=slots(), ports=ports, supply="iovdd", ground="iovss")


def draw(kit):
    return draw_rows(kit, rows())
