Droop at ff_hot from the PRE pair
=================================

The first ``droop`` run at ff_hot (schematic, the sizes of commit e3cd37e) read 15.5 mV against the 10 mV row. The held node was charged up,
not down: the leakage run gave 4.4 nA through the stacked PRE pair (4u/0.25u) and 1.0 nA through
the RSEL pair (0.5u/0.2u) at full scale, and the bcs capacitors are 10 % below 2 pF.

Cause
-----
The PRE pair was sized for a fast precharge with no regard to its off-current. For a stacked lv PMOS
pair the product of the off-current at ff and 125 C and the on-resistance at ss_cold stays near
9 nA kOhm whatever the width and length, so any PRE faster than it needs to be leaks more than it
needs to.

Fix
---
PRE pairs of 4u/0.5u, which give exactly the 3.5 kOhm that one slot of precharge allows at ss_cold,
and RSEL pairs of 0.5u/0.3u (commit a6d09f1). ``droop`` at ff_hot then read 9.2 mV on the
schematic. In the ``power`` sequence at ss_cold, run on a scratch copy that also saved the hold
nodes, a channel came back from full scale to 0.24 mV below VDD by the time its PRE fell. The
leakage figures are in ``doc/leakage.rst``, the droop of the present design in the README.
