"""Front-end delay from pad to p2c through the extracted leaves of an input slice, beside the kit's sg13g2_IOPadIn."""

import argparse
import sys
from pathlib import Path

from .. import kit as kitreader
from .. import liberty
from .spice import BenchError, bench_main, element_line, esd_units, need, read_cells, refuse_antenna_diodes, run

CHAIN = (
    ("dr_diode_pn", {"pad": "pad", "iovdd": "iovdd", "iovss": "0"}),
    ("dr_res_secondary", {"pad": "pad", "rxin": "rxin", "iovss": "0"}),
    ("dr_diode_secondary", {"rxin": "rxin", "iovdd": "iovdd", "iovss": "0"}),
    ("dr_schmitt_hv", {"rxin": "rxin", "p2c": "p2c", "iovdd": "iovdd", "vdd": "vdd", "vss": "0"}),
)
KIT_CELL = "sg13g2_IOPadIn"

# the first point of the kit's table: pad slew 10% to 90% in ns, p2c load in pF
SLEW = 0.12
LOAD = 0.024
SETTLE = 8e-9


def read_chain(cells_path):
    """The chain's extracted cells, each checked for the ports the bench connects."""
    return read_cells(cells_path, dict(CHAIN))


def netlist(cells):
    """The chain's cells as extracted, and how many of the kit's ESD units they hold."""
    lines, units = [], 0
    for cell, _ in CHAIN:
        subckt = cells[cell]
        refuse_antenna_diodes(subckt.elements, cell)
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        lines += [element_line(element) for element in subckt.elements]
        lines.append(f".ends {subckt.name}")
        units += esd_units(subckt.elements)
    return "\n".join(lines) + "\n", units


def chain(cells):
    """Instances of the chain in each cell's port order."""
    return "\n".join(f"X{index} {' '.join(nets[p] for p in cells[cell].ports)} {cell}"
                     for index, (cell, nets) in enumerate(CHAIN, 1))


def deck(header, cells_text, instances, vdd, vddio, slew, load):
    ramp = slew * 1e-9 / 0.8
    period = 2 * (ramp + SETTLE)
    return f"""front-end delay through the extracted leaves
.include {header}
{cells_text}
{instances}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
Vpad pad 0 PULSE(0 {vddio} 1n {ramp:.6g} {ramp:.6g} {SETTLE:.6g} {period:.6g})
Cload p2c 0 {load}p
.options method=gear
.control
tran 2p {1e-9 + period:.6g}
meas tran rise trig v(pad) val={vddio / 2} rise=1 targ v(p2c) val={vdd / 2} rise=1
meas tran fall trig v(pad) val={vddio / 2} fall=1 targ v(p2c) val={vdd / 2} fall=1
echo rise_s = $&rise
echo fall_s = $&fall
.endc
.end
"""


def corner_header(header, folder):
    """The corner's model and parameter lines: signoff's header file, or the lines that head its run deck."""
    header, folder = Path(header), Path(folder)
    if header.is_file():
        return header
    deck_path = folder / "run.sp"
    if not deck_path.is_file():
        raise BenchError(f"neither {header} nor {deck_path} holds the corner's models")
    lines = deck_path.read_text().splitlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise BenchError(f"{deck_path}: no '.include cells.spice' after the corner's lines") from None
    models = [line for line in lines[1:end] if line.strip()]
    if not any(line.lower().startswith(".lib") for line in models):
        raise BenchError(f"{deck_path}: no .lib line before the cells")
    written = folder / "delay" / "header.spice"
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text("\n".join(models) + "\n")
    return written


def kit_delays(kit_root, process, vdd, vddio, temp, slew, load):
    library = liberty.read(liberty.kit_io_liberty(kit_root, process, vdd, vddio, temp))
    tables = liberty.timing_tables(library, KIT_CELL, "p2c", "pad")
    return tables["cell_rise"].at(slew, load), tables["cell_fall"].at(slew, load)


def measure(cells_path, header, folder, corner, kit_root, slew=SLEW, load=LOAD):
    process, vdd, vddio, temp = corner
    cells = read_chain(cells_path)
    cells_text, units = netlist(cells)
    if units == 0:
        raise BenchError(f"{cells_path}: no ESD unit of the kit in the diode leaves")
    text = deck(corner_header(header, folder), cells_text, chain(cells), vdd, vddio, slew, load)
    rise, fall = need(run(text, Path(folder) / "delay", "delay", kit_root), "rise_s", "fall_s")
    for name, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise BenchError(f"{name} delay {value:g} s: p2c moved before the pad")
    kit_rise, kit_fall = kit_delays(kit_root, process, vdd, vddio, temp, slew, load)
    return {
        "esd_diodes": units,
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "kit_rise_ps": kit_rise * 1e3,
        "kit_fall_ps": kit_fall * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.front_end")
    parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
             "SIGNOFF_VDDIO", "SIGNOFF_TEMP")
    return bench_main("front-end bench", names, lambda env: measure(
        env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"],
        (env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDIO"]), float(env["SIGNOFF_TEMP"])),
        kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
