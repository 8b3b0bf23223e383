Hold-node leakage
=================

A held channel loses or gains charge through the three devices on its node: the stacked PRE pair
(both PMOS at V_GS = 0, pulling towards VDD), its measure switch in ``steer`` (gate at 0 V, source on
node A), and the stacked RSEL pair, whose far side is the read bus. The droop row allows 10 mV in
5 us on 2 pF, which is 4 nA in all, and less where the kit's cap_cmim comes out low (bcs).

The table comes from ``benches/leakage.sp``, run with ``signoff sim signoff/ringstore.toml leakage
--corner CORNER`` on the schematic netlists of commit eb9c9fc. Each current is read at an operating
point with the hold node pinned through a sense source, near reset (VDD - 0.02 V) and near full
scale (VDD - 0.31 V). The deck repeats the operating point at 125 C, which gives the sf process hot
as well. Positive currents charge the node up. "Bus high" is the read bus held at VDD by RRST, "bus
low" is the bus pulled down by a read of another channel at VDD - 0.45 V.

Currents in nA at 125 C:

.. list-table::
   :header-rows: 1

   * - process, VDD
     - node level
     - PRE pair
     - measure switch
     - RSEL pair, bus high
     - RSEL pair, bus low
   * - ff, 1.32 V
     - near reset
     - 1.056
     - -0.080
     - 0.264
     - -0.376
   * - ff, 1.32 V
     - full scale
     - 2.582
     - -0.032
     - 0.661
     - 0.029
   * - sf, 1.32 V
     - near reset
     - 0.591
     - -0.014
     - 0.135
     - -0.185
   * - sf, 1.32 V
     - full scale
     - 1.487
     - -0.007
     - 0.340
     - 0.026
   * - fs, 1.08 V
     - near reset
     - 0.193
     - -0.021
     - 0.036
     - -0.043
   * - fs, 1.08 V
     - full scale
     - 0.551
     - -0.008
     - 0.098
     - 0.022
   * - tt, 1.2 V
     - near reset
     - 0.332
     - -0.017
     - 0.068
     - -0.089
   * - tt, 1.2 V
     - full scale
     - 0.880
     - -0.007
     - 0.177
     - 0.024

The worst node is at full scale at ff with the bus high, 3.2 nA. The ``droop`` bench at ff_hot
measured 8.81 mV on the schematic (commit eb9c9fc), inside the 10 mV row but with little to spare.

How the sizes were chosen
-------------------------

The first cut (commit e3cd37e) had PRE pairs of 4u/0.25u and RSEL pairs of 0.5u/0.2u. The same bench
on those sizes gave 4.43 nA for the PRE pair and 0.99 nA for the RSEL pair at ff, full scale, and
``droop`` at ff_hot read 15.5 mV.

For a stacked lv PMOS pair, the off-current at ff and 125 C times the on-resistance at ss_cold came
out close to 9 nA kOhm over widths of 1 to 8 um and lengths of 0.25 to 0.5 um. These figures come
from operating points of the pair alone, in a schematic sweep that is not kept in the repository.
Three or four devices in series do no better, and 0.13 um is worse (about 15 nA kOhm). PRE must
return a node from full scale to within 0.5 mV inside one 50 ns slot, which means 3.5 kOhm at most,
so the PRE pair cannot leak less than about 2.6 nA at ff. The pair is now 4u/0.5u (3.53 kOhm at
ss_cold, 2.58 nA). RSEL has far more resistance to spare, and 0.5u/0.3u cuts its leakage by a third,
to 0.66 nA.

The measure switch leaks very little (at most 0.08 nA, pulling the node down) because its gate sits
about 0.4 V below its source.

Should the margin vanish once the array is drawn, the PRE gates must be turned off above VDD, by
about 0.35 V from a regulated rail. The PRE driver would then swing to VDD + 0.35 V, more than its
own lv transistors may see, and the rail would need its own stability and start-up benches.
