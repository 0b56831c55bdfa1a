"""Clamp bench: hold voltage under an HBM current, trigger time, supply ramp current and leakage of a rail clamp."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitreader
from .spice import BenchError, bench_main, need, read_subckt, run


@dataclass(frozen=True)
class Domain:
    supply: str     # rail that the clamp holds
    ground: str     # rail it discharges into
    variable: str   # the corner's supply
    rc: str         # trigger node as the netlist names it; None where the extraction keeps no such name
    ports: tuple    # every port of the cell; None for the abutment array, whose pads and core pins vary


RAILS = ("iovdd", "iovss", "vdd", "vss")

# signoff's extraction keeps the schematic's net names, with Xclamp/rc written as xclamp_rc
CELLS = {
    "dr_clamp_hv": Domain("iovdd", "iovss", "SIGNOFF_VDDIO", "rc", ("iovdd", "iovss")),
    "dr_clamp_lv": Domain("vdd", "vss", "SIGNOFF_VDD", "rc", ("vdd", "vss")),
    "dr_rail_iovdd": Domain("iovdd", "iovss", "SIGNOFF_VDDIO", "xclamp_rc", RAILS),
    "dr_rail_vdd": Domain("vdd", "vss", "SIGNOFF_VDD", "xclamp_rc", RAILS),
    # the array's vdd domain; the extraction of the whole row names no net inside its rail slices, so
    # the trigger time is left to the slices' own benches
    "dr_abut": Domain("vdd", "vss", "SIGNOFF_VDD", None, None),
}

# 2 kV HBM through 1.5 kOhm
HBM_CURRENT = 2000 / 1500
PULSE_RISE = 10e-9
PULSE_WIDTH = 150e-9
LATE = 100e-9
STEP_RISE = 1e-9
STEP_WINDOW = 10e-6
RAMP = 10e-6
LEVEL = 1 - math.exp(-1)


def head(title, header, netlist, subckt, domain):
    """Title, models, the clamp, and every other port held at 0 V.

    The other domain's rails and an array's pads are unpowered and held at 0 V rather than left to float:
    a floating vss carries the anti-parallel pair's dantenna, whose bias would pass through about 0.1 V,
    where the kit's card stalls ngspice at 125 C (doc/kit_notes.rst), while at 0 V it stays unbiased.
    """
    nets = {domain.supply: "supply", domain.ground: "0"}
    lines = [f"clamp bench: {subckt.name} {title}", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(nets.get(port, '0') for port in subckt.ports)} {subckt.name}"]
    return "\n".join(lines) + "\n"


def decks(header, netlist, subckt, domain, supply):
    """One deck a figure: current pulse, supply step, supply ramp and DC."""
    rc = f"v(xdut.{domain.rc})"
    level = LEVEL * supply
    end = PULSE_RISE + PULSE_WIDTH + PULSE_RISE
    pulse = f"PULSE(0 {HBM_CURRENT:.6g} 0 {PULSE_RISE:g} {PULSE_RISE:g} {PULSE_WIDTH:g} 1)"
    step = f"PULSE(0 {supply:g} 0 {STEP_RISE:g} {STEP_RISE:g} 1 2)"

    def begin(title):
        return head(title, header, netlist, subckt, domain)

    # the rail's first peak, before the clamp's gate is up, lasts about 0.3 ns, and reltol=1e-3 reads it about
    # 1% low on the hv schematic; gear and more iterations a step keep the run from stopping on a small time step
    hold = f"""{begin("hold")}Iesd 0 supply {pulse}
.options method=gear reltol=1e-5 itl4=200
.control
tran 0.1n {end + 30e-9:g} 0 0.5n uic
meas tran hold_peak max v(supply)
meas tran hold_late find v(supply) at={LATE:g}
echo hold_peak = $&hold_peak
echo hold_late = $&hold_late
.endc
.end
"""
    # the crossing is measured only when rc gets there, so that figures() reports a trigger that never does
    rise = f"""{begin("step")}Vsupply supply 0 {step}
.control
tran 5n {STEP_WINDOW:g}
let rc_end = {rc}[length(time) - 1]
echo rc_end = $&rc_end
if rc_end ge {level:.6g}
  meas tran rc_time when {rc}={level:.6g} rise=1
  echo rc_time = $&rc_time
end
.endc
.end
"""
    ramp = f"""{begin("ramp")}Vsupply supply 0 PWL(0 0 {RAMP:g} {supply:g})
.control
tran 10n {RAMP:g}
let drawn = -i(Vsupply)
meas tran ramp_peak max drawn from=0 to={RAMP:g}
echo ramp_peak = $&ramp_peak
.endc
.end
"""
    leakage = f"""{begin("leakage")}Vsupply supply 0 {supply:g}
.control
op
let leakage = -i(Vsupply)
echo leakage = $&leakage
.endc
.end
"""
    if domain.rc is None:
        return {"hold": hold, "ramp": ramp, "leakage": leakage}
    return {"hold": hold, "step": rise, "ramp": ramp, "leakage": leakage}


def figures(printed, supply, trigger=True):
    """Figures in the rows' units; an rc node short of 63.2% of the supply is an error, not a long time.

    trigger is False where the bench has no rc node to probe, and then no rc figure is given.
    """
    hold, late, ramp, leakage = need(printed, "hold_peak", "hold_late", "ramp_peak", "leakage")
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    if trigger:
        (rc_end,) = need(printed, "rc_end")
        if rc_end < LEVEL * supply:
            raise BenchError(f"rc reaches only {rc_end:.4g} V after {STEP_WINDOW * 1e6:g} us, "
                             f"never 63.2% of the {supply:g} V supply")
        (rc_time,) = need(printed, "rc_time")
    if hold <= 0:
        raise BenchError(f"the supply peaks at {hold:.4g} V: the pulse does not flow from supply to ground")
    if ramp <= 0:
        raise BenchError(f"the ramp draws at most {ramp:.4g} A: the supply takes no charge")
    if leakage < 0:
        raise BenchError(f"the leakage is {leakage:.4g} A: the clamp feeds the supply")
    result = {"hold_v": hold, "hold_late_v": late, "ramp_ma": ramp * 1e3, "leakage_na": leakage * 1e9}
    if trigger:
        result["rc_us"] = rc_time * 1e6
    return result


def check(subckt, netlist, domain):
    if domain.ports is None:
        if not set(RAILS) <= set(subckt.ports):
            raise BenchError(f"{netlist}: {subckt.name} has ports {subckt.ports}, not every rail of {list(RAILS)}")
    elif sorted(subckt.ports) != sorted(domain.ports):
        raise BenchError(f"{netlist}: {subckt.name} has ports {subckt.ports}, "
                         f"the bench expects {list(domain.ports)}")
    nodes = {node for element in subckt.elements for node in element.nodes}
    if domain.rc is not None and domain.rc not in nodes:
        raise BenchError(f"{netlist}: {subckt.name} has no net {domain.rc}, the trigger node the bench probes")


def measure(cell, netlist, header, folder, supply, kit_root):
    domain = CELLS[cell]
    netlist, header = Path(netlist).resolve(), Path(header).resolve()
    subckt = read_subckt(netlist, cell)
    check(subckt, netlist, domain)
    printed = {}
    for name, text in decks(header, netlist, subckt, domain, supply).items():
        printed.update(run(text, folder, f"clamp_{name}", kit_root))
    return figures(printed, supply, trigger=domain.rc is not None)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.clamp")
    parser.add_argument("--cell", required=True, choices=sorted(CELLS))
    args = parser.parse_args(argv)
    domain = CELLS[args.cell]
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", domain.variable)
    return bench_main("clamp bench", names, lambda env: measure(
        args.cell, env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"],
        float(env[domain.variable]), kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
