Hold-node leakage
=================

A held channel loses or gains charge through the three devices on its node: the stacked PRE pair
(both PMOS at V_GS = 0, pulling towards VDD), its measure switch in ``steer`` (gate at 0 V, source on
node A), and the stacked RSEL pair, whose far side is the read bus. The droop row allows 10 mV in
5 us on 2 pF, which is 4 nA in all, and less where the kit's cap_cmim comes out low (bcs).

The table comes from ``benches/leakage.sp`` on the extracted leaves of commit 8dd763e (the
precharge pair at 4u/0.4u), run with ``signoff sim signoff/ringstore.toml leakage --corner
ff_hot,fs_hot_low`` and, for tt and sf at 125 C, ``--corner tt,sf_cold_high --at temp=125``: at
those two corners' own temperatures the deck's first operating point does not converge. Each current
is read at an operating point with the hold node pinned through a sense source, near reset (VDD -
0.02 V) and near full scale (VDD - 0.31 V). Positive currents charge the node up. "Bus high" is the
read bus held at VDD by RRST, "bus low" is the bus pulled down by a read of another channel at VDD -
0.45 V.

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
     - 0.808
     - -0.057
     - 0.264
     - -0.376
   * - ff, 1.32 V
     - full scale
     - 2.640
     - -0.023
     - 0.661
     - 0.028
   * - sf, 1.32 V
     - near reset
     - 0.447
     - -0.011
     - 0.134
     - -0.185
   * - sf, 1.32 V
     - full scale
     - 1.512
     - -0.006
     - 0.340
     - 0.026
   * - fs, 1.08 V
     - near reset
     - 0.190
     - -0.016
     - 0.036
     - -0.043
   * - fs, 1.08 V
     - full scale
     - 0.598
     - -0.007
     - 0.098
     - 0.022
   * - tt, 1.2 V
     - near reset
     - 0.294
     - -0.013
     - 0.068
     - -0.089
   * - tt, 1.2 V
     - full scale
     - 0.932
     - -0.006
     - 0.177
     - 0.024

The worst node is at full scale at ff with the bus high, 3.28 nA in all. The ``droop`` bench at
ff_hot reads 6.78 mV on the extracted leaves (the clean-clone run of
``.ci/run`` at commit 8dd763e), inside the 10 mV row.

How the sizes were chosen
-------------------------

The first cut (commit e3cd37e) had PRE pairs of 4u/0.25u and RSEL pairs of 0.5u/0.2u. The same bench
on those sizes gave 4.43 nA for the PRE pair and 0.99 nA for the RSEL pair at ff, full scale, and
``droop`` at ff_hot read 15.5 mV on the schematic.

For a stacked lv PMOS pair, the off-current at ff and 125 C times the on-resistance at ss_cold came
out close to 9 nA kOhm over widths of 1 to 8 um and lengths of 0.25 to 0.5 um. These figures come
from operating points of the pair alone, in a schematic sweep that is not kept in the repository.
Three or four devices in series do no better, and 0.13 um is worse (about 15 nA kOhm). The pair was
first sized to return a node from full scale to within 0.5 mV inside one 50 ns slot at ss_cold,
which gave 4u/0.5u. Continuous writing, where a channel is written one slot after an over-range
result, showed that slow PMOS at 125 C and 1.08 V is the harder case: there the time constant on the
hold node is about 11 ns, and one slot left 5.6 mV of the given-up result. Against that corner the
product is near 25 to 30 nA ns for every width, length and stack tried, so droop and the precharge
trade one for the other. The pair is now 4u/0.4u, which leaves at most 2.2 mV after an over-range
result and leaks 2.64 nA at ff, full scale (``doc/failures/continuous_precharge.rst``). RSEL has far
more resistance to spare, and 0.5u/0.3u cuts its leakage by a third, to 0.66 nA.

The measure switch leaks very little (at most 0.06 nA, pulling the node down) because its gate sits
about 0.4 V below its source.

A precharge that is both faster and tighter, or more droop margin once the macro is drawn, needs the
PRE gates turned off above VDD, by about 0.35 V from a regulated rail. The PRE driver would then
swing to VDD + 0.35 V, more than its own lv transistors may see, and the rail would need its own
stability and start-up benches.
