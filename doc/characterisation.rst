Characterisation
================

``deft-ring characterise`` (deft_ring/characterise/) gives each slice its Liberty files and the figures
of its datasheet. It simulates the netlist that ``signoff extract`` writes into build/extracted, which
is the netlist that signoff's own logic and arcs checks simulate again, at the corners of the locked
limits file signoff/deft_ring.limits.toml. Each corner's deck is headed by the kit's corner libraries
(cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT, cornerDIO and the bond-pad model), its
temperature and its supplies. dr_input_3v3 is the only slice characterised so far.

Every ngspice run has its own folder under build/characterise/CORNER and runs on one thread. Runs go to
a pool of ``--jobs`` workers shared by the three corners, and the command prints the seconds of each
corner's runs and their sum against the plan's line of 16 CPU minutes. The Liberty files go to
build/lib, the figures to build/characterise/dr_input_3v3.json, and ``deft-ring datasheet`` turns the
latter into doc/datasheet/dr_input_3v3.rst. ``make characterise`` runs the extraction and the
characteriser, and .ci/run does both before the tests.

Drive and measurement
---------------------

The pad is driven between 0 V and iovdd with straight ramps, whose 10 to 90% time is the input slew,
and the input thresholds of the Liberty files are shares of that swing. The same levels drive the pad in
signoff's logic check, and a test holds the two equal.

The pad-net diodes are the kit's ESD units (diodevdd_2kv and diodevss_2kv), which simulate with the
cards that cornerDIO.lib loads. The characteriser reads the netlist flattened through any subcircuits
of its own, as klayout-pex can write it, and refuses it before any run when it holds an antenna diode,
which marks an extraction from before the ESD units, or a node that only capacitors reach, where
ngspice finds no operating point.

.. list-table:: Figures of the pad-to-p2c arc
   :header-rows: 1

   * - Figure
     - Definition
   * - cell_rise, cell_fall
     - pad crossing 50% of its driven swing to p2c crossing vdd/2
   * - rise_transition, fall_transition
     - p2c between 10% and 90% of vdd
   * - pad capacitance (Liberty)
     - charge that the pad source gives over a full pad edge, leakage taken off, over the swing;
       rise and fall apart, the mean as ``capacitance``
   * - leakage_power
     - power from every source, the pad's included, at an operating point with the pad at iovdd
       (``pad``) and at 0 V (``!pad``), gmin = 1e-15
   * - internal_power
     - energy from iovdd and from vdd over one edge, each supply its own group, less the leakage of the
       state before and after the output's crossing, and on a rise less the load's C vdd\ :sup:`2`

A falling and a rising pad edge share one transient run per load. The pad is held for 4 ns after each
ramp, and a run in which p2c has not settled within 2% of vdd of its rail by then is an error. The step
is limited to 5 ps, without which the output transitions carry a step-size error (doc/kit_notes.rst).

The energy from iovdd is negative on a rising pad edge, because the pad source then drives charge
through the pad's capacitance to iovdd back into that supply, and it is returned on the falling edge.
Only the sum of a rise and a fall is the energy of a cycle: 878 fJ at the typical corner, at 0.2 ns
and 0.03 pF (the datasheet, run of .ci/run on 88fe049); 683 fJ on the antenna stripes (d1e0689).

Tables and bends
----------------

The tables hold five input slews (0.02, 0.2, 0.6, 1.2 and 2.5 ns) by four p2c loads (0.005, 0.03, 0.1
and 0.25 pF). After the grid, the midpoint of every slew interval is simulated at the smallest and the
largest load, and the midpoint of every load interval at the smallest and the largest slew. Where linear
interpolation between the grid points misses a midpoint by more than 2% and 2 ps in any of the four
timing tables, that midpoint joins the grid, at most two on each axis, the worst first, and its row or
column is simulated. Both bounds are tighter than the 5% and 2 ps to which signoff's arcs check holds a
table. In the run of .ci/run on 88fe049 no point was added at any corner.

Datasheet figures
-----------------

Beside the tables, each corner has these runs:

- pad capacitance at 10 MHz with the supplies up and the pad at iovdd/2 (the budget's condition);
- input thresholds on a DC sweep of the pad up and one down, the transfer curves kept for the
  datasheet's figure;
- the maximum toggle rate: the highest pad frequency at which p2c still swings to within 10% of each
  rail in each of the last four of twelve periods, at 0.2 ns edges and 0.03 pF, bisected in eight runs
  between 50 MHz and 5 GHz. Each judged period is a window of its own, so a run in which p2c follows
  the first pad edges and then sticks at one level fails. A bracket whose ends do not pass and fail as
  they must is an error, never a figure, and so is one whose failing end lies where the 0.25 ns pad
  ramps no longer fit in half a period (2 GHz). In the run of ``deft-ring characterise --jobs 6`` on
  8a800a7 the rate passes at 1,083.7 MHz and fails at 1,103.4 MHz at typ, 857.7 and 873.3 MHz at
  slow, and 1,274.1 and 1,297.3 MHz at fast. At typ the pulse method gives 1,052.1 MHz, a ratio of
  1.030.

At the typical corner each kind of figure that signoff does not simulate again is also measured a
second way, and the characteriser stops when the two disagree:

.. list-table:: Second methods
   :header-rows: 1

   * - Figure
     - First method
     - Second method
     - Ratio allowed
   * - input thresholds, each edge
     - DC sweep
     - a triangle of 1 us a side
     - 0.95 to 1.05
   * - pad capacitance
     - small signal at 10 MHz
     - charge of a 0.1 V step at iovdd/2
     - 0.9 to 1.1
   * - maximum toggle rate
     - toggle bisection
     - 1 / (2 x the least single pulse that p2c follows to within 10% of vdd and back)
     - 0.75 to 1.33

Each bound would catch a factor of 2, and a swapped threshold would miss by the hysteresis, which is
over a quarter of either threshold. The characteriser also stops when the rising threshold is not above the falling
one. At the typical corner it leaves each part of the pad net out of the netlist in turn and measures
the small-signal pad capacitance again, for the datasheet's table of shares.

Liberty files
-------------

lib/deft_ring_{typ,slow,fast}.lib are generated, and their first lines name the generator. Each holds
the voltage map of vdd, iovdd, vss and iovss, the pg_pins of the slice, the area from its LEF, the pad
pin as an input related to iovdd and iovss with its capacitance and a maximum transition of 2.5 ns, and
p2c as ``function : "pad"`` related to vdd and vss with a maximum capacitance of 0.25 pF. signoff's
liberty and arcs checks run on the committed files, and its rebuilt check compares them with the ones
that CI has just written.

The Verilog model takes its delays from these files through SDF (doc/slices.rst).

Pad capacitance
---------------

The ``pad_capacitance`` bench of signoff/deft_ring.toml runs the same small-signal and charge decks on
the extracted slice at every corner. Its row holds the figure to the plan's budget of 0.5 pF, and a
second row holds the two methods within 10% of each other. On the klayout-pex netlist with the kit's
ESD units dr_input_3v3 reaches 1.090 pF (typ), 1.106 pF (fast) and 1.125 pF (slow) in the run of
.ci/run on 88fe049, so the budget row stands in signoff/pending. At the typical corner the pad wiring
takes 503 fF of the 1,090 fF, the primary diodes 257 fF, the gate-off driver fingers 181 fF and the
secondary resistor with all behind it 148 fF (the datasheet); the same netlist gives the pad wiring
268 fF to iovss and 236 fF to iovdd. On Magic's netlist with the antenna stripes the slice reached
0.759 to 0.799 pF (d1e0689), of which the pad wiring was 304 fF. The primary pair's PAD columns now
run the pair's whole 87 um height under the iovss and iovdd bands. The kit's sg13g2_IOPadIn gives
0.221 pF in its Liberty.
