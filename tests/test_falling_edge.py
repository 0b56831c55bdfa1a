from pathlib import Path

import pytest

from corners import LOCKED, header
from deft_ring import kit
from deft_ring.bench.spice import need, read_subckt, run

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "kpex" / "dr_input_3v3.spice"
CELL = "dr_input_3v3"
NETS = {"pad": "pad", "p2c": "p2c", "iovdd": "iovdd", "iovss": "0", "vdd": "vdd", "vss": "0"}

# a driver's switch from iovdd to iovss, 100 Ohm into 5 pF on the pad
DRIVER = 100        # Ohm
LOAD = 5e-12        # F
EDGE_AT = 1e-9      # s
EDGE = 0.1e-9       # s
END = 40e-9         # s
SHARE = 0.05        # of iovdd, the pad's distance from iovss at the end


def deck(corner, head, subckt):
    """One falling pad edge; ports that the schematic does not have are left open."""
    missing = sorted(set(NETS) - set(subckt.ports))
    assert not missing, f"{NETLIST}: {CELL} lacks the ports {missing}"
    nodes = [NETS.get(port, f"open_{index}") for index, port in enumerate(subckt.ports)]
    vddio = LOCKED[corner].vddio
    return f"""falling pad edge on the klayout-pex netlist of {CELL}, {corner}
.include {head}
.include {NETLIST}
X1 {' '.join(nodes)} {CELL}
Viovdd iovdd 0 {vddio:g}
Vvdd vdd 0 {LOCKED[corner].vdd:g}
Vdrive drive 0 PWL(0 {vddio:g} {EDGE_AT:g} {vddio:g} {EDGE_AT + EDGE:g} 0)
Rdrive drive pad {DRIVER}
Cload pad 0 {LOAD:g}
.control
tran 5p {END:g}
let last = length(time) - 1
let end_time = time[last]
let end_pad = v(pad)[last]
echo end_s = $&end_time
echo pad_end_v = $&end_pad
.endc
.end
"""


@pytest.mark.parametrize("corner", ["slow", "typ"])
def test_the_pad_falls_to_iovss_through_the_esd_units(tmp_path, corner):
    assert NETLIST.is_file(), f"{NETLIST} missing; deft-ring kpex --cell {CELL} writes it"
    subckt = read_subckt(NETLIST, CELL)
    text = deck(corner, header(tmp_path, corner), subckt)
    end, pad = need(run(text, tmp_path / corner, "fall", kit.kit_root()), "end_s", "pad_end_v")
    assert end == pytest.approx(END, rel=1e-9), f"ngspice stopped at {end:g} s of {END:g} s"
    assert abs(pad) <= SHARE * LOCKED[corner].vddio, f"the pad ends at {pad:g} V"
