Leaf cells
==========

The leaves of the ESD front end are drawn by the generators in deft_ring/leaf/ from SG13_dev PCells
and the kit's drawing layers. Each has a hand-written schematic in cells/ and a LEF in lef/, and every
port is labelled on metal in the top cell. The leaf configuration, signoff/leaf.toml, is of kind
analog, which has drc, lvs, pex, lef and rebuilt but no ``original`` check; the leaves meet that check
inside the slices of the cells configuration once those are built. The figures below come from
``signoff run signoff/leaf.toml`` on commit 2e46b47 (clean clone, ``.ci/run``), at the corner named.

dr_diode_pn
-----------

The primary diode pair of a pad. The n+/substrate diode (dantenna) is six stripes of 1.26 um by
26.5 um, each in a window of a p+ comb that joins the outer p+ guard ring. The p+/NWell diode
(dpantenna) is six stripes of the same size in the windows of an n+ comb, which is the NWell's guard
ring and cathode contact, inside the same outer p+ ring. Each diode is 200.3 um2 with 333.1 um of
perimeter. Every stripe carries a full contact array and its own Metal1, and one Metal2 plate over
both diodes, joined to each stripe by a Via1 array, is the pad net. The plate is 26.5 um tall, under
the 30 um that the kit's slit rule (Slt.c.M2) allows without slits.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - pad
     - Metal2
     - dpantenna anode, dantenna cathode
   * - iovdd
     - Metal1 (n+ ring)
     - dpantenna cathode (NWell)
   * - iovss
     - Metal1 (outer p+ ring)
     - dantenna anode (substrate)

The cell is 44.18 um by 33.78 um (1,492 um2) with 83.4 fF of extracted wiring capacitance.

dr_diode_secondary
------------------

The same generator with nine stripes a diode (300.5 um2 each) on the receiver side of the series
resistor. Its signal port is ``rxin``. The cell is 63.62 um by 33.78 um (2,149 um2) with 122.7 fF of
wiring.

dr_res_secondary
----------------

One straight rppd PCell, w = 2 um and l = 16 um (8 squares), inside a p+ guard ring tied to iovss,
which is also the resistor's bulk. Each head takes a row of Via1 to a 1.96 um Metal2 lead that leaves
the ring; ``pad`` is labelled on the lower lead and ``rxin`` on the upper one. The cell is 6.32 um by
22.78 um and is extracted with wire resistance (``parasitics = "rc"``).

Benches
-------

The diode bench (deft_ring/bench/diode.py) takes the extracted leaf, keeps one kind of diode with the
wiring, forces the test current into the anode with every other port grounded, and reads the DC
forward voltage and the peak of a current pulse of 10 ns rise and 100 ns width. The model-card value
is computed by deft_ring/bench/modelcard.py from the kit's diodes.lib at the drawn stripe size. Magic
extracts no wire resistance here, so the extracted diode and the model card agree to about 1e-5; the
row exists to catch a diode whose size was lost or mis-scaled on the way to the simulator.

.. list-table:: Diode bench, forward voltage in V
   :header-rows: 1

   * - Leaf, diode
     - Current
     - Corner
     - DC
     - Model card
     - Pulse peak
   * - dr_diode_pn, dantenna
     - 100 mA
     - typ / slow / fast
     - 87.31 / 87.27 / 87.33
     - 87.31 / 87.27 / 87.33
     - 87.21 / 87.14 / 87.25
   * - dr_diode_pn, dpantenna
     - 100 mA
     - typ / slow / fast
     - 71.49 / 71.45 / 71.50
     - 71.49 / 71.45 / 71.50
     - 71.52 / 71.48 / 71.54
   * - dr_diode_secondary, dantenna
     - 10 mA
     - typ / slow / fast
     - 6.733 / 6.646 / 6.782
     - 6.733 / 6.646 / 6.782
     - 6.637 / 6.518 / 6.708
   * - dr_diode_secondary, dpantenna
     - 10 mA
     - typ / slow / fast
     - 5.681 / 5.596 / 5.729
     - 5.680 / 5.596 / 5.729
     - 5.683 / 5.598 / 5.731

Nearly all of the forward voltage is the models' series resistance (2.193e5 Ohm um2 over the area for
dantenna). The model card computation was compared with a separate ngspice run on the kit's
subcircuit at twelve points (both devices, both sizes, three corners) and agreed within 1e-7; a hand
sum of the three branch resistances in parallel plus about 1 V of junction gives the dantenna DC value
within 2% (tests/test_diode_bench.py).

The resistance bench (deft_ring/bench/resistance.py) runs the RC-extracted resistor at 1 V and compares
the current's resistance with a hand sum from the drawn shapes: the PolyRes body's squares at
260 Ohm/sq and each Metal2 lead's squares from its label to its Via1 row at 0.088 Ohm/sq (SG13G2 RF
Device Reference, Sections C.1 and C.8). At typ the run gives 2,106.3 Ohm against a hand sum of
2,080.2 Ohm (ratio 1.0125). The hand sum leaves out what the reference does not give: the rppd heads
(22 Ohm in the kit's model, tests/test_review.py) and the contact and via resistance.
