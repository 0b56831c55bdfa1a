"""Enable latch: a DICE latch with split le buffers and an asynchronous reset, then the transient filter."""

from .rows import Mos, Resistor, Rows, Slot, draw as draw_rows, inverter

CELL = "dr_enable_latch"

# the filter's time constant: six rppd segments of 0.5 by 2.9 um (about 9 kOhm) into two MOS capacitors
# of 2 x 1.6 by 2 um, one of each type, so that their sum stays near flat from rail to rail
SEGMENTS = 6
SEGMENT_LENGTH = 2.9
SEGMENT_WIDTH = 0.5
CAP_WIDTH = 1.6
CAP_LENGTH = 2.0

# DICE storage devices, weak against the pass gates that write them
DICE_P = 0.5
DICE_N = 0.3

# C-element and its reset
ELEMENT_P = 3.0
ELEMENT_N = 1.5
FOOT = 3.0


def dice(k):
    """Storage node x<k>: its PMOS gated by the node before, its NMOS by the node after.

    The pair shares a gate net with another node's device, so that the slot's gates line up.
    """
    p_gate, n_owner = f"x{(k - 1) % 4}", (k + 2) % 4
    return Slot(Mos(f"PX{k}", "pmos", DICE_P, 1, p_gate, ("vdd", f"x{k}")),
                Mos(f"NX{n_owner}", "nmos", DICE_N, 1, p_gate, (f"x{n_owner}", "vss")))


def slots():
    # each pass gate beside its own le buffers, so that a strike on one buffer opens one pass gate only
    writes = []
    for k in range(4):
        data = "d" if k % 2 == 0 else "db"
        writes += [inverter(f"L{k}", "le", f"lb{k}", 1.0, 0.5), inverter(f"T{k}", f"lb{k}", f"lt{k}", 1.0, 0.5),
                   Slot(Mos(f"PG{k}", "pmos", 1.0, 1, f"lb{k}", (data, f"x{k}")),
                        Mos(f"NG{k}", "nmos", 1.0, 1, f"lt{k}", (data, f"x{k}")))]
    return (
        # reset, and the data written: d = not_en nor rst, db its complement
        inverter("R", "rst_n", "rst", 1.0, 0.5),
        Slot(Mos("PD1", "pmos", 2.0, 2, "not_en", ("vdd", "d_m", "vdd")),
             Mos("ND1", "nmos", 1.0, 1, "not_en", ("d", "vss"))),
        Slot(Mos("PD2", "pmos", 2.0, 2, "rst", ("d_m", "d", "d_m")),
             Mos("ND2", "nmos", 1.0, 1, "rst", ("vss", "d"))),
        inverter("B", "d", "db", 3.0, 1.5),
        *writes,
        *(dice(k) for k in range(4)),

        # reset of the stored state: x0 and x2 low, x1 and x3 high
        Slot(Mos("PS1", "pmos", 1.5, 1, "rst_n", ("vdd", "x1")), Mos("NS0", "nmos", 1.0, 1, "rst", ("x0", "vss"))),
        Slot(Mos("PS3", "pmos", 1.5, 1, "rst_n", ("vdd", "x3")), Mos("NS2", "nmos", 1.0, 1, "rst", ("x2", "vss"))),
        inverter("Q", "x1", "en_q", 2.0, 1.0, fingers=2),

        # filter: the RC, a threshold inverter and a second one
        Slot(Mos("CP", "pmos", CAP_WIDTH, 2, "en_rc", ("vdd", "vdd", "vdd"), CAP_LENGTH),
             Resistor("R", SEGMENTS, SEGMENT_LENGTH, SEGMENT_WIDTH, ("en_q", "en_rc"))),
        Slot(n=Mos("CN", "nmos", CAP_WIDTH, 2, "en_rc", ("vss", "vss", "vss"), CAP_LENGTH)),
        inverter("T", "en_rc", "en_t", 1.0, 1.0),
        inverter("E", "en_t", "en_d", 1.0, 0.5),

        # inverting C-element: the majority of en_q, en_d and its own output en; rst_n low lifts cb and
        # cuts the pull-down at its foot
        Slot(Mos("PC1", "pmos", ELEMENT_P, 1, "en_q", ("vdd", "cb_a")),
             Mos("NC1", "nmos", ELEMENT_N, 1, "en_q", ("cb", "cb_c"))),
        Slot(Mos("PC2", "pmos", ELEMENT_P, 1, "en_d", ("cb_a", "cb")),
             Mos("NC2", "nmos", ELEMENT_N, 1, "en_d", ("cb_c", "foot"))),
        Slot(Mos("PC3", "pmos", ELEMENT_P, 1, "en_q", ("vdd", "cb_b")),
             Mos("NC4", "nmos", ELEMENT_N, 1, "en_q", ("foot", "cb_d"))),
        Slot(Mos("PC4", "pmos", ELEMENT_P, 1, "en_d", ("cb_b", "vdd")),
             Mos("NC5", "nmos", ELEMENT_N, 1, "en_d", ("cb_d", "foot"))),
        Slot(Mos("PC5", "pmos", ELEMENT_P, 1, "en", ("cb_b", "cb")),
             Mos("NC3", "nmos", ELEMENT_N, 1, "en", ("cb", "cb_d"))),
        Slot(Mos("PC6", "pmos", ELEMENT_P, 1, "rst_n", ("vdd", "cb")),
             Mos("NC6", "nmos", FOOT, 1, "rst_n", ("foot", "vss"))),
        inverter("O", "cb", "en", 2.0, 1.0, fingers=2),
    )


ROWS = Rows(cell=CELL, slots=slots(), ports={"not_en": "left", "le": "left", "rst_n": "left", "en": "right"})


def draw(kit):
    return draw_rows(kit, ROWS)
