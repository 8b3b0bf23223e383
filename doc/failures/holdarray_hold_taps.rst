Hold-node wiring uneven between channels
========================================

The first extraction of the drawn holdarray put 111.0 to 111.9 fF of wiring on every hold node,
a spread of 0.93 fF. H3, H4 and H6 each held about 0.85 fF to one other hold node, where every
other pair held 0.47 fF.

Cause
-----
The slices sat at a 40 um pitch, which has no relation to the 22.6 um column pitch of the
capacitor array. The precharge taps of channels 3 and 4 came within 2.6 um of Metal4 column taps
of other channels and ran beside them through the whole bus stack. The total came mostly from the
410 um hold buses, drawn 0.5 um wide at 0.5 um from their VSS shields.

Fix
---
One slice sits under each column, at the column pitch, so that every precharge tap lies midway
between two column taps. The bus lines are 0.4 um wide at a 1.4 um pitch. Extraction of that
drawing (commit 6554839) gave 79.0 to 79.5 fF on each hold node, a spread of 0.49 fF, and every
pair of hold nodes 0.45 fF.

Coupling between hold nodes through the tap crossings
=====================================================

After that fix every pair of hold nodes still held 0.447 fF (28 pairs, for example
``Cw173 H0 H1 4.4682e-16``). Writing a channel discharges its node by 0.25 V and reading it
precharges the node back, and each such step moves every other held node by
0.25 V x 0.447 fF / 2.08 pF, about 0.054 mV. A reading could then depend by up to 0.5 mV on
how many other channels were written after it and read before it, where the design needs the
reading to be independent of the read order within 0.1 mV. That sets a limit of 0.05 fF on
any pair.

Cause
-----
Each channel has three Metal4 taps (two column taps and one slice tap). To keep the hold
wiring equal, every tap runs through the whole stack of hold buses, whatever its own bus.
With the buses on Metal3, each tap crossed the seven buses of the other channels directly
below it, so every pair of channels met at six crossings.

Fix
---
The hold buses now run on Metal2, still at a 1.4 um pitch and still 0.4 um wide between
0.4 um VSS shields. A solid VSS Metal3 plane covers the whole stack, 1 um beyond the outer
shields, and is tied to the shields by Via2 every 10 um and to the Metal5 spine at the right
edge. The taps keep their full length on Metal4 over the plane. The plane opens only where a
tap drops to its own bus, as a 1.2 um square around a Via3 and Via2 stack on a small Metal3
island, so a tap never sees another channel's bus. The H ports stay on the left edge, now on
Metal2.

We also tried VSS Metal3 strips only under the taps (2 to 5 um wide) instead of the plane.
They left 0.06 to 0.11 fF on every pair, so the full plane was kept.

Results
-------
Run on commit 6554839 (before) and commit 9c10969 (after) with
``signoff run signoff/holdarray.toml --only drc,lvs,pex`` and
``signoff extract signoff/holdarray.toml holdarray``, totals from
``python -m ringstore.netcap`` on ``build/extracted/holdarray.spice``:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before
     - After
   * - Any pair of hold nodes
     - 0.447 fF
     - no capacitor written (Magic runs with ``cthresh 0``)
   * - Wiring on H0..H7
     - 79.0 to 79.5 fF
     - 116.11 to 116.27 fF
   * - Spread of H0..H7
     - 0.49 fF
     - 0.15 fF
   * - DRC, LVS
     - clean, matched
     - clean, matched

The hold wiring grows by about 37 fF, because Metal2 lies closer to the substrate and the
buses now sit under the plane. That is 1.8 % of the 2.08 pF hold capacitance and is the same
on every channel. Buses 0.2 um wide would give 107.4 fF with the same plane.

The only couplings from a hold node to a net other than VSS are inside its own slice
(VDD 0.21 to 0.37 fF, the precharge midpoint 0.25 fF, the precharge gate 0.11 fF) and 3 aF
from H0 to G0 and from H1 to G1. There is none to Q, QB, the PRE lines or the WSEL lines.
