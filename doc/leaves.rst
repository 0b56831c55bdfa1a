Leaf cells
==========

The leaves of the ESD front end and of the input path are drawn by the generators in deft_ring/leaf/
from SG13_dev PCells and the kit's drawing layers. Each has a hand-written schematic in cells/ and a LEF
in lef/, and every port is labelled on metal in the top cell. The leaf configuration, signoff/leaf.toml,
is of kind analog, which has drc, lvs, pex, lef and rebuilt but no ``original`` check; the leaves meet
that check inside dr_input_3v3, which holds all five, in signoff/deft_ring.toml (doc/slices.rst). The figures of
dr_diode_pn and dr_res_secondary come from ``signoff run signoff/leaf.toml`` on commit 2e46b47, and
those of the other leaves from the same command on commit 5fff6e3, each in ``.ci/run`` on a clean clone,
at the corner named.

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
     - Metal1 (top bar of the n+ ring)
     - dpantenna cathode (NWell)
   * - iovss
     - Metal1 (outer p+ ring)
     - dantenna anode (substrate)

The cell is 44.18 um by 33.78 um (1,492 um2) with 83.4 fF of extracted wiring capacitance.

The iovdd port is the n+ ring's bar on the core side, 0.6 um above the pad plate (Mn.f), so that a slice
can take the well tie up to its iovdd band in one strap of 10 um that crosses the outer p+ ring on
Metal2 (doc/slices.rst). The iovss port is the outer ring's bar on the pad side; a slice ties that ring
to the iovss bands overhead through via stacks.

dr_diode_secondary
------------------

The same generator with one stripe a diode (33.4 um2 and 55.5 um of perimeter each) on the receiver
side of the series resistor. Its signal port is ``rxin``. The cell is 11.78 um by 33.78 um (398 um2)
with 18.1 fF of wiring.

One stripe holds the receiver gate near its rail at the few milliamperes that the 2.1 kOhm resistor
lets through, once the HBM bench judges that gate on the kit's ESD cards. Each further stripe adds
about 30 fF of junction at zero bias to rxin behind the resistor (the cards' cj0 at the stripe's area
and perimeter), and nine stripes cost the receiver about 0.6 ns in a schematic sketch of the front end
(design review, finding T9).

dr_res_secondary
----------------

One straight rppd PCell, w = 2 um and l = 16 um (8 squares), inside a p+ guard ring tied to iovss,
which is also the resistor's bulk. Each head takes a row of Via1 to a 1.96 um Metal2 lead that leaves
the ring; ``pad`` is labelled on the lower lead and ``rxin`` on the upper one. The cell is 6.32 um by
22.78 um and is extracted with wire resistance (``parasitics = "rc"``).

dr_driver_hv
------------

The output driver of the 3.3 V pads: a block of 12 sg13_hv_nmos fingers and a block of 42 sg13_hv_pmos
fingers, each finger 10 um wide with L = 0.45 um, side by side. Every drain stripe carries a full
contact column and a column of Via1 to one Metal2 strap over both blocks, which is the pad net. The
sources are strapped on Metal1 to the guard rings below the blocks: the NMOS to the outer p+ ring,
which is iovss, and the PMOS to the n+ ring of its NWell, which is iovdd. A p+ bar of the outer ring
separates the NMOS block from the NWell. Each block's poly fingers are joined by a contacted bar above
the Activ, and a Metal2 lead takes it across the rings to the cell's side. The input slice ties ngate
to iovss and pgate to iovdd; the bidirectional slice drives them from its predriver.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - pad
     - Metal2 (strap over both blocks)
     - both drains
   * - ngate
     - Metal2, left side
     - NMOS gates
   * - pgate
     - Metal2, right side
     - PMOS gates
   * - iovss
     - Metal1 (outer p+ ring)
     - NMOS sources, substrate
   * - iovdd
     - Metal1 (n+ ring)
     - PMOS sources, NWell

The widths are the 16 mA class: a single finger at the slow corner gives 0.162 mA/um (NMOS, pad at
0.4 V) and 0.0427 mA/um (PMOS, pad 0.4 V under iovdd), so 100 um and 375 um meet 16 mA, and the drawn
120 um and 420 um leave a margin of about 20% and 12% for the wiring that the slice adds. The cell is
56.68 um by 18.96 um (1,075 um2), with 62.8 fF of extracted wiring on the pad net, 45 fF of it to the
supplies.

.. list-table:: Driver bench: current at the output level (pad 0.4 V from the conducting rail) and leakage
   :header-rows: 1

   * - Corner
     - NMOS sinks (mA)
     - PMOS sources (mA)
     - Leakage, larger state (nA)
   * - typ
     - 30.41
     - 28.79
     - 0.041
   * - slow
     - 19.41
     - 17.92
     - 6.83
   * - fast
     - 42.16
     - 42.74
     - 0.23

dr_schmitt_hv
-------------

The receiver of the 3.3 V pads. A six-transistor Schmitt trigger of hv devices on iovdd drives an hv
inverter on iovdd, so that its output ``schmitt`` and the complement ``schmitt_b`` both swing the full
3.3 V. Two hv NMOS make the level-down stage: one, gated by ``schmitt``, pulls ``level_down`` up to vdd,
and the other, gated by ``schmitt_b``, pulls it down to vss. Each has at least 1.9 V from gate to
source while it conducts, at every corner, so both edges are fast; an hv PMOS on vdd would see only vdd
across its gate and would turn on late on every falling edge. An lv inverter on vdd drives p2c, which follows rxin.
vss is the ground of both domains; in a slice it is strapped to iovss.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Role
   * - XP1, XP2
     - sg13_hv_pmos
     - 4 / 0.4 each
     - Schmitt pull-up stack
   * - XP3
     - sg13_hv_pmos
     - 2 / 0.4
     - feedback, sets the falling threshold
   * - XN1, XN2
     - sg13_hv_nmos
     - 2 / 0.45 each
     - Schmitt pull-down stack
   * - XN3
     - sg13_hv_nmos
     - 1 / 0.45
     - feedback, sets the rising threshold
   * - XPI, XNI
     - sg13_hv_pmos, sg13_hv_nmos
     - 2 / 0.4, 1 / 0.45
     - inverter giving ``schmitt_b``
   * - XNU, XND
     - sg13_hv_nmos
     - 1 / 0.45 each
     - level-down pull-up and pull-down
   * - XPO, XNO
     - sg13_lv_pmos, sg13_lv_nmos
     - 3 / 0.13, 1.5 / 0.13
     - p2c inverter

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - rxin
     - Metal2, left side
     - receiver input, behind the secondary resistor
   * - p2c
     - Metal2, right side
     - output to the core
   * - iovdd
     - Metal1 (tap strip of the hv well)
     - Schmitt and inverter supply, hv NWell
   * - vdd
     - Metal1 (tap strip of the lv well)
     - level-down and p2c supply, lv NWell
   * - vss
     - Metal1 (p+ guard ring)
     - ground of both domains, substrate

The hv PMOS share one NWell on iovdd with an n+ tap strip, and the hv NMOS lie in a row below them;
XP1, XP2 and XPI are one five-finger PCell, and XNI, XN1, XN2, XND and XNU one seven-finger PCell. The
lv inverter sits in its own NWell on vdd, 1.8 um from the iovdd well (NW.b1), and one ThickGateOx
region covers every hv device. A p+ ring on vss surrounds the cell, which is 14.34 um by 9.07 um
(130 um2) with 12.1 fF of wiring, 2.9 fF of it on rxin.

.. list-table:: Schmitt bench: rxin levels at which p2c crosses vdd / 2
   :header-rows: 1

   * - Corner
     - Rising (V)
     - Falling (V)
     - Hysteresis (% of iovdd)
   * - typ
     - 1.826
     - 1.295
     - 16.1
   * - slow
     - 1.728
     - 1.215
     - 17.1
   * - fast
     - 1.918
     - 1.381
     - 14.9

Front end of the input slice
----------------------------

The front-end bench runs the input path that dr_input_3v3 will hold, assembled from the extracted
leaves: dr_diode_pn on the pad, dr_res_secondary, dr_diode_secondary on rxin and dr_schmitt_hv, with
24 fF on p2c. The pad is an ideal source with edges of 0.12 ns from 10% to 90%, the first point of the
kit's IO Liberty tables, so the primary pair cannot move the delay and the gate-off driver is left out.
The delay runs from the pad at iovdd / 2 to p2c at vdd / 2. Beside it stands the kit's sg13g2_IOPadIn
cell_rise and cell_fall from pad to p2c at the same corner, slew and load, read from the kit's Liberty
file of that corner.

.. list-table:: Pad to p2c delay in ps, 0.12 ns pad slew, 24 fF on p2c
   :header-rows: 1

   * - Corner
     - Rising
     - Falling
     - sg13g2_IOPadIn rising
     - sg13g2_IOPadIn falling
   * - typ
     - 401
     - 443
     - 83
     - 450
   * - slow
     - 549
     - 602
     - 128
     - 678
   * - fast
     - 312
     - 349
     - 52
     - 300

The falling delay lies within 16% of the kit's, below it at typ and slow and above it at fast. The
rising delay is four to six times the kit's. Here rxin rises through 2.1 kOhm into a Schmitt trigger
that switches at 55% of iovdd. The kit's input has 2 squares of rppd, about 5 um2 of secondary diode
and no Schmitt trigger, and its first inverter runs on vdd, so it switches near vdd / 2: early on a
rising pad and late on a falling one. The comparison is reported, not judged.

The diodes of the bench carry the kit's ESD cards (diodevss_mod, diodevdd_mod) at their extracted area
and perimeter. With the antenna cards ngspice stops or crawls on a dantenna whose reverse bias passes
through about 0.1 V (kit notes), and in this bench it did so at typ and at slow. The two cards give the
same delay within
4% at typ when the primary pair, which no card choice can move here, is left out
(tests/test_front_end.py: 376 and 436 ps with the antenna cards, 388 and 440 ps with the ESD cards, on
the hand-written schematics).

The bench's delays were checked once against a second simulation at typ (tests/test_front_end.py): the
same deck read from its written waveform agrees within 2 ps, and the hand-written schematics without
wiring, with the same cards, agree within 10%.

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
     - 52.81 / 52.76 / 52.84
     - 52.81 / 52.76 / 52.84
     - 52.71 / 52.63 / 52.76
   * - dr_diode_secondary, dpantenna
     - 10 mA
     - typ / slow / fast
     - 43.32 / 43.27 / 43.34
     - 43.32 / 43.27 / 43.34
     - 43.34 / 43.29 / 43.36

Nearly all of the forward voltage is the models' series resistance (2.193e5 Ohm um2 over the area for
dantenna). The model card computation was compared with a separate ngspice run on the kit's
subcircuit at twelve points (both devices, six and nine stripes, three corners) and agreed within 1e-7; a hand
sum of the three branch resistances in parallel plus about 1 V of junction gives the dantenna DC value
within 2% (tests/test_diode_bench.py).

The resistance bench (deft_ring/bench/resistance.py) runs the RC-extracted resistor at 1 V and compares
the current's resistance with a hand sum from the drawn shapes: the PolyRes body's squares at
260 Ohm/sq and each Metal2 lead's squares from its label to its Via1 row at 0.088 Ohm/sq (SG13G2 RF
Device Reference, Sections C.1 and C.8). At typ the run gives 2,106.3 Ohm against a hand sum of
2,080.2 Ohm (ratio 1.0125). The hand sum leaves out what the reference does not give: the rppd heads
(22 Ohm in the kit's model, tests/test_review.py) and the contact and via resistance.


The driver bench (deft_ring/bench/driver.py) puts four copies of the extracted driver in one operating
point: each block on with the pad held 0.4 V from its rail, and both blocks off with the pad at iovdd
and at iovss. The leakage row takes the larger of the two off states. The on-currents were checked at
the slow corner against a single 10 um finger at the same bias, times the finger count, within 2%
(tests/test_driver_bench.py).

The Schmitt bench (deft_ring/bench/schmitt.py) drives rxin with a triangle of 1 us a side and reads
the rxin level at which p2c crosses vdd / 2 in each sense. A p2c that does not swing rail to rail is an
error. The thresholds agree within 10 mV with those of DC sweeps up and down at typ
(tests/test_schmitt_bench.py).

The front-end bench is a deck, deft_ring/bench/front_end.sp, which checks that p2c is low with the pad
at iovss and high with the pad at iovdd, and a script run after it, deft_ring/bench/front_end.py,
which takes the cells that signoff extracted for the deck, gives their diodes the ESD cards, runs the
transient and reads the kit's Liberty (deft_ring/liberty.py).
