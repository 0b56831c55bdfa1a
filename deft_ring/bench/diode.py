"""Diode bench: each antenna diode of a leaf alone, extracted, in DC and in a current pulse."""

import argparse
import sys
from pathlib import Path

from .. import kit as kitreader
from ..leaf import diode_pair
from . import modelcard
from .spice import BenchError, bench_main, element_line, need, read_subckt, run

PAIRS = {pair.cell: pair for pair in (diode_pair.PRIMARY, diode_pair.SECONDARY)}

# test current of each leaf (A), from the specification's diode bench
TEST_CURRENT = {"dr_diode_pn": 0.1, "dr_diode_secondary": 0.01}
RISE = 10e-9
WIDTH = 100e-9

# tag, device, anode port, cathode port; "signal" is the leaf's pad-side net
DIODES = (
    ("dn", "dantenna", "iovss", "signal"),
    ("dp", "dpantenna", "signal", "iovdd"),
)

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def metres(text):
    text = text.strip().lower()
    if text and text[-1] in SI:
        return float(text[:-1]) * SI[text[-1]]
    return float(text)


def diode_instance(element):
    """The extracted diode as the bench writes it, with l and w in metres and any other parameter as it came."""
    length = metres(element.params["l"])
    width = metres(element.params["w"])
    others = "".join(f" {k}={v}" for k, v in element.params.items() if k not in ("l", "w"))
    return f"{element.name} {' '.join(element.nodes)} {element.model} l={length:.6e} w={width:.6e}{others}"


def alone(subckt, device, name):
    """The extracted leaf with every diode but those of one device left out; wiring stays."""
    lines = [f".subckt {name} {' '.join(subckt.ports)}"]
    kept = 0
    for element in subckt.elements:
        if element.model == device:
            lines.append(diode_instance(element))
            kept += 1
        elif element.model is None:
            lines.append(element_line(element))
        elif element.model not in {d for _, d, _, _ in DIODES}:
            raise BenchError(f"{subckt.name}: element the diode bench does not expect: {element.name} {element.model}")
    if not kept:
        raise BenchError(f"{subckt.name}: no {device} in the extracted netlist")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def deck(header, subckt, device, anode, current):
    """Current forced into the anode, cathode and every other port grounded."""
    name = f"alone_{device}"
    ports = [("a" if p == anode else "0") for p in subckt.ports]
    return f"""diode bench: {subckt.name} {device} at {current:g} A
.include {header}
{alone(subckt, device, name)}
X1 {' '.join(ports)} {name}
Rdc a 0 1e12
Iforce 0 a DC 0 PULSE(0 {current} 0 {RISE} {RISE} {WIDTH} 1)
.options reltol=1e-4 method=gear
.control
set num_threads=1
dc Iforce 0 {current} {current / 20}
let vf = v(a)[length(v(a)) - 1]
echo vf_dc = $&vf
tran 0.2n {WIDTH + 2 * RISE + 20e-9}
meas tran vf_peak max v(a)
echo vf_peak = $&vf_peak
.endc
.end
"""


def measure(cell, netlist, header, folder, process, temp, kit_root):
    pair = PAIRS[cell]
    current = TEST_CURRENT[cell]
    subckt = read_subckt(netlist, cell)
    ports = {"signal": pair.signal, "iovdd": "iovdd", "iovss": "iovss"}
    figures = {}
    for tag, device, anode, cathode in DIODES:
        anode, cathode = ports[anode], ports[cathode]
        for port in (anode, cathode):
            if port not in subckt.ports:
                raise BenchError(f"{netlist}: {cell} has no port {port}")
        text = deck(header, subckt, device, anode, current)
        printed = run(text, folder, f"{tag}_{device}", kit_root)
        vf_dc, vf_peak = need(printed, "vf_dc", "vf_peak", deck=f"for {device}")
        card = modelcard.load_diode(Path(kit_root) / "libs.tech" / "ngspice" / "models", process, device)
        vf_card = modelcard.forward_voltage(card, pair.stripe_length, pair.stripe_width, current, temp, m=pair.stripes)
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
