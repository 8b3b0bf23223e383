Node A beside the bias buses in isrc
====================================

The first drawing of ``isrc`` ran four Metal2 buses above the cascode row at 0.6 um pitch, in the
order vcas_leg, vcas, A, IREF. ``signoff extract`` gave node A 36.8 fF in all, of which 14.7 fF
went to vcas and 11.6 fF to IREF (the sum of the capacitors on each pair of nets in
build/extracted/isrc.spice). That version was not simulated.

Cause
-----
Node A ran for about 80 um at 0.3 um from both bias lines. A moves by up to 0.3 V during a
discharge and steps at every switch of the steering pair, and each step is coupled straight into
the cascode gates and the unit source gates, which only diodes hold.

Fix
---
A now runs last in the stack, above a Metal2 VSS shield that is tied to the tap frame at both
ends, and IREF sits below the shield. The extraction of that drawing (commit 6554839, unchanged
since) gave A 27.6 fF in all: 17.9 fF to VSS, 3.2 fF to vcas (the drain leads beside the cascode
gate leads) and 0.4 fF to IREF.
