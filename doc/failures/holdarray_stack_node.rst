Hold-array select stacks below VSS
==================================

``lv_vmax`` failed in the full sign-off run of commit 62041e7: 0.178 V at sf_cold_high against
0.15 V, with ss_cold and tt also over. The ``whole`` bench run again on that commit
(``signoff sim signoff/ringstore.toml whole`` at the five corners) gave 0.120 to 0.178 V, and at
every corner the worst devices were the eight top NMOS of the channel NAND2 gates in
``holdarray`` (``MN_SEL*0``, Q on top), with more than VDD between drain and source. At tt, ss_cold
and sf_cold_high two of them stayed there for 1.1 to 1.2 us.

Cause
-----
Each channel's NAND2 has Q on top of its N stack and the buffered WSEL below. At the end of a
write slot Q has already fallen, so the top device is off and the stack node sits at VSS through
the bottom device. When WSEL then falls, the bottom device turns off too and its gate-to-drain
charge kicks the floating stack node below VSS: to -0.163 V at ss_cold and -0.179 V at
sf_cold_high. The node floats there until Q next rises on that channel, which for the channels
written last before a readout is the whole readout. The NAND output is at VDD meanwhile, so the top
device carries VDD plus the undershoot. The run that had judged the drawn array before was at
ff_hot alone, where the same devices reached 0.134 V, inside the limit; the kick is larger at the
cold corners.

Fix
---
The same fix as the flip-flop's latch stacks (``doc/failures/rsff_delay_overshoot.rst``): a PMOS
load of 1 by 0.6 um on each channel's stack node (``MP_STACK_HOLD0`` to ``7``), gate on the node,
source, drain and well on VDD, drawn right of each slice's driver and joined to the stack on Metal2.
Near VSS it is inverted, so its whole gate capacitance holds the node. The dump NAND needs none: its
select input is tied high, so its stack node never floats. The slices keep their 22.6 um pitch and
the block its size.

Lowest stack node over the ``whole`` run, and ``lv_over_vdd_v``, before (commit 62041e7)
and after (commit 57ddd2d), from ``signoff sim signoff/ringstore.toml whole`` with every leaf
extracted:

============== ================== ================= ============= ============
Corner         Stack node before  Stack node after  lv before (V) lv after (V)
============== ================== ================= ============= ============
ss_cold        -0.163 V           -0.060 V          0.162         0.146
sf_cold_high   -0.179 V           -0.067 V          0.178         0.141
tt                                                  0.154         0.121
ff_hot                                              0.134         0.111
fs_hot_low                                          0.120         0.102
============== ================== ================= ============= ============

After the fix the worst lv devices at every corner are the input inverters of the RRST, REN, RSEL
and CLR pins, whose gates are the pins themselves: the bench fixture's kit buffers drive them up to
0.146 V past a rail at ss_cold. That is inside the limit by 4 mV, and it is the fixture's edge, not
a node of the IP. The overlap rows moved by under 4 ps (``signoff sim ... overlap`` at the five
corners on the circuits of commit 57ddd2d: ``switch_overlap_min`` 112.7 ps,
``switch_overlap_max`` 267.8 ps, ``switch_edges`` 110.4 ps at their worst corners).

Source and drain of each load share the VDD net, so Magic gives one of the eight (``sel7``'s, in the
extraction of the clean-clone run of commit 57ddd2d) the whole VDD diffusion as its source junction,
as = 449 um2 (``doc/failures/readout_layout.rst``). That junction lies between VDD and the n-well,
which is VDD too, at zero bias, so it loads no signal node and leaks nothing.
