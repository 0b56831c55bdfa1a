"""Driver bench: on-current of each finger block at its output level, and off leakage, on the extracted leaf."""

import argparse
import sys

from .. import kit as kitreader
from .spice import BenchError, bench_main, need, read_subckt, run

# output level of the 16 mA class: the pad this far from the rail that the conducting block ties it to (V)
LEVEL = {"dr_driver_hv": 0.4}
PORTS = ("pad", "ngate", "pgate", "iovdd", "iovss")


def deck(header, netlist, subckt, vddio, level):
    """Four copies of the driver in one operating point: each block on at its level, and both off at each rail."""
    def instance(name, pad, ngate, pgate):
        nets = {"pad": pad, "ngate": ngate, "pgate": pgate, "iovdd": "iovdd", "iovss": "0"}
        return f"{name} {' '.join(nets[p] for p in subckt.ports)} {subckt.name}"

    return f"""driver bench: {subckt.name}
.include {header}
.include {netlist}
Viovdd iovdd 0 {vddio}
{instance("Xnon", "pad_n", "iovdd", "iovdd")}
Vpad_n pad_n 0 {level}
{instance("Xpon", "pad_p", "0", "0")}
Vpad_p pad_p 0 {vddio - level}
{instance("Xoff_high", "pad_high", "0", "iovdd")}
Vpad_high pad_high 0 {vddio}
{instance("Xoff_low", "pad_low", "0", "iovdd")}
Vpad_low pad_low 0 0
.control
op
let ion_n = -i(Vpad_n)
let ion_p = i(Vpad_p)
let ioff_n = -i(Vpad_high)
let ioff_p = i(Vpad_low)
echo ion_n = $&ion_n
echo ion_p = $&ion_p
echo ioff_n = $&ioff_n
echo ioff_p = $&ioff_p
.endc
.end
"""


def figures(printed):
    """Currents in the bench's units; the row's leakage is the larger of the two off states."""
    ion_n, ion_p, ioff_n, ioff_p = need(printed, "ion_n", "ion_p", "ioff_n", "ioff_p")
    for name, value in (("ion_n", ion_n), ("ion_p", ion_p)):
        if value <= 0:
            raise BenchError(f"{name} = {value:g} A flows the wrong way: the block does not drive the pad")
    return {
        "ion_n_ma": ion_n * 1e3,
        "ion_p_ma": ion_p * 1e3,
        "ioff_n_na": ioff_n * 1e9,
        "ioff_p_na": ioff_p * 1e9,
        "ioff_na": max(abs(ioff_n), abs(ioff_p)) * 1e9,
    }


def measure(cell, netlist, header, folder, vddio, kit_root):
    subckt = read_subckt(netlist, cell)
    if sorted(subckt.ports) != sorted(PORTS):
        raise BenchError(f"{netlist}: {cell} has ports {subckt.ports}, the bench expects {list(PORTS)}")
    printed = run(deck(header, netlist, subckt, vddio, LEVEL[cell]), folder, "driver", kit_root)
    return figures(printed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.driver")
    parser.add_argument("--cell", required=True, choices=sorted(LEVEL))
    args = parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDDIO")
    return bench_main("driver bench", names, lambda env: measure(
        args.cell, env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"],
        float(env["SIGNOFF_VDDIO"]), kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
