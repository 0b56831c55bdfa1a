"""Predriver bench: break-before-make gaps and delays into a stand-in gate load, and en holding the gates off."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitreader
from .spice import BenchError, bench_main, need, read_subckt, run


@dataclass(frozen=True)
class Load:
    pgate: str
    ngate: str
    lines: str      # SPICE lines of the load on the nets pgate and ngate, with vdd and ground 0
    others: tuple = ()  # further output ports, each loaded in lines under its own name


# the lv driver of the 1.2 V slice is not drawn yet: its fingers as schematic devices stand in, sized for
# 16 mA at 0.3 V from either rail at the slow corner (0.072 and 0.20 mA a um there) with a quarter to spare,
# their drains on a pad held at vdd / 2
DRIVER_LV = """Vpad pad 0 {half}
XMP pad pgate vdd vdd sg13_lv_pmos w=280u l=0.13u
XMN pad ngate 0 0 sg13_lv_nmos w=100u l=0.13u
"""

# each output and its complement drive one hv NMOS pull-down of dr_levelup, as schematic devices; the
# extracted dr_levelup with dr_driver_hv is the level-shifter bench's
LEVEL_SHIFTER = """XLP lsp pgate 0 0 sg13_hv_nmos w=6u l=0.45u
XLPB lspb pgate_lv_b 0 0 sg13_hv_nmos w=6u l=0.45u
XLN lsn ngate 0 0 sg13_hv_nmos w=6u l=0.45u
XLNB lsnb ngate_lv_b 0 0 sg13_hv_nmos w=6u l=0.45u
"""

CELLS = {
    "dr_predriver": Load("pgate", "ngate", DRIVER_LV),
    "dr_predriver_ls": Load("pgate_lv", "ngate_lv", LEVEL_SHIFTER, ("pgate_lv_b", "ngate_lv_b")),
}

EDGE = 0.05         # ns, c2p and en edges
OFF, ON = 0.1, 0.9  # fractions of vdd: an NMOS gate under OFF and a PMOS gate over ON count as off


def deck(header, netlist, subckt, vdd, load):
    """c2p up at 2 ns and down at 7 ns with en high; then en low at 12 ns and c2p up and down again."""
    nets = {"c2p": "c2p", "en": "en", load.pgate: "pgate", load.ngate: "ngate", "vdd": "vdd", "vss": "0",
            **{port: port for port in load.others}}
    low, high = OFF * vdd, ON * vdd
    c2p = (f"PWL(0 0 2n 0 {2 + EDGE}n {vdd} 7n {vdd} {7 + EDGE}n 0 14n 0 {14 + EDGE}n {vdd} "
           f"19n {vdd} {19 + EDGE}n 0)")
    return f"""predriver bench: {subckt.name}
.include {header}
.include {netlist}
X1 {' '.join(nets[p] for p in subckt.ports)} {subckt.name}
Vvdd vdd 0 {vdd}
Vc2p c2p 0 {c2p}
Ven en 0 PWL(0 {vdd} 12n {vdd} {12 + EDGE}n 0)
{load.lines.format(half=vdd / 2)}
.control
tran 10p 24n
wrdata gates.txt v(c2p) v(pgate) v(ngate)
meas tran n_off when v(ngate)={low} fall=1
meas tran p_on when v(pgate)={high} fall=1
meas tran p_off when v(pgate)={high} rise=1
meas tran n_on when v(ngate)={low} rise=1
meas tran delay_p trig v(c2p) val={vdd / 2} rise=1 targ v(pgate) val={vdd / 2} fall=1
meas tran delay_n trig v(c2p) val={vdd / 2} fall=1 targ v(ngate) val={vdd / 2} rise=1
meas tran off_pgate min v(pgate) from=13.5n to=24n
meas tran off_ngate max v(ngate) from=13.5n to=24n
echo n_off = $&n_off
echo p_on = $&p_on
echo p_off = $&p_off
echo n_on = $&n_on
echo off_pgate = $&off_pgate
echo off_ngate = $&off_ngate
echo delay_p = $&delay_p
echo delay_n = $&delay_n
.endc
.end
"""


def gaps(n_off, p_on, p_off, n_on):
    """Break-before-make gaps (s): the pad rising, from ngate off to pgate on, and falling, pgate off to ngate on."""
    return p_on - n_off, n_on - p_off


def figures(printed, vdd):
    n_off, p_on, p_off, n_on, delay_p, delay_n, off_pgate, off_ngate = need(
        printed, "n_off", "p_on", "p_off", "n_on", "delay_p", "delay_n", "off_pgate", "off_ngate")
    if not n_off < p_off:
        raise BenchError(f"ngate turned off at {n_off * 1e9:.3f} ns, not before pgate at {p_off * 1e9:.3f} ns: "
                         "the edges were not taken in order")
    rise, fall = gaps(n_off, p_on, p_off, n_on)
    return {
        "bbm_gap_ps": min(rise, fall) * 1e12,
        "gap_rise_ps": rise * 1e12,
        "gap_fall_ps": fall * 1e12,
        "delay_p_ps": delay_p * 1e12,
        "delay_n_ps": delay_n * 1e12,
        "en_holds_off": int(off_pgate > ON * vdd and off_ngate < OFF * vdd),
    }


def measure(cell, netlist, header, folder, vdd, kit_root):
    netlist = Path(netlist).resolve()
    load = CELLS[cell]
    subckt = read_subckt(netlist, cell)
    expected = ("c2p", "en", load.pgate, load.ngate, *load.others, "vdd", "vss")
    if sorted(subckt.ports) != sorted(expected):
        raise BenchError(f"{netlist}: {cell} has ports {subckt.ports}, the bench expects {list(expected)}")
    printed = run(deck(header, netlist, subckt, vdd, load), folder, "predriver", kit_root)
    return figures(printed, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.predriver")
    parser.add_argument("--cell", required=True, choices=sorted(CELLS))
    args = parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    return bench_main("predriver bench", names, lambda env: measure(
        args.cell, env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]),
        kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
