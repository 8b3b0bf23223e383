Trim LSB outside its window at the supply corners
=================================================

The row ``trim_lsb`` asks for one trim code to move the hold node by 0.37 to 0.45 mV at every
corner. No unit size meets both ends, and the row stays open with its best figure.

Cause
-----
A code moves its plates from VDD to VSS, so its step is VDD times the unit's transfer capacitance
over the node's, and follows VDD. The window's ratio, 0.45 / 0.37 = 1.216, is narrower than the
supply's, 1.32 / 1.08 = 1.222, before any process or capacitor corner. The corners widen the spread
further, because part of each unit and of each hold node is wiring, which does not follow the MIM
corner: the `trim` bench gives 0.894 of the tt LSB at ss_cold and 1.109 at ff_hot, a ratio of 1.240.
A reference below VDD for the plates would narrow it, but every write pumps a divided reference
(the plan's review row T2), so the plates stay on the rails.

Attempts
--------
Each is the ``trim`` bench at the five corners (``signoff sim signoff/ringstore.toml trim``) with
every leaf extracted. The unit's weight was set by the gap between its inner Metal5 plate and its
bit plate (``PLATE_GAP`` in ``layout/trimdac.py``).

.. list-table::
   :header-rows: 1

   * - gap
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_low
     - sf_cold_high
     - outside the window
   * - 0.26 um
     - 0.413
     - 0.369
     - 0.458
     - 0.375
     - 0.451
     - ss_cold, ff_hot, sf_cold_high
   * - 0.28 um
     - 0.407
     - 0.365
     - 0.451
     - 0.370
     - 0.446
     - ss_cold, ff_hot (fs_hot_low 0.04 % inside)
   * - 0.27 um (drawn)
     - 0.410
     - 0.367
     - 0.454
     - 0.372
     - 0.448
     - ss_cold by 0.9 %, ff_hot by 1.0 %

The drawn gap balances the two misses. The range (11.37 mV at ss_cold against at least 11 mV) and
the DNL (at most 0.16 LSB) are met at every corner with it.
