"""Diode bench: each kind of ESD unit of a leaf alone, extracted, in DC and in a current pulse."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitreader
from ..leaf import esd_pair
from . import modelcard
from .spice import BenchError, bench_main, element_line, need, read_subckt, run

PAIRS = {pair.cell: pair for pair in (esd_pair.PRIMARY, esd_pair.SECONDARY)}

# test current of each leaf (A), from the specification's diode bench
TEST_CURRENT = {"dr_diode_pn": 0.1, "dr_diode_secondary": 0.01}
RISE = 10e-9
WIDTH = 100e-9

# tag, ESD unit, and the leaf nets that its junction must run between: dn forward from iovss into the
# signal net, dp from the signal net into iovdd
DIODES = (
    ("dn", "diodevss_2kv", "iovss", "signal"),
    ("dp", "diodevdd_2kv", "signal", "iovdd"),
)
DEVICES = {device for _, device, _, _ in DIODES}

# leaf net on each port of a unit; the pad port is on the leaf's signal net
RAILS = {"vdd": "iovdd", "vss": "iovss"}


@dataclass(frozen=True)
class Unit:
    element: object
    area: float        # DEV_A, um2
    perimeter: float   # DEV_P, um
    multiplier: float


def units(subckt, card, signal):
    """The extracted units of one kind, each sized by its own DEV_A and DEV_P or else by the card's defaults."""
    defaults = modelcard.defaults(card)
    nets = [RAILS.get(port, signal) for port in card.ports]
    found = []
    for element in subckt.elements:
        if element.model != card.device:
            continue
        if element.nodes != nets:
            raise BenchError(f"{subckt.name}: {element.name} {card.device} is on {' '.join(element.nodes)}, "
                             f"the unit's ports {' '.join(card.ports)} belong on {' '.join(nets)}")
        values = {}
        for key, text in element.params.items():
            name = key.lower()
            if name not in defaults:
                raise BenchError(f"{subckt.name}: {element.name} {card.device} has parameter {key}, "
                                 f"which the kit's subcircuit does not")
            value = modelcard.spice_number(text)
            if value is None or not value > 0:
                raise BenchError(f"{subckt.name}: {element.name} {card.device} has {key}={text}")
            values[name] = value
        found.append(Unit(element, values.get("dev_a", defaults["dev_a"]),
                          values.get("dev_p", defaults["dev_p"]), values.get("m", 1.0)))
    if not found:
        raise BenchError(f"{subckt.name}: no {card.device} in the extracted netlist")
    return found


def unit_instance(unit):
    """The unit as the bench writes it, with its junction area (um2) and perimeter (um) explicit."""
    element = unit.element
    area, perimeter = unit.area, unit.perimeter
    others = "".join(f" {k}={v}" for k, v in element.params.items() if k.lower() not in ("dev_a", "dev_p"))
    return (f"{element.name} {' '.join(element.nodes)} {element.model} "
            f"DEV_A={area:.6e} DEV_P={perimeter:.6e}{others}")


def alone(subckt, kept, name):
    """The extracted leaf with every ESD unit but the kept ones left out; wiring stays."""
    written = {id(unit.element): unit for unit in kept}
    lines = [f".subckt {name} {' '.join(subckt.ports)}"]
    for element in subckt.elements:
        if id(element) in written:
            lines.append(unit_instance(written[id(element)]))
        elif element.model is None:
            lines.append(element_line(element))
        elif element.model not in DEVICES:
            raise BenchError(f"{subckt.name}: element the diode bench does not expect: {element.name} {element.model}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def terminals(card, anode, cathode, signal):
    """Leaf nets of the junction's anode and cathode, and the node that each port of the leaf is tied to.

    The current is forced into the anode (node a) and the cathode is grounded. The unit's third terminal,
    the rail that is not on the junction, is tied to the junction's own rail: the substrate diode between
    VSS and VDD then sits at zero bias and shares none of the forced current, so the card's figure for
    the one junction is the figure of what the bench drives.
    """
    junction = card.elements[0]
    leaf = {port: RAILS.get(port, signal) for port in card.ports}
    if (leaf[junction.anode], leaf[junction.cathode]) != (anode, cathode):
        raise BenchError(f"{card.device}: the kit's junction runs from {junction.anode} to {junction.cathode}, "
                         f"not from {anode} to {cathode} as the bench expects")
    rail = junction.anode if junction.cathode == modelcard.ESD_PAD else junction.cathode
    (third,) = [port for port in card.ports if port not in (junction.anode, junction.cathode)]
    nodes = {anode: "a", cathode: "0"}
    nodes[leaf[third]] = nodes[leaf[rail]]
    return nodes


def deck(header, subckt, kept, nodes, current):
    """Current forced into the anode, cathode grounded, the third rail tied as terminals() gives it."""
    device = kept[0].element.model
    name = f"alone_{device}"
    ports = [nodes[port] for port in subckt.ports]
    return f"""diode bench: {subckt.name} {device} at {current:g} A
.include {header}
{alone(subckt, kept, name)}
X1 {' '.join(ports)} {name}
Rdc a 0 1e12
Iforce 0 a DC 0 PULSE(0 {current} 0 {RISE} {RISE} {WIDTH} 1)
.options reltol=1e-4 method=gear
.control
set num_threads=1
dc Iforce 0 {current} {current / 20}
let vf = v(a)[length(v(a)) - 1]
echo vf_dc = $&vf
tran 0.2n {WIDTH + 2 * RISE + 20e-9:g}
meas tran vf_peak max v(a)
echo vf_peak = $&vf_peak
.endc
.end
"""


def measure(cell, netlist, header, folder, process, temp, kit_root):
    pair = PAIRS[cell]
    current = TEST_CURRENT[cell]
    subckt = read_subckt(netlist, cell)
    models = Path(kit_root) / "libs.tech" / "ngspice" / "models"
    nets = {"signal": pair.signal, **{net: net for net in RAILS.values()}}
    for net in nets.values():
        if net not in subckt.ports:
            raise BenchError(f"{netlist}: {cell} has no port {net}")
    figures = {}
    for tag, device, anode, cathode in DIODES:
        card = modelcard.load_esd(models, process, device)
        kept = units(subckt, card, pair.signal)
        nodes = terminals(card, nets[anode], nets[cathode], pair.signal)
        printed = run(deck(header, subckt, kept, nodes, current), folder, f"{tag}_{device}", kit_root)
        vf_dc, vf_peak = need(printed, "vf_dc", "vf_peak", deck=f"for {device}")
        sizes = [(unit.area, unit.perimeter, unit.multiplier) for unit in kept]
        vf_card = modelcard.esd_forward_voltage(card, sizes, current, temp)
        figures.update({
            f"{tag}_vf_dc": vf_dc,
            f"{tag}_vf_card": vf_card,
            f"{tag}_dc_ratio": modelcard.ratio(vf_dc, vf_card),
            f"{tag}_vf_peak": vf_peak,
            f"{tag}_peak_ratio": modelcard.ratio(vf_peak, vf_dc),
        })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.diode")
    parser.add_argument("--cell", required=True, choices=sorted(PAIRS))
    args = parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
    return bench_main("diode bench", names, lambda env: measure(
        args.cell, env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"], env["SIGNOFF_PROCESS"],
        float(env["SIGNOFF_TEMP"]), kitreader.kit_root()), errors=(modelcard.ModelCardError,))


if __name__ == "__main__":
    sys.exit(main())
