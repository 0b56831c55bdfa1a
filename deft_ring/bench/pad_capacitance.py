"""Pad capacitance of the extracted dr_input_3v3 with its supplies up and the pad at iovdd/2."""

import argparse
import sys
from pathlib import Path

from .. import kit as kitreader
from ..characterise import sim
from ..characterise.corners import Corner
from .spice import bench_main

NAMES = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
         "SIGNOFF_VDDIO", "SIGNOFF_TEMP")


def measure(environment, kit_root):
    corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                    float(environment["SIGNOFF_VDDIO"]), float(environment["SIGNOFF_TEMP"]))
    slice_ = sim.Slice(Path(environment["SIGNOFF_NETLIST"]), corner, kit_root, Path(environment["SIGNOFF_HEADER"]))
    slice_.check()
    capacitance = sim.pad_capacitance(slice_, Path(environment["SIGNOFF_DIR"]))
    small, charge = capacitance["small_signal"] * 1e12, capacitance["charge"] * 1e12
    return {"pad_pf": small, "charge_pf": charge, "methods_ratio": small / charge}


def main(argv=None):
    argparse.ArgumentParser(prog="python -m deft_ring.bench.pad_capacitance").parse_args(argv)
    return bench_main("pad capacitance bench", NAMES, lambda env: measure(env, kitreader.kit_root()))


if __name__ == "__main__":
    sys.exit(main())
