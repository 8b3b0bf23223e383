Trim unit 40 % heavy and bit weights set by the neighbours
==========================================================

The first extraction of ``trimdac`` gave an LSB of 0.564 mV at tt, where three 1.15 um MIMs in
series (0.72 fF) against 2.13 pF should give 0.41 mV. The bit weights were 1.028, 1.905, 4.120,
8.163 and 15.786 LSB, so the step from code 15 to 16 was short by 0.43 LSB.

Cause
-----
The extraction puts wiring capacitance around every unit that is a sizeable fraction of the
2.17 fF of one MIM. The largest terms were:

.. list-table::
   :header-rows: 1

   * - Between
     - Capacitance
     - Why
   * - inner Metal5 plate and the unit's own bit plate
     - 0.55 fF
     - the two Metal5 plates faced each other 0.21 um apart, which bypasses the second and third MIM
   * - H and the inner Metal5 plate
     - 0.35 fF
     - the H TopMetal1 covers the Metal5 margin round the first MIM
   * - inner plates of neighbouring units
     - 0.31 fF (Metal5), 0.34 to 0.39 fF (TopMetal1)
     - 0.93 um and 1.64 um side gaps

The first two add to every unit alike and raised the unit to about 1.0 fF. The third made a
unit's weight depend on its neighbours. The coupling into a neighbour whose plate stands still is
mostly passed on to H through that neighbour's first MIM, but a dummy tied to VSS passes nothing
on, and a neighbour of the same bit moves with the unit. Bit 1 had both its units beside the
dummy that fills the 32nd place, and every bit 4 unit had a bit 4 unit across H.

Fix
---
Three changes, each checked by extraction and by the bit weights from an AC run of the extracted
netlist with the plates driven one at a time:

1. Bit 4 takes one colour of a checkerboard and bits 0 to 3 the other, with the top row the point
   reflection of the bottom row, so no unit has a neighbour of its own bit. The worst DNL fell to
   0.26 LSB and the LSB stayed at 0.56 mV.
2. A VSS Metal5 line, 0.2 um wide, runs between every two columns and drops to the Metal4 plane
   beyond each row. It screens the inner Metal5 plates from their neighbours and puts 1.7 fF from
   each to VSS, which brings the weight down. A 0.4 um line, with one more across the middle, put
   2.7 fF there and gave only 0.37 mV at a 0.21 um gap, so we kept the thin lines alone.
3. The gap between the inner Metal5 plate and the bit plate sets what is left of the bypass.
   0.21, 0.30 and 0.36 um gave 0.426, 0.399 and 0.388 mV, and 0.26 um is drawn.

Results
-------
Extracted with ``signoff extract signoff/trimdac.toml trimdac`` and simulated by a hand-run deck at
tt with H on a 2.1 pF MIM, precharged through a PMOS switch:

.. list-table::
   :header-rows: 1

   * - Quantity
     - First drawing
     - Now
   * - LSB at 1.2 V
     - 0.564 mV
     - 0.408 mV
   * - Transfer capacitance of one unit
     - about 1.0 fF
     - 0.735 fF
   * - Bit weights (LSB)
     - 1.028, 1.905, 4.120, 8.163, 15.786
     - 1.020, 2.028, 4.069, 7.961, 15.923
   * - Worst DNL
     - -0.43 LSB (15 to 16)
     - -0.16 LSB (15 to 16)

What remains is the edge: the four end units and the three neighbours of the dummy see VSS on one
side, so bits 3 and 4 carry about 2 % less per unit than bits 0 to 2.
