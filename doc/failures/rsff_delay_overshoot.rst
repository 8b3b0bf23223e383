Flip-flop nodes beyond the rails
================================

With the 1.0 um delay inverters of ``doc/failures/rsff_set_pulse.rst``, the co-simulated ``whole``
run put 0.32 V more than VDD across lv devices of ``rsff`` at ff_hot, against 0.15 V allowed by
``lv_vmax``. The delay nodes ``di_start_d1`` and ``di_start_dly`` (and their STOP copies) swung up
to 0.28 V past a rail at every START and STOP edge. Once those were fixed, the stack nodes of the
NAND3 gates were the next worst, at up to 0.19 V below VSS.

The figures below come from the extracted cell alone, with Q and QB loaded as ``holdarray`` loads
them and with the START, STOP and CLR sequences of the ``whole`` bench: pulses while CLR is
asserted, CLR asserted 0.43 and 2.42 ns after a STOP, START-to-STOP intervals of 5, 6.5 and
12 ns, and two STARTs or two STOPs in a row. They are the largest excursion beyond either rail.

Cause
-----
A delay inverter with a 1 um channel carries a large channel charge. When its input switches, the
transistor that was on gives up that charge through its drain before the inverter answers, and the
output node is lightly loaded (the next gate and some wire). At ff_hot this moved ``di_start_d1``
0.28 V below VSS and 0.26 V above VDD.

A node inside a series stack is kicked below VSS the same way when it sits at VSS and the last
transistor joining it to the output or to VSS turns off. It then floats there until the stack
conducts again, which can be for nanoseconds.

What was tried
--------------
1. Delay inverters at L = 0.13 um and 0.15 um wide, with a 2 by 1 um MOS load on each delay node.
   The delay nodes stayed within 35 mV, but ``di_start`` grew from 85 to 111 mV past the rails at
   ss_cold. The long delay gate had been a 7 fF load on ``di_start_n``, and without it the edge
   into the local buffer was faster. A MOS load of the same size on ``di_start_n`` brought it back
   to 90 mV, and one twice that size to 70 mV.
2. The NAND3 stacks reordered (CLR on top of the pulse stacks, feedback on top of the latch
   stacks), a 3 um device in the middle of the latch stacks and a CLR inverter of twice the width.
   On a bench with only START, STOP and one CLR pulse this kept every node within 85 mV, but the
   ``whole`` run at ff_hot found the START pulse stack at 335 mV below VSS and the QB latch stack
   at 169 mV. A START pulse while CLR is asserted and CLR asserted in the reset state isolate nodes
   that the short bench never isolated. All six orders of the latch stack were simulated, and each
   leaves some sequence of its inputs that floats a node at VSS more than 0.1 V below it, so the
   order alone cannot fix it.
3. The original stack order with a PMOS load (gate on the node, the rest on VDD) on each stack
   node that floats at VSS. Near VSS the PMOS is inverted, so its full gate capacitance holds the
   node. Loads of 0.75 by 0.5 um left the latch nodes at 98 mV at sf_cold_high, and 1 by 0.6 um at
   79 mV.

Fix
---
The delay now comes from MOS loads, not from the inverters' channels:

========================= ===================================== ====================================
Node                      Device                                Load (W by L, um)
========================= ===================================== ====================================
``di_start_n``            local buffer (unchanged)              NMOS 0.6 by 1, PMOS 0.9 by 1
``di_start_d1``           DLY1, 0.3 by 0.26 both types          PMOS 1.5 by 0.8, NMOS 0.75 by 0.8
``di_start_dly``          DLY2, 0.3 by 0.26 both types          NMOS 1.5 by 0.8, PMOS 0.75 by 0.8
``start_pulse_stack1``    pulse NAND3 (unchanged)               PMOS 0.75 by 0.5
``latch_q_stack0``, ``1`` latch NAND3 (unchanged)               PMOS 1 by 0.6 each
========================= ===================================== ====================================

The STOP and QB halves are the mirror image. The PMOS load on ``di_start_d1`` and the NMOS load on
``di_start_dly`` are inverted over the edges that set the pulse width (d1 rising, dly falling).

The stack loads slow the falling side of the latch, which lengthened the overlap of the switch gates
at ss_cold from 259 to 284 ps against the 300 ps of ``switch_overlap_max``. The feedback inverters
are therefore half as wide again (0.75 um NMOS, 1.125 um PMOS). That brings the overlap back to
269 ps and costs 6 mV on the latch stack nodes.

Worst excursion beyond the rails of any node inside the cell, before and after:

============== =========== ========== ==================================
Corner         Before (mV) After (mV) Worst node after
============== =========== ========== ==================================
tt             244         78         ``latch_qb_stack0``
ss_cold        203         73         ``latch_qb_stack0``
ff_hot         277         83         ``latch_qb_stack0``
fs_hot_low     227         67         ``latch_qb_stack0``
sf_cold_high   268         87         ``latch_qb_stack0``
============== =========== ========== ==================================

The set and reset pulses and the latch loop (set pulse falling to the other side's feedback
falling), after the fix:

============== ========== ========= ===========
Corner         Pulse (ps) Loop (ps) Margin (ps)
============== ========== ========= ===========
tt             911        355       553
ss_cold        1148       568       575
ff_hot         790        257       530
fs_hot_low     1236       456       775
sf_cold_high   701        277       421
============== ========== ========= ===========

Q and QB switch once at every change. The START, STOP and CLR pins themselves still reach 135 mV
past the rails at ss_cold, from the kit buffers of the bench fixture that drive them, as before.

In the ``whole`` run at ff_hot, ``lv_over_vdd_v`` falls from 0.321 to 0.134 V, and the worst
devices are now outside ``rsff``. Its own worst is the CLR input inverter at 0.106 V, whose gate
is the CLR pin, and then the QB latch stack at 0.085 V. The overlap rows at the five corners read
110 to 235 ps (``switch_overlap_min``), 133 to 269 ps (``switch_overlap_max``) and at most 110 ps
(``switch_edges``), against 99, 259 and 111 ps before. The cell grows from 489 to 718 um2.
