Trim plates too slow for the 2 ns settling budget
=================================================

With minimum gates (0.5 um N, 0.75 um P) and 0.3 um plate tracks, the bit 4 plate of the extracted
``trimdac`` carried 75 fF and reached 0.1 % of VSS 2.5 ns after PRE_LATE fell at tt. The hold node
came within 0.01 mV of its final value after 2.5 ns, outside the 2 ns that the plates have before
START.

Cause
-----
Most of each plate's load is its track, not its units. Every plate line runs the width of the array
in both channels and round the end between VSS lines, under a VSS Metal4 plane, which gives bits 1
to 4 between 57 and 75 fF. The NAND2 pulls down through two series devices.

Fix
---
The tracks are 0.2 um wide at the same 0.6 um pitch, and the inverter and every NAND2 use 1 um N
and 1.5 um P devices. The bit 4 plate now carries 69 fF. It reaches 0.1 % of VSS 1.2 ns after
PRE_LATE at tt, 1.7 ns at ss_cold and 1.1 ns at ff_hot, and H is within 0.01 mV of its final value
after 1.1, 1.6 and 1.1 ns.
