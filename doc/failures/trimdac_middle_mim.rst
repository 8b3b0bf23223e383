Trim string with its middle MIM the wrong way round
===================================================

The first LVS of the drawn ``trimdac`` matched no capacitor string. Netgen left 62 inner nets
unmatched on each side: in the layout one net held two MIM top plates and the next two bottom
plates, where every schematic net between two MIMs held one of each.

Cause
-----
The layout draws each unit as three MIMs in a column and lets neighbours share their plates. The
first and second MIM stand on one Metal5 plate, and one TopMetal1 strip covers the second and the
third. That saves a TopVia1 jumper and the 1.64 um TopMetal1 space a jumper would need on either
side, but it turns the middle MIM over. The schematic had all three MIMs with PLUS towards H, and
the kit's LVS compares a MIM's plates in order.

Fix
---
In the schematic the middle MIM of every string (``C_Pb_u_2``) now has PLUS on
``stringb_u_lower`` and MINUS on ``stringb_u_upper``, with a note beside the strings. LVS then
matched 115 devices (93 MIMs and 22 MOS) and the 9 ports. The 15 dummy MIMs, with both plates on
VSS, are dropped as shorted.
