Switch gates slowed by the holdarray signal tracks
==================================================

With every leaf simulated from its extraction, the overlap bench found the switch-gate edges at
215 to 362 ps and the gate overlap at up to 337 ps (ss_cold), against 150 ps and 300 ps. Q and
QB took 425 to 850 ps for a 10 to 90 % edge.

Cause
-----
All signal tracks under the holdarray slices ran on Metal2 at a 0.6 um pitch. Q lay beside QB
and beside GD, and GD beside G7, each pair over 180 to 200 um. Each of these pairs switches in
opposite directions, so its coupling (31, 28 and 30 fF) counted twice. The G lines carried 9 to
61 fF of wiring, most of it to each other, where the drivers had been sized for 5 fF. A rising Q
was held back while QB and GD fell beside it.

With the tracks fixed, the edges met their budget but the overlap still reached 330 ps at
ss_cold. The NAND output rose through the 1 um A-input PMOS and fell through the 1.5 um N stack,
so the path to a falling gate (GD at START, the channel's G at STOP) took up to 60 ps longer
than the path to the rising one, and that added to the overlap of Q and QB.

Fix
---
The tracks now run, from the slices down, as G0 to G7 at a 1.5 um pitch, then VSS, GD, VSS, Q,
VSS, QB and VSS at a 1.5 um pitch, then the WSEL and PRE lines at 0.6 um as before. The G lines
need no shield between them because only one is written at a time. The shields are tied by a
Metal3 strap to the VSS spine. QB runs as far left as Q, so both see the same track and shields.
The slices and the array move up by 15 um, and the hold wiring keeps its own geometry.

The A-input PMOS of every NAND grows from 1 um to 2 um, so the driver input rises as fast as it
falls. The dump NAND and the seven QB dummies change with it, and Q and QB still see the same
gate load. The G drivers keep their size. G7 and GD now carry 22 and 24 fF of track, and the
slowest gate edge is 111 ps at ss_cold. The flip-flop is unchanged, because its edges no longer
hold the gates back.

Results
-------
``signoff sim signoff/ringstore.toml overlap`` with every leaf extracted, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Overlap min (ps)
     - Overlap max (ps)
     - Gate edge max (ps)
     - Q and QB edge max (ps)
   * - tt
     - 176 / 136
     - 212 / 166
     - 270 / 79
     - 569 / 161
   * - ss_cold
     - 287 / 218
     - 337 / 259
     - 362 / 111
     - 850 / 229
   * - ff_hot
     - 139 / 99
     - 169 / 117
     - 217 / 62
     - 425 / 121
   * - fs_hot_low
     - 221 / 171
     - 276 / 198
     - 350 / 108
     - 730 / 219
   * - sf_cold_high
     - 148 / 116
     - 184 / 130
     - 215 / 58
     - 448 / 118

Wiring from ``python -m ringstore.netcap`` on the extracted holdarray, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Before
     - After
   * - Q
     - 90.1
     - 54.3
   * - QB
     - 71.4
     - 49.8
   * - GD
     - 64.5
     - 24.2
   * - G0, G3, G7
     - 9.2, 32.4, 61.4
     - 5.2, 12.2, 21.7
   * - H0 to H7
     - 116.12 to 116.28
     - 116.12 to 116.28

Q and QB now couple to each other and to GD by less than 0.7 fF, where the Metal3 drops cross
the tracks. Channel 7, which the bench does not write, was checked by driving the holdarray with
its channels in reverse order: G7 had 105 ps edges and 233 to 243 ps of overlap at ss_cold. The
holdarray grows from 415.8 x 143.0 um (59,436 um²) to 415.8 x 158.0 um (65,672 um²).
