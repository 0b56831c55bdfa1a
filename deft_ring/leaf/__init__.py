"""Leaf cell generators, by cell name."""

from types import SimpleNamespace

from . import diode_pair, driver_hv, res_secondary, schmitt_hv

LEAVES = {
    diode_pair.PRIMARY.cell: SimpleNamespace(draw=lambda kit: diode_pair.draw(kit, diode_pair.PRIMARY)),
    diode_pair.SECONDARY.cell: SimpleNamespace(draw=lambda kit: diode_pair.draw(kit, diode_pair.SECONDARY)),
    res_secondary.CELL: SimpleNamespace(draw=res_secondary.draw),
    driver_hv.CELL: SimpleNamespace(draw=driver_hv.draw),
    schmitt_hv.CELL: SimpleNamespace(draw=schmitt_hv.draw),
}
