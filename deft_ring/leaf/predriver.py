"""Predriver: the NAND and NOR enable split with break-before-make feedback, with or without its buffers."""

from dataclasses import dataclass

from .rows import Mos, Rows, Slot, draw as draw_rows, inverter


@dataclass(frozen=True)
class Flavour:
    cell: str
    pgate: str          # output nets, low and high when the driver is on
    ngate: str
    buffers: tuple      # (p width, n width, fingers) of each buffer stage, first to last; () for none
    complements: bool = False   # the split's outputs also in the other sense, for the level shifters' pull-downs


# the lv driver's gates take two stages tapered by about five; the level shifters take the split itself and
# its complement, each into one hv NMOS pull-down of dr_levelup
LV = Flavour("dr_predriver", "pgate", "ngate", ((4.0, 2.0, 2), (4.0, 2.0, 10)))
SPLIT = Flavour("dr_predriver_ls", "pgate_lv", "ngate_lv", (), complements=True)
FLAVOURS = {flavour.cell: flavour for flavour in (LV, SPLIT)}

# the n chain's stages are narrower: the lv driver's NMOS is a third the width of its PMOS
N_SCALE = 0.6

# feedback inverters skewed so that each side starts only once the other gate is well off; pfb's weak
# NMOS is also long, because pgate's slow last tenth would otherwise eat the gap on a falling pad
STRONG = 2.0
WEAK = 0.5
PFB_LENGTH = 0.6


def chain(prefix, source, sink, stages, scale=1.0):
    """Inverter pairs from source to sink; an even count keeps the polarity."""
    nets = [source] + [f"{prefix}{k}" for k in range(1, len(stages))] + [sink]
    return [inverter(f"{prefix.upper()}{k + 1}", nets[k], nets[k + 1], p * scale, n * scale, fingers)
            for k, (p, n, fingers) in enumerate(stages)]


def slots(flavour):
    p_split = "pn" if flavour.buffers else flavour.pgate
    n_split = "nn" if flavour.buffers else flavour.ngate
    return (
        inverter("E", "en", "en_b", 4.0, 2.0),

        # nand3 (c2p, en, nfb): the PMOS turns on only while ngate is low
        Slot(Mos("NFP", "pmos", WEAK, 1, flavour.ngate, ("vdd", "nfb")),
             Mos("NFN", "nmos", STRONG, 1, flavour.ngate, ("nfb", "vss"))),
        Slot(Mos("PA", "pmos", 4.0, 1, "c2p", ("vdd", p_split)),
             Mos("NA", "nmos", 1.5, 2, "c2p", (p_split, "pn_1", p_split))),
        Slot(Mos("PB", "pmos", 4.0, 1, "en", (p_split, "vdd")),
             Mos("NB", "nmos", 1.5, 2, "en", ("pn_1", "pn_2", "pn_1"))),
        Slot(Mos("PC", "pmos", 4.0, 1, "nfb", ("vdd", p_split)),
             Mos("NC", "nmos", 1.5, 2, "nfb", ("vss", "pn_2", "vss"))),
        *chain("p", p_split, flavour.pgate, flavour.buffers),

        # nor3 (c2p, en_b, pfb): the NMOS turns on only while pgate is high
        Slot(Mos("PFP", "pmos", STRONG, 1, flavour.pgate, ("vdd", "pfb")),
             Mos("PFN", "nmos", WEAK, 1, flavour.pgate, ("pfb", "vss"), PFB_LENGTH)),
        Slot(Mos("QA", "pmos", 3.0, 2, "c2p", ("vdd", "nn_1", "vdd")),
             Mos("MA", "nmos", 2.0, 1, "c2p", ("vss", n_split))),
        Slot(Mos("QB", "pmos", 3.0, 2, "en_b", ("nn_2", "nn_1", "nn_2")),
             Mos("MB", "nmos", 2.0, 1, "en_b", (n_split, "vss"))),
        Slot(Mos("QC", "pmos", 3.0, 2, "pfb", ("nn_2", n_split, "nn_2")),
             Mos("MC", "nmos", 2.0, 1, "pfb", ("vss", n_split))),
        *chain("n", n_split, flavour.ngate, flavour.buffers, N_SCALE),
        *(complements(flavour) if flavour.complements else ()),
    )


# the complements' inverters: each drives one hv NMOS of 6 um
COMPLEMENT_P = 2.0
COMPLEMENT_N = 1.0


def complements(flavour):
    return (inverter("PI", flavour.pgate, f"{flavour.pgate}_b", COMPLEMENT_P, COMPLEMENT_N),
            inverter("NI", flavour.ngate, f"{flavour.ngate}_b", COMPLEMENT_P, COMPLEMENT_N))


def rows(flavour):
    ports = {"c2p": "left", "en": "left", flavour.pgate: "right", flavour.ngate: "right"}
    if flavour.complements:
        ports.update({f"{flavour.pgate}_b": "right", f"{flavour.ngate}_b": "right"})
    return Rows(cell=flavour.cell, slots=slots(flavour), ports=ports)


def draw(kit, flavour):
    return draw_rows(kit, rows(flavour))
