Slope 5 % above design at tt
============================

The first ``whole`` runs (schematic, commit e3cd37e, in a copy that also saved the hold nodes)
gave 14.67 mV/ns on the hold node in range 1 and 8.40 mV/ns in range 2 at
tt, 5 % above the 14.0 and 8.0 mV/ns of the design. With the capacitor corners at plus and minus
10 %, that left too little of the 15 % slope window at the fast corners.

Cause
-----
Each node was four cap_cmim of 17.8 um square, 1.91 pF by the kit's area and fringe figures. With
the drains and wire on it, the node came to about 1.93 pF, not 2.0 pF.

Fix
---
The four capacitors are 18.2 um square, 2.0 pF for the four together. The read gain used for the
design slope at OUT is the design's own, 0.98 (about 30 fF of read bus on 2 pF, and a follower gain
of 0.993 from a DC sweep of the follower alone),
rather than the 0.95 that bounds it.
