Reading depends on the read order
=================================

In every ``spread`` sample at tt of the first landing (schematic, commit cc8c320) the channel
read first read 0.6 to 1.2 mV more than the rest. OUT at the end of the 20 ns RRST was 0.6 mV
lower after a read than after idle, because the follower was still climbing back from the
previous reading when the reset level was sampled during RRST.

The spread bench now writes the eight channels and reads them in ascending order, then writes
them again and reads them in descending order. Its figure ``order_mv`` is the largest change of a
channel's reading between the two passes, and the row ``read_order`` of
``signoff/ringstore.toml`` holds it to 0.1 mV at tt under mismatch.

Attempts
--------
1. RRST was lengthened to 45 ns, the longest time OUT needs to come within 0.1 mV of its reset
   level after a full-scale or over-range read (34 ns at fs_hot_low on the schematic, with RRST
   held for 60 ns in a trial run of ``settle``), and the reset level is now sampled 5 ns after
   RRST falls, 5 ns before RSEL rises. The read slot grew from 100 to 110 ns. The reset readings of
   the two passes then agreed within 0.012 mV, but ``order_mv`` was still 0.54 to 0.59 mV
   (``signoff sim signoff/ringstore.toml spread --corner tt``, ten samples, with the first drawing
   of holdarray as committed in 6554839).
2. The remaining difference grew with the number of other channels written after a channel and
   read before it. The drawn holdarray coupled every pair of hold nodes by 0.45 fF, so each write
   or precharge of another channel moved a held node by about 0.054 mV. With the hold buses under
   a VSS plane (``holdarray_hold_taps.rst``) no pair is coupled any more, and ``order_mv`` fell to
   0.17 to 0.21 mV in the ten samples of ``signoff run signoff/ringstore.toml`` on commit 9c10969.
3. What is left grows with the time a channel is held. When the PRE pair turns off, the gate
   step kicks its middle node to about 1.34 V, 0.14 V above VDD, and that charge leaks into the
   hold node through the lower device over microseconds (h7 rose by 0.12 mV in 800 ns at tt in a
   nominal ``spread`` run that saved the nodes). A PMOS dummy with source and drain on the middle
   node, driven by PRE, was tried on the schematic to cancel the kick. It made ``order_mv`` worse
   (0.40 mV with a 2u/0.5u dummy and 0.54 mV with 4u/0.5u, against 0.24 mV without it, nominal
   runs at tt), because PRE switches the dummy before the pair has turned off. A slower turn-off
   of the pair, with the PMOS of the PRE input inverter at 0.5u/1u or 0.3u/3u, left ``order_mv``
   at 0.25 and 0.19 mV, and the slowest edge cost 6 % of the gain because the pair still
   conducted at START.

4. Two causes were left, and both are gone. The floating read bus between readouts (review G1,
   ``idle_read_bus.rst``) lifted every held node by about 2.4 mV at the REN rise of each readout, so
   channels read in a later readout took a different offset. And the precharge pair's middle node,
   kicked above VDD when the pair turns off, leaked into the hold node over microseconds. RRST now
   holds the bus whenever no read slot runs, and a PMOS dummy of the pair's size (4u/0.5u, source
   and drain on the middle node), driven one gate after the pair, takes the pair's turn-off charge
   back (review G3). The dummy switches after the pair, where the attempt above had it switch
   before. On the schematic ``order_mv`` came to 0.037 and 0.040 mV (``signoff sim ... spread
   --schematic --samples 2``), and with every leaf extracted to 0.033 to 0.037 mV in all ten
   samples (``signoff run signoff/ringstore.toml``, see the README for the run).

Status
------
Met. ``read_order`` is held to 0.1 mV at tt under mismatch in every run of the configuration, and
droop at ff_hot stays met with the dummy in place.
