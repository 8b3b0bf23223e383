Self-cascoded unit source too soft
==================================

The first ``isrc`` used a self-cascoded unit (a long device split in two with both gates tied). Its
output resistance at the node A level came to about 270 kOhm (a block run on the schematic, before
commit e3cd37e, not kept) for the range-1 current. Node A
follows the hold node down by up to 0.3 V during a discharge, and 0.3 V across 270 kOhm is 1.1 uA,
about 4 % of the 28 uA range-1 current, which bends the transfer curve.

Cause
-----
A self-cascode only adds the drain resistance of the lower half times a small gain. It is no
substitute for a cascode whose gate is held at a fixed bias.

Fix
---
A wide-swing cascode: 2u/2u unit sources under 4u/0.5u cascodes whose common gate comes from a
W/L-scaled diode in a 2 uA branch of the reference, so the sources sit just above Vdsat and node A
keeps its headroom. The range leg is switched at its cascode gate, and in range 2 its sources are
fed from VDD (``range_leg_leak.rst``), so no source ever turns off.
