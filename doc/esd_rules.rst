ESD layout rules
================

The kit's DRC deck checks widths, spaces and enclosures, but it does not know which shapes carry the
current of an ESD zap. The project's own deck, deft_ring/drc/esd.py, checks three rules on those shapes.
It runs with klayout.db on the built GDS of every leaf that carries the zap current (``esd`` in
deft_ring/leaf/__init__.py: dr_diode_pn and dr_driver_hv) and of every signal pad slice. The limits and
the reason for each are set once, in ``limits()`` of the deck, and are the ones of the deft-ring
architecture (section ESD); the report database repeats them. The supply slices dr_rail_iovdd and
dr_rail_vdd have no pad net apart from their rail and no primary diode or driver finger on it, so the
deck does not take them; their clamps are judged by the clamp rows (doc/leaves.rst). The rail clamps and
the anti-parallel pair are not marked ``esd`` either: the rows rule names primary diodes and driver
fingers only, and the trigger's PMOS sit in a well with a tap strip, not in a closed n+ ring.

.. list-table::
   :header-rows: 1

   * - Rule
     - Applies to
     - Checked
   * - rows
     - every primary-diode stripe and driver finger, and every side of the two rings of a kit ESD unit
     - No gap between neighbouring contacts of a row, between the outer contacts and the Activ ends,
       or across the stripe between rows and to its sides, is wider than the contact pitch (Cnt.a plus
       Cnt.b of the rule table). A gap equal to the pitch passes.
   * - rings
     - every primary-diode stripe and driver finger block
     - The device lies in a window of a closed p+ ring, and a device in NWell also in a window of a
       closed n+ ring. The stripe of a kit ESD unit must lie in a window of both, because the unit is
       drawn with one ring of each. The closure is judged on the tap Activ.
   * - straps
     - slices only
     - The Metal1 and Metal2 that the slice routes on the pad net, and on the rails of the rings that
       enclose the primary diodes, are 10 um wide or more, both layers taken together.

Running it
----------

``make esd-drc`` builds the cells and runs ``deft-ring esd-drc``, which reads build/gds/ and writes a
KLayout report database (build/esd-drc/esd.lyrdb, one category a rule and one item a violation) and a
summary of the items checked and the violations of each rule and cell (build/esd-drc/summary.txt). The
command exits with 1 on any violation and with 2 when the deck cannot run: a missing or unreadable
GDS, a cell that is not in it, no ``pad`` label in the top cell, a layer that a rule reads missing from
the layout (named with its kit layer and GDS number), or no primary-diode stripe and no driver finger on
the pad net. ``--cell`` limits the run to some cells. .ci/run runs it after the build, prints the
summary, and fails on a violation.

How the devices are found
-------------------------

Nets are extracted from Activ less GatPoly, Cont, Metal1, Via1, Metal2, Via2 and Metal3, named by the
text labels on Metal1, Metal2 and Metal3. The pad net is the one under the top cell's own ``pad`` label,
which is the leaf's port in a leaf and the bond-pad pin in a slice. A primary-diode stripe is a
diffusion on the pad net under Recog.diode (an antenna diode) or under Recog.esd (the stripe of a kit
ESD unit). Recog.esd covers the whole unit with its rings, but the rings are on iovss and iovdd, so
they are not taken as stripes. A driver finger is every source and drain diffusion beside a
gate that has a drain on the pad net, so the sources are checked as well as the drains. The secondary
diodes sit on rxin behind 2.1 kOhm and are not primary diodes.

Rows run along the longer side of a stripe, and contacts whose spans across it overlap form one row. A
stripe that is not a rectangle, or that has no contact, is a violation, because its rows cannot be read.

The kit's ESD units
-------------------

dr_diode_pn and dr_diode_secondary are drawn from the kit's ESD units (diodevss_2kv and diodevdd_2kv
of the SG13_dev ``esd`` PCell). Each unit holds one stripe, 1.26 um by 27.78 um with three columns of
contacts, in an inner ring 1.26 um wide with three rows of contacts and an outer ring 0.48 um wide with
one row.

.. list-table::
   :header-rows: 1

   * - Unit
     - Stripe (pad net)
     - Inner ring
     - Outer ring
   * - diodevss_2kv
     - n+ in the substrate
     - p+, iovss
     - n+ in NWell, iovdd
   * - diodevdd_2kv
     - p+ in NWell
     - n+, iovdd
     - p+, iovss

The rings of a unit are those of the enclosing closed rings that lie in the unit's own Recog.esd. The
rows rule reads each of them as four sides. The two shorter sides run over the ring's whole outer
length, corners included, and the two longer sides lie between them. Each side is read as a stripe
whose ends are the edges where it meets the shorter sides, because the PCell sets the corner contacts
on the grid of the shorter sides. A ring that is not a rectangle with one rectangular window is a
violation. Read so, the distance from the last contact of a shorter side to the first contact of a
longer side is not judged as a gap. In the PCell that the build places it is 0.335 um and 0.215 um on
the inner ring, and 0.375 um and 0.415 um on the outer ring, where both are over the pitch.

The strap rule does not apply inside the leaf. Its Metal2 columns are 3.6 um to 5.5 um wide, because
each is one PCell pin or the pins of two mirrored neighbours, and its pad and rail bars are 3 um high.
The rule measures only the metal that a slice routes, and it takes an edge on a leaf's own metal of the
net as the place where a strap hands over, so these widths are not judged. In a slice the rule still
checks the routed pad straps, and on the rails the routed pieces that touch the Metal1 of a unit's ring.
In dr_input_3v3 the leaf's rail columns and bars are taken up to the iovss and iovdd Metal3 bands
through Via2 over the leaf, so every routed rail piece there lies under its band and the straps counted
below are those of the pad.

A strap is a piece of the slice's own Metal1 and Metal2 on an ESD net, merged over both layers, after
the net's own Metal3 is taken out. On the rails only the pieces that touch the Metal1 of a ring around a
primary-diode stripe are straps. The width is a projection width check. An edge pair is not counted
where one of its edges lies wholly on the net's own Metal3 (a rail band or the bond-pad bar) or on a
leaf's own metal of the net (a port), because there the current leaves the strap. So a 10 um strap that
reaches only 3 um out of its band passes, and metal that lies wholly under its own band is a landing of
that band and not a strap.

What is not checked
-------------------

* The number of cuts on the ESD path. The strap rule measures metal width only.
* The rail straps of the driver's sources. The rule covers the pad net, which holds the drains, and the
  rails of the primary diodes.
* The Metal1 of a guard ring. Closure is judged on the tap Activ. The rows rule reaches the contacts of
  the rings of a kit ESD unit only.
* The width of a leaf's own metal, such as the Metal2 columns and bars of the ESD-unit leaves.
* The secondary resistor and diodes, which carry the few milliamperes that 2.1 kOhm lets through.

Cells
-----

The counts below come from ``deft-ring esd-drc`` on dr_diode_pn, dr_driver_hv and dr_input_3v3 in
``.ci/run`` on a clean clone of commit 88fe049.
The rows of dr_diode_pn are its 12 stripes and the 24 rings of its units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows (stripes, fingers and unit rings)
     - Rings (devices)
     - Straps (pieces)
     - Violations
   * - dr_diode_pn
     - 36
     - 12
     - not checked
     - 0
   * - dr_driver_hv
     - 56
     - 2
     - not checked
     - 0
   * - dr_input_3v3
     - 92
     - 14
     - 4
     - 0

The fault ``contact_removed`` of signoff/leaf.toml (tests/faults/contact_removed.patch) draws the first
diodevss_2kv unit of dr_diode_pn flat and leaves out the contact nearest the centre of its stripe. Its
build rebuilds dr_diode_pn alone, and ``deft-ring esd-drc --cell dr_diode_pn`` then exits with 1 and
reports a contact gap of 0.560 um along the stripe (two spaces and the missing cut). These figures come
from the faults check of ``signoff run --only spec,faults`` on a configuration that holds the two diode
leaves, their diode bench rows and the faults ``contact_removed`` and ``diode_area_1e-12``, which
passed on the same tree. The patch was redrawn when the leaf's code around it changed, and on 88fe049
with the redrawn patch the same build and command again exit with 1 on a gap of 0.560 um.

tests/test_esd_drc.py draws small cases with tests/cases/esd_layouts.py: gaps at the pitch and 5 nm
over it along a row and at a stripe's end, a missing row across a stripe, two gaps in both orders, a
finger with a source contact left out, straps of 10 um and of 9.995 um on the pad net and on a rail,
narrow wires on and off their band, open p+ and n+ rings, missing layers, files and labels, and the
real dr_diode_pn and dr_driver_hv with and without one contact. On dr_diode_pn with one unit of each
kind drawn flat, one contact of the stripe and one of the outer ring are moved to leave a gap at the
pitch and 5 nm over it, and the outer ring is cut open.
