Kit notes
=========

Facts about ihp-sg13g2 0.3.0 and the tools on these machines that the leaves depend on, each with the
run that showed it. They add to the kit notes that the plan started from.

SG13_dev PCells outside KLayout
-------------------------------

The PCell library loads in the ``klayout`` Python module from PyPI (0.30.12) as well as in the
application, once libs.tech/klayout/python and its pycell4klayout-api/source/python are on
``sys.path`` and ``sg13g2_pycell_lib`` is imported (deft_ring/layout.py). Every PCell it draws prints
"Python package 'psutil' not found!", which does not change the layout. Seen in every
``deft-ring build``.

Antenna diodes, striped
-----------------------

Stripes of dantenna and dpantenna of 1.26 um by 26.5 um, each with Metal1 drawn over its whole
Activ, pass the kit's DRC in ``signoff run signoff/leaf.toml``: the Metal1 gives the contacts the
0.05 um end enclosure (M1.c1) that the PCell's own Metal1 lacks. Magic extracts each stripe as its own
instance (``X0 iovss pad dantenna l=26.5u w=1.26u``), and ``lvs`` merges them against a schematic line
with ``m=6``.

A Metal2 plate of 42 um by 40 um over the first secondary diode failed Slt.c.M2 (no Metal2 wider than
30 um without slits). Stripes of 26.5 um keep the plate under the limit.

rppd extracted with resistance
------------------------------

With ``parasitics = "rc"`` Magic writes the rppd as
``X0 rxin__label2xt0 pad__label1xt0 iovss__label0xt0 rppd l=16u w=2u b=0 postsim=1`` and adds 4.42 Ohm
from each Metal2 port label to the head, which includes the row of five Via1. ``postsim=1`` makes the
kit's model take its contact resistance (rqrc) off the heads. The rppd model needs r3_cmc.osdi, so a
bench that runs ngspice itself writes a .spiceinit that loads it.

The kit's rppd, w = 2 um and l = 16 um, alone at the typical corner reads 2,101.97 Ohm against
2,080 Ohm of body at 260 Ohm/sq, so its heads are 22 Ohm, 1.06% of the body (tests/test_review.py).

Antenna diodes in forward bias
------------------------------

deft_ring/bench/modelcard.py solves the kit's dantenna and dpantenna subcircuits (three level-1 diodes
for area, perimeter and corners, each with its own series resistance and knee). Against ngspice 45 on
the same subcircuit it agreed within 1e-7 at:

.. list-table:: forward voltage in V, six stripes at 100 mA and nine at 10 mA, 1.26 um by 26.5 um
   :header-rows: 1

   * - Device
     - Current
     - tt, 25 C
     - ss, 125 C
     - ff, -40 C
   * - dantenna
     - 100 mA
     - 87.312
     - 87.272
     - 87.331
   * - dantenna
     - 10 mA
     - 6.733
     - 6.646
     - 6.782
   * - dpantenna
     - 100 mA
     - 71.487
     - 71.449
     - 71.505
   * - dpantenna
     - 10 mA
     - 5.680
     - 5.596
     - 5.729

The diode corner sections (dio_tt, dio_ss, dio_ff) include the same diodes.lib, so only temperature
moves these values. A dantenna of 40 um by 80 um computes to 1.55 V at 10 mA and 68.9 V at 1 A, and one
of 20 um by 40 um to 3.63 V and 269 V (tests/test_review.py, typical corner), so fixed limits of 1.2 V
and 50 V would fail both.

A current pulse of 10 ns rise and 100 ns width into these diodes ran in about half a second a run in
ngspice, despite the dantenna's 0.7 us transit time, and its peak lay within 2% of the DC value at
every corner.
