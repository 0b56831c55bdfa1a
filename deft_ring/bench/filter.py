"""Filter bench: pulse rejection, delay and reset of the extracted enable latch and its transient filter."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitreader
from ..characterise import corners as cornerfile
from .spice import BenchError, bench_main, need, read_subckt, run

PORTS = ("not_en", "le", "rst_n", "en", "vdd", "vss")
LIMITS = Path("signoff/leaf.limits.toml")

# pulse widths out of the latch (ns), each run in both senses; a pulse is judged over the window after it
WIDTHS = {"0p8": 0.8, "0p99": 0.99, "2": 2.0}
SPACING = 20.0      # ns between pulses: ten filter time constants, so that each starts from rest
EDGE = 0.02         # ns, rise and fall of the pins
WIDTH_TOLERANCE = 0.01  # ns between the pulse asked for and the one the latch puts out
LEAD = 0.2          # ns, not_en ahead of the latch output
TRIM_RUNS = 3       # runs at most to bring every pulse out of the latch within the tolerance
LOAD = "10f"        # on en, about the predriver's input
STEP, MAX_STEP = "20p", "50p"  # widths and delays agree within 2 ps with a run at 10 ps steps


@dataclass(frozen=True)
class Pulse:
    name: str
    sense: str      # "on": en off, then on for the width; "off": en on, then off
    width: float
    start: float    # ns, at the latch output


def schedule():
    """The pulses, the switch on and off between and after them, and the end of the run, in ns."""
    pulses = []
    t = 10.0
    for sense in ("on", "off"):
        for name, width in WIDTHS.items():
            pulses.append(Pulse(f"{name}_{sense}", sense, width, t))
            t += SPACING
        if sense == "on":
            switch_on = t
            t += SPACING
    switch_off = t
    return pulses, switch_on, switch_off, switch_off + SPACING


def instance(subckt):
    nets = {"not_en": "not_en", "le": "le", "rst_n": "rst_n", "en": "en", "vdd": "vdd", "vss": "0"}
    return f"X1 {' '.join(nets[p] for p in subckt.ports)} {subckt.name}"


def not_en_wave(vdd, trims):
    """PWL points (ns, V) of not_en for the schedule's edges out of the latch.

    Each edge leads its time by LEAD, about the latch's delay; a pulse's trailing edge moves by its trim,
    which the bench finds from what the latch put out in the run before.
    """
    pulses, switch_on, switch_off, _ = schedule()
    edges = [(switch_on, 1), (switch_off, 0)]
    for pulse in pulses:
        first = 1 if pulse.sense == "on" else 0
        edges += [(pulse.start, first), (pulse.start + pulse.width + trims.get(pulse.name, 0.0), 1 - first)]
    points = [(0.0, vdd)]
    for at, en in sorted(edges):
        points += [(at - LEAD, points[-1][1]), (at - LEAD + EDGE, 0.0 if en else vdd)]
    return points


def pulse_deck(header, netlist, subckt, vdd, trims):
    pulses, switch_on, switch_off, end = schedule()
    wave = " ".join(f"{t:.4f}n {v:g}" for t, v in not_en_wave(vdd, trims))
    reset = end + 5.0
    measures = []
    for pulse in pulses:
        window = f"from={pulse.start - 1:.3f}n to={pulse.start + SPACING - 1:.3f}n"
        edge, back = ("rise", "fall") if pulse.sense == "on" else ("fall", "rise")
        measures += [
            f"meas tran peak_{pulse.name} {'max' if pulse.sense == 'on' else 'min'} v(en) {window}",
            f"meas tran width_{pulse.name} trig v(x1.en_q) val={vdd / 2} {edge}=1 td={pulse.start - 1:.3f}n "
            f"targ v(x1.en_q) val={vdd / 2} {back}=1 td={pulse.start - 1:.3f}n",
        ]
    measures += [
        f"meas tran delay_on trig v(x1.en_q) val={vdd / 2} rise=1 td={switch_on - 1:.3f}n "
        f"targ v(en) val={vdd / 2} rise=1 td={switch_on - 1:.3f}n",
        f"meas tran delay_off trig v(x1.en_q) val={vdd / 2} fall=1 td={switch_off - 1:.3f}n "
        f"targ v(en) val={vdd / 2} fall=1 td={switch_off - 1:.3f}n",
    ]

    # reset: on and held (le low), rst_n low for 5 ns, then held again; on and transparent, rst_n low for 10 ns
    rst_wave = (f"PWL(0 0 2n 0 {2 + EDGE}n {vdd} {reset + 10}n {vdd} {reset + 10 + EDGE}n 0 "
                f"{reset + 15}n 0 {reset + 15 + EDGE}n {vdd} {reset + 35}n {vdd} {reset + 35 + EDGE}n 0 "
                f"{reset + 45}n 0 {reset + 45 + EDGE}n {vdd})")
    le_wave = (f"PWL(0 {vdd} {reset + 5}n {vdd} {reset + 5 + EDGE}n 0 {reset + 25}n 0 "
               f"{reset + 25 + EDGE}n {vdd})")
    wave += f" {reset - 5:.4f}n {vdd} {reset - 5 + EDGE:.4f}n 0"
    measures += [
        f"meas tran before_reset find v(en) at={reset + 9.9}n",
        f"meas tran reset_time trig v(rst_n) val={vdd / 2} fall=1 td={reset + 9}n "
        f"targ v(en) val={vdd / 2} fall=1 td={reset + 9}n",
        f"meas tran held_max max v(en) from={reset + 12}n to={reset + 24.9}n",
        f"meas tran forced_max max v(en) from={reset + 37}n to={reset + 45}n",
        f"meas tran after_reset find v(en) at={reset + 50}n",
    ]
    echoes = "\n".join(f"echo {name} = $&{name}" for name in (line.split()[2] for line in measures))
    return f"""filter bench: {subckt.name}
.include {header}
.include {netlist}
{instance(subckt)}
Vvdd vdd 0 {vdd}
Vrst rst_n 0 {rst_wave}
Vle le 0 {le_wave}
Vnot not_en 0 PWL({wave})
Cload en 0 {LOAD}
.control
tran {STEP} {reset + 55}n 0 {MAX_STEP}
{chr(10).join(measures)}
{echoes}
.endc
.end
"""


def widths(printed):
    """Each pulse's width out of the latch, in ns."""
    pulses, *_ = schedule()
    return {pulse.name: need(printed, f"width_{pulse.name}")[0] * 1e9 for pulse in pulses}


def figures(printed, vdd):
    """Pass and reject flags, delays and the reset check from what the pulse deck printed."""
    pulses, *_ = schedule()
    out = widths(printed)
    passed = {}
    for pulse in pulses:
        if abs(out[pulse.name] - pulse.width) > WIDTH_TOLERANCE:
            raise BenchError(f"the latch put out {out[pulse.name]:.3f} ns for the {pulse.width} ns pulse "
                             f"{pulse.name}, over {WIDTH_TOLERANCE} ns off")
        peak = need(printed, f"peak_{pulse.name}")[0]
        passed[pulse.name] = int(peak > vdd / 2 if pulse.sense == "on" else peak < vdd / 2)
    delay_on, delay_off, before, reset_time, held, forced, after = need(
        printed, "delay_on", "delay_off", "before_reset", "reset_time", "held_max", "forced_max", "after_reset")
    if before < 0.9 * vdd:
        raise BenchError(f"en is {before:.3g} V before the reset test, not on")
    if after < 0.9 * vdd:
        raise BenchError(f"en is {after:.3g} V after the reset is released with le high and not_en low, not on")
    reset_off = int(held < 0.1 * vdd and forced < 0.1 * vdd)
    return {
        "passed_0p8ns": max(passed["0p8_on"], passed["0p8_off"]),
        "passed_0p99ns_on": passed["0p99_on"],
        "passed_0p99ns_off": passed["0p99_off"],
        "passed_2ns": min(passed["2_on"], passed["2_off"]),
        "delay_on_ns": delay_on * 1e9,
        "delay_off_ns": delay_off * 1e9,
        "reset_off": reset_off,
        "reset_ns": reset_time * 1e9,
    }


def simulate(netlist, subckt, header, folder, vdd, kit_root):
    """Run the pulse deck until every pulse leaves the latch at its width, then judge the last run."""
    pulses, *_ = schedule()
    trims = {}
    for attempt in range(TRIM_RUNS):
        printed = run(pulse_deck(header, netlist, subckt, vdd, trims), folder, f"filter_{attempt}", kit_root)
        out = widths(printed)
        if all(abs(out[p.name] - p.width) <= WIDTH_TOLERANCE for p in pulses):
            break
        trims = {p.name: trims.get(p.name, 0.0) + p.width - out[p.name] for p in pulses}
    return figures(printed, vdd)


def delay_deck(header, netlist, subckt, vdd):
    """One long pulse through the transparent latch: the delay element's delay in each sense, en_q to en_d."""
    return f"""filter delay: {subckt.name}
.include {header}
.include {netlist}
{instance(subckt)}
Vvdd vdd 0 {vdd}
Vrst rst_n 0 PWL(0 0 2n 0 {2 + EDGE}n {vdd})
Vle le 0 {vdd}
Vnot not_en 0 PWL(0 {vdd} 5n {vdd} {5 + EDGE}n 0 {5 + SPACING}n 0 {5 + SPACING + EDGE}n {vdd})
Cload en 0 {LOAD}
.control
tran {STEP} {5 + 2 * SPACING}n 0 {MAX_STEP}
meas tran element_on trig v(x1.en_q) val={vdd / 2} rise=1 targ v(x1.en_d) val={vdd / 2} rise=1
meas tran element_off trig v(x1.en_q) val={vdd / 2} fall=1 targ v(x1.en_d) val={vdd / 2} fall=1
echo element_on = $&element_on
echo element_off = $&element_off
.endc
.end
"""


def delay_ratio(netlist, subckt, folder, kit_root, limits=LIMITS):
    """The delay element's delay at the slow corner over the fast one, the larger of the two senses.

    The element (the RC and its two inverters to en_d) sets the shortest pulse that passes, so its spread
    is the filter's; the C-element after it adds a gate delay to a pulse that passes.
    """
    chosen = {corner.name: corner for corner in cornerfile.read(limits)}
    delays = {}
    for name in ("slow", "fast"):
        if name not in chosen:
            raise BenchError(f"{limits}: no {name} corner")
        corner = chosen[name]
        header = Path(folder) / f"header_{name}.spice"
        header.write_text(corner.header(kit_root))
        printed = run(delay_deck(header, netlist, subckt, corner.vdd), folder, f"delay_{name}", kit_root)
        delays[name] = need(printed, "element_on", "element_off", deck=f"delay_{name}")
    return ratio(delays["slow"], delays["fast"])


def ratio(slow, fast):
    """The larger of the two senses' slow over fast delay."""
    if min(*slow, *fast) <= 0:
        raise BenchError(f"a delay of the filter's delay element is not positive: slow {slow}, fast {fast}")
    return max(s / f for s, f in zip(slow, fast))


def measure(cell, netlist, header, folder, vdd, corner, kit_root):
    netlist = Path(netlist).resolve()
    subckt = read_subckt(netlist, cell)
    if sorted(subckt.ports) != sorted(PORTS):
        raise BenchError(f"{netlist}: {cell} has ports {subckt.ports}, the bench expects {list(PORTS)}")
    result = simulate(netlist, subckt, header, folder, vdd, kit_root)
    if corner == "typ":
        result["delay_ratio"] = delay_ratio(netlist, subckt, folder, kit_root)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.filter")
    parser.add_argument("--cell", required=True, choices=["dr_enable_latch"])
    args = parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    return bench_main("filter bench", names, lambda env: measure(
        args.cell, env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]),
        env["SIGNOFF_CORNER"], kitreader.kit_root()), errors=(cornerfile.CornerError,))


if __name__ == "__main__":
    sys.exit(main())
