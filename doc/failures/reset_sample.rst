Reset level sampled on a moving OUT
===================================

The reset level was sampled one edge after RRST released the bus. OUT was still rising 2.3 to
2.9 mV/ns there (review finding E1), and the datasheet's 14 to 18 mV pedestal came from it.

Cause
-----
When the reset switch turns off, its channel charge kicks the floating bus, about 18 mV with the
1u switch. The follower's gate capacitance then bootstraps the bus: OUT follows the kick, and the
bus follows OUT through the gate-source capacitance, so the step grows to about 50 mV and settles
with a time constant of 6 to 10 ns.

Attempts
--------
1. The reset switch cut to 0.3u with a half-size dummy (0.15u/0.13u, source and drain on the bus)
   switched one gate later. In a run of the release alone the kick fell to 0.1 to 0.4 mV at every
   corner, and OUT moved 0.008 to 0.038 mV over the 2 ns before a strobe 5 ns after release.
2. In the ``settle`` and ``whole`` runs the same circuit still moved OUT by 0.06 to 0.12 mV over
   those 2 ns at tt, because the bootstrap stretches what is left of the kick. The cancellation is
   also fragile: a dummy length of 0.16 um instead of 0.13 um turned +0.15 mV of kick into
   -0.57 mV, and the extracted layout overcompensated, so OUT fell by 0.5 mV over 10 ns.

Fix
---
The reset level is sampled while RRST still holds the bus, 45 ns into the read slot, once OUT has
settled on it (SAMPLE_RESET at edge 9), and RRST lets the bus go one edge later (edge 10). The read
slot keeps its 22 periods. What the release kick leaves on the bus is shared with the hold node when
RSEL closes, 60 fF against 2.1 pF, so it reaches the signal sample as a constant of a few tens of
microvolts. The small reset switch and its dummy stay, because they keep the bus near VDD when RSEL
closes. The ``reset_settled`` row of ``signoff/ringstore.toml`` holds OUT within 0.05 mV over the
2 ns before every reset strobe of the co-simulated ``whole`` run.
