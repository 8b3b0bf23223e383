trim_lsb, attempt 2: unit gap 0.28 um
=====================================

The second attempt, the unit made lighter: ``PLATE_GAP = 0.28`` in ``layout/trimdac.py``, the gap between each unit's inner Metal5
plate and its bit plate. Run: ``signoff sim signoff/ringstore.toml trim`` at the five corners, every
leaf extracted, on the working tree that became commit 0e2cbe5 with that gap. The row asks for 0.37
to 0.45 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_low
     - sf_cold_high
   * - LSB at the hold node (mV)
     - 0.407
     - 0.365
     - 0.451
     - 0.370
     - 0.446

Outside the window: ss_cold and ff_hot. The cause and the three attempts side by side are in
``doc/failures/trimdac_lsb_window.rst``.
