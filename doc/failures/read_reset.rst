Read reset too slow for a 20 ns RRST
====================================

Seen in the first ``whole`` run at tt (schematic, commit e3cd37e): 15 of 16 channels within 0.5 ns of the line. The hold nodes
themselves were exactly linear (14.67 mV/ns in range 1, 8.40 mV/ns in range 2), but the reset
reading of OUT, taken at the end of RRST, was 1 to 12 mV short of its final level, and how short
depended on how far the previous reading had pulled OUT down. That moved readings by up to 0.4 ns.

Cause
-----
The follower ran at about 63 uA. When RRST lifts the bus back to VDD, OUT has to climb by up to
0.3 V, and only the bias current charges the 2 pF pad: 31 mV/ns of slew, then a tail with
C/gm of about 5.6 ns. Twenty nanoseconds covered the slew and about two time constants.

Fix
---
The follower bias is doubled to 12 units of the IBUF mirror (about 125 uA, six 8u/1u hv PMOS) and
the follower widened to 32u/0.45u, so the pad slews at about 63 mV/ns and C/gm drops to about
2.8 ns. RRST stays at the plan's 20 ns. A rerun of ``whole`` at tt with only this change (schematic,
a working copy of e3cd37e) gave 16 of 16 with every reading within 0.045 ns of the line. The
figures of the present design are in the README.
Lengthening RRST to 40 ns also fixed it but stretched every read slot.
