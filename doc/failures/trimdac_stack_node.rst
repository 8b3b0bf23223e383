Trim plate gates with their stack nodes below VSS
=================================================

The first co-simulated ``whole`` run with the trim banks in place (``signoff sim
signoff/ringstore.toml whole --corner tt --schematic``) failed ``lv_vmax`` with 0.230 V against
0.15 V. The worst devices were the top NMOS of the plate NAND2 gates in ``trimdac``
(``MN_PLATE0`` to ``MN_PLATE4``), with 1.43 V from drain to source, in the channels whose codes the
second load of the bench changed.

Cause
-----
Each plate gate is a NAND2 with TRIM on the bottom device and di_pre_off on top. A code moves only
while the channel precharges, when di_pre_off is low and the top device is off. If a bit then falls
from 1 to 0, the bottom device turns off with the stack node at VSS, and its gate-to-drain charge
kicks the floating node below VSS, where it stays until the next PRE falls. The NAND output is at
VDD meanwhile. This is the case of the hold array's select stacks
(``doc/failures/holdarray_stack_node.rst``), and the other order of the inputs only moves it to
every PRE rise.

Fix
---
The same load as in ``holdarray``: a 1 by 0.6 um PMOS on each stack node (``MP_STACK_HOLD0`` to
``4``), gate on the node, source, drain and well on VDD, drawn beside each NAND2. To make room the
gates now sit under every other column of the array. The trim bench run with every node saved
afterwards (``trim`` at tt, schematic) has no trim device among its worst lv devices; the worst is
0.104 V over VDD in ``rsff``.
