"""Schmitt bench: rising and falling input thresholds and hysteresis of the extracted receiver."""

import argparse
import sys

from .. import kit as kitreader
from .spice import BenchError, bench_main, need, read_subckt, run

PORTS = ("rxin", "p2c", "iovdd", "vdd", "vss")
RAMP = 1e-6   # each way; the receiver's delay then moves a threshold by under 1 mV


def deck(header, netlist, subckt, vdd, vddio):
    """A slow triangle on rxin; each threshold is the input level at which p2c crosses vdd / 2."""
    nets = {"rxin": "rxin", "p2c": "p2c", "iovdd": "iovdd", "vdd": "vdd", "vss": "0"}
    return f"""Schmitt bench: {subckt.name}
.include {header}
.include {netlist}
X1 {' '.join(nets[p] for p in subckt.ports)} {subckt.name}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
Vin rxin 0 PULSE(0 {vddio} 10n {RAMP} {RAMP} 10n {4 * RAMP})
Cload p2c 0 10f
.control
tran 1n {2 * RAMP + 40e-9}
meas tran vt_rise find v(rxin) when v(p2c)={vdd / 2} rise=1
meas tran vt_fall find v(rxin) when v(p2c)={vdd / 2} fall=1
meas tran p2c_low min v(p2c) from=0 to=5n
meas tran p2c_high max v(p2c)
echo p2c_low = $&p2c_low
echo p2c_high = $&p2c_high
.endc
.end
"""


def figures(printed, vdd, vddio):
    vt_rise, vt_fall, low, high = need(printed, "vt_rise", "vt_fall", "p2c_low", "p2c_high")
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise BenchError(f"p2c swings from {low:.3g} V to {high:.3g} V, not rail to rail of vdd = {vdd} V")
    return {
        "vt_rise_v": vt_rise,
        "vt_fall_v": vt_fall,
        "hysteresis_v": vt_rise - vt_fall,
        "hysteresis_pct": 100 * (vt_rise - vt_fall) / vddio,
    }


def measure(cell, netlist, header, folder, vdd, vddio, kit_root):
    subckt = read_subckt(netlist, cell)
    if sorted(subckt.ports) != sorted(PORTS):
        raise BenchError(f"{netlist}: {cell} has ports {subckt.ports}, the bench expects {list(PORTS)}")
    printed = run(deck(header, netlist, subckt, vdd, vddio), folder, "schmitt", kit_root)
    return figures(printed, vdd, vddio)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.schmitt")
    parser.add_argument("--cell", required=True, choices=["dr_schmitt_hv"])
    args = parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    return bench_main("Schmitt bench", names, lambda env: measure(
        args.cell, env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"],
        float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDIO"]), kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
