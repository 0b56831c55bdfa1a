"""Front-end delay from pad to p2c through the extracted leaves of an input slice, beside the kit's sg13g2_IOPadIn."""

import argparse
import sys
from pathlib import Path

from .. import kit as kitreader
from .. import liberty
from .diode import metres
from .spice import BenchError, bench_main, element_line, need, read_cells, run

CHAIN = (
    ("dr_diode_pn", {"pad": "pad", "iovdd": "iovdd", "iovss": "0"}),
    ("dr_res_secondary", {"pad": "pad", "rxin": "rxin", "iovss": "0"}),
    ("dr_diode_secondary", {"rxin": "rxin", "iovdd": "iovdd", "iovss": "0"}),
    ("dr_schmitt_hv", {"rxin": "rxin", "p2c": "p2c", "iovdd": "iovdd", "vdd": "vdd", "vss": "0"}),
)
# With the antenna cards ngspice 45 stops or crawls wherever a dantenna's reverse bias passes near zero
# (doc/kit_notes.rst), so every diode of the leaves gets the kit's ESD card at its extracted area and
# perimeter; the two cards give the same junction capacitance within 6%.
ESD_CARD = {"dantenna": "diodevss_mod", "dpantenna": "diodevdd_mod"}
KIT_CELL = "sg13g2_IOPadIn"

# the first point of the kit's table: pad slew 10% to 90% in ns, p2c load in pF
SLEW = 0.12
LOAD = 0.024
SETTLE = 8e-9


def esd_diode(element):
    """The extracted antenna diode as a junction with the kit's ESD card, at the same area and perimeter."""
    length, width = metres(element.params["l"]) * 1e6, metres(element.params["w"]) * 1e6
    multiplier = element.params.get("m", "1")
    others = set(element.params) - {"l", "w", "m"}
    if others:
        raise BenchError(f"{element.name}: {element.model} with parameters the bench does not map: {sorted(others)}")
    if len(element.nodes) != 2:
        raise BenchError(f"{element.name}: {element.model} with {len(element.nodes)} terminals")
    anode, cathode = element.nodes
    return (f"D{element.name} {anode} {cathode} {ESD_CARD[element.model]} "
            f"area={length * width:.6g} pj={2 * (length + width):.6g} m={multiplier}")


def read_chain(cells_path):
    """The chain's extracted cells, each checked for the ports the bench connects."""
    return read_cells(cells_path, dict(CHAIN))


def with_esd_cards(subckt):
    """One extracted cell's lines with the ESD cards on its diodes, and how many diodes were mapped."""
    lines, mapped = [f".subckt {subckt.name} {' '.join(subckt.ports)}"], 0
    for element in subckt.elements:
        if element.model in ESD_CARD:
            lines.append(esd_diode(element))
            mapped += 1
        else:
            lines.append(element_line(element))
    lines.append(f".ends {subckt.name}")
    return lines, mapped


def netlist(cells):
    """The chain's cells with the ESD cards on their diodes, and how many diodes were mapped."""
    lines, mapped = [], 0
    for cell, _ in CHAIN:
        cell_lines, cell_mapped = with_esd_cards(cells[cell])
        lines += cell_lines
        mapped += cell_mapped
    return "\n".join(lines) + "\n", mapped


def chain(cells):
    """Instances of the chain in each cell's port order."""
    return "\n".join(f"X{index} {' '.join(nets[p] for p in cells[cell].ports)} {cell}"
                     for index, (cell, nets) in enumerate(CHAIN, 1))


def deck(header, models, cells_text, instances, vdd, vddio, slew, load):
    ramp = slew * 1e-9 / 0.8
    period = 2 * (ramp + SETTLE)
    return f"""front-end delay, ESD cards on the diode leaves
.include {header}
.include {models / 'sg13g2_esd.lib'}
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
    cells_text, mapped = netlist(cells)
    if mapped == 0:
        raise BenchError(f"{cells_path}: no antenna diode in the diode leaves")
    models = Path(kit_root) / "libs.tech" / "ngspice" / "models"
    text = deck(corner_header(header, folder), models, cells_text, chain(cells), vdd, vddio, slew, load)
    rise, fall = need(run(text, Path(folder) / "delay", "delay", kit_root), "rise_s", "fall_s")
    for name, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise BenchError(f"{name} delay {value:g} s: p2c moved before the pad")
    kit_rise, kit_fall = kit_delays(kit_root, process, vdd, vddio, temp, slew, load)
    return {
        "esd_diodes": mapped,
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
