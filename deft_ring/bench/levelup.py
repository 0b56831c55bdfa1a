"""Level-shifter bench: delays, break-before-make gap and duty distortion at the hv driver's gates.

The extracted dr_predriver_ls feeds the extracted dr_levelup, whose channels drive the extracted gates of
dr_driver_hv with the pad held at iovdd / 2; dr_poc is in place with vdd up, as in the slice. In the
typical run the bench also runs the chain at vdd 1.08 V, iovdd 3.6 V, the sf MOS sections and -40 C
(design review R15), a point that no locked corner holds.
"""

import argparse
import re
import sys
from pathlib import Path

from .. import kit as kitreader
from . import waves
from .front_end import corner_header
from .spice import BenchError, bench_main, element_line, read_cells, run

CHAIN = {
    "dr_predriver_ls": ("c2p", "en", "pgate_lv", "ngate_lv", "pgate_lv_b", "ngate_lv_b", "vdd", "vss"),
    "dr_levelup": ("pgate_lv", "pgate_lv_b", "ngate_lv", "ngate_lv_b", "off", "off_b", "pgate", "ngate",
                   "iovdd", "iovss"),
    "dr_poc": ("vdd", "off", "off_b", "iovdd", "iovss"),
    "dr_driver_hv": ("pad", "ngate", "pgate", "iovdd", "iovss"),
}
GROUND = {"vss": "0", "iovss": "0"}

# c2p up at RISE and down at FALL with en high; each phase settles before the next edge (ns)
RISE, FALL, END, EDGE = 5.0, 25.0, 45.0, 0.05
OFF, ON = 0.1, 0.9      # fractions of the gate's supply: an NMOS gate under OFF and a PMOS gate over ON are off
GAP_MIN_PS = 50         # the predriver's break-before-make rule (architecture, Leaf cells), kept at the hv gates
WAVES = ("c2p", "pgate_lv", "ngate_lv", "pgate", "ngate")

# the point of design review R15: the hv NMOS pull-downs at their weakest against the cross-coupled PMOS
R15 = {"process": "sf", "vdd": 1.08, "vddio": 3.6, "temp": -40.0}


def read_chain(cells_path):
    return read_cells(cells_path, CHAIN)


def netlist(cells):
    lines = []
    for subckt in cells.values():
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        lines += [element_line(element) for element in subckt.elements]
        lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


def instances(cells):
    """One instance of each cell, in the chain's order, its grounds on node 0."""
    return "\n".join(f"X{index} {' '.join(GROUND.get(p, p) for p in subckt.ports)} {subckt.name}"
                     for index, subckt in enumerate(cells.values(), 1))


def deck(header, cells_text, cells, vdd, vddio):
    c2p = f"PWL(0 0 {RISE}n 0 {RISE + EDGE}n {vdd} {FALL}n {vdd} {FALL + EDGE}n 0)"
    return f"""level-shifter chain
.include {header}
{cells_text}
{instances(cells)}
Vpad pad 0 {vddio / 2}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc2p c2p 0 {c2p}
.control
tran 10p {END}n
wrdata chain.txt {' '.join(f'v({name})' for name in WAVES)}
.endc
.end
"""


def figures(columns, vdd, vddio):
    """Gaps, delays, duty distortion and switching from the chain's waveforms."""
    t = columns["t"]
    rise, fall = RISE * 1e-9, FALL * 1e-9

    def cross(name, fraction, sense, after, supply):
        return waves.crossing(t, columns[name], fraction * supply, sense, after)

    # pad rising: ngate off, then pgate on; pad falling: pgate off, then ngate on
    n_off = cross("ngate", OFF, "fall", rise, vddio)
    p_on = cross("pgate", ON, "fall", rise, vddio)
    p_off = cross("pgate", ON, "rise", fall, vddio)
    n_on = cross("ngate", OFF, "rise", fall, vddio)
    gaps = {"rise": p_on - n_off, "fall": n_on - p_off}
    worst, gap = waves.least(gaps)
    gap_ps = round(gap * 1e12, 3)   # as printed, to six figures, for the row

    # each channel's own delay, input at vdd / 2 to output at iovdd / 2, and c2p to each gate
    delays = {}
    for gate, edges in (("pgate", (("fall", rise), ("rise", fall))), ("ngate", (("fall", rise), ("rise", fall)))):
        for sense, after in edges:
            start = cross(f"{gate}_lv", 0.5, sense, after, vdd)
            delays[f"{gate}_{sense}"] = cross(gate, 0.5, sense, after, vddio) - start
    pad_rise = cross("pgate", 0.5, "fall", rise, vddio) - cross("c2p", 0.5, "rise", 0.0, vdd)
    pad_fall = cross("ngate", 0.5, "rise", fall, vddio) - cross("c2p", 0.5, "fall", rise, vdd)

    return {
        "bbm_gap_ps": gap_ps,
        "gap_rise_ps": gaps["rise"] * 1e12,
        "gap_fall_ps": gaps["fall"] * 1e12,
        "worst_gap_is_rise": int(worst == "rise"),
        "gap_met": int(gap_ps >= GAP_MIN_PS),
        **{f"delay_{name}_ps": value * 1e12 for name, value in delays.items()},
        "pad_rise_ps": pad_rise * 1e12,
        "pad_fall_ps": pad_fall * 1e12,
        "duty_distortion_ps": (pad_rise - pad_fall) * 1e12,
        "switches": switches(columns, vddio),
    }


def switches(columns, vddio):
    """1 when both gates sit within a tenth of iovdd of the rail that each phase asks for, else 0."""
    t = columns["t"]
    # (pgate high, ngate high) at the end of each phase: the pad low before RISE and after FALL, high between
    wanted = {RISE: (1, 1), FALL: (0, 0), END: (1, 1)}
    for end, (p_high, n_high) in wanted.items():
        at = (end - 0.1) * 1e-9
        for name, high in (("pgate", p_high), ("ngate", n_high)):
            level = waves.value_at(t, columns[name], at)
            if (high and level < ON * vddio) or (not high and level > OFF * vddio):
                return 0
    return 1


def r15_header(header, folder):
    """The typical run's model lines with the sf MOS sections, -40 C and the R15 supplies."""
    text = Path(header).read_text()
    text, count = re.subn(r"(cornerMOS(?:lv|hv)\.lib\s+)mos_\w+", rf"\1mos_{R15['process']}", text)
    if count != 2:
        raise BenchError(f"{header}: {count} MOS corner lines, not the lv and hv ones")
    lines = [line for line in text.splitlines()
             if not line.strip().lower().startswith((".temp", ".param vdd=", ".param vddio="))]
    lines += [f".temp {R15['temp']:g}", f".param vdd={R15['vdd']:g}", f".param vddio={R15['vddio']:g}"]
    written = (Path(folder) / "r15" / "header.spice").resolve()
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text("\n".join(lines) + "\n")
    return written


def simulate(header, cells_text, cells, folder, vdd, vddio, kit_root):
    folder = Path(folder)
    run(deck(header, cells_text, cells, vdd, vddio), folder, "chain", kit_root)
    return figures(waves.read(folder / "chain.txt", WAVES), vdd, vddio)


def measure(cells_path, header, folder, corner, vdd, vddio, kit_root):
    cells = read_chain(cells_path)
    cells_text = netlist(cells)
    header = Path(corner_header(header, folder)).resolve()
    result = simulate(header, cells_text, cells, Path(folder) / "chain", vdd, vddio, kit_root)
    if corner == "typ":
        at = simulate(r15_header(header, folder), cells_text, cells, Path(folder) / "r15", R15["vdd"],
                      R15["vddio"], kit_root)
        result.update({"switches_r15": at["switches"], "bbm_gap_r15_ps": at["bbm_gap_ps"],
                       "pad_rise_r15_ps": at["pad_rise_ps"], "pad_fall_r15_ps": at["pad_fall_ps"]})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.levelup")
    parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    return bench_main("level-shifter bench", names, lambda env: measure(
        env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"], env["SIGNOFF_CORNER"],
        float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDIO"]), kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
