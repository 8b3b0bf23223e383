Precharge of one slot after an over-range result
================================================

In continuous writing every channel is precharged for exactly one slot (50 ns) after its result is
given up, and on a wire most windows see no hit, so most of those results are over range, about
0.3 V of discharge. The ``continuous`` bench writes that way with the sequencer's own lines: a first
pass over the eight channels ends over range everywhere but on channel 4 (5 ns), and the second pass
writes the seven intervals of each range across channels 1 to 7 one slot later. Run with
``signoff sim signoff/ringstore.toml continuous`` at the five corners, each at 125 C and 1.08 V,
every leaf extracted, on commit 7a6c188, its rows missed at ss:

============== ============ ============ ============================ ====================
Devices        range 1 (ns) range 2 (ns) left after over range (mV)   left after a hit (mV)
============== ============ ============ ============================ ====================
tt             0.134        0.248        2.91                         0.54
ss             0.278        0.511        5.61                         1.05
ff             0.052        0.109        1.17                         0.21
fs             0.103        0.190        2.49                         0.44
sf             0.158        0.298        3.14                         0.60
============== ============ ============ ============================ ====================

Each process corner runs with its own passives at 125 C and 1.08 V. "Left" is VDD less the hold
node when PRE falls. The limits are 0.25 ns in range 1 and 0.35 ns in
range 2. The outlier is channel 4, the one channel whose previous result was a hit.

Cause
-----
The stacked PRE pair (4u/0.5u) was sized for one slot at ss_cold. Slow PMOS at 125 C and 1.08 V
have less mobility and overdrive, and the pair's time constant on the 2.13 pF node grows to about
11 ns, so one slot restores an over-range node only to within 5.6 mV of VDD. The next reading of
that channel carries part of a result that was never read, and a hit after a hit reads off the line
that over-range histories set. No earlier bench wrote a channel one slot after a given-up result,
and the hot crossings at low supply had not been run since the sequencer joined.

Fix
---
For the stacked pair, the off-current at ff and 125 C times the time constant at ss, 125 C and
1.08 V stays near 25 to 30 nA ns over widths of 4 to 8 um, lengths of 0.13 to 1.2 um and stacks of
one to three devices (operating points and transients of the pair and its driver alone, not kept),
so a faster precharge costs droop in the same proportion. With four microns of width, the length
trades the two rows like this (schematic; ``continuous`` with ss devices at 125 C and 1.08 V,
``droop`` at ff_hot, 125 C):

============= =============== =========================== ====================
Pair length   range 2 (ns)    left after over range (mV)  droop at ff_hot (mV)
============= =============== =========================== ====================
0.5 um        0.386           4.23                        5.81
0.4 um        0.138           1.48                        7.29
0.35 um       0.068           0.71                        8.28
0.3 um                                                    9.62
============= =============== =========================== ====================

The pair is now 4u/0.4u, and its middle-node dummy with it (commit 0353368). Extracted, with
``signoff sim`` at the same five process corners on that commit, the continuous rows read 0.015 to
0.106 ns in range 1 and 0.046 to 0.195 ns in range 2, ss the worst, with 0.26 to 2.15 mV left after
an over-range result. Droop at 125 C went from 5.41 to 6.78 mV at ff_hot.
The clean-clone run of ``.ci/run`` at commit 8dd763e gave the same figures to the digits shown:
``r1_linearity_continuous`` 0.015 to 0.106 ns and ``r2_linearity_continuous`` 0.046 to 0.195 ns,
both met, and droop at most 6.78 mV.

A precharge that left under 0.1 mV in one slot at every corner would need a time constant near
5.5 ns, about twice the off-current of today's pair and more than 10 mV of droop. That needs the
PRE gates turned off above VDD, from a rail that is not built.
