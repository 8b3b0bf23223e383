REN switching the follower's reference off disturbed the next write
====================================================================

With the read path idle between readouts (``idle_read_bus.rst``), the first channel written after a
readout read 0.9 to 1.3 mV low in ``whole`` at tt, 0.12 ns in range 2, which set the new
``channel_residual`` row at 0.117 ns against 0.05 ns. A short run that wrote channel 1 6 ns after
REN fell, and again 400 ns later, gave 5.0 mV less at tt, 9.8 mV at ff_hot and 2.3 mV at ss_cold
(15 ns in range 1, hold-node steps on the extracted core).

Cause
-----
REN low turned the hv cascode MN_CASC off, so the 10 uA of IBUF stopped and the drain of the mirror
output in ``isrc`` fell to about 0 V. That step reached the mirror's gate line through the output
device's gate-drain capacitance, and the line, shared by every unit of the source, settles over
tens of nanoseconds.

Fix
---
MN_IDLE, a copy of MN_CASC (sg13_hv_nmos 10u/0.5u) from IBUF to VDD with its gate on the inverted
REN, carries IBUF while REN is low, so the mirror output keeps its current and nearly its drain
voltage. The same run then gave -0.04 mV at tt and -0.09 mV at ff_hot. An lv NMOS of 2u/0.5u left
0.5 to 0.7 mV because its gate-source voltage differs from the hv cascode's, and an hv NMOS of
2u/0.5u left 0.2 to 0.5 mV. With the 10u/0.5u device the ss_cold operating point failed in gmin
and source stepping. A shunt of 1e13 Ohm on every node (ngspice ``rshunt``, 0.1 pA at 1 V, far
under any leakage the benches measure) lets it converge, and every configuration sets it.
