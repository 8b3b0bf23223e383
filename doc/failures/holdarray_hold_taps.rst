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
between two column taps. The bus lines are 0.4 um wide at a 1.4 um pitch. Extraction then gave
79.0 to 79.5 fF on each hold node, a spread of 0.49 fF, and every pair of hold nodes 0.45 fF.
