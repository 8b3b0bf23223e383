Range 2 slope high at 125 C
===========================

``whole`` at ff_hot and fs_hot_low (schematic, commit a6d09f1) counted no channel, because the fitted slope was more than 15 %
above design. The bcs capacitors explain 11 % in both ranges, but range 2 was 7 % higher again,
and the ratio of the two slopes fell from 1.75 at tt to 1.65 at ff_hot.

Cause
-----
In range 2 the six-unit range leg was turned off by pulling its cascode gate to VSS. The leg's unit
sources kept sinking current and pulled the cascode sources to about 0 V, so the cascodes sat at
V_GS = 0 with node A on their drains. At 125 C on fast NMOS the 24 um of cascode leaked about 1 uA
into node A (7 % of the 16 uA of range 2, judging by the slope).

Fix
---
In range 2 a small PMOS per leg unit feeds the unit source from VDD. The cascode source then rises
to about VDD, its V_GS is about -1 V, and its leakage disappears. The leg's sources keep running, so
nothing in the current source ever turns off.
