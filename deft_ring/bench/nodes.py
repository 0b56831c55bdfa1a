"""Node capacitances of an extracted leaf in a held state: each node's total capacitance to all others."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from .. import kit as kitreader
from ..characterise import corners as cornerfile
from .spice import BenchError, element_line, need, read_subckt, run

FREQUENCY = 100e6   # Hz, far below the devices' transit frequencies, where a node's susceptance is 2 pi f C
SETTLE = 20e-9      # s of transient before the levels are read
UNNAMED = "net_"    # signoff's names for extracted nets that the schematic does not name, left out by default

# the state in which the single-event study strikes each leaf: the pad off (en low) and held, c2p at 0;
# each port's drive is a PWL of (time in ns, fraction of vdd) points, or a rail's name and such a PWL
OFF_STATES = {
    "dr_enable_latch": {"not_en": [(0, 1.0)], "le": [(0, 0.0), (2, 0.0), (2.05, 1.0), (6, 1.0), (6.05, 0.0)],
                        "rst_n": [(0, 0.0), (1, 0.0), (1.05, 1.0)]},
    "dr_predriver": {"c2p": [(0, 0.0)], "en": [(0, 0.0)]},
    "dr_predriver_ls": {"c2p": [(0, 0.0)], "en": [(0, 0.0)]},
    "dr_levelup": {"pgate_lv": [(0, 1.0)], "pgate_lv_b": [(0, 0.0)], "ngate_lv": [(0, 0.0)],
                   "ngate_lv_b": [(0, 1.0)], "off": ("iovdd", [(0, 0.0)]), "off_b": ("iovdd", [(0, 1.0)])},
    "dr_poc": {"vdd": [(0, 1.0)]},
}

# the ground of each leaf, where it is not vss
GROUNDS = {"dr_levelup": "iovss", "dr_poc": "iovss"}


def flat(subckt, ground="vss"):
    """The subcircuit's elements at the top level, its ground port on node 0."""
    lines = []
    for element in subckt.elements:
        nodes = ["0" if node == ground else node for node in element.nodes]
        lines.append(element_line(replace(element, nodes=nodes)))
    return "\n".join(lines)


def inner_nodes(subckt, ground="vss"):
    """Every node of the subcircuit that is not a port or the ground, in order of appearance."""
    found = []
    for element in subckt.elements:
        for node in element.nodes:
            if node not in subckt.ports and node not in (ground, "0") and node not in found:
                found.append(node)
    return found


def rail_and_wave(drive):
    """A drive as (rail, PWL points); a bare list of points is a fraction of vdd."""
    return drive if isinstance(drive, tuple) else ("vdd", drive)


def sources(drives, supplies, ports):
    """A source on each supply port that no drive takes, and each drive's PWL on its rail's scale."""
    lines = [f"V{rail} {rail} 0 {volts}" for rail, volts in supplies.items() if rail in ports and rail not in drives]
    for port, drive in drives.items():
        rail, wave = rail_and_wave(drive)
        if rail not in supplies:
            raise BenchError(f"the drive of {port} is on {rail}, which has no supply")
        points = " ".join(f"{t:g}n {level * supplies[rail]:g}" for t, level in wave)
        lines.append(f"Vin_{port} {port} 0 PWL({points})")
    return "\n".join(lines)


def levels_deck(header, subckt, drives, supplies, ground, nodes):
    names = [f"level_{k}" for k in range(len(nodes))]
    measures = "\n".join(f"meas tran {name} find v({node}) at={SETTLE:g}" for name, node in zip(names, nodes))
    echoes = "\n".join(f"echo {name} = $&{name}" for name in names)
    return f"""node levels: {subckt.name}
.include {header}
{flat(subckt, ground)}
{sources(drives, supplies, subckt.ports)}
.control
tran 10p {SETTLE * 1.01:g}
{measures}
{echoes}
.endc
.end
"""


def ac_deck(header, subckt, drives, supplies, ground, nodes, levels):
    """Every node held at its level; each in turn carries 1 V of AC, and its source's current gives its C."""
    held = {}
    for port, drive in drives.items():
        rail, wave = rail_and_wave(drive)
        held[port] = (rail, [(0, wave[-1][1])])
    probes = "\n".join(f"Vprobe_{k} {node} 0 DC {levels[k]:.6g} AC 0" for k, node in enumerate(nodes))
    steps = []
    for k in range(len(nodes)):
        steps += [f"alter @Vprobe_{k}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let cap_{k} = -imag(i(Vprobe_{k})) / (2 * pi * {FREQUENCY:g})",
                  f"echo cap_{k} = $&cap_{k}", f"alter @Vprobe_{k}[acmag] = 0", "destroy all"]
    return f"""node capacitances: {subckt.name}
.include {header}
{flat(subckt, ground)}
{sources(held, supplies, subckt.ports)}
{probes}
.control
{chr(10).join(steps)}
.endc
.end
"""


def capacitances(netlist, cell, drives, header, folder, vdd, kit_root, nodes=None, supplies=None, ground="vss"):
    """Each node's level (V) and capacitance (F) in the state the drives leave it in.

    supplies maps each rail to its voltage (vdd alone by default); ground is the port on node 0.
    """
    supplies = {"vdd": vdd} if supplies is None else supplies
    subckt = read_subckt(netlist, cell)
    missing = set(drives) - set(subckt.ports)
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(sorted(missing))}")
    if ground not in subckt.ports:
        raise BenchError(f"{netlist}: {cell} has no ground port {ground}")
    inner = inner_nodes(subckt, ground)
    if nodes is None:
        named = [node for node in inner if not node.startswith(UNNAMED)]
        nodes = named + [port for port in subckt.ports
                         if port not in drives and port not in supplies and port != ground]
    unknown = [node for node in nodes if node not in inner + list(subckt.ports)]
    if unknown:
        raise BenchError(f"{netlist}: {cell} has no node {', '.join(unknown)}")
    printed = run(levels_deck(header, subckt, drives, supplies, ground, nodes), folder, "levels", kit_root)
    levels = need(printed, *(f"level_{k}" for k in range(len(nodes))), deck="levels")
    printed = run(ac_deck(header, subckt, drives, supplies, ground, nodes, levels), folder, "capacitance", kit_root)
    caps = need(printed, *(f"cap_{k}" for k in range(len(nodes))), deck="capacitance")
    for node, cap in zip(nodes, caps):
        if not cap > 0:
            raise BenchError(f"node {node} reads {cap:g} F, not a capacitance")
    return {node: (level, cap) for node, level, cap in zip(nodes, levels, caps)}


def table(result):
    lines = [f"{'node':12} {'level V':>8} {'C fF':>8}"]
    for node, (level, cap) in sorted(result.items(), key=lambda item: item[1][1]):
        lines.append(f"{node:12} {level:8.3f} {cap * 1e15:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.nodes")
    parser.add_argument("--cell", required=True, choices=sorted(OFF_STATES))
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--corners", type=Path, default=Path("signoff/leaf.limits.toml"))
    parser.add_argument("--work", type=Path, default=Path("build/nodes"))
    args = parser.parse_args(argv)
    try:
        chosen = {corner.name: corner for corner in cornerfile.read(args.corners)}
        if args.corner not in chosen:
            raise cornerfile.CornerError(f"{args.corners}: no corner {args.corner}")
        corner = chosen[args.corner]
        folder = args.work / args.cell / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner.header(kitreader.kit_root()))
        result = capacitances(args.netlist.resolve(), args.cell, OFF_STATES[args.cell], header.resolve(),
                              folder, corner.vdd, kitreader.kit_root(),
                              supplies={"vdd": corner.vdd, "iovdd": corner.vddio},
                              ground=GROUNDS.get(args.cell, "vss"))
    except (BenchError, cornerfile.CornerError, kitreader.KitError, OSError) as error:
        print(f"node capacitances: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} at {corner.name}, held off, {FREQUENCY / 1e6:g} MHz, from {args.netlist}")
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
