Floating read bus between readouts
==================================

The first sequencer released RRST for the whole of each read slot and left it low after the last
one, and REN fell 5 ns after the last RSEL. MN_OFF then pulled OUT to 0 V, and the floating bus
followed it through the follower's gate capacitance to -0.30 to -0.43 V, where it stayed through the
writes. The reset switch and the idle RSEL pairs then saw 1.63 to 1.71 V. The next REN rise kicked
the bus 0.16 to 0.34 V above VDD, which turned the idle RSEL pairs weakly on and lifted every held
node by about 2.4 mV. In ``whole`` at tt the channels of the first readout sat 0.8 to 1.4 mV under
their line and the later ones 0.5 to 1.3 mV over it, 0.16 ns apart, inside the 0.5 ns window of
``channels_ok``. Every bench but ``whole`` held REN high from the start, so none of them saw it.

Cause
-----
Nothing held the bus while no read slot ran, and REN moved while it floated.

Fix
---
RRST is high whenever no read slot runs: its reset value is high, it stays high through the REN
lead and it returns one edge after each read's RSEL falls. REN falls one edge after that, so it
never moves while the bus floats. The co-simulation passes RRST through an inverting bridge, as it
does CLR and PRE, so that the operating point starts with RRST high as after reset. Every bench now
starts idle (REN low, RRST high) and raises REN a whole 100 ns lead before its first read
(``ringstore/schedule.py``, checked by ``tests/test_schedule.py``). The ``lv_vmax`` and
``channel_residual`` rows of ``signoff/ringstore.toml`` take their figures from the co-simulated
``whole`` run.
