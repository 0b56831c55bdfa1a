"""ngspice decks on the extracted input slice: pad edges, leakage, pad capacitance, thresholds and toggling."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..bench.spice import (ESD_UNITS, BenchError, element_line, flatten, need, refuse_antenna_diodes,
                           refuse_capacitor_only_nodes, run)

CELL = "dr_input_3v3"
PORTS = ("pad", "p2c", "iovdd", "iovss", "vdd", "vss")

START = 0.2e-9        # s, first pad edge
SETTLE = 4e-9         # s, each level held after its ramp; rxin settles through the resistor in about 1 ns
# p2c's 10 to 90% time into 5 fF reads up to 61 ps at a 20 ps step limit and 48.6 ps at 5 ps (doc/kit_notes.rst)
MAX_STEP = 5e-12      # s, step limit of runs that time an edge
SLOW_STEP = 20e-12    # s, step limit of runs that only integrate a charge
SETTLED = 0.02        # share of vdd from its rail at which p2c counts as settled
CHARGE_STEP = 0.05    # V, half the step of the charge run for pad capacitance
AC_HZ = 10e6          # frequency of the small-signal pad capacitance
PERIODS = 12          # pad periods of a toggle run
JUDGED = 4            # the last periods of a toggle run, in each of which p2c must swing


@dataclass(frozen=True)
class Slice:
    """One extracted netlist and the corner it is simulated at."""
    netlist: Path
    corner: object
    kit_root: Path
    header: Path = None   # signoff's corner header; without it the corner's own lines are written

    def check(self):
        subckt = flatten(self.netlist, CELL)
        if tuple(subckt.ports) != PORTS:
            raise BenchError(f"{self.netlist}: {CELL} has ports {subckt.ports}, the characteriser expects {list(PORTS)}")
        refuse_antenna_diodes(subckt.elements, self.netlist)
        refuse_capacitor_only_nodes(subckt, self.netlist)

    def deck(self, title, pad_source, body, options=""):
        corner = self.corner
        head = f".include {Path(self.header).resolve()}\n" if self.header else corner.header(self.kit_root)
        return f"""{title}
{head}.include {Path(self.netlist).resolve()}
X1 pad p2c iovdd iovss vdd vss {CELL}
Viovdd iovdd 0 {corner.vddio:g}
Viovss iovss 0 0
Vvdd vdd 0 {corner.vdd:g}
Vvss vss 0 0
{pad_source}
Cload p2c 0 1f
.options klu method=gear {options}
.control
{body}
.endc
.end
"""


def ramp(slew):
    """Full-swing time of a straight ramp with this 10 to 90% slew, both in s."""
    return slew / 0.8


def edge_windows(slew):
    """Start of the falling pad edge, start of the rising one, and the end of the run, in s."""
    fall = START
    rise = fall + ramp(slew) + SETTLE
    return fall, rise, rise + ramp(slew) + SETTLE


def edge_deck(sim, slew, loads):
    """The pad falls from iovdd to 0 V and rises again, once for each p2c load (pF)."""
    corner = sim.corner
    high, low, vdd, vddio = corner.vddio, 0.0, corner.vdd, corner.vddio
    fall, rise, end = edge_windows(slew)
    edge = ramp(slew)
    source = (f"Vpad pad 0 PWL(0 {high:g} {fall:.6g} {high:g} {fall + edge:.6g} {low:g} "
              f"{rise:.6g} {low:g} {rise + edge:.6g} {high:g})")
    mid = (high + low) / 2
    # each figure with its measure, echoed under its name and the load's index
    measures = [
        ("in_f", f"when v(pad)={mid:.6g} fall=1"),
        ("in_r", f"when v(pad)={mid:.6g} rise=1"),
        ("out_f", f"when v(p2c)={vdd / 2:.6g} fall=1"),
        ("out_r", f"when v(p2c)={vdd / 2:.6g} rise=1"),
        ("hi_f", f"when v(p2c)={0.9 * vdd:.6g} fall=1"),
        ("lo_f", f"when v(p2c)={0.1 * vdd:.6g} fall=1"),
        ("lo_r", f"when v(p2c)={0.1 * vdd:.6g} rise=1"),
        ("hi_r", f"when v(p2c)={0.9 * vdd:.6g} rise=1"),
        ("start", f"find v(p2c) at={fall:.6g}"),
        ("low", f"find v(p2c) at={rise:.6g}"),
        ("high", f"find v(p2c) at={end - 1e-12:.6g}"),
        ("eiov_f", f"integ piov from={fall:.6g} to={rise:.6g}"),
        ("evdd_f", f"integ pvdd from={fall:.6g} to={rise:.6g}"),
        ("eiov_r", f"integ piov from={rise:.6g} to={end:.6g}"),
        ("evdd_r", f"integ pvdd from={rise:.6g} to={end:.6g}"),
        ("q_f", f"integ i(vpad) from={fall:.6g} to={rise:.6g}"),
        ("q_r", f"integ i(vpad) from={rise:.6g} to={end:.6g}"),
        ("piov_hi", f"find piov at={fall:.6g}"),
        ("pvdd_hi", f"find pvdd at={fall:.6g}"),
        ("ipad_hi", f"find i(vpad) at={fall:.6g}"),
        ("piov_lo", f"find piov at={rise:.6g}"),
        ("pvdd_lo", f"find pvdd at={rise:.6g}"),
        ("ipad_lo", f"find i(vpad) at={rise:.6g}"),
    ]
    lines = []
    for index, load in enumerate(loads):
        lines += [f"alter cload = {load * 1e-12:.6g}",
                  f"tran 10p {end:.6g} 0 {MAX_STEP:.6g}",
                  f"let piov = -{vddio:g}*i(viovdd)",
                  f"let pvdd = -{vdd:g}*i(vvdd)"]
        lines += [f"meas tran {name}_{index} {measure}" for name, measure in measures]
        lines += [f"echo {name}_{index} = $&{name}_{index}" for name, _ in measures]
        lines.append("destroy all")
    return sim.deck(f"pad edges at slew {slew * 1e9:g} ns", source, "\n".join(lines),
                    options=f"reltol=1e-3 abstol={vdd * 1e-9:.3g}")


@dataclass
class Edge:
    """One load's pad edges: delays and output slews in s, supply energies in J, pad charge in C."""
    slew: float
    load: float                 # pF
    cell_fall: float
    cell_rise: float
    fall_transition: float
    rise_transition: float
    energy: dict                # (supply, 'rise' | 'fall') -> internal energy, leakage and load CV2 taken off
    pad_charge: dict            # 'rise' | 'fall' -> charge that the pad source gave over the edge


def read_edges(sim, slew, loads, figures):
    """The Edge of each load from the figures that edge_deck printed; an unsettled p2c is an error."""
    corner = sim.corner
    vdd = corner.vdd
    fall, rise, end = edge_windows(slew)
    edges = []
    for index, load in enumerate(loads):
        k = f"_{index}"

        def get(name):
            return need(figures, name + k, deck=f"(slew {slew * 1e9:g} ns, load {load:g} pF)")[0]

        if get("start") < (1 - SETTLED) * vdd or get("low") > SETTLED * vdd or get("high") < (1 - SETTLED) * vdd:
            raise BenchError(f"p2c did not settle at slew {slew * 1e9:g} ns, load {load:g} pF: "
                             f"{get('start'):.3g} V, {get('low'):.3g} V, {get('high'):.3g} V")
        out_f, out_r = get("out_f"), get("out_r")
        energy = {}
        for supply in ("iov", "vdd"):
            high, low = get(f"p{supply}_hi"), get(f"p{supply}_lo")
            # leakage of the old state up to the output's crossing, of the new one after it
            energy[(supply, "fall")] = get(f"e{supply}_f") - high * (out_f - fall) - low * (rise - out_f)
            energy[(supply, "rise")] = get(f"e{supply}_r") - low * (out_r - rise) - high * (end - out_r)
        energy[("vdd", "rise")] -= load * 1e-12 * vdd * vdd
        ipad_high, ipad_low = get("ipad_hi"), get("ipad_lo")
        charge = {"fall": get("q_f") - ipad_high * (out_f - fall) - ipad_low * (rise - out_f),
                  "rise": get("q_r") - ipad_low * (out_r - rise) - ipad_high * (end - out_r)}
        edges.append(Edge(slew, load, out_f - get("in_f"), out_r - get("in_r"),
                          get("lo_f") - get("hi_f"), get("hi_r") - get("lo_r"), energy, charge))
    return edges


def edges(sim, slew, loads, folder):
    figures = run(edge_deck(sim, slew, loads), folder, f"edges_{slew * 1e12:.0f}ps", sim.kit_root)
    return read_edges(sim, slew, loads, figures)


def leakage(sim, folder):
    """Power from every source, the pad's included, with the pad held high and low, in W."""
    corner = sim.corner
    body = []
    for state, level in (("high", corner.vddio), ("low", 0.0)):
        body += [f"alter vpad dc = {level:g}", "op",
                 f"let p_{state} = -{corner.vddio:g}*i(viovdd) - {corner.vdd:g}*i(vvdd) - {level:g}*i(vpad)",
                 f"let out_{state} = v(p2c)",
                 f"echo leak_{state} = $&p_{state}", f"echo p2c_{state} = $&out_{state}"]
    figures = run(sim.deck("leakage states", f"Vpad pad 0 {corner.vddio:g}", "\n".join(body), options="gmin=1e-15"),
                  folder, "leakage", sim.kit_root)
    high, low, p2c_high, p2c_low = need(figures, "leak_high", "leak_low", "p2c_high", "p2c_low", deck="(leakage)")
    if p2c_high < (1 - SETTLED) * corner.vdd or p2c_low > SETTLED * corner.vdd:
        raise BenchError(f"p2c does not follow the pad in the leakage states: {p2c_high:.3g} V, {p2c_low:.3g} V")
    return {"high": high, "low": low}


def pad_capacitance(sim, folder, charge=True):
    """Pad capacitance in F with the supplies up and the pad at iovdd/2: small-signal, and charge over a step."""
    corner = sim.corner
    bias = corner.vddio / 2
    ac = [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
          f"let c_ac = abs(imag(i(vpad)))/(2*pi*{AC_HZ:g})",
          "echo c_ac = $&c_ac"]
    figures = run(sim.deck("pad capacitance, small signal", f"Vpad pad 0 DC {bias:g} AC 1", "\n".join(ac)),
                  folder, "pad_ac", sim.kit_root)
    (c_ac,) = need(figures, "c_ac", deck="(pad capacitance, small signal)")
    if not charge:
        return {"small_signal": c_ac}

    low, high = bias - CHARGE_STEP, bias + CHARGE_STEP
    step = [f"tran 10p 20n 0 {SLOW_STEP:.6g}",
            "meas tran i_before find i(vpad) at=1n",
            "meas tran i_after find i(vpad) at=19.99n",
            "meas tran q integ i(vpad) from=1n to=20n",
            "let c_q = abs(q - i_before*0.5n - i_after*18.5n)/" + f"{high - low:g}",
            "echo c_charge = $&c_q"]
    source = f"Vpad pad 0 PWL(0 {low:g} 1n {low:g} 2n {high:g})"
    figures = run(sim.deck("pad capacitance, charge over a step", source, "\n".join(step)),
                  folder, "pad_charge", sim.kit_root)
    (c_charge,) = need(figures, "c_charge", deck="(pad capacitance, charge)")
    return {"small_signal": c_ac, "charge": c_charge}


# parts of the slice on the pad net, each found by its extracted elements
PAD_PARTS = {
    "pad wiring": lambda e: e.name[0].upper() == "C" and "pad" in e.nodes,
    "primary diodes": lambda e: e.model in ESD_UNITS and "pad" in e.nodes,
    "driver fingers": lambda e: e.model in ("sg13_hv_nmos", "sg13_hv_pmos") and "pad" in e.nodes,
    "resistor and what lies behind it": lambda e: e.model == "rppd" and "pad" in e.nodes,
}


def pad_capacitance_shares(sim, folder):
    """Small-signal pad capacitance (F) that each part takes off when it alone is left out of the flattened netlist."""
    subckt = flatten(sim.netlist, CELL)
    whole = pad_capacitance(sim, Path(folder) / "whole", charge=False)["small_signal"]
    shares = {}
    for index, (part, found) in enumerate(PAD_PARTS.items()):
        kept = [e for e in subckt.elements if not found(e)]
        if len(kept) == len(subckt.elements):
            raise BenchError(f"{sim.netlist}: no element of the {part}")
        path = Path(folder) / f"without_{index}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join([f".subckt {CELL} {' '.join(subckt.ports)}",
                                    *(element_line(e) for e in kept), f".ends {CELL}", ""]))
        variant = Slice(path, sim.corner, sim.kit_root, sim.header)
        shares[part] = whole - pad_capacitance(variant, Path(folder) / f"without_{index}", charge=False)["small_signal"]
    return whole, shares


def thresholds_dc(sim, folder, step=0.005):
    """Pad voltages at which p2c crosses vdd/2 on a DC sweep up and one down, and the swept transfer."""
    corner = sim.corner
    half = corner.vdd / 2
    body = [f"dc vpad 0 {corner.vddio:g} {step:g}",
            f"meas dc up when v(p2c)={half:g} rise=1",
            "echo up = $&up",
            "wrdata sweep_up.txt v(p2c)",
            f"dc vpad {corner.vddio:g} 0 {-step:g}",
            f"meas dc down when v(p2c)={half:g} fall=1",
            "echo down = $&down",
            "wrdata sweep_down.txt v(p2c)"]
    figures = run(sim.deck("input thresholds, DC sweeps", "Vpad pad 0 0", "\n".join(body)),
                  folder, "thresholds_dc", sim.kit_root)
    up, down = need(figures, "up", "down", deck="(thresholds, DC)")
    return {"rising": up, "falling": down,
            "transfer_up": read_wrdata(Path(folder) / "sweep_up.txt"),
            "transfer_down": read_wrdata(Path(folder) / "sweep_down.txt")}


def thresholds_ramp(sim, folder, duration=1e-6):
    """The same thresholds from a slow transient triangle on the pad."""
    corner = sim.corner
    half = corner.vdd / 2
    source = f"Vpad pad 0 PWL(0 0 {duration:.6g} {corner.vddio:g} {2 * duration:.6g} 0)"
    body = [f"tran 1n {2 * duration:.6g} 0 2n",
            f"meas tran t_up when v(p2c)={half:g} rise=1",
            f"meas tran t_down when v(p2c)={half:g} fall=1",
            "meas tran up find v(pad) at=t_up",
            "meas tran down find v(pad) at=t_down",
            "echo up = $&up", "echo down = $&down"]
    figures = run(sim.deck("input thresholds, slow triangle", source, "\n".join(body)), folder, "thresholds_ramp",
                  sim.kit_root)
    up, down = need(figures, "up", "down", deck="(thresholds, triangle)")
    return {"rising": up, "falling": down}


def read_wrdata(path):
    """(x, y) pairs of a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            points.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable line {line!r}") from None
    if not points:
        raise BenchError(f"{path}: no points")
    return points


def swings(sim, folder, name, source, end, windows):
    """Least and greatest p2c in each window (s, s) of a run with this pad source, as (least, most) pairs."""
    body = [f"tran 5p {end:.6g} 0 {MAX_STEP:.6g}"]
    for index, (start, stop) in enumerate(windows):
        body += [f"meas tran least_{index} min v(p2c) from={start:.6g} to={stop:.6g}",
                 f"meas tran most_{index} max v(p2c) from={start:.6g} to={stop:.6g}",
                 f"echo least_{index} = $&least_{index}", f"echo most_{index} = $&most_{index}"]
    figures = run(sim.deck(name, source, "\n".join(body)), folder, name, sim.kit_root)
    levels = need(figures, *(f"{kind}_{index}" for index in range(len(windows)) for kind in ("least", "most")),
                  deck=f"({name})")
    return list(zip(levels[::2], levels[1::2]))


def swings_in_each(levels, vdd):
    """True when p2c reaches within 10% of vdd and of 0 V in every window of (least, most) pairs."""
    if not levels:
        raise BenchError("no window to judge p2c's swing in")
    return all(least <= 0.1 * vdd and most >= 0.9 * vdd for least, most in levels)


def toggles(sim, folder, frequency, slew, load):
    """True when p2c swings to within 10% of each rail in each of the last JUDGED of PERIODS pad periods.

    The early periods are not judged: above its true rate p2c follows the first pad edges and then sticks
    at one level. A window of one period holds a whole cycle of p2c however late p2c runs behind the pad."""
    corner = sim.corner
    period = 1 / frequency
    edge = ramp(slew)
    if edge >= period / 2:
        return False
    source = (f"Vpad pad 0 PULSE(0 {corner.vddio:g} {START:.6g} {edge:.6g} {edge:.6g} "
              f"{period / 2 - edge:.6g} {period:.6g})\nCtoggle p2c 0 {load:g}p")
    windows = [(START + k * period, START + (k + 1) * period) for k in range(PERIODS - JUDGED, PERIODS)]
    levels = swings(sim, folder, f"toggle_{frequency / 1e6:.0f}MHz", source, windows[-1][1], windows)
    return swings_in_each(levels, corner.vdd)


def passes_pulse(sim, folder, width, slew, load):
    """True when one pad pulse of this width (s, at the mid level) takes p2c to within 10% of vdd and back."""
    corner = sim.corner
    edge = ramp(slew)
    flat = width - edge
    if flat <= 0:
        return False
    source = (f"Vpad pad 0 PWL(0 0 {START:.6g} 0 {START + edge:.6g} {corner.vddio:g} "
              f"{START + edge + flat:.6g} {corner.vddio:g} {START + 2 * edge + flat:.6g} 0)"
              f"\nCtoggle p2c 0 {load:g}p")
    end = START + 2 * edge + flat + 6e-9
    levels = swings(sim, folder, f"pulse_{width * 1e12:.0f}ps", source, end, [(START + width, end)])
    return swings_in_each(levels, corner.vdd)


def bisect(passes, good, bad, steps):
    """The last passing and first failing value between good and bad, by geometric bisection in a fixed count of runs.

    passes() must hold at good and fail at bad, or the bracket is undecided and an error is raised."""
    if not passes(good):
        raise BenchError(f"undecided: {good:.4g}, the end that must pass, fails")
    if passes(bad):
        raise BenchError(f"undecided: {bad:.4g}, the end that must fail, passes")
    for _ in range(steps):
        middle = math.sqrt(good * bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, bad
