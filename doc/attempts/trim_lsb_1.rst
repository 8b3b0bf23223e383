trim_lsb, attempt 1: unit gap 0.26 um
=====================================

The first drawn unit: ``PLATE_GAP = 0.26`` in ``layout/trimdac.py``, the gap between each unit's inner Metal5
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
     - 0.413
     - 0.369
     - 0.458
     - 0.375
     - 0.451

Outside the window: ss_cold, ff_hot and sf_cold_high. The cause and the three attempts side by side are in
``doc/failures/trimdac_lsb_window.rst``.
