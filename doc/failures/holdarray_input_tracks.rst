Crosstalk between the holdarray input tracks
============================================

In the co-simulated ``whole`` run at ff_hot (VDD 1.32 V), the PRE inputs of the holdarray rose
up to 0.20 V above VDD and fell up to 0.19 V below VSS, and the WSEL inputs fell up to 0.14 V
below VSS, each for a few ns at a time. The PRE and WSEL input inverters were then among the
worst devices of the ``lv_vmax`` row, with up to 1.52 V across gate and source.

Cause
-----
WSEL0 to WSEL7 and PRE0 to PRE7 ran on Metal2 at a 0.6 um pitch with no shield between them,
each from its own slice to the right edge. Of the 50 to 121 fF on each line, 35 to 57 fF went to
each neighbour. Only WSEL0, beside the last shield of the QB group, had more than 13 fF to VSS.
A kit ``sg13g2_buf_1`` drives every line. While it held its line at a rail, a neighbour moving
towards that rail pushed the line beyond it, faster than the buffer's output could hold it. The
PRE lines suffered most, because four to eight of them are high at once and a rising neighbour
lifts a line that is already at VDD. Only one WSEL line is high at a time, so the WSEL lines
were pushed mostly below VSS, when a neighbour fell. The lines were also unequal, because a
channel further right had a shorter track.

Fix
---
Every WSEL and PRE line now runs between two VSS shields at a 0.6 um pitch, so the input
tracks below the QB group read WSEL0, VSS, WSEL1, VSS and so on down to PRE7 and a last VSS. The
shields are 0.3 um wide like the lines, run from the left edge to the VSS spine and are tied to
it by the Metal3 strap that already holds the other shields. Every line of a kind starts at
channel 0's pin and runs to the right edge, so all eight WSEL lines carry the same track and all
eight PRE lines too. The G, GD, Q and QB tracks, the slices and the hold wiring keep their
geometry. They only move up with the slices and the array, by 9.6 um.

Results
-------
Wiring from ``python -m ringstore.netcap`` on ``build/extracted/holdarray.spice``, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Before
     - After
   * - WSEL0 to WSEL7
     - 74.4 to 121.5
     - 124.2 to 124.7
   * - PRE0 to PRE7
     - 49.9 to 118.2
     - 128.4 to 128.8
   * - Largest coupling between two input lines
     - 56.8
     - 0.09
   * - H0 to H7
     - 116.12 to 116.28
     - 116.12 to 116.28

No two hold nodes share a capacitor, before or after. G0 to G7, GD, Q and QB keep their wiring
within 0.01 fF.

Input lines in ``signoff sim signoff/ringstore.toml whole --corner ff_hot``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Largest PRE voltage above VDD (mV)
     - 203 (PRE6)
     - 5.3
   * - Largest WSEL voltage above VDD (mV)
     - 10
     - 4.5
   * - Lowest input voltage (mV)
     - -187 (PRE6)
     - -5.0
   * - Largest voltage across an input inverter device (V)
     - 1.523
     - 1.325

The readings of all 16 channels in that run moved by less than 0.02 mV. The overlap bench still
meets its three rows at all five corners, with an overlap of 99 to 250 ps and gate edges of at
most 110 ps. The holdarray grows from 415.8 x 158.0 um (65,672 um²) to 415.8 x 167.6 um
(69,685 um²).
