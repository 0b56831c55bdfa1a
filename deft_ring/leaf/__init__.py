"""Leaf cell generators, by cell name; esd marks the leaves whose devices carry the zap current."""

from types import SimpleNamespace

from . import clamp, diode_pair, driver_hv, esd_pair, enable_latch, levelup, poc, predriver, res_secondary, schmitt_hv

LEAVES = {
    esd_pair.PRIMARY.cell: SimpleNamespace(draw=lambda kit: esd_pair.draw(kit, esd_pair.PRIMARY), esd=True),
    esd_pair.SECONDARY.cell: SimpleNamespace(draw=lambda kit: esd_pair.draw(kit, esd_pair.SECONDARY), esd=False),
    diode_pair.ANTI_PARALLEL.cell: SimpleNamespace(draw=lambda kit: diode_pair.draw(kit, diode_pair.ANTI_PARALLEL),
                                                    esd=False),
    res_secondary.CELL: SimpleNamespace(draw=res_secondary.draw, esd=False),
    driver_hv.CELL: SimpleNamespace(draw=driver_hv.draw, esd=True),
    schmitt_hv.CELL: SimpleNamespace(draw=schmitt_hv.draw, esd=False),
    clamp.HV.cell: SimpleNamespace(draw=lambda kit: clamp.draw(kit, clamp.HV), esd=False),
    clamp.LV.cell: SimpleNamespace(draw=lambda kit: clamp.draw(kit, clamp.LV), esd=False),
    enable_latch.CELL: SimpleNamespace(draw=enable_latch.draw, esd=False),
    predriver.LV.cell: SimpleNamespace(draw=lambda kit: predriver.draw(kit, predriver.LV), esd=False),
    predriver.SPLIT.cell: SimpleNamespace(draw=lambda kit: predriver.draw(kit, predriver.SPLIT), esd=False),
    levelup.CELL: SimpleNamespace(draw=levelup.draw, esd=False),
    poc.CELL: SimpleNamespace(draw=poc.draw, esd=False),
}
