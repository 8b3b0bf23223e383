RANGE moving during a readout
=============================

The first sequencer passed RANGE_SEL on to RANGE at every slot edge without a write, readouts
included. Slot edges and read slots are not aligned, so in the ``random2`` case of the ``seq``
bench a RANGE edge landed on the rising edge of SAMPLE_SIGNAL at 4520 ns, which breaks the rule
that every strobe is one edge clear of a switch edge.

Cause
-----
RANGE switches the range leg of ``isrc``, the block that also biases the read follower, and the
condition that let RANGE follow RANGE_SEL looked only at writing, not at a readout in progress.

Fix
---
RANGE follows RANGE_SEL only at an edge -1 without a write while no readout runs (``mode == IDLE``
in ``rtl/sequencer.sv``). A user changes the range by holding RUN low for one slot, and the
``whole`` bench does so between its two ranges. ``seq`` then reported no failure in any case.
