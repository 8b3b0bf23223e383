Supply sensitivity
==================

A hold node is precharged to VDD, and the read bus is reset to VDD before every read, so the
reading (reset level minus signal level at OUT) is the discharge plus any change of VDD between
the precharge and the read. The two levels are taken microseconds apart. Nothing in the design
refers the reading to a level that stays put, so VDD must be a quiet analog supply, filtered
against the digital activity of the chip and free of steps between a write and its read.

The ``supply`` bench (``benches/supply.sp``, stimulus from ``ringstore.schedule.supply``) writes
channels 0 to 3 at 15 ns in range 1 and channels 4 to 7 at 25 ns in range 2. It reads channels 0,
1, 4 and 5, steps VDD up by 10 mV, waits one read slot and reads channels 2, 3, 6 and 7. The
figure is the change of the mean reading per mV of VDD step in each range, and the same change in
nanoseconds at the design slope (14.0 mV/ns in range 1, 8.0 mV/ns in range 2).

Run with ``signoff sim signoff/ringstore.toml supply --corner CORNER`` on commit 9c10969, with
``isrc``, ``steer`` and ``holdarray`` from their extracted layouts and ``rsff`` and ``readout``
from their schematics. The bench is not tied to a row, so ``signoff run`` does not run it.

.. list-table::
   :header-rows: 1

   * - corner
     - range 1, mV per mV
     - range 1, ns per mV
     - range 2, mV per mV
     - range 2, ns per mV
   * - tt
     - 0.992
     - 0.071
     - 0.992
     - 0.124
   * - ss_cold
     - 0.981
     - 0.070
     - 0.994
     - 0.124
   * - ff_hot
     - 0.929
     - 0.066
     - 0.926
     - 0.116

So 1 mV of VDD change between a write and its read reads as 0.07 ns in range 1 and 0.12 ns in
range 2. The 0.25 ns linearity row of range 1 is used up by 3.5 mV of such a change. A design that
precharges the hold nodes and resets the bus from one filtered reference would remove most of this,
and is left for later work.
