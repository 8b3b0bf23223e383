Flip-flop switched twice at ss_cold once drawn
==============================================

Simulated from its extracted layout, ``rsff`` let Q rise, fall back and rise again on every START
at ss_cold, and QB did the same on STOP. For about 190 ps both outputs were low and the current
source turned off. The schematic with its 5 fF wire estimates had switched cleanly, and no row
caught it, because the linearity benches barely notice a 190 ps gap.

Cause
-----
The START and STOP edges make their set and reset pulses from a delay of two long-channel
inverters against a NAND3. The pulse must outlast the latch loop (NAND3, pre-driver and feedback
inverter on each side, six gate delays). In the extracted layout the pulse was 352 ps against
548 ps for the loop at ss_cold, 310 against 344 ps at tt. The estimated wire loads had lengthened
the pulse more than the loop and hidden the race.

Fix
---
The four delay inverters go from L = 0.5 um to 1.0 um. The extracted layout then switches cleanly
at all five corners with 448 ps of margin at ss_cold and 398 ps at sf_cold_high. The pulse grows to
1.33 ns at fs_hot_low, far under the 5 ns shortest interval. The ``overlap`` bench now measures the
overlap and edges at the switch gates at every corner, and its ``switch_overlap_min`` row reads a
gap (both gates low) as a negative overlap.

The long-channel delay inverters then pushed their own outputs 0.2 to 0.3 V beyond the rails, and
the chain was rebuilt from short-channel inverters with MOS load capacitors, which keeps the pulse
longer than the loop by 421 to 775 ps (``rsff_delay_overshoot.rst``).
