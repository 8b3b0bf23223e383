Supply sensitivity
==================

A hold node is precharged to VDD, and the read bus is reset to VDD before every read, so the
reading (reset level minus signal level at OUT) is the discharge plus any change of VDD between
the precharge and the read. The two levels are taken microseconds apart. Nothing in the design
refers the reading to a level that stays put, so VDD must be a quiet analog supply, filtered
against the digital activity of the chip and free of steps between a write and its read.

The ``supply`` bench (``benches/supply.sp``, stimulus from ``ringstore.schedule.supply``) writes
channels 0 to 3 in range 1 at 10 and 20 ns (even and odd channels) and channels 4 to 7 in range 2
at 15 and 35 ns, each range two slots after RANGE moves, as the sequencer writes. It reads channels
0, 1, 4 and 5, steps VDD up by 10 mV, waits one read slot and reads channels 2, 3, 6 and 7. The
figure is the change of the mean reading per mV of VDD step in each range, and the same change in
nanoseconds through the slope at OUT that the two readings before the step give in that range.

Run with ``signoff sim signoff/ringstore.toml supply --corner tt,ss_cold,ff_hot,fs_hot_low,sf_cold_high``
on commit 57ddd2d, with all five leaves from their extracted layouts. The bench is not tied to a
row, so ``signoff run`` does not run it.

.. list-table::
   :header-rows: 1

   * - corner
     - range 1, mV per mV
     - range 1, slope at OUT (mV/ns)
     - range 1, ns per mV
     - range 2, mV per mV
     - range 2, slope at OUT (mV/ns)
     - range 2, ns per mV
   * - tt
     - 0.977
     - 13.04
     - 0.075
     - 0.977
     - 7.46
     - 0.131
   * - ss_cold
     - 0.975
     - 11.85
     - 0.082
     - 0.976
     - 6.78
     - 0.144
   * - ff_hot
     - 0.953
     - 14.62
     - 0.065
     - 0.955
     - 8.37
     - 0.114
   * - fs_hot_low
     - 0.967
     - 14.41
     - 0.067
     - 0.967
     - 8.25
     - 0.117
   * - sf_cold_high
     - 0.980
     - 11.97
     - 0.082
     - 0.980
     - 6.84
     - 0.143

So 1 mV of VDD change between a write and its read reads as 0.065 to 0.082 ns in range 1 and 0.114
to 0.144 ns in range 2; the 0.25 ns linearity limit of range 1 is used up by about 3 mV of such a
change. The reading follows VDD by 0.95 to 0.98 of the step: the hold node is precharged to VDD
and the bus reset to VDD, and the read gain of the follower is a little under one. A design that
precharges the hold nodes and resets the bus from one filtered reference would remove most of
this, and is left for later work.
