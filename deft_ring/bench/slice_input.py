"""p2c of the extracted dr_input_3v3 through pad edges."""

import argparse
import sys
from pathlib import Path

from .. import kit as kitreader
from .front_end import corner_header
from .spice import (BenchError, bench_main, esd_units, flatten, need, refuse_antenna_diodes,
                    refuse_capacitor_only_nodes, run)

CELL = "dr_input_3v3"
PORTS = ("pad", "p2c", "iovdd", "iovss", "vdd", "vss")
EDGE = 83e-12      # s, pad edge
STEP = 6e-9        # s, pad held at each level
STEPS = 4          # low, high, low, high
SHARE = 0.1        # p2c must settle within this share of vdd from its rail


def netlist(cells_path):
    """The cells file as extracted, and how many of the kit's ESD units the slice holds."""
    subckt = flatten(cells_path, CELL)
    if tuple(subckt.ports) != PORTS:
        raise BenchError(f"{cells_path}: {CELL} has ports {subckt.ports}, the bench expects {list(PORTS)}")
    refuse_antenna_diodes(subckt.elements, cells_path)
    refuse_capacitor_only_nodes(subckt, cells_path)
    return Path(cells_path).read_text(), esd_units(subckt.elements)


def deck(header, cells_text, vdd, vddio):
    points = ["0 0"]
    for step in range(STEPS):
        level = vddio if step % 2 else 0.0
        start = step * STEP
        points.append(f"{start + EDGE:.6g} {level:g}")
        points.append(f"{start + STEP:.6g} {level:g}")
    measures = []
    for step in range(STEPS):
        name = f"p2c_{step}"
        measures.append(f"meas tran {name} find v(p2c) at={(step + 1) * STEP - EDGE:.6g}")
        measures.append(f"echo {name}_v = $&{name}")
    return f"""input slice, pad toggled
.include {header}
{cells_text}
X1 pad p2c iovdd 0 vdd 0 {CELL}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
Vpad pad 0 PWL({' '.join(points)})
Cload p2c 0 2f
.options method=gear
.control
tran 2p {STEPS * STEP:.6g}
{chr(10).join(measures)}
.endc
.end
"""


def judge(levels, vdd):
    """1 when p2c sat within SHARE of vdd of the rail that the pad's level asks for at every step."""
    for step, value in enumerate(levels):
        want_high = step % 2 == 1
        if want_high and value < (1 - SHARE) * vdd:
            return 0
        if not want_high and value > SHARE * vdd:
            return 0
    return 1


def measure(cells_path, header, folder, vdd, vddio, kit_root):
    cells_text, units = netlist(cells_path)
    if units == 0:
        raise BenchError(f"{cells_path}: no ESD unit of the kit in {CELL}")
    text = deck(corner_header(header, folder), cells_text, vdd, vddio)
    levels = need(run(text, Path(folder) / "toggle", "toggle", kit_root), *[f"p2c_{s}_v" for s in range(STEPS)])
    figures = {"esd_diodes": units, "follows": judge(levels, vdd)}
    figures.update({f"p2c_{step}_v": value for step, value in enumerate(levels)})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.slice_input")
    parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    return bench_main("input-slice bench", names, lambda env: measure(
        env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]),
        float(env["SIGNOFF_VDDIO"]), kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
