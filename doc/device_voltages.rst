Device voltages
===============

No sg13_lv device may see more than its rating, and the simulator shows no breakdown, so the largest
voltage between any two terminals of every lv device is taken from a transient run. The run is the
co-simulated ``whole`` bench itself (``benches/whole.sp``, which saves every node): the sequencer
writes and reads eight channels in each range, with the idle read states, the range change and the
REN edges it makes. ``ringstore/devicev.py`` reads the raw file, walks the netlist from the IP's
instance down to every lv device, and prints the largest voltage less VDD as ``lv_over_vdd_v``,
with the worst devices and how long each stays more than 1 mV above VDD in the post log. The row
``lv_vmax`` of ``signoff/ringstore.toml`` holds that figure to 0.15 V at every corner: no node may
leave the rails by more than a junction's onset.

From the ``whole`` runs of ``.ci/run`` on a clean clone of commit 57ddd2d, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - ``lv_over_vdd_v``
     - worst device
     - worst device not gated by a pin
   * - tt
     - 1.20 V
     - 0.121 V
     - ``readout`` MN_RRST, gate to source: the RRST pin above VDD, 2.8 ns in all
     - ``readout`` MP_RESET_DUMMY, 0.092 V: its gate ``di_rrst`` past a rail
   * - ss_cold
     - 1.08 V
     - 0.146 V
     - ``readout`` MN_RRST, gate to source, 3.5 ns in all
     - under 0.134 V (none among the 15 worst, all of them gated by a pin)
   * - ff_hot
     - 1.32 V
     - 0.111 V
     - ``readout`` MN_RRST, gate to source, 2.8 ns in all
     - ``rsff`` QB latch stack NMOS, 0.085 V: ``latch_qb_stack0`` below VSS
   * - fs_hot_low
     - 1.08 V
     - 0.102 V
     - ``readout`` MP_RRST, gate to source: the RRST pin below VSS, 4.2 ns in all
     - ``rsff`` QB latch stack NMOS, 0.069 V
   * - sf_cold_high
     - 1.32 V
     - 0.141 V
     - ``readout`` MN_RRST, gate to source, 1.8 ns in all
     - ``readout`` RRST buffer NMOS, 0.105 V: its drain ``di_rrst`` past a rail

The worst devices are the input inverters of the control pins (RRST first, then REN, the RSEL lines
and CLR), whose gates are the pins themselves. The bench fixture drives every pin through a kit
buffer (sg13g2_buf_1), whose output swings past its rails for a nanosecond or so at each edge; that
is the edge a standard-cell sequencer gives the pins. Before the stack-node loads of
``doc/failures/holdarray_stack_node.rst`` the channel NANDs of ``holdarray`` were the worst, at up
to 0.178 V (sf_cold_high, commit 62041e7).

The follower's reference current leaves ``isrc`` below 1 V and reaches VDDR only through the
sg13_hv NMOS cascode inside ``readout``, so no lv drain sees VDDR (review row R4).
