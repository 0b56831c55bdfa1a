"""Power-on control bench: the 3.3 V enable path with either supply first, and vdd lost with iovdd up.

The extracted dr_enable_latch, dr_predriver_ls, dr_levelup, dr_poc and the gates of dr_driver_hv are
chained as in the slice, with the pad held at iovdd / 2 by an ideal source. With the pad meant to be off,
the latch is held in reset (rst_n and le low, not_en high) and c2p is high, and the source's current is
the driver current, displacement of the pad's own capacitance included. With the pad meant to be on
(rst_n and le high, not_en low) vdd falls, and the gate that was on must turn off.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitreader
from . import waves
from .front_end import corner_header
from . import levelup
from .levelup import GROUND, instances, netlist
from .spice import BenchError, bench_main, need, read_cells, run

# the level-shifter bench's chain behind the enable latch
CHAIN = {"dr_enable_latch": ("not_en", "le", "rst_n", "en", "vdd", "vss"), **levelup.CHAIN}

RAMPS = {"10us": 10e-6, "1ms": 1e-3}
ORDERS = ("iovdd_first", "vdd_first", "vdd_lost")
CURRENT_LIMIT = 1e-6    # A into the pad while it is meant to be off (design review R5)
COARSE, FINE, WINDOW = 1e-3, 10e-6, 3e-3   # V: the trip sweeps' steps, and the fine sweep's reach each side
OFF, ON = 0.1, 0.9      # fractions of iovdd: ngate under OFF and pgate over ON are off
STEPS = 2000            # time steps a ramp, at most
WAVES = ("vdd", "iovdd", "off", "pgate", "ngate", "ipad")


@dataclass(frozen=True)
class Run:
    name: str
    order: str
    ramp: float
    pad_on: bool = False    # the latch holds en = 1 before vdd is lost
    c2p: int = 1


def runs():
    """Every power-up order at each ramp with the pad off, then vdd lost with the pad driving each way."""
    out = [Run(f"{order}_{label}", order, ramp) for label, ramp in RAMPS.items() for order in ORDERS]
    out += [Run(f"on{c2p}_{label}", "vdd_lost", ramp, True, c2p) for label, ramp in RAMPS.items() for c2p in (1, 0)]
    return out


def supplies(order, ramp, vdd, vddio):
    """PWL waves of vdd and iovdd, and the end of the run (s)."""
    if order == "iovdd_first":
        return f"PWL(0 0 {1.2 * ramp:g} 0 {2.2 * ramp:g} {vdd})", f"PWL(0 0 {ramp:g} {vddio})", 3 * ramp
    if order == "vdd_first":
        return f"PWL(0 0 {ramp:g} {vdd})", f"PWL(0 0 {1.2 * ramp:g} 0 {2.2 * ramp:g} {vddio})", 3 * ramp
    if order == "vdd_lost":
        return f"PWL(0 {vdd} {0.2 * ramp:g} {vdd} {1.2 * ramp:g} 0)", f"{vddio}", 2 * ramp
    raise ValueError(f"no supply order {order}")


def read_chain(cells_path):
    return read_cells(cells_path, CHAIN)


def deck(header, cells_text, cells, item, vdd, vddio):
    vdd_wave, vddio_wave, end = supplies(item.order, item.ramp, vdd, vddio)
    # pins high follow vdd, as the core drives them
    pins = {"not_en": 0 if item.pad_on else 1, "le": int(item.pad_on), "rst_n": int(item.pad_on),
            "c2p": item.c2p}
    sources = [f"E{net} {net} 0 vdd 0 1" if level else f"V{net} {net} 0 0" for net, level in pins.items()]
    # trapezoidal integration rings on the supplies' large capacitances while vdd ramps: on the extracted
    # chain at typ it read 1.9 uA into a pad whose gates sat within 0.3 mV of their rails, and 12 pA with gear
    return f"""power-on control: {item.name}
.include {header}
{cells_text}
{instances(cells)}
Epad pad 0 iovdd 0 0.5
Vvdd vdd 0 {vdd_wave}
Viovdd iovdd 0 {vddio_wave}
{chr(10).join(sources)}
.options method=gear
.control
tran {item.ramp / STEPS:g} {end:g}
let ipad = i(Epad)
wrdata {item.name}.txt v(vdd) v(iovdd) v(off) v(pgate) v(ngate) ipad
.endc
.end
"""


def trip_deck(header, cells_text, cells, vdd, vddio, sense):
    """A DC sweep of vdd through the trip point, down from vdd ("fall") or up from 0 ("rise"), on one branch.

    The coarse sweep finds the trip point; the fine one, over the window about it, starts on the same branch
    by its nodesets and finds it to the fine step.
    """
    subckt = cells["dr_poc"]
    ports = " ".join(GROUND.get(p, p) for p in subckt.ports)
    falling = sense == "fall"
    start, stop, step = (vdd, 0, -COARSE) if falling else (0, vdd, COARSE)
    off, off_b, edge = (0, vddio, "rise") if falling else (vddio, 0, "fall")
    sign = 1 if falling else -1
    return f"""power-on control: static trip point, vdd {'falling' if falling else 'rising'}
.include {header}
{cells_text}
X1 {ports} dr_poc
Vvdd vdd 0 {start}
Viovdd iovdd 0 {vddio}
.nodeset v(off)={off} v(off_b)={off_b}
.control
dc Vvdd {start} {stop} {step}
meas dc coarse find v(vdd) when v(off)={vddio / 2} {edge}=1
let first = coarse + {sign * WINDOW}
let last = coarse - {sign * WINDOW}
dc Vvdd $&first $&last {-sign * FINE}
meas dc trip find v(vdd) when v(off)={vddio / 2} {edge}=1
echo trip = $&trip
.endc
.end
"""


def off_time(columns, vddio, trip_fall, c2p, start):
    """From vdd falling through the trip point to the gate that was on being off for good (0 if already off)."""
    t = columns["t"]
    crossed = waves.crossing(t, columns["vdd"], trip_fall, "fall", start)
    gate, level, sense = ("pgate", ON * vddio, "rise") if c2p else ("ngate", OFF * vddio, "fall")
    final = columns[gate][-1]
    if (c2p and final < level) or (not c2p and final > level):
        raise BenchError(f"{gate} is {final:.3g} V at the end of the run, not off")
    found = waves.crossings(t, columns[gate], level, sense, start)
    if not found:
        return 0.0
    return max(0.0, found[-1] - crossed)


def figures(results, vddio, trips):
    """The row's flag, the worst current and run, and the off time from every run's waveforms.

    trips holds the static trip points, vdd rising and falling (V).
    """
    missing = [item.name for item in runs() if item.name not in results]
    if missing:
        raise BenchError(f"no waveforms of the runs {', '.join(missing)}")
    currents = {name: waves.peak(columns["ipad"]) for name, columns in results.items() if not name.startswith("on")}
    worst, current = waves.greatest(currents)
    trip_rise, trip_fall = trips
    times = {item.name: off_time(results[item.name], vddio, trip_fall, item.c2p, 0.2 * item.ramp)
             for item in runs() if item.pad_on}
    _, off = waves.greatest(times)
    return {
        "pad_off_both_orders": int(current < CURRENT_LIMIT),
        "pad_current_ua": current * 1e6,
        **{f"pad_ua_{name}": value * 1e6 for name, value in currents.items()},
        "worst_run": list(currents).index(worst),
        "trip_rise_v": trip_rise,
        "trip_fall_v": trip_fall,
        "hysteresis_v": trip_rise - trip_fall,
        "off_ns": off * 1e9,
        **{f"off_ns_{name}": value * 1e9 for name, value in times.items()},
    }


def measure(cells_path, header, folder, vdd, vddio, kit_root):
    cells = read_chain(cells_path)
    cells_text = netlist(cells)
    header = Path(corner_header(header, folder)).resolve()
    folder = Path(folder) / "sequences"
    trips = []
    for sense in ("rise", "fall"):
        printed = run(trip_deck(header, cells_text, cells, vdd, vddio, sense), folder, f"trip_{sense}", kit_root)
        trips.append(need(printed, "trip", deck=f"trip_{sense}")[0])
    results = {}
    for item in runs():
        run(deck(header, cells_text, cells, item, vdd, vddio), folder, item.name, kit_root)
        results[item.name] = waves.read(folder / f"{item.name}.txt", WAVES)
    return figures(results, vddio, tuple(trips))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m deft_ring.bench.poc")
    parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    return bench_main("power-on control bench", names, lambda env: measure(
        env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"], env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]),
        float(env["SIGNOFF_VDDIO"]), kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
