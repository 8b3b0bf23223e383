No operating point in the co-simulated whole bench at cold corners
===================================================================

With the sequencer joined to the ``whole`` bench through d_cosim, the bench met ``function`` at tt,
ff_hot and fs_hot_low, but at ss_cold and sf_cold_high ngspice stopped in the operating point
("Transient op failed, timestep too small", trouble with node ``iref``), so no figure came out
(``.ci/run`` on a clean clone of commit c2bb91a).

Cause
-----
Every output of a dac_bridge is 0 at the operating point, because Icarus has not run yet and the
sequencer's reset has not acted. CLR and every PRE therefore started low: the flip-flop was free and
all eight hold nodes floated, which the cold corners cannot solve. The PWL benches start with CLR
and PRE high, as the sequencer's reset leaves them, and never had the problem.

Fix
---
The co-simulation wrapper (``benches/cosim/sequencer_cosim.sv``) sends CLR and PRE out inverted,
and an inverting dac_bridge turns them back. A 0 at the operating point then gives VDD on CLR and
PRE, the same levels the sequencer drives after reset. ``whole`` then met 16 of 16 at ss_cold and
sf_cold_high (``signoff sim`` on the fixed bench).
